import subprocess
import sys
from pathlib import Path

import pytest

from trim.record import RecordError, main, read_values, summarise

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
HEADER = "row,where,value,unit,netlist\n"


def table(errors, scales):
    lines = [HEADER]
    for corner in ("tt", "ss_cold", "ff_hot"):
        for sample, value in enumerate(errors, 1):
            lines.append(f"dac_lsb,{corner} sample {sample},{value},%,schematic\n")
        for sample, value in enumerate(scales, 1):
            lines.append(f"dac_full_scale_record,{corner} sample {sample},{value},nA,schematic\n")
    return "".join(lines)


def test_known_table():
    summary = summarise(read_values(CASES / "trim_record_values.csv"))
    assert summary["tt"]["worst_pct"] == pytest.approx(3.0)
    assert summary["tt"]["worst_sample"] == 2
    assert summary["tt"]["sigma_pct"] == pytest.approx(2 ** 0.5)
    assert summary["tt"]["full_scale_mean_na"] == pytest.approx(255.0)
    assert summary["tt"]["full_scale_sigma_na"] == pytest.approx(50 ** 0.5)
    assert summary["ff_hot"]["samples"] == 3
    assert summary["ff_hot"]["worst_pct"] == pytest.approx(2.5)
    assert summary["ff_hot"]["worst_sample"] == 2
    assert summary["ff_hot"]["sigma_pct"] == pytest.approx(1.0)
    assert summary["ff_hot"]["full_scale_mean_na"] == pytest.approx(255.0)
    assert summary["ff_hot"]["full_scale_sigma_na"] == pytest.approx(3.0)
    assert summary["ss_cold"]["full_scale_mean_na"] == pytest.approx(249.9)


@pytest.mark.parametrize("errors, worst_sample", [([0.7, 4.2], 2), ([4.2, 0.7], 1)])
def test_worst_in_either_order(tmp_path, errors, worst_sample):
    path = tmp_path / "values.csv"
    path.write_text(table(errors, [251.0, 259.0]))
    summary = summarise(read_values(path))
    for corner in ("tt", "ss_cold", "ff_hot"):
        assert summary[corner]["worst_pct"] == pytest.approx(4.2)
        assert summary[corner]["worst_sample"] == worst_sample
        assert summary[corner]["sigma_pct"] == pytest.approx(3.5 / 2 ** 0.5)


def test_command_writes_every_summary(tmp_path):
    first, second = tmp_path / "build" / "record.txt", tmp_path / "doc" / "record.txt"
    assert main([str(CASES / "trim_record_values.csv"), str(first), str(second)]) == 0
    text = first.read_text()
    assert text == second.read_text()
    assert "make trim-record" in text
    assert "| ff_hot | 3 | 2.500 | 2 | 1.000 | 255.00 | 3.00 |" in text


@pytest.mark.parametrize("text", [
    "",
    "dac_lsb,tt sample 1,1.0,%,schematic\n",
    HEADER + "dac_lsb,tt sample 1\n",
    HEADER + "dac_lsb,tt,1.0,%,schematic\n",
    table([1.0, 2.0], [250.0]),
    table([1.0], [250.0]),
    table([1.0, "nan"], [250.0, 255.0]),
    HEADER + "dac_lsb,tt sample 1,1.0,%,schematic\n" * 2,
])
def test_garbled_table_raises(tmp_path, text):
    path = tmp_path / "values.csv"
    path.write_text(text)
    with pytest.raises(RecordError):
        summarise(read_values(path))


def test_missing_corner_raises(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text(table([1.0, 2.0], [250.0, 255.0]).replace("ff_hot", "ff_cold"))
    with pytest.raises(RecordError, match="ff_hot"):
        summarise(read_values(path))


@pytest.mark.parametrize("values", ["trim_record_garbled.csv", "no_such_values.csv"])
def test_command_fails_on_a_bad_table(tmp_path, values):
    result = subprocess.run([sys.executable, "-m", "trim.record", str(CASES / values), str(tmp_path / "out.txt")],
                            cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert result.returncode == 1
    assert "trim record:" in result.stderr
    assert not (tmp_path / "out.txt").exists()
