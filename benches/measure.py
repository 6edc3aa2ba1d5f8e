#!/usr/bin/env python3
import argparse
import os
import sys

import numpy as np

SPICE_SCALES = [
    ("meg", 1e6), ("f", 1e-15), ("p", 1e-12), ("n", 1e-9), ("u", 1e-6),
    ("m", 1e-3), ("k", 1e3), ("g", 1e9), ("t", 1e12),
]


class MeasureError(Exception):
    pass


def spice_number(text):
    """Parse a number with an optional SPICE scale suffix (100n, 1meg, 5m)."""
    word = text.strip().lower()
    for suffix, scale in SPICE_SCALES:
        if word.endswith(suffix):
            head = word[: -len(suffix)]
            break
    else:
        head, scale = word, 1.0
    try:
        value = float(head) * scale
    except ValueError:
        raise MeasureError(f"not a number: {text!r}") from None
    if not np.isfinite(value):
        raise MeasureError(f"not a finite number: {text!r}")
    return value


def resolve_path(path):
    """Relative paths are looked up in $SIGNOFF_DIR when it is set."""
    folder = os.environ.get("SIGNOFF_DIR")
    if folder and not os.path.isabs(path):
        return os.path.join(folder, path)
    return path


def read_wrdata(path, minimum_rows=3, complex_values=False):
    """Read an ngspice wrdata file: an x column and a value column for every vector, or a
    real and an imaginary column for every vector of an ac analysis.

    Returns the common x vector and a list of value vectors. The x columns of all
    vectors must agree, so a file written with wr_singlescale is refused rather
    than misread.
    """
    group = 3 if complex_values else 2
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise MeasureError(f"{path}: cannot read ({error.strerror})") from None

    rows = []
    width = None
    first = True
    for number, line in enumerate(lines, start=1):
        fields = line.split()
        if not fields:
            continue
        try:
            values = [float(field) for field in fields]
        except ValueError:
            # wr_vecnames writes one line of names first
            if first and not any(_is_number(field) for field in fields):
                first = False
                continue
            raise MeasureError(f"{path}:{number}: not numeric: {line.strip()[:60]!r}") from None
        first = False
        if width is None:
            width = len(values)
        if len(values) != width:
            raise MeasureError(f"{path}:{number}: {len(values)} columns, expected {width}")
        rows.append(values)

    if not rows:
        raise MeasureError(f"{path}: no data")
    if width % group:
        kind = "x, real and imaginary triples" if complex_values else "x and value pairs"
        raise MeasureError(f"{path}: {width} columns, expected {kind}")
    if len(rows) < minimum_rows:
        raise MeasureError(f"{path}: {len(rows)} rows, at least {minimum_rows} needed")

    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path}: NaN or infinite values")

    x = table[:, 0]
    scale = max(np.max(np.abs(x)), 1e-300)
    for column in range(group, width, group):
        if np.max(np.abs(table[:, column] - x)) > 1e-9 * scale:
            raise MeasureError(f"{path}: x column {column + 1} differs from column 1")
    if np.any(np.diff(x) < 0):
        raise MeasureError(f"{path}: x column is not increasing")
    if x[-1] <= x[0]:
        raise MeasureError(f"{path}: x column spans no range")

    if complex_values:
        return x, [table[:, column] + 1j * table[:, column + 1] for column in range(1, width, 3)]
    return x, [table[:, column] for column in range(1, width, 2)]


def _is_number(field):
    try:
        float(field)
        return True
    except ValueError:
        return False


def _check(t, *vectors, minimum_rows=3):
    t = np.asarray(t, dtype=float)
    if t.ndim != 1 or len(t) < minimum_rows:
        raise MeasureError(f"record too short: {t.size} samples")
    if not np.all(np.isfinite(t)) or np.any(np.diff(t) < 0):
        raise MeasureError("time is not finite and increasing")
    checked = []
    for vector in vectors:
        vector = np.asarray(vector, dtype=float)
        if vector.shape != t.shape:
            raise MeasureError(f"vector of {vector.size} samples against {t.size} time points")
        if not np.all(np.isfinite(vector)):
            raise MeasureError("NaN or infinite values")
        checked.append(vector)
    return (t, *checked)


def window_mean(t, v, start, stop):
    """Time average of v over [start, stop], interpolated at the window edges."""
    if not start < stop:
        raise MeasureError(f"empty window {start:g} to {stop:g}")
    if start < t[0] - 1e-15 * abs(t[0]) or stop > t[-1] + 1e-15 * abs(t[-1]):
        raise MeasureError(
            f"window {start:g} to {stop:g} s lies outside the record {t[0]:g} to {t[-1]:g} s")
    inside = (t > start) & (t < stop)
    times = np.concatenate(([start], t[inside], [stop]))
    values = np.concatenate(([np.interp(start, t, v)], v[inside], [np.interp(stop, t, v)]))
    area = np.sum((values[1:] + values[:-1]) * np.diff(times)) / 2
    return area / (stop - start)


def crossing_times(t, v, level, direction):
    """Interpolated times where v crosses level, rising (+1) or falling (-1)."""
    above = v >= level
    if direction > 0:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1 = t[index], t[index + 1]
    v0, v1 = v[index], v[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def band_entry(t, v, level, band, outside):
    """Interpolated time at which v comes back within band of level after the last sample that
    outside marks; that sample must not be the record's last."""
    last = int(np.nonzero(outside)[0][-1])
    edge = level + band if v[last] > level else level - band
    ta, tb = t[last], t[last + 1]
    va, vb = v[last], v[last + 1]
    return ta + (edge - va) * (tb - ta) / (vb - va)


def _peak(t, v, start_index):
    index = start_index + int(np.argmax(v[start_index:]))
    peak_time, peak_value = t[index], v[index]

    # parabola through the top three samples
    if start_index < index < len(v) - 1:
        times = t[index - 1: index + 2]
        values = v[index - 1: index + 2]
        if len(np.unique(times)) == 3:
            shift = times - peak_time
            a, b, c = np.polyfit(shift, values, 2)
            if a < 0:
                vertex = -b / (2 * a)
                if shift[0] <= vertex <= shift[2]:
                    peak_time = peak_time + vertex
                    peak_value = max(peak_value, c - b * b / (4 * a))
    return index, peak_time, peak_value


def _baseline_and_peak(t, out, t0, window, band):
    t, out = _check(t, out)
    if t0 - window < t[0] or t0 >= t[-1]:
        raise MeasureError(f"t0 = {t0:g} s leaves no baseline window in the record")
    baseline = window_mean(t, out, t0 - window, t0)
    start = int(np.searchsorted(t, t0))
    peak_index, peak_time, peak_value = _peak(t, out, start)
    if peak_index == len(t) - 1 and peak_value - baseline > band:
        raise MeasureError("output still rising at the end of the record")
    return t, out, baseline, start, peak_index, peak_time, peak_value


def pulse_gain(t, out, t0, window=20e-9):
    """Peak minus baseline in V; the record need not reach the return."""
    _, _, baseline, _, _, _, peak_value = _baseline_and_peak(t, out, t0, window, 0.0)
    gain = peak_value - baseline
    if gain <= 0:
        raise MeasureError("no pulse above the baseline after t0")
    return gain


def pulse(t, out, t0, vin=None, tail=None, window=20e-9, band=1e-3):
    """Pulse figures of the channel output, in mV and ns."""
    t, out, baseline, start, peak_index, peak_time, peak_value = _baseline_and_peak(t, out, t0, window, band)
    gain = peak_value - baseline
    after_t, after_v = t[peak_index:], out[peak_index:]
    outside = np.abs(after_v - baseline) > band
    figures = {
        "baseline_mv": baseline * 1e3,
        "gain_mv": gain * 1e3,
        "undershoot_mv": max(0.0, baseline - float(np.min(after_v))) * 1e3,
    }

    # a pulse that never leaves the band, or is still outside it when the record ends, was not
    # restored: its return time is the whole record after t0, and it has no peaking time
    if gain <= band or outside[-1]:
        figures["return_ns"] = (t[-1] - t0) * 1e9
    else:
        # 10 % point, last rising crossing before the peak
        level = baseline + 0.1 * gain
        segment = slice(start, peak_index + 1)
        rising = crossing_times(t[segment], out[segment], level, +1)
        if rising.size == 0:
            raise MeasureError("no rising 10 % crossing between t0 and the peak")
        figures["peaking_ns"] = (peak_time - rising[-1]) * 1e9

        figures["return_ns"] = (band_entry(after_t, after_v, baseline, band, outside) - t0) * 1e9

    if (vin is None) != (tail is None):
        raise MeasureError("in and tail come together")
    if vin is not None:
        tails = list(tail) if isinstance(tail, (list, tuple)) else [tail]
        _, vin, *tails = _check(t, vin, *tails)
        # the input device of the pair sits on the first tail
        figures["in_tail_mv"] = float(np.min(vin - tails[0])) * 1e3
        figures["tail_mv"] = float(min(np.min(v) for v in tails)) * 1e3
    return figures


def read_values(path, names):
    """Read `name = number` lines; every name asked for must appear once with a number."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise MeasureError(f"{path}: cannot read ({error.strerror})") from None
    values = {}
    for number, line in enumerate(lines, start=1):
        if not line.strip():
            continue
        name, equals, text = line.partition("=")
        name = name.strip()
        if not equals or not name:
            raise MeasureError(f"{path}:{number}: not a `name = number` line: {line.strip()[:60]!r}")
        if name in values:
            raise MeasureError(f"{path}:{number}: {name} given twice")
        try:
            values[name] = spice_number(text)
        except MeasureError:
            raise MeasureError(f"{path}:{number}: {name} is not a number: {text.strip()[:40]!r}") from None
    missing = [name for name in names if name not in values]
    if missing:
        raise MeasureError(f"{path}: lacks " + ", ".join(missing))
    return {name: values[name] for name in names}


def full_code_rest(path, code=255, reference_code=20):
    """Tail voltage in mV and DAC output current in nA at full code, and the current's
    deviation in % from the code times the LSB that the reference code shows."""
    values = read_values(path, ["tail_low_v", "tail_current_a", "tail_current_20_a"])
    if values["tail_current_a"] <= 0 or values["tail_current_20_a"] <= 0:
        raise MeasureError(f"{path}: the DAC outputs sink no current")
    expected = values["tail_current_20_a"] * code / reference_code
    return {
        "tail_255_mv": values["tail_low_v"] * 1e3,
        "tail_255_na": values["tail_current_a"] * 1e9,
        "tail_255_deviation_pct": (values["tail_current_a"] / expected - 1) * 100,
    }


def rest_points(path):
    """full_code_rest, with the tails' mean rest at code 20 in mV beside it."""
    figures = {"tail_20_mv": read_values(path, ["tail_20_v"])["tail_20_v"] * 1e3}
    figures.update(full_code_rest(path))
    return figures


def code_range(codes, currents, limit_pct=5.0, reference_code=20):
    """Codes around the reference over which the DAC's tail current stays within limit_pct of
    the code times the LSB that the reference code shows, and the worst deviation in % there."""
    codes = np.asarray(codes, dtype=float)
    currents = np.asarray(currents, dtype=float)
    if codes.shape != currents.shape or codes.ndim != 1 or codes.size < 2:
        raise MeasureError("codes and currents differ in length")
    if not (np.all(np.isfinite(codes)) and np.all(np.isfinite(currents))):
        raise MeasureError("NaN or infinite values")
    if np.any(np.diff(codes) <= 0) or codes[0] <= 0:
        raise MeasureError("codes must be positive and rise")
    reference = np.nonzero(codes == reference_code)[0]
    if reference.size != 1 or currents[reference[0]] <= 0:
        raise MeasureError(f"no positive current at code {reference_code}")
    deviation = (currents / (currents[reference[0]] * codes / reference_code) - 1) * 100
    within = np.abs(deviation) <= limit_pct

    first = last = reference[0]
    while first > 0 and within[first - 1]:
        first -= 1
    while last + 1 < codes.size and within[last + 1]:
        last += 1
    inside = deviation[first:last + 1]
    return {
        "lowest_code": float(codes[first]),
        "highest_code": float(codes[last]),
        "deviation_pct": float(inside[np.argmax(np.abs(inside))]),
        "full_code_deviation_pct": float(deviation[-1]),
    }


def linearity(electrons, gains, low=1000, high=4000, full_scale=4000):
    """Largest deviation from a least-squares line, in % of the full-scale output."""
    electrons = np.asarray(electrons, dtype=float)
    gains = np.asarray(gains, dtype=float)
    if electrons.shape != gains.shape or electrons.ndim != 1:
        raise MeasureError("electrons and gains differ in length")
    if not (np.all(np.isfinite(electrons)) and np.all(np.isfinite(gains))):
        raise MeasureError("NaN or infinite values")
    used = (electrons >= low) & (electrons <= high)
    if np.count_nonzero(used) < 3:
        raise MeasureError(f"fewer than 3 points from {low} to {high} electrons")
    if len(np.unique(electrons[used])) != np.count_nonzero(used):
        raise MeasureError("repeated electron count")
    full = np.nonzero(electrons == full_scale)[0]
    if full.size != 1:
        raise MeasureError(f"no single point at {full_scale} electrons")
    reference = gains[full[0]]
    if reference <= 0:
        raise MeasureError(f"output at {full_scale} electrons is not positive")

    slope, offset = np.polyfit(electrons[used], gains[used], 1)
    residual = gains[used] - (slope * electrons[used] + offset)
    return {"deviation_pct": float(np.max(np.abs(residual))) / reference * 100}


def settled_level(t, v, window, end=None):
    t, v = _check(t, v)
    end = t[-1] if end is None else end
    return window_mean(t, v, end - window, end)


def leakage(t_low, v_low, t_high, v_high, window=1e-6, end=None):
    """Baseline shift between the runs at 0 nA and 5 nA of leakage, in mV."""
    low = settled_level(t_low, v_low, window, end)
    high = settled_level(t_high, v_high, window, end)
    return {"shift_mv": abs(high - low) * 1e3}


def power(t, current, supply, window=1e-6, end=None):
    """Mean supply power over the settled window, in uW.

    supply is the vdd level or its waveform. The sign of the current is dropped,
    since ngspice reports a source that delivers power with a negative current.
    """
    t, current = _check(t, current)
    if np.ndim(supply) == 0:
        supply = np.full_like(t, float(supply))
    _, supply = _check(t, supply)
    if np.min(supply) <= 0:
        raise MeasureError("supply voltage is not positive")
    end = t[-1] if end is None else end
    return {"power_uw": abs(window_mean(t, current * supply, end - window, end)) * 1e6}


def startup(t, out, start=0.0, band=5e-3, window=1e-6):
    """Time from the start of the supply ramp until out stays within band of its final value, in us."""
    t, out = _check(t, out)
    final = window_mean(t, out, t[-1] - window, t[-1])
    outside = np.abs(out - final) > band
    if outside[-1]:
        raise MeasureError("output is not settled at the end of the record")
    if not np.any(outside):
        raise MeasureError("output never leaves the final band, so it has no start-up")
    entered = band_entry(t, out, final, band, outside)
    if entered < start:
        raise MeasureError("output settles before the supply ramp starts")
    return {"settle_us": (entered - start) * 1e6}


def supply_step(t, out, step_at, band=1e-3, window=1e-6):
    """Largest excursion of out after a supply step at step_at, its lasting shift, both in mV, and
    the time from the step until out stays within band of its new level, in us."""
    t, out = _check(t, out)
    if not (t[0] + window <= step_at and step_at + window <= t[-1] - window):
        raise MeasureError("the step and its windows do not fit the record")
    before = window_mean(t, out, step_at - window, step_at)
    final = window_mean(t, out, t[-1] - window, t[-1])
    after = t >= step_at
    excursion = out[after] - before
    peak = float(excursion[np.argmax(np.abs(excursion))])
    outside = after & (np.abs(out - final) > band)
    if outside[-1]:
        raise MeasureError("output is not settled at the end of the record")
    settle = band_entry(t, out, final, band, outside) - step_at if np.any(outside) else 0.0
    return {"step_peak_mv": peak * 1e3, "step_shift_mv": (final - before) * 1e3, "step_settle_us": settle * 1e6}


def integrated_noise(frequency, density, low=1e3, high=1e9):
    """RMS of a noise density (V/sqrt(Hz)) from low to high, power law between points."""
    frequency, density = _check(frequency, density, minimum_rows=2)
    if frequency[0] <= 0:
        raise MeasureError("frequencies must be positive")
    if frequency[0] > low * (1 + 1e-6) or frequency[-1] < high * (1 - 1e-6):
        raise MeasureError(
            f"spectrum {frequency[0]:g} to {frequency[-1]:g} Hz does not cover {low:g} to {high:g} Hz")
    if np.any(np.diff(frequency) <= 0):
        raise MeasureError("frequencies must be strictly increasing")

    power = density ** 2
    if np.any(power <= 0):
        raise MeasureError("noise density is not positive")
    log_f, log_p = np.log(frequency), np.log(power)
    edges = np.clip(np.log([low, high]), log_f[0], log_f[-1])
    inside = (log_f > edges[0]) & (log_f < edges[1])
    xs = np.concatenate(([edges[0]], log_f[inside], [edges[1]]))
    ys = np.interp(xs, log_f, log_p)

    # S = a f^b on each segment, integrated exactly
    total = 0.0
    for x0, x1, y0, y1 in zip(xs[:-1], xs[1:], ys[:-1], ys[1:]):
        exponent = (y1 - y0) / (x1 - x0) + 1
        f0, s0 = np.exp(x0), np.exp(y0)
        if abs(exponent) < 1e-9:
            total += s0 * f0 * (x1 - x0)
        else:
            total += s0 * f0 * (np.exp(exponent * (x1 - x0)) - 1) / exponent
    return float(np.sqrt(total))


def enc(noise_rms, gain_volts, electrons):
    """Equivalent noise charge in electrons from the output rms and the pulse gain."""
    if not (np.isfinite(noise_rms) and noise_rms > 0):
        raise MeasureError("output noise is not positive")
    if not (np.isfinite(gain_volts) and gain_volts > 0):
        raise MeasureError("pulse gain is not positive")
    if not electrons > 0:
        raise MeasureError("electron count is not positive")
    return {"enc_e": noise_rms / (gain_volts / electrons)}


def noise_shares(path, count=10):
    """Each noise source's share in % of the output noise power, from `print all` of an ngspice
    noise summary (noise2), the largest first. A device's total stands beside its parts
    (NAME_idid, NAME_thermal), and only the totals count."""
    values = {}
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise MeasureError(f"{path}: cannot read ({error.strerror})") from None
    for number, line in enumerate(lines, 1):
        if not line.startswith("onoise_total"):
            continue
        name, _, text = line.partition("=")
        if not text.strip():
            raise MeasureError(f"{path}:{number}: no value in {line.strip()[:60]!r}")
        values[name.strip()] = spice_number(text)
    if "onoise_total" not in values:
        raise MeasureError(f"{path}: lacks onoise_total")
    total = values.pop("onoise_total")
    if total <= 0:
        raise MeasureError(f"{path}: output noise is not positive")
    sources = [name for name in values
               if not any(name[:index] in values for index, letter in enumerate(name) if letter == "_"
                          and index > len("onoise_total"))]
    if not sources:
        raise MeasureError(f"{path}: no noise source is listed")
    shares = {}
    for name in sources:
        device = name[len("onoise_total_"):]
        device = device.split(".", 1)[1] if device[:2] in ("n.", "r.") else device
        device = device.rsplit(".", 1)[0] if ".nsg13_lv_" in device else device
        shares[device] = shares.get(device, 0.0) + 100 * (values[name] / total) ** 2
    largest = sorted(shares.items(), key=lambda item: -item[1])[:count]
    figures = {"output_noise_mv": total * 1e3}
    for device, share in largest:
        figures["share_" + device.replace(".", "_") + "_pct"] = share
    return figures


def _vectors(path, counts):
    t, vectors = read_wrdata(resolve_path(path))
    if len(vectors) not in counts:
        expected = " or ".join(str(count) for count in counts)
        raise MeasureError(f"{path}: {len(vectors)} vectors, expected {expected}")
    return t, vectors


def _run_pulse(args):
    t, vectors = _vectors(args.file, (1, 3, 4))
    vin, tail = (vectors[1], vectors[2:]) if len(vectors) > 1 else (None, None)
    figures = pulse(t, vectors[0], args.t0, vin, tail, window=args.window, band=args.band)
    return figures


def _run_linearity(args):
    electrons, gains = [], []
    for item in args.points:
        if "=" in item:
            count, path = item.split("=", 1)
            t, vectors = _vectors(path, (1, 3, 4))
            if args.t0 is None:
                raise MeasureError("waveform points need --t0")
            electrons.append(spice_number(count))
            gains.append(pulse_gain(t, vectors[0], args.t0, window=args.window) * 1e3)
        else:
            counts, values = _vectors(item, (1,))
            electrons.extend(counts)
            gains.extend(values[0])
    return linearity(electrons, gains)


def _run_leakage(args):
    if len(args.files) == 1:
        t, vectors = _vectors(args.files[0], (2,))
        low, high = (t, vectors[0]), (t, vectors[1])
    elif len(args.files) == 2:
        t_low, vectors_low = _vectors(args.files[0], (1,))
        t_high, vectors_high = _vectors(args.files[1], (1,))
        low, high = (t_low, vectors_low[0]), (t_high, vectors_high[0])
    else:
        raise MeasureError("leakage takes one file of two vectors or two files")
    return leakage(*low, *high, window=args.window, end=args.end)


def _run_power(args):
    t, vectors = _vectors(args.file, (1, 2))
    if len(vectors) == 2:
        supply = vectors[1]
    elif args.vdd is not None:
        supply = args.vdd
    elif os.environ.get("SIGNOFF_VDD"):
        supply = spice_number(os.environ["SIGNOFF_VDD"])
    else:
        raise MeasureError("no supply level: give v(vdd), --vdd or SIGNOFF_VDD")
    return power(t, vectors[0], supply, window=args.window, end=args.end)


def _run_startup(args):
    t, vectors = _vectors(args.file, (1,))
    return startup(t, vectors[0], start=args.start, band=args.band, window=args.window)


def _run_supply_step(args):
    t, vectors = _vectors(args.file, (1,))
    return supply_step(t, vectors[0], args.step_at, band=args.band, window=args.window)


def _run_rest(args):
    return rest_points(resolve_path(args.file))


def _run_enc(args):
    t, vectors = _vectors(args.pulse_file, (1, 3, 4))
    gain = pulse_gain(t, vectors[0], args.t0, window=args.window)
    frequency, densities = _vectors(args.noise_file, (1,))
    rms = integrated_noise(frequency, densities[0], args.fmin, args.fmax)
    return enc(rms, gain, args.electrons)


def _run_code_range(args):
    try:
        table = np.loadtxt(resolve_path(args.file), ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasureError(f"{args.file}: {error}") from None
    if table.shape[1] != 2:
        raise MeasureError(f"{args.file}: {table.shape[1]} columns, expected code and current")
    return code_range(table[:, 0], table[:, 1], args.limit)


def _run_noise_shares(args):
    return noise_shares(resolve_path(args.file), args.count)


def _parser():
    parser = argparse.ArgumentParser(
        prog="measure.py", description="Figures from ngspice wrdata files.")
    commands = parser.add_subparsers(dest="command", required=True)
    number = spice_number

    command = commands.add_parser("pulse", help="out [in tail_a [tail_b]] of a pulse run")
    command.add_argument("file")
    command.add_argument("--t0", type=number, required=True, help="injection start, s")
    command.add_argument("--window", type=number, default=20e-9, help="baseline window before t0, s")
    command.add_argument("--band", type=number, default=1e-3, help="return band, V")
    command.set_defaults(run=_run_pulse)

    command = commands.add_parser("linearity", help="ELECTRONS=FILE waveforms or a table")
    command.add_argument("points", nargs="+")
    command.add_argument("--t0", type=number)
    command.add_argument("--window", type=number, default=20e-9)
    command.set_defaults(run=_run_linearity)

    command = commands.add_parser("leakage", help="out at 0 nA and at 5 nA")
    command.add_argument("files", nargs="+")
    command.add_argument("--window", type=number, default=1e-6)
    command.add_argument("--end", type=number, help="end of the window, s (default: record end)")
    command.set_defaults(run=_run_leakage)

    command = commands.add_parser("power", help="supply current [supply voltage]")
    command.add_argument("file")
    command.add_argument("--vdd", type=number)
    command.add_argument("--window", type=number, default=1e-6)
    command.add_argument("--end", type=number)
    command.set_defaults(run=_run_power)

    command = commands.add_parser("startup", help="out from the start of the supply ramp")
    command.add_argument("file")
    command.add_argument("--start", type=number, default=0.0, help="start of the ramp, s")
    command.add_argument("--band", type=number, default=5e-3)
    command.add_argument("--window", type=number, default=1e-6)
    command.set_defaults(run=_run_startup)

    command = commands.add_parser("rest", help="rest points at code 20 and full code")
    command.add_argument("file")
    command.set_defaults(run=_run_rest)

    command = commands.add_parser("supply-step", help="out around a step of the supply")
    command.add_argument("file")
    command.add_argument("--step-at", type=number, required=True, help="time of the step, s")
    command.add_argument("--band", type=number, default=1e-3)
    command.add_argument("--window", type=number, default=1e-6)
    command.set_defaults(run=_run_supply_step)

    command = commands.add_parser("code-range", help="code and tail current, a line each")
    command.add_argument("file")
    command.add_argument("--limit", type=number, default=5.0, help="deviation, %%")
    command.set_defaults(run=_run_code_range)

    command = commands.add_parser("noise-shares", help="ngspice noise summary, print all")
    command.add_argument("file")
    command.add_argument("--count", type=int, default=10, help="largest shares printed")
    command.set_defaults(run=_run_noise_shares)

    command = commands.add_parser("enc", help="pulse run and output noise spectrum")
    command.add_argument("pulse_file")
    command.add_argument("noise_file")
    command.add_argument("--t0", type=number, required=True)
    command.add_argument("--electrons", type=number, required=True)
    command.add_argument("--window", type=number, default=20e-9)
    command.add_argument("--fmin", type=number, default=1e3)
    command.add_argument("--fmax", type=number, default=1e9)
    command.set_defaults(run=_run_enc)
    return parser


def main(argv=None):
    parser = _parser()
    try:
        args = parser.parse_args(argv)
        figures = args.run(args)
    except MeasureError as error:
        print(f"measure.py: error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
