#!/usr/bin/env python3
# ==============================================================================
# model_budget.py : model SNDR with its noise on and off
# ==============================================================================
"""Runs the model on the model bench's three tones with each corner's parameters,
with its noise on and off and OTA1's chopper off and on, and prints the worst
channel's SNDR of every run. The ideal row is the loop alone at that corner's
comparator offset, with every other non-ideal term and the noise off."""

import argparse
import concurrent.futures
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import run_model  # noqa: E402

CHOPS = (0, 1)
NOISES = (1, 0)
IDEAL_GAIN_DB = 200.0


def corner_file(text):
    corner, separator, path = text.partition("=")
    if not separator or not corner or not path:
        raise argparse.ArgumentTypeError(f"{text} is not CORNER=FILE")
    return corner, path


def ideal(parameters):
    values = dict(parameters, tau1_ns=0.0, cmp_hyst_mv=0.0, carry1=0.0, retain1=1.0, retain2=1.0,
                  ota1_offset_mv=0.0, ota1_residual_mv=0.0)
    for integrator in (1, 2):
        for level in ("mid", "100", "200", "300", "edge"):
            values[f"gain{integrator}_{level}_db"] = IDEAL_GAIN_DB
    return values


def one_run(parameters, folder, noise, chop):
    result = run_model.tones(parameters, folder, noise=bool(noise), chop=chop)
    return result["sndr_db"], result["run_s"]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--params", type=corner_file, action="append", required=True,
                        help="CORNER=FILE, the characterisation's model_params.txt")
    parser.add_argument("--out", required=True)
    parser.add_argument("--workers", type=int, default=2)
    args = parser.parse_args(argv)

    try:
        corners = [(corner, run_model.read_parameters(path)) for corner, path in args.params]
        run_model.build()
    except run_model.ModelError as error:
        print(f"model_budget: {error}", file=sys.stderr)
        return 1

    # Every run in parallel up to the worker count
    runs = {}
    with concurrent.futures.ProcessPoolExecutor(max_workers=args.workers) as pool:
        for corner, parameters in corners:
            runs[(corner, "-", "ideal")] = pool.submit(one_run, ideal(parameters),
                                                       os.path.join(args.out, corner, "ideal"),
                                                       0, None)
            for chop in CHOPS:
                for noise in NOISES:
                    folder = os.path.join(args.out, corner, f"chop{chop}_noise{noise}")
                    label = (corner, str(chop), "on" if noise else "off")
                    runs[label] = pool.submit(one_run, parameters, folder, noise, chop)

    # Table, with a failed run named and counted
    failed = 0
    print(f"{'corner':<8} {'chop':>4} {'noise':>5} {'sndr_db':>8} {'run_s':>6}")
    for (corner, chop, noise), future in runs.items():
        try:
            sndr, seconds = future.result()
        except run_model.ModelError as error:
            print(f"model_budget: {corner} chop {chop} noise {noise}: {error}", file=sys.stderr)
            print(f"{corner:<8} {chop:>4} {noise:>5} {'failed':>8}")
            failed += 1
            continue
        print(f"{corner:<8} {chop:>4} {noise:>5} {sndr:>8.2f} {seconds:>6.0f}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
