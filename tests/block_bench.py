import os
import re
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice"


def run_block_bench(folder, deck, stand_in, figure):
    """A block's bench at typical around a stand-in subcircuit, or none; returns the printed figures and the log."""
    shutil.copy(KIT / ".spiceinit", folder / ".spiceinit")
    title, body = deck.replace("$ROOT", str(ROOT)).split("\n", 1)
    lines = [title, f".lib {KIT}/models/cornerMOSlv.lib mos_tt", ".param vdd=1.2", ".temp 27"]
    if stand_in:
        lines.append(f".include {CASES / stand_in}")
    (folder / "run.sp").write_text("\n".join(lines + [body]))
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True, timeout=300,
                            env={**os.environ, "PDK": "ihp-sg13g2"})
    return [float(value) for value in re.findall(rf"^{figure} = (\S+)$", result.stdout, re.M)], result.stdout
