"""Comparator offsets"""

import math
from pathlib import Path

import numpy as np

from .table import MeasureError

COMPARATORS = 31


def read_offsets(path, count=COMPARATORS):
    """Offsets in mV of comparators 1 to count, from lines 'index offset'."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"no data file {path}")
    found = {}
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), start=1):
        words = line.split()
        if not words:
            continue
        try:
            index, value = int(words[0]), float(words[1])
        except (ValueError, IndexError):
            raise MeasureError(f"{path}:{number} is not an index and an offset: {line!r}") from None
        if len(words) != 2 or not math.isfinite(value):
            raise MeasureError(f"{path}:{number} is not an index and one finite offset: {line!r}")
        if not 1 <= index <= count or index in found:
            raise MeasureError(f"{path}:{number} names comparator {index} twice or outside 1 to {count}")
        found[index] = value
    if len(found) != count:
        missing = sorted(set(range(1, count + 1)) - set(found))
        raise MeasureError(f"{path} has no offset for comparators {missing}")
    return np.array([found[index] for index in range(1, count + 1)])


def offset_figures(offsets):
    """Each offset, their mean and their standard deviation about that mean (n - 1), in mV."""
    offsets = np.asarray(offsets, dtype=float)
    if offsets.size < 2:
        raise MeasureError(f"{offsets.size} offsets, too few for a spread")
    figures = {f"offset{index}_mv": float(value) for index, value in enumerate(offsets, start=1)}
    figures["offset_mean_mv"] = float(np.mean(offsets))
    figures["offset_sigma_mv"] = float(np.std(offsets, ddof=1))
    return figures
