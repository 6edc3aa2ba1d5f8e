import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice"


def run_bench(folder, stand_in, deck=None):
    """The dac8 bench at typical around a stand-in subcircuit; returns the printed figures and the log."""
    shutil.copy(KIT / ".spiceinit", folder / ".spiceinit")
    title, body = (deck or (ROOT / "benches/dac8.sp").read_text()).split("\n", 1)
    lines = [title, f".lib {KIT}/models/cornerMOSlv.lib mos_tt", ".param vdd=1.2", ".temp 27",
             f".include {CASES / stand_in}", body]
    (folder / "run.sp").write_text("\n".join(lines))
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True, timeout=300,
                            env={**os.environ, "PDK": "ihp-sg13g2"})
    return [float(value) for value in re.findall(r"^code20_na = (\S+)$", result.stdout, re.M)], result.stdout


def test_code20_sums_both_tails_less_code0(tmp_path):
    figures, log = run_bench(tmp_path, "dac8_known.spice")
    assert figures == [pytest.approx(20.0, abs=0.05)], log


def test_a_tail_that_is_not_held_prints_no_figure(tmp_path):
    figures, log = run_bench(tmp_path, "dac8_unheld.spice")
    assert figures == []
    assert "code20_na not measured" in log


def test_a_missing_cell_prints_no_figure(tmp_path):
    figures, log = run_bench(tmp_path, "dac8_missing.spice")
    assert figures == []
