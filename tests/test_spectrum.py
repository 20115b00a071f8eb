# ==============================================================================
# test_spectrum.py : known answers for the SNDR and crosstalk measurement
# ==============================================================================
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import spectrum  # noqa: E402

POINTS = spectrum.POINTS
BINS = spectrum.BINS
AMPLITUDE = 0.5                  # -6 dBFS
TOLERANCE_DB = 0.2


# ------------------------------------------------------------------------------
# Synthetic channels
# ------------------------------------------------------------------------------
def tone(bin_index, amplitude=AMPLITUDE, phase=0.0):
    n = np.arange(POINTS)
    return amplitude * np.sin(2 * np.pi * bin_index * n / POINTS + phase)


def in_band_noise(sndr_db, seed):
    """Coherent lines spread over the band, with exactly the power that gives sndr_db."""
    lines = np.arange(101, 1000, 9)
    power = AMPLITUDE ** 2 / 2 / 10 ** (sndr_db / 10)
    amplitude = np.sqrt(2 * power / len(lines))
    phases = np.random.default_rng(seed).uniform(0, 2 * np.pi, len(lines))
    return sum(tone(line, amplitude, phase) for line, phase in zip(lines, phases))


def shaped_noise(seed, sigma=0.3):
    """Third-order high-pass noise, strong above the band as in a bitstream."""
    white = np.random.default_rng(seed).normal(0.0, sigma, POINTS + 3)
    return np.diff(white, 3)


def channels(sndr=(80.0, 80.0, 80.0), leaks=None):
    """Three channels with their tones; leaks maps (source, victim) to dB."""
    rows = []
    for index, bin_index in enumerate(BINS):
        rows.append(tone(bin_index) + in_band_noise(sndr[index], seed=index)
                    + shaped_noise(seed=10 + index))
    for (source, victim), level_db in (leaks or {}).items():
        rows[victim] += tone(BINS[source], AMPLITUDE * 10 ** (level_db / 20), phase=1.0)
    return np.array(rows)


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------
def test_known_sndr_with_shaped_noise():
    result = spectrum.figures(channels((80.0, 80.0, 80.0)))
    for channel in (1, 2, 3):
        assert result[f"sndr_ch{channel}"] == pytest.approx(80.0, abs=TOLERANCE_DB)


def test_double_amplitude_is_six_db():
    bits = channels((70.0, 70.0, 70.0))
    bits[0] += tone(BINS[0])
    result = spectrum.figures(bits)
    assert result["sndr_ch1"] == pytest.approx(76.02, abs=TOLERANCE_DB)
    assert result["sndr_ch2"] == pytest.approx(70.0, abs=TOLERANCE_DB)


def test_tone_at_another_channels_bin_is_caught():
    bits = channels()
    bits[0] = tone(BINS[1]) + in_band_noise(80.0, seed=0)
    result = spectrum.figures(bits)
    assert result["sndr_ch1"] < -20.0
    assert result["sndr_db"] == result["sndr_ch1"]


def test_rectangular_window_would_leak():
    # The shaped noise must stay out of the band only because of the window
    bits = channels()
    plain = np.abs(np.fft.rfft(bits[0])) ** 2 * 2 / POINTS ** 2
    band = plain[spectrum.LOWEST_BIN:spectrum.band_edge(POINTS) + 1].copy()
    band[BINS[0] - spectrum.LOWEST_BIN - 1:BINS[0] - spectrum.LOWEST_BIN + 2] = 0
    assert 10 * np.log10(AMPLITUDE ** 2 / 2 / np.sum(band)) < 78.0
    assert spectrum.figures(bits)["sndr_ch1"] == pytest.approx(80.0, abs=TOLERANCE_DB)


# ------------------------------------------------------------------------------
# Worst channel and worst pair
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("order", [(70.0, 85.0, 85.0), (85.0, 85.0, 70.0)])
def test_worst_sndr_in_both_orders(order):
    result = spectrum.figures(channels(order))
    assert result["sndr_db"] == pytest.approx(70.0, abs=TOLERANCE_DB)
    assert max(result[f"sndr_ch{channel}"] for channel in (1, 2, 3)) == \
        pytest.approx(85.0, abs=TOLERANCE_DB)


@pytest.mark.parametrize("leaks", [{(0, 1): -70.0, (1, 2): -95.0},
                                   {(0, 1): -95.0, (1, 2): -70.0},
                                   {(2, 0): -70.0, (0, 1): -95.0}])
def test_worst_crosstalk_in_both_orders(leaks):
    result = spectrum.figures(channels(leaks=leaks))
    assert result["crosstalk_db"] == pytest.approx(-70.0, abs=TOLERANCE_DB)


def test_crosstalk_without_leak_is_low():
    assert spectrum.figures(channels())["crosstalk_db"] < -120.0


# ------------------------------------------------------------------------------
# Bad input
# ------------------------------------------------------------------------------
def write_bits(folder, text):
    path = os.path.join(folder, "bits.txt")
    with open(path, "w") as handle:
        handle.write(text)
    return path


def test_missing_file_fails(tmp_path):
    assert spectrum.main([str(tmp_path / "none.txt")]) == 1


@pytest.mark.parametrize("line", ["1 -1 x", "1 -1", "1 0 -1", "1 -1 1 1", "0.5 -1 1"])
def test_garbled_line_fails(tmp_path, line):
    path = write_bits(tmp_path, "1 -1 1\n" * 10 + line + "\n" + "-1 1 -1\n" * 10)
    with pytest.raises(spectrum.MeasurementError):
        spectrum.load_bits(path)
    assert spectrum.main([path]) == 1


def test_short_record_fails(tmp_path):
    path = write_bits(tmp_path, "1 -1 1\n-1 1 -1\n" * 1000)
    assert spectrum.main([path]) == 1


def test_bit_file_reaches_the_figures(tmp_path):
    rng = np.random.default_rng(3)
    rows = np.where(rng.random((POINTS, 3)) > 0.5, 1, -1)
    path = str(tmp_path / "bits.txt")
    np.savetxt(path, rows, fmt="%d")
    bits = spectrum.load_bits(path)
    assert bits.shape == (3, POINTS)
    assert spectrum.main([path]) == 0
