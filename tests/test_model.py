import json
import math
import sys
from dataclasses import asdict
from pathlib import Path

import numpy as np
import pytest

from model import bench, extract
from model.channel import (COUNT, DEG_BIAS, ELECTRON, IN, OUT, TAIL_A, TAIL_B, Channel, ModelError,
                           Parameters, induced_current)

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import command  # noqa: E402

THERMAL_VOLTAGE = 0.02585
FEEDBACK = 5e-15
FREQUENCY = np.logspace(1, 9, 81)


def network(feedback=FEEDBACK, gm1=10e-3, tie=1e-3):
    # an amplifier of 10 mS keeps in a virtual ground well above the pair's decay
    conductance = np.zeros((COUNT, COUNT))
    capacitance = np.zeros((COUNT, COUNT))
    conductance[OUT, IN] = gm1
    conductance[OUT, OUT] = 0.1e-6
    conductance[DEG_BIAS, DEG_BIAS] = 50e-9
    for node, value in ((IN, 20e-15), (OUT, 50e-15), (TAIL_A, 0.05e-15), (TAIL_B, 0.05e-15), (DEG_BIAS, 1e-15)):
        capacitance[node, node] += value
    capacitance[IN, IN] += feedback
    capacitance[OUT, OUT] += feedback
    capacitance[IN, OUT] -= feedback
    capacitance[OUT, IN] -= feedback
    # the tails tied by a large conductance act as one tail, small enough not to ring with Cf
    conductance[TAIL_A, TAIL_A] += tie
    conductance[TAIL_B, TAIL_B] += tie
    conductance[TAIL_A, TAIL_B] -= tie
    conductance[TAIL_B, TAIL_A] -= tie
    return conductance, capacitance


def synthetic(pair_current=10e-9, leakage=0.0, slope=1.3, hold_time=1.0, noise_in=1e-40, **changes):
    conductance, capacitance = network(**changes)
    frequency = [1e3, 1e6, 1e9]
    return Parameters(
        corner="tt", temperature_c=27.0, pair_current=pair_current, leakage=leakage, slope=slope,
        thermal_voltage=THERMAL_VOLTAGE, mirror_ratio=1.0, hold_time=hold_time,
        capacitance=capacitance.tolist(), conductance=conductance.tolist(), follower_gain=1.0,
        follower_time=1e-12, noise_frequency=frequency, noise_in=[noise_in] * 3, noise_out=[1e-30] * 3)


def test_pair_resistance_is_2nU_over_Ip():
    channel = Channel(synthetic(), cdet=30e-15)
    expected = 10e-9 / (2 * 1.3 * THERMAL_VOLTAGE)
    assert channel.feedback_transconductance(1e3).real == pytest.approx(expected, rel=1e-3)


def test_pair_resistance_follows_the_current():
    low = Channel(synthetic(pair_current=5e-9)).feedback_transconductance(1e3).real
    high = Channel(synthetic(pair_current=20e-9)).feedback_transconductance(1e3).real
    assert high / low == pytest.approx(4.0, rel=1e-3)


def test_small_pulse_decays_with_feedback_over_half_the_pair_transconductance():
    channel = Channel(synthetic(), cdet=30e-15)
    times = np.arange(0, 1.5e-6, 1e-9)
    output = channel.response(times, [(0.1e-6, 100)])
    expected = FEEDBACK * 2 * 1.3 * THERMAL_VOLTAGE / 10e-9
    early, late = np.searchsorted(times, [0.15e-6, 0.22e-6])
    measured = (times[late] - times[early]) / math.log(output[early] / output[late])
    assert measured == pytest.approx(expected, rel=0.03)


def test_charge_gain_is_charge_over_feedback():
    # a pair of 0.1 nA hardly discharges Cf during the rise, and the open-loop gain is 1e5
    channel = Channel(synthetic(pair_current=0.1e-9), cdet=30e-15)
    loop = 1 / (1 + (20e-15 + 30e-15 + FEEDBACK) / (1e5 * FEEDBACK))
    expected = 1000 * ELECTRON / FEEDBACK * loop
    assert channel.pulse(1000)["gain_mv"] * 1e-3 == pytest.approx(expected, rel=0.02)


def test_charge_gain_falls_with_feedback():
    small = Channel(synthetic(pair_current=0.1e-9)).pulse(1000)["gain_mv"]
    large = Channel(synthetic(pair_current=0.1e-9, feedback=2 * FEEDBACK)).pulse(1000)["gain_mv"]
    assert small / large == pytest.approx(2.0, rel=0.05)


def test_pulse_is_positive_for_collected_electrons():
    channel = Channel(synthetic())
    times = np.arange(0, 0.5e-6, 1e-9)
    output = channel.response(times, [(0.1e-6, 1000)])
    assert output.max() > 10e-3 and output.min() > -1e-3


def test_induced_current_holds_the_charge():
    times = np.linspace(0, 20e-9, 20001)
    current = induced_current(times, [(1e-9, 1000)])
    charge = np.sum((current[1:] + current[:-1]) * np.diff(times)) / 2
    assert charge == pytest.approx(1000 * ELECTRON, rel=1e-4)
    assert current[times < 1e-9].max() == 0


def test_parallel_noise_is_the_leakage_shot_noise():
    leakage = 5e-9
    channel = Channel(synthetic(leakage=leakage))
    assert channel.parallel_noise(np.array([1e6]))[0] == pytest.approx(2 * ELECTRON * leakage, rel=1e-6)


def test_parallel_noise_without_leakage_keeps_the_pair_share():
    # MK1 gains what MC loses when the leakage goes, so the shot noise of the two stays
    channel = Channel(synthetic(leakage=5e-9, noise_in=1e-27), leakage=0.0)
    assert channel.parallel_noise(np.array([1e6]))[0] == pytest.approx(1e-27, rel=1e-3)


def test_baseline_rises_with_leakage():
    channel = Channel(synthetic(leakage=1e-9))
    shift = channel.baseline(5e-9) - channel.baseline(0.0)
    # MK2 must carry 2.5 nA more than MK1 of 10 nA each, which the pair's gate takes in n U atanh
    expected = 2 * 1.3 * THERMAL_VOLTAGE * math.atanh(5e-9 / 20e-9)
    assert shift == pytest.approx(expected, rel=0.02)


def test_leakage_beyond_the_pair_fails():
    with pytest.raises(ModelError):
        Channel(synthetic(), leakage=25e-9)


def test_parameter_file_round_trip(tmp_path):
    parameters = synthetic()
    parameters.write(tmp_path / "p.json")
    assert Parameters.read(tmp_path / "p.json") == parameters


def test_missing_parameter_file_fails(tmp_path):
    with pytest.raises(ModelError):
        Parameters.read(tmp_path / "none.json")


@pytest.mark.parametrize("change", [
    lambda data: data.pop("slope"),
    lambda data: data.update(slope="1.3"),
    lambda data: data.update(slope=float("nan")),
    lambda data: data.update(hold_time=-1.0),
    lambda data: data.update(capacitance=[[1e-15] * COUNT] * (COUNT - 1)),
    lambda data: data.update(noise_out=[1e-30, 1e-30]),
    lambda data: data.update(extra=1),
])
def test_garbled_parameter_file_fails(tmp_path, change):
    data = asdict(synthetic())
    change(data)
    path = tmp_path / "p.json"
    path.write_text(json.dumps(data))
    with pytest.raises(ModelError):
        Parameters.read(path)


def test_truncated_parameter_file_fails(tmp_path):
    path = tmp_path / "p.json"
    synthetic().write(path)
    path.write_text(path.read_text()[:200])
    with pytest.raises(ModelError):
        Parameters.read(path)


def pin_runs(parameters, deg_source=2e-9):
    """Admittance and follower runs that a channel with these parameters would give."""
    channel = Channel(parameters, cdet=0.0)
    admittance = np.array([channel.admittance(f) for f in FREQUENCY])
    follower = parameters.follower_gain / (1 + 2j * np.pi * FREQUENCY * parameters.follower_time)
    tail_sink = 2 * parameters.pair_current + deg_source
    return admittance, follower, tail_sink, deg_source


def extracted(parameters, admittance=None):
    runs = pin_runs(parameters)
    admittance = runs[0] if admittance is None else admittance
    return extract.parameters(FREQUENCY, admittance, runs[1], runs[2], runs[3], parameters.leakage, "tt", 27.0,
                              parameters.noise_frequency, parameters.noise_in, parameters.noise_out)


def split_parameters():
    parameters = synthetic(leakage=1e-9, hold_time=4.5e-6, tie=0.6e-6)
    parameters.mirror_ratio = 0.98
    parameters.follower_gain = 0.99
    parameters.follower_time = 2.5e-9
    return parameters


def test_extraction_recovers_the_parameters():
    truth = split_parameters()
    found = extracted(truth)
    assert found.pair_current == pytest.approx(truth.pair_current, rel=1e-9)
    assert found.slope == pytest.approx(truth.slope, rel=1e-6)
    assert found.thermal_voltage == pytest.approx(truth.thermal_voltage, rel=1e-6)
    assert found.mirror_ratio == pytest.approx(truth.mirror_ratio, rel=1e-3)
    assert found.hold_time == pytest.approx(truth.hold_time, rel=1e-3)
    assert found.follower_gain == pytest.approx(truth.follower_gain, rel=1e-9)
    assert found.follower_time == pytest.approx(truth.follower_time, rel=0.02)
    assert np.allclose(found.capacitance, truth.capacitance, atol=1e-18)
    assert np.allclose(found.conductance, truth.conductance, atol=1e-11)


def test_extracted_model_gives_the_same_pulse():
    truth = split_parameters()
    assert Channel(extracted(truth)).pulse()["gain_mv"] == pytest.approx(Channel(truth).pulse()["gain_mv"],
                                                                          rel=1e-3)


def test_extraction_refuses_a_reversed_pair():
    admittance = pin_runs(split_parameters())[0].copy()
    admittance[:, TAIL_B, OUT] *= -1
    with pytest.raises(ModelError):
        extracted(split_parameters(), admittance)


def test_extraction_refuses_exchanged_tails():
    order = [IN, OUT, TAIL_B, TAIL_A, DEG_BIAS]
    admittance = pin_runs(split_parameters())[0][:, order][:, :, order]
    with pytest.raises(ModelError):
        extracted(split_parameters(), admittance)


def test_extraction_refuses_missing_frequencies():
    truth = split_parameters()
    admittance, follower, tail_sink, deg_source = pin_runs(truth)
    keep = FREQUENCY <= 1e6
    with pytest.raises(ModelError):
        extract.parameters(FREQUENCY[keep], admittance[keep], follower[keep], tail_sink, deg_source,
                           truth.leakage, "tt", 27.0, truth.noise_frequency, truth.noise_in, truth.noise_out)


def write_admittance(folder, values):
    # values[j][i]: current of held source i when pin j is driven; ngspice writes x, re, im a vector
    for j, name in enumerate(bench.HELD):
        rows = []
        for f in FREQUENCY:
            fields = []
            for i in range(COUNT + 1):
                value = values[j][i]
                fields += [f, value.real, value.imag]
            rows.append(" ".join(f"{x:.10e}" for x in fields))
        (folder / f"admittance_{name}.txt").write_text("\n".join(rows) + "\n")


def test_admittance_reads_rows_and_columns(tmp_path):
    values = [[complex(-(10 * i + j + 1) * 1e-9, 0) for i in range(COUNT)] + [0.9 + 0j] for j in range(COUNT)]
    write_admittance(tmp_path, values)
    frequency, admittance, follower = bench.read_admittance(tmp_path)
    assert admittance[0, IN, OUT] == pytest.approx(2e-9)
    assert admittance[0, OUT, IN] == pytest.approx(11e-9)
    assert admittance[0, TAIL_B, TAIL_A] == pytest.approx(33e-9)
    assert admittance[0, DEG_BIAS, IN] == pytest.approx(41e-9)
    assert follower[0] == pytest.approx(0.9)
    assert frequency.size == FREQUENCY.size


def test_garbled_admittance_fails(tmp_path):
    values = [[1e-9 + 0j] * (COUNT + 1) for _ in range(COUNT)]
    write_admittance(tmp_path, values)
    path = tmp_path / "admittance_tail_a.txt"
    path.write_text(path.read_text().replace("e-09", "e-0x", 1))
    with pytest.raises(command.BenchError):
        bench.read_admittance(tmp_path)


def test_missing_admittance_fails(tmp_path):
    with pytest.raises(command.BenchError):
        bench.read_admittance(tmp_path)


def test_dac_reading_subtracts_the_bias_source(tmp_path):
    (tmp_path / "dac.txt").write_text("i(vmeter_tail_a) = 11e-9\ni(vmeter_tail_b) = 12e-9\n"
                                      "i(vmeter_deg_bias) = -2e-9\n")
    assert bench.read_dac(tmp_path) == pytest.approx((23e-9, 2e-9))


def test_channel_body_puts_the_dac_on_meters():
    lines = bench.channel_instances()
    dac = [line for line in lines if line.endswith(" dac8")]
    core = [line for line in lines if line.endswith(" csa_core")]
    assert len(dac) == 1 and len(core) == 1
    assert "dac_tail_a dac_tail_b dac_deg_bias" in dac[0]
    assert " tail_a tail_b deg_bias " in core[0]
    assert not any(" vss" in line for line in lines)


def test_held_deck_holds_the_core_pins():
    rest = {name: 0.1 * (index + 1) for index, name in enumerate(bench.HELD)}
    deck = bench.held_deck("header.spice", "cells.spice", rest)
    for name in bench.HELD:
        assert f"vhold_{name} {name} 0 dc" in deck
        assert f"admittance_{name}.txt" in deck
    noise = bench.held_deck("header.spice", "cells.spice", rest, noise=True)
    assert "vhold_tail_a" not in noise and "noise_amp_out.txt" in noise


def test_deck_sets_the_code():
    deck = bench.channel_deck("header.spice", "cells.spice", code=120)
    assert ".param code=120 " in deck and ".param code=20 " not in deck


def test_bench_without_environment_fails(monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(command.BenchError):
        bench.main()
