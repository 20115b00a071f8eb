#!/usr/bin/env python3
# ==============================================================================
# offset_table.py : offset statistics over mismatch samples
# ==============================================================================
"""Reads the offset bench's sample folders and prints each corner's mean and
worst sample of every channel's input-referred offset."""

import argparse
import os
import re
import sys

CHANNELS = (1, 2, 3)
CORNERS = ("tt", "slow", "fast")
FIGURE = re.compile(r"^offset_ch(\d)_mv = ([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")


class TableError(Exception):
    pass


def read_sample(path):
    """Each channel's offset in mV from one sample's command log."""
    if not os.path.isfile(path):
        raise TableError(f"no log at {path}")
    found = {}
    with open(path) as handle:
        for line in handle:
            match = FIGURE.match(line.strip())
            if match:
                found[int(match.group(1))] = float(match.group(2))
    missing = [channel for channel in CHANNELS if channel not in found]
    if missing:
        raise TableError(f"{path}: no offset of channel {missing[0]}")
    return found


def statistics(samples):
    """Mean and worst (largest magnitude, with its sign and sample) per channel."""
    if not samples:
        raise TableError("no samples")
    result = {}
    for channel in CHANNELS:
        values = [(sample[channel], number) for number, sample in samples]
        mean = sum(value for value, _ in values) / len(values)
        worst, number = max(values, key=lambda item: abs(item[0]))
        result[channel] = (mean, worst, number)
    return result


def table(folder, samples, corners=CORNERS):
    rows = []
    for corner in corners:
        read = [(number, read_sample(os.path.join(folder, f"{corner}_sample_{number}", "command.log")))
                for number in range(1, samples + 1)]
        for channel, (mean, worst, number) in statistics(read).items():
            rows.append((corner, channel, mean, worst, number))
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", help="the offset bench's folder of sample runs")
    parser.add_argument("--samples", type=int, default=20)
    args = parser.parse_args(argv)
    try:
        rows = table(args.folder, args.samples)
    except TableError as error:
        print(f"offset_table: {error}", file=sys.stderr)
        return 1
    print(f"{'corner':8s} {'channel':>7s} {'mean_mv':>9s} {'worst_mv':>9s} {'sample':>6s}")
    for corner, channel, mean, worst, number in rows:
        print(f"{corner:8s} {channel:7d} {mean:9.4f} {worst:9.4f} {number:6d}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
