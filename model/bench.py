import os
import sys
from pathlib import Path

import numpy as np

from model import extract
from model.channel import Channel, ModelError

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import measure  # noqa: E402
from command import (CHANNEL, METERED, BenchError, channel_instances, environment, fixture,  # noqa: E402
                     print_figures, run_ngspice)

SENSOR = ROOT / "benches" / "lib" / "cdznte.spice"
REST = ROOT / "benches" / "lib" / "rest.spice"

CDET = 30e-15
LEAKAGE = 1e-9
ELECTRONS = 1000
T0 = 1e-6

# the core's pins as nets of the channel, in the model's order; out and fb share amp_out
HELD = ("in", "amp_out", "tail_a", "tail_b", "deg_bias")
PARAMETER_FILE = "model_parameters.json"


def channel_deck(header, netlist, code=20, electrons=ELECTRONS):
    return "\n".join([
        "* model bench, transistor channel",
        f".include {header}",
        f".include {netlist}",
        fixture(code),
        f".include {SENSOR}",
        "xdut in out vref_k iref dac0 dac1 dac2 dac3 dac4 dac5 dac6 dac7 trim0 trim1 trim2 trim3 trim4",
        "+ dac_test idac_mon vdd 0 livenc_channel",
        f".include {REST}",
        f"xsensor in cdznte cdet={CDET} ileak={LEAKAGE} qe={int(electrons)} t0={T0}",
        ".save v(out) v(in) v(xdut.amp_out) v(xdut.tail_a) v(xdut.tail_b) v(xdut.deg_bias)",
        ".control",
        "set num_threads=1",
        "set numdgt=12",
        "op",
        "print v(in) v(xdut.amp_out) v(xdut.tail_a) v(xdut.tail_b) v(xdut.deg_bias) > rest.txt",
        "tran 0.2n 2.5u 0 1n",
        "wrdata pulse.txt v(out)",
        ".endc",
        ".end",
    ]) + "\n"


def held_deck(header, netlist, rest, noise=False, code=20):
    held = ("in", "amp_out") if noise else HELD
    lines = [
        "* model bench, the channel around csa_core with its pins held",
        f".include {header}",
        f".include {netlist}",
        fixture(code),
        *channel_instances(),
        *(f"vmeter_{name} {name} dac_{name} 0" for name in METERED),
        *(f"vhold_{name} {name} 0 dc {rest[name]:.12e} ac 0" for name in held),
        ".control",
        "set num_threads=1",
        "set numdgt=12",
    ]
    if noise:
        # the held sources' currents become voltages, so that .noise can read them
        lines[-3:-3] = [f"hsense_{name} sense_{name} 0 vhold_{name} 1" for name in held]
        for index, name in enumerate(held):
            lines += [f"noise v(sense_{name}) vhold_in dec 10 1k 1g",
                      f"setplot noise{2 * index + 1}",
                      f"wrdata noise_{name}.txt onoise_spectrum"]
    else:
        currents = " ".join(f"i(vhold_{name})" for name in held)
        lines += ["op", "print " + " ".join(f"i(vmeter_{name})" for name in METERED) + " > dac.txt"]
        for name in held:
            lines += [f"alter vhold_{name} acmag=1", "ac dec 10 10 1g",
                      f"wrdata admittance_{name}.txt {currents} v(out)", f"alter vhold_{name} acmag=0"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_rest(workdir):
    names = ["v(in)"] + [f"v(xdut.{name})" for name in HELD[1:]]
    try:
        values = measure.read_values(str(workdir / "rest.txt"), names)
    except measure.MeasureError as error:
        raise BenchError(str(error)) from None
    return dict(zip(HELD, (values[name] for name in names)))


def read_admittance(workdir):
    """Admittance matrix of the held pins, current into the network, and the follower's gain."""
    columns = []
    frequency = None
    for name in HELD:
        try:
            x, vectors = measure.read_wrdata(str(workdir / f"admittance_{name}.txt"), minimum_rows=10,
                                             complex_values=True)
        except measure.MeasureError as error:
            raise BenchError(str(error)) from None
        if len(vectors) != len(HELD) + 1:
            raise BenchError(f"admittance_{name}.txt: {len(vectors)} vectors, expected {len(HELD) + 1}")
        if frequency is not None and (x.shape != frequency.shape or np.max(np.abs(x / frequency - 1)) > 1e-9):
            raise BenchError(f"admittance_{name}.txt: other frequencies than admittance_in.txt")
        frequency = x
        columns.append(vectors)

    # a held source's current flows out of the network into the source
    count = len(HELD)
    admittance = np.zeros((frequency.size, count, count), dtype=complex)
    for j, vectors in enumerate(columns):
        for i in range(count):
            admittance[:, i, j] = -vectors[i]
    return frequency, admittance, columns[HELD.index("amp_out")][count]


def read_dac(workdir):
    names = [f"i(vmeter_{name})" for name in METERED]
    try:
        values = measure.read_values(str(workdir / "dac.txt"), names)
    except measure.MeasureError as error:
        raise BenchError(str(error)) from None
    # the meters run from the nets into dac8: a sink reads positive, a source negative
    return values[names[0]] + values[names[1]], -values[names[2]]


def read_noise(workdir):
    spectra = []
    for name in ("in", "amp_out"):
        try:
            frequency, (density,) = measure.read_wrdata(str(workdir / f"noise_{name}.txt"), minimum_rows=10)
        except (measure.MeasureError, ValueError) as error:
            raise BenchError(f"noise_{name}.txt: {error}") from None
        spectra.append((frequency, density ** 2))
    if spectra[0][0].shape != spectra[1][0].shape or np.any(spectra[0][0] != spectra[1][0]):
        raise BenchError("the noise runs differ in frequency")
    return spectra[0][0], spectra[0][1], spectra[1][1]


def block_runs(header, netlist, workdir, code=20):
    """Transistor pulse and the pin-level runs at a DAC code; returns the transistor pulse figures
    and the model's parameters, which are also written to the run folder."""
    run_ngspice(channel_deck(header, netlist, code), "channel", workdir)
    rest = read_rest(workdir)
    try:
        t, (out,) = measure.read_wrdata(str(workdir / "pulse.txt"))
        transistor = measure.pulse(t, out, T0)
    except (measure.MeasureError, ValueError) as error:
        raise BenchError(f"pulse.txt: {error}") from None

    run_ngspice(held_deck(header, netlist, rest, code=code), "admittance", workdir)
    run_ngspice(held_deck(header, netlist, rest, noise=True, code=code), "noise", workdir)
    frequency, admittance, follower = read_admittance(workdir)
    tail_sink, deg_source = read_dac(workdir)
    noise_frequency, noise_in, noise_out = read_noise(workdir)

    parameters = extract.parameters(
        frequency, admittance, follower, tail_sink, deg_source, LEAKAGE,
        corner=os.environ.get("SIGNOFF_CORNER", "unknown"),
        temperature_c=float(os.environ.get("SIGNOFF_TEMP", "27")),
        noise_frequency=noise_frequency, noise_in=noise_in, noise_out=noise_out)
    parameters.write(workdir / PARAMETER_FILE)
    return transistor, parameters


def main():
    header, netlist, workdir = environment()
    transistor, parameters = block_runs(header, netlist, workdir)

    channel = Channel(parameters, cdet=CDET)
    model = channel.pulse(ELECTRONS, T0)
    results = {
        "gain_error_pct": abs(model["gain_mv"] / transistor["gain_mv"] - 1) * 100,
        "gain_mv": model["gain_mv"],
        "return_ns": model["return_ns"],
        "enc_e": channel.enc(ELECTRONS),
        "transistor_gain_mv": transistor["gain_mv"],
        "pair_current_na": parameters.pair_current * 1e9,
    }
    # a pulse that is not restored within the record has no peaking time, and its return is the
    # whole record; its gain is still printed, so that a slip that slows the return is judged on it
    if "peaking_ns" in model:
        results["peaking_ns"] = model["peaking_ns"]
    else:
        print("model bench: the model's pulse did not return to its baseline", file=sys.stderr)
    print_figures(results)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, ModelError, ValueError, OSError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        sys.exit(1)
