import argparse
import json
import os
import re
import shutil
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from model.bench import CDET, ELECTRONS, LEAKAGE, PARAMETER_FILE, T0, block_runs, channel_deck
from model.channel import ELECTRON, Channel, ModelError, Parameters
from trim import bench as trim_bench
from trim.trim import code_for

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import measure  # noqa: E402
from command import BenchError, run_ngspice  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")
WORKERS = 2

CDET_SWEEP = np.arange(0, 201e-15, 10e-15)

TRAIN_PULSES = 200
TRAIN_RATE = 1e6
TRAIN_SEED = 1
TRAIN_STEP = 0.5e-9
PEAK_WINDOW = 100e-9
QUIET_GAP = 1e-6
# the hold settles within a few of its 4.5 us time constants; quiet levels before this are left out
TRAIN_SETTLE = 20e-6

LINEARITY_BENCH = (1000, 1500, 2000, 2500, 3000, 3500, 4000)
LINEARITY_EXTRA = (6000, 8000, 12000, 16000, 20000)
LINEARITY_MODEL = LINEARITY_BENCH + (5000,) + LINEARITY_EXTRA
# the model_gain row's limit against the transistors
TRUST_PCT = 5.0

CODE_SWEEP = (10, 20, 60, 120, 200, 255)
COLLECTION_SWEEP = np.array([2, 4, 8, 12, 16, 24, 32, 48, 64, 80, 100]) * 1e-9

DAC_CODES = (1, 32, 64, 96, 128, 160, 192, 224, 255)
DAC_SAMPLES = (1, 2, 3)


class Inputs:
    """The run folders that `make records` leaves, checked before anything long starts."""

    def __init__(self, folder):
        self.folder = Path(folder).resolve()
        self.model_runs = self.folder / "sim.model" / "spec" / "model"
        self.noise_runs = self.folder / "sim.noise" / "spec" / "noise"
        self.leakage_run = self.folder / "sim.leakage_linearity" / "spec" / "leakage" / "tt"
        self.linearity_run = self.folder / "sim.leakage_linearity" / "spec" / "linearity" / "tt"
        self.stability_runs = self.folder / "sim.stability" / "spec" / "stability_high_code"
        self.parameters = {corner: Parameters.read(self.parameter_file(corner)) for corner in CORNERS}
        self.header = self.model_runs / "tt" / "header.spice"
        self.netlist = self.model_runs / "tt" / "cells.spice"
        for path in (self.header, self.netlist, self.leakage_run, self.linearity_run):
            if not path.exists():
                raise BenchError(f"missing {path}")
        if not sorted(self.noise_runs.glob("tt_cdet_*")):
            raise BenchError(f"no noise runs in {self.noise_runs}")

    def parameter_file(self, corner):
        return self.model_runs / corner / PARAMETER_FILE

    def name(self, path):
        path = Path(path)
        return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def value_line(name, value, unit=""):
    text = f"{value:.4g}" if isinstance(value, float) else str(value)
    return f"{name} = {text}" + (f" {unit}" if unit else "")


def table_lines(columns, rows):
    cells = [[str(column) for column in columns]]
    for row in rows:
        cells.append([f"{value:.4g}" if isinstance(value, float) else str(value) for value in row])
    widths = [max(len(row[index]) for row in cells) for index in range(len(columns))]
    return ["  ".join(cell.rjust(width) for cell, width in zip(row, widths)) for row in cells]


def run_parallel(function, items):
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        return list(pool.map(function, items))


def fresh_folder(path):
    shutil.rmtree(path, ignore_errors=True)
    path.mkdir(parents=True)
    return path


def subsample(times, values, start, stop, step):
    grid = np.arange(start, stop + step / 2, step)
    return grid, np.interp(grid, times, values)


# ENC against the detector capacitance

def cdet_of_folder(folder):
    match = re.fullmatch(r"tt_cdet_(.+)", Path(folder).name)
    if not match:
        raise BenchError(f"{folder}: not a noise run at tt")
    return measure.spice_number(match.group(1))


def noise_points(runs):
    points = []
    for folder in sorted(runs.glob("tt_cdet_*")):
        enc = measure.read_values(str(folder / "post.log"), ["enc_e"])["enc_e"]
        points.append((cdet_of_folder(folder), enc))
    return sorted(points)


def enc_record(inputs):
    model = {corner: [Channel(inputs.parameters[corner], cdet=cdet).enc(ELECTRONS) for cdet in CDET_SWEEP]
             for corner in CORNERS}
    transistors = noise_points(inputs.noise_runs)

    lines = ["[enc_cdet]",
             f"model = Channel.enc at 1000 electrons, {inputs.name(inputs.model_runs)}/CORNER/{PARAMETER_FILE}",
             f"transistors = signoff sim noise at tt, {inputs.name(inputs.noise_runs)}/tt_cdet_*/post.log"]
    rows = [(round(cdet * 1e15), *(model[corner][index] for corner in CORNERS))
            for index, cdet in enumerate(CDET_SWEEP)]
    lines += table_lines(["cdet_ff", *(f"model_{corner}_e" for corner in CORNERS)], rows)
    rows = []
    for cdet, enc in transistors:
        model_enc = Channel(inputs.parameters["tt"], cdet=cdet).enc(ELECTRONS)
        rows.append((round(cdet * 1e15), enc, model_enc, (model_enc / enc - 1) * 100))
    lines.append("")
    lines += table_lines(["cdet_ff", "transistors_tt_e", "model_tt_e", "model_error_pct"], rows)
    curves = {"cdet_ff": list(CDET_SWEEP * 1e15), "model": model,
              "transistors_cdet_ff": [cdet * 1e15 for cdet, _ in transistors],
              "transistors_tt": [enc for _, enc in transistors]}
    return lines, curves


# random pulse train

def poisson_arrivals(count, rate, start, seed):
    gaps = np.random.default_rng(seed).exponential(1 / rate, count)
    return start + np.cumsum(gaps)


def train_peaks(times, output, arrivals, window):
    """Highest output of every pulse, from its arrival to the next arrival or the window's end,
    and the output at its arrival."""
    peaks, levels = [], []
    for index, start in enumerate(arrivals):
        stop = start + window
        if index + 1 < len(arrivals):
            stop = min(stop, arrivals[index + 1])
        first = np.searchsorted(times, start)
        last = np.searchsorted(times, stop, side="right")
        if last <= first:
            raise ModelError(f"no samples of the pulse at {start:g} s")
        peaks.append(float(np.max(output[first:last])))
        levels.append(float(np.interp(start, times, output)))
    return np.array(peaks), np.array(levels)


def quiet_levels(times, output, arrivals, gap, after=0.0):
    """Output just before the arrivals that follow a gap of at least `gap` and come after `after`."""
    gaps = np.diff(np.concatenate([[times[0]], arrivals]))
    quiet = (gaps >= gap) & (arrivals >= after)
    return np.interp(arrivals[quiet], times, output)


def isolated(arrivals, before, after):
    gaps = np.diff(arrivals)
    previous = np.concatenate([[np.inf], gaps])
    following = np.concatenate([gaps, [np.inf]])
    return (previous >= before) & (following >= after)


def train_record(inputs):
    parameters = inputs.parameters["tt"]
    channel = Channel(parameters, cdet=CDET)
    single = channel.pulse(ELECTRONS, T0)
    arrivals = poisson_arrivals(TRAIN_PULSES, TRAIN_RATE, T0, TRAIN_SEED)
    times = np.arange(0.0, arrivals[-1] + 2e-6, TRAIN_STEP)
    output = channel.response(times, [(arrival, ELECTRONS) for arrival in arrivals])

    peaks, levels = train_peaks(times, output, arrivals, PEAK_WINDOW)
    heights = peaks * 1e3
    above_arrival = (peaks - levels) * 1e3
    alone = isolated(arrivals, QUIET_GAP, PEAK_WINDOW)
    piled = np.diff(arrivals) < single["return_ns"] * 1e-9
    cut_short = np.diff(arrivals) < PEAK_WINDOW
    quiet = quiet_levels(times, output, arrivals, QUIET_GAP, T0 + TRAIN_SETTLE) * 1e3
    gain = single["gain_mv"]

    # the train's mean current taken as leakage, for comparison with the quiet levels
    mean_current = TRAIN_RATE * ELECTRONS * ELECTRON
    static = (channel.baseline(channel.leakage + mean_current) - channel.baseline(channel.leakage)) * 1e3

    lines = ["[pulse_train]",
             f"model = Channel.response at tt, 30 fF, {inputs.name(inputs.parameter_file('tt'))}",
             f"train = {TRAIN_PULSES} pulses of {ELECTRONS} electrons, Poisson at {TRAIN_RATE / 1e6:g} MHz, "
             f"numpy default_rng({TRAIN_SEED}), from {T0 * 1e6:g} us to {arrivals[-1] * 1e6:.1f} us",
             value_line("model_single_gain_mv", gain, "mV"),
             value_line("model_train_peak_mean_mv", float(np.mean(heights)), "mV"),
             value_line("model_train_peak_sigma_mv", float(np.std(heights)), "mV"),
             value_line("model_train_peak_min_mv", float(np.min(heights)), "mV"),
             value_line("model_train_peak_max_mv", float(np.max(heights)), "mV"),
             value_line("model_train_peak_mean_over_single", float(np.mean(heights)) / gain),
             value_line("model_train_above_arrival_mean_mv", float(np.mean(above_arrival)), "mV"),
             value_line("model_train_above_arrival_sigma_mv", float(np.std(above_arrival)), "mV"),
             value_line("model_train_isolated_pulses", int(np.count_nonzero(alone))),
             value_line("model_train_isolated_peak_mean_mv", float(np.mean(heights[alone])), "mV"),
             value_line("model_train_isolated_peak_sigma_mv", float(np.std(heights[alone])), "mV"),
             value_line("model_train_piled_pairs", int(np.count_nonzero(piled))),
             value_line("model_train_cut_short_pulses", int(np.count_nonzero(cut_short))),
             value_line("model_train_quiet_levels", int(quiet.size)),
             value_line("model_train_baseline_shift_mv", float(np.mean(quiet)), "mV"),
             value_line("model_train_baseline_sigma_mv", float(np.std(quiet)), "mV"),
             value_line("model_static_shift_for_mean_current_mv", static, "mV"),
             "note = Peak heights are taken against the rest before the train.",
             "note = An isolated pulse follows 1 us of quiet and leads the next pulse by 100 ns.",
             f"note = A piled pair is two arrivals within the single pulse's return of {single['return_ns']:.0f} ns.",
             "note = A pulse cut short meets the next arrival within 100 ns, so its peak is read "
             "only up to that arrival and the next peak holds both.",
             "note = Quiet levels are the output before the arrivals that follow 1 us of quiet, "
             "from 20 us into the train.",
             "note = The static shift is Channel.baseline with the train's mean current added to the leakage."]
    start, stop = arrivals[99], arrivals[99] + 10e-6
    stretch_t, stretch_v = subsample(times, output, start - 0.5e-6, stop, 2e-9)
    curves = {"t_us": list(stretch_t * 1e6), "out_mv": list(stretch_v * 1e3),
              "arrivals_us": [a * 1e6 for a in arrivals if start - 0.5e-6 <= a <= stop],
              "heights_mv": list(heights), "single_gain_mv": gain}
    return lines, curves


# linearity

def line_deviation(electrons, gains, low, high):
    """Deviation of every point from the line fitted over low to high, in % of the line."""
    electrons = np.asarray(electrons, dtype=float)
    gains = np.asarray(gains, dtype=float)
    used = (electrons >= low) & (electrons <= high)
    if np.count_nonzero(used) < 2:
        raise ModelError(f"fewer than 2 points from {low} to {high} electrons")
    slope, offset = np.polyfit(electrons[used], gains[used], 1)
    line = slope * electrons + offset
    return (gains - line) / line * 100


def trusted_charge(electrons, model, transistors, tolerance):
    """Highest charge below which the model's gain stays within tolerance % of the transistors'."""
    trusted = None
    for count, model_gain, gain in zip(electrons, model, transistors):
        if abs(model_gain / gain - 1) * 100 > tolerance:
            break
        trusted = count
    return trusted


def charge_deck(header, netlist, electrons):
    return channel_deck(header, netlist, electrons=electrons)


def transistor_gain(inputs, electrons):
    workdir = fresh_folder(inputs.folder / f"charge_{electrons}")
    run_ngspice(charge_deck(inputs.header, inputs.netlist, electrons), "channel", workdir)
    t, (out,) = measure.read_wrdata(str(workdir / "pulse.txt"))
    return measure.pulse_gain(t, out, T0) * 1e3


def linearity_record(inputs):
    channel = Channel(inputs.parameters["tt"], cdet=CDET)
    model = [channel.pulse(count, T0)["gain_mv"] for count in LINEARITY_MODEL]

    bench = []
    for count in LINEARITY_BENCH:
        t, vectors = measure.read_wrdata(str(inputs.linearity_run / f"linearity_{count}"))
        bench.append(measure.pulse_gain(t, vectors[0], T0) * 1e3)
    extra = run_parallel(lambda count: transistor_gain(inputs, count), LINEARITY_EXTRA)
    counts = list(LINEARITY_BENCH + LINEARITY_EXTRA)
    transistors = bench + extra

    model_deviation = line_deviation(LINEARITY_MODEL, model, 1000, 4000)
    transistor_deviation = line_deviation(counts, transistors, 1000, 4000)
    model_at = dict(zip(LINEARITY_MODEL, model))
    trusted = trusted_charge(counts, [model_at[count] for count in counts], transistors, TRUST_PCT)

    lines = ["[linearity]",
             f"model = Channel.pulse at tt, 30 fF, {inputs.name(inputs.parameter_file('tt'))}",
             f"transistors 1000 to 4000 e = signoff sim linearity at tt, {inputs.name(inputs.linearity_run)}",
             f"transistors above 4000 e = the model bench's channel deck at tt, {inputs.name(inputs.folder)}/charge_N",
             "note = Deviation is from the line fitted over 1000 to 4000 electrons, in % of the line."]
    rows = []
    transistor_at = dict(zip(counts, zip(transistors, transistor_deviation)))
    for count, gain, deviation in zip(LINEARITY_MODEL, model, model_deviation):
        gain_t, deviation_t = transistor_at.get(count, ("", ""))
        rows.append((count, gain, gain / count * 1e3, deviation, gain_t, deviation_t))
    lines += table_lines(["electrons", "model_mv", "model_mv_per_ke", "model_dev_pct",
                          "transistors_mv", "transistors_dev_pct"], rows)
    model_full = measure.linearity(LINEARITY_MODEL, model, 1000, 4000, 4000)["deviation_pct"]
    transistor_full = measure.linearity(counts, transistors, 1000, 4000, 4000)["deviation_pct"]
    model_wide = measure.linearity(LINEARITY_MODEL, model, 1000, 20000, 20000)["deviation_pct"]
    transistor_wide = measure.linearity(counts, transistors, 1000, 20000, 20000)["deviation_pct"]
    lines += [value_line("model_linearity_1000_4000_pct", model_full, "% of 4000 e"),
              value_line("transistors_linearity_1000_4000_pct", transistor_full, "% of 4000 e"),
              value_line("model_linearity_1000_20000_pct", model_wide, "% of 20000 e"),
              value_line("transistors_linearity_1000_20000_pct", transistor_wide, "% of 20000 e"),
              value_line("model_trusted_to_e", trusted if trusted is not None else "none",
                         f"(model within {TRUST_PCT:g} % of the transistors)"),
              "note = The model's amplifier and follower are linear and only the feedback pair bends.",
              "note = Above model_trusted_to_e the model misses the compression of csa_amp and pmos_sf, "
              "so its gain there must not be used."]
    curves = {"model_electrons": list(LINEARITY_MODEL), "model_mv": model,
              "model_deviation_pct": list(model_deviation),
              "transistor_electrons": counts, "transistor_mv": transistors,
              "transistor_deviation_pct": list(transistor_deviation), "trusted_e": trusted}
    return lines, curves


# gain and return against the DAC code

def code_run(inputs, code):
    workdir = fresh_folder(inputs.folder / f"code_{code}")
    transistor, _ = block_runs(inputs.header, inputs.netlist, workdir, code=code)
    parameters = Parameters.read(workdir / PARAMETER_FILE)
    return transistor, parameters


def stability_points(runs):
    points = []
    for folder in sorted(runs.glob("tt_cdet_*_code_*")):
        match = re.fullmatch(r"tt_cdet_(.+)_code_(.+)", folder.name)
        margin = measure.read_values(str(folder / "post.log"), ["phase_margin_deg"])["phase_margin_deg"]
        points.append((measure.spice_number(match.group(1)), round(measure.spice_number(match.group(2))), margin))
    return sorted(points, key=lambda point: (point[1], point[0]))


def code_record(inputs):
    runs = run_parallel(lambda code: code_run(inputs, code), CODE_SWEEP)
    rows, curves = [], {"code": list(CODE_SWEEP)}
    for code, (transistor, parameters) in zip(CODE_SWEEP, runs):
        model = Channel(parameters, cdet=CDET).pulse(ELECTRONS, T0)
        rows.append((code, parameters.pair_current * 2e9, model["gain_mv"], transistor["gain_mv"],
                     model["return_ns"], transistor["return_ns"],
                     model.get("peaking_ns", float("nan")), transistor.get("peaking_ns", float("nan"))))
    columns = ["code", "model_2ip_na", "model_gain_mv", "transistors_gain_mv", "model_return_ns",
               "transistors_return_ns", "model_peaking_ns", "transistors_peaking_ns"]
    for index, column in enumerate(columns):
        curves[column] = [row[index] for row in rows]

    lines = ["[gain_return_code]",
             f"runs = model.bench.block_runs at tt, 30 fF, 1000 electrons, {inputs.name(inputs.folder)}/code_N",
             "model = Channel.pulse on the parameters that each code's block runs wrote",
             "transistors = the transistor pulse of the same block runs"]
    lines += table_lines(columns, rows)

    margins = stability_points(inputs.stability_runs) if inputs.stability_runs.exists() else []
    if margins:
        lines += ["", f"transistors = signoff sim stability_high_code at tt, {inputs.name(inputs.stability_runs)}"]
        lines += table_lines(["code", "cdet_ff", "phase_margin_deg"],
                             [(code, round(cdet * 1e15), margin) for cdet, code, margin in margins])
        kept = "none"
        codes = sorted({code for _, code, _ in margins})
        for code in codes:
            if min(margin for _, other, margin in margins if other == code) < 45:
                break
            kept = code
        lines.append(value_line("transistors_highest_code_at_45_deg", kept,
                                f"(codes {', '.join(map(str, codes))} run, cdet 0 and 30 fF)"))
        curves["margins"] = margins
    return lines, curves


# baseline against leakage

def leakage_record(inputs):
    parameters = inputs.parameters["tt"]
    channel = Channel(parameters, cdet=CDET)
    limit = 2 * parameters.pair_current
    sweep = np.linspace(0, 0.995 * limit, 60)
    model = [channel.baseline(leakage) * 1e3 for leakage in sweep]

    # both transistor runs against the rest of the model bench's pulse run, which holds 1 nA
    t, (out,) = measure.read_wrdata(str(inputs.model_runs / "tt" / "pulse.txt"))
    rest = measure.window_mean(t, out, T0 - 20e-9, T0)
    transistors = []
    for leakage, name in ((0.0, "baseline_0na.txt"), (5e-9, "baseline_5na.txt")):
        t, (out,) = measure.read_wrdata(str(inputs.leakage_run / name))
        transistors.append((leakage, (measure.settled_level(t, out, 1e-6) - rest) * 1e3))

    table = [leakage for leakage in (0, 1e-9, 2e-9, 5e-9, 10e-9, 15e-9, 20e-9) if leakage < limit]
    lines = ["[baseline_leakage]",
             f"model = Channel.baseline at tt, 30 fF, {inputs.name(inputs.parameter_file('tt'))}, "
             f"against the rest at {LEAKAGE * 1e9:g} nA",
             f"transistors = signoff sim leakage at tt, {inputs.name(inputs.leakage_run)}, against the "
             f"baseline of {inputs.name(inputs.model_runs / 'tt' / 'pulse.txt')}",
             value_line("model_2ip_na", limit * 1e9, "nA")]
    lines += table_lines(["leakage_na", "model_mv"], [(leakage * 1e9, channel.baseline(leakage) * 1e3)
                                                       for leakage in table])
    model_shift = (channel.baseline(5e-9) - channel.baseline(0.0)) * 1e3
    lines += [value_line("model_shift_0_5na_mv", model_shift, "mV"),
              value_line("transistors_at_0na_mv", transistors[0][1], "mV"),
              value_line("transistors_at_5na_mv", transistors[1][1], "mV"),
              value_line("transistors_shift_0_5na_mv", transistors[1][1] - transistors[0][1], "mV"),
              value_line("model_at_99pct_of_2ip_mv", channel.baseline(0.99 * limit) * 1e3, "mV")]
    curves = {"leakage_na": list(sweep * 1e9), "model_mv": model, "limit_na": limit * 1e9,
              "transistors_na": [leakage * 1e9 for leakage, _ in transistors],
              "transistors_mv": [level for _, level in transistors]}
    return lines, curves


# gain against the collection time

def collection_record(inputs):
    parameters = inputs.parameters["tt"]
    figures = [Channel(parameters, cdet=CDET, collection=collection).pulse(ELECTRONS, T0)
               for collection in COLLECTION_SWEEP]
    reference = Channel(parameters, cdet=CDET).pulse(ELECTRONS, T0)["gain_mv"]
    rows = [(collection * 1e9, pulse["gain_mv"], (pulse["gain_mv"] / reference - 1) * 100,
             pulse.get("peaking_ns", float("nan")), pulse["return_ns"])
            for collection, pulse in zip(COLLECTION_SWEEP, figures)]
    lines = ["[gain_collection]",
             f"model = Channel.pulse at tt, 30 fF, 1000 electrons, {inputs.name(inputs.parameter_file('tt'))}",
             "note = The induced current rises linearly over the collection time and falls in 1 ns.",
             "note = The change is against the 8 ns of the benches."]
    lines += table_lines(["collection_ns", "model_gain_mv", "change_pct", "model_peaking_ns", "model_return_ns"],
                         rows)
    curves = {"collection_ns": [row[0] for row in rows], "gain_mv": [row[1] for row in rows],
              "peaking_ns": [row[3] for row in rows]}
    return lines, curves


# the pulse at the three corners

def corners_record(inputs):
    rows, curves = [], {}
    for corner in CORNERS:
        path = inputs.model_runs / corner / "pulse.txt"
        t, (out,) = measure.read_wrdata(str(path))
        transistor = measure.pulse(t, out, T0)
        grid, level = subsample(t, out - transistor["baseline_mv"] * 1e-3, T0 - 50e-9, T0 + 400e-9, 1e-9)
        channel = Channel(inputs.parameters[corner], cdet=CDET)
        model = channel.response(grid, [(T0, ELECTRONS)])
        figures = channel.pulse(ELECTRONS, T0)
        rows.append((corner, transistor["gain_mv"], figures["gain_mv"], transistor["peaking_ns"],
                     figures.get("peaking_ns", float("nan")), transistor["return_ns"], figures["return_ns"]))
        curves[corner] = {"t_ns": list((grid - T0) * 1e9), "transistors_mv": list(level * 1e3),
                          "model_mv": list(model * 1e3)}
    lines = ["[pulse_corners]",
             f"transistors = the pulse.txt of signoff sim model, {inputs.name(inputs.model_runs)}/CORNER/pulse.txt",
             f"model = Channel.response on {inputs.name(inputs.model_runs)}/CORNER/{PARAMETER_FILE}, "
             "sampled at 1 ns",
             "conditions = 1000 electrons at 30 fF, code 20"]
    lines += table_lines(["corner", "transistors_gain_mv", "model_gain_mv", "transistors_peaking_ns",
                          "model_peaking_ns", "transistors_return_ns", "model_return_ns"], rows)
    return lines, curves


# DAC transfer before and after trim

def sample_header(text, seed):
    """A tt header turned into the mismatch sample that draws with the given seed."""
    for library, section in (("MOS(lv|hv)", "mos_tt"), ("RES", "res_typ"), ("CAP", "cap_typ"), ("HBT", "hbt_typ")):
        pattern = rf"^(\.lib\s+\S*corner{library}\.lib\s+){section}\s*$"
        text, count = re.subn(pattern, rf"\g<1>{section}_mismatch", text, flags=re.M | re.I)
        if count == 0:
            raise BenchError(f"the tt header has no {section} library")
    text, count = re.subn(r"^(\.option\s.*\bseed=)\d+", rf"\g<1>{int(seed)}", text, flags=re.M | re.I)
    if count == 0:
        text += f".option seed={int(seed)}\n"
    if text.startswith("*"):
        text = text.split("\n", 1)[1]
    return f"* tt sample {int(seed)}\n" + text


def transfer(workdir, header, netlist, trim, label):
    cases = [(f"{label}_code{code}", code, trim_bench.HOLD_V) for code in DAC_CODES]
    run_ngspice(trim_bench.deck(header, netlist, cases, trim, trim_bench.TYPICAL_VDD), label, workdir)
    return [trim_bench.read_current_na(workdir / f"{name}.txt") for name, _, _ in cases]


def sample_transfer(inputs, seed):
    workdir = fresh_folder(inputs.folder / f"trim_sample_{seed}")
    header = workdir / "header.spice"
    header.write_text(sample_header(inputs.header.read_text(), seed))
    untrimmed = transfer(workdir, header, inputs.netlist, trim_bench.MID_TRIM, "untrimmed")
    code = code_for(untrimmed[DAC_CODES.index(255)])
    trimmed = transfer(workdir, header, inputs.netlist, code, "trimmed")
    return code, untrimmed, trimmed


def dac_record(inputs):
    results = run_parallel(lambda seed: sample_transfer(inputs, seed), DAC_SAMPLES)
    lines = ["[dac_transfer]",
             f"transistors = trim.bench.deck at tt with mos_tt_mismatch and .option seed=N, "
             f"{inputs.name(inputs.folder)}/trim_sample_N, idac_mon held at {trim_bench.HOLD_V:g} V",
             "note = The trim code is trim.trim.code_for of the sample's full scale at trim 16.",
             "note = Deviation is against the code times 1 nA."]
    rows, curves = [], {"code": list(DAC_CODES), "samples": {}}
    for seed, (code, untrimmed, trimmed) in zip(DAC_SAMPLES, results):
        for trim, currents in ((trim_bench.MID_TRIM, untrimmed), (code, trimmed)):
            for dac_code, current in zip(DAC_CODES, currents):
                rows.append((seed, trim, dac_code, current, (current / dac_code - 1) * 100))
        curves["samples"][str(seed)] = {"trim": code, "untrimmed_na": untrimmed, "trimmed_na": trimmed}
    lines += table_lines(["sample", "trim", "code", "transistors_na", "deviation_pct"], rows)
    for seed, (code, untrimmed, trimmed) in zip(DAC_SAMPLES, results):
        lines += [value_line(f"sample_{seed}_trim_code", code),
                  value_line(f"sample_{seed}_full_scale_untrimmed_na", untrimmed[-1], "nA"),
                  value_line(f"sample_{seed}_full_scale_trimmed_na", trimmed[-1], "nA"),
                  value_line(f"sample_{seed}_lsb_error_untrimmed_pct", abs(untrimmed[-1] / 255 - 1) * 100, "%"),
                  value_line(f"sample_{seed}_lsb_error_trimmed_pct", abs(trimmed[-1] / 255 - 1) * 100, "%")]
    return lines, curves


RECORDS = [("enc_cdet", enc_record), ("pulse_train", train_record), ("linearity", linearity_record),
           ("gain_return_code", code_record), ("baseline_leakage", leakage_record),
           ("gain_collection", collection_record), ("pulse_corners", corners_record),
           ("dac_transfer", dac_record)]


def prepare_environment():
    # block_runs names the corner from the environment, and ngspice needs the kit's spiceinit
    if not os.environ.get("PDK_ROOT"):
        raise BenchError("PDK_ROOT is not set")
    os.environ["SIGNOFF_CORNER"] = "tt"
    os.environ["SIGNOFF_TEMP"] = "27"
    os.environ.setdefault("SPICE_USERINIT_DIR", str(Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice"))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m model.records",
                                     description="Long records of the channel model against the transistors.")
    parser.add_argument("folder", nargs="?", default=str(ROOT / "build" / "records"),
                        help="folder of the signoff runs; records.txt and curves.json go there")
    args = parser.parse_args(argv)
    try:
        inputs = Inputs(args.folder)
        prepare_environment()
        sections, curves = [], {}
        for name, record in RECORDS:
            lines, curves[name] = record(inputs)
            print("\n".join(lines) + "\n", flush=True)
            sections.append("\n".join(lines))
        records_path = inputs.folder / "records.txt"
        records_path.write_text("\n\n".join(sections) + "\n")
        curves_path = inputs.folder / "curves.json"
        curves_path.write_text(json.dumps(curves, indent=1) + "\n")
    except (ModelError, BenchError, measure.MeasureError, OSError, ValueError) as error:
        print(f"records: {error}", file=sys.stderr)
        return 1
    print(f"wrote {records_path}")
    print(f"wrote {curves_path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
