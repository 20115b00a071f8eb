#!/usr/bin/env python3
# ==============================================================================
# run_model.py : runs the real-number modulator model in Icarus
# ==============================================================================
"""Runs the model on use case 1 (densities), on three tones (SNDR and crosstalk) or on DC
levels (longest run of equal decisions)."""

import argparse
import math
import os
import re
import subprocess
import sys
import time

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import spectrum  # noqa: E402

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
VVP = os.path.join(ROOT, "build", "model.vvp")

PARAMETERS = ("a1", "cs1_pf", "cp_pf",
              "gain1_mid_db", "gain1_100_db", "gain1_200_db", "gain1_300_db", "gain1_edge_db",
              "gain2_mid_db", "gain2_100_db", "gain2_200_db", "gain2_300_db", "gain2_edge_db",
              "tau1_ns", "slew1_v_per_us",
              "cmp_offset_mv", "cmp_hyst_mv", "ktc_v2", "white_v2",
              "flicker_v2_1hz", "carry1", "retain1", "retain2")
OPTIONAL = ("ota1_offset_mv", "ota1_residual_mv")

USE_CASE_1 = (0.5, -0.25, 0.125)
USE_CASE_FRAMES = 64

TONE_AMPLITUDE = 0.5            # -6 dBFS
SETTLE_FRAMES = 1024
SEED = 1

RUN_LEVELS = (0.8, -0.8, 0.7, -0.7, 0.6, -0.6, 0.5, -0.5)
RUN_FRAMES = 65536


class ModelError(Exception):
    pass


# ------------------------------------------------------------------------------
# Parameter file
# ------------------------------------------------------------------------------
def read_parameters(path):
    """name = value lines; * and # start comments. Unused names are kept."""
    try:
        handle = open(path)
    except OSError as error:
        raise ModelError(f"cannot read {path} ({error.strerror})") from None
    values = {}
    with handle:
        for number, line in enumerate(handle, 1):
            text = line.strip()
            if not text or text[0] in "*#":
                continue
            found = re.fullmatch(r"(\w+)\s*=\s*(\S+)", text)
            if not found:
                raise ModelError(f"{path}:{number}: not a 'name = value' line")
            try:
                value = float(found.group(2))
            except ValueError:
                raise ModelError(f"{path}:{number}: {found.group(2)} is not a number") from None
            if not math.isfinite(value):
                raise ModelError(f"{path}:{number}: {found.group(2)} is not finite")
            values[found.group(1)] = value
    missing = [name for name in PARAMETERS if name not in values]
    if missing:
        raise ModelError(f"{path}: no value for {', '.join(missing)}")
    return values


# ------------------------------------------------------------------------------
# Simulation
# ------------------------------------------------------------------------------
def build():
    result = subprocess.run(["make", "-s", "-C", ROOT, "model"],
                            capture_output=True, text=True)
    if result.returncode != 0 or not os.path.isfile(VVP):
        raise ModelError(f"model build failed:\n{result.stdout}{result.stderr}")


def simulate(parameters, folder, frames, offsets=(0.0, 0.0, 0.0), amplitudes=(0.0, 0.0, 0.0),
             bins=(0, 0, 0), points=spectrum.POINTS, settle=0, noise=False, seed=SEED,
             chop=None):
    """Bits of every channel after the settling frames, as a 3 x frames array.
    chop of None leaves OTA1's chopper at the model's own default."""
    os.makedirs(folder, exist_ok=True)
    bits_path = os.path.join(folder, "bits.txt")
    if os.path.exists(bits_path):
        os.remove(bits_path)

    arguments = ["vvp", "-n", VVP]
    arguments += [f"+{name}={parameters[name]:.12g}" for name in PARAMETERS + OPTIONAL
                  if name in parameters]
    arguments += [f"+noise={int(bool(noise))}", f"+seed={seed}", f"+frames={frames}",
                  f"+settle={settle}", f"+points={points}", f"+bits={bits_path}"]
    if chop is not None:
        arguments.append(f"+chop={int(bool(chop))}")
    for channel in range(3):
        arguments += [f"+offset{channel + 1}={offsets[channel]:.12g}",
                      f"+amplitude{channel + 1}={amplitudes[channel]:.12g}",
                      f"+bin{channel + 1}={bins[channel]}"]

    started = time.monotonic()
    result = subprocess.run(arguments, capture_output=True, text=True)
    elapsed = time.monotonic() - started
    with open(os.path.join(folder, "vvp.log"), "w") as handle:
        handle.write(result.stdout + result.stderr)
    if result.returncode != 0 or f"frames = {frames}" not in result.stdout:
        raise ModelError(f"model simulation failed (exit {result.returncode}):\n"
                         f"{result.stdout[-2000:]}{result.stderr[-2000:]}")

    try:
        bits = spectrum.load_bits(bits_path)
    except spectrum.MeasurementError as error:
        raise ModelError(str(error)) from None
    if bits.shape[1] != frames:
        raise ModelError(f"{bits_path}: {bits.shape[1]} frames, {frames} expected")
    peaks = dict(re.findall(r"^(int[12]_peak_v) = (\S+)$", result.stdout, re.MULTILINE))
    return bits, {name: float(value) for name, value in peaks.items()}, elapsed


# ------------------------------------------------------------------------------
# Modes
# ------------------------------------------------------------------------------
def use_case_1(parameters, folder, frames=USE_CASE_FRAMES, chop=None):
    bits, _, _ = simulate(parameters, folder, frames, offsets=USE_CASE_1, chop=chop)
    return {f"density_ch{channel + 1}": float(np.mean(row)) for channel, row in enumerate(bits)}


def tones(parameters, folder, seed=SEED, noise=True, chop=None):
    bits, peaks, elapsed = simulate(parameters, folder, spectrum.POINTS,
                                    amplitudes=(TONE_AMPLITUDE,) * 3, bins=spectrum.BINS,
                                    settle=SETTLE_FRAMES, noise=noise, seed=seed, chop=chop)
    try:
        result = spectrum.figures(bits, spectrum.BINS, spectrum.POINTS)
    except spectrum.MeasurementError as error:
        raise ModelError(str(error)) from None
    result.update(peaks)
    result["run_s"] = elapsed
    return result


def longest_run(row):
    """Longest run of equal decisions in a row of +1 and -1."""
    values = np.asarray(row)
    if values.ndim != 1 or values.size == 0:
        raise ModelError("a run length needs one non-empty row of decisions")
    if not np.all(np.isin(values, (-1, 1))):
        raise ModelError("decisions must be +1 or -1")
    edges = np.flatnonzero(np.diff(values)) + 1
    bounds = np.concatenate(([0], edges, [values.size]))
    return int(np.max(np.diff(bounds)))


def run_lengths(parameters, folder, levels=RUN_LEVELS, frames=RUN_FRAMES, seed=SEED, chop=None):
    """Longest run of each channel at each DC level, all three channels at the level."""
    result = {}
    for level in levels:
        bits, _, _ = simulate(parameters, os.path.join(folder, f"level_{level:+.3f}"), frames,
                              offsets=(level,) * 3, noise=True, seed=seed, chop=chop)
        result[level] = [longest_run(row) for row in bits]
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("mode", choices=("uc1", "sndr", "runs"))
    parser.add_argument("--params", required=True, help="characterisation parameter file")
    parser.add_argument("--out", default=os.path.join(ROOT, "build", "model_run"))
    parser.add_argument("--seed", type=int, default=SEED)
    parser.add_argument("--frames", type=int, default=USE_CASE_FRAMES,
                        help="frames from reset in use case 1")
    parser.add_argument("--chop", type=int, choices=(0, 1),
                        help="OTA1's chopper off or on; the model's default when left out")
    parser.add_argument("--noise", type=int, choices=(0, 1), default=1,
                        help="noise parts on or off in the sndr mode")
    args = parser.parse_args(argv)

    try:
        parameters = read_parameters(args.params)
        build()
        if args.mode == "runs":
            for level, lengths in run_lengths(parameters, args.out, seed=args.seed,
                                              chop=args.chop).items():
                print(f"longest_run {level:+.3f} = {' '.join(str(length) for length in lengths)}")
            return 0
        if args.mode == "uc1":
            result = use_case_1(parameters, args.out, args.frames, args.chop)
            names = ("density_ch1", "density_ch2", "density_ch3")
        else:
            result = tones(parameters, args.out, args.seed, bool(args.noise), args.chop)
            names = ("sndr_db", "crosstalk_db", "sndr_ch1", "sndr_ch2", "sndr_ch3",
                     "int1_peak_v", "int2_peak_v", "run_s")
    except ModelError as error:
        print(f"run_model: {error}", file=sys.stderr)
        return 1

    for name in names:
        if name not in result:
            print(f"run_model: no {name} from the run", file=sys.stderr)
            return 1
        print(f"{name} = {result[name]:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
