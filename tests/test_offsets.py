import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measure import offsets
from measure.table import MeasureError

ROOT = Path(__file__).resolve().parents[1]


def write_offsets(path, values, indices=None):
    indices = range(1, len(values) + 1) if indices is None else indices
    path.write_text("".join(f"{index} {value}\n" for index, value in zip(indices, values)))
    return path


def run_post(path):
    return subprocess.run([sys.executable, "-m", "measure.post", "offset", str(path)], cwd=ROOT, capture_output=True, text=True)


# spread of a known set
def test_sigma_of_plus_and_minus_two_millivolts():
    values = np.array([2.0, -2.0] * 15 + [0.0]) + 0.5
    figures = offsets.offset_figures(values)
    assert figures["offset_mean_mv"] == pytest.approx(0.5)
    assert figures["offset_sigma_mv"] == pytest.approx(np.sqrt(120 / 30))
    assert figures["offset1_mv"] == 2.5 and figures["offset2_mv"] == -1.5 and figures["offset31_mv"] == 0.5


def test_sigma_scales_with_offsets_and_ignores_common_shift():
    values = np.random.default_rng(3).normal(0, 4.0, 31)
    base = offsets.offset_figures(values)["offset_sigma_mv"]
    assert offsets.offset_figures(2 * values)["offset_sigma_mv"] == pytest.approx(2 * base)
    assert offsets.offset_figures(values - 7)["offset_sigma_mv"] == pytest.approx(base)


def test_offsets_come_back_by_index(tmp_path):
    values = np.arange(1, 32) * 0.1
    path = write_offsets(tmp_path / "shuffled.txt", values[::-1], indices=range(31, 0, -1))
    assert offsets.read_offsets(path).tolist() == pytest.approx(values.tolist())


def test_record_through_the_command(tmp_path):
    values = np.linspace(-3, 3, 31)
    result = run_post(write_offsets(tmp_path / "offsets.txt", values))
    assert result.returncode == 0, result.stderr
    printed = {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in result.stdout.splitlines()}
    assert printed["offset_sigma_mv"] == pytest.approx(np.std(values, ddof=1), rel=1e-5)
    assert printed["offset_mean_mv"] == pytest.approx(0, abs=1e-9)
    assert printed["offset16_mv"] == pytest.approx(0, abs=1e-9) and printed["offset31_mv"] == pytest.approx(3)


# broken input
def test_missing_file_fails(tmp_path):
    result = run_post(tmp_path / "absent.txt")
    assert result.returncode != 0 and "no data file" in result.stderr


def test_missing_comparator_fails(tmp_path):
    with pytest.raises(MeasureError, match=r"\[7\]"):
        offsets.read_offsets(write_offsets(tmp_path / "short.txt", np.zeros(30), indices=[*range(1, 7), *range(8, 32)]))


def test_repeated_comparator_fails(tmp_path):
    with pytest.raises(MeasureError):
        offsets.read_offsets(write_offsets(tmp_path / "twice.txt", np.zeros(32), indices=[*range(1, 32), 5]))


@pytest.mark.parametrize("line", ["5 &offset", "5", "5 1.2 3.4", "x 1.0", "5 nan"])
def test_garbled_line_fails(tmp_path, line):
    path = write_offsets(tmp_path / "garbled.txt", np.zeros(31))
    text = path.read_text().splitlines()
    text[4] = line
    path.write_text("\n".join(text) + "\n")
    result = run_post(path)
    assert result.returncode != 0 and "garbled.txt:5" in result.stderr
