#!/usr/bin/env python3
# ==============================================================================
# plot_curves.py : datasheet curves from bench and model runs
# ==============================================================================
"""Draws one datasheet curve as a small PNG from the table that a run wrote."""

import argparse
import os
import sys

import numpy as np

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

SIZE = (5.0, 3.2)
DPI = 100


def load(path, columns):
    """A wrdata table with its header line; each named column as an array."""
    if not os.path.isfile(path):
        sys.exit(f"plot_curves: no table at {path}")
    with open(path) as handle:
        header = handle.readline().split()
        data = np.loadtxt(handle, ndmin=2)
    result = {}
    for name in columns:
        if name not in header:
            sys.exit(f"plot_curves: no column {name} in {path}")
        result[name] = data[:, header.index(name)]
    return result


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    plt.close(figure)


# ------------------------------------------------------------------------------
# Curves
# ------------------------------------------------------------------------------
def step(args):
    table = load(args.data, ["time", "vout"])
    time = table["time"] * 1e9
    start = 201 / 33.554432e6 * 1e9
    window = (time > start - 20) & (time < start + 250)
    final = table["vout"][-1]
    figure, axes = plt.subplots(figsize=SIZE)
    axes.plot(time[window] - start, 1e3 * table["vout"][window], lw=1.2)
    axes.axhline(1e3 * final, color="grey", lw=0.6, ls="--")
    axes.set_xlabel("time after the transfer starts (ns)")
    axes.set_ylabel("differential output (mV)")
    axes.set_title(args.title, fontsize=9)
    axes.grid(alpha=0.3)
    save(figure, args.out)


def loop(args):
    table = load(args.data, ["frequency", "loop_db", "loop_deg"])
    figure, gain = plt.subplots(figsize=SIZE)
    gain.semilogx(table["frequency"], table["loop_db"], lw=1.2, label="gain")
    gain.axhline(0, color="grey", lw=0.6)
    gain.set_xlabel("frequency (Hz)")
    gain.set_ylabel("loop gain (dB)")
    phase = gain.twinx()
    phase.semilogx(table["frequency"], table["loop_deg"], lw=1.0, color="tab:orange", label="phase")
    phase.set_ylabel("phase (deg)")
    gain.set_title(args.title, fontsize=9)
    gain.grid(alpha=0.3)
    save(figure, args.out)


def spectrum(args):
    table = load(args.data, ["frequency", "ch1_db", "ch2_db", "ch3_db"])
    figure, axes = plt.subplots(figsize=SIZE)
    for channel in (1, 2, 3):
        axes.semilogx(table["frequency"][1:], table[f"ch{channel}_db"][1:], lw=0.6,
                      label=f"channel {channel}")
    axes.axvline(2048, color="grey", lw=0.6, ls="--")
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("power per bin (dBFS)")
    axes.set_title(args.title, fontsize=9)
    axes.legend(fontsize=7)
    axes.grid(alpha=0.3)
    save(figure, args.out)


def levels(args):
    table = load(args.data, ["level_dbfs", "sndr_db"])
    figure, axes = plt.subplots(figsize=SIZE)
    axes.plot(table["level_dbfs"], table["sndr_db"], "o-", lw=1.2, ms=3)
    axes.axhline(78, color="grey", lw=0.6, ls="--")
    axes.set_xlabel("input level (dBFS)")
    axes.set_ylabel("SNDR, worst channel (dB)")
    axes.set_title(args.title, fontsize=9)
    axes.grid(alpha=0.3)
    save(figure, args.out)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("curve", choices=["step", "loop", "spectrum", "levels"])
    parser.add_argument("--data", required=True)
    parser.add_argument("--out", required=True)
    parser.add_argument("--title", default="")
    args = parser.parse_args(argv)
    {"step": step, "loop": loop, "spectrum": spectrum, "levels": levels}[args.curve](args)
    return 0


if __name__ == "__main__":
    sys.exit(main())
