import math
import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CHANNEL = ROOT / "cells" / "livenc_channel.spice"
SOURCES = ROOT / "benches" / "lib" / "sources.spice"

# dac8's pins that the channel decks put on meters
METERED = ("tail_a", "tail_b", "deg_bias")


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


def fixture(code=20, trim=16):
    """The channel and the bench sources of benches/lib/fixture.spice, at a DAC and a trim code."""
    text = SOURCES.read_text().replace("$ROOT", str(ROOT))
    if ".param code=20 trim=16 " not in text:
        raise BenchError(f"{SOURCES}: no code and trim parameters")
    codes = f".param code={int(code)} trim={int(trim)} "
    return f".include {CHANNEL}\n" + text.replace(".param code=20 trim=16 ", codes, 1)


def channel_instances():
    """The body of livenc_channel as top-level lines, with dac8's tail and bias pins on meters."""
    lines, inside = [], False
    for line in CHANNEL.read_text().splitlines():
        words = line.split()
        if words[:2] == [".subckt", "livenc_channel"]:
            inside = True
            lines.append(words)
            continue
        if inside and words[:1] == [".ends"]:
            break
        if not inside or not words or words[0].startswith("*"):
            continue
        if words[0] == "+":
            lines[-1] += words[1:]
        else:
            lines.append(words)
    lines = lines[1:]
    if not lines:
        raise BenchError(f"{CHANNEL}: no livenc_channel body")
    instances = []
    for words in lines:
        nodes = ["0" if node == "vss" else node for node in words[1:-1]]
        if words[-1] == "dac8":
            nodes = [f"dac_{node}" if node in METERED else node for node in nodes]
        instances.append(" ".join([words[0], *nodes, words[-1]]))
    if not any(line.endswith(" csa_core") for line in instances):
        raise BenchError(f"{CHANNEL}: no csa_core in the channel")
    return instances
