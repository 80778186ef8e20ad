"""Dynamic threshold error of the frontend"""

import argparse
import sys

import numpy as np

from . import signals
from .figures import LSB, THRESHOLDS
from .table import MeasureError, column, read_table

OUTPUTS = 31
WINDOW = 2 * LSB           # thresholds judged around the input
CLOCK_LEVEL = 0.1          # fraction of the clock swing taken as just before the edge
DELAY_STEP = 1e-12


def monotone_cubic(knots, values, points):
    """Fritsch-Carlson monotone cubic interpolation, clamped to the end values outside the knots."""
    knots, values = np.asarray(knots, dtype=float), np.asarray(values, dtype=float)
    widths = np.diff(knots)
    secants = np.diff(values) / widths
    slopes = np.empty_like(values)
    slopes[0], slopes[-1] = secants[0], secants[-1]
    if len(knots) > 2:
        left, right = secants[:-1], secants[1:]
        first = 2 * widths[1:] + widths[:-1]
        second = widths[1:] + 2 * widths[:-1]
        same = left * right > 0
        with np.errstate(divide="ignore", invalid="ignore"):
            harmonic = (first + second) / (first / left + second / right)
        slopes[1:-1] = np.where(same, harmonic, 0.0)
    points = np.clip(np.asarray(points, dtype=float), knots[0], knots[-1])
    index = np.clip(np.searchsorted(knots, points) - 1, 0, len(knots) - 2)
    width = widths[index]
    t = (points - knots[index]) / width
    return ((2 * t ** 3 - 3 * t ** 2 + 1) * values[index] + (t ** 3 - 2 * t ** 2 + t) * width * slopes[index]
            + (-2 * t ** 3 + 3 * t ** 2) * values[index + 1] + (t ** 3 - t ** 2) * width * slopes[index + 1])


class Inverse:
    """Input for a comparator input, along the monotonic branch of one output's DC transfer around its crossing."""

    def __init__(self, inputs, outputs, expected):
        order = np.argsort(inputs)
        inputs, outputs = np.asarray(inputs)[order], np.asarray(outputs)[order]
        signs = np.sign(outputs)
        crossings = np.nonzero(signs[:-1] * signs[1:] <= 0)[0]
        crossings = crossings[signs[crossings] != signs[crossings + 1]]
        if len(crossings) == 0:
            raise MeasureError(f"the DC transfer never crosses zero (threshold near {expected:.4g} V)")
        first = crossings[np.argmin(np.abs(inputs[crossings] - expected))]
        steps = np.diff(outputs)
        direction = np.sign(steps[first])
        if direction == 0:
            raise MeasureError(f"the DC transfer is flat at its crossing near {expected:.4g} V")
        low = first
        while low > 0 and np.sign(steps[low - 1]) == direction:
            low -= 1
        high = first + 1
        while high < len(outputs) - 1 and np.sign(steps[high]) == direction:
            high += 1
        branch_inputs, branch_outputs = inputs[low:high + 1], outputs[low:high + 1]
        if direction < 0:
            branch_inputs, branch_outputs = branch_inputs[::-1], branch_outputs[::-1]
        self.inputs, self.outputs = branch_inputs, branch_outputs
        if len(branch_inputs) < 3:
            raise MeasureError(f"the DC transfer near {expected:.4g} V has fewer than three monotonic points")
        self.threshold = float(monotone_cubic(branch_outputs, branch_inputs, 0.0))
        if self.threshold - WINDOW < branch_inputs.min() or self.threshold + WINDOW > branch_inputs.max():
            raise MeasureError(f"the DC transfer is monotonic over {branch_inputs.min():.4g} to "
                               f"{branch_inputs.max():.4g} V only, less than 2 LSB around {self.threshold:.4g} V")

    def __call__(self, values):
        """Inputs for the given comparator inputs, clamped to the ends of the branch."""
        return monotone_cubic(self.outputs, self.inputs, values)


def worst(errors):
    """Largest magnitude of the errors."""
    errors = np.asarray(errors, dtype=float)
    if errors.size == 0:
        raise MeasureError("no (edge, threshold) pair to judge")
    return float(np.max(np.abs(errors)))


def pair_errors(time, inputs, instants, mapped, thresholds, delay, fit_gain=False):
    """Errors in LSB of the pairs whose delayed input lies within 2 LSB of their threshold.

    With fit_gain, the delayed input is first scaled by the common gain of least squares."""
    delayed = np.interp(instants - delay, time, inputs)
    near = np.abs(delayed[:, None] - thresholds[None, :]) <= WINDOW
    reference = np.broadcast_to(delayed[:, None], mapped.shape)[near]
    mapped = mapped[near]
    gain = 1.0
    if fit_gain and reference.size:
        gain = float(np.dot(mapped, reference) / np.dot(reference, reference))
    return (mapped - gain * reference) / LSB, gain


def dynamic_error(transfer, record, skip=0, outputs=OUTPUTS):
    """Errors of a transient record against the DC transfer, at the common delay and with a common gain."""
    sweep = column(transfer, "vin")
    inverses = [Inverse(sweep, column(transfer, f"d{k}"), THRESHOLDS[k - 1]) for k in range(1, outputs + 1)]
    thresholds = np.array([inverse.threshold for inverse in inverses])

    # sample every comparator input just before its clock edge
    time, inputs = column(record, "time"), column(record, "vin")
    instants = signals.rising_edges(time, column(record, "clock"), share=CLOCK_LEVEL)
    if len(instants) < 2:
        raise MeasureError(f"{len(instants)} comparator clock edges, too few to find the period")
    period = float(np.median(np.diff(instants)))
    longest = period / 2
    instants = instants[skip:]
    instants = instants[instants - longest >= time[0]]
    if len(instants) == 0:
        raise MeasureError(f"no comparator clock edge is left after skipping {skip}")
    mapped = np.column_stack([inverses[k - 1](np.interp(instants, time, column(record, f"d{k}")))
                              for k in range(1, outputs + 1)])

    # find the common delay of least rms error
    best = search(time, inputs, instants, mapped, thresholds, longest, False)
    scaled = search(time, inputs, instants, mapped, thresholds, longest, True)
    return {"rms": best[0], "worst": worst(best[2]), "delay": best[1], "pairs": best[2].size,
            "gain": scaled[3], "scaled_rms": scaled[0], "scaled_worst": worst(scaled[2]), "scaled_delay": scaled[1]}


def search(time, inputs, instants, mapped, thresholds, longest, fit_gain):
    """(rms, delay, errors, gain) at the common delay of least rms error."""
    best = None
    for delay in np.arange(0.0, longest + DELAY_STEP / 2, DELAY_STEP):
        errors, gain = pair_errors(time, inputs, instants, mapped, thresholds, delay, fit_gain)
        if errors.size == 0:
            continue
        rms = float(np.sqrt(np.mean(errors ** 2)))
        if best is None or rms < best[0]:
            best = (rms, delay, errors, gain)
    if best is None:
        raise MeasureError("the input never comes within 2 LSB of a threshold")
    return best


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.dynamic_error",
                                     description="dynamic threshold error of the frontend")
    parser.add_argument("transfer", help="DC transfer of every output, wrdata table with vin and d1 to d31")
    parser.add_argument("record", help="transient record, wrdata table with vin, clock and d1 to d31")
    parser.add_argument("--skip", type=int, default=0, help="comparator clock edges left out at the start")
    options = parser.parse_args(arguments)
    try:
        print(f"dynamic_error: reading {options.transfer}", file=sys.stderr)
        transfer = read_table(options.transfer, "v-sweep")
        print(f"dynamic_error: reading {options.record}", file=sys.stderr)
        record = read_table(options.record, "time")
        results = dynamic_error(transfer, record, options.skip)
    except MeasureError as error:
        print(f"dynamic_error: {error}", file=sys.stderr)
        return 1
    print(f"dynamic_error_rms_lsb = {results['rms']:.6g}")
    print(f"dynamic_error_worst_lsb = {results['worst']:.6g}")
    print(f"common_delay_ps = {results['delay'] * 1e12:.6g}")
    print(f"pairs_judged = {results['pairs']}")
    # the same error with a common gain also taken out, which a sine's SNDR does not see
    print(f"common_gain = {results['gain']:.6g}")
    print(f"gain_removed_rms_lsb = {results['scaled_rms']:.6g}")
    print(f"gain_removed_worst_lsb = {results['scaled_worst']:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
