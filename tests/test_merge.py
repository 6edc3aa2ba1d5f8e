import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
sys.path.insert(0, str(ROOT / "layout"))
import merge  # noqa: E402

SCALE = {"p": 1e-12, "u": 1e-6, "n": 1e-9, "m": 1e-3}


def value(text):
    if text[-1] in SCALE:
        return float(text[:-1]) * SCALE[text[-1]]
    return float(text)


def elements(text):
    """Element name to (nets and model, parameters), in the order written."""
    found = {}
    for line in text.splitlines():
        if line.startswith(("*", ".")):
            continue
        words = line.split()
        positional = [word for word in words[1:] if "=" not in word]
        params = dict(word.split("=", 1) for word in words[1:] if "=" in word)
        found[words[0]] = (positional, params)
    return found


def test_known_netlist_merges_fingers_and_dummies():
    merged = elements(merge.merge(CASES / "merge_known.spice"))
    assert list(merged) == ["X0", "X1", "X2", "X4", "Cw0", "Cw1", "Cw2"]

    nets, fingers = merged["X0"]
    assert nets == ["d", "g", "s", "b", "sg13_lv_nmos"]
    assert value(fingers["m"]) == 4
    # weighted by m: (0.4 + 2 x 0.8 + 2.0) / 4, where a plain mean would give 1.067p
    assert value(fingers["as"]) == pytest.approx(1.0e-12)
    assert value(fingers["ps"]) == pytest.approx(4e-6)
    assert value(fingers["ad"]) == pytest.approx(0.68e-12)
    assert value(fingers["pd"]) == pytest.approx(4.68e-6)
    assert (fingers["w"], fingers["l"], fingers["pre_layout"]) == ("2u", "4u", "0")

    dummies = merged["X1"][1]
    assert value(dummies["m"]) == 2
    assert value(dummies["as"]) == pytest.approx(8.6e-12)
    assert value(dummies["ps"]) == pytest.approx(68.75e-6)


def test_capacitors_stay_as_written():
    text = merge.merge(CASES / "merge_known.spice")
    for line in ["X2 g s cap_cmim l=2u w=2u", "X4 g s cap_cmim l=2u w=2u",
                 "Cw0 d g 1.5e-16", "Cw1 d g 1.5e-16", "Cw2 g b 2.25e-15"]:
        assert line in text.splitlines()


def test_subcircuit_line_and_ends_stay():
    lines = merge.merge(CASES / "merge_known.spice").splitlines()
    assert ".subckt pair d g s b" in lines
    assert lines[-1] == ".ends pair"


def test_devices_that_differ_in_one_thing_stay_apart():
    # another bulk, w, l, drain and source exchanged, and the other model
    merged = elements(merge.merge(CASES / "merge_apart.spice"))
    assert list(merged) == ["X0", "X1", "X2", "X3", "X4", "X5"]
    assert all("m" not in params for _, params in merged.values())


def test_continuation_lines_are_joined():
    text = merge.merge(CASES / "merge_continued.spice")
    assert ".subckt continued d g s b" in text.splitlines()
    merged = elements(text)
    assert list(merged) == ["X0", "Cw0"]
    nets, params = merged["X0"]
    assert nets == ["d", "g", "s", "b", "sg13_lv_pmos"]
    assert value(params["m"]) == 2
    assert value(params["ad"]) == pytest.approx(0.3e-12)
    assert value(params["pd"]) == pytest.approx(1.8e-6)
    assert merged["Cw0"][0] == ["d", "g", "1e-16"]


@pytest.mark.parametrize("case, message", [
    ("merge_missing.spice", "cannot be read"),
    ("merge_empty.spice", "empty"),
    ("merge_blank.spice", "empty"),
    ("merge_no_ends.spice", "never closed"),
    ("merge_no_length.spice", "without l"),
    ("merge_no_width.spice", "without w"),
    ("merge_unknown_letter.spice", "unknown element letter"),
    ("merge_garbled.spice", "not a number"),
    ("merge_truncated.spice", "unknown device model"),
])
def test_bad_netlists_are_refused(case, message):
    with pytest.raises(merge.MergeError, match=message):
        merge.merge(CASES / case)


def test_command_writes_the_merged_netlist(tmp_path):
    output = tmp_path / "pair.merged.spice"
    result = subprocess.run([sys.executable, str(ROOT / "layout/merge.py"), str(CASES / "merge_known.spice"),
                             str(output)], capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert output.read_text() == merge.merge(CASES / "merge_known.spice")


def test_command_refuses_and_leaves_no_output(tmp_path):
    output = tmp_path / "garbled.merged.spice"
    output.write_text("stale\n")
    result = subprocess.run([sys.executable, str(ROOT / "layout/merge.py"), str(CASES / "merge_garbled.spice"),
                             str(output)], capture_output=True, text=True)
    assert result.returncode == 1
    assert "not a number" in result.stderr
    assert not output.exists()


def test_small_couplings_are_laid_on_ground_at_both_ends():
    merged = elements(merge.merge(CASES / "merge_lump.spice", lump=1e-16, ground="vss"))
    assert list(merged) == ["X0", "Cground0", "Cground1", "C1"]
    assert merged["Cground0"][0][:2] == ["a", "vss"]
    assert float(merged["Cground0"][0][2]) == pytest.approx(3.5e-16)
    assert merged["Cground1"][0][:2] == ["b", "vss"]
    assert float(merged["Cground1"][0][2]) == pytest.approx(1.05e-15)
    assert merged["C1"][0] == ["a", "b", "3e-16"]


def test_lumping_keeps_each_net_s_capacitance():
    def totals(text):
        found = {}
        for nets, _ in elements(text).values():
            if len(nets) == 3:
                for net in nets[:2]:
                    found[net] = found.get(net, 0.0) + float(nets[2])
        return found
    before = totals((CASES / "merge_lump.spice").read_text())
    after = totals(merge.merge(CASES / "merge_lump.spice", lump=1e-16, ground="vss"))
    for net in ("a", "b"):
        assert after[net] == pytest.approx(before[net])


@pytest.mark.parametrize("case, lump, ground, message", [
    ("merge_lump.spice", 1e-16, "gnd", "gnd is no port"),
    ("merge_lump.spice", 1e-16, None, "both a threshold and a ground"),
    ("merge_lump_clash.spice", 1e-16, "vss", "already an element's name"),
])
def test_lumping_refuses_what_it_cannot_place(case, lump, ground, message):
    with pytest.raises(merge.MergeError, match=message):
        merge.merge(CASES / case, lump=lump, ground=ground)


def test_command_lumps_on_request(tmp_path):
    output = tmp_path / "lumped.merged.spice"
    result = subprocess.run([sys.executable, str(ROOT / "layout/merge.py"), str(CASES / "merge_lump.spice"),
                             str(output), "--lump", "0.1f", "--ground", "vss"], capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert output.read_text() == merge.merge(CASES / "merge_lump.spice", lump=1e-16, ground="vss")
