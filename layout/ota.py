# ==============================================================================
# ota.py : layout of the folded-cascode OTA1 (cell ota)
# ==============================================================================
#
# Run from the project's root: klayout -b -r layout/ota.py (PDK_ROOT set).

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from kit import Block, Island, Row, Tier, device, dummy, read_devices  # noqa: E402

NETLIST = "build/spice/ota.spice"
GDS     = "build/gds/ota.gds"
PORTS   = ["ip", "in", "op", "on", "cmfb", "ibias", "vdda", "vss"]

# left half and its mirror image on the right
SWAP = {"op": "on", "sp": "sn", "fp": "fn", "in": "ip"}


# ------------------------------------------------------------------------------
# Device sizes from the schematic netlist
# ------------------------------------------------------------------------------
SIZES = read_devices(NETLIST)
drawn = {name: 0 for name in SIZES}


def finger(name):
    """Kind, length and finger width of a schematic device."""
    spec = SIZES[name]
    return spec["kind"], spec["l"], round(spec["w"] / spec["ng"], 3)


def plain(name, gate, source, drain, fingers=None):
    kind, length, wf = finger(name)
    fingers = fingers or SIZES[name]["ng"]
    drawn[name] += fingers
    return device(kind, length, wf, fingers, gate, source, drain)


def end_dummy(name, rail):
    kind, length, wf = finger(name)
    return dummy(kind, length, wf, 1, rail)


# ------------------------------------------------------------------------------
# Interdigitated pairs
# ------------------------------------------------------------------------------
def pair_drain_ended(a, b, gate, source, drain_a, drain_b, fingers, rail, flip=False):
    """fingers of each of a and b on one diffusion, drain stripes at both ends.
    The left half runs drains a, b, a, ... out to a source stripe, a dummy
    finger stands in the middle, and the right half is the left one reversed
    with a and b exchanged, so the row is its own mirror image. Both centroids
    lie at the row's centre when fingers is 3 modulo 4, and one pitch apart
    otherwise, in a direction that flip reverses."""
    assert fingers % 2 == 1
    kind, length, wf = finger(a)
    first, second = (drain_b, drain_a) if flip else (drain_a, drain_b)
    left = [source if index % 2 else (first if (index // 2) % 2 == 0 else second)
            for index in range(fingers + 1)]
    exchange = {drain_a: drain_b, drain_b: drain_a}
    stripes = left + [exchange.get(net, net) for net in reversed(left)]
    gates = [gate] * fingers + [rail] + [gate] * fingers
    drawn[a] += fingers
    drawn[b] += fingers
    return Island(kind, length, wf, gates, stripes)


def pair_source_ended(a, b, gate, source, drain_a, drain_b, fingers, rail):
    """As above with sources at both ends and a shared-diffusion dummy finger
    at each end. The drains run a, b, b, a, a, b, b, a, ..., which reads the
    same from either end, so both centroids lie at the row's centre; fingers
    must be a multiple of 4."""
    assert fingers % 4 == 0
    kind, length, wf = finger(a)
    stripes = [rail]
    for index in range(2 * fingers + 1):
        if index % 2 == 0:
            stripes.append(source)
        else:
            stripes.append(drain_a if (index // 2) % 4 in (0, 3) else drain_b)
    stripes.append(rail)
    drawn[a] += fingers
    drawn[b] += fingers
    return Island(kind, length, wf, [rail] + [gate] * (2 * fingers) + [rail], stripes)


def quad_half(left, right, gate_left, gate_right, drain_left, drain_right, rail):
    """Half of each input device side by side, sources out, dummy at each end."""
    kind, length, wf = finger(left)
    half = SIZES[left]["ng"] // 2
    stripes = [rail]
    for drain in (drain_left, drain_right):
        for index in range(half):
            stripes.append(rail if index % 2 == 0 else drain)
    stripes += [rail, rail]
    gates = [rail] + [gate_left] * half + [gate_right] * half + [rail]
    drawn[left] += half
    drawn[right] += half
    return Island(kind, length, wf, gates, stripes)


# ==============================================================================
# Floorplan, bottom to top
# ==============================================================================
block = Block("ota", PORTS, SWAP, balanced=True, devices=SIZES)

# bias and CMFB sinks
block.add(Row([
    "tie",
    Tier([
        plain("MNFP", "cmfb", "vss", "fp"),
        plain("MNT", "ibias", "vss", "pt"),
        plain("MNCM", "ibias", "vss", "pc"),
        plain("MNB", "ibias", "vss", "ibias"),
        plain("MNCB", "nc", "nx", "nc"),
        plain("MNCX", "nc", "vss", "nx"),
        plain("MNM", "ibias", "vss", "pb"),
        plain("MNFN", "cmfb", "vss", "fn"),
    ], gap=2.0),
], "ptap1", "vss"))

# Sinks in five rows of odd finger counts (9, 9, 9, 9, 7 per device), so each
# row is its own mirror image and stays about as wide as the PMOS sources.
# The rows of 9 alternate in direction, so their one-pitch offsets cancel.
for index, count in enumerate((9, 9, 9, 9, 7)):
    block.add(Row([
        "tie",
        Tier([
            end_dummy("MNSP", "vss"),
            pair_drain_ended("MNSP", "MNSN", "ibias", "vss", "fp", "fn", count, "vss", flip=index % 2 == 1),
            end_dummy("MNSN", "vss"),
        ]),
    ], "ptap1", "vss"))

# NMOS cascodes
cascode_n = plain("MNCP", "nc", "fp", "op")
drawn["MNCN"] += SIZES["MNCN"]["ng"]
block.add(Row(["tie", Tier([cascode_n, cascode_n.mirrored(block.swap)], gap=4.0)], "ptap1", "vss"))

# PMOS cascodes
cascode_p = plain("MPCP", "pc", "sp", "op")
drawn["MPCN"] += SIZES["MPCN"]["ng"]
block.add(Row(["tie", Tier([cascode_p, cascode_p.mirrored(block.swap)], gap=4.0)], "ntap1", "vdda", well=True))

# PMOS sources
block.add(Row([
    "tie",
    Tier([pair_source_ended("MPSP", "MPSN", "pb", "vdda", "sp", "sn", 16, "vdda")]),
], "ntap1", "vdda", well=True))

# tail source
kind, length, wf = finger("MPT")
fingers = SIZES["MPT"]["ng"]
tail = Island(kind, length, wf, ["vdda"] + ["pt"] * fingers + ["vdda"],
              ["vdda"] + ["vdda" if i % 2 == 0 else "tail" for i in range(fingers + 1)] + ["vdda"])
drawn["MPT"] += fingers
block.add(Row(["tie", Tier([tail])], "ntap1", "vdda", well=True))

# PMOS bias
block.add(Row([
    "tie",
    Tier([
        plain("MPTB", "pt", "vdda", "pt"),
        plain("MPB", "pb", "vdda", "pb"),
        plain("MPCB", "pc", "px", "pc"),
        plain("MPCX", "pc", "vdda", "px"),
        plain("MPNC", "pb", "vdda", "nc"),
    ], gap=2.0),
], "ntap1", "vdda", well=True))

# Input pair: ABBA over two tiers in its own well at tail, with a dummy finger
# at each end of a tier and a dummy tier above and below. The dummy tiers use
# 1 um fingers, enough to keep the poly and diffusion edges alike. The upper
# tier is the lower one reversed with its nets kept. Renaming in and ip as
# well would restore the lower tier's order and leave no common centroid.
kind, length, wf = finger("MPIP")
edge = dummy(kind, length, 1.0, SIZES["MPIP"]["ng"] + 2, "tail")
lower = quad_half("MPIN", "MPIP", "in", "ip", "fp", "fn", "tail")
upper = lower.mirrored({})
drawn["MPIN"] += SIZES["MPIN"]["ng"] // 2
drawn["MPIP"] += SIZES["MPIP"]["ng"] // 2
block.add(Row([
    "tie",
    Tier([edge]),
    Tier([lower], direction="down"),
    "tie",
    Tier([upper]),
    Tier([edge]),
    "tie",
], "ntap1", "tail", well=True))

# KLayout in batch mode exits 0 on SystemExit and prints nothing, so a
# mismatch raises an ordinary error.
for name, count in drawn.items():
    if count != SIZES[name]["ng"]:
        raise RuntimeError("%s: %d fingers drawn, %d in the schematic" % (name, count, SIZES[name]["ng"]))

block.build(left_nets=["op", "sp", "fp", "in"],
            shared_nets=["vss", "vdda", "ibias", "cmfb", "pb", "pc", "pt", "nc", "tail"])
block.draw.write(GDS)
print("ota: %.1f x %.1f um" % (2 * block.half_width, block.height))
