import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measure import dynamic_error
from measure.figures import LSB, THRESHOLDS
from measure.table import MeasureError

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
PERIOD = 5e-9
STEP = 10e-12
SWING = 0.3
GAIN = 15.0
SLOPE = 5 * LSB / PERIOD        # triangle slope, 5 LSB a clock period


def run(*arguments):
    return subprocess.run([sys.executable, "-m", "measure.dynamic_error", *map(str, arguments)],
                          cwd=ROOT, capture_output=True, text=True)


def printed(result):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in result.stdout.splitlines()}


def write(path, names, columns):
    with open(path, "w") as stream:
        stream.write(" ".join(names) + "\n")
        np.savetxt(stream, np.column_stack(columns), fmt="%.12e")
    return path


def transfer_file(path, polarity=1, drop=None):
    sweep = np.arange(-0.44, 0.44 + 1e-9, 0.02)
    names, columns = ["v-sweep", "vin"], [sweep, sweep]
    for k in range(1, 32):
        if k != drop:
            names.append(f"d{k}")
            columns.append(polarity * SWING * np.tanh(GAIN * (sweep - THRESHOLDS[k - 1])))
    return write(path, names, columns)


def clock_wave(time, edges):
    """Clock rising linearly over 100 ps, crossing 10% of its swing exactly at each edge."""
    phase = (time - edges[0]) % PERIOD
    rising = np.clip((phase + 10e-12) / 100e-12, 0, 1)
    return np.where(time < edges[0] - 10e-12, 0.0, np.where(phase < PERIOD / 2, 1.8 * rising, 0.0))


def record_file(path, edges_count, wave, delay, polarity=1, gain=1.0):
    """Transient record whose output k shows the input, scaled by gain, late by delay(time, k)."""
    time = np.arange(0, (edges_count + 0.25) * PERIOD, STEP)
    edges = (np.arange(edges_count) + 0.5) * PERIOD
    names, columns = ["time", "vin", "clock"], [time, wave(time), clock_wave(time, edges)]
    for k in range(1, 32):
        names.append(f"d{k}")
        late = gain * wave(time - delay(time, k))
        columns.append(polarity * SWING * np.tanh(GAIN * (late - THRESHOLDS[k - 1])))
    return write(path, names, columns)


def sine(time):
    return 0.8 * 10 ** (-0.5 / 20) / 2 * np.sin(2 * np.pi * 23 / 48 / PERIOD * time + 0.4)


def triangle(time):
    """A triangle of 375 mV whose samples fall half a period from its turns, midway between thresholds."""
    position = (time / PERIOD) % 12
    return -0.375 + 5 * LSB * np.where(position < 6, position, 12 - position)


def rising(time):
    return ((time / PERIOD) % 12) < 6


def judged_delays(edges_count, skip, delay):
    """Delay of every (edge, threshold) pair within 2 LSB of the sampled input, enumerated directly."""
    edges = (np.arange(edges_count) + 0.5) * PERIOD
    delays = []
    for edge in edges[skip:]:
        value = triangle(np.array([edge]))[0]
        for k in range(1, 32):
            if abs(value - THRESHOLDS[k - 1]) <= 2 * LSB:
                delays.append(delay(np.array([edge]), k)[0])
    return np.array(delays)


def measure(tmp_path, wave, delay, edges_count=50, skip=2, polarity=1, gain=1.0):
    transfer = transfer_file(tmp_path / "transfer.txt", polarity)
    record = record_file(tmp_path / "record.txt", edges_count, wave, delay, polarity, gain)
    result = run(transfer, record, "--skip", skip)
    assert result.returncode == 0, result.stderr
    return printed(result)


# a saturating transfer with no delay reads zero
def test_tanh_without_delay_reads_zero(tmp_path):
    figures = measure(tmp_path, sine, lambda time, k: 0 * time)
    assert figures["dynamic_error_rms_lsb"] < 0.003
    assert figures["dynamic_error_worst_lsb"] < 0.01
    assert figures["common_delay_ps"] == pytest.approx(0, abs=2)
    assert figures["pairs_judged"] > 31 * 2


def test_inverted_polarity_reads_zero(tmp_path):
    figures = measure(tmp_path, sine, lambda time, k: 0 * time, polarity=-1)
    assert figures["dynamic_error_rms_lsb"] < 0.003


def test_pure_delay_is_taken_out(tmp_path):
    figures = measure(tmp_path, sine, lambda time, k: 0 * time + 300e-12)
    assert figures["common_delay_ps"] == pytest.approx(300, abs=2)
    assert figures["dynamic_error_rms_lsb"] < 0.01


# delays that differ with the slope's direction
@pytest.mark.parametrize("up, down", [(100e-12, 400e-12), (400e-12, 100e-12)])
def test_direction_spread(tmp_path, up, down):
    figures = measure(tmp_path, triangle, lambda time, k: np.where(rising(time), up, down))
    error = SLOPE * abs(up - down) / 2 / LSB
    assert error == pytest.approx(0.15)
    assert figures["common_delay_ps"] == pytest.approx(250, abs=1)
    assert figures["dynamic_error_rms_lsb"] == pytest.approx(error, abs=0.005)
    assert figures["dynamic_error_worst_lsb"] == pytest.approx(error, abs=0.005)


# one late threshold, near either end of the order
@pytest.mark.parametrize("late", [2, 30])
def test_one_late_threshold(tmp_path, late):
    def delay(time, k):
        return np.where(rising(time), 100e-12 + (500e-12 if k == late else 0), 400e-12)
    figures = measure(tmp_path, triangle, delay)
    delays = judged_delays(50, 2, delay)
    assert figures["pairs_judged"] == len(delays)
    assert figures["common_delay_ps"] == pytest.approx(delays.mean() * 1e12, abs=1)
    assert figures["dynamic_error_rms_lsb"] == pytest.approx(SLOPE * delays.std() / LSB, abs=0.005)
    assert figures["dynamic_error_worst_lsb"] == pytest.approx(SLOPE * np.max(np.abs(delays - delays.mean())) / LSB,
                                                               abs=0.01)


# a common gain counts in the figures of the rows, and only there
def test_common_gain(tmp_path):
    figures = measure(tmp_path, triangle, lambda time, k: 0 * time, gain=0.96)
    assert figures["common_gain"] == pytest.approx(0.96, abs=0.001)
    assert figures["gain_removed_rms_lsb"] < 0.005
    # the largest judged input is 312.5 mV, read 4% low
    assert figures["dynamic_error_worst_lsb"] == pytest.approx(0.04 * 0.3125 / LSB, abs=0.01)


def test_worst_in_either_order():
    assert dynamic_error.worst([0.1, -0.3]) == pytest.approx(0.3)
    assert dynamic_error.worst([-0.3, 0.1]) == pytest.approx(0.3)
    assert dynamic_error.worst([0.3, -0.1]) == pytest.approx(0.3)


# inputs that must fail
def test_missing_column_fails(tmp_path):
    transfer = transfer_file(tmp_path / "transfer.txt", drop=17)
    record = record_file(tmp_path / "record.txt", 12, sine, lambda time, k: 0 * time)
    result = run(transfer, record)
    assert result.returncode != 0
    assert "d17" in result.stderr


def test_garbled_file_fails(tmp_path):
    record = record_file(tmp_path / "record.txt", 12, sine, lambda time, k: 0 * time)
    result = run(CASES / "garbled_transfer.txt", record)
    assert result.returncode != 0
    assert "not a number" in result.stderr


def test_missing_file_fails(tmp_path):
    transfer = transfer_file(tmp_path / "transfer.txt")
    result = run(transfer, tmp_path / "absent.txt")
    assert result.returncode != 0


def test_transfer_without_crossing_fails():
    sweep = np.linspace(-0.45, 0.45, 100)
    with pytest.raises(MeasureError):
        dynamic_error.Inverse(sweep, 0.1 + 0 * sweep, 0.0)
