#!/usr/bin/env python3
# ==============================================================================
# model_curves.py : model spectrum and SNDR against input level
# ==============================================================================
"""Runs the model with a parameter file and writes the tables of two datasheet
curves: the spectrum of every channel at -6 dBFS and the worst SNDR over levels."""

import argparse
import os
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import run_model  # noqa: E402
import spectrum  # noqa: E402

LEVELS_DBFS = (-80.0, -60.0, -40.0, -20.0, -10.0, -6.0, -3.0, -1.0)
FULL_SCALE_POWER = 0.5          # mean square of a full-scale sine of +-1


def tones(parameters, folder, level_dbfs):
    amplitude = 10.0 ** (level_dbfs / 20.0)
    bits, _, _ = run_model.simulate(parameters, folder, spectrum.POINTS,
                                    amplitudes=(amplitude,) * 3, bins=spectrum.BINS,
                                    settle=run_model.SETTLE_FRAMES, noise=True)
    return bits


def write_spectrum(parameters, folder, table):
    bits = tones(parameters, os.path.join(folder, "spectrum"), -6.0)
    powers = [spectrum.power_spectrum(row[-spectrum.POINTS:]) for row in bits]
    frequency = np.arange(len(powers[0])) * spectrum.RATE_HZ / spectrum.POINTS
    columns = [frequency] + [10.0 * np.log10(np.maximum(power, 1e-30) / FULL_SCALE_POWER)
                             for power in powers]
    np.savetxt(table, np.column_stack(columns), fmt="%.6g",
               header="frequency ch1_db ch2_db ch3_db", comments="")


def write_levels(parameters, folder, table, workers):
    def one(level):
        bits = tones(parameters, os.path.join(folder, f"level_{abs(level):g}"), level)
        return spectrum.figures(bits)["sndr_db"]

    with ThreadPoolExecutor(max_workers=workers) as pool:
        sndr = list(pool.map(one, LEVELS_DBFS))
    np.savetxt(table, np.column_stack([LEVELS_DBFS, sndr]), fmt="%.6g",
               header="level_dbfs sndr_db", comments="")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("curve", choices=("spectrum", "levels"))
    parser.add_argument("--params", required=True)
    parser.add_argument("--folder", required=True, help="run folder")
    parser.add_argument("--table", required=True)
    parser.add_argument("--workers", type=int, default=2)
    args = parser.parse_args(argv)

    try:
        parameters = run_model.read_parameters(args.params)
        run_model.build()
        if args.curve == "spectrum":
            write_spectrum(parameters, args.folder, args.table)
        else:
            write_levels(parameters, args.folder, args.table, args.workers)
    except (run_model.ModelError, spectrum.MeasurementError) as error:
        print(f"model_curves: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
