"""Converter figures"""

import numpy as np

from .table import MeasureError

LSB = 0.025
THRESHOLDS = -0.4 + LSB * np.arange(1, 32)
CODES = 32


def one_sided_power(codes):
    """One-sided power spectrum of a record with its mean removed, bins 0 to N/2, and the record's length."""
    codes = np.asarray(codes, dtype=float)
    count = len(codes)
    if count < 8:
        raise MeasureError(f"{count} samples, too few for a spectrum")
    power = np.abs(np.fft.rfft(codes - codes.mean())) ** 2
    power[1:(count + 1) // 2] *= 2
    return power, count


def spectrum_figures(codes, cycles):
    """(SNDR, SFDR) in dB of a coherent record, with the signal in bin cycles."""
    power, _ = one_sided_power(codes)
    power[0] = 0
    strongest = int(np.argmax(power))
    if strongest != cycles:
        raise MeasureError(f"the strongest tone is in bin {strongest}, not in bin {cycles}")
    signal = power[cycles]
    others = np.delete(power[1:], cycles - 1)
    if others.sum() <= 0:
        raise MeasureError("the record has no noise or distortion at all, so SNDR is undefined")
    return 10 * np.log10(signal / others.sum()), 10 * np.log10(signal / others.max())


def spectrum_dbfs(codes, full_scale=CODES / 2):
    """One-sided power spectrum of a code record in dB against a full-scale sine, bins 1 to N/2."""
    power, count = one_sided_power(codes)
    reference = (full_scale ** 2 / 2) * count ** 2
    return 10 * np.log10(np.maximum(power[1:], 1e-30) / reference)


def average_power(time, power, start, stop):
    """Time average of power between start and stop, trapezoidal."""
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"the window {start:.4g} s to {stop:.4g} s is not inside the record")
    inside = (time > start) & (time < stop)
    times = np.concatenate([[start], time[inside], [stop]])
    values = np.interp(times, time, power)
    return float(np.sum((values[1:] + values[:-1]) / 2 * np.diff(times)) / (stop - start))


def ideal_codes(inputs):
    """Number of ideal thresholds below each differential input."""
    return np.searchsorted(THRESHOLDS, np.asarray(inputs, dtype=float), side="left")


def code_error(codes, ideal):
    codes, ideal = np.asarray(codes), np.asarray(ideal)
    if codes.shape != ideal.shape or codes.size == 0:
        raise MeasureError("codes and ideal codes differ in length or are empty")
    return int(np.max(np.abs(codes - ideal)))


def missing_codes(codes, ideal, tolerance=1):
    """Codes of 0..31 never produced within tolerance of that sample's ideal code."""
    codes, ideal = np.asarray(codes), np.asarray(ideal)
    if codes.shape != ideal.shape or codes.size == 0:
        raise MeasureError("codes and ideal codes differ in length or are empty")
    produced = set(codes[np.abs(codes - ideal) <= tolerance].tolist())
    return CODES - len(produced & set(range(CODES)))


def corrected_code(word):
    """Position k with t[k-1] and t[k] set and t[k+1] clear (t0 = 1, t32 = 0), 0 for none."""
    bits = np.concatenate([[True], np.asarray(word, dtype=bool), [False]])
    hot = np.nonzero(bits[:-2] & bits[1:-1] & ~bits[2:])[0] + 1
    if len(hot) > 1:
        raise MeasureError(f"the word {''.join('1' if bit else '0' for bit in word)} has more than one hot position: {hot.tolist()}")
    return int(hot[0]) if len(hot) else 0


def outside(codes, inputs):
    """How far each input lies outside the ideal input range of its code, in LSB (0 inside).

    inputs may hold one row of inputs for each trial, each row as long as codes."""
    codes, inputs = np.asarray(codes), np.asarray(inputs, dtype=float)
    if codes.ndim != 1 or inputs.shape[-1:] != codes.shape or codes.size == 0:
        raise MeasureError("codes and inputs differ in length or are empty")
    if not np.issubdtype(codes.dtype, np.integer) or np.any(codes < 0) or np.any(codes >= CODES):
        raise MeasureError(f"a code is not a whole number from 0 to {CODES - 1}")
    if not np.all(np.isfinite(inputs)):
        raise MeasureError("an input is not a finite number")
    bounds = np.concatenate([[-np.inf], THRESHOLDS, [np.inf]])
    below = np.maximum(bounds[codes] - inputs, 0)
    above = np.maximum(inputs - bounds[codes + 1], 0)
    return (below + above) / LSB


def code_errors(codes, inputs):
    """How far each input lies outside the ideal input range of its code, in LSB (0 inside)."""
    if np.shape(codes) != np.shape(inputs):
        raise MeasureError("codes and inputs differ in length or are empty")
    return outside(codes, inputs)


# common gain and delay search
GAINS = (0.5, 1.25)
GAIN_STEP = 0.005
PHASE_STEPS = 2048              # coarse delay steps in one input period
REFINE = 20                     # fine grid points in each coarse step
TIE = 1e-9                      # LSB


def error_table(codes, signal, edges, gains, delays):
    """Rms code error of gain x signal(edges + delay), one row a gain and one column a delay."""
    inputs = signal(np.asarray(edges)[None, :] + np.asarray(delays)[:, None])
    return np.array([np.sqrt(np.mean(outside(codes, gain * inputs) ** 2, axis=1)) for gain in gains])


def common_gain_delay(codes, signal, edges, frequency, earliest=-0.75, gains=GAINS):
    """(gain, delay, rms, worst) of the one gain and delay after the clock edges at which an ideal
    quantizer of gain x signal best explains the codes, errors in LSB.

    The delay is searched over one period of the input from earliest periods on, and the gain
    within gains. Where several points tie, as on a record that an ideal quantizer made, the
    middle of the tied points is taken."""
    codes, edges = np.asarray(codes), np.asarray(edges, dtype=float)
    if codes.size < 8 or edges.shape != codes.shape:
        raise MeasureError(f"{codes.size} codes and {edges.size} edges, too few or unequal for a fit")
    if not (frequency > 0 and np.isfinite(frequency)):
        raise MeasureError(f"the input frequency {frequency} is not a positive number")

    # search one input period on a coarse grid
    delay_step = 1 / (frequency * PHASE_STEPS)
    delays = (earliest / frequency) + delay_step * np.arange(PHASE_STEPS)
    gain_grid = np.arange(gains[0], gains[1] + GAIN_STEP / 2, GAIN_STEP)
    table = error_table(codes, signal, edges, gain_grid, delays)
    row, column = np.unravel_index(np.argmin(table), table.shape)
    if row in (0, len(gain_grid) - 1):
        raise MeasureError(f"the best gain lies at the end of the search, {gain_grid[row]:.3f}")
    gain, delay = gain_grid[row], delays[column]

    # refine around the best point, widening the window while the tied points reach its edge
    span = 2
    for _ in range(6):
        fine_gains = gain + GAIN_STEP * span / (2 * REFINE) * np.arange(-2 * REFINE, 2 * REFINE + 1)
        fine_delays = delay + delay_step * span / (2 * REFINE) * np.arange(-2 * REFINE, 2 * REFINE + 1)
        table = error_table(codes, signal, edges, fine_gains, fine_delays)
        rows, columns = np.nonzero(table <= table.min() + TIE)
        gain, delay = fine_gains[rows].mean(), fine_delays[columns].mean()
        edge = len(fine_gains) - 1
        if rows.min() > 0 and rows.max() < edge and columns.min() > 0 and columns.max() < edge:
            break
        span *= 2
    else:
        raise MeasureError("the best gain and delay are not enclosed after widening the search six times")

    # fall back to the nearest tied point where the middle of the ties does not tie
    errors = outside(codes, gain * signal(edges + delay))
    if np.sqrt(np.mean(errors ** 2)) > table.min() + TIE:
        nearest = np.argmin(((fine_gains[rows] - gain) / GAIN_STEP) ** 2 + ((fine_delays[columns] - delay) / delay_step) ** 2)
        gain, delay = fine_gains[rows[nearest]], fine_delays[columns[nearest]]
        errors = outside(codes, gain * signal(edges + delay))
    return float(gain), float(delay), float(np.sqrt(np.mean(errors ** 2))), float(errors.max())
