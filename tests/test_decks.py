# ==============================================================================
# test_decks.py : deck writer and log reader
# ==============================================================================
import os
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import decks  # noqa: E402

CASES = os.path.join(HERE, "cases", "decks")


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------
def written(tmp_path, params=None, template="top.sp"):
    (tmp_path / "build").mkdir(exist_ok=True)
    (tmp_path / "build" / "seq.vvp").write_text("")
    root = str(tmp_path)
    os.makedirs(os.path.join(root, "tests", "cases"), exist_ok=True)
    link = os.path.join(root, "tests", "cases", "decks")
    if not os.path.exists(link):
        os.symlink(CASES, link)
    path = decks.write(os.path.join(CASES, template), root, root, "/h/header.spice",
                       "/h/cells.spice", params)
    return open(path).read().splitlines()


def test_header_and_netlist_follow_the_title(tmp_path):
    lines = written(tmp_path)
    assert lines[0] == "Test deck with one project include"
    assert lines[1] == ".include /h/header.spice"
    assert lines[2] == ".include /h/cells.spice"
    assert lines[3].endswith("sg13g2_stdcell.spice")


def test_project_include_is_written_in_place(tmp_path):
    lines = written(tmp_path)
    assert "r1 a b 1k" in lines
    assert not any("$ROOT" in line for line in lines)


def test_sequencer_is_reached_through_a_link(tmp_path):
    lines = written(tmp_path)
    assert any('sim_args = ["seq.vvp"]' in line for line in lines)
    assert os.path.islink(tmp_path / "seq.vvp")


def test_param_is_replaced_once(tmp_path):
    lines = written(tmp_path, {"frames": 8})
    assert ".param frames = 8" in lines
    assert ".param tstop  = {frames*1u}" in lines


def test_unknown_param_fails(tmp_path):
    with pytest.raises(decks.DeckError):
        written(tmp_path, {"count": 8})


def test_deck_without_title_fails(tmp_path):
    with pytest.raises(decks.DeckError):
        written(tmp_path, template="notitle.sp")


def test_missing_include_fails(tmp_path):
    with pytest.raises(decks.DeckError):
        decks.inline(os.path.join(CASES, "top.sp"), "/nonexistent")


# ------------------------------------------------------------------------------
# Log
# ------------------------------------------------------------------------------
def test_values_are_read():
    text = "Note: something\nsettle_ns = 87.5\nstep_v = -2.5e-01\n"
    assert decks.check_log(text, ["settle_ns"]) == {"settle_ns": 87.5, "step_v": -0.25}


def test_missing_value_fails():
    with pytest.raises(decks.DeckError):
        decks.check_log("settle_ns = 87.5\n", ["step_v"])


@pytest.mark.parametrize("line", ["Error: no such vector vout", "doAnalyses: TRAN:  Timestep too small",
                                  " meas tran t_last when error=1 cross=last failed!", "simulation(s) aborted"])
def test_ngspice_failures_fail(line):
    with pytest.raises(decks.DeckError):
        decks.check_log(f"settle_ns = 87.5\n{line}\n", ["settle_ns"])


def test_testbench_tally_is_no_failure():
    assert decks.check_log("26966 passed, 0 failed\nfailures = 0\n", ["failures"]) == {"failures": 0}


def test_garbled_value_is_not_read():
    with pytest.raises(decks.DeckError):
        decks.check_log("settle_ns = 8x7\n", ["settle_ns"])
