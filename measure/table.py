"""ngspice wrdata tables"""

import math
from pathlib import Path

import numpy as np


class MeasureError(Exception):
    """A record that can't give the figure asked for."""


def read_table(path, scale="time"):
    """Columns of a table written by wrdata with wr_singlescale and wr_vecnames, by name, the first of which is scale."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"no data file {path}")
    lines = path.read_text(errors="replace").splitlines()
    if len(lines) < 3:
        raise MeasureError(f"{path} has {len(lines)} lines, too few for a record")
    names = lines[0].split()
    if not names or names[0] != scale or len(set(names)) != len(names):
        raise MeasureError(f"{path} does not start with a header of distinct names beginning with {scale}")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        words = line.split()
        if len(words) != len(names):
            raise MeasureError(f"{path}:{number} has {len(words)} fields, the header has {len(names)}")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise MeasureError(f"{path}:{number} holds a field that is not a number") from None
    values = np.array(rows)
    if not np.all(np.isfinite(values)):
        raise MeasureError(f"{path} holds a value that is not finite")
    if np.any(np.diff(values[:, 0]) <= 0):
        raise MeasureError(f"{path}: {scale} does not rise from row to row")
    return {name: values[:, index] for index, name in enumerate(names)}


def column(table, name):
    if name not in table:
        raise MeasureError(f"the record has no column {name} (it has {', '.join(table)})")
    return table[name]


def read_indexed(path, count):
    """Values of lines 'index value' for indices 1 to count."""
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
            raise MeasureError(f"{path}:{number} is not an index and a value: {line!r}") from None
        if len(words) != 2 or not math.isfinite(value) or not 1 <= index <= count or index in found:
            raise MeasureError(f"{path}:{number} is not one finite value of a new index within 1 to {count}: {line!r}")
        found[index] = value
    if len(found) != count:
        raise MeasureError(f"{path} has no value for {sorted(set(range(1, count + 1)) - set(found))}")
    return np.array([found[index] for index in range(1, count + 1)])


def print_figures(results):
    """Print figures as name = value, as the benches read them."""
    for name, value in results.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
