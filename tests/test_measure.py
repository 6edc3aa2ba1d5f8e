import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))

import measure  # noqa: E402
from measure import MeasureError  # noqa: E402

ELECTRON = 1.602176634e-19
BOLTZMANN = 1.380649e-23


def bisect(function, low, high, steps=200):
    f_low = function(low)
    for _ in range(steps):
        middle = (low + high) / 2
        if (function(middle) > 0) == (f_low > 0):
            low, f_low = middle, function(middle)
        else:
            high = middle
    return (low + high) / 2


def write_wrdata(path, t, *vectors):
    # ngspice repeats the scale before every vector
    lines = ["".join(f" {x:.8e}  {vector[i]:.8e} " for vector in vectors) for i, x in enumerate(t)]
    Path(path).write_text("\n".join(lines) + "\n")


def run_cli(*args, env=None):
    environment = {k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF_")}
    environment.update(env or {})
    return subprocess.run(
        [sys.executable, str(ROOT / "benches" / "measure.py"), *map(str, args)],
        capture_output=True, text=True, cwd=ROOT, env=environment)


def figures(stdout):
    result = {}
    for line in stdout.splitlines():
        name, value = line.split(" = ")
        result[name] = float(value)
    return result


# double exponential pulse

TAU_RISE = 3e-9
TAU_FALL = 35e-9
AMPLITUDE = 0.04
BASE = 0.29
T0 = 100e-9


def double_exponential(t):
    s = np.clip(t - T0, 0, None)
    return BASE + AMPLITUDE * (np.exp(-s / TAU_FALL) - np.exp(-s / TAU_RISE))


def test_pulse_double_exponential():
    t = np.arange(0, 600e-9, 0.1e-9)
    v = double_exponential(t)

    peak_delay = TAU_RISE * TAU_FALL / (TAU_FALL - TAU_RISE) * math.log(TAU_FALL / TAU_RISE)
    peak = double_exponential(np.array([T0 + peak_delay]))[0] - BASE
    shape = lambda s: AMPLITUDE * (math.exp(-s / TAU_FALL) - math.exp(-s / TAU_RISE))
    ten = bisect(lambda s: shape(s) - 0.1 * peak, 0, peak_delay)
    back = bisect(lambda s: shape(s) - 1e-3, peak_delay, 500e-9)

    result = measure.pulse(t, v, T0)
    assert result["baseline_mv"] == pytest.approx(290, abs=1e-6)
    assert result["gain_mv"] == pytest.approx(peak * 1e3, rel=1e-4)
    assert result["peaking_ns"] == pytest.approx((peak_delay - ten) * 1e9, abs=0.02)
    assert result["return_ns"] == pytest.approx(back * 1e9, abs=0.05)
    assert result["undershoot_mv"] == 0
    assert "in_tail_mv" not in result


def test_pulse_peaking_counts_from_the_rising_edge():
    # a falling 10 % crossing follows the peak; it must not be taken
    t = np.arange(0, 600e-9, 0.1e-9)
    result = measure.pulse(t, double_exponential(t), T0)
    assert 0 < result["peaking_ns"] < 8


def test_pulse_peaking_takes_the_last_rising_crossing():
    # a glitch after t0 crosses the 10 % level first and falls back
    t = np.arange(0, 600e-9, 0.1e-9)
    glitch = 0.01 * np.exp(-((t - T0 - 0.5e-9) / 0.2e-9) ** 2)
    delayed = double_exponential(t - 5e-9)
    plain = measure.pulse(t, delayed, T0)
    result = measure.pulse(t, delayed + glitch, T0)
    assert result["peaking_ns"] == pytest.approx(plain["peaking_ns"], abs=0.02)


def test_pulse_baseline_uses_the_window_before_t0():
    t = np.arange(0, 600e-9, 0.1e-9)
    v = double_exponential(t) + np.where(t < T0 - 40e-9, 0.2, 0.0)
    result = measure.pulse(t, v, T0, window=20e-9)
    assert result["baseline_mv"] == pytest.approx(290, abs=1e-6)


def test_pulse_undershoot_is_positive_and_sets_the_return():
    t = np.arange(0, 900e-9, 0.1e-9)
    depth, centre, width = 3e-3, 600e-9, 20e-9
    v = double_exponential(t) - depth * np.exp(-((t - centre) / width) ** 2 / 2)
    result = measure.pulse(t, v, T0)
    assert result["undershoot_mv"] == pytest.approx(3.0, rel=1e-3)
    leave = centre + width * math.sqrt(2 * math.log(depth / 1e-3))
    assert result["return_ns"] == pytest.approx((leave - T0) * 1e9, abs=0.1)


def test_pulse_not_returned_takes_the_whole_record():
    t = np.arange(0, 200e-9, 0.1e-9)
    result = measure.pulse(t, double_exponential(t), T0)
    assert result["return_ns"] == pytest.approx(100, abs=0.2)
    assert "peaking_ns" not in result
    assert result["gain_mv"] > 1


def test_pulse_gain_needs_no_return():
    t = np.arange(0, 200e-9, 0.1e-9)
    full = np.arange(0, 600e-9, 0.1e-9)
    expected = measure.pulse(full, double_exponential(full), T0)["gain_mv"] * 1e-3
    assert measure.pulse_gain(t, double_exponential(t), T0) == pytest.approx(expected, rel=1e-9)


@pytest.mark.parametrize("step", [-1e-3, 0.5e-3])
def test_pulse_inside_the_band_is_not_restored(step):
    # a channel stuck at a rail shows no pulse, which must not read as a fast return
    t = np.arange(0, 300e-9, 0.1e-9)
    flat = np.full_like(t, 0.016) + step * (t > T0) * np.exp(-np.clip(t - T0, 0, None) / 20e-9)
    result = measure.pulse(t, flat, T0)
    assert result["return_ns"] == pytest.approx(200, abs=0.2)
    assert "peaking_ns" not in result
    with pytest.raises(MeasureError):
        measure.pulse_gain(t, np.full_like(t, 0.016) - 1e-3 * (t > T0), T0)


def test_pulse_rising_at_the_end_is_an_error():
    t = np.arange(0, 200e-9, 0.1e-9)
    with pytest.raises(MeasureError, match="rising"):
        measure.pulse(t, 0.29 + np.clip(t - T0, 0, None) * 1e6, T0)


def test_pulse_t0_without_baseline_window_is_an_error():
    t = np.arange(0, 600e-9, 0.1e-9)
    with pytest.raises(MeasureError, match="baseline"):
        measure.pulse(t, double_exponential(t), 10e-9)


@pytest.mark.parametrize("early_is_pair", [True, False])
def test_pulse_in_tail_takes_each_minimum(early_is_pair):
    t = np.arange(0, 600e-9, 0.1e-9)
    vin = np.full_like(t, 0.50)
    tail = np.full_like(t, 0.20)
    early, late = (t > 50e-9) & (t < 60e-9), (t > 400e-9) & (t < 410e-9)
    pair_time, tail_time = (early, late) if early_is_pair else (late, early)
    vin[pair_time] = 0.45
    tail[tail_time] = 0.17

    result = measure.pulse(t, double_exponential(t), T0, vin, tail)
    assert result["in_tail_mv"] == pytest.approx(250)
    assert result["tail_mv"] == pytest.approx(170)


@pytest.mark.parametrize("low_is_first", [True, False])
def test_pulse_split_tails(low_is_first):
    t = np.arange(0, 600e-9, 0.1e-9)
    vin = np.full_like(t, 0.50)
    high, low = np.full_like(t, 0.21), np.full_like(t, 0.19)
    low[(t > 400e-9) & (t < 410e-9)] = 0.15
    first, second = (low, high) if low_is_first else (high, low)

    result = measure.pulse(t, double_exponential(t), T0, vin, [first, second])
    assert result["tail_mv"] == pytest.approx(150)
    # in minus tail is taken against the first tail only, where the input device sits
    assert result["in_tail_mv"] == pytest.approx(310 if low_is_first else 290)


def write_values(path, text):
    Path(path).write_text(text)
    return str(path)


def test_full_code_rest_known_answer(tmp_path):
    path = write_values(tmp_path / "full.txt",
                        "tail_low_v = 0.0655\ntail_current_a = 2.3E-07\ntail_current_20_a = 2.0e-08\n")
    result = measure.full_code_rest(path)
    assert result["tail_255_mv"] == pytest.approx(65.5)
    assert result["tail_255_na"] == pytest.approx(230)
    assert result["tail_255_deviation_pct"] == pytest.approx(230 / 255 * 100 - 100)


def test_full_code_rest_sign_of_the_deviation(tmp_path):
    path = write_values(tmp_path / "full.txt",
                        "tail_low_v = 0.1\ntail_current_a = 280n\ntail_current_20_a = 20n\n")
    assert measure.full_code_rest(path)["tail_255_deviation_pct"] == pytest.approx(280 / 255 * 100 - 100)


@pytest.mark.parametrize("text", [
    "tail_low_v = 0.1\ntail_current_a = 2e-7\n",
    "tail_low_v = 0.1\ntail_current_a = 2e-7\ntail_current_20_a = $&current_20\n",
    "tail_low_v = 0.1\ntail_current_a 2e-7\ntail_current_20_a = 2e-8\n",
    "tail_low_v = 0.1\ntail_low_v = 0.2\ntail_current_a = 2e-7\ntail_current_20_a = 2e-8\n",
    "tail_low_v = 0.1\ntail_current_a = 0\ntail_current_20_a = 2e-8\n",
    "",
])
def test_full_code_rest_refuses_bad_files(tmp_path, text):
    path = write_values(tmp_path / "full.txt", text)
    with pytest.raises(MeasureError):
        measure.full_code_rest(path)


def test_full_code_rest_missing_file(tmp_path):
    with pytest.raises(MeasureError, match="cannot read"):
        measure.full_code_rest(str(tmp_path / "absent.txt"))


def test_pulse_needs_in_and_tail_together():
    t = np.arange(0, 600e-9, 0.1e-9)
    with pytest.raises(MeasureError):
        measure.pulse(t, double_exponential(t), T0, vin=np.zeros_like(t))


def test_pulse_nan_is_an_error():
    t = np.arange(0, 600e-9, 0.1e-9)
    v = double_exponential(t)
    v[3000] = np.nan
    with pytest.raises(MeasureError, match="NaN"):
        measure.pulse(t, v, T0)


# linearity

POINTS = np.arange(1000, 4001, 500)
SLOPE = 0.032


def test_linearity_straight_line():
    result = measure.linearity(POINTS, SLOPE * POINTS + 1.0)
    assert result["deviation_pct"] == pytest.approx(0, abs=1e-9)


@pytest.mark.parametrize("sign", [1, -1])
def test_linearity_orthogonal_bow(sign):
    # x^2 - 4 is orthogonal to a line on seven even points, so the fit stays the line
    x = (POINTS - 2500) / 500
    bow = sign * 0.1 * (x ** 2 - 4)
    gains = SLOPE * POINTS + bow
    expected = 0.5 / gains[-1] * 100
    assert measure.linearity(POINTS, gains)["deviation_pct"] == pytest.approx(expected, rel=1e-9)


def test_linearity_worst_in_the_middle_and_at_the_end():
    bump = 0.7
    middle = SLOPE * POINTS + bump * (POINTS == 2500)
    assert measure.linearity(POINTS, middle)["deviation_pct"] == pytest.approx(
        6 * bump / 7 / middle[-1] * 100, rel=1e-9)
    end = SLOPE * POINTS + bump * (POINTS == 4000)
    assert measure.linearity(POINTS, end)["deviation_pct"] == pytest.approx(
        15 * bump / 28 / end[-1] * 100, rel=1e-9)


def test_linearity_refers_to_the_full_scale_point():
    bump = 20.0
    gains = SLOPE * POINTS + bump * (POINTS == 3500)
    assert gains[-2] > gains[-1]
    assert measure.linearity(POINTS, gains)["deviation_pct"] == pytest.approx(
        5 * bump / 7 / gains[-1] * 100, rel=1e-9)


def test_linearity_ignores_points_outside_the_range():
    electrons = np.concatenate(([500], POINTS))
    gains = SLOPE * electrons
    gains[0] += 5.0
    assert measure.linearity(electrons, gains)["deviation_pct"] == pytest.approx(0, abs=1e-9)


def test_linearity_needs_the_full_scale_point():
    with pytest.raises(MeasureError, match="4000"):
        measure.linearity(POINTS[:-1], SLOPE * POINTS[:-1])


def test_linearity_nan_is_an_error():
    gains = SLOPE * POINTS
    gains[2] = np.nan
    with pytest.raises(MeasureError):
        measure.linearity(POINTS, gains)


# leakage, power, start-up

def settling(t, start, final, tau):
    return final + (start - final) * np.exp(-t / tau)


@pytest.mark.parametrize("low, high", [(0.300, 0.318), (0.318, 0.300)])
def test_leakage_shift(low, high):
    t = np.linspace(0, 20e-6, 2001)
    result = measure.leakage(t, settling(t, 0.5, low, 1e-6), t, settling(t, 0.1, high, 1e-6))
    assert result["shift_mv"] == pytest.approx(18.0, abs=1e-3)


def test_leakage_window_longer_than_record_is_an_error():
    t = np.linspace(0, 0.5e-6, 51)
    with pytest.raises(MeasureError, match="outside"):
        measure.leakage(t, t * 0 + 0.3, t, t * 0 + 0.31, window=1e-6)


def test_power_settled_window():
    t = np.linspace(0, 20e-6, 2001)
    current = np.where(t < 2e-6, -50e-6, -5.5e-6)
    assert measure.power(t, current, 1.2)["power_uw"] == pytest.approx(6.6, rel=1e-9)
    assert measure.power(t, current, np.full_like(t, 1.14))["power_uw"] == pytest.approx(6.27, rel=1e-9)


def test_power_needs_a_positive_supply():
    t = np.linspace(0, 20e-6, 201)
    with pytest.raises(MeasureError):
        measure.power(t, t * 0 - 5e-6, 0.0)


def test_startup_exponential():
    t = np.linspace(0, 40e-6, 40001)
    start, tau, final = 1e-6, 2e-6, 0.9
    out = np.where(t < start, 0.0, settling(np.clip(t - start, 0, None), 0.0, final, tau))
    expected = tau * math.log(final / 5e-3)
    assert measure.startup(t, out, start=start)["settle_us"] == pytest.approx(expected * 1e6, abs=2e-3)


def test_startup_takes_the_last_entry():
    t = np.linspace(0, 40e-6, 40001)
    ringing = lambda t: 0.9 + 0.02 * np.exp(-t / 3e-6) * np.cos(2 * math.pi * t / 2e-6)
    fine = np.linspace(0, 10e-6, 1000001)
    expected = fine[np.nonzero(np.abs(ringing(fine) - 0.9) > 5e-3)[0][-1]]
    assert measure.startup(t, ringing(t))["settle_us"] == pytest.approx(expected * 1e6, abs=2e-3)


def test_startup_errors():
    t = np.linspace(0, 20e-6, 2001)
    with pytest.raises(MeasureError, match="never"):
        measure.startup(t, np.full_like(t, 0.9))
    with pytest.raises(MeasureError, match="not settled"):
        measure.startup(t, 0.9 * t / t[-1])


# supply step

def step_record(peak, shift=0.5e-3, tau=1e-6, step_at=5e-6):
    t = np.linspace(0, 30e-6, 30001)
    out = 0.7 + np.where(t < step_at, 0.0, shift + (peak - shift) * np.exp(-np.clip(t - step_at, 0, None) / tau))
    return t, out


def test_supply_step_known_decay():
    t, out = step_record(3.1e-3)
    result = measure.supply_step(t, out, 5e-6)
    assert result["step_peak_mv"] == pytest.approx(3.1, abs=0.01)
    assert result["step_shift_mv"] == pytest.approx(0.5, abs=0.01)
    assert result["step_settle_us"] == pytest.approx(math.log(2.6), abs=2e-3)


def test_supply_step_keeps_the_sign():
    t, out = step_record(-3.1e-3, shift=-0.5e-3)
    result = measure.supply_step(t, out, 5e-6)
    assert result["step_peak_mv"] == pytest.approx(-3.1, abs=0.01)
    assert result["step_shift_mv"] == pytest.approx(-0.5, abs=0.01)
    assert result["step_settle_us"] == pytest.approx(math.log(2.6), abs=2e-3)


@pytest.mark.parametrize("first, second", [(2e-3, -4e-3), (-2e-3, 4e-3)])
def test_supply_step_takes_the_larger_excursion(first, second):
    t = np.linspace(0, 30e-6, 30001)
    out = 0.7 + first * np.exp(-((t - 6e-6) / 0.3e-6) ** 2) + second * np.exp(-((t - 8e-6) / 0.3e-6) ** 2)
    assert measure.supply_step(t, out, 5e-6)["step_peak_mv"] == pytest.approx(second * 1e3, abs=0.01)


def test_supply_step_inside_the_band_settles_at_once():
    t, out = step_record(0.6e-3)
    assert measure.supply_step(t, out, 5e-6)["step_settle_us"] == 0.0


def test_supply_step_errors():
    t, out = step_record(3.1e-3)
    with pytest.raises(MeasureError, match="not settled"):
        measure.supply_step(t, out + np.clip(t - 5e-6, 0, None) * 5e3, 5e-6)
    with pytest.raises(MeasureError, match="do not fit"):
        measure.supply_step(t, out, 29.5e-6)


def test_cli_supply_step(tmp_path):
    t, out = step_record(3.1e-3)
    path = tmp_path / "step.txt"
    write_wrdata(path, t, out)
    result = run_cli("supply-step", path, "--step-at", "5u")
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["step_peak_mv"] == pytest.approx(3.1, abs=0.01)
    assert run_cli("supply-step", tmp_path / "absent.txt", "--step-at", "5u").returncode != 0


# noise

def test_integrated_white_noise():
    frequency = np.logspace(3, 9, 61)
    density = np.full_like(frequency, 1e-7)
    assert measure.integrated_noise(frequency, density) == pytest.approx(
        1e-7 * math.sqrt(1e9 - 1e3), rel=1e-9)


def test_integrated_flicker_noise():
    frequency = np.logspace(2, 10, 41)
    density = np.sqrt(1e-10 / frequency)
    assert measure.integrated_noise(frequency, density, 1e3, 1e9) == pytest.approx(
        math.sqrt(1e-10 * math.log(1e6)), rel=1e-9)


def test_integrated_noise_must_cover_the_band():
    frequency = np.logspace(4, 9, 51)
    with pytest.raises(MeasureError, match="cover"):
        measure.integrated_noise(frequency, frequency * 0 + 1e-7)


def test_enc():
    assert measure.enc(2.2e-3, 20e-3, 1000)["enc_e"] == pytest.approx(110)
    with pytest.raises(MeasureError):
        measure.enc(2.2e-3, -20e-3, 1000)


# wrdata files

def test_read_wrdata_case_with_three_vectors():
    t, vectors = measure.read_wrdata(CASES / "measure_wrdata3.txt")
    assert len(vectors) == 3
    assert len(t) == 11
    assert t[-1] == pytest.approx(100e-9)


def test_cli_pulse_on_the_case_file():
    result = run_cli("pulse", CASES / "measure_wrdata3.txt", "--t0", "20n")
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout) == pytest.approx({
        "baseline_mv": 300, "gain_mv": 30, "peaking_ns": 8.5, "return_ns": 50,
        "undershoot_mv": 1.5, "in_tail_mv": 270, "tail_mv": 150})


def test_cli_reads_from_signoff_dir(tmp_path):
    shutil.copy(CASES / "measure_wrdata3.txt", tmp_path / "pulse.txt")
    result = run_cli("pulse", "pulse.txt", "--t0", "20n", env={"SIGNOFF_DIR": str(tmp_path)})
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["gain_mv"] == pytest.approx(30)


def test_read_wrdata_vector_names(tmp_path):
    path = tmp_path / "named.txt"
    path.write_text(" time  v(out)  time  v(in)\n 0 1 0 2\n 1 1 1 2\n 2 1 2 2\n")
    t, vectors = measure.read_wrdata(path)
    assert [v[0] for v in vectors] == [1, 2]


@pytest.mark.parametrize("text, message", [
    ("", "no data"),
    (" 0 1\n 1 abc\n 2 3\n", "not numeric"),
    (" 0 1\n 1 nan\n 2 3\n", "NaN"),
    (" 0 1\n 1 2 1 3\n 2 3\n", "columns"),
    (" 0 1 2\n 1 2 3\n 2 3 4\n", "pairs"),
    (" 0 1\n 1 2\n", "rows"),
    (" 0 1 0 5\n 1 2 2 5\n 2 3 4 5\n", "differs"),
    (" 0 1\n 2 2\n 1 3\n", "increasing"),
])
def test_read_wrdata_garbled(tmp_path, text, message):
    path = tmp_path / "garbled.txt"
    path.write_text(text)
    with pytest.raises(MeasureError, match=message):
        measure.read_wrdata(path)


def test_read_wrdata_missing_file(tmp_path):
    with pytest.raises(MeasureError, match="cannot read"):
        measure.read_wrdata(tmp_path / "absent.txt")


def test_cli_missing_file_fails(tmp_path):
    result = run_cli("pulse", tmp_path / "absent.txt", "--t0", "100n")
    assert result.returncode != 0
    assert "cannot read" in result.stderr
    assert " = " not in result.stdout


def test_cli_garbled_file_fails(tmp_path):
    path = tmp_path / "garbled.txt"
    path.write_text(" 0 0.3\n 1e-9 0.3\n 2e-9 x\n")
    result = run_cli("pulse", path, "--t0", "1n")
    assert result.returncode != 0
    assert result.stdout == ""


def test_cli_wrong_vector_count_fails():
    result = run_cli("startup", CASES / "measure_wrdata3.txt")
    assert result.returncode != 0
    assert "3 vectors" in result.stderr


def test_cli_power_needs_vdd(tmp_path):
    t = np.linspace(0, 4e-6, 401)
    path = tmp_path / "supply.txt"
    write_wrdata(path, t, np.full_like(t, -5e-6))
    assert run_cli("power", path).returncode != 0
    result = run_cli("power", path, env={"SIGNOFF_VDD": "1.2"})
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["power_uw"] == pytest.approx(6.0)


def test_cli_linearity_from_waveforms(tmp_path):
    t = np.arange(0, 600e-9, 0.1e-9)
    arguments = []
    for electrons in POINTS:
        path = tmp_path / f"out_{electrons}.txt"
        shape = double_exponential(t) - BASE
        write_wrdata(path, t, BASE + shape * electrons / 1000)
        arguments.append(f"{electrons}={path}")
    result = run_cli("linearity", "--t0", "100n", *arguments)
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["deviation_pct"] == pytest.approx(0, abs=1e-3)


def test_cli_enc(tmp_path):
    t = np.arange(0, 600e-9, 0.1e-9)
    write_wrdata(tmp_path / "pulse.txt", t, double_exponential(t))
    frequency = np.logspace(3, 9, 61)
    write_wrdata(tmp_path / "noise.txt", frequency, np.full_like(frequency, 1e-7))
    result = run_cli("enc", tmp_path / "pulse.txt", tmp_path / "noise.txt",
                     "--t0", "100n", "--electrons", "1000")
    assert result.returncode == 0, result.stderr
    gain = measure.pulse(t, double_exponential(t), T0)["gain_mv"] * 1e-3
    expected = 1e-7 * math.sqrt(1e9 - 1e3) / (gain / 1000)
    assert figures(result.stdout)["enc_e"] == pytest.approx(expected, rel=1e-5)


# sensor model in ngspice

def run_ngspice(deck, folder):
    result = subprocess.run(["ngspice", "-b", str(CASES / deck)], capture_output=True,
                            text=True, cwd=folder, timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr


@pytest.mark.ngspice
def test_sensor_charge_and_leakage(tmp_path):
    run_ngspice("sensor_charge.sp", tmp_path)
    t, (signal, leakage) = measure.read_wrdata(tmp_path / "sensor_charge.txt")

    charge = np.sum((signal[1:] + signal[:-1]) * np.diff(t)) / 2
    assert -charge / ELECTRON == pytest.approx(4000, rel=5e-3)
    assert t[np.argmin(signal)] == pytest.approx(108e-9, abs=0.05e-9)
    assert np.max(signal) <= 1e-15
    assert np.all(np.abs(signal[t > 109.01e-9]) < 1e-15)
    assert leakage == pytest.approx(np.full_like(t, -5e-9), rel=1e-6)


@pytest.mark.ngspice
@pytest.mark.parametrize("temperature", [27, 70])
def test_sensor_shot_noise(tmp_path, temperature):
    run_ngspice("sensor_noise.sp", tmp_path)
    frequency, (density,) = measure.read_wrdata(tmp_path / f"sensor_noise_{temperature}.txt")
    at = np.argmin(np.abs(frequency - 1e6))
    assert frequency[at] == pytest.approx(1e6)
    current_density = (density[at] / 1e3) ** 2
    assert current_density == pytest.approx(2 * ELECTRON * 1e-9, rel=0.02)


def test_complex_wrdata_reads_real_and_imaginary(tmp_path):
    path = tmp_path / "ac.txt"
    path.write_text(" 1.0e+01 2.0e-09 -3.0e-12 1.0e+01 4.0e-06 5.0e-15\n"
                    " 1.0e+02 2.5e-09 -3.5e-11 1.0e+02 4.5e-06 5.5e-14\n")
    frequency, (first, second) = measure.read_wrdata(str(path), minimum_rows=2, complex_values=True)
    assert list(frequency) == [10.0, 100.0]
    assert first[1] == pytest.approx(2.5e-9 - 3.5e-11j)
    assert second[0] == pytest.approx(4.0e-6 + 5.0e-15j)


def test_rest_points_known_answer(tmp_path):
    path = write_values(tmp_path / "full.txt", "tail_low_v = 0.104\ntail_current_a = 252n\n"
                        "tail_current_20_a = 20.5n\ntail_20_v = 0.1705\n")
    result = measure.rest_points(path)
    assert result["tail_20_mv"] == pytest.approx(170.5)
    assert result["tail_255_mv"] == pytest.approx(104)
    assert result["tail_255_deviation_pct"] == pytest.approx(252 / (20.5 * 255 / 20) * 100 - 100)


def test_rest_points_needs_the_code_20_rest(tmp_path):
    path = write_values(tmp_path / "full.txt", "tail_low_v = 0.1\ntail_current_a = 2e-7\ntail_current_20_a = 2e-8\n")
    with pytest.raises(MeasureError, match="tail_20_v"):
        measure.rest_points(path)


def test_cli_rest(tmp_path):
    path = write_values(tmp_path / "full.txt", "tail_low_v = 0.1\ntail_current_a = 280n\n"
                        "tail_current_20_a = 20n\ntail_20_v = 0.2\n")
    result = run_cli("rest", path)
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["tail_255_deviation_pct"] == pytest.approx(280 / 255 * 100 - 100)
    assert run_cli("rest", tmp_path / "absent.txt").returncode != 0


def test_complex_wrdata_refuses_real_pairs(tmp_path):
    path = tmp_path / "ac.txt"
    path.write_text(" 1.0e+01 2.0e-09 1.0e+01 4.0e-06\n 1.0e+02 2.5e-09 1.0e+02 4.5e-06\n")
    with pytest.raises(MeasureError):
        measure.read_wrdata(str(path), minimum_rows=2, complex_values=True)


def test_code_range_stops_at_the_first_code_beyond_the_limit():
    codes = [1, 10, 20, 120, 200, 255]
    currents = [1.0e-9, 10.0e-9, 20.0e-9, 117.0e-9, 188.0e-9, 235.0e-9]
    figures = measure.code_range(codes, currents)
    assert figures["highest_code"] == 120
    assert figures["deviation_pct"] == pytest.approx(-2.5)
    assert figures["full_code_deviation_pct"] == pytest.approx(235 / 255 * 100 - 100)


def test_code_range_counts_excess_current_as_well():
    codes = [20, 120, 200]
    currents = [20e-9, 126.6e-9, 200e-9]
    assert measure.code_range(codes, currents)["highest_code"] == 20


def test_code_range_holds_every_code_within_the_limit():
    codes = [20, 120, 255]
    assert measure.code_range(codes, [20e-9, 119e-9, 250e-9])["highest_code"] == 255


def test_code_range_stops_below_at_a_leaking_code():
    codes = [1, 5, 10, 20, 255]
    currents = [1.5e-9, 5.8e-9, 10.2e-9, 20e-9, 255e-9]
    figures = measure.code_range(codes, currents)
    assert (figures["lowest_code"], figures["highest_code"]) == (10, 255)
    assert figures["deviation_pct"] == pytest.approx(2.0)


def test_code_range_needs_the_reference_code(tmp_path):
    with pytest.raises(MeasureError):
        measure.code_range([10, 40, 255], [10e-9, 40e-9, 255e-9])
    path = tmp_path / "tail_code.txt"
    path.write_text("20 2e-08\n120 abc\n")
    assert run_cli("code-range", str(path)).returncode != 0


def test_noise_shares_count_device_totals_alone():
    figures = measure.noise_shares(CASES / "noise_summary.txt")
    assert figures["output_noise_mv"] == pytest.approx(5.0)
    assert figures["share_xdut_xcore_xfb_xmc_pct"] == pytest.approx(56.0, abs=1e-6)
    assert figures["share_xdut_xcore_xfb_xmk1_pct"] == pytest.approx(36.0, abs=1e-6)
    assert figures["share_xsensor_rshot_pct"] == pytest.approx(4.0, abs=1e-6)
    assert not any("idid" in name or "thermal" in name for name in figures)


def test_noise_shares_list_the_largest_first_in_either_order(tmp_path):
    lines = (CASES / "noise_summary.txt").read_text().splitlines()
    reversed_path = tmp_path / "reversed.txt"
    reversed_path.write_text("\n".join(reversed(lines)) + "\n")
    for path in (CASES / "noise_summary.txt", reversed_path):
        shares = [name for name in measure.noise_shares(path) if name.startswith("share_")]
        assert shares[:3] == ["share_xdut_xcore_xfb_xmc_pct", "share_xdut_xcore_xfb_xmk1_pct",
                              "share_xsensor_rshot_pct"]


def test_noise_shares_keep_only_the_largest(tmp_path):
    figures = measure.noise_shares(CASES / "noise_summary.txt", count=1)
    assert [name for name in figures if name.startswith("share_")] == ["share_xdut_xcore_xfb_xmc_pct"]


def test_noise_shares_refuse_a_missing_total(tmp_path):
    path = tmp_path / "no_total.txt"
    path.write_text("".join(line + "\n" for line in (CASES / "noise_summary.txt").read_text().splitlines()
                            if not line.startswith("onoise_total =")))
    with pytest.raises(MeasureError, match="lacks onoise_total"):
        measure.noise_shares(path)


def test_noise_shares_refuse_a_garbled_value(tmp_path):
    path = tmp_path / "garbled.txt"
    path.write_text((CASES / "noise_summary.txt").read_text().replace("3.7416573868e-03", "3.74e-0x"))
    with pytest.raises(MeasureError, match="not a number"):
        measure.noise_shares(path)


def test_noise_shares_refuse_a_missing_file(tmp_path):
    assert run_cli("noise-shares", str(tmp_path / "absent.txt")).returncode == 1
