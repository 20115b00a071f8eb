# ==============================================================================
# int1_bank.py : layout of the integrator 1 feedback banks
# ==============================================================================
#
# Run from the project's root: klayout -b -r layout/int1_bank.py (PDK_ROOT set).

import itertools
import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import pya  # noqa: E402
from kit import (BUS, BUS_PITCH, MIM_PLATE, TRUNK, Block, Layout, Row,  # noqa: E402
                 Tier, device)

NETLIST = "build/spice/int1_bank.spice"
GDS     = "build/gds/int1_bank.gds"


# ------------------------------------------------------------------------------
# Schematic netlist
# ------------------------------------------------------------------------------
def read_netlist(path):
    text = open(path).read().replace("\n+", " ")
    ports, switches, units = [], {}, {}
    for line in text.splitlines():
        fields = line.split()
        if not fields:
            continue
        if fields[0] == ".subckt":
            ports = fields[2:]
        elif fields[0].upper().startswith("XM"):
            values = dict(re.findall(r"(\w+)=([\w.]+)", line))
            micron = lambda text: float(text.rstrip("u"))
            drain, gate, source = fields[1:4]
            switches[fields[0][1:].upper()] = dict(
                kind="nmos" if "nmos" in line else "pmos", drain=drain, gate=gate, source=source,
                w=micron(values["w"]), l=micron(values["l"]), ng=int(values["ng"]))
        elif "cap_cmim" in line:
            units[fields[0][1:].upper()] = (fields[1], fields[2])
    return ports, switches, units


PORTS, SWITCHES, UNITS = read_netlist(NETLIST)
drawn = set()


def switch(name):
    spec = SWITCHES[name]
    drawn.add(name)
    return device(spec["kind"], spec["l"], round(spec["w"] / spec["ng"], 3), spec["ng"],
                  spec["gate"], spec["source"], spec["drain"], compact=True)


def named(prefix):
    return [name for name in SWITCHES if name.startswith(prefix)]


# ==============================================================================
# Capacitor array geometry
# ==============================================================================
UNIT        = 51.59     # 4 pF unit, the schematic's size
ROWS, COLS  = 4, 6
STRIP       = 8.00      # dummy strip MIM width

# output plates: Metal5 tracks in the column channels
TRACK       = 1.00
TRACK_SPACE = 0.80
PLATE_CLEAR = 1.00      # track to a Metal5 plate

# summing plates: TopMetal2 tracks in row channels 1 and 3
SUM_TRACK   = 2.00
SUM_SPACE   = 2.00
SUM_MARGIN  = 3.00      # track to the MIM edge, room for the strap's TopMetal1 pad
NARROW_GAP  = 3.00      # MIM to MIM across the other row channels

# Placement: rows 0 and 1 are chosen and rows 2 and 3 follow by point symmetry,
# so each group (bank and side) holds two point-symmetric pairs and the p and
# n units of a bank sit side by side in every row.
LOWER = [
    ["1p", "1n", "2p", "2n", "3p", "3n"],
    ["3p", "3n", "1p", "1n", "2p", "2n"],
]
GRID = LOWER + [list(reversed(row)) for row in reversed(LOWER)]


def mirror(row, col):
    return ROWS - 1 - row, COLS - 1 - col


# ------------------------------------------------------------------------------
# Output plate straps: each unit joins the column channel on its left or right,
# mirrored within each point-symmetric pair, chosen to even out the channels
# ------------------------------------------------------------------------------
pairs = []
for row in range(ROWS // 2):
    for col in range(COLS):
        pairs.append((row, col))

best = None
for choice in itertools.product((0, 1), repeat=len(pairs)):
    channels = {}
    for (row, col), right in zip(pairs, choice):
        channels.setdefault(col + right, []).append((row, col))
        other = mirror(row, col)
        channels.setdefault(other[1] + 1 - right, []).append(other)
    loads = sorted((len(units) for units in channels.values()), reverse=True)
    score = (loads, sum(n * n for n in loads))
    if best is None or score < best[0]:
        best = (score, dict(channels))
CHANNELS = best[1]
LANES = max(len(units) for units in CHANNELS.values())

COL_GAP = 2 * (MIM_PLATE + PLATE_CLEAR) + LANES * TRACK + (LANES - 1) * TRACK_SPACE
SUM_GAP = 2 * SUM_MARGIN + 10 * SUM_TRACK + 9 * SUM_SPACE
INNER_W = COLS * UNIT + (COLS + 1) * COL_GAP
INNER_H = ROWS * UNIT + 2 * SUM_GAP + 3 * NARROW_GAP
ROW_GAPS = [NARROW_GAP, SUM_GAP, NARROW_GAP, SUM_GAP, NARROW_GAP]

# ring of dummies, its tabs and the Metal4 ring that ties them to vss
TAB         = 3.00      # tab centre beyond the strip's MIM edge
RING_W      = 2.00
RING_HALF_W = INNER_W / 2 + STRIP + TAB
RING_HALF_H = INNER_H / 2 + STRIP + TAB


# ==============================================================================
# Switches: one block under the array, summing side below the output side
# ==============================================================================
draw = Layout("int1_bank")
block = Block("int1_bank_switches", [], {}, layout=draw.layout)

# Rows are spread to the array's width, so the trunks stand clear of it: the
# summing trunks on the left rise beside the array, the output trunks on the
# right meet the collectors under it.
WIDTH = 2 * (RING_HALF_W + 4.0) - 8.0


def spread(islands):
    gap = (WIDTH - sum(island.width for island in islands)) / (len(islands) - 1)
    gap = int(gap * 100) / 100.0    # on the 10 nm grid
    return Tier(islands, gap=gap)


summing = named("MNBS") + named("MNRS") + ["MNEQI"]
block.add(Row(["tie", spread([switch(name) for name in summing])], "ptap1", "vss"))
block.add(Row(["tie", spread([switch(name) for name in named("MNBO")])], "ptap1", "vss"))
block.add(Row(["tie", spread([switch(name) for name in named("MNPK") + named("MNRO") + ["MNEQO"]])],
              "ptap1", "vss"))
block.add(Row(["tie", spread([switch(name) for name in named("MPPK") + named("MPRO") + ["MPEQO"]])],
              "ntap1", "vdda", well=True))
block.add(Row(["tie", spread([switch(name) for name in named("MPBO")])], "ntap1", "vdda", well=True))

missing = set(SWITCHES) - drawn
if missing:
    raise SystemExit("switches not drawn: %s" % " ".join(sorted(missing)))

SUMMING = ["s%d%s" % (bank, side) for bank in (1, 2, 3) for side in "pn"]
OUTPUT  = ["o%d%s" % (bank, side) for bank in (1, 2, 3) for side in "pn"]
sides = {}
for net in SUMMING + ["ip", "in", "vcmi", "bs1", "bs2", "bs3", "rst", "eq"]:
    sides[net] = "left"
for net in OUTPUT + ["op", "on", "vcmo", "rstb", "eqb"]:
    sides[net] = "right"
for bank in (1, 2, 3):
    for stem in ("bo%d", "bo%db", "pk%d", "pk%db"):
        sides[stem % bank] = "right"
block.build(left_nets=[], shared_nets=["vss", "vdda"], sides=sides)
draw.top.insert(pya.CellInstArray(block.draw.top.cell_index(), pya.Trans()))


def trunk_x(net, side):
    xs = block.trunks[net]
    return min(xs) if side == "left" else max(xs)


def extend_trunk(net, side, y):
    """Metal5 from the net's trunk in the block up to y."""
    x = trunk_x(net, side)
    low = max(block.buses[net]) - BUS / 2
    draw.box("Metal5", x - TRUNK / 2, low, x + TRUNK / 2, y + 1.0)
    return x


# ==============================================================================
# Array
# ==============================================================================
COLLECTOR_BASE = block.height + 1.5
collector_y = {net: COLLECTOR_BASE + index * BUS_PITCH for index, net in enumerate(OUTPUT)}
ring_bottom = COLLECTOR_BASE + len(OUTPUT) * BUS_PITCH + 2.0
CENTRE_Y = ring_bottom + RING_HALF_H

unit_x = [-INNER_W / 2 + COL_GAP + col * (UNIT + COL_GAP) for col in range(COLS)]
unit_y = []
y = CENTRE_Y - INNER_H / 2
for row in range(ROWS):
    y += ROW_GAPS[row]
    unit_y.append(y)
    y += UNIT

# units
for row in range(ROWS):
    for col in range(COLS):
        draw.capacitor(UNIT, UNIT, unit_x[col], unit_y[row])

# ------------------------------------------------------------------------------
# Summing plates: TopMetal1 straps into row channel 1 or 3, TopMetal2 tracks
# along the channel to the summing trunks on the left
# ------------------------------------------------------------------------------
# Each bank's pair of tracks lies between two vss shields, so every track has
# its partner on one side and a shield on the other, and no bank's summing
# node couples to another's.
ORDER = ["vss", "s1p", "s1n", "vss", "s2p", "s2n", "vss", "s3p", "s3n", "vss"]
sum_track_y = {}
for channel, order in ((1, ORDER), (3, list(reversed(ORDER)))):
    bottom = unit_y[channel - 1] + UNIT
    for index, stem in enumerate(order):
        sum_track_y.setdefault(stem, []).append(bottom + SUM_MARGIN + SUM_TRACK / 2
                                                + index * (SUM_TRACK + SUM_SPACE))

for stem in SUMMING:
    x = trunk_x(stem, "left")
    extend_trunk(stem, "left", max(sum_track_y[stem]))
    for y in sum_track_y[stem]:
        draw.box("TopMetal2", x - 1.0, y - SUM_TRACK / 2, INNER_W / 2 + STRIP, y + SUM_TRACK / 2)
        draw.top_via("Metal5", x, y)
        draw.top_via("TopMetal1", x, y)

# shields from beyond the summing trunks to the ring on the right, where they
# drop to Metal4
shield_left = min(trunk_x(stem, "left") for stem in SUMMING) - 1.0
ring_right = RING_HALF_W
for y in sum_track_y["vss"]:
    draw.box("TopMetal2", shield_left, y - SUM_TRACK / 2, ring_right + 1.0, y + SUM_TRACK / 2)
    draw.top_via("TopMetal1", ring_right, y)
    draw.top_via("Metal5", ring_right, y)
    for offset in (-0.4, 0.4):
        draw.via("Metal4", ring_right + offset, y)

STRAP = 4.00
for row in range(ROWS):
    for col in range(COLS):
        stem = "s" + GRID[row][col]
        up = row % 2 == 0
        x = unit_x[col] + round((0.3 if up else 0.7) * UNIT, 2)
        channel = row + 1 if up else row
        target = [y for y in sum_track_y[stem]
                  if (unit_y[channel - 1] + UNIT) < y < unit_y[channel]][0]
        edge = unit_y[row] + UNIT - 2.0 if up else unit_y[row] + 2.0
        far = target + 1.0 if up else target - 1.0
        draw.box("TopMetal1", x - STRAP / 2, min(edge, far), x + STRAP / 2, max(edge, far))
        draw.top_via("TopMetal1", x, target, columns=2)

# ------------------------------------------------------------------------------
# Output plates: Metal5 straps into the column channels, Metal5 tracks down to
# Metal4 collectors under the array, collectors to the output trunks on the right
# ------------------------------------------------------------------------------
lane_x = {}
for channel, members in CHANNELS.items():
    left_edge = -INNER_W / 2 + channel * (UNIT + COL_GAP)
    first = left_edge + MIM_PLATE + PLATE_CLEAR + TRACK / 2
    from_left = sorted([m for m in members if m[1] == channel - 1], key=lambda m: m[0])
    from_right = sorted([m for m in members if m[1] == channel], key=lambda m: m[0])
    # tracks leave downwards, so a lower unit's track lies nearer its own plate
    for index, member in enumerate(from_left):
        lane_x[member] = (first + index * (TRACK + TRACK_SPACE), "right")
    for index, member in enumerate(from_right):
        lane_x[member] = (first + (LANES - 1 - index) * (TRACK + TRACK_SPACE), "left")

track_xs = {net: [] for net in OUTPUT}
for (row, col), (x, direction) in lane_x.items():
    net = "o" + GRID[row][col]
    y = unit_y[row] + UNIT / 2
    if direction == "right":
        plate = unit_x[col] + UNIT + MIM_PLATE - 0.5
        draw.box("Metal5", plate, y - 1.0, x + TRACK / 2, y + 1.0)
    else:
        plate = unit_x[col] - MIM_PLATE + 0.5
        draw.box("Metal5", x - TRACK / 2, y - 1.0, plate, y + 1.0)
    draw.box("Metal5", x - TRACK / 2, collector_y[net] - 0.4, x + TRACK / 2, y + 1.0)
    draw.via("Metal4", x, collector_y[net])
    track_xs[net].append(x)

for net in OUTPUT:
    x = extend_trunk(net, "right", collector_y[net])
    draw.via("Metal4", x, collector_y[net], pad=0.5)
    draw.box("Metal4", min(track_xs[net]) - 0.4, collector_y[net] - BUS / 2,
             x + TRUNK / 2, collector_y[net] + BUS / 2)

# ------------------------------------------------------------------------------
# Dummy strips tied to vss
# ------------------------------------------------------------------------------
def dummy(x0, y0, width, height, tabs):
    """A strip whose top plate is strapped to its bottom plate on outward tabs,
    each tab dropping to the Metal4 ring. tabs: (x, y, dx, dy) on the MIM edge."""
    draw.capacitor(width, height, x0, y0)
    for x, y, dx, dy in tabs:
        def span(layer, inner, outer, across):
            # from inner to outer along the tab's direction, across either way
            ends = (inner, outer)
            if dx:
                draw.box(layer, x + dx * ends[0], y - across, x + dx * ends[1], y + across)
            else:
                draw.box(layer, x - across, y + dy * ends[0], x + across, y + dy * ends[1])
        span("Metal5", 0.0, TAB + 1.2, 2.0)
        span("TopMetal1", -2.0, TAB + 0.82, 2.0)
        cx, cy = x + dx * TAB, y + dy * TAB
        draw.top_via("Metal5", cx, cy)
        for offset in (-1.0, 1.0):
            draw.via("Metal4", cx + (0 if dx else offset), cy + (offset if dx else 0))


left, right = -INNER_W / 2, INNER_W / 2
bottom, top = CENTRE_Y - INNER_H / 2, CENTRE_Y + INNER_H / 2
side_tabs = [unit_y[row] + UNIT / 2 for row in range(ROWS)]

dummy(left - STRIP, bottom - STRIP, STRIP, INNER_H + 2 * STRIP, [(left - STRIP, y, -1, 0) for y in side_tabs])
dummy(right, bottom - STRIP, STRIP, INNER_H + 2 * STRIP, [(right + STRIP, y, 1, 0) for y in side_tabs])
dummy(left + 2.0, top, INNER_W - 4.0, STRIP, [(x + UNIT / 2, top + STRIP, 0, 1) for x in unit_x])
for x in unit_x:
    dummy(x, bottom - STRIP, UNIT, STRIP, [(x + UNIT / 2, bottom - STRIP, 0, -1)])

# Metal4 ring under the tabs, tied to the vss trunk on the left
ring = dict(left=-RING_HALF_W, right=RING_HALF_W,
            bottom=CENTRE_Y - RING_HALF_H, top=CENTRE_Y + RING_HALF_H)
half = RING_W / 2
draw.box("Metal4", ring["left"] - half, ring["bottom"] - half, ring["right"] + half, ring["bottom"] + half)
draw.box("Metal4", ring["left"] - half, ring["top"] - half, ring["right"] + half, ring["top"] + half)
draw.box("Metal4", ring["left"] - half, ring["bottom"] - half, ring["left"] + half, ring["top"] + half)
draw.box("Metal4", ring["right"] - half, ring["bottom"] - half, ring["right"] + half, ring["top"] + half)
x = extend_trunk("vss", "left", ring["bottom"])
draw.box("Metal4", x - TRUNK / 2, ring["bottom"] - half, ring["left"], ring["bottom"] + half)
draw.via("Metal4", x, ring["bottom"], pad=0.5)

# ==============================================================================
# Ports
# ==============================================================================
for net in PORTS:
    if net in block.trunks and net in block.buses:
        draw.label("Metal5", trunk_x(net, sides.get(net, "left")), max(block.buses[net]), net, size=BUS)
    else:
        # a port that no device uses in the schematic
        index = PORTS.index(net)
        x = -block.half_width - 4.0
        draw.box("Metal5", x - 0.5, index * 2.0, x + 0.5, index * 2.0 + 1.0)
        draw.label("Metal5", x, index * 2.0 + 0.5, net, size=BUS)

draw.write(GDS)
bbox = draw.top.dbbox()
print("int1_bank: %.1f x %.1f um, %.0f um2, %d output lanes a channel"
      % (bbox.width(), bbox.height(), bbox.width() * bbox.height(), LANES))
