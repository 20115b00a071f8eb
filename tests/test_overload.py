# ==============================================================================
# test_overload.py : known answers for the stepped-overload measurement
# ==============================================================================
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import density  # noqa: E402
import overload  # noqa: E402

SUPPLY = 1.2
TICK = overload.offset.TICK
SLOT = 16 * TICK
FRAME = 64 * TICK
FIRST = 2e-6
FRAMES = 64

# Channel 1 steps inside frame 20, and frame 22 is the first whose sample
# (54 ticks ahead of its marker) follows the step.
STEP_TIME = FIRST + 20.3 * FRAME
STEP_FRAME = 22

RECOVERING = [-1] * (STEP_FRAME + 10) + [1, 1, 1, -1] * 16
STEADY_2 = [1, -1, -1, -1]
STEADY_3 = [1, -1]


# ------------------------------------------------------------------------------
# Synthetic runs
# ------------------------------------------------------------------------------
def synthetic_run(streams, kicks=None, plates=None, shift=0.0, frames=FRAMES + 1):
    """Markers, framed bits, integrator states, channel 1's source and plates.

    Each channel's state is 10 mV times its frame number in both integrators
    through its own slot, plus kicks[(channel, stage, frame)] volts.
    """
    kicks = kicks or {}
    plates = plates or {}
    time = np.arange(0.0, FIRST + frames * FRAME, TICK / 4) + shift
    marker = np.zeros_like(time)
    bits = [np.zeros_like(time) for _ in range(3)]
    stages = [np.zeros_like(time), np.zeros_like(time)]
    for index in range(frames):
        idle = FIRST + index * FRAME + shift
        marker[(time >= idle + 4 * TICK) & (time < idle + 12 * TICK)] = SUPPLY
        shown = (time >= idle) & (time < idle + FRAME)
        for channel in range(3):
            stream = streams[channel]
            bits[channel][shown] = SUPPLY if stream[index % len(stream)] > 0 else 0.0
            start = idle - (3 - channel) * SLOT
            inside = (time >= start) & (time < start + SLOT)
            for stage in (1, 2):
                kick = kicks.get((channel + 1, stage, index), 0.0)
                stages[stage - 1][inside] = 0.01 * index + kick

    source = np.where(time < STEP_TIME, 1.2, 0.5) * 0.25
    table = {"time": time, "v(frame)": marker,
             "v(bit1)": bits[0], "v(bit2)": bits[1], "v(bit3)": bits[2],
             "v(xdut.op1)": 0.6 + stages[0] / 2, "v(xdut.on1)": 0.6 - stages[0] / 2,
             "v(xdut.op2)": 0.6 + stages[1] / 2, "v(xdut.on2)": 0.6 - stages[1] / 2,
             "v(sp1)": 0.6 + source / 2, "v(sn1)": 0.6 - source / 2,
             "v(vdda)": np.full(time.size, SUPPLY)}
    for name in overload.PLATES:
        values = np.full(time.size, 0.6)
        if name in plates:
            values[time.size // 2] = plates[name]
        table[name] = values
    return table


def reference_run():
    return synthetic_run([[1, 1, 1, -1], STEADY_2, STEADY_3])


def overload_run(**options):
    return synthetic_run([RECOVERING, STEADY_2, STEADY_3], **options)


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------
def test_recovery_and_quiet_channels():
    kicks = {(2, 1, 30): 1.5e-3, (3, 2, 40): -0.7e-3}
    result = overload.figures(overload_run(kicks=kicks), reference_run(), SUPPLY, 0.5)
    assert result["ch1_step_frame"] == STEP_FRAME
    assert result["ch1_recovered"] == 1
    assert result["ch1_recovery_frames"] == 8
    assert result["ch2_int1_diff_mv"] == pytest.approx(1.5)
    assert result["ch2_int2_diff_mv"] == pytest.approx(0.0)
    assert result["ch3_int1_diff_mv"] == pytest.approx(0.0)
    assert result["ch3_int2_diff_mv"] == pytest.approx(0.7)
    assert result["state_diff_mv"] == pytest.approx(1.5)
    assert result["ch2_mean"] == pytest.approx(-0.5)
    assert result["ch3_mean"] == pytest.approx(0.0)
    assert result["ch2_mean_shift"] == pytest.approx(0.0)


def test_recovery_counts_from_the_step():
    late = [-1] * (STEP_FRAME + 20) + [1, 1, 1, -1] * 16
    table = synthetic_run([late, STEADY_2, STEADY_3])
    result = overload.figures(table, reference_run(), SUPPLY, 0.5)
    assert result["ch1_recovery_frames"] == 18


def test_no_recovery_is_reported():
    table = synthetic_run([[-1], STEADY_2, STEADY_3])
    result = overload.figures(table, reference_run(), SUPPLY, 0.5)
    assert result["ch1_recovered"] == 0
    assert result["ch1_recovery_frames"] == FRAMES - STEP_FRAME


def test_moved_mean_is_reported():
    table = synthetic_run([RECOVERING, [1, 1, -1, -1], STEADY_3])
    result = overload.figures(table, reference_run(), SUPPLY, 0.5)
    assert result["ch2_mean_shift"] == pytest.approx(0.5)


# ------------------------------------------------------------------------------
# Worst values in both orders
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("larger, smaller", [(2, 3), (3, 2)])
def test_worst_channel_in_both_orders(larger, smaller):
    kicks = {(larger, 2, 12): -2.4e-3, (smaller, 1, 50): 0.9e-3}
    result = overload.figures(overload_run(kicks=kicks), reference_run(), SUPPLY, 0.5)
    assert result["state_diff_mv"] == pytest.approx(2.4)
    assert result[f"ch{larger}_int2_diff_mv"] == pytest.approx(2.4)
    assert result[f"ch{smaller}_int1_diff_mv"] == pytest.approx(0.9)


@pytest.mark.parametrize("first, second", [(0, 20), (20, 0)])
def test_worst_plate_in_both_orders(first, second):
    low, lower = overload.PLATES[first], overload.PLATES[second]
    plates = {low: -0.05, lower: -0.21}
    result = overload.figures(overload_run(plates=plates), reference_run(), SUPPLY, 0.5)
    assert result["plate_min_v"] == pytest.approx(-0.21)
    assert result["plate_min_node"] == lower


@pytest.mark.parametrize("first, second", [(3, 17), (17, 3)])
def test_highest_plate_against_vdda_in_both_orders(first, second):
    plates = {overload.PLATES[first]: SUPPLY + 0.02, overload.PLATES[second]: SUPPLY + 0.13}
    result = overload.figures(overload_run(plates=plates), reference_run(), SUPPLY, 0.5)
    assert result["plate_over_vdda_v"] == pytest.approx(0.13)
    assert result["plate_over_vdda_node"] == overload.PLATES[second]


def test_plates_inside_the_rails_read_negative_excursion():
    result = overload.figures(overload_run(), reference_run(), SUPPLY, 0.5)
    assert result["plate_min_v"] == pytest.approx(0.6)
    assert result["plate_over_vdda_v"] == pytest.approx(-0.6)


# ------------------------------------------------------------------------------
# Inputs that must fail
# ------------------------------------------------------------------------------
def test_runs_out_of_step_fail():
    with pytest.raises(density.MeasurementError):
        overload.figures(overload_run(shift=TICK), reference_run(), SUPPLY, 0.5)


def test_short_run_fails():
    table = synthetic_run([RECOVERING, STEADY_2, STEADY_3], frames=40)
    with pytest.raises(density.MeasurementError):
        overload.figures(table, reference_run(), SUPPLY, 0.5)


def test_source_without_step_fails():
    table = overload_run()
    table["v(sp1)"] = np.full(table["time"].size, 0.6)
    table["v(sn1)"] = np.full(table["time"].size, 0.6)
    with pytest.raises(density.MeasurementError):
        overload.figures(table, reference_run(), SUPPLY, 0.5)


def test_missing_plate_fails():
    table = overload_run()
    del table[overload.PLATES[5]]
    with pytest.raises(density.MeasurementError):
        overload.figures(table, reference_run(), SUPPLY, 0.5)


def write_table(path, table):
    names = list(table)
    data = np.column_stack([table[name] for name in names])
    np.savetxt(path, data, header=" ".join(names), comments="")


def test_main_prints_figures(tmp_path, capsys):
    write_table(tmp_path / "overload.dat", overload_run())
    write_table(tmp_path / "modulator.dat", reference_run())
    code = overload.main(["--overload", str(tmp_path), "--reference", str(tmp_path),
                          "--supply", str(SUPPLY)])
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert code == 0
    assert int(printed["ch1_recovery_frames"]) == 8
    assert float(printed["state_diff_mv"]) == pytest.approx(0.0)


def test_missing_run_fails(tmp_path, capsys):
    write_table(tmp_path / "overload.dat", overload_run())
    code = overload.main(["--overload", str(tmp_path), "--reference", str(tmp_path / "none"),
                          "--supply", str(SUPPLY)])
    assert code == 1
    assert "no table" in capsys.readouterr().err


def test_garbled_run_fails(tmp_path):
    write_table(tmp_path / "modulator.dat", reference_run())
    with open(tmp_path / "overload.dat", "w") as handle:
        handle.write("time v(frame)\n0 0\n1e-9 nonsense\n")
    code = overload.main(["--overload", str(tmp_path), "--reference", str(tmp_path),
                          "--supply", str(SUPPLY)])
    assert code == 1
