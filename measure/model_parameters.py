"""Parameters of the real-number model from its block runs"""

import math
from pathlib import Path

import numpy as np

from .dynamic_error import Inverse, monotone_cubic
from .figures import LSB, THRESHOLDS
from .table import MeasureError, column

FIRST, LAST = 2, 17             # preamplifiers that serve thresholds
OUTPUTS = 31
SEGMENTS = 38
FIT_WINDOW = 0.2                # V either side of a threshold used by the tanh fit
SLOPE_STEP = 1e-3               # V, for the gain at a crossing


def direct_output(preamplifier):
    return 2 * preamplifier - 3


def ramp_transfer(record, step=0.005, outputs=OUTPUTS):
    """DC transfer of every output from a record that ramps the input up and then down again.

    Each output lags the ramp by the same amount in both directions, so the mean of the two
    branches at each input is the static transfer to first order in the lag."""
    vin = column(record, "vin")
    turn = int(np.argmax(vin))
    if turn < 3 or turn > len(vin) - 4:
        raise MeasureError("the record does not ramp the input up and down again")
    rising, falling = slice(0, turn + 1), slice(turn, len(vin))
    if np.any(np.diff(vin[rising]) <= 0) or np.any(np.diff(vin[falling]) >= 0):
        raise MeasureError("the input of the ramp record is not monotonic in each direction")
    low = max(vin[rising][0], vin[falling][-1])
    high = vin[turn]
    grid = np.arange(low + step / 2, high - step / 2, step)
    table = {"v-sweep": grid, "span": np.full_like(grid, float(np.mean(column(record, "span"))))}
    for k in range(1, outputs + 1):
        output = column(record, f"d{k}")
        up = np.interp(grid, vin[rising], output[rising])
        down = np.interp(grid, vin[falling][::-1], output[falling][::-1])
        table[f"d{k}"] = (up + down) / 2
    return table


def transfer_thresholds(transfer, outputs=OUTPUTS):
    """(thresholds, gains) of every output's DC transfer, crossings by a monotone cubic."""
    sweep = column(transfer, "v-sweep")
    thresholds, gains = np.zeros(outputs), np.zeros(outputs)
    for k in range(1, outputs + 1):
        output = column(transfer, f"d{k}")
        inverse = Inverse(sweep, output, THRESHOLDS[k - 1])
        thresholds[k - 1] = inverse.threshold
        order = np.argsort(sweep)
        around = monotone_cubic(sweep[order], output[order], inverse.threshold + np.array([-SLOPE_STEP, SLOPE_STEP]))
        gains[k - 1] = (around[1] - around[0]) / (2 * SLOPE_STEP)
    if np.any(gains <= 0):
        raise MeasureError(f"output {int(np.argmin(gains)) + 1} falls through its threshold")
    return thresholds, gains


def threshold_figures(thresholds, span):
    """Error against the ideal thresholds of the span at the pins, and INL against the line through the end thresholds."""
    thresholds = np.asarray(thresholds, dtype=float)
    if thresholds.size != OUTPUTS or not math.isfinite(span) or span <= 0:
        raise MeasureError(f"{thresholds.size} thresholds and a span of {span}, expected {OUTPUTS} and a positive span")
    ideal = (2 * np.arange(1, OUTPUTS + 1) - 32) / SEGMENTS * span
    error = thresholds - ideal
    step = (thresholds[-1] - thresholds[0]) / (OUTPUTS - 1)
    line = thresholds[0] + np.arange(OUTPUTS) * step
    return {"threshold_error_lsb": float(np.max(np.abs(error)) / LSB),
            "threshold_rms_mv": float(1000 * np.sqrt(np.mean(error ** 2))),
            "threshold_inl_lsb": float(np.max(np.abs(thresholds - line)) / step)}


def saturation(sweep, output, threshold, gain):
    """Linear range V of gain V tanh((v - threshold) / V) that fits the output best within the fit window."""
    sweep, output = np.asarray(sweep, dtype=float), np.asarray(output, dtype=float)
    near = np.abs(sweep - threshold) <= FIT_WINDOW
    if np.count_nonzero(near) < 5:
        raise MeasureError(f"fewer than five sweep points within {FIT_WINDOW} V of the threshold at {threshold:.4g} V")
    x, y = sweep[near] - threshold, output[near]

    def misfit(width):
        return float(np.sum((gain * width * np.tanh(x / width) - y) ** 2))

    # search the width on a logarithmic grid, then refine by golden section
    widths = np.geomspace(5e-3, 2.0, 200)
    best = int(np.argmin([misfit(width) for width in widths]))
    low, high = widths[max(best - 1, 0)], widths[min(best + 1, len(widths) - 1)]
    ratio = (math.sqrt(5) - 1) / 2
    for _ in range(40):
        first, second = high - ratio * (high - low), low + ratio * (high - low)
        if misfit(first) < misfit(second):
            high = second
        else:
            low = first
    return (low + high) / 2


def at_frequency(frequency, response, target):
    """Complex response at target, interpolated in log frequency on magnitude and unwrapped phase."""
    frequency, response = np.asarray(frequency, dtype=float), np.asarray(response, dtype=complex)
    if not frequency[0] <= target <= frequency[-1]:
        raise MeasureError(f"{target:.4g} Hz lies outside the AC sweep, {frequency[0]:.4g} to {frequency[-1]:.4g} Hz")
    where = np.log(target)
    magnitude = np.exp(np.interp(where, np.log(frequency), np.log(np.abs(response))))
    phase = np.interp(where, np.log(frequency), np.unwrap(np.angle(response)))
    return magnitude * np.exp(1j * phase)


def corner_frequency(frequency, response):
    """First frequency at which the magnitude falls to 1/sqrt(2) of its lowest-frequency value."""
    magnitude = np.abs(np.asarray(response, dtype=complex))
    normal = magnitude / magnitude[0]
    below = np.nonzero(normal < 1 / math.sqrt(2))[0]
    if len(below) == 0 or below[0] == 0:
        raise MeasureError("the response never falls by 3 dB within the sweep")
    index = below[0]
    return float(np.exp(np.interp(-0.5 * math.log(2), np.log(normal[index - 1:index + 1][::-1]),
                                  np.log(frequency[index - 1:index + 1][::-1]))))


def ac_parameters(frequency, direct, tap, pin, input_frequency):
    """Pole, excess delay and tap feedthrough of one preamplifier, each response against the source.

    The chain is source, input pole, reference feedthrough (a high-pass of the pin voltage), then the
    preamplifier's pole, and what phase the poles leave unexplained at the input frequency is a delay.
    The feedthrough keeps its magnitude at the input frequency and its slope at the lowest one."""
    omega = 2 * math.pi * input_frequency
    pin_at = at_frequency(frequency, pin, input_frequency)
    input_tau = math.tan(max(-np.angle(pin_at), 0.0)) / omega

    # fit the high-pass to its low-frequency asymptote and its magnitude at the input frequency
    coupled = np.asarray(tap) / np.asarray(pin)
    asymptote = abs(coupled[0]) / (2 * math.pi * frequency[0])
    ratio = omega * asymptote / abs(at_frequency(frequency, coupled, input_frequency))
    if not ratio > 1:
        raise MeasureError(f"the tap feedthrough rises {ratio:.3g} times as fast as a high-pass can, "
                           "so it has no high-pass corner below the input frequency")
    coupling_tau = math.sqrt(ratio ** 2 - 1) / omega
    coupling = asymptote / coupling_tau

    core = np.asarray(direct) / (np.asarray(pin) - np.asarray(tap))
    tau = 1 / (2 * math.pi * corner_frequency(frequency, core))
    core_at = at_frequency(frequency, core, input_frequency)
    delay = -(float(np.angle(core_at)) + math.atan(omega * tau)) / omega
    return {"tau": tau, "delay": delay, "coupling": coupling, "coupling_tau": coupling_tau, "input_tau": input_tau,
            "ac_gain": float(abs(core[0])), "droop": float(abs(core_at) / abs(core[0]))}


def saturate(values, gain, width):
    return gain * width * np.tanh(np.asarray(values) / width)


def residuals(thresholds, preamplifiers):
    """Static error at each output of the model's mean of neighbours, so that every output crosses at its own threshold."""
    values = np.zeros(OUTPUTS)
    for p in range(FIRST, LAST):
        k = direct_output(p) + 1
        left, right = preamplifiers[p], preamplifiers[p + 1]
        values[k - 1] = (saturate(thresholds[k - 1] - left["threshold"], left["gain"], left["linear_range"])
                         + saturate(thresholds[k - 1] - right["threshold"], right["gain"], right["linear_range"])) / 2
    return values


def read_numbers(path, count):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"no data file {path}")
    try:
        values = [float(word) for word in path.read_text().split()]
    except ValueError:
        raise MeasureError(f"{path} holds a field that is not a number") from None
    if len(values) != count or not all(math.isfinite(value) for value in values):
        raise MeasureError(f"{path} holds {len(values)} values, expected {count} finite ones")
    return values


def sampling_delays(instants, clock_edge):
    """Mean delays from the clock edge at the pin to the sampling instant, of rising (odd) and falling (even) inputs."""
    instants = np.asarray(instants, dtype=float)
    return float(np.mean(instants[0::2]) - clock_edge), float(np.mean(instants[1::2]) - clock_edge)


def write_parameters(path, preamplifiers, residual, offsets, input_tau, delay_rise, delay_fall):
    """Parameter file of the model, one 'name index value' a line, times in ns."""
    lines = []
    for p in range(FIRST, LAST + 1):
        values = preamplifiers[p]
        for name, scale in (("threshold", 1), ("gain", 1), ("linear_range", 1), ("tau", 1e9), ("delay", 1e9),
                            ("coupling", 1), ("coupling_tau", 1e9)):
            lines.append(f"{name} {p} {values[name] * scale:.9g}")
    for k in range(1, OUTPUTS + 1):
        lines.append(f"residual {k} {residual[k - 1]:.9g}")
        lines.append(f"offset {k} {offsets[k - 1]:.9g}")
    lines += [f"input_tau 0 {input_tau * 1e9:.9g}", f"sample_delay_rise 0 {delay_rise * 1e9:.9g}",
              f"sample_delay_fall 0 {delay_fall * 1e9:.9g}"]
    Path(path).write_text("\n".join(lines) + "\n")
