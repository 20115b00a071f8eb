# ==============================================================================
# test_density.py : known answers for the modulator measurement
# ==============================================================================
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import density  # noqa: E402

SUPPLY = 1.2
NAMES = ["time", "v(frame)", "v(bit1)", "v(bit2)", "v(bit3)", "i(vdda)",
         "v(xdut.op1)", "v(xdut.on1)", "v(xdut.op2)", "v(xdut.on2)"]


# ------------------------------------------------------------------------------
# Synthetic run
# ------------------------------------------------------------------------------
def synthetic_run(patterns, frames=70, current=-0.5e-3, swing=(0.3, -0.2)):
    """Frame pulses with given bit patterns, a steady supply current and swings."""
    period, width, edge = 1.0, 0.25, 0.01
    points = []
    for index in range(frames):
        start = 1.0 + index * period
        bits = [pattern[index % len(pattern)] for pattern in patterns]
        for offset, high in ((0.0, 0), (edge, 1), (width, 1), (width + edge, 0)):
            level = SUPPLY * high
            points.append([start + offset, level] + [SUPPLY * bit * high for bit in bits])
    points.insert(0, [0.0, 0.0, 0.0, 0.0, 0.0])
    table = np.array(points)
    time = table[:, 0]
    rows = len(time)
    columns = [time, table[:, 1], table[:, 2], table[:, 3], table[:, 4],
               np.full(rows, current),
               0.6 + np.where(np.arange(rows) == rows // 2, swing[0], 0.0),
               np.full(rows, 0.6),
               0.6 + np.where(np.arange(rows) == rows // 3, swing[1], 0.0),
               np.full(rows, 0.6)]
    return dict(zip(NAMES, columns))


def write_table(folder, table):
    path = os.path.join(folder, "modulator.dat")
    data = np.column_stack([table[name] for name in NAMES])
    np.savetxt(path, data, header=" ".join(NAMES), comments="")
    deck = os.path.join(folder, "run.sp")
    with open(deck, "w") as handle:
        handle.write("* deck\n")
    written = os.path.getmtime(path)
    os.utime(deck, (written - 12.5, written - 12.5))
    write_statistics(folder)
    return path


RUSAGE = """Total iterations = 4215
Transient iterations = 4215
Transient timepoints = 1405
Accepted timepoints = 1000
Rejected timepoints = 405
Total analysis time (seconds) = 12.1
"""

INVENTORY = """
Circuit Inventory

Vsource: 14
PSP103VA: 393
R3_CMC: 12
Capacitor: 40
"""


def write_statistics(folder, rusage=RUSAGE, inventory=INVENTORY):
    for name, text in (("rusage.txt", rusage), ("inventory.txt", inventory)):
        if text is not None:
            with open(os.path.join(folder, name), "w") as handle:
                handle.write(text)


THREE_QUARTERS = [1, 1, 1, 0]
ONE_QUARTER = [1, 0, 0, 0]
HALF = [1, 0]


# ------------------------------------------------------------------------------
# Densities
# ------------------------------------------------------------------------------
def test_known_densities():
    table = synthetic_run([THREE_QUARTERS, ONE_QUARTER, HALF])
    result = density.figures(table, [0.5, -0.5, 0.0], SUPPLY)
    assert result["density_ch1"] == pytest.approx(0.5)
    assert result["density_ch2"] == pytest.approx(-0.5)
    assert result["density_ch3"] == pytest.approx(0.0)
    for channel in (1, 2, 3):
        assert result[f"err_ch{channel}"] == pytest.approx(0.0)


def test_factor_of_two_is_caught():
    table = synthetic_run([THREE_QUARTERS, HALF, HALF])
    result = density.figures(table, [0.25, 0.0, 0.0], SUPPLY)
    assert result["err_ch1"] == pytest.approx(0.25)


def test_swapped_sign_is_caught():
    table = synthetic_run([ONE_QUARTER, HALF, HALF])
    result = density.figures(table, [0.5, 0.0, 0.0], SUPPLY)
    assert result["err_ch1"] == pytest.approx(1.0)


def test_only_first_frames_count():
    table = synthetic_run([[1] * 64 + [0] * 6, HALF, HALF], frames=70)
    result = density.figures(table, [1.0, 0.0, 0.0], SUPPLY)
    assert result["err_ch1"] == pytest.approx(0.0)


def test_short_run_fails():
    table = synthetic_run([HALF, HALF, HALF], frames=40)
    with pytest.raises(density.MeasurementError):
        density.figures(table, [0.0, 0.0, 0.0], SUPPLY)


# ------------------------------------------------------------------------------
# Current and swing
# ------------------------------------------------------------------------------
def test_current_is_drawn_current_in_milliamps():
    table = synthetic_run([HALF, HALF, HALF], current=-0.42e-3)
    result = density.figures(table, [0.0, 0.0, 0.0], SUPPLY)
    assert result["ianalog_ma"] == pytest.approx(0.42)


def test_current_window_is_time_weighted():
    time = np.array([0.0, 1.0, 1.1, 4.0])
    current = np.array([-1.0, -1.0, -3.0, -3.0])
    assert density.mean_current(time, current, 2.0, 4.0) == pytest.approx(3.0)
    assert density.mean_current(time, current, 0.0, 1.0) == pytest.approx(1.0)


@pytest.mark.parametrize("swing", [(0.3, -0.2), (-0.3, 0.2)])
def test_peak_swing_takes_largest_magnitude(swing):
    table = synthetic_run([HALF, HALF, HALF], swing=swing)
    result = density.figures(table, [0.0, 0.0, 0.0], SUPPLY)
    assert result["int1_swing_v"] == pytest.approx(0.3)
    assert result["int2_swing_v"] == pytest.approx(0.2)


# ------------------------------------------------------------------------------
# Files
# ------------------------------------------------------------------------------
def test_main_prints_figures(tmp_path, capsys):
    write_table(tmp_path, synthetic_run([THREE_QUARTERS, ONE_QUARTER, HALF]))
    code = density.main(["--inputs", "0.5", "-0.25", "0.125",
                         "--folder", str(tmp_path), "--supply", str(SUPPLY)])
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert code == 0
    assert float(printed["err_ch2"]) == pytest.approx(0.25)
    assert float(printed["err_ch3"]) == pytest.approx(0.125)
    assert float(printed["run_s"]) == pytest.approx(12.5)
    assert float(printed["devices"]) == 393


def main_figures(folder, capsys):
    code = density.main(["--inputs", "0", "0", "0", "--folder", str(folder),
                         "--supply", str(SUPPLY)])
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    return code, printed


# ------------------------------------------------------------------------------
# Run cost
# ------------------------------------------------------------------------------
def test_points_count_accepted_and_rejected(tmp_path):
    with open(tmp_path / "rusage.txt", "w") as handle:
        handle.write(RUSAGE)
    assert density.time_points(str(tmp_path / "rusage.txt")) == 1405


def test_points_per_microsecond_of_the_run(tmp_path, capsys):
    table = synthetic_run([HALF, HALF, HALF])
    write_table(tmp_path, table)
    code, printed = main_figures(tmp_path, capsys)
    assert code == 0
    simulated_us = table["time"][-1] * 1e6
    assert float(printed["points_per_us"]) == pytest.approx(1405 / simulated_us, rel=1e-5)


def test_devices_count_mos_types_only(tmp_path):
    with open(tmp_path / "inventory.txt", "w") as handle:
        handle.write(INVENTORY + "BSIM4: 7\n")
    assert density.mos_devices(str(tmp_path / "inventory.txt")) == 400


@pytest.mark.parametrize("rusage, inventory", [
    (None, INVENTORY),
    (RUSAGE, None),
    (RUSAGE.replace("Rejected timepoints = 405", "Rejected timepoints = many"), INVENTORY),
    (RUSAGE.replace("Accepted", "Kept"), INVENTORY),
    (RUSAGE, INVENTORY.replace("PSP103VA: 393", "PSP103VA: none")),
    (RUSAGE, "Circuit Inventory\n\nVsource: 14\n"),
])
def test_missing_or_garbled_statistics_fail(tmp_path, capsys, rusage, inventory):
    write_table(tmp_path, synthetic_run([HALF, HALF, HALF]))
    for name in ("rusage.txt", "inventory.txt"):
        os.remove(tmp_path / name)
    write_statistics(tmp_path, rusage, inventory)
    code, printed = main_figures(tmp_path, capsys)
    assert code == 1
    assert "points_per_us" not in printed and "devices" not in printed


def test_missing_table_fails(tmp_path):
    code = density.main(["--inputs", "0", "0", "0", "--folder", str(tmp_path),
                         "--supply", str(SUPPLY)])
    assert code == 1


def test_garbled_row_fails(tmp_path):
    path = write_table(tmp_path, synthetic_run([HALF, HALF, HALF]))
    with open(path, "a") as handle:
        handle.write("1e-3 0.0 garbled\n")
    with pytest.raises(density.MeasurementError):
        density.load_table(path)


def test_repeated_instant_keeps_last_point(tmp_path):
    path = tmp_path / "table.dat"
    path.write_text("time v(a)\n0 0.1\n1e-9 0.2\n1e-9 0.3\n1e-9 0.4\n2e-9 0.5\n")
    table = density.load_table(str(path))
    assert list(table["time"]) == [0, 1e-9, 2e-9]
    assert list(table["v(a)"]) == [0.1, 0.4, 0.5]


def test_time_running_backwards_fails(tmp_path):
    path = tmp_path / "table.dat"
    path.write_text("time v(a)\n0 0.1\n2e-9 0.2\n1e-9 0.3\n")
    with pytest.raises(density.MeasurementError):
        density.load_table(str(path))


def test_missing_deck_fails(tmp_path):
    write_table(tmp_path, synthetic_run([HALF, HALF, HALF]))
    os.remove(os.path.join(tmp_path, "run.sp"))
    code = density.main(["--inputs", "0", "0", "0", "--folder", str(tmp_path),
                         "--supply", str(SUPPLY)])
    assert code == 1


def test_table_older_than_deck_fails(tmp_path):
    path = write_table(tmp_path, synthetic_run([HALF, HALF, HALF]))
    written = os.path.getmtime(path)
    os.utime(os.path.join(tmp_path, "run.sp"), (written + 1, written + 1))
    with pytest.raises(density.MeasurementError):
        density.elapsed_seconds(str(tmp_path))
