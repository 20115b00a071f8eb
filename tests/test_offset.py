# ==============================================================================
# test_offset.py : known answers for the channel offset measurement
# ==============================================================================
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import density  # noqa: E402
import offset  # noqa: E402

SUPPLY = 1.2
TICK = offset.TICK
FRAME = 64 * TICK


# ------------------------------------------------------------------------------
# Synthetic zero-input run
# ------------------------------------------------------------------------------
def synthetic_run(offsets_mv, gain=0.25, frames=8, patterns=None):
    """Frame markers, framed bits and integrator 1's state for known offsets.

    Channel k transfers at tick 9 of slot k with y = +1 or -1 from its
    pattern, and the framed bit of frame n is shown from the idle slot of
    frame n until the next one.
    """
    patterns = patterns or [(1, -1), (-1, 1, 1, -1), (1, 1, -1, -1)]
    first = 2e-6
    edges = []
    for index in range(frames):
        idle = first + index * FRAME
        for channel in range(1, 4):
            y = patterns[channel - 1][index % len(patterns[channel - 1])]
            transfer = idle - (4 - channel) * 16 * TICK + 9 * TICK
            edges.append((transfer, channel, gain * (offsets_mv[channel - 1] * 1e-3 - 0.5 * y), y))

    # OTA1's output shows the state of the channel whose slot is running
    time = np.arange(0.0, first + frames * FRAME, TICK / 8)
    channel_states = np.zeros((4, time.size))
    for transfer, channel, step, _ in edges:
        channel_states[channel] += np.where(time >= transfer, step, 0.0)
    slot = (np.floor((time - first) / (16 * TICK)).astype(int) % 4 + 4) % 4
    state = channel_states[slot, np.arange(time.size)]

    marker = np.zeros_like(time)
    bits = [np.zeros_like(time) for _ in range(3)]
    for index in range(frames):
        idle = first + index * FRAME
        marker[(time >= idle + 4 * TICK) & (time < idle + 12 * TICK)] = SUPPLY
        for transfer, channel, _, y in edges:
            if idle - FRAME < transfer < idle:
                shown = (time >= idle) & (time < idle + FRAME)
                bits[channel - 1][shown] = SUPPLY if y > 0 else 0.0

    return {"time": time, "v(frame)": marker,
            "v(bit1)": bits[0], "v(bit2)": bits[1], "v(bit3)": bits[2],
            "v(xdut.op1)": 0.6 + state / 2, "v(xdut.on1)": 0.6 - state / 2}


# ------------------------------------------------------------------------------
# Known offsets
# ------------------------------------------------------------------------------
def test_each_channel_reads_its_own_offset():
    result = offset.figures(synthetic_run((3.0, -1.5, 0.4)), SUPPLY)
    assert result["offset_ch1_mv"] == pytest.approx(3.0, abs=1e-3)
    assert result["offset_ch2_mv"] == pytest.approx(-1.5, abs=1e-3)
    assert result["offset_ch3_mv"] == pytest.approx(0.4, abs=1e-3)
    assert result["gain_ch1"] == pytest.approx(0.25, rel=1e-3)


def test_inverting_integrator_gives_the_same_offset():
    result = offset.figures(synthetic_run((3.0, -1.5, 0.4), gain=-0.25), SUPPLY)
    assert result["offset_ch1_mv"] == pytest.approx(3.0, abs=1e-3)
    assert result["gain_ch2"] == pytest.approx(-0.25, rel=1e-3)


@pytest.mark.parametrize("offsets, worst", [((2.0, -5.0, 1.0), 5.0), ((-5.0, 2.0, 1.0), 5.0),
                                            ((1.0, 2.0, -4.5), 4.5)])
def test_worst_is_the_largest_magnitude(offsets, worst):
    result = offset.figures(synthetic_run(offsets), SUPPLY)
    assert result["offset_worst_mv"] == pytest.approx(worst, abs=1e-3)


def test_fit_recovers_gain_and_offset():
    signs = np.array([1, -1, -1, 1, 1, -1])
    steps = 0.25 * (2e-3 - 0.5 * signs)
    value, gain = offset.fit_offset(steps, signs)
    assert value == pytest.approx(2e-3)
    assert gain == pytest.approx(0.25)


# ------------------------------------------------------------------------------
# Bad input
# ------------------------------------------------------------------------------
def test_one_sided_decisions_fail():
    with pytest.raises(offset.MeasurementError):
        offset.fit_offset([0.1, 0.1, 0.1, 0.1], [1, 1, 1, 1])


def test_too_few_frames_fail():
    with pytest.raises(offset.MeasurementError):
        offset.figures(synthetic_run((1.0, 1.0, 1.0), frames=3), SUPPLY)


def test_missing_column_fails():
    table = synthetic_run((1.0, 1.0, 1.0))
    del table["v(xdut.on1)"]
    with pytest.raises(density.MeasurementError):
        offset.figures(table, SUPPLY)


def test_missing_table_fails(tmp_path):
    assert offset.main([str(tmp_path / "none.dat"), "--supply", "1.2"]) == 1
