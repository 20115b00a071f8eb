# ==============================================================================
# ota.py : layout of the chopped folded-cascode OTA1 (cell ota)
# ==============================================================================
#
# Run from the project's root: klayout -b -r layout/ota.py (PDK_ROOT set).

import itertools
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from kit import GATE_GAP, ISLAND_GAP, STRIPE, Block, Island, Row, Tier, device, dummy, read_devices  # noqa: E402

NETLIST = "build/spice/ota.spice"
GDS     = "build/gds/ota.gds"
PORTS   = ["ip", "in", "op", "on", "cmfb", "ibias", "chop", "chopb", "vdda", "vss"]

# left half and its mirror image on the right
SWAP = {"op": "on", "sp": "sn", "fp": "fn", "foldp": "foldn", "in": "ip", "gn": "gp"}

# Matched rows are split to stay within the old block's width.
WIDTH      = 230.0
SWITCH_GAP = 3.0        # room for the compact switches' bars and via stacks
EDGE_GAP   = 1.0        # PMOS island to a dummy of its own, clear of pSD.b


# ------------------------------------------------------------------------------
# Device sizes from the schematic netlist
# ------------------------------------------------------------------------------
SIZES = read_devices(NETLIST)
drawn = {name: 0 for name in SIZES}


def finger(name):
    """Kind, length and finger width of a schematic device."""
    spec = SIZES[name]
    return spec["kind"], spec["l"], round(spec["w"] / spec["ng"], 3)


def pitch(name):
    return SIZES[name]["l"] + STRIPE + 2 * GATE_GAP


def plain(name, gate, source, drain, fingers=None, compact=False):
    kind, length, wf = finger(name)
    fingers = fingers or SIZES[name]["ng"]
    drawn[name] += fingers
    return device(kind, length, wf, fingers, gate, source, drain, compact)


def switch(name):
    spec = SIZES[name]
    return plain(name, spec["gate"], spec["source"], spec["drain"], compact=True)


def twin(island, name, partner):
    """island mirrored onto the right half, where it must be partner."""
    for key in ("kind", "l", "w", "ng"):
        if SIZES[name][key] != SIZES[partner][key]:
            raise RuntimeError("%s and %s differ in %s" % (name, partner, key))
    spec = SIZES[partner]
    nets = {block.swap.get(net, net) for net in (SIZES[name]["drain"], SIZES[name]["source"])}
    if spec["gate"] != block.swap.get(SIZES[name]["gate"], SIZES[name]["gate"]) or \
            nets != {spec["drain"], spec["source"]}:
        raise RuntimeError("%s mirrored is not %s" % (name, partner))
    drawn[partner] += spec["ng"]
    return island.mirrored(block.swap)


def end_dummy(name, rail):
    kind, length, wf = finger(name)
    return dummy(kind, length, wf, 1, rail)


def spaced(islands, direction="up"):
    """A tier of a device and its own end dummies."""
    return Tier(islands, direction, EDGE_GAP if islands[0].kind == "pmos" else ISLAND_GAP)


def reverse(islands, swap):
    return [island.mirrored(swap) for island in reversed(islands)]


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


def drain_ended_width(name, fingers):
    """Width of a drain-ended row of fingers a device with its end dummies."""
    gap = EDGE_GAP if SIZES[name]["kind"] == "pmos" else ISLAND_GAP
    return (2 * fingers + 3) * pitch(name) + 3 * STRIPE + 2 * gap


def split(total, widest):
    """Odd finger counts, one a drain-ended row, adding up to total: the
    fewest rows of at most widest fingers, then the most even ones. A count
    of 1 modulo 4 leaves the pair's centroids one pitch apart, so it must be
    used an even number of times, with the rows alternating in direction.
    Returns (count, flip) from the bottom row up."""
    for rows in range(1, total + 1):
        if rows % 2 != total % 2 or rows * widest < total:
            continue
        low = max(1, (total // rows - 6) | 1)
        counts = range(low, widest + 1, 2)
        best = None
        for choice in itertools.combinations_with_replacement(counts, rows):
            if sum(choice) != total:
                continue
            if any(choice.count(count) % 2 for count in set(choice) if count % 4 == 1):
                continue
            spread = max(choice) - min(choice)
            if best is None or spread < best[0]:
                best = (spread, sorted(choice, reverse=True))
        if best:
            seen = {}
            plan = []
            for count in best[1]:
                plan.append((count, seen.get(count, 0) % 2 == 1))
                seen[count] = seen.get(count, 0) + 1
            return plan
    raise RuntimeError("no split of %d fingers into rows of %d or fewer" % (total, widest))


def matched_rows(a, b, gate, source, drain_a, drain_b, rail):
    """Rows of the pair a, b: one source-ended row where the count allows
    and it fits, otherwise drain-ended rows with end dummies."""
    fingers = SIZES[a]["ng"]
    if SIZES[b]["ng"] != fingers:
        raise RuntimeError("%s and %s differ in fingers" % (a, b))
    if fingers % 4 == 0 and (2 * fingers + 2) * pitch(a) + STRIPE <= WIDTH:
        return [[pair_source_ended(a, b, gate, source, drain_a, drain_b, fingers, rail)]]
    widest = 1
    while drain_ended_width(a, widest + 2) <= WIDTH:
        widest += 2
    return [[end_dummy(a, rail),
             pair_drain_ended(a, b, gate, source, drain_a, drain_b, count, rail, flip=flip),
             end_dummy(b, rail)]
            for count, flip in split(fingers, widest)]


def quad_tier(left, right, gate_left, gate_right, drain_left, drain_right, rail):
    """Half of each input device side by side with a dummy finger at each end.
    An even half puts the sources outside, next to dummies on the same
    diffusion. An odd half must end on a drain at the outer side, so its
    dummies stand apart to keep them off the drains."""
    kind, length, wf = finger(left)
    if SIZES[left]["ng"] % 2 or SIZES[right]["ng"] != SIZES[left]["ng"]:
        raise RuntimeError("the input pair needs one even finger count for its two tiers")
    half = SIZES[left]["ng"] // 2
    drawn[left] += half
    drawn[right] += half
    gates = [gate_left] * half + [gate_right] * half
    if half % 2 == 0:
        stripes = [rail]
        for drain in (drain_left, drain_right):
            for index in range(half):
                stripes.append(rail if index % 2 == 0 else drain)
        stripes += [rail, rail]
        return [Island(kind, length, wf, [rail] + gates + [rail], stripes)]
    stripes = [rail if index % 2 else drain_left for index in range(half + 1)]
    stripes += [drain_right if index % 2 else rail for index in range(1, half + 1)]
    edge = dummy(kind, length, wf, 1, rail)
    return [edge, Island(kind, length, wf, gates, stripes), edge]


# ==============================================================================
# Floorplan, bottom to top
# ==============================================================================
block = Block("ota", PORTS, SWAP, balanced=True, devices=SIZES, nearest=[("foldp", "foldn")])

# Bias and CMFB sinks, packed into rows within WIDTH. The CMFB sinks close
# the first row at its two ends.
bias = [plain("MNT", "ibias", "vss", "pt"),
        plain("MNCM", "ibias", "vss", "pc"),
        plain("MNB", "ibias", "vss", "ibias"),
        plain("MNCB", "nc", "nx", "nc"),
        plain("MNCX", "nc", "vss", "nx"),
        plain("MNM", "ibias", "vss", "pb")]
packed = [[plain("MNFP", "cmfb", "vss", "fp")]]
closing = plain("MNFN", "cmfb", "vss", "fn")
for island in bias:
    row = packed[-1] + [island] + ([closing] if len(packed) == 1 else [])
    if Tier(row, gap=2.0).width > WIDTH and len(packed[-1]) > 1:
        packed.append([])
    packed[-1].append(island)
packed[0].append(closing)
for islands in packed:
    block.add(Row(["tie", Tier(islands, gap=2.0)], "ptap1", "vss"))

# sinks, each row its own mirror image
for islands in matched_rows("MNSP", "MNSN", "ibias", "vss", "fp", "fn", "vss"):
    block.add(Row(["tie", spaced(islands)], "ptap1", "vss"))

# NMOS cascodes with the folding-node chopper between them
cascode = plain("MNCP", "nc", "foldp", "op")
straight = switch("MCFP")
crossed = switch("MCGP")
block.add(Row(["tie", Tier([
    cascode, straight, crossed,
    twin(crossed, "MCGP", "MCGN"), twin(straight, "MCFP", "MCFN"), twin(cascode, "MNCP", "MNCN"),
], gap=SWITCH_GAP)], "ptap1", "vss"))

# PMOS cascodes
cascode = plain("MPCP", "pc", "sp", "op")
block.add(Row(["tie", Tier([cascode, twin(cascode, "MPCP", "MPCN")], gap=4.0)], "ntap1", "vdda", well=True))

# PMOS sources
for islands in matched_rows("MPSP", "MPSN", "pb", "vdda", "sp", "sn", "vdda"):
    block.add(Row(["tie", spaced(islands)], "ntap1", "vdda", well=True))

# tail source
kind, length, wf = finger("MPT")
fingers = SIZES["MPT"]["ng"]
if fingers % 2 == 0:
    tail = [Island(kind, length, wf, ["vdda"] + ["pt"] * fingers + ["vdda"],
                   ["vdda"] + ["vdda" if i % 2 == 0 else "tail" for i in range(fingers + 1)] + ["vdda"])]
    drawn["MPT"] += fingers
else:
    tail = [end_dummy("MPT", "vdda"), plain("MPT", "pt", "vdda", "tail"), end_dummy("MPT", "vdda")]
block.add(Row(["tie", spaced(tail)], "ntap1", "vdda", well=True))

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

# Input chopper right under the quad, so gp and gn reach the quad's lower
# buses on short trunks. The crossed switches sit in the middle.
straight = switch("MCIN")
crossed = switch("MCXN")
block.add(Row(["tie", Tier([
    straight, crossed, twin(crossed, "MCXN", "MCXP"), twin(straight, "MCIN", "MCIP"),
], gap=SWITCH_GAP)], "ptap1", "vss"))

# Input pair: ABBA over two tiers in its own well at tail, with a dummy finger
# at each end of a tier and a dummy tier above and below. The dummy tiers use
# 1 um fingers, enough to keep the poly and diffusion edges alike. The upper
# tier is the lower one reversed with its nets kept. Renaming gn and gp as
# well would restore the lower tier's order and leave no common centroid.
kind, length, wf = finger("MPIP")
edge = dummy(kind, length, 1.0, SIZES["MPIP"]["ng"] + 2, "tail")
lower = quad_tier("MPIN", "MPIP", "gn", "gp", "fp", "fn", "tail")
upper = reverse(lower, {})
drawn["MPIN"] += SIZES["MPIN"]["ng"] // 2
drawn["MPIP"] += SIZES["MPIP"]["ng"] // 2
block.add(Row([
    "tie",
    Tier([edge]),
    spaced(lower, direction="down"),
    "tie",
    spaced(upper),
    Tier([edge]),
    "tie",
], "ntap1", "tail", well=True))

# KLayout in batch mode exits 0 on SystemExit and prints nothing, so a
# mismatch raises an ordinary error.
for name, count in drawn.items():
    if count != SIZES[name]["ng"]:
        raise RuntimeError("%s: %d fingers drawn, %d in the schematic" % (name, count, SIZES[name]["ng"]))

block.build(left_nets=["op", "sp", "fp", "in", "gn"],
            shared_nets=["vss", "vdda", "ibias", "cmfb", "pb", "pc", "pt", "nc", "tail", "chop", "chopb"])
block.draw.write(GDS)
print("ota: %.1f x %.1f um" % (2 * block.half_width, block.height))
