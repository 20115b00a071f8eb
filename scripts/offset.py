#!/usr/bin/env python3
# ==============================================================================
# offset.py : channel offsets from a zero-input modulator run
# ==============================================================================
"""Reads the wrdata table of a zero-input modulator run and prints each
channel's input-referred offset."""

import argparse
import os
import sys

import numpy as np

import density

TICK = 1 / 33.554432e6
SLOT = 16 * TICK
CHANNELS = 3
VREF = 0.5

# The frame marker rises at tick 4 of the idle slot. Each channel's state is
# read 0.2 tick before its mux select opens at 15.5 of its slot.
MARKER_TICK = 4
READ_TICK = 15.3


class MeasurementError(Exception):
    pass


# ------------------------------------------------------------------------------
# States and decisions
# ------------------------------------------------------------------------------
def read_times(rises, channel):
    """Times at which a channel's transfer has settled, one per frame marker."""
    start_of_idle = np.asarray(rises) - MARKER_TICK * TICK
    return start_of_idle - (4 - channel) * SLOT + READ_TICK * TICK


def fit_offset(steps, signs):
    """Offset and gain from state steps d = g (offset - VREF y) per frame.

    With y = +1 or -1 the fit d = A + B y gives g = -B / VREF and
    offset = A / g, whatever the sign of the integrator's output.
    """
    steps = np.asarray(steps, dtype=float)
    signs = np.asarray(signs, dtype=float)
    if steps.shape != signs.shape or steps.size < 4:
        raise MeasurementError(f"{steps.size} steps, at least 4 needed")
    if not np.all(np.isin(signs, (-1.0, 1.0))):
        raise MeasurementError("decisions must be +1 or -1")
    if np.all(signs == signs[0]):
        raise MeasurementError("every decision has the same sign, so the gain is unknown")
    design = np.column_stack([np.ones_like(signs), signs])
    (intercept, slope), *_ = np.linalg.lstsq(design, steps, rcond=None)
    gain = -slope / VREF
    if gain == 0:
        raise MeasurementError("the integrator did not respond to its decisions")
    return intercept / gain, gain


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------
def figures(table, supply):
    time = density.column(table, "time")
    threshold = supply / 2
    windows = density.frame_windows(time, density.column(table, "v(frame)"), threshold)
    if len(windows) < 5:
        raise MeasurementError(f"{len(windows)} frames in the run, 5 needed")
    rises = np.array([rise for rise, _ in windows])
    state = density.column(table, "v(xdut.op1)") - density.column(table, "v(xdut.on1)")
    bits = [density.column(table, f"v(bit{channel})") for channel in range(1, CHANNELS + 1)]
    signs = density.sample_bits(time, bits, windows, threshold)

    result = {}
    for channel in range(1, CHANNELS + 1):
        times = read_times(rises, channel)
        if times[0] < time[0]:
            raise MeasurementError("the first frame starts before the run")
        states = np.interp(times, time, state)
        offset, gain = fit_offset(np.diff(states), signs[channel - 1][1:])
        result[f"offset_ch{channel}_mv"] = 1e3 * offset
        result[f"gain_ch{channel}"] = gain
    result["offset_worst_mv"] = max(abs(result[f"offset_ch{channel}_mv"])
                                    for channel in range(1, CHANNELS + 1))
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("table", help="wrdata table of the zero-input run")
    parser.add_argument("--supply", type=float,
                        default=float(os.environ["SIGNOFF_VDDD"])
                        if "SIGNOFF_VDDD" in os.environ else None)
    args = parser.parse_args(argv)
    if args.supply is None:
        parser.error("the digital supply is unknown (--supply or SIGNOFF_VDDD)")
    try:
        result = figures(density.load_table(args.table), args.supply)
    except (MeasurementError, density.MeasurementError) as error:
        print(f"offset: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
