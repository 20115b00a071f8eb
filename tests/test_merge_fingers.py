# ==============================================================================
# test_merge_fingers.py : known answers for the finger merge
# ==============================================================================
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import merge_fingers  # noqa: E402

CASE = os.path.join(os.path.dirname(__file__), "cases", "fingers.spice")


def merged_case():
    with open(CASE) as handle:
        return merge_fingers.merge(handle.read())


def devices(text):
    found = []
    for line in text.splitlines():
        words = line.split()
        if words and words[0].startswith("X"):
            found.append((tuple(words[1:5]), dict(word.split("=") for word in words[6:])))
    return found


def device(text, nets):
    matches = [parameters for found, parameters in devices(text) if found == nets]
    assert len(matches) == 1
    return matches[0]


# ------------------------------------------------------------------------------
# Known fingers
# ------------------------------------------------------------------------------
def test_four_fingers_merge_to_width_and_count():
    text, counts = merged_case()
    pair = device(text, ("op", "ip", "tail", "vss"))
    assert merge_fingers.value(pair["w"]) == pytest.approx(20e-6)
    assert pair["ng"] == "4"
    assert pair["l"] == "1u"
    assert counts["fingers"] == 7


def test_flipped_finger_gives_its_junctions_to_the_right_side():
    text, _ = merged_case()
    pair = device(text, ("op", "ip", "tail", "vss"))
    assert merge_fingers.value(pair["ad"]) == pytest.approx(4e-12)
    assert merge_fingers.value(pair["as"]) == pytest.approx(8e-12)
    assert merge_fingers.value(pair["pd"]) == pytest.approx(16e-6)


def test_unlike_lengths_stay_apart_and_dummy_is_dropped():
    text, counts = merged_case()
    found = devices(text)
    assert counts["dummies"] == 1
    assert all(nets != ("vss", "vss", "vss", "vss") for nets, _ in found)
    lengths = sorted(parameters["l"] for nets, parameters in found if nets[0] == "on")
    assert lengths == ["1u", "2u"]
    assert counts["devices"] == 3


def test_every_capacitor_is_kept():
    text, counts = merged_case()
    lines = [line for line in text.splitlines() if line.startswith("C")]
    assert counts["capacitors"] == 3
    assert lines == ["Cw0 ip op 1.5e-15", "Cw1 in on 2.5f", "Cw2 tail vss 1e-14"]


def shorted_case():
    with open(os.path.join(os.path.dirname(__file__), "cases", "fingers_shorted.spice")) as handle:
        return merge_fingers.merge(handle.read())


def test_shorted_channel_under_a_live_gate_is_kept():
    text, counts = shorted_case()
    kept = device(text, ("a", "b", "a", "vss"))
    assert merge_fingers.value(kept["w"]) == pytest.approx(2e-6)
    assert counts["dummies"] == 1
    assert all(nets != ("a", "a", "a", "vss") for nets, _ in devices(text))


def test_fingers_of_unlike_width_stay_apart():
    text, counts = shorted_case()
    widths = sorted(merge_fingers.value(parameters["w"]) for nets, parameters in devices(text)
                    if nets[1] == "b" and "c" in (nets[0], nets[2]))
    assert widths == pytest.approx([1e-6, 10e-6])
    wide = [parameters for nets, parameters in devices(text)
            if nets[1] == "b" and merge_fingers.value(parameters["w"]) > 2e-6]
    assert wide[0]["ng"] == "2"
    assert counts["devices"] == 3


# ------------------------------------------------------------------------------
# Bad input
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("broken", [
    "X0 op ip tail vss sg13_lv_nmos ad=1p pd=4u l=1u",
    "X0 op ip tail vss sg13_lv_nmos w=5u l=1u ng",
    "X0 op ip tail vss sg13_lv_nmos w=five l=1u",
    "X0 op ip tail vss sg13_lv_nmos w=5u l=1u m=2",
    "Cw0 ip op",
])
def test_garbled_line_fails(broken):
    with pytest.raises(merge_fingers.NetlistError):
        merge_fingers.merge(f".subckt pair ip op tail vss\n{broken}\n.ends pair\n")


def test_netlist_without_ends_fails():
    with pytest.raises(merge_fingers.NetlistError):
        merge_fingers.merge(".subckt pair ip op tail vss\nX0 op ip tail vss sg13_lv_nmos w=5u l=1u\n")


def test_missing_file_fails(tmp_path):
    assert merge_fingers.main([str(tmp_path / "none.spice"), str(tmp_path / "out.spice")]) == 1
    assert not (tmp_path / "out.spice").exists()


def test_written_file_names_its_source(tmp_path):
    out = tmp_path / "pair.spice"
    assert merge_fingers.main([CASE, str(out)]) == 0
    first = out.read_text().splitlines()[0]
    assert "merge_fingers.py" in first and "fingers.spice" in first
