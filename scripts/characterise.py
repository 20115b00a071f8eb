#!/usr/bin/env python3
# ==============================================================================
# characterise.py : block figures for the real-number model
# ==============================================================================
"""Runs the characterisation decks at the corner that signoff gives and writes
model_params.txt in the run folder."""

import math
import os
import re
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import decks  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
TICK = 1 / 33.554432e6
BOLTZMANN = 1.380649e-23

# char_carry.sp: frame A starts at tick 16, phi2 runs from tick 9 to 16 of a slot
FRAME_START = 16
SLOT = 16

OTA_EDGE_V = 0.4
GAIN_LEVELS_V = (0.0, 0.1, 0.2, 0.3, OTA_EDGE_V)
GAIN_NAMES = ("mid", "100", "200", "300", "edge")
WHITE_FROM_HZ = 1e5
FLICKER_BAND_HZ = (2.0, 2048.0)
COMPARATOR_RESOLUTION_V = 0.05 / 2 ** 10
SLEW_WINDOW_S = 5e-9
DC_WITNESS = 0.99

PARAMETERS = [
    ("a1",               "{:.6f}"),
    ("cs1_pf",           "{:.4f}"),
    ("cp_pf",            "{:.4f}"),
    ("gain1_mid_db",     "{:.2f}"),
    ("gain1_100_db",     "{:.2f}"),
    ("gain1_200_db",     "{:.2f}"),
    ("gain1_300_db",     "{:.2f}"),
    ("gain1_edge_db",    "{:.2f}"),
    ("gain2_mid_db",     "{:.2f}"),
    ("gain2_100_db",     "{:.2f}"),
    ("gain2_200_db",     "{:.2f}"),
    ("gain2_300_db",     "{:.2f}"),
    ("gain2_edge_db",    "{:.2f}"),
    ("tau1_ns",          "{:.3f}"),
    ("slew1_v_per_us",   "{:.2f}"),
    ("cmp_offset_mv",    "{:.3f}"),
    ("cmp_hyst_mv",      "{:.3f}"),
    ("ktc_v2",           "{:.4e}"),
    ("white_v2",         "{:.4e}"),
    ("flicker_v2_1hz",   "{:.4e}"),
    ("carry1",           "{:.3e}"),
    ("retain1",          "{:.6f}"),
    ("retain2",          "{:.6f}"),
    ("ota1_residual_mv", "{:.4f}"),
]

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class CharacterisationError(Exception):
    pass


# ------------------------------------------------------------------------------
# Running decks
# ------------------------------------------------------------------------------
def run_deck(name, folder, header, netlist):
    """Writes the run deck for benches/NAME.sp, runs ngspice and returns its log."""
    try:
        deck = decks.write(str(ROOT / "benches" / f"{name}.sp"), str(folder), str(ROOT),
                           str(header), str(netlist), name=f"{name}.run.sp")
        log = decks.ngspice(deck)
    except decks.DeckError as error:
        raise CharacterisationError(f"{name}: {error}") from None
    check_log(name, log)
    return log


def check_log(name, log):
    try:
        decks.check_errors(log)
    except decks.DeckError as error:
        raise CharacterisationError(f"{name}: {error}") from None


def printed_values(log, names):
    """Values of 'name = number' lines, each name printed exactly once."""
    values = {}
    for name in names:
        found = re.findall(rf"^\s*{re.escape(name)}\s*=\s*({NUMBER})\s*$", log, re.MULTILINE)
        if len(found) != 1:
            raise CharacterisationError(f"expected one '{name} = value' line, found {len(found)}")
        value = float(found[0])
        if not math.isfinite(value):
            raise CharacterisationError(f"{name} is not a finite number")
        values[name] = value
    return values


def check_operating_point(name, witness):
    if not witness >= DC_WITNESS:
        raise CharacterisationError(
            f"{name}: the operating point fell back to a transient (witness {witness:.4f})")


# ------------------------------------------------------------------------------
# Reading tables
# ------------------------------------------------------------------------------
def load_table(path):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise CharacterisationError(f"no table at {path}")
    with open(path) as handle:
        header = handle.readline().split()
        try:
            data = np.loadtxt(handle, ndmin=2)
        except ValueError as error:
            raise CharacterisationError(f"{path}: {error}") from error
    if len(header) < 2 or data.shape[1] != len(header) or data.shape[0] < 3:
        raise CharacterisationError(f"{path} does not match its header")
    if not np.all(np.isfinite(data)):
        raise CharacterisationError(f"{path} holds a value that is not finite")
    return {name: data[:, index] for index, name in enumerate(header)}


def load_raw(path):
    """Vectors of an ascii rawfile of real values; repeated names are all kept."""
    path = Path(path)
    if not path.is_file():
        raise CharacterisationError(f"no rawfile at {path}")
    lines = path.read_text().split("\n")
    variables = points = None
    names = []
    for index, line in enumerate(lines):
        if line.startswith("No. Variables:"):
            variables = int(line.split(":")[1])
        elif line.startswith("No. Points:"):
            points = int(line.split(":")[1])
        elif line.startswith("Flags:") and "complex" in line:
            raise CharacterisationError(f"{path} is complex")
        elif line.startswith("Variables:"):
            if variables is None:
                raise CharacterisationError(f"{path} has no variable count")
            names = [lines[index + 1 + k].split()[1] for k in range(variables)]
        elif line.startswith("Values:"):
            tokens = " ".join(lines[index + 1:]).split()
            break
    else:
        raise CharacterisationError(f"{path} has no values")
    if not names or points is None or len(tokens) != points * (variables + 1):
        raise CharacterisationError(f"{path} is truncated")
    data = np.array(tokens, dtype=float).reshape(points, variables + 1)[:, 1:]
    vectors = {}
    for index, name in enumerate(names):
        vectors.setdefault(name, []).append(data[:, index])
    return vectors


# ------------------------------------------------------------------------------
# OTA gain
# ------------------------------------------------------------------------------
def ota_gain_curve(output, error, levels):
    """DC gain in dB at each output level, the lower of the two signs."""
    order = np.argsort(output)
    output, error = output[order], error[order]
    if output[0] > -max(levels) or output[-1] < max(levels):
        raise CharacterisationError(f"the sweep does not reach +-{max(levels)} V of output")
    slope = np.gradient(output) / np.gradient(error)
    if np.any(~np.isfinite(slope)) or np.any(slope * np.median(slope) <= 0):
        raise CharacterisationError("the OTA's transfer is not monotonic over the sweep")
    gain = np.abs(slope)
    return [20 * math.log10(min(np.interp(level, output, gain), np.interp(-level, output, gain)))
            for level in levels]


def ota_gains(output, error, edge=OTA_EDGE_V):
    """DC gain in dB at zero output and the lower of the two at +-edge."""
    mid, low = ota_gain_curve(output, error, (0.0, edge))
    return mid, low


# ------------------------------------------------------------------------------
# Step, carry-over and retention
# ------------------------------------------------------------------------------
def tick_time(tick):
    return (FRAME_START + tick) * TICK


def sample(table, node, tick):
    time_axis = table["time"]
    moment = tick_time(tick)
    if not time_axis[0] <= moment <= time_axis[-1]:
        raise CharacterisationError(f"the run does not reach tick {tick} of frame A")
    return float(np.interp(moment, time_axis, table[node]))


def differential(table, first, second, tick):
    return sample(table, first, tick) - sample(table, second, tick)


def settling(time_axis, output, start, stop, window=SLEW_WINDOW_S):
    """Time constant of the exponential tail and the fastest slope of a step."""
    inside = (time_axis >= start) & (time_axis <= stop)
    t, v = time_axis[inside], output[inside]
    if len(t) < 20:
        raise CharacterisationError("too few points in the step window")
    final = v[-1]
    step = final - v[0]
    if abs(step) < 1e-3:
        raise CharacterisationError("the integrator made no step")
    error = np.abs(v - final) / abs(step)

    # Tail from the last point above 20% to the first below 1% after it
    above = np.nonzero(error > 0.2)[0]
    if len(above) == 0:
        raise CharacterisationError("the step has no point above 20% of its size")
    first = above[-1]
    below = np.nonzero(error[first:] < 0.01)[0]
    if len(below) == 0:
        raise CharacterisationError("the step does not settle within 1%")
    last = first + below[0]
    if last - first < 4:
        raise CharacterisationError("too few points on the settling tail")
    slope, _ = np.polyfit(t[first:last + 1], np.log(error[first:last + 1]), 1)
    if slope >= 0:
        raise CharacterisationError("the step's error does not decay")
    tau = -1 / slope

    # Slope towards the final value over a short window. The first nanoseconds
    # move the other way, as the summing node's jump couples through Cf1.
    direction = math.copysign(1.0, step)
    grid = np.arange(t[0], t[-1], window / 20)
    resampled = np.interp(grid, t, v)
    shift = 20
    slew = np.max(direction * (resampled[shift:] - resampled[:-shift])) / window
    if slew <= 0:
        raise CharacterisationError("the step never moves towards its final value")
    return tau, slew


def frame_figures(up, down):
    """Integrator figures from runs with channel 1's bit up (+1) and down (-1)."""
    for name, table in (("up", up), ("down", down)):
        check_operating_point(f"char_carry ({name})", table["v(dcwit)"][0])

    def v1(table, tick):
        return differential(table, "v(op1)", "v(on1)", tick)

    def v2(table, tick):
        return differential(table, "v(op2)", "v(on2)", tick)

    full_scale = differential(up, "v(vrefp)", "v(vrefn)", 12)
    before, after = 8.9, 15.9
    step_up = v1(up, after) - v1(up, before)
    step_down = v1(down, after) - v1(down, before)
    a1 = (step_down - step_up) / (2 * full_scale)
    if not a1 > 0:
        raise CharacterisationError(f"integrator 1's step has the wrong sign (a1 = {a1:.4f})")

    held1 = v1(up, after) - v1(down, after)
    held2 = v2(up, after) - v2(down, after)
    if abs(held1) < 0.05 or abs(held2) < 0.05:
        raise CharacterisationError("opposite bits left the banks less than 50 mV apart")
    next_channel = v1(up, SLOT + after) - v1(down, SLOT + after)
    back1 = v1(up, 4 * SLOT + before) - v1(down, 4 * SLOT + before)
    back2 = v2(up, 4 * SLOT + before) - v2(down, 4 * SLOT + before)

    output = down["v(op1)"] - down["v(on1)"]
    tau, slew = settling(down["time"], output, tick_time(9), tick_time(after))
    return {
        "a1": a1,
        "carry1": next_channel / held1,
        "retain1": back1 / held1,
        "retain2": back2 / held2,
        "tau1_ns": tau * 1e9,
        "slew1_v_per_us": slew * 1e-6,
    }


# ------------------------------------------------------------------------------
# Noise
# ------------------------------------------------------------------------------
def integrate(frequency, density, low, high=None):
    """Integral of a power density from low to high (default: the last point).

    Trapezoids of f S(f) over ln f, with the ends interpolated, so 1/f and flat
    spectra on a logarithmic sweep integrate closely."""
    high = frequency[-1] if high is None else high
    if not frequency[0] <= low < high <= frequency[-1]:
        raise CharacterisationError(f"the noise run does not cover {low:g} to {high:g} Hz")
    log_f = np.log(frequency)
    inside = (frequency > low) & (frequency < high)
    if np.count_nonzero(inside) < 2:
        raise CharacterisationError(f"too few noise points from {low:g} to {high:g} Hz")
    ends = np.log([low, high])
    ends_density = np.exp(np.interp(ends, log_f, np.log(np.maximum(density, 1e-300))))
    x = np.concatenate([[ends[0]], log_f[inside], [ends[1]]])
    y = np.concatenate([[ends_density[0]], density[inside], [ends_density[1]]]) * np.exp(x)
    return float(np.sum((y[1:] + y[:-1]) * np.diff(x)) / 2)


def single(vectors, name):
    if name not in vectors or len(vectors[name]) != 1:
        raise CharacterisationError(f"the noise run has no single vector {name}")
    return vectors[name][0]


def noise_figures(vectors, a1, ota="xota1"):
    """White state noise per sample at the input, and OTA1's own flicker."""
    frequency = single(vectors, "frequency")
    output = single(vectors, "onoise_spectrum")
    referred = single(vectors, "inoise_spectrum")
    if frequency[0] > 1.0 + 1e-9 or frequency[-1] < 1e9:
        raise CharacterisationError("the noise run must span 1 Hz to 1 GHz")
    if np.any(referred <= 0):
        raise CharacterisationError("the input-referred noise is not positive")
    gain2 = (output / referred) ** 2

    prefix = f"onoise_n.{ota}."
    flicker = np.zeros_like(frequency)
    sources = 0
    for name, columns in vectors.items():
        if name.startswith(prefix) and name.endswith("_flicker"):
            for column in columns:
                flicker += column ** 2
                sources += 1
    if sources == 0:
        raise CharacterisationError(f"the noise run has no flicker source in {ota}")
    flicker /= gain2

    # Power in the signal band kept, spread as 1/f
    low, high = FLICKER_BAND_HZ
    band = integrate(frequency, flicker, low, high)
    flicker_1hz = band / math.log(high / low)
    at_1hz = float(np.interp(1.0, frequency, flicker))

    white = integrate(frequency, output ** 2, WHITE_FROM_HZ) / a1 ** 2
    return {"white_v2": white, "flicker_v2_1hz": flicker_1hz,
            "flicker_uv_1hz": math.sqrt(at_1hz) * 1e6}


# ------------------------------------------------------------------------------
# Comparator
# ------------------------------------------------------------------------------
def comparator_figures(after_low, after_high, resolution=COMPARATOR_RESOLUTION_V):
    """Offset and hysteresis from the thresholds after a low and a high decision.

    The model's threshold is offset - hyst/2 after a high decision and
    offset + hyst/2 after a low one."""
    for value in (after_low, after_high):
        if not abs(value) < 0.5:
            raise CharacterisationError("the comparator's bracket did not hold")
    hysteresis = after_low - after_high
    if abs(hysteresis) < 2 * resolution:
        hysteresis = 0.0
    return {"cmp_offset_mv": 1e3 * (after_low + after_high) / 2,
            "cmp_hyst_mv": 1e3 * hysteresis}


# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------
def format_parameters(values):
    lines = []
    for name, form in PARAMETERS:
        if name not in values:
            raise CharacterisationError(f"no value for {name}")
        value = values[name]
        if not math.isfinite(value):
            raise CharacterisationError(f"{name} is not finite")
        lines.append(f"{name} = {form.format(value)}")
    return "\n".join(lines) + "\n"


def main():
    started = time.time()
    try:
        corner = decks.corner()
    except decks.DeckError as error:
        raise CharacterisationError(str(error)) from None
    header = Path(corner["header"]).resolve()
    netlist = Path(corner["netlist"]).resolve()
    folder = Path(corner["folder"]).resolve()
    if not folder.is_dir():
        raise CharacterisationError(f"{folder} does not exist")

    def run(name):
        return run_deck(name, folder, header, netlist)

    values = {}

    # OTA gain
    log = run("char_ota_gain")
    check_operating_point("char_ota_gain", printed_values(log, ["dc_op"])["dc_op"])
    table = load_table(folder / "char_ota_gain.dat")
    for index in (1, 2):
        curve = ota_gain_curve(table[f"vod{index}"], table[f"vie{index}"], GAIN_LEVELS_V)
        for name, gain in zip(GAIN_NAMES, curve):
            values[f"gain{index}_{name}_db"] = gain

    # Sampling kT/C
    log = run("char_ktc")
    printed = printed_values(log, ["dc_op", "ktc_total", "cs1"])
    check_operating_point("char_ktc", printed["dc_op"])
    values["ktc_v2"] = printed["ktc_total"]
    values["cs1_pf"] = printed["cs1"] * 1e12

    # Step, carry-over and retention
    run("char_carry")
    values.update(frame_figures(load_table(folder / "char_carry_up.dat"),
                                load_table(folder / "char_carry_down.dat")))

    # Transfer-phase noise and the summing node
    log = run("char_noise")
    printed = printed_values(log, ["dc_op", "dc_bank_open", "node_c", "cs1"])
    check_operating_point("char_noise", printed["dc_op"])
    check_operating_point("char_noise (bank open)", printed["dc_bank_open"])
    values["cp_pf"] = (printed["node_c"] - printed["cs1"]) * 1e12
    if not 0 < values["cp_pf"] < 50:
        raise CharacterisationError(f"summing-node parasitic of {values['cp_pf']:.3f} pF")
    values.update(noise_figures(load_raw(folder / "char_noise.raw"), values["a1"]))

    # Chopper residual
    log = run("char_residual")
    printed = printed_values(log, ["dc_op", "residual_mv", "chopped_mv"])
    check_operating_point("char_residual", printed["dc_op"])
    values["ota1_residual_mv"] = printed["residual_mv"]

    # Comparator
    log = run("char_comparator")
    printed = printed_values(log, ["threshold_after_low", "threshold_after_high"])
    values.update(comparator_figures(printed["threshold_after_low"],
                                     printed["threshold_after_high"]))

    text = format_parameters(values)
    (folder / "model_params.txt").write_text(text)
    print(text, end="")
    print(f"flicker_uv_1hz = {values['flicker_uv_1hz']:.4f}")
    print(f"char_s = {time.time() - started:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (CharacterisationError, OSError) as error:
        print(f"characterise: {error}", file=sys.stderr)
        sys.exit(1)
