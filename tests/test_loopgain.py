import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import loopgain  # noqa: E402

CASES = Path(__file__).parent / "cases"


def two_pole(frequency, gain, first_pole, second_pole):
    s = 2j * np.pi * frequency
    return gain / ((1 + s / (2 * np.pi * first_pole)) * (1 + s / (2 * np.pi * second_pole)))


def rational(frequency, gain, zeros, poles):
    s = 2j * np.pi * frequency
    loop = gain * np.ones_like(s)
    for zero in zeros:
        loop = loop * (1 + s / (2 * np.pi * zero))
    for pole in poles:
        loop = loop / (1 + s / (2 * np.pi * pole))
    return loop


def analytic_margin(gain, zeros, poles, low, high):
    # unity crossing by bisection in log f, then the phase as a sum of arctangents
    low, high = np.log(low), np.log(high)
    for _ in range(100):
        middle = (low + high) / 2
        if abs(rational(np.exp(middle), gain, zeros, poles)) > 1:
            low = middle
        else:
            high = middle
    crossing = np.exp(low)
    phase = sum(np.arctan(crossing / zero) for zero in zeros) - sum(np.arctan(crossing / pole) for pole in poles)
    return crossing, 180 + np.degrees(phase)


def test_two_pole_margin_matches_analysis():
    frequency = np.logspace(3, 11, 801)
    loop = two_pole(frequency, 1000, 1e4, 1e7)
    crossing, margin = loopgain.worst_margin(frequency, loop)

    # |T|^2 = 1 is a quadratic in f^2
    a, b, c = 1 / (1e4**2 * 1e7**2), 1 / 1e4**2 + 1 / 1e7**2, 1 - 1000**2
    exact = np.sqrt((-b + np.sqrt(b * b - 4 * a * c)) / (2 * a))
    phase = np.degrees(np.arctan(exact / 1e4) + np.arctan(exact / 1e7))
    assert crossing == pytest.approx(exact, rel=0.01)
    assert margin == pytest.approx(180 - phase, abs=0.5)


def test_worst_of_two_crossings_in_either_order():
    frequency = np.logspace(3, 9, 601)
    magnitude = np.interp(np.log(frequency), np.log([1e3, 1e5, 1e6, 1e7, 1e9]), np.log([10, 0.5, 3, 0.2, 0.01]))
    magnitude = np.exp(magnitude)
    early = np.radians(-100) * np.ones_like(frequency)
    late = np.radians(-150) * np.ones_like(frequency)
    split = frequency < 5e5
    first = magnitude * np.exp(1j * np.where(split, early, late))
    second = magnitude * np.exp(1j * np.where(split, late, early))
    assert len(loopgain.phase_margins(frequency, first)) == 2
    assert loopgain.worst_margin(frequency, first)[1] == pytest.approx(30, abs=0.1)
    assert loopgain.worst_margin(frequency, second)[1] == pytest.approx(30, abs=0.1)
    assert loopgain.worst_margin(frequency, first)[0] > 1e6
    assert loopgain.worst_margin(frequency, second)[0] < 1e6


def test_margins_wrap_into_one_turn():
    degrees = np.array([420.69, -300.0, 180.0, -180.0, 0.0, 540.0, -45.0])
    assert loopgain.wrapped(degrees) == pytest.approx([60.69, 60.0, 180.0, 180.0, 0.0, 180.0, -45.0])


def test_loop_read_a_turn_high():
    # three poles below the sweep put the phase near -200 deg at 1 kHz, which reads as +160
    frequency = np.logspace(3, 10, 1401)
    zeros, poles = [2e3, 2e3], [100, 100, 100]
    loop = rational(frequency, 2e5, zeros, poles)
    assert np.degrees(np.angle(loop[0])) > 0
    crossing, margin = loopgain.worst_margin(frequency, loop)
    exact_crossing, exact_margin = analytic_margin(2e5, zeros, poles, 1e3, 1e10)
    assert exact_margin == pytest.approx(85.77, abs=0.05)
    assert crossing == pytest.approx(exact_crossing, rel=0.01)
    assert margin == pytest.approx(exact_margin, abs=0.5)


def test_loop_read_a_turn_low():
    # three zeros below the sweep put the phase near +200 deg at 1 kHz, which reads as -160
    frequency = np.logspace(3, 10, 1401)
    gain, zeros, poles = 100 / 27000, [100, 100, 100], [3e3, 3e3, 3e3, 1e6, 1e6]
    loop = rational(frequency, gain, zeros, poles)
    assert np.degrees(np.angle(loop[0])) < 0
    crossing, margin = loopgain.worst_margin(frequency, loop)
    exact_crossing, exact_margin = analytic_margin(gain, zeros, poles, 1e3, 1e10)
    assert exact_margin == pytest.approx(11.53, abs=0.05)
    assert crossing == pytest.approx(exact_crossing, rel=0.01)
    assert margin == pytest.approx(exact_margin, abs=0.5)


@pytest.mark.parametrize("start", [-185.0, 185.0])
@pytest.mark.parametrize("margin", [50.0, -30.0])
def test_known_margin_from_a_start_beyond_half_a_turn(start, margin):
    # -20 dB a decade through 1 at 1 MHz, and a phase linear in log f from the start to
    # -180 + margin there; a start of -185 deg reads a turn high, one of +185 deg a turn low
    frequency = np.logspace(3, 9, 601)
    decades = np.log10(frequency / 1e6)
    phase = start + (margin - 180 - start) * (decades + 3) / 3
    loop = 10.0 ** -decades * np.exp(1j * np.radians(phase))
    crossing, measured = loopgain.worst_margin(frequency, loop)
    assert crossing == pytest.approx(1e6, rel=1e-6)
    assert measured == pytest.approx(margin, abs=0.01)


def test_no_crossing_is_an_error():
    frequency = np.logspace(3, 6, 31)
    with pytest.raises(ValueError):
        loopgain.worst_margin(frequency, two_pole(frequency, 0.5, 1e4, 1e7))


def test_missing_and_garbled_tables_fail(tmp_path):
    with pytest.raises(ValueError):
        loopgain.read_complex(str(tmp_path / "absent.txt"), 1)
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("1.0 0.5 abc\n2.0 0.4 0.1\n")
    with pytest.raises(ValueError):
        loopgain.read_complex(str(garbled), 1)
    short = tmp_path / "short.txt"
    short.write_text("1.0 0.5 0.1\n2.0 0.4 0.1\n3.0 0.3 0.1\n")
    with pytest.raises(ValueError):
        loopgain.read_complex(str(short), 2)


def probe_known_loop(folder):
    shutil.copy(CASES / "loop_known.sp", folder)
    subprocess.run(["ngspice", "-b", "loop_known.sp"], cwd=folder, check=True, capture_output=True)


def run_script(folder):
    script = Path(loopgain.__file__)
    return subprocess.run([sys.executable, str(script), str(folder)], capture_output=True, text=True)


def test_missing_or_garbled_injection_fails(tmp_path):
    probe_known_loop(tmp_path)
    assert run_script(tmp_path).returncode == 0

    shutil.copy(CASES / "loop_current_garbled.txt", tmp_path / "loop_current.txt")
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert "loopgain:" in result.stderr and "phase_margin_deg" not in result.stdout

    (tmp_path / "loop_current.txt").unlink()
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert "no such file" in result.stderr


def test_sweeps_over_other_frequencies_fail(tmp_path):
    probe_known_loop(tmp_path)
    current = np.loadtxt(tmp_path / "loop_current.txt")
    current[:, 0] *= 1.1
    np.savetxt(tmp_path / "loop_current.txt", current)
    with pytest.raises(ValueError):
        loopgain.main(str(tmp_path))


def test_probe_on_a_known_loop(tmp_path, capsys):
    probe_known_loop(tmp_path)
    loopgain.main(str(tmp_path))
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())

    frequency = np.logspace(3, 11, 8001)
    s = 2j * np.pi * frequency
    load = 1 / (s * 1e-12 + 1 / 2e3)
    driver = 1 / (1 / 1e6 + s * 1e-12 + 1 / (10e3 + load))
    loop = 10e-3 * driver * load / (10e3 + load) * 0.5
    crossing, margin = loopgain.worst_margin(frequency, loop)
    assert float(figures["phase_margin_deg"]) == pytest.approx(margin, abs=1)
    assert float(figures["unity_mhz"]) == pytest.approx(crossing / 1e6, rel=0.03)
    assert float(figures["loop_gain_db"]) == pytest.approx(20 * np.log10(abs(loop[0])), abs=0.1)
