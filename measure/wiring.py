"""Wiring capacitance of an extracted netlist by net type"""

import argparse
import re
import sys
from collections import defaultdict
from pathlib import Path

from .table import MeasureError

SUPPLIES = ("dvdd", "avdd", "vss")

# nets of the bank that swing every cycle, whatever the code
SWITCHED = ("clk_sample", "clk_correct", "clk_correct_n", "xcorrection_clk_correct_n",
            "xcomparator_set_n", "xcomparator_reset_n", "xcomparator_xstrongarm_drain_p",
            "xcomparator_xstrongarm_drain_n", "xcomparator_xstrongarm_tail",
            "xcorrection_dynamic", "xcorrection_domino", "xcorrection_stack_1", "xcorrection_stack_2",
            "xcorrection_foot", "clk", "clk_encode", "xclock_clk_buffer_n", "xclock_clk_buffer",
            "xclock_clk_sample_n")
CAPACITOR = re.compile(r"^(C\S*)\s+(\S+)\s+(\S+)\s+(\S+)")
NUMBER = re.compile(r"^([-+0-9.eE]+)([a-zA-Z]*)$")
SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
COLUMN = re.compile(r"^xcolumn\d+_")


def value(text):
    """A SPICE number with an optional scale letter, in farads."""
    match = NUMBER.match(text)
    if not match:
        raise MeasureError(f"capacitance '{text}' is not a number")
    suffix = match.group(2).lower()
    if suffix.endswith("f") and len(suffix) > 1:
        suffix = suffix[:-1]
    if suffix not in SCALE:
        raise MeasureError(f"capacitance '{text}' has an unknown scale")
    return float(match.group(1)) * SCALE[suffix]


def net_type(net):
    """A net's name with its column taken out: xcolumn7_xcomparator_set_n and set_n of column 7 read alike."""
    name = COLUMN.sub("", net)
    if name == net and "_" not in net:
        name = re.sub(r"\d+$", "", net)
    return name or net


def read_wiring(path):
    """Wiring capacitors of a netlist as (net, net, farads), from its Cw lines."""
    path = Path(path)
    if not path.exists():
        raise MeasureError(f"no netlist {path}")
    wires = []
    for line in path.read_text().splitlines():
        if not line.startswith("Cw"):
            continue
        match = CAPACITOR.match(line)
        if not match:
            raise MeasureError(f"unreadable capacitor line '{line}'")
        wires.append((match.group(2), match.group(3), value(match.group(4))))
    if not wires:
        raise MeasureError(f"no wiring capacitors (Cw lines) in {path}")
    return wires


def by_type(wires):
    """Each net type's wiring in farads, a capacitor between two types counted on both."""
    totals = defaultdict(float)
    for first, second, farads in wires:
        types = {net_type(first), net_type(second)}
        for name in types:
            if name not in SUPPLIES:
                totals[name] += farads
    return dict(totals)


def switched_total(wires, names=SWITCHED):
    """Capacitance in farads of every capacitor that touches one of the named net types, each counted once."""
    return sum(farads for first, second, farads in wires if net_type(first) in names or net_type(second) in names)


def coupling(wires, name):
    """Capacitance in farads from one net type to every other, summed over the columns."""
    totals = defaultdict(float)
    for first, second, farads in wires:
        a, b = net_type(first), net_type(second)
        if a == name and b != name:
            totals[b] += farads
        elif b == name and a != name:
            totals[a] += farads
    if not totals:
        raise MeasureError(f"no wiring on net type {name}")
    return dict(totals)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist")
    parser.add_argument("--coupling", nargs="*", default=[], help="net types whose neighbours to print")
    parser.add_argument("--top", type=int, default=0, help="print only the largest N net types")
    options = parser.parse_args(argv)
    try:
        wires = read_wiring(options.netlist)
        totals = by_type(wires)
        rows = sorted(totals.items(), key=lambda item: -item[1])
        if options.top:
            rows = rows[:options.top]
        print(f"wiring: {len(wires)} capacitors in {options.netlist}")
        for name, farads in rows:
            print(f"{name:40s} {farads * 1e15:9.1f} fF")
        print(f"{'switched every cycle':40s} {switched_total(wires) * 1e15:9.1f} fF")
        for name in options.coupling:
            print(f"coupling of {name}:")
            for other, farads in sorted(coupling(wires, name).items(), key=lambda item: -item[1]):
                print(f"  {other:38s} {farads * 1e15:9.2f} fF")
    except MeasureError as error:
        print(f"wiring: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
