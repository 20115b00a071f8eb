#!/usr/bin/env python3
# ==============================================================================
# offset_bench.py : channel offsets from a zero-input run
# ==============================================================================
"""Runs the whole circuit from reset with every input at zero and prints each
channel's input-referred offset, untrimmed."""

import argparse
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import decks  # noqa: E402


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--frames", type=int,
                        default=int(float(os.environ.get("SIGNOFF_FRAMES", 6))),
                        help="frames from reset")
    args = parser.parse_args(argv)

    root = os.getcwd()
    try:
        run = decks.corner()
        folder = run["folder"]
        deck = decks.write(os.path.join(root, "benches", "modulator.sp"), folder, root,
                           run["header"], run["netlist"],
                           {"frames": args.frames, "in1_fs": 0, "in2_fs": 0, "in3_fs": 0})
        decks.run(deck)
        names = [f"offset_ch{k}_mv" for k in (1, 2, 3)] + ["offset_worst_mv"]
        result = decks.script([sys.executable, os.path.join(root, "scripts", "offset.py"),
                               os.path.join(folder, "modulator.dat")], folder, names)
    except decks.DeckError as error:
        print(f"offset: {error}", file=sys.stderr)
        return 1

    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
