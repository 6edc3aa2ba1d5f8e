from pathlib import Path

import pytest

from block_bench import run_block_bench

ROOT = Path(__file__).resolve().parents[1]


def run_bench(folder, stand_in):
    return run_block_bench(folder, (ROOT / "benches/bias_trim.sp").read_text(), stand_in, "load_ua")


def test_a_copy_of_the_diode_carries_its_current(tmp_path):
    # the copy works at 0.35 V of Vsd against the diode's Vsg, which a 4 um device feels only a little
    figures, log = run_bench(tmp_path, "bias_trim_known.spice")
    assert figures == [pytest.approx(4.0, rel=0.05)], log


def test_a_load_left_off_reads_no_current(tmp_path):
    figures, log = run_bench(tmp_path, "bias_trim_off.spice")
    assert len(figures) <= 1 and all(value < 0.01 for value in figures), log


def test_a_missing_cell_prints_no_figure(tmp_path):
    figures, log = run_bench(tmp_path, None)
    assert figures == []
