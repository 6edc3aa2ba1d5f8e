import math
import os
import re
import subprocess
from pathlib import Path


class BenchError(Exception):
    pass


def environment():
    """Header, netlist and run folder that signoff hands a command bench."""
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError("environment lacks " + ", ".join(missing))
    header = Path(os.environ["SIGNOFF_HEADER"]).resolve()
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).resolve()
    workdir = Path(os.environ["SIGNOFF_DIR"]).resolve()
    for path in (header, netlist):
        if not path.is_file():
            raise BenchError(f"missing file {path}")
    workdir.mkdir(parents=True, exist_ok=True)
    return header, netlist, workdir


def run_ngspice(deck_text, name, workdir):
    deck_path = Path(workdir) / f"{name}.sp"
    deck_path.write_text(deck_text)
    # the kit's spiceinit loads its OSDI models from $PDK_ROOT/$PDK, and PDK may name another kit
    env = {**os.environ, "PDK": "ihp-sg13g2"}
    result = subprocess.run(["ngspice", "-b", deck_path.name], cwd=workdir, env=env,
                            capture_output=True, text=True)
    text = result.stdout + result.stderr
    (Path(workdir) / f"{name}.log").write_text(text)
    if result.returncode != 0 or re.search(r"\berror\b|timestep too small|simulation interrupted", text, re.I):
        raise BenchError(f"ngspice failed on {name}, see {name}.log")


def print_figures(results):
    """Print a bench's figures as `name = number`, refusing any that is not finite."""
    for name, value in results.items():
        if not math.isfinite(value):
            raise BenchError(f"{name} is not finite")
    for name, value in results.items():
        print(f"{name} = {value:.6g}")
