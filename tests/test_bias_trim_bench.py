import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice"


def run_bench(folder, stand_in):
    """The bias_trim bench at typical around a stand-in subcircuit; returns the printed figures and the log."""
    shutil.copy(KIT / ".spiceinit", folder / ".spiceinit")
    title, body = (ROOT / "benches/bias_trim.sp").read_text().split("\n", 1)
    lines = [title, f".lib {KIT}/models/cornerMOSlv.lib mos_tt", ".param vdd=1.2", ".temp 27"]
    if stand_in:
        lines.append(f".include {CASES / stand_in}")
    (folder / "run.sp").write_text("\n".join(lines + [body]))
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True, timeout=300,
                            env={**os.environ, "PDK": "ihp-sg13g2"})
    return [float(value) for value in re.findall(r"^load_ua = (\S+)$", result.stdout, re.M)], result.stdout


def test_a_copy_of_the_diode_carries_its_current(tmp_path):
    # the copy works at 0.35 V of Vsd against the diode's Vsg, which a 4 um device feels only a little
    figures, log = run_bench(tmp_path, "bias_trim_known.spice")
    assert figures == [pytest.approx(4.0, rel=0.05)], log


def test_a_load_left_off_reads_no_current(tmp_path):
    figures, log = run_bench(tmp_path, "bias_trim_off.spice")
    assert len(figures) <= 1 and all(value < 0.01 for value in figures), log


def test_a_missing_cell_prints_no_figure(tmp_path):
    figures, log = run_bench(tmp_path, None)
    assert figures == []
