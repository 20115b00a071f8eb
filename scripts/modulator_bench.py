#!/usr/bin/env python3
# ==============================================================================
# modulator_bench.py : use case 1 on transistors and on the model
# ==============================================================================
"""Characterises the blocks, runs use case 1 on transistors and on the model
without noise at the same corner, and prints both sets of figures."""

import argparse
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import decks  # noqa: E402

INPUTS = (0.5, -0.25, 0.125)
CHANNELS = range(1, len(INPUTS) + 1)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--frames", type=int,
                        default=int(float(os.environ.get("SIGNOFF_FRAMES", 64))),
                        help="frames from reset")
    parser.add_argument("--drive-delay", type=float,
                        default=float(os.environ.get("SIGNOFF_DRIVE_DELAY", 0)),
                        help="extra delay of every switch driver in seconds")
    args = parser.parse_args(argv)

    root = os.getcwd()
    scripts = os.path.join(root, "scripts")
    try:
        run = decks.corner()
        folder = run["folder"]

        # Block parameters at this corner
        blocks = decks.script([sys.executable, os.path.join(scripts, "characterise.py")], folder)
        params = os.path.join(folder, "model_params.txt")

        # Transistors
        deck = decks.write(os.path.join(root, "benches", "modulator.sp"), folder, root,
                           run["header"], run["netlist"], {"frames": args.frames,
                            "drive_delay": f"{args.drive_delay:.6g}"})
        decks.run(deck)
        names = [f"err_ch{k}" for k in CHANNELS] + [f"density_ch{k}" for k in CHANNELS]
        transistors = decks.script([sys.executable, os.path.join(scripts, "density.py"),
                                    "--inputs", *map(str, INPUTS), "--folder", folder,
                                    "--frames", str(args.frames)], folder,
                                   names + ["ianalog_ma", "run_s", "points_per_us", "devices"])

        # Model without noise, same inputs and frames
        model = decks.script([sys.executable, os.path.join(scripts, "run_model.py"), "uc1",
                              "--params", params, "--out", os.path.join(folder, "model"),
                              "--frames", str(args.frames)], folder,
                             [f"density_ch{k}" for k in CHANNELS])
    except decks.DeckError as error:
        print(f"modulator: {error}", file=sys.stderr)
        return 1

    for name, value in {**blocks, **transistors}.items():
        print(f"{name} = {value:.6g}")

    # Run cost: time points per simulated microsecond times MOS devices
    print(f"points_devices = {transistors['points_per_us'] * transistors['devices']:.6g}")
    for k in CHANNELS:
        print(f"model_density_ch{k} = {model[f'density_ch{k}']:.6g}")
        print(f"agree_ch{k} = {abs(model[f'density_ch{k}'] - transistors[f'density_ch{k}']):.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
