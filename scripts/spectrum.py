#!/usr/bin/env python3
# ==============================================================================
# spectrum.py : SNDR and crosstalk of the model's bitstreams
# ==============================================================================
"""Prints each channel's SNDR in 2048 Hz and the worst crosstalk between channels."""

import argparse
import sys

import numpy as np

POINTS = 2 ** 18
RATE_HZ = 524288.0
BAND_HZ = 2048.0
BINS = (25, 35, 45)

# A coherent tone under a Hann window fills its own bin and one on each side,
# and the window's sidelobes fall at 18 dB an octave, so the shaped noise far
# above the band does not leak into it. DC and the first bins carry the offset
# and the flicker below one bin, which the band leaves out.
TONE_HALF_WIDTH = 1
LOWEST_BIN = 3


class MeasurementError(Exception):
    pass


# ------------------------------------------------------------------------------
# Input
# ------------------------------------------------------------------------------
def load_bits(path, channels=3):
    """Rows of +1/-1, one a frame, one column a channel."""
    rows = []
    try:
        handle = open(path)
    except OSError as error:
        raise MeasurementError(f"cannot read {path} ({error.strerror})") from None
    with handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != channels or any(field not in ("1", "-1", "+1") for field in fields):
                raise MeasurementError(f"{path}:{number}: not {channels} values of +1 or -1")
            rows.append([int(field) for field in fields])
    if not rows:
        raise MeasurementError(f"{path} holds no bits")
    return np.array(rows, dtype=float).T


# ------------------------------------------------------------------------------
# Spectrum
# ------------------------------------------------------------------------------
def power_spectrum(samples):
    """One-sided power per bin, so that a tone's bins add to its mean square."""
    count = len(samples)
    window = np.hanning(count + 1)[:count]
    spectrum = np.fft.rfft(samples * window)
    power = 2.0 * np.abs(spectrum) ** 2 / (count * np.sum(window ** 2))
    power[0] /= 2.0
    return power


def tone_slice(bin_index):
    return slice(bin_index - TONE_HALF_WIDTH, bin_index + TONE_HALF_WIDTH + 1)


def band_edge(count, rate_hz=RATE_HZ, band_hz=BAND_HZ):
    return int(round(band_hz * count / rate_hz))


def sndr_db(power, bin_index, edge):
    if not LOWEST_BIN + TONE_HALF_WIDTH <= bin_index <= edge - TONE_HALF_WIDTH:
        raise MeasurementError(f"tone bin {bin_index} lies outside the band")
    signal = np.sum(power[tone_slice(bin_index)])
    band = power[LOWEST_BIN:edge + 1].copy()
    band[tone_slice(bin_index - LOWEST_BIN)] = 0.0
    noise = np.sum(band)
    if signal <= 0.0 or noise <= 0.0:
        raise MeasurementError("no signal or no noise in the band")
    return 10.0 * np.log10(signal / noise)


def figures(bits, bins=BINS, points=POINTS, rate_hz=RATE_HZ):
    bits = np.asarray(bits, dtype=float)
    if bits.ndim != 2 or bits.shape[0] != len(bins):
        raise MeasurementError(f"{len(bins)} channels needed")
    if bits.shape[1] < points:
        raise MeasurementError(f"{bits.shape[1]} samples a channel, {points} needed")
    if len(set(bins)) != len(bins):
        raise MeasurementError("every channel needs its own tone bin")

    spectra = [power_spectrum(row[-points:]) for row in bits]
    edge = band_edge(points, rate_hz)
    result = {}
    for channel, (power, bin_index) in enumerate(zip(spectra, bins), 1):
        result[f"sndr_ch{channel}"] = sndr_db(power, bin_index, edge)

    # Power at one channel's tone bin in another channel, over that tone's power
    worst = -np.inf
    for source, bin_index in enumerate(bins):
        tone = np.sum(spectra[source][tone_slice(bin_index)])
        for victim in range(len(bins)):
            if victim != source:
                leaked = np.sum(spectra[victim][tone_slice(bin_index)])
                worst = max(worst, 10.0 * np.log10(leaked / tone))
    result["sndr_db"] = min(result[f"sndr_ch{channel}"] for channel in range(1, len(bins) + 1))
    result["crosstalk_db"] = worst
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bits", help="bit file, one frame a line, one column a channel")
    parser.add_argument("--bins", type=int, nargs=3, default=list(BINS))
    parser.add_argument("--points", type=int, default=POINTS)
    args = parser.parse_args(argv)

    try:
        bits = load_bits(args.bits, len(args.bins))
        result = figures(bits, args.bins, args.points)
    except MeasurementError as error:
        print(f"spectrum: {error}", file=sys.stderr)
        return 1

    for name in ("sndr_db", "crosstalk_db", "sndr_ch1", "sndr_ch2", "sndr_ch3"):
        print(f"{name} = {result[name]:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
