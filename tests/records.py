"""Synthetic bench records with known answers"""

import numpy as np

PERIOD = 5e-9
SUPPLY = 1.8
POINTS = 20


def write_record(path, codes, inputs=None, words=None, power=None):
    """A wrdata table of a converter whose code of sample n is valid from edge n + 2 to edge n + 3."""
    count = len(codes) + 3
    time = np.arange(count * POINTS - POINTS // 2 + 2) * PERIOD / POINTS
    shifted = time - PERIOD / 2
    phase = (shifted % PERIOD) / PERIOD
    clock = np.where((phase < 0.5) & (shifted >= 0), SUPPLY, 0.0)
    columns = {"time": time, "v(clk)": clock}
    cycle = np.floor(shifted / PERIOD).astype(int)
    # edges lie at (n + 1/2) PERIOD, codes change a quarter period after edge n + 2
    source = cycle - 2 - (phase < 0.25)
    valid = (source >= 0) & (source < len(codes))
    shown = np.where(valid, np.asarray(codes)[np.clip(source, 0, len(codes) - 1)], 0)
    for bit in range(5):
        columns[f"v(code{bit})"] = SUPPLY * ((shown >> bit) & 1)
    if inputs is not None:
        # inputs settle half a period ahead of their sampling edge
        settled = np.floor(shifted / PERIOD + 0.5).astype(int)
        held = np.asarray(inputs)[np.clip(settled, 0, len(inputs) - 1)]
        columns["v(vinp)"] = 1.1 + held / 2
        columns["v(vinn)"] = 1.1 - held / 2
    if words is not None:
        held = np.asarray(words)[np.clip(cycle, 0, len(words) - 1)]
        for k in range(1, 32):
            columns[f"v(t{k})"] = SUPPLY * held[:, k - 1]
    columns["power"] = power(time) if power else np.full_like(time, 1e-3)
    names = list(columns)
    table = np.column_stack([columns[name] for name in names])
    with open(path, "w") as stream:
        stream.write(" ".join(names) + "\n")
        np.savetxt(stream, table, fmt="%.9e")
    return path


def quantize(inputs):
    return np.clip(np.floor(np.asarray(inputs) / 0.025 + 16), 0, 31).astype(int)
