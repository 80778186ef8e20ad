"""DNL and INL from a code-density histogram"""

import numpy as np

from .table import MeasureError

CODES = 32


def histogram(codes, count=CODES):
    codes = np.asarray(codes)
    if codes.size == 0:
        raise MeasureError("no codes to count")
    if np.any(codes < 0) or np.any(codes >= count) or np.any(codes != np.round(codes)):
        raise MeasureError(f"a code lies outside 0 to {count - 1}")
    return np.bincount(codes.astype(int), minlength=count)


def linearity(codes, count=CODES, least_per_code=16):
    """(DNL of codes 1 to count - 2, INL of transitions 1 to count - 1), in LSB, of a slow full-scale ramp.

    The end codes take the overrange and are left out. The average inner code width is the LSB,
    so INL is against the line through the first and last transitions."""
    hits = histogram(codes, count)
    inner = hits[1:count - 1].astype(float)
    if hits[0] == 0 or hits[count - 1] == 0:
        raise MeasureError("the ramp does not reach both end codes, so the end transitions are unknown")
    average = inner.mean()
    if average < least_per_code:
        raise MeasureError(f"{average:.1f} conversions a code, fewer than {least_per_code}")
    dnl = inner / average - 1
    inl = np.concatenate([[0.0], np.cumsum(dnl)])
    return dnl, inl


def worst(values):
    values = np.asarray(values, dtype=float)
    if values.size == 0:
        raise MeasureError("nothing to take the worst of")
    return float(values[np.argmax(np.abs(values))])
