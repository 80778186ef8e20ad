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


def code_errors(codes, inputs):
    """How far each input lies outside the ideal input range of its code, in LSB (0 inside)."""
    codes, inputs = np.asarray(codes), np.asarray(inputs, dtype=float)
    if codes.shape != inputs.shape or codes.size == 0:
        raise MeasureError("codes and inputs differ in length or are empty")
    if np.any(codes < 0) or np.any(codes >= CODES):
        raise MeasureError(f"a code lies outside 0 to {CODES - 1}")
    bounds = np.concatenate([[-np.inf], THRESHOLDS, [np.inf]])
    below = np.maximum(bounds[codes] - inputs, 0)
    above = np.maximum(inputs - bounds[codes + 1], 0)
    return (below + above) / LSB


def effective_delay(codes, source, edges, delays):
    """Delay after the clock edges at which the ideal quantizer of the source best explains the codes.

    The delay of least rms code error is taken, the middle one where a run of delays ties."""
    delays = np.asarray(delays, dtype=float)
    if delays.size == 0:
        raise MeasureError("no delays to search")
    edges = np.asarray(edges, dtype=float)
    errors = np.array([np.sqrt(np.mean(code_errors(codes, source(edges + delay)) ** 2)) for delay in delays])
    least = errors.min()
    ties = np.nonzero(errors <= least + 1e-12)[0]
    run = ties[ties - ties[0] == np.arange(len(ties))]
    return float(delays[run[len(run) // 2]]), float(least)
