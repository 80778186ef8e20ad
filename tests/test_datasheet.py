import importlib.util
from pathlib import Path

import numpy as np
import pytest

from measure import figures
from measure.table import MeasureError

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("results_table", ROOT / "scripts" / "results_table.py")
results_table = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(results_table)


def sine_codes(amplitude, cycles=31, count=64):
    return amplitude * np.sin(2 * np.pi * cycles * np.arange(count) / count) + 16


# spectrum against full scale
def test_full_scale_sine_reads_zero_dbfs():
    spectrum = figures.spectrum_dbfs(sine_codes(16))
    assert spectrum[30] == pytest.approx(0, abs=1e-6)


def test_half_scale_sine_reads_six_db_down():
    spectrum = figures.spectrum_dbfs(sine_codes(8))
    assert spectrum[30] == pytest.approx(-6.0206, abs=1e-3)


def test_known_spur_level_and_bin():
    codes = sine_codes(16) + 0.16 * np.sin(2 * np.pi * 9 * np.arange(64) / 64)
    spectrum = figures.spectrum_dbfs(codes)
    assert spectrum[8] == pytest.approx(-40, abs=1e-3)
    assert spectrum[10] < -200


def test_short_record_fails():
    with pytest.raises(MeasureError):
        figures.spectrum_dbfs([1, 2, 3])


# results table of a sign-off run
def write_values(path, rows):
    path.write_text("row,where,value,unit,netlist\n" + "".join(f"{row},{where},{value},LSB,schematic\n" for row, where, value in rows))
    return path


@pytest.mark.parametrize("order", [1, -1])
def test_worst_sample_in_either_order(tmp_path, order):
    rows = [("inl", f"typical sample {k}", value) for k, value in [(1, 0.17), (2, 0.32), (3, 0.25)]][::order]
    rows.append(("dnl", "typical sample 3", 0.9))
    assert results_table.worst_sample(write_values(tmp_path / "values.csv", rows), "inl") == 2


def test_worst_sample_of_missing_row_fails(tmp_path):
    with pytest.raises(SystemExit):
        results_table.worst_sample(write_values(tmp_path / "values.csv", [("dnl", "typical sample 1", 0.1)]), "inl")


def test_worst_sample_of_garbled_value_fails(tmp_path):
    with pytest.raises(SystemExit):
        results_table.worst_sample(write_values(tmp_path / "values.csv", [("inl", "typical sample 1", "high")]), "inl")


def test_margin_sign_follows_the_bound():
    assert results_table.margin("at least 27", "30.624") == "3.62"
    assert results_table.margin("at most 1", "0.17458") == "0.825"
    assert results_table.margin("at least 350", "217.16") == "-133"
    assert results_table.margin("at most 20", "42.477") == "-22.5"


def test_garbled_table_fails(tmp_path):
    path = tmp_path / "table.md"
    path.write_text("| Row | Limit | Worst |\n|---|---|---|\n| one | two |\n")
    with pytest.raises(SystemExit):
        results_table.read_table(path)
