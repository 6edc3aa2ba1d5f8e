import subprocess
import sys
from functools import partial
from pathlib import Path

import numpy as np
import pytest

from trim import bench
from trim.trim import TRIM_MAX, code_for, code_with_clamp, main

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"


def test_high_reading_gives_fewer_units():
    assert code_for(280.5) == 10


def test_low_reading_gives_more_units():
    # 68 * 255 / 229.5 = 75.56 units, so 76 - 52
    assert code_for(229.5) == 24


def test_nominal_reading_keeps_mid_range():
    assert code_for(255.0) == 16
    assert code_for("255") == 16


def test_readings_beyond_range_clamp():
    assert code_for(400.0) == 0
    assert code_for(150.0) == 31


@pytest.mark.parametrize("reading", ["nan", "", "abc", -255.0, 0.0, "inf", None])
def test_garbled_reading_raises(reading):
    with pytest.raises(ValueError):
        code_for(reading)


@pytest.mark.parametrize("reading, code, clamped", [
    (255.0, 16, False), (229.5, 24, False), (280.5, 10, False),
    (333.0, 0, False), (209.0, 31, False),
    (340.0, 0, True), (400.0, 0, True), (205.0, 31, True), (150.0, 31, True),
])
def test_code_with_clamp(reading, code, clamped):
    assert code_with_clamp(reading) == (code, clamped)
    assert code_for(reading) == code


def test_subnormal_reading_clamps_to_top_code():
    assert code_with_clamp("1e-320") == (TRIM_MAX, True)


def run_trim(*arguments):
    return subprocess.run([sys.executable, "-m", "trim.trim", *arguments], cwd=ROOT,
                          capture_output=True, text=True, timeout=60)


@pytest.mark.parametrize("reading, code", [("255", 16), ("229.5", 24), ("280.5", 10)])
def test_command_prints_the_code(reading, code):
    result = run_trim(reading)
    assert result.returncode == 0
    assert result.stdout == f"{code}\n"
    assert result.stderr == ""


@pytest.mark.parametrize("reading, code", [("400", 0), ("150", 31)])
def test_command_flags_a_clamped_code(reading, code):
    result = run_trim(reading)
    assert result.returncode == 0
    assert result.stdout.split()[0] == str(code)
    assert "clamped" in result.stderr


@pytest.mark.parametrize("reading", ["nan", "inf", "0", "-255"])
def test_command_rejects_a_bad_reading(reading):
    result = run_trim(reading)
    assert result.returncode == 1
    assert result.stdout == ""
    assert reading in result.stderr


PIXEL_LINES = [
    "    2        255  16",
    "    3      229.5  24",
    "    4      280.5  10",
    "    6        400   0 clamped",
    "    7        150  31 clamped",
    "    8      247.3  18",
    "    9        333   0",
    "   10        209  31",
]


def test_command_trims_a_file_of_readings():
    result = run_trim("tests/cases/trim_readings_pixels.txt")
    assert result.returncode == 0
    assert result.stdout.splitlines() == PIXEL_LINES
    assert result.stderr == ""


def test_command_keeps_the_good_lines_of_a_garbled_file():
    path = "tests/cases/trim_readings_garbled.txt"
    result = run_trim(path)
    assert result.returncode == 1
    assert result.stdout.splitlines() == [
        "    2        255  16",
        "    4      229.5  24",
        "   10      280.5  10",
    ]
    reported = [line.split(":")[1] for line in result.stderr.splitlines()]
    assert reported == ["3", "5", "6", "7", "8", "9"]


def test_command_rejects_an_empty_file(tmp_path):
    path = tmp_path / "empty.txt"
    path.write_text("")
    result = run_trim(str(path))
    assert result.returncode == 1
    assert result.stdout == ""
    assert "no readings" in result.stderr


def test_command_rejects_a_missing_file(tmp_path):
    result = run_trim(str(tmp_path / "absent.txt"))
    assert result.returncode == 1
    assert result.stdout == ""
    assert "absent.txt" in result.stderr


@pytest.mark.parametrize("arguments", [[], ["255", "229.5"]])
def test_command_with_wrong_argument_count_prints_usage(arguments):
    result = run_trim(*arguments)
    assert result.returncode == 2
    assert result.stdout == ""
    assert result.stderr.startswith("usage: python3 -m trim.trim READING")


def test_main_trims_one_reading(capsys):
    assert main(["255"]) == 0
    assert capsys.readouterr().out == "16\n"


def test_main_flags_a_clamped_reading(capsys):
    assert main(["400"]) == 0
    output = capsys.readouterr()
    assert output.out == "0\n"
    assert output.err.startswith("clamped")


def test_main_trims_a_file_of_readings(capsys):
    assert main([str(CASES / "trim_readings_pixels.txt")]) == 0
    assert capsys.readouterr().out.splitlines() == PIXEL_LINES


def test_main_skips_comments_but_counts_their_lines(tmp_path, capsys):
    path = tmp_path / "pixels.txt"
    path.write_text("# wafer map row 3\n\n  # pixel 1 not bonded\n255\n")
    assert main([str(path)]) == 0
    assert capsys.readouterr().out == "    4        255  16\n"


def test_main_rejects_a_file_of_comments_only(tmp_path, capsys):
    path = tmp_path / "comments.txt"
    path.write_text("# no pixel measured\n\n")
    assert main([str(path)]) == 1
    assert "no readings" in capsys.readouterr().err


def test_main_reports_every_bad_line(capsys):
    path = CASES / "trim_readings_garbled.txt"
    assert main([str(path)]) == 1
    output = capsys.readouterr()
    assert len(output.out.splitlines()) == 3
    for number in (3, 5, 6, 7, 8, 9):
        assert f"{path}:{number}: " in output.err


def test_main_reports_a_missing_file(tmp_path, capsys):
    assert main([str(tmp_path / "absent.txt")]) == 1
    assert "absent.txt" in capsys.readouterr().err


def test_main_with_wrong_argument_count_prints_usage(capsys):
    assert main([]) == 2
    assert "'#'" in capsys.readouterr().err


def test_main_help_prints_usage(capsys):
    assert main(["--help"]) == 0
    assert capsys.readouterr().out.startswith("usage: ")


def test_header_rewritten_to_typical_keeps_seed():
    text = (CASES / "trim_header_ss_cold_seed7.sp").read_text()
    expected = (CASES / "trim_header_typical_seed7.sp").read_text()
    assert bench.rewrite_header(text) == expected


def test_header_keeps_the_mismatch_libraries():
    text = (CASES / "trim_header_ff_hot_seed3.sp").read_text()
    expected = (CASES / "trim_header_typical_seed3.sp").read_text()
    assert bench.rewrite_header(text) == expected


def test_typical_header_is_left_as_it_is():
    text = (CASES / "trim_header_tt_seed28.sp").read_text()
    assert bench.rewrite_header(text) == text


def test_header_without_mos_line_fails():
    text = (CASES / "trim_header_no_mos.sp").read_text()
    with pytest.raises(bench.BenchError):
        bench.rewrite_header(text)


def test_header_without_temperature_fails():
    text = (CASES / "trim_header_ss_cold_seed7.sp").read_text().replace(".temp 0\n", "")
    with pytest.raises(bench.BenchError):
        bench.rewrite_header(text)


def write_trace(path, current_na, drift_na=0.0):
    time = np.linspace(0, bench.STOP_S, 201)
    current = -(current_na + drift_na * time / bench.STOP_S) * 1e-9
    np.savetxt(path, np.column_stack([time, current]))
    return path


def test_reading_of_settled_trace(tmp_path):
    assert bench.read_current_na(write_trace(tmp_path / "fs.txt", 255.0)) == pytest.approx(255.0)
    assert bench.read_current_na(write_trace(tmp_path / "one.txt", 1.25)) == pytest.approx(1.25)


def test_reading_of_drifting_trace_fails(tmp_path):
    with pytest.raises(bench.BenchError):
        bench.read_current_na(write_trace(tmp_path / "fs.txt", 255.0, drift_na=5.0))


def test_reading_of_source_current_fails(tmp_path):
    with pytest.raises(bench.BenchError):
        bench.read_current_na(write_trace(tmp_path / "fs.txt", -255.0))


def test_garbled_output_fails():
    with pytest.raises(bench.BenchError):
        bench.read_current_na(CASES / "trim_wrdata_garbled.txt")


def test_missing_output_fails(tmp_path):
    with pytest.raises(bench.BenchError):
        bench.read_current_na(tmp_path / "absent.txt")


def test_short_transient_fails(tmp_path):
    path = tmp_path / "short.txt"
    time = np.linspace(0, bench.STOP_S / 2, 101)
    np.savetxt(path, np.column_stack([time, np.full_like(time, -255e-9)]))
    with pytest.raises(bench.BenchError):
        bench.read_current_na(path)


def test_reading_takes_the_settled_quarter(tmp_path):
    path = tmp_path / "step.txt"
    time = np.linspace(0, bench.STOP_S, 201)
    current = np.where(time < 0.4 * bench.STOP_S, -200e-9, -255e-9)
    np.savetxt(path, np.column_stack([time, current]))
    assert bench.read_current_na(path) == pytest.approx(255.0)


def test_reading_with_vector_names(tmp_path):
    path = write_trace(tmp_path / "fs.txt", 20.0)
    path.write_text("time i(vhold)\n" + path.read_text())
    assert bench.read_current_na(path) == pytest.approx(20.0)


def test_reading_of_two_vectors_fails(tmp_path):
    path = tmp_path / "two.txt"
    time = np.linspace(0, bench.STOP_S, 201)
    current = np.full_like(time, -255e-9)
    np.savetxt(path, np.column_stack([time, current, time, current]))
    with pytest.raises(bench.BenchError):
        bench.read_current_na(path)


def subcircuit_ports(path, name):
    text = Path(path).read_text().replace("\n+", " ")
    for line in text.splitlines():
        fields = line.split()
        if fields[:2] == [".subckt", name]:
            return [field for field in fields[2:] if "=" not in field and field != "params:"]
    raise AssertionError(f"no subcircuit {name} in {path}")


def instance_nodes(deck_text, instance):
    text = deck_text.replace("\n+", " ")
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0] == instance:
            return fields[1:-1], fields[-1]
    raise AssertionError(f"no instance {instance} in the deck")


@pytest.mark.parametrize("instance, cell", [("xdac", "dac8"), ("xbias", "bias_trim"), ("xcore", "csa_core")])
def test_deck_follows_the_port_lists(instance, cell):
    cells = Path(__file__).resolve().parents[1] / "cells"
    text = bench.deck("header.sp", "netlist.sp", [("fs", 255, bench.HOLD_V)], 16, 1.2)
    nodes, name = instance_nodes(text, instance)
    ports = subcircuit_ports(cells / f"{cell}.spice", cell)
    channel = " ".join(line.split(maxsplit=1)[1] for line in (cells / "livenc_channel.spice").read_text()
                       .replace("\n+", " ").splitlines() if line.startswith(instance))
    assert name == cell
    assert len(nodes) == len(ports)
    assert nodes == [f"dac_{node}" if cell == "dac8" and node in bench.METERED else node
                     for node in ("0" if word == "vss" else word for word in channel.split()[:-1])]


def test_every_deck_holds_the_same_channel():
    # the mismatch draws follow the netlist, so the trim and the corner must see one channel
    monitor = bench.deck("typical.sp", "netlist.sp", [("fs", 255, bench.HOLD_V)], 16, 1.2)
    tails = bench.deck("corner.sp", "netlist.sp", [("fs", 255, None)], 9, 1.14)
    instances = [line for line in monitor.splitlines() if line.startswith("x")]
    assert instances == [line for line in tails.splitlines() if line.startswith("x")]
    assert len(instances) == len(bench.channel_instances())


def test_tails_case_reads_the_net_sink_in_normal_mode():
    text = bench.deck("header.sp", "netlist.sp", [("tails", 255, None)], 16, 1.2)
    assert "alterparam dac_test = 0" in text
    assert "let sink = -(i(vmeter_tail_a) + i(vmeter_tail_b) + i(vmeter_deg_bias))" in text
    assert "wrdata tails.txt sink" in text
    assert "vmeter_deg_bias deg_bias dac_deg_bias 0" in text


def test_monitor_case_holds_idac_mon_in_test_mode():
    text = bench.deck("header.sp", "netlist.sp", [("low", 1, 0.15)], 16, 1.26)
    assert "alterparam code = 1" in text
    assert "alterparam dac_test = 1" in text
    assert "alterparam vmon = 0.15" in text
    assert "wrdata low.txt i(vmon)" in text
    assert ".param code=255 trim=16 " in text
    assert "alter @vtest" not in text


def test_monitor_case_from_rest_steps_dac_test():
    text = bench.deck("header.sp", "netlist.sp", [("low", 1, 0.15)], 16, 1.26, from_rest=True)
    assert "alterparam dac_test = 0" in text
    assert "alter @vtest[pwl] = [ 0 0 1e-06 0 2e-06 1.26 ]" in text
    assert f"tran {bench.TEST_STEP_S:g} {bench.STOP_S}" in text


def test_tails_case_after_a_step_from_rest_holds_normal_mode():
    text = bench.deck("header.sp", "netlist.sp", [("monitor", 255, 0.15), ("tails", 255, None)], 16, 1.2,
                      from_rest=True)
    step = text.index("alter @vtest[pwl] = [ 0 0 1e-06 0 2e-06 1.2 ]")
    back = text.index("alter @vtest[pwl] = [ 0 0 1 0 ]")
    assert step < back < text.index("wrdata tails.txt sink")


def test_failed_run_is_taken_again_from_rest(tmp_path, monkeypatch):
    decks = []

    def fake_run(text, name, workdir):
        decks.append(name)
        if "alter @vtest" not in text:
            raise bench.BenchError(f"ngspice failed on {name}")
        write_trace(workdir / "monitor.txt", 256.0)

    monkeypatch.setattr(bench, "run_ngspice", fake_run)
    readings = bench.read_cases(partial(bench.deck, "header.sp", "cells.sp", trim=16, vdd=1.2),
                                [("monitor", 255, 0.15)], "trim_typical", tmp_path)
    assert decks == ["trim_typical", "trim_typical_from_rest"]
    assert readings["monitor"] == pytest.approx(256.0)


def test_long_record_that_fails_is_taken_again_from_rest(tmp_path, monkeypatch):
    decks = []

    def fake_run(text, name, workdir):
        decks.append(name)
        if name == "trim_corner":
            write_trace(workdir / "dead.txt", 0.0)
        elif "alter @vtest" not in text:
            raise bench.BenchError(f"ngspice failed on {name}")
        else:
            time = np.linspace(0, bench.LONG_STOP_S, 201)
            np.savetxt(workdir / "dead.txt", np.column_stack([time, np.full_like(time, -248e-9)]))

    monkeypatch.setattr(bench, "run_ngspice", fake_run)
    readings = bench.read_cases(partial(bench.deck, "header.sp", "cells.sp", trim=16, vdd=1.14),
                                [("dead", 255, 0.35)], "trim_corner", tmp_path)
    assert decks == ["trim_corner", "trim_corner_long", "trim_corner_long_from_rest"]
    assert readings["dead"] == pytest.approx(248.0)


def test_run_that_fails_both_ways_fails(tmp_path, monkeypatch):
    def fake_run(text, name, workdir):
        raise bench.BenchError(f"ngspice failed on {name}")

    monkeypatch.setattr(bench, "run_ngspice", fake_run)
    with pytest.raises(bench.BenchError):
        bench.read_cases(partial(bench.deck, "header.sp", "cells.sp", trim=16, vdd=1.2),
                         [("monitor", 255, 0.15)], "trim_typical", tmp_path)


@pytest.mark.parametrize("full_scale, error", [(255.0, 0.0), (267.75, 5.0), (242.25, 5.0), (127.5, 50.0)])
def test_lsb_error_of_known_full_scales(full_scale, error):
    assert bench.lsb_error_pct(full_scale) == pytest.approx(error)


def test_unsettled_case_runs_again_on_a_longer_record(tmp_path, monkeypatch):
    decks = []

    def fake_run(text, name, workdir):
        decks.append(name)
        if name.endswith("_long"):
            assert f"tran {bench.STEP_S} {bench.LONG_STOP_S}" in text
            time = np.linspace(0, bench.LONG_STOP_S, 201)
            np.savetxt(workdir / "slow.txt", np.column_stack([time, np.full_like(time, -1.05e-9)]))
        else:
            write_trace(workdir / "fast.txt", 255.0)
            write_trace(workdir / "slow.txt", 0.5, drift_na=0.5)

    monkeypatch.setattr(bench, "run_ngspice", fake_run)
    cases = [("fast", 255, 0.2), ("slow", 1, 0.2)]
    readings = bench.read_cases(partial(bench.deck, "header.sp", "cells.sp", trim=16, vdd=1.2), cases, "trim_corner", tmp_path)
    assert decks == ["trim_corner", "trim_corner_long"]
    assert readings["fast"] == pytest.approx(255.0)
    assert readings["slow"] == pytest.approx(1.05)


def test_settled_cases_run_once(tmp_path, monkeypatch):
    decks = []

    def fake_run(text, name, workdir):
        decks.append(name)
        write_trace(workdir / "fast.txt", 255.0)

    monkeypatch.setattr(bench, "run_ngspice", fake_run)
    assert bench.read_cases(partial(bench.deck, "header.sp", "cells.sp", trim=16, vdd=1.2), [("fast", 255, 0.2)],
                            "trim_corner", tmp_path) == {
        "fast": pytest.approx(255.0)}
    assert decks == ["trim_corner"]


def test_case_still_unsettled_on_the_longer_record_fails(tmp_path, monkeypatch):
    def fake_run(text, name, workdir):
        stop = bench.LONG_STOP_S if name.endswith("_long") else bench.STOP_S
        time = np.linspace(0, stop, 201)
        np.savetxt(workdir / "slow.txt", np.column_stack([time, -(0.5 + 0.5 * time / stop) * 1e-9]))

    monkeypatch.setattr(bench, "run_ngspice", fake_run)
    with pytest.raises(bench.Unsettled):
        bench.read_cases(partial(bench.deck, "header.sp", "cells.sp", trim=16, vdd=1.2), [("slow", 1, 0.2)],
                         "trim_corner", tmp_path)


def test_case_with_no_current_runs_again_on_the_longer_record(tmp_path, monkeypatch):
    decks = []

    def fake_run(text, name, workdir):
        decks.append(name)
        stop = bench.LONG_STOP_S if name.endswith("_long") else bench.STOP_S
        time = np.linspace(0, stop, 201)
        current = np.full_like(time, -20.5e-9 if name.endswith("_long") else 2e-22)
        np.savetxt(workdir / "dead.txt", np.column_stack([time, current]))

    monkeypatch.setattr(bench, "run_ngspice", fake_run)
    readings = bench.read_cases(partial(bench.deck, "header.sp", "cells.sp", trim=16, vdd=1.2), [("dead", 20, 0.2)],
                                     "trim_corner", tmp_path)
    assert decks == ["trim_corner", "trim_corner_long"]
    assert readings["dead"] == pytest.approx(20.5)


def test_case_with_no_current_on_the_longer_record_fails(tmp_path, monkeypatch):
    def fake_run(text, name, workdir):
        stop = bench.LONG_STOP_S if name.endswith("_long") else bench.STOP_S
        time = np.linspace(0, stop, 201)
        np.savetxt(workdir / "dead.txt", np.column_stack([time, np.full_like(time, 3e-13)]))

    monkeypatch.setattr(bench, "run_ngspice", fake_run)
    with pytest.raises(bench.NoCurrent):
        bench.read_cases(partial(bench.deck, "header.sp", "cells.sp", trim=16, vdd=1.2), [("dead", 20, 0.2)],
                                     "trim_corner", tmp_path)
