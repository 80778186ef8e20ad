#!/usr/bin/env python3
"""Datasheet plots"""

import argparse
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from measure import figures, linearity, signals  # noqa: E402
from measure.model_bench import read_codes  # noqa: E402
from measure.table import read_table  # noqa: E402

SIZE = (6.4, 3.4)
DPI = 100


def printed(log, name):
    """Last value that ngspice printed as 'name = value' in a run log."""
    found = re.findall(rf"^{name}\s*=\s*(\S+)", Path(log).read_text(), flags=re.MULTILINE)
    if not found:
        raise SystemExit(f"plot_datasheet: {log} prints no {name}")
    return float(found[-1])


def save(figure, output):
    figure.tight_layout()
    figure.savefig(output, dpi=DPI)
    plt.close(figure)
    print(f"plot_datasheet: wrote {output} ({Path(output).stat().st_size // 1024} kB)")


def plot_spectrum(options):
    # read both records of an agreement run as its bench does
    folder = Path(options.agreement)
    _, indices, codes = signals.sampled_codes(read_table(folder / "sine.txt"), options.skip)
    chosen = indices[-options.conversions:]
    transistors = figures.spectrum_dbfs(codes[-options.conversions:])
    model = figures.spectrum_dbfs(read_codes(folder / "agreement_codes.txt")[chosen])

    figure, axes = plt.subplots(figsize=SIZE)
    # The record is odd-symmetric, so the even bins are empty: draw only the bins that hold power.
    bins = np.arange(1, len(transistors) + 1)
    floor = -100
    axes.vlines(bins - 0.15, floor, transistors, color="tab:blue", linewidth=1.2)
    axes.vlines(bins + 0.15, floor, model, color="tab:orange", linewidth=1.2)
    axes.plot(bins - 0.15, np.where(transistors > floor, transistors, np.nan), "o", markersize=3,
              color="tab:blue", label="transistors, extracted frontend")
    axes.plot(bins + 0.15, np.where(model > floor, model, np.nan), "s", markersize=3, color="tab:orange", label="model")
    axes.set_xlabel(f"bin (of {options.conversions} conversions)")
    axes.set_ylabel("dBFS")
    axes.set_ylim(-70, 5)
    axes.grid(True, alpha=0.3)
    axes.legend(loc="lower left", fontsize=8)
    axes.set_title(options.title, fontsize=9)
    save(figure, options.output)


def plot_linearity(options):
    dnl, inl = linearity.linearity(read_codes(options.codes))
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(SIZE[0], SIZE[1] * 1.3), sharex=True)
    upper.bar(np.arange(1, len(dnl) + 1), dnl, width=0.7)
    upper.set_ylabel("DNL (LSB)")
    lower.bar(np.arange(1, len(inl) + 1), inl, width=0.7, color="tab:orange")
    lower.set_ylabel("INL (LSB)")
    lower.set_xlabel("code (DNL) and transition (INL)")
    for axes in (upper, lower):
        axes.axhline(0.5, color="gray", linewidth=0.8, linestyle=":")
        axes.axhline(-0.5, color="gray", linewidth=0.8, linestyle=":")
        axes.set_ylim(-0.6, 0.6)
        axes.grid(True, alpha=0.3)
    upper.set_title(options.title, fontsize=9)
    save(figure, options.output)


def plot_sndr_frequency(options):
    figure, axes = plt.subplots(figsize=SIZE)
    for path, label in zip(options.tables, options.labels):
        data = np.loadtxt(path, skiprows=1, ndmin=2)
        axes.plot(data[:, 0], data[:, 1], "o-", markersize=3, label=label)
    ideal = 6.02 * 5 + 1.76 - 0.5
    axes.axhline(ideal, color="gray", linestyle=":", linewidth=1, label=f"ideal 5-bit quantizer, {ideal:.1f} dB")
    axes.axhline(27, color="tab:red", linestyle="--", linewidth=1, label="sndr_200 limit, 27 dB")
    axes.set_ylim(24, 34)
    axes.set_xlabel("input frequency (MHz)")
    axes.set_ylabel("SNDR (dB)")
    axes.set_xscale("log")
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=7, loc="lower left")
    axes.set_title(options.title, fontsize=9)
    save(figure, options.output)


def plot_power(options):
    # split each mode's sine run by supply
    parts = ["power_frontend_mw", "power_ladder_mw", "power_digital_mw"]
    names = ["frontend and bias (avdd)", "ladder (vref_top)", "comparators, correction, clock, encoder (dvdd)"]
    logs = [options.full_rate, options.low_power]
    values = np.array([[printed(log, part) for part in parts] for log in logs])

    figure, axes = plt.subplots(figsize=SIZE)
    left = np.zeros(2)
    modes = ["200 MS/s", "50 MS/s, low power"]
    for index, name in enumerate(names):
        axes.barh(modes, values[:, index], left=left, label=name)
        left += values[:, index]
    for row, total in enumerate(left):
        axes.text(total + 0.1, row, f"{total:.2f} mW", va="center", fontsize=8)
    axes.set_xlabel("power (mW)")
    axes.set_xlim(0, max(left) * 1.25)
    axes.legend(fontsize=7, loc="upper right")
    axes.set_title(options.title, fontsize=9)
    save(figure, options.output)


def main(arguments=None):
    parser = argparse.ArgumentParser(description="draw the datasheet plots from runs")
    commands = parser.add_subparsers(dest="plot", required=True)

    spectrum = commands.add_parser("spectrum")
    spectrum.add_argument("agreement", help="run folder of the agreement testbench")
    spectrum.add_argument("output")
    spectrum.add_argument("--conversions", type=int, default=64)
    spectrum.add_argument("--skip", type=int, default=4)
    spectrum.add_argument("--title", default="")
    spectrum.set_defaults(run=plot_spectrum)

    ramp = commands.add_parser("linearity")
    ramp.add_argument("codes", help="ramp_codes.txt of a model run")
    ramp.add_argument("output")
    ramp.add_argument("--title", default="")
    ramp.set_defaults(run=plot_linearity)

    sndr = commands.add_parser("sndr-frequency")
    sndr.add_argument("output")
    sndr.add_argument("--tables", nargs="+", required=True, help="output of measure.model_bench sweep")
    sndr.add_argument("--labels", nargs="+", required=True)
    sndr.add_argument("--title", default="")
    sndr.set_defaults(run=plot_sndr_frequency)

    power = commands.add_parser("power")
    power.add_argument("full_rate", help="run.log of the sine at 200 MS/s")
    power.add_argument("low_power", help="run.log of the sine at 50 MS/s in low-power mode")
    power.add_argument("output")
    power.add_argument("--title", default="")
    power.set_defaults(run=plot_power)

    options = parser.parse_args(arguments)
    options.run(options)


if __name__ == "__main__":
    sys.exit(main())
