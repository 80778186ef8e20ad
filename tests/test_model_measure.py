import math

import numpy as np
import pytest

from measure import figures, linearity, model_bench, model_parameters
from measure.figures import LSB, THRESHOLDS
from measure.table import MeasureError, read_indexed

from test_measure import CASES

PERIOD = 5e-9


def ramp_codes(counts):
    """Codes of a slow ramp that spends counts[c] conversions in code c."""
    return np.repeat(np.arange(len(counts)), counts)


# code density
def test_wide_and_missing_code():
    counts = np.full(32, 256)
    counts[0] = counts[31] = 700
    counts[10] = 384
    counts[20] = 0
    dnl, inl = linearity.linearity(ramp_codes(counts))
    average = (28 * 256 + 384) / 30
    assert dnl[10 - 1] == pytest.approx(384 / average - 1)
    assert dnl[20 - 1] == pytest.approx(-1.0)
    assert dnl[5 - 1] == pytest.approx(256 / average - 1)

    # transition k lies after the conversions of codes 1 to k - 1
    transitions = np.concatenate([[0], np.cumsum(counts[1:31])])
    assert inl == pytest.approx(transitions / average - np.arange(31))
    assert inl[0] == 0 and inl[30] == pytest.approx(0)
    assert np.max(np.abs(inl)) == pytest.approx(np.max(np.abs(transitions / average - np.arange(31))))


def test_uniform_ramp_is_linear():
    counts = np.full(32, 256)
    dnl, inl = linearity.linearity(ramp_codes(counts))
    assert np.max(np.abs(dnl)) < 1e-12 and np.max(np.abs(inl)) < 1e-12


def test_doubled_code_reads_one_lsb():
    counts = np.full(32, 100)
    counts[16] = 200
    dnl, _ = linearity.linearity(ramp_codes(counts))
    assert dnl[15] == pytest.approx(200 / (3100 / 30) - 1)
    assert dnl[15] > 0.9


def test_worst_keeps_sign_in_either_order():
    assert linearity.worst([0.2, -0.5]) == -0.5
    assert linearity.worst([-0.5, 0.2]) == -0.5
    assert linearity.worst([0.3, -0.1]) == 0.3
    assert linearity.worst([-0.1, 0.3]) == 0.3


def test_ramp_short_of_an_end_fails():
    counts = np.full(32, 256)
    counts[31] = 0
    with pytest.raises(MeasureError):
        linearity.linearity(ramp_codes(counts))


def test_code_out_of_range_fails():
    with pytest.raises(MeasureError):
        linearity.histogram([0, 5, 32])
    with pytest.raises(MeasureError):
        linearity.histogram([])


def test_garbled_code_file_fails():
    with pytest.raises(MeasureError):
        model_bench.read_codes(CASES / "garbled_codes.txt")


def test_missing_code_file_fails(tmp_path):
    with pytest.raises(MeasureError):
        model_bench.read_codes(tmp_path / "none.txt")


def test_skipped_conversion_fails(tmp_path):
    path = tmp_path / "codes.txt"
    path.write_text("0 3\n1 4\n3 5\n")
    with pytest.raises(MeasureError):
        model_bench.read_codes(path)


# spectrum of the model record
def test_larger_spur_sets_sfdr_in_either_order():
    count, cycles = 4096, 1983
    samples = np.arange(count)
    signal = 1000 * np.sin(2 * np.pi * cycles * samples / count)
    for first, second in ((30.0, 10.0), (10.0, 30.0)):
        record = signal + first * np.sin(2 * np.pi * 301 * samples / count) + second * np.sin(2 * np.pi * 907 * samples / count)
        sndr, sfdr = figures.spectrum_figures(record, cycles)
        assert sfdr == pytest.approx(20 * np.log10(1000 / 30), abs=0.01)
        assert sndr == pytest.approx(10 * np.log10(1000 ** 2 / (30 ** 2 + 10 ** 2)), abs=0.01)


# code error and the common gain and delay
def test_code_errors_outside_the_code():
    codes = np.array([16, 16, 16, 0, 31])
    inputs = np.array([0.01, 0.025 + 1.5 * LSB, -2 * LSB, -0.5, 0.5])
    assert figures.code_errors(codes, inputs) == pytest.approx([0, 1.5, 2, 0, 0])


def test_code_errors_of_wrong_lengths_fail():
    with pytest.raises(MeasureError):
        figures.code_errors([1, 2], [0.0])


def nyquist_source(instants):
    return 0.3776 * np.sin(2 * np.pi * 96.875e6 * np.asarray(instants))


NYQUIST = 96.875e6


@pytest.mark.parametrize("gain, delay", [(0.93, -380e-12), (1.04, 150e-12), (0.96, -1.9e-9)])
def test_common_gain_and_delay_recovered(gain, delay):
    frequency = 123 / 256 * 200e6
    source = model_bench.sine_source(0.3776, frequency)
    edges = 2.55e-9 + PERIOD * np.arange(4, 260)
    codes = figures.ideal_codes(gain * source(edges + delay))
    found_gain, found_delay, rms, worst = figures.common_gain_delay(codes, source, edges, frequency)
    assert rms == 0 and worst == 0
    assert found_gain == pytest.approx(gain, abs=0.003)
    assert found_delay == pytest.approx(delay, abs=8e-12)


def test_common_delay_keeps_its_sign():
    edges = 2.55e-9 + PERIOD * np.arange(4, 68)
    early = figures.ideal_codes(0.95 * nyquist_source(edges - 300e-12))
    late = figures.ideal_codes(0.95 * nyquist_source(edges + 300e-12))
    assert figures.common_gain_delay(early, nyquist_source, edges, NYQUIST)[1] == pytest.approx(-300e-12, abs=10e-12)
    assert figures.common_gain_delay(late, nyquist_source, edges, NYQUIST)[1] == pytest.approx(300e-12, abs=10e-12)


def test_common_fit_reads_a_code_slip():
    edges = 2.55e-9 + PERIOD * np.arange(4, 68)
    codes = figures.ideal_codes(nyquist_source(edges - 300e-12))
    codes[10] += 2
    gain, delay, rms, worst = figures.common_gain_delay(codes, nyquist_source, edges, NYQUIST)
    assert 0.5 < worst <= 2 and 0.05 < rms < worst / 4


@pytest.mark.parametrize("codes, edges", [(np.arange(5), np.arange(5) * PERIOD),
                                          (np.full(64, 16), np.arange(60) * PERIOD),
                                          (np.full(64, 40), np.arange(64) * PERIOD)])
def test_common_fit_of_a_short_or_garbled_record_fails(codes, edges):
    with pytest.raises(MeasureError):
        figures.common_gain_delay(codes, nyquist_source, edges, NYQUIST)


def test_common_fit_outside_the_gain_search_fails():
    edges = 2.55e-9 + PERIOD * np.arange(4, 68)
    codes = figures.ideal_codes(nyquist_source(edges))
    with pytest.raises(MeasureError, match="end of the search"):
        figures.common_gain_delay(codes, lambda instants: 3 * nyquist_source(instants), edges, NYQUIST)


# parameters from the block runs
def tanh_transfer(shift=0.0, width=0.24, gain=4.2):
    sweep = np.arange(-0.44, 0.44 + 1e-9, 0.02)
    table = {"v-sweep": sweep}
    for k in range(1, 32):
        table[f"d{k}"] = gain * width * np.tanh((sweep - THRESHOLDS[k - 1] - shift * (k == 9)) / width)
    return table


def test_thresholds_and_gain_of_tanh_transfers():
    thresholds, gains = model_parameters.transfer_thresholds(tanh_transfer(shift=0.005))
    expected = THRESHOLDS + 0.005 * (np.arange(1, 32) == 9)
    assert thresholds == pytest.approx(expected, abs=5e-5)
    assert gains == pytest.approx(4.2, rel=5e-3)


def test_threshold_figures_of_one_moved_threshold():
    span = 0.475
    ideal = (2 * np.arange(1, 32) - 32) / 38 * span
    moved = ideal.copy()
    moved[15] += 0.25 * LSB
    result = model_parameters.threshold_figures(moved, span)
    assert result["threshold_error_lsb"] == pytest.approx(0.25)
    assert result["threshold_rms_mv"] == pytest.approx(1000 * 0.25 * LSB / math.sqrt(31))
    assert result["threshold_inl_lsb"] == pytest.approx(0.25 * LSB / (ideal[1] - ideal[0]))
    doubled = model_parameters.threshold_figures(ideal + 2 * (moved - ideal), span)
    assert doubled["threshold_error_lsb"] == pytest.approx(0.5)


def test_linear_range_of_tanh():
    table = tanh_transfer(width=0.15)
    assert model_parameters.saturation(table["v-sweep"], table["d16"], THRESHOLDS[15], 4.2) == pytest.approx(0.15, rel=1e-3)


def test_ac_parameters_of_known_chain():
    frequency = np.geomspace(1e6, 1e10, 81)
    omega = 2j * np.pi * frequency
    pin = 1 / (1 + omega * 80e-12)
    tap = pin * 0.015 * omega * 7e-9 / (1 + omega * 7e-9)
    direct = 4.2 * (pin - tap) / (1 + omega * 600e-12) * np.exp(-omega * 50e-12)
    result = model_parameters.ac_parameters(frequency, direct, tap, pin, 96.875e6)
    assert result["input_tau"] == pytest.approx(80e-12, rel=1e-3)
    assert result["tau"] == pytest.approx(600e-12, rel=0.01)
    assert result["delay"] == pytest.approx(50e-12, abs=3e-12)
    assert result["coupling"] == pytest.approx(0.015, rel=0.01)
    assert result["coupling_tau"] == pytest.approx(7e-9, rel=0.01)


def test_lagging_tap_fails():
    frequency = np.geomspace(1e6, 1e10, 81)
    pin = np.ones_like(frequency, dtype=complex)
    with pytest.raises(MeasureError):
        model_parameters.ac_parameters(frequency, 4 * pin, 0.01 * pin, pin, 96.875e6)


def test_sampling_delays_by_direction():
    instants = np.where(np.arange(31) % 2 == 0, 0.87e-9, 0.90e-9)
    rise, fall = model_parameters.sampling_delays(instants, 0.55e-9)
    assert rise == pytest.approx(0.32e-9) and fall == pytest.approx(0.35e-9)


def test_garbled_index_file_fails(tmp_path):
    path = tmp_path / "values.txt"
    path.write_text("".join(f"{k} {k * 1e-10}\n" for k in range(1, 31)) + "31 nan\n")
    with pytest.raises(MeasureError):
        read_indexed(path, 31)
    path.write_text("".join(f"{k} 1.0\n" for k in range(1, 31)))
    with pytest.raises(MeasureError):
        read_indexed(path, 31)


def ramp_record(lag=0.002):
    """Outputs of tanh transfers that lag a ramp up and down again by the same input."""
    time = np.linspace(0, 0.8e-6, 401)
    vin = np.interp(time, [0, 0.4e-6, 0.8e-6], [-0.44, 0.44, -0.44])
    direction = np.where(time <= 0.4e-6, 1.0, -1.0)
    record = {"time": time, "vin": vin, "span": np.full_like(time, 0.475)}
    for k in range(1, 32):
        record[f"d{k}"] = 1.0 * np.tanh((vin - direction * lag - THRESHOLDS[k - 1]) / 0.24)
    return record


def test_ramp_in_both_directions_cancels_the_lag():
    thresholds, gains = model_parameters.transfer_thresholds(model_parameters.ramp_transfer(ramp_record()))
    assert thresholds == pytest.approx(THRESHOLDS, abs=2e-5)
    assert gains == pytest.approx(1 / 0.24, rel=5e-3)


def test_ramp_in_one_direction_fails():
    record = ramp_record()
    for name in record:
        record[name] = record[name][:200]
    with pytest.raises(MeasureError):
        model_parameters.ramp_transfer(record)


def test_coherent_cycles_are_odd_and_near():
    assert model_bench.coherent_cycles(96.9e6, 200e6, 4096) == 1985
    assert model_bench.coherent_cycles(10e6, 200e6, 1024) == 51
    assert model_bench.coherent_cycles(150e6, 200e6, 1024) == 511


# transistor deck of the agreement testbench
def test_expanded_deck_keeps_own_includes_and_drops_cells(tmp_path):
    (tmp_path / "harness.spice").write_text("rload out 0 1k\n")
    (tmp_path / "comparator.spice").write_text(".subckt comparator a b\n.ends\n")
    deck = tmp_path / "deck.sp"
    deck.write_text("title\n.lib /kit/models.spice tt\n.include harness.spice\n.include comparator.spice\nvin out 0 1\n.end\n")
    assert model_bench.expanded(deck).splitlines() == ["title", "rload out 0 1k", "vin out 0 1", ".end"]


def test_expanded_deck_that_includes_itself_fails(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("title\n.include deck.sp\n")
    with pytest.raises(MeasureError):
        model_bench.expanded(deck)


def test_kit_cells_adds_only_missing_standard_cells():
    deck = "x1 a 0 0 vdd vdd y sky130_fd_sc_hd__buf_1\nx2 a b comparator\n"
    cells = model_bench.kit_cells(deck, ".subckt comparator a b\n.ends\n")
    assert cells.startswith(".subckt sky130_fd_sc_hd__buf_1 ") and cells.count(".subckt") == 1
    assert model_bench.kit_cells(deck, cells) == ""


def test_deck_parameters_set_once():
    deck = "title\n.param lowpower=0 fclk_mhz=200\n.param conversions=64 cycles=31 skip=4\n.param fin={cycles/conversions}\n"
    lines = model_bench.with_parameters(deck, {"conversions": 256, "cycles": 123}).splitlines()
    assert lines[2] == ".param conversions=256 cycles=123 skip=4"
    assert lines[3] == ".param fin={cycles/conversions}"


@pytest.mark.parametrize("name", ["amplitude", "skip2"])
def test_deck_parameter_missing_fails(name):
    with pytest.raises(MeasureError):
        model_bench.with_parameters("title\n.param skip=4\n.param skip=5\n", {name: 1})


@pytest.mark.parametrize("conversions, cycles", [("64", "32"), ("64", "33"), ("16", "5"), ("256", "x")])
def test_agreement_record_not_coherent_fails(monkeypatch, conversions, cycles):
    monkeypatch.setenv("SIGNOFF_CONVERSIONS", conversions)
    monkeypatch.setenv("SIGNOFF_CYCLES", cycles)
    with pytest.raises(MeasureError):
        model_bench.record_length()


def test_agreement_record_from_environment(monkeypatch):
    monkeypatch.delenv("SIGNOFF_CONVERSIONS", raising=False)
    monkeypatch.setenv("SIGNOFF_CYCLES", "23.0")
    assert model_bench.record_length() == (64, 23)


def test_instant_limit_is_a_quarter_phase_step():
    assert model_bench.instant_limit(64, 31 / 64 * 200e6) * 1e12 == pytest.approx(40.3, abs=0.1)
    assert model_bench.instant_limit(256, 123 / 256 * 200e6) * 1e12 == pytest.approx(10.16, abs=0.01)
