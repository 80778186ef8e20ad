"""Clock edges and sampled codes"""

import numpy as np

from .table import MeasureError, column

BITS = 5
CODE_DELAY = 3        # code of sample n is read before edge n + 3
CODE_LEAD = 0.1       # periods before that edge
WORD_DELAY = 0.75     # correction input of sample n, periods after edge n


def middle(values):
    return (np.max(values) + np.min(values)) / 2


def rising_edges(time, clock, least_swing=0.5, share=0.5):
    """Times at which the clock rises through a share of its swing (the middle by default), interpolated."""
    if np.ptp(clock) < least_swing:
        raise MeasureError(f"the clock swings {np.ptp(clock):.3g} V, less than {least_swing} V")
    level = np.min(clock) + share * np.ptp(clock)
    above = clock >= level
    starts = np.nonzero(~above[:-1] & above[1:])[0]
    fraction = (level - clock[starts]) / (clock[starts + 1] - clock[starts])
    return time[starts] + fraction * (time[starts + 1] - time[starts])


def sample(time, values, instants):
    instants = np.asarray(instants, dtype=float)
    if instants.size and (instants.min() < time[0] or instants.max() > time[-1]):
        raise MeasureError("a sampling instant lies outside the record")
    return np.interp(instants, time, values)


def period(edges):
    if len(edges) < 2:
        raise MeasureError(f"{len(edges)} clock edges, too few to find the period")
    return float(np.median(np.diff(edges)))


def sampled_codes(table, skip=0):
    """(edges, index of each sample's edge, codes) for every sample whose code lies in the record."""
    time, clock = column(table, "time"), column(table, "v(clk)")
    edges = rising_edges(time, clock)
    step = period(edges)
    level = middle(clock)
    count = len(edges) - CODE_DELAY
    if count - skip < 1:
        raise MeasureError(f"{len(edges)} clock edges leave no sample after skipping {skip}")
    indices = np.arange(skip, count)
    instants = edges[indices + CODE_DELAY] - CODE_LEAD * step
    codes = np.zeros(len(indices), dtype=int)
    for bit in range(BITS):
        codes |= (sample(time, column(table, f"v(code{bit})"), instants) > level).astype(int) << bit
    return edges, indices, codes


def sampled_inputs(table, edges, indices):
    time = column(table, "time")
    difference = column(table, "v(vinp)") - column(table, "v(vinn)")
    return sample(time, difference, edges[indices])


def input_signal(table):
    """Differential input at the pins as a function of time, for instants of any shape within the record."""
    time = column(table, "time")
    difference = column(table, "v(vinp)") - column(table, "v(vinn)")

    def signal(instants):
        instants = np.asarray(instants, dtype=float)
        return sample(time, difference, instants.ravel()).reshape(instants.shape)
    return signal


def sampled_words(table, edges, indices, positions=31):
    """Thermometer words at the correction cells, one row a sample, column k - 1 for t[k]."""
    time, clock = column(table, "time"), column(table, "v(clk)")
    instants = edges[indices] + WORD_DELAY * period(edges)
    level = middle(clock)
    return np.column_stack([sample(time, column(table, f"v(t{k})"), instants) > level for k in range(1, positions + 1)])
