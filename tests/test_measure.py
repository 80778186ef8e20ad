import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measure import figures, post, signals
from measure.table import MeasureError, read_table
from records import PERIOD, quantize, write_record

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"


def run_post(*arguments):
    return subprocess.run([sys.executable, "-m", "measure.post", *map(str, arguments)], cwd=ROOT, capture_output=True, text=True)


def printed(result):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in result.stdout.splitlines()}


def coherent_sine(count=64, cycles=31, amplitude=0.4 * 10 ** (-0.5 / 20)):
    return amplitude * np.sin(2 * np.pi * cycles * np.arange(count) / count + 0.3)


# spectrum of an ideal quantizer
def test_ideal_quantizer_sndr():
    codes = quantize(coherent_sine(4096, 1021, 0.4))
    sndr, sfdr = figures.spectrum_figures(codes, 1021)
    assert sndr == pytest.approx(6.02 * 5 + 1.76, abs=0.4)
    assert sfdr > sndr


def test_sndr_falls_with_amplitude():
    full = figures.spectrum_figures(quantize(coherent_sine(4096, 1021, 0.4)), 1021)[0]
    half = figures.spectrum_figures(quantize(coherent_sine(4096, 1021, 0.2)), 1021)[0]
    assert full - half == pytest.approx(6.02, abs=0.8)


def test_sfdr_of_known_spur():
    count, cycles = 1024, 101
    samples = np.arange(count)
    signal = 1000 * np.sin(2 * np.pi * cycles * samples / count) + 10 * np.sin(2 * np.pi * 303 * samples / count)
    noise = 1e-3 * np.cos(2 * np.pi * 7 * samples / count)
    sndr, sfdr = figures.spectrum_figures(signal + noise, cycles)
    assert sfdr == pytest.approx(40.0, abs=0.01)
    assert sndr == pytest.approx(40.0, abs=0.01)


def test_wrong_signal_bin_fails():
    with pytest.raises(MeasureError):
        figures.spectrum_figures(quantize(coherent_sine()), 29)


# average power
def test_average_power_of_square_wave():
    time = np.linspace(0, 10e-9, 10001)
    power = np.where((time % 2e-9) < 0.5e-9, 4e-3, 0.0)
    assert figures.average_power(time, power, 0, 10e-9) == pytest.approx(1e-3, rel=1e-3)
    assert figures.average_power(time, power, 0.1e-9, 0.4e-9) == pytest.approx(4e-3, rel=1e-3)


def test_power_window_outside_record_fails():
    time = np.linspace(0, 1e-9, 11)
    with pytest.raises(MeasureError):
        figures.average_power(time, np.ones(11), 0, 2e-9)


# codes against the ideal thresholds
def test_ideal_code_edges():
    assert figures.ideal_codes([-0.5, -0.3751, -0.3749, 0.0001, 0.39]).tolist() == [0, 0, 1, 16, 31]


def test_ramp_with_one_code_removed():
    inputs = np.linspace(-0.41, 0.41, 200)
    codes = quantize(inputs)
    assert figures.missing_codes(codes, figures.ideal_codes(inputs)) == 0
    codes[codes == 7] = 8
    assert figures.missing_codes(codes, figures.ideal_codes(inputs)) == 1


def test_inverted_converter_misses_thirty_codes():
    inputs = np.linspace(-0.41, 0.41, 200)
    assert figures.missing_codes(31 - quantize(inputs), figures.ideal_codes(inputs)) == 30


def test_code_error_takes_the_worst_in_either_order():
    ideal = np.array([10, 10, 10, 10])
    assert figures.code_error(np.array([11, 7, 10, 10]), ideal) == 3
    assert figures.code_error(np.array([7, 11, 10, 10]), ideal) == 3
    assert figures.code_error(np.array([10, 10, 12, 9]), ideal) == 2
    assert figures.code_error(np.array([10, 10, 9, 12]), ideal) == 2


# bubble correction rule
def test_corrected_code_of_single_bubble():
    word = np.zeros(31, dtype=bool)
    word[:14] = True
    word[15] = True
    assert figures.corrected_code(word) == 14
    assert figures.corrected_code(np.zeros(31, dtype=bool)) == 0
    assert figures.corrected_code(np.ones(31, dtype=bool)) == 31


def test_two_hot_positions_fail():
    word = np.zeros(31, dtype=bool)
    word[:3] = True
    word[10] = True
    word[11] = True
    with pytest.raises(MeasureError):
        figures.corrected_code(word)


# clock edges and latency
def test_rising_edges_not_falling():
    time = np.linspace(0, 20e-9, 2001)
    clock = np.where((time % 5e-9) < 2.5e-9, 1.8, 0.0)
    assert signals.rising_edges(time, clock) == pytest.approx([5e-9, 10e-9, 15e-9, 20e-9], abs=2e-11)


def test_rising_edges_at_a_tenth_of_the_swing():
    time = np.linspace(0, 20e-9, 20001)
    clock = 1.8 * np.clip((time % 5e-9) / 1e-9, 0, 1) * ((time % 5e-9) < 2.5e-9)
    assert signals.rising_edges(time, clock, share=0.1) == pytest.approx([0.1e-9, 5.1e-9, 10.1e-9, 15.1e-9], abs=2e-12)
    assert signals.rising_edges(time, clock) == pytest.approx([0.5e-9, 5.5e-9, 10.5e-9, 15.5e-9], abs=2e-12)


def test_record_codes_come_back_in_order(tmp_path):
    codes = np.array([3, 9, 27, 0, 31, 16, 15, 1])
    path = write_record(tmp_path / "record.txt", codes)
    assert signals.sampled_codes(read_table(path))[2].tolist() == codes.tolist()


# whole records through the command
def sine_record(path, gain=1.0, delay=0.0, codes_of=None, count=68, cycles=31, conversions=64, points=100, power=None):
    """A converter record of a smooth coherent sine whose codes quantize gain x input at delay after each edge.

    The grid puts each clock edge midway between two points, so the edges read back exactly."""
    frequency = cycles / conversions / PERIOD
    amplitude = 0.4 * 10 ** (-0.5 / 20)
    edges = (np.arange(count + 3) + 0.5) * PERIOD
    time = (np.arange((count + 3.4) * points) + 0.5) * PERIOD / points
    phase = (time / PERIOD - 0.5) % 1
    clock = np.where((phase < 0.5) & (time > PERIOD / 2), 1.8, 0.0)
    source = lambda instants: amplitude * np.sin(2 * np.pi * frequency * np.asarray(instants) + 0.3)
    codes = figures.ideal_codes(gain * source(edges[:count] + delay))
    if codes_of:
        codes = codes_of(codes)

    # show the code of sample n from edge n + 2 to edge n + 3
    latest = np.floor(time / PERIOD - 0.5).astype(int)
    shown = np.where((latest >= 2) & (latest - 2 < count), codes[np.clip(latest - 2, 0, count - 1)], 0)
    columns = {"time": time, "v(clk)": clock}
    for bit in range(5):
        columns[f"v(code{bit})"] = 1.8 * ((shown >> bit) & 1)
    columns["v(vinp)"] = 1.1 + source(time) / 2
    columns["v(vinn)"] = 1.1 - source(time) / 2
    columns["power"] = power(time) if power else np.full_like(time, 1e-3)
    with open(path, "w") as stream:
        stream.write(" ".join(columns) + "\n")
        np.savetxt(stream, np.column_stack(list(columns.values())), fmt="%.12e")
    return path, codes[-conversions:]


def test_sine_record(tmp_path):
    path, codes = sine_record(tmp_path / "sine.txt", power=lambda time: 2e-3 + 1e-3 * np.sin(2 * np.pi * time / PERIOD))
    result = run_post("sine", path, "--conversions", 64, "--cycles", 31, "--skip", 4)
    assert result.returncode == 0, result.stderr
    values = printed(result)
    assert values["power_mw"] == pytest.approx(2.0, rel=0.01)
    assert values["sndr_db"] == pytest.approx(figures.spectrum_figures(codes, 31)[0], abs=1e-3)
    assert values["conversions"] == 64


@pytest.mark.parametrize("gain, delay", [(0.95, -300e-12), (1.02, 200e-12)])
def test_sine_fit_recovers_gain_and_delay(tmp_path, gain, delay):
    path, codes = sine_record(tmp_path / "sine.txt", gain, delay)
    values = printed(run_post("sine", path, "--conversions", 64, "--cycles", 31, "--skip", 4))
    assert values["effective_gain_db"] == pytest.approx(20 * np.log10(gain), abs=0.05)
    assert values["effective_delay_ps"] == pytest.approx(delay * 1e12, abs=10)
    assert values["code_error_rms_lsb"] == 0 and values["code_error_worst_lsb"] == 0
    assert values["ideal_sndr_db"] == pytest.approx(figures.spectrum_figures(codes, 31)[0], abs=1e-3)
    assert values["sndr_loss_db"] == pytest.approx(0, abs=1e-3)


def test_sine_loss_to_ideal_quantizer(tmp_path):
    # a 4-bit converter loses about 6 dB to the 5-bit quantizer
    path, codes = sine_record(tmp_path / "coarse.txt", 0.95, -300e-12, codes_of=lambda codes: 2 * (codes // 2) + 1)
    values = printed(run_post("sine", path, "--conversions", 64, "--cycles", 31, "--skip", 4))
    assert 4.5 < values["sndr_loss_db"] < 7.5
    assert values["sndr_loss_db"] == pytest.approx(values["ideal_sndr_db"] - values["sndr_db"], abs=1e-3)
    assert 0.1 < values["code_error_rms_lsb"] < values["code_error_worst_lsb"] <= 1


def test_sine_code_slip_raises_residual_and_loss(tmp_path):
    def slip(codes):
        codes = codes.copy()
        codes[20] += 3 if codes[20] < 16 else -3
        return codes
    path, _ = sine_record(tmp_path / "slip.txt", 0.95, -300e-12, codes_of=slip)
    values = printed(run_post("sine", path, "--conversions", 64, "--cycles", 31, "--skip", 4))
    assert 2 <= values["code_error_worst_lsb"] <= 3
    assert values["sndr_loss_db"] > 1


def test_sine_record_without_inputs_fails(tmp_path):
    path, _ = sine_record(tmp_path / "sine.txt")
    table = np.loadtxt(path, skiprows=1)
    names = path.read_text().splitlines()[0].split()
    keep = [index for index, name in enumerate(names) if name != "v(vinp)"]
    with open(path, "w") as stream:
        stream.write(" ".join(names[index] for index in keep) + "\n")
        np.savetxt(stream, table[:, keep], fmt="%.12e")
    result = run_post("sine", path, "--conversions", 64, "--cycles", 31, "--skip", 4)
    assert result.returncode != 0 and "v(vinp)" in result.stderr


def test_garbled_sine_record_fails():
    result = run_post("sine", CASES / "garbled_record.txt", "--conversions", 64, "--cycles", 31)
    assert result.returncode != 0 and "not a number" in result.stderr


def test_ramp_and_midramp_records(tmp_path):
    inputs = np.linspace(-0.41, 0.41, 70)
    path = write_record(tmp_path / "ramp.txt", quantize(inputs), inputs)
    assert printed(run_post("ramp", path)) == {"missing_codes": 0, "code_error_lsb": 0, "conversions": 70}
    path = write_record(tmp_path / "inverted.txt", 31 - quantize(inputs), inputs)
    assert printed(run_post("ramp", path))["missing_codes"] == 30
    inputs = np.linspace(-0.0125, 0.0125, 64)
    codes = quantize(inputs)
    codes[40] = 18
    values = printed(run_post("midramp", write_record(tmp_path / "mid.txt", codes, inputs)))
    assert values["code_error_lsb"] == 2
    assert values["codes_seen"] == 3


def test_bubble_record(tmp_path):
    words, codes = [], []
    for bubble in range(2, 31):
        word = np.zeros(31, dtype=bool)
        word[:bubble - 1] = True
        word[bubble] = True
        words.append(word)
        codes.append(bubble - 1)
    path = write_record(tmp_path / "bubble.txt", np.array(codes), words=np.array(words))
    assert printed(run_post("bubble", path)) == {"bubble_failures": 0, "words_checked": len(codes)}
    codes[5] = 17
    path = write_record(tmp_path / "bad.txt", np.array(codes), words=np.array(words))
    assert printed(run_post("bubble", path))["bubble_failures"] == 1


# broken input
def test_missing_file_fails(tmp_path):
    result = run_post("ramp", tmp_path / "absent.txt")
    assert result.returncode != 0 and "no data file" in result.stderr


def test_missing_column_fails(tmp_path):
    inputs = np.linspace(-0.41, 0.41, 20)
    path = write_record(tmp_path / "ramp.txt", quantize(inputs))
    result = run_post("ramp", path)
    assert result.returncode != 0 and "v(vinp)" in result.stderr


def test_garbled_table_fails():
    result = run_post("ramp", CASES / "garbled_record.txt")
    assert result.returncode != 0 and "not a number" in result.stderr


def test_short_record_fails(tmp_path):
    inputs = coherent_sine()
    path = write_record(tmp_path / "sine.txt", quantize(inputs)[:40], inputs[:40])
    result = run_post("sine", path, "--conversions", 64, "--cycles", 31)
    assert result.returncode != 0 and "asked for" in result.stderr
