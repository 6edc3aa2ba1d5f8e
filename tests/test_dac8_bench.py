from pathlib import Path

import pytest

from block_bench import run_block_bench

ROOT = Path(__file__).resolve().parents[1]


def run_bench(folder, stand_in):
    return run_block_bench(folder, (ROOT / "benches/dac8.sp").read_text(), stand_in, "code20_na")


def test_code20_sums_both_tails_less_code0(tmp_path):
    figures, log = run_bench(tmp_path, "dac8_known.spice")
    assert figures == [pytest.approx(20.0, abs=0.05)], log


def test_a_tail_that_is_not_held_prints_no_figure(tmp_path):
    figures, log = run_bench(tmp_path, "dac8_unheld.spice")
    assert figures == []
    assert "code20_na not measured" in log


def test_a_missing_cell_prints_no_figure(tmp_path):
    figures, log = run_bench(tmp_path, "dac8_missing.spice")
    assert figures == []
