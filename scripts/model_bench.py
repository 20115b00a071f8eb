#!/usr/bin/env python3
# ==============================================================================
# model_bench.py : SNDR and crosstalk of the model at a corner
# ==============================================================================
"""Characterises the blocks at the bench's corner, then runs the model on three
-6 dBFS tones and prints its figures beside the block parameters."""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import decks  # noqa: E402


def main():
    root = os.getcwd()
    scripts = os.path.join(root, "scripts")
    try:
        folder = decks.corner()["folder"]
        blocks = decks.script([sys.executable, os.path.join(scripts, "characterise.py")], folder)
        model = decks.script([sys.executable, os.path.join(scripts, "run_model.py"), "sndr",
                              "--params", os.path.join(folder, "model_params.txt"),
                              "--out", os.path.join(folder, "model")], folder,
                             ["sndr_db", "crosstalk_db"])
    except decks.DeckError as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    for name, value in {**blocks, **model}.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
