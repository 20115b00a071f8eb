#!/usr/bin/env python3
# ==============================================================================
# density.py : bit densities and supply current from a modulator run
# ==============================================================================
"""Reads the wrdata table of the modulator bench and prints its figures."""

import argparse
import os
import re
import sys

import numpy as np

FRAMES = 64
CURRENT_FRAMES = 32
CHANNELS = 3

# ngspice names each compact model's device type in its inventory. The kit's
# sg13_lv and sg13_hv devices are PSP103 instances.
MOS_TYPES = re.compile(r"^(psp\w*|bsim\w*|mos\d*)$", re.IGNORECASE)


class MeasurementError(Exception):
    pass


# ------------------------------------------------------------------------------
# Input
# ------------------------------------------------------------------------------
def load_table(path):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    if not os.path.isfile(path):
        raise MeasurementError(f"no table at {path}")
    with open(path) as handle:
        header = handle.readline().split()
        if len(header) < 2:
            raise MeasurementError(f"{path} has no header line")
        try:
            data = np.loadtxt(handle, ndmin=2)
        except ValueError as error:
            raise MeasurementError(f"{path}: unreadable row ({error})") from None
    if data.shape[0] < 2 or data.shape[1] != len(header):
        raise MeasurementError(f"{path}: {data.shape[1] if data.size else 0} columns "
                               f"under {len(header)} names")
    steps = np.diff(data[:, 0])
    if not np.all(np.isfinite(data)) or np.any(steps < 0):
        raise MeasurementError(f"{path}: time runs backwards or a value is not finite")
    # ngspice can write several points at one instant while it cuts its step
    # at an edge; the last of them stands
    data = data[np.append(steps > 0, True)]
    if data.shape[0] < 2:
        raise MeasurementError(f"{path}: fewer than two distinct instants")
    return {name: data[:, index] for index, name in enumerate(header)}


def column(table, name):
    for key, values in table.items():
        if key.lower() == name.lower():
            return values
    raise MeasurementError(f"no column {name}")


def elapsed_seconds(folder):
    """Seconds from the deck being written to the table being written.

    ngspice's own analysis time does not reach the bench log here, so the run
    is timed by its two files. On one thread this is close to its CPU time.
    """
    deck = os.path.join(folder, "run.sp")
    table = os.path.join(folder, "modulator.dat")
    for path in (deck, table):
        if not os.path.isfile(path):
            raise MeasurementError(f"no file {path} to time the run")
    seconds = os.path.getmtime(table) - os.path.getmtime(deck)
    if seconds <= 0:
        raise MeasurementError("the table is not newer than the deck")
    return seconds


def time_points(path):
    """Accepted plus rejected time points from ngspice's 'rusage all'."""
    if not os.path.isfile(path):
        raise MeasurementError(f"no statistics at {path}")
    with open(path) as handle:
        text = handle.read()
    counts = []
    for kind in ("Accepted", "Rejected"):
        found = re.findall(rf"^\s*{kind} timepoints\s*=\s*(\d+)\s*$", text, re.MULTILINE)
        if len(found) != 1:
            raise MeasurementError(f"{path}: no single line of {kind.lower()} time points")
        counts.append(int(found[0]))
    if counts[0] == 0:
        raise MeasurementError(f"{path}: no accepted time point")
    return sum(counts)


def mos_devices(path):
    """MOS instances in the circuit that ngspice built, from its 'inventory'."""
    if not os.path.isfile(path):
        raise MeasurementError(f"no inventory at {path}")
    total = 0
    with open(path) as handle:
        for line in handle:
            found = re.match(r"^\s*([\w-]+)\s*:\s*(\d+)\s*$", line)
            if found and MOS_TYPES.match(found.group(1)):
                total += int(found.group(2))
    if total == 0:
        raise MeasurementError(f"{path}: no MOS device listed")
    return total


# ------------------------------------------------------------------------------
# Frames and bits
# ------------------------------------------------------------------------------
def crossings(time, signal, level, rising):
    above = signal > level
    edges = np.flatnonzero(above[1:] & ~above[:-1]) if rising \
        else np.flatnonzero(~above[1:] & above[:-1])
    result = []
    for index in edges:
        t0, t1 = time[index], time[index + 1]
        v0, v1 = signal[index], signal[index + 1]
        result.append(t0 + (level - v0) * (t1 - t0) / (v1 - v0))
    return np.array(result)


def frame_windows(time, frame, threshold):
    """(rise, fall) of every complete frame pulse."""
    rises = crossings(time, frame, threshold, True)
    falls = crossings(time, frame, threshold, False)
    windows = []
    for rise in rises:
        later = falls[falls > rise]
        if later.size:
            windows.append((rise, later[0]))
    return windows


def sample_bits(time, bits, windows, threshold):
    """Each channel's bit at the middle of each frame pulse, as +1 or -1."""
    middles = np.array([(rise + fall) / 2 for rise, fall in windows])
    levels = np.array([np.interp(middles, time, values) for values in bits])
    return np.where(levels > threshold, 1, -1)


def density_errors(signs, inputs):
    """|mean bit density - input| per channel, both in full scale."""
    signs = np.asarray(signs)
    if signs.shape[0] != len(inputs):
        raise MeasurementError("one input is needed for each channel")
    return [abs(float(np.mean(row)) - value) for row, value in zip(signs, inputs)]


# ------------------------------------------------------------------------------
# Current and swing
# ------------------------------------------------------------------------------
def mean_current(time, current, start, stop):
    """Time-weighted mean of a source current drawn from the supply."""
    if not time[0] <= start < stop <= time[-1]:
        raise MeasurementError("current window lies outside the run")
    grid = np.concatenate(([start], time[(time > start) & (time < stop)], [stop]))
    drawn = -np.interp(grid, time, current)
    return float(np.trapezoid(drawn, grid) / (stop - start))


def peak_swing(time, positive, negative, start):
    window = time >= start
    if not np.any(window):
        raise MeasurementError("no samples after the start of conversion")
    return float(np.max(np.abs(positive[window] - negative[window])))


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------
def figures(table, inputs, supply, frames=FRAMES):
    time = column(table, "time")
    threshold = supply / 2
    windows = frame_windows(time, column(table, "v(frame)"), threshold)
    if len(windows) < frames:
        raise MeasurementError(f"{len(windows)} frames in the run, {frames} needed")

    bits = [column(table, f"v(bit{channel})") for channel in range(1, CHANNELS + 1)]
    signs = sample_bits(time, bits, windows[:frames], threshold)
    result = {f"err_ch{index + 1}": error
              for index, error in enumerate(density_errors(signs, inputs))}
    result.update({f"density_ch{index + 1}": float(np.mean(row))
                   for index, row in enumerate(signs)})

    # A short design run averages over its second half
    last = len(windows) - 1
    start = windows[max(0, last - min(CURRENT_FRAMES, frames // 2))][0]
    result["ianalog_ma"] = 1e3 * mean_current(time, column(table, "i(vdda)"),
                                              start, windows[last][0])

    begin = windows[0][0]
    result["int1_swing_v"] = peak_swing(time, column(table, "v(xdut.op1)"),
                                        column(table, "v(xdut.on1)"), begin)
    result["int2_swing_v"] = peak_swing(time, column(table, "v(xdut.op2)"),
                                        column(table, "v(xdut.on2)"), begin)
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--inputs", type=float, nargs=CHANNELS, required=True,
                        help="channel inputs in full scale")
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--frames", type=int,
                        default=int(float(os.environ.get("SIGNOFF_FRAMES", FRAMES))),
                        help="frames counted from reset")
    parser.add_argument("--supply", type=float,
                        default=float(os.environ["SIGNOFF_VDDD"])
                        if "SIGNOFF_VDDD" in os.environ else None)
    args = parser.parse_args(argv)
    if args.supply is None:
        parser.error("the digital supply is unknown (--supply or SIGNOFF_VDDD)")

    try:
        table = load_table(os.path.join(args.folder, "modulator.dat"))
        result = figures(table, args.inputs, args.supply, args.frames)
        result["run_s"] = elapsed_seconds(args.folder)
        points = time_points(os.path.join(args.folder, "rusage.txt"))
        result["points_per_us"] = points / (1e6 * column(table, "time")[-1])
        result["devices"] = mos_devices(os.path.join(args.folder, "inventory.txt"))
    except MeasurementError as error:
        print(f"density: {error}", file=sys.stderr)
        return 1

    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
