#!/usr/bin/env python3
# ==============================================================================
# overload.py : stepped-overload figures against the unmodified run
# ==============================================================================
"""Compares the stepped-overload run with the use-case run at the same corner
and prints channel 1's recovery, the other channels' disturbance and the
held plates' excursions beyond the rails."""

import argparse
import os
import sys

import numpy as np

import density
import offset

FRAMES = 64
RECOVERY_WINDOW = 16
RECOVERY_TOL = 0.125
QUIET_CHANNELS = (2, 3)

# The decisions framed at a marker come from samples that sh took in the idle
# slot before, whose falling edge is at tick 14, 54 ticks ahead of the marker.
SAMPLE_LEAD = 54 * offset.TICK

# Both runs share the clock, but each marker edge is read from its own run's
# time points, which lie up to a few nanoseconds apart.
ALIGNMENT = offset.TICK / 4

BANKS = 3
PLATES = [f"v(xdut.xint{stage}{'.xcore' if stage == 1 else ''}.xbank.{side}{bank}{polarity})"
          for stage in (1, 2) for bank in range(1, BANKS + 1)
          for side in "so" for polarity in "pn"]


# ------------------------------------------------------------------------------
# Channel 1
# ------------------------------------------------------------------------------
def step_time(time, positive, negative):
    """Midpoint crossing of channel 1's differential source."""
    differential = positive - negative
    level = (differential[0] + differential[-1]) / 2
    if abs(differential[-1] - differential[0]) < 1e-3:
        raise density.MeasurementError("channel 1's source makes no step")
    rising = differential[-1] > differential[0]
    found = density.crossings(time, differential, level, rising)
    if found.size == 0:
        raise density.MeasurementError("channel 1's source does not cross its midpoint")
    return float(found[0])


def recovery_frames(signs, step_frame, wanted):
    """Frames from the step to the first frame from which every window of
    RECOVERY_WINDOW frames holds the wanted density; None if none does."""
    recovered = None
    for start in range(step_frame, len(signs) - RECOVERY_WINDOW + 1):
        window = np.mean(signs[start:start + RECOVERY_WINDOW])
        if abs(window - wanted) <= RECOVERY_TOL + 1e-12:
            if recovered is None:
                recovered = start - step_frame
        else:
            recovered = None
    return recovered


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------
def markers(table, supply, frames):
    time = density.column(table, "time")
    windows = density.frame_windows(time, density.column(table, "v(frame)"), supply / 2)
    if len(windows) < frames:
        raise density.MeasurementError(f"{len(windows)} frames in the run, {frames} needed")
    return windows[:frames]


def signs_of(table, windows, supply):
    time = density.column(table, "time")
    bits = [density.column(table, f"v(bit{channel})") for channel in range(1, 4)]
    return density.sample_bits(time, bits, windows, supply / 2)


def states(table, rises, channel):
    """Both integrators' differential states at the channel's read times."""
    time = density.column(table, "time")
    times = offset.read_times(rises, channel)
    times = times[(times > time[0]) & (times < time[-1])]
    first = np.interp(times, time, density.column(table, "v(xdut.op1)")
                      - density.column(table, "v(xdut.on1)"))
    second = np.interp(times, time, density.column(table, "v(xdut.op2)")
                       - density.column(table, "v(xdut.on2)"))
    return first, second


def plate_extremes(table, start):
    """Lowest plate voltage and highest excursion above vdda after start."""
    time = density.column(table, "time")
    window = time >= start
    supply = density.column(table, "v(vdda)")[window]
    low, high = None, None
    for name in PLATES:
        values = density.column(table, name)[window]
        index = int(np.argmin(values))
        if low is None or values[index] < low[0]:
            low = (float(values[index]), name)
        above = values - supply
        index = int(np.argmax(above))
        if high is None or above[index] > high[0]:
            high = (float(above[index]), name)
    return low, high


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------
def figures(overload, reference, supply, wanted, frames=FRAMES):
    windows = markers(overload, supply, frames)
    reference_windows = markers(reference, supply, frames)
    rises = np.array([rise for rise, _ in windows])
    reference_rises = np.array([rise for rise, _ in reference_windows])
    if np.max(np.abs(rises - reference_rises)) > ALIGNMENT:
        raise density.MeasurementError("the two runs' frame markers do not line up")

    signs = signs_of(overload, windows, supply)
    reference_signs = signs_of(reference, reference_windows, supply)
    result = {}

    # Channel 1 recovery
    time = density.column(overload, "time")
    step = step_time(time, density.column(overload, "v(sp1)"),
                     density.column(overload, "v(sn1)"))
    after = np.flatnonzero(rises - SAMPLE_LEAD > step)
    if after.size == 0:
        raise density.MeasurementError("no frame samples channel 1 after its step")
    step_frame = int(after[0])
    recovered = recovery_frames(signs[0], step_frame, wanted)
    result["ch1_step_frame"] = step_frame
    result["ch1_recovered"] = int(recovered is not None)
    result["ch1_recovery_frames"] = recovered if recovered is not None \
        else frames - step_frame

    # Other channels against the unmodified run
    worst = 0.0
    for channel in QUIET_CHANNELS:
        moved = states(overload, rises, channel)
        kept = states(reference, rises, channel)
        for stage, (values, wanted_values) in enumerate(zip(moved, kept), start=1):
            if values.size == 0 or values.size != wanted_values.size:
                raise density.MeasurementError(f"channel {channel}'s states do not cover both runs")
            difference = float(np.max(np.abs(values - wanted_values)))
            result[f"ch{channel}_int{stage}_diff_mv"] = 1e3 * difference
            worst = max(worst, difference)
        result[f"ch{channel}_mean"] = float(np.mean(signs[channel - 1]))
        result[f"ch{channel}_mean_reference"] = float(np.mean(reference_signs[channel - 1]))
        result[f"ch{channel}_mean_shift"] = result[f"ch{channel}_mean"] \
            - result[f"ch{channel}_mean_reference"]
    result["state_diff_mv"] = 1e3 * worst

    # Held plates against the rails
    low, high = plate_extremes(overload, windows[0][0])
    result["plate_min_v"] = low[0]
    result["plate_min_node"] = low[1]
    result["plate_over_vdda_v"] = high[0]
    result["plate_over_vdda_node"] = high[1]
    return result


def table_in(folder, name):
    path = folder if os.path.isfile(folder) else os.path.join(folder, name)
    return density.load_table(path)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--overload", required=True,
                        help="overload.dat or the folder that holds it")
    parser.add_argument("--reference", required=True,
                        help="modulator.dat or the folder that holds it")
    parser.add_argument("--input", type=float, default=0.5,
                        help="channel 1's input after the step, in full scale")
    parser.add_argument("--frames", type=int, default=FRAMES)
    parser.add_argument("--supply", type=float,
                        default=float(os.environ["SIGNOFF_VDDD"])
                        if "SIGNOFF_VDDD" in os.environ else None)
    args = parser.parse_args(argv)
    if args.supply is None:
        parser.error("the digital supply is unknown (--supply or SIGNOFF_VDDD)")

    try:
        overload = table_in(args.overload, "overload.dat")
        reference = table_in(args.reference, "modulator.dat")
        result = figures(overload, reference, args.supply, args.input, args.frames)
    except density.MeasurementError as error:
        print(f"overload: {error}", file=sys.stderr)
        return 1

    for name, value in result.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
