"""Figures of a bench record, printed as name = value"""

import argparse
import sys

import numpy as np

from . import figures, offsets, signals
from .table import MeasureError, column, print_figures, read_table

# An input this close to its threshold leaves the word at the bank's inputs undefined.
ONEHOT_LEAST_INPUT = 0.01


def sine(table, options):
    if not options.conversions or not options.cycles:
        raise MeasureError("sine needs --conversions and --cycles")
    edges, indices, codes = signals.sampled_codes(table, options.skip)
    if len(codes) < options.conversions:
        raise MeasureError(f"{len(codes)} samples in the record, {options.conversions} asked for")
    chosen = indices[-options.conversions:]
    codes = codes[-options.conversions:]
    sndr, sfdr = figures.spectrum_figures(codes, options.cycles)

    # fit one gain and delay of an ideal quantizer of the input at the pins
    signal = signals.input_signal(table)
    frequency = options.cycles / options.conversions / signals.period(edges)
    gain, delay, rms, worst = figures.common_gain_delay(codes, signal, edges[chosen], frequency)
    ideal = figures.ideal_codes(gain * signal(edges[chosen] + delay))
    ideal_sndr = figures.spectrum_figures(ideal, options.cycles)[0]

    time = column(table, "time")
    power = figures.average_power(time, column(table, "power"), edges[chosen[0]], edges[chosen[-1] + 1])
    return {"sndr_db": sndr, "sfdr_db": sfdr, "ideal_sndr_db": ideal_sndr, "sndr_loss_db": ideal_sndr - sndr,
            "effective_gain_db": 20 * np.log10(gain), "effective_delay_ps": delay * 1e12,
            "code_error_rms_lsb": rms, "code_error_worst_lsb": worst,
            "power_mw": power * 1e3, "conversions": options.conversions}


def ramp(table, options):
    edges, indices, codes = signals.sampled_codes(table, options.skip)
    ideal = figures.ideal_codes(signals.sampled_inputs(table, edges, indices))
    return {"missing_codes": figures.missing_codes(codes, ideal), "code_error_lsb": figures.code_error(codes, ideal),
            "conversions": len(codes)}


def midramp(table, options):
    edges, indices, codes = signals.sampled_codes(table, options.skip)
    ideal = figures.ideal_codes(signals.sampled_inputs(table, edges, indices))
    return {"code_error_lsb": figures.code_error(codes, ideal), "codes_seen": len(np.unique(codes)), "conversions": len(codes)}


def bubble(table, options):
    edges, indices, codes = signals.sampled_codes(table, options.skip)
    words = signals.sampled_words(table, edges, indices)
    expected = np.array([figures.corrected_code(word) for word in words])
    return {"bubble_failures": int(np.sum(codes != expected)), "words_checked": len(codes)}


def onehot(table, options):
    """One-hot words of the comparator bank against the corrected code of the word at its inputs."""
    time, clock = column(table, "time"), column(table, "v(clk)")
    edges = signals.rising_edges(time, clock)
    step = signals.period(edges)
    level = signals.middle(clock)
    count = len(edges) - 1
    if count - options.skip < 1:
        raise MeasureError(f"{len(edges)} clock edges leave no word after skipping {options.skip}")
    indices = np.arange(options.skip, count)

    # take each word from the inputs just before its sampling edge
    before = edges[indices] - signals.CODE_LEAD * step
    inputs = np.column_stack([signals.sample(time, column(table, f"input{k}"), before) for k in range(1, 32)])
    if np.any(np.abs(inputs) < ONEHOT_LEAST_INPUT):
        raise MeasureError(f"an input lies within {ONEHOT_LEAST_INPUT * 1e3:g} mV of its threshold at its sampling edge")
    expected = np.zeros(inputs.shape, dtype=bool)
    for row, word in enumerate(inputs > 0):
        code = figures.corrected_code(word)
        if code:
            expected[row, code - 1] = True

    # read the one-hot lines just before the next edge, where the encoder takes them
    after = edges[indices + 1] - signals.CODE_LEAD * step
    lines = np.column_stack([signals.sample(time, column(table, f"v(onehot{k})"), after) > level for k in range(1, 32)])
    return {"onehot_failures": int(np.sum(np.any(lines != expected, axis=1))), "words_checked": len(indices)}


def offset(values, options):
    return offsets.offset_figures(values)


KINDS = {"sine": sine, "ramp": ramp, "midramp": midramp, "bubble": bubble, "onehot": onehot, "offset": offset}
READERS = {"offset": offsets.read_offsets}


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.post", description="figures of a bench record")
    parser.add_argument("kind", choices=sorted(KINDS))
    parser.add_argument("data")
    parser.add_argument("--conversions", type=int, default=0)
    parser.add_argument("--cycles", type=int, default=0)
    parser.add_argument("--skip", type=int, default=0)
    options = parser.parse_args(arguments)
    try:
        print(f"measure: reading {options.data}", file=sys.stderr)
        results = KINDS[options.kind](READERS.get(options.kind, read_table)(options.data), options)
    except MeasureError as error:
        print(f"measure: {options.kind}: {error}", file=sys.stderr)
        return 1
    print_figures(results)
    return 0


if __name__ == "__main__":
    sys.exit(main())
