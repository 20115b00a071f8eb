#!/usr/bin/env python3
# ==============================================================================
# model_budget.py : model SNDR with its noise on and off
# ==============================================================================
"""Runs the model on the model bench's three tones with each corner's parameters,
with its noise on and off and OTA1's chopper off and on, and prints the worst
channel's SNDR of every run."""

import argparse
import concurrent.futures
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import run_model  # noqa: E402

CHOPS = (0, 1)
NOISES = (1, 0)


def corner_file(text):
    corner, separator, path = text.partition("=")
    if not separator or not corner or not path:
        raise argparse.ArgumentTypeError(f"{text} is not CORNER=FILE")
    return corner, path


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
            for chop in CHOPS:
                for noise in NOISES:
                    folder = os.path.join(args.out, corner, f"chop{chop}_noise{noise}")
                    runs[(corner, chop, noise)] = pool.submit(one_run, parameters, folder,
                                                              noise, chop)

    # Table, with a failed run named and counted
    failed = 0
    print(f"{'corner':<8} {'chop':>4} {'noise':>5} {'sndr_db':>8} {'run_s':>6}")
    for (corner, chop, noise), future in runs.items():
        try:
            sndr, seconds = future.result()
        except run_model.ModelError as error:
            print(f"model_budget: {corner} chop {chop} noise {noise}: {error}", file=sys.stderr)
            print(f"{corner:<8} {chop:>4} {'on' if noise else 'off':>5} {'failed':>8}")
            failed += 1
            continue
        print(f"{corner:<8} {chop:>4} {'on' if noise else 'off':>5} {sndr:>8.2f} {seconds:>6.0f}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
