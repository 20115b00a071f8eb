# ==============================================================================
# test_offset_table.py : known answers for the offset statistics
# ==============================================================================
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import offset_table  # noqa: E402


def write_samples(folder, corner, values):
    for number, (first, second, third) in enumerate(values, start=1):
        path = folder / f"{corner}_sample_{number}"
        path.mkdir()
        (path / "command.log").write_text(
            f"offset_ch1_mv = {first}\ngain_ch1 = 0.25\noffset_ch2_mv = {second}\n"
            f"offset_ch3_mv = {third}\noffset_worst_mv = 9\n")


def test_mean_and_worst_with_sign_and_sample(tmp_path):
    write_samples(tmp_path, "tt", [(0.1, -0.4, 0.2), (-0.3, 0.2, 0.2), (0.5, 0.1, -0.2)])
    rows = offset_table.table(str(tmp_path), 3, corners=("tt",))
    assert rows[0][2] == pytest.approx(0.1)
    assert rows[0][3:] == (0.5, 3)
    assert rows[1][2] == pytest.approx(-0.1 / 3)
    assert rows[1][3:] == (-0.4, 1)


def test_worst_does_not_depend_on_order(tmp_path):
    write_samples(tmp_path, "tt", [(0.5, 0, 0), (-0.3, 0, 0), (0.1, 0, 0)])
    assert offset_table.table(str(tmp_path), 3, corners=("tt",))[0][3:] == (0.5, 1)


def test_missing_sample_fails(tmp_path):
    write_samples(tmp_path, "tt", [(0.1, 0.1, 0.1)])
    with pytest.raises(offset_table.TableError):
        offset_table.table(str(tmp_path), 2, corners=("tt",))


def test_garbled_log_fails(tmp_path):
    path = tmp_path / "tt_sample_1"
    path.mkdir()
    (path / "command.log").write_text("offset_ch1_mv = 0.1\noffset_ch2_mv = nan-ish\n")
    with pytest.raises(offset_table.TableError):
        offset_table.table(str(tmp_path), 1, corners=("tt",))
