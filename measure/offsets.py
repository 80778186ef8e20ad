"""Comparator offsets"""

import numpy as np

from .table import MeasureError, read_indexed

COMPARATORS = 31


def read_offsets(path, count=COMPARATORS):
    """Offsets in mV of comparators 1 to count, from lines 'index offset'."""
    return read_indexed(path, count)


def offset_figures(offsets):
    """Each offset, their mean and their standard deviation about that mean (n - 1), in mV."""
    offsets = np.asarray(offsets, dtype=float)
    if offsets.size < 2:
        raise MeasureError(f"{offsets.size} offsets, too few for a spread")
    figures = {f"offset{index}_mv": float(value) for index, value in enumerate(offsets, start=1)}
    figures["offset_mean_mv"] = float(np.mean(offsets))
    figures["offset_sigma_mv"] = float(np.std(offsets, ddof=1))
    return figures
