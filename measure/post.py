"""Figures of a bench record, printed as name = value"""

import argparse
import sys

import numpy as np

from . import figures, offsets, signals
from .table import MeasureError, column, print_figures, read_table


def sine(table, options):
    if not options.conversions or not options.cycles:
        raise MeasureError("sine needs --conversions and --cycles")
    edges, indices, codes = signals.sampled_codes(table, options.skip)
    if len(codes) < options.conversions:
        raise MeasureError(f"{len(codes)} samples in the record, {options.conversions} asked for")
    chosen = indices[-options.conversions:]
    sndr, sfdr = figures.spectrum_figures(codes[-options.conversions:], options.cycles)

    # quantize the same sampled input ideally
    ideal = figures.ideal_codes(signals.sampled_inputs(table, edges, chosen))
    ideal_sndr = figures.spectrum_figures(ideal, options.cycles)[0]

    time = column(table, "time")
    power = figures.average_power(time, column(table, "power"), edges[chosen[0]], edges[chosen[-1] + 1])
    return {"sndr_db": sndr, "sfdr_db": sfdr, "ideal_sndr_db": ideal_sndr, "sndr_loss_db": ideal_sndr - sndr,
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


def offset(values, options):
    return offsets.offset_figures(values)


KINDS = {"sine": sine, "ramp": ramp, "midramp": midramp, "bubble": bubble, "offset": offset}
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
