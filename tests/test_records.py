import json
from pathlib import Path

import numpy as np
import pytest

from model import plots, records
from model.bench import BenchError

CASES = Path(__file__).parent / "cases"

TT_HEADER = """\
* tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerHBT.lib hbt_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerDIO.lib dio_tt
.include /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/sg13g2_bondpad.lib
.option seed=1 method=gear reltol=1e-4
.temp 27
.param vdd=1.2
"""


def triangle(t, peak_time=30e-9, width=120e-9):
    rise = np.clip(t / peak_time, 0, 1)
    fall = np.clip((width - t) / (width - peak_time), 0, 1)
    return np.where(t < peak_time, rise, fall) * (t >= 0)


# pulse train

def test_arrivals_are_fixed_by_the_seed_and_keep_the_rate():
    first = records.poisson_arrivals(2000, 1e6, 1e-6, seed=1)
    second = records.poisson_arrivals(2000, 1e6, 1e-6, seed=1)
    assert first.size == 2000
    assert np.array_equal(first, second)
    assert first[0] > 1e-6 and np.all(np.diff(first) > 0)
    assert np.mean(np.diff(first)) == pytest.approx(1e-6, rel=0.1)


def test_peaks_of_separate_pulses_on_a_step():
    times = np.arange(0, 3e-6, 0.5e-9)
    arrivals = np.array([0.2e-6, 0.9e-6, 1.6e-6])
    heights = [10e-3, 20e-3, 5e-3]
    # the rest steps up 2 mV between the second and the third pulse
    offset = np.where(times > 1.3e-6, 2e-3, 0.0)
    output = offset + sum(h * triangle(times - a) for h, a in zip(heights, arrivals))

    peaks, levels = records.train_peaks(times, output, arrivals, 100e-9)
    assert peaks == pytest.approx([10e-3, 20e-3, 7e-3], rel=1e-3)
    assert levels == pytest.approx([0, 0, 2e-3], abs=1e-9)
    assert peaks - levels == pytest.approx(heights, rel=1e-3)


def test_a_pulse_is_read_only_up_to_the_next_arrival():
    times = np.arange(0, 1e-6, 0.5e-9)
    arrivals = np.array([0.2e-6, 0.215e-6])
    output = 10e-3 * triangle(times - arrivals[0]) + 10e-3 * triangle(times - arrivals[1])

    peaks, _ = records.train_peaks(times, output, arrivals, 100e-9)
    # halfway up the first rise when the second arrives, and both add up 15 ns later
    assert peaks[0] == pytest.approx(5e-3, rel=0.01)
    assert peaks[1] == pytest.approx(10e-3 + 10e-3 * (1 - 15 / 90), rel=0.01)


def test_quiet_levels_follow_long_gaps_only():
    times = np.linspace(0, 10e-6, 10001)
    output = -1e-3 * np.ones_like(times)
    arrivals = np.array([2e-6, 2.5e-6, 4e-6, 4.2e-6, 8e-6])
    levels = records.quiet_levels(times, output, arrivals, 1e-6, after=3e-6)
    assert levels.size == 2
    assert levels == pytest.approx([-1e-3, -1e-3])


def test_isolated_needs_quiet_before_and_room_after():
    arrivals = np.array([1e-6, 3e-6, 3.05e-6, 6e-6])
    assert list(records.isolated(arrivals, 1e-6, 100e-9)) == [True, False, False, True]


# linearity

def test_line_deviation_finds_a_raised_point():
    electrons = np.array([1000, 2000, 3000, 4000, 8000])
    gains = 0.02 * electrons + 0.5
    gains[-1] *= 1.10
    deviation = records.line_deviation(electrons, gains, 1000, 4000)
    assert deviation[:4] == pytest.approx(0, abs=1e-9)
    assert deviation[-1] == pytest.approx(10, rel=1e-6)


def test_trusted_charge_stops_at_the_first_miss():
    electrons = [1000, 4000, 8000, 16000, 20000]
    transistors = [20.0, 80.0, 160.0, 320.0, 400.0]
    model = [20.1, 81.0, 166.0, 340.0, 401.0]
    assert records.trusted_charge(electrons, model, transistors, 5.0) == 8000
    assert records.trusted_charge(electrons, model, transistors, 1.0) == 1000
    assert records.trusted_charge(electrons, [30.0] + model[1:], transistors, 5.0) is None


def test_charge_deck_sets_the_electrons():
    deck = records.charge_deck(Path("header.spice"), Path("cells.spice"), 20000)
    assert " qe=20000 " in deck
    assert " qe=1000 " not in deck


# run folders

def test_cdet_from_the_noise_folder_name():
    assert records.cdet_of_folder(Path("tt_cdet_0.0")) == 0
    assert records.cdet_of_folder(Path("tt_cdet_30f")) == pytest.approx(30e-15)
    with pytest.raises(BenchError):
        records.cdet_of_folder(Path("ss_cold_cdet_30f"))


def test_noise_points_read_the_post_logs(tmp_path):
    for name, enc in (("tt_cdet_100f", 167.6), ("tt_cdet_0.0", 98.0)):
        (tmp_path / name).mkdir()
        (tmp_path / name / "post.log").write_text(f"enc_e = {enc}\n")
    points = records.noise_points(tmp_path)
    assert [cdet for cdet, _ in points] == pytest.approx([0, 100e-15])
    assert [enc for _, enc in points] == [98.0, 167.6]


def test_sample_header_matches_a_signoff_sample():
    assert records.sample_header(TT_HEADER, 28) == (CASES / "trim_header_tt_seed28.sp").read_text()


def test_sample_header_needs_the_mos_libraries():
    with pytest.raises(BenchError, match="mos_tt"):
        records.sample_header(TT_HEADER.replace("mos_tt", "mos_ss"), 3)


def test_missing_parameter_file_fails(tmp_path, capsys):
    assert records.main([str(tmp_path)]) == 1
    error = capsys.readouterr().err
    assert "model_parameters.json" in error and "cannot read" in error


def test_garbled_parameter_file_fails(tmp_path, capsys):
    for corner in records.CORNERS:
        folder = tmp_path / "sim.model" / "spec" / "model" / corner
        folder.mkdir(parents=True)
        (folder / "model_parameters.json").write_text('{"corner": "tt", "slope": ')
    assert records.main([str(tmp_path)]) == 1
    assert "not a parameter file" in capsys.readouterr().err


def test_plots_refuse_a_missing_curve(tmp_path, capsys):
    curves = tmp_path / "curves.json"
    curves.write_text(json.dumps({"enc_cdet": {}}))
    assert plots.main([str(curves), str(tmp_path)]) == 1
    assert "lacks" in capsys.readouterr().err
    assert not list(tmp_path.glob("*.png"))
