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
from kit import (BUS, MIM_PLATE, TRUNK, Block, Layout, Row, Tier, device)  # noqa: E402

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
# mirrored within each point-symmetric pair
# ------------------------------------------------------------------------------
SUM_GAP  = 2 * SUM_MARGIN + 10 * SUM_TRACK + 9 * SUM_SPACE
ROW_GAPS = [NARROW_GAP, SUM_GAP, NARROW_GAP, SUM_GAP, NARROW_GAP]
row_low = [sum(ROW_GAPS[:row + 1]) + row * UNIT for row in range(ROWS)]

pairs = []
for row in range(ROWS // 2):
    for col in range(COLS):
        pairs.append((row, col))


def assign(choice):
    channels = {}
    for (row, col), right in zip(pairs, choice):
        channels.setdefault(col + right, []).append((row, col))
        other = mirror(row, col)
        channels.setdefault(other[1] + 1 - right, []).append(other)
    return channels


def lanes(channel, members, count):
    """Lane of each unit in a channel. Tracks leave downwards, so a lower
    unit's track lies nearer its own plate and no strap crosses a track."""
    from_left = sorted(m for m in members if m[1] == channel - 1)
    from_right = sorted(m for m in members if m[1] == channel)
    placed = {member: index for index, member in enumerate(from_left)}
    placed.update({member: count - 1 - index for index, member in enumerate(from_right)})
    return placed


def plate(col, y):
    """Net of the bottom plate beside a channel at height y."""
    if col < 0 or col >= COLS or y < row_low[0]:
        return "vss"
    for row in range(ROWS):
        if row_low[row] - MIM_PLATE <= y <= row_low[row] + UNIT + MIM_PLATE:
            return "o" + GRID[row][col]
    return None


def imbalance(channels, count, step=2.0):
    """Largest p to n difference of a bank's coupling along the channels.
    Each track couples to its neighbouring tracks and the outermost ones to
    the plates beside them, in proportion to length over spacing."""
    load = {}
    for channel, members in channels.items():
        lane = lanes(channel, members, count)
        top = {member: row_low[member[0]] + UNIT / 2 for member in members}
        net = {member: "o" + GRID[member[0]][member[1]] for member in members}
        y = -STRIP
        while y < max(top.values()):
            present = sorted((m for m in members if top[m] > y), key=lane.get)
            for first, second in zip(present, present[1:]):
                if net[first] != net[second]:
                    gap = (lane[second] - lane[first]) * (TRACK + TRACK_SPACE) - TRACK
                    for member in (first, second):
                        load[net[member]] = load.get(net[member], 0.0) + step / gap
            for member, col, lanes_away in ((present[0], channel - 1, lane[present[0]]),
                                            (present[-1], channel, count - 1 - lane[present[-1]])):
                beside = plate(col, y)
                if beside and beside != net[member]:
                    gap = PLATE_CLEAR + lanes_away * (TRACK + TRACK_SPACE)
                    for each in (net[member], beside):
                        load[each] = load.get(each, 0.0) + step / gap
            y += step
    return max(abs(load.get("o%dp" % bank, 0.0) - load.get("o%dn" % bank, 0.0)) for bank in (1, 2, 3))


# Fewest lanes first, then the choice whose p and n tracks see the most
# nearly equal neighbours. Choosing on channel loads alone left o3p 21 fF
# above o3n in the extraction.
candidates = []
for choice in itertools.product((0, 1), repeat=len(pairs)):
    channels = assign(choice)
    candidates.append((max(len(units) for units in channels.values()), choice, channels))
LANES = min(count for count, _, _ in candidates)
CHANNELS = min((imbalance(channels, LANES), choice, channels)
               for count, choice, channels in candidates if count == LANES)[2]

COL_GAP = 2 * (MIM_PLATE + PLATE_CLEAR) + LANES * TRACK + (LANES - 1) * TRACK_SPACE
INNER_W = COLS * UNIT + (COLS + 1) * COL_GAP
INNER_H = ROWS * UNIT + 2 * SUM_GAP + 3 * NARROW_GAP

# ring of dummies, its tabs and the Metal4 ring that ties them to vss
TAB         = 3.00      # tab centre beyond the strip's MIM edge
RING_W      = 2.00
RING_HALF_W = INNER_W / 2 + STRIP + TAB
RING_HALF_H = INNER_H / 2 + STRIP + TAB


# ==============================================================================
# Switches: one block under the array, summing side below the output side
# ==============================================================================
TWINS = {"ip": "in", "op": "on"}
TWINS.update({"s%dp" % bank: "s%dn" % bank for bank in (1, 2, 3)})
TWINS.update({"o%dp" % bank: "o%dn" % bank for bank in (1, 2, 3)})
TWINS.update({second: first for first, second in list(TWINS.items())})

# Buses and collectors stand 2 um apart, twice the kit's pitch. The shields
# give every bus two full-length neighbours, and at the kit's pitch that
# slowed integrator 1's settling past its limit at the slow corner.
BUS_PITCH = 2.00

draw = Layout("int1_bank")
block = Block("int1_bank_switches", [], {}, layout=draw.layout, twins=TWINS, pitch=BUS_PITCH,
              devices=SWITCHES)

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

# Trunks from the inside out. Every summing, output and input trunk stands
# between two vss shields, and the twins of a pair are one shield apart.
COLUMNS = {
    "left":  ["vss", "s1p", "vss", "s1n", "vss", "s2p", "vss", "s2n", "vss", "s3p", "vss", "s3n", "vss",
              "ip", "vss", "in", "vss",
              "vcmi", "bs1", "bs2", "bs3", "rst1", "rst2", "rst3", "eq"],
    "right": ["vss", "o1p", "vss", "o1n", "vss", "o2p", "vss", "o2n", "vss", "o3p", "vss", "o3n", "vss",
              "op", "vss", "on", "vss",
              "vcmo", "rst1b", "rst2b", "rst3b", "eqb"]
             + ["%s%d%s" % (stem, bank, suffix)
                for bank in (1, 2, 3) for stem in ("bo", "pk") for suffix in ("", "b")],
}
sides = {net: side for side, nets in COLUMNS.items() for net in nets if net != "vss"}
block.build(left_nets=[], shared_nets=["vss", "vdda"], columns=COLUMNS)
draw.top.insert(pya.CellInstArray(block.draw.top.cell_index(), pya.Trans()))


def trunk_x(net, side):
    xs = block.trunks[net]
    if net == "vss":
        # the shared trunk, innermost on its side
        xs = [x for x in xs if (x < 0) == (side == "left")]
        return min(xs, key=abs)
    return min(xs) if side == "left" else max(xs)


def shield_xs(side):
    return [x for x in block.trunks["vss"] if (x < 0) == (side == "left")]


def extend_trunk(net, side, y):
    """Metal5 from the net's trunk in the block up to y."""
    x = trunk_x(net, side)
    low = max(block.buses[net]) - BUS / 2
    draw.box("Metal5", x - TRUNK / 2, low, x + TRUNK / 2, y + 1.0)
    return x


# ==============================================================================
# Array
# ==============================================================================
# collectors, each between two vss shields
COLLECTORS = ["vss", "o1p", "vss", "o1n", "vss", "o2p", "vss", "o2n", "vss", "o3p", "vss", "o3n", "vss"]
COLLECTOR_BASE = block.height + 1.5
collector_y = {}
shield_y = []
for index, net in enumerate(COLLECTORS):
    y = COLLECTOR_BASE + index * BUS_PITCH
    if net == "vss":
        shield_y.append(y)
    else:
        collector_y[net] = y
ring_bottom = COLLECTOR_BASE + len(COLLECTORS) * BUS_PITCH + 2.0
CENTRE_Y = ring_bottom + RING_HALF_H

unit_x = [-INNER_W / 2 + COL_GAP + col * (UNIT + COL_GAP) for col in range(COLS)]
unit_y = []
y = CENTRE_Y - INNER_H / 2
for row in range(ROWS):
    y += ROW_GAPS[row]
    unit_y.append(y)
    y += UNIT

# units, each tagged with a schematic unit of its group
spare = {}
for name, nets in sorted(UNITS.items()):
    spare.setdefault(nets, []).append(name)
placed = {}
for row in range(ROWS):
    for col in range(COLS):
        draw.capacitor(UNIT, UNIT, unit_x[col], unit_y[row])
        group = GRID[row][col]
        placed[group] = placed.get(group, 0) + 1
        # A group drawn with more units than the schematic names the extra
        # ones after itself, so LVS and the centroid check both see them.
        names = spare.get(("s" + group, "o" + group), [])
        name = names.pop(0) if names else "CF%s%d" % (group.upper(), placed[group])
        draw.tag(unit_x[col] + UNIT / 2, unit_y[row] + UNIT / 2, name)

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

# Summing trunks and the shields between them all reach the top track, so
# both nets of a pair have trunks of one length.
sum_top = max(max(ys) for ys in sum_track_y.values())
shield_low = min(block.buses["vss"]) - BUS / 2
for x in shield_xs("left"):
    draw.box("Metal5", x - TRUNK / 2, shield_low, x + TRUNK / 2, sum_top + 1.0)

for stem in SUMMING:
    x = trunk_x(stem, "left")
    extend_trunk(stem, "left", sum_top)
    for y in sum_track_y[stem]:
        start = min(x, trunk_x(TWINS[stem], "left")) - 1.0
        draw.box("TopMetal2", start, y - SUM_TRACK / 2, INNER_W / 2 + STRIP, y + SUM_TRACK / 2)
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
    for member, index in lanes(channel, members, LANES).items():
        lane_x[member] = (first + index * (TRACK + TRACK_SPACE), "right" if member[1] == channel - 1 else "left")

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

# Every collector starts at the leftmost track, so both nets of a pair have
# collectors of one length, and the shields run as far.
start = min(min(xs) for xs in track_xs.values()) - 0.4
for net in OUTPUT:
    x = extend_trunk(net, "right", collector_y[net])
    draw.via("Metal4", x, collector_y[net], pad=0.5)
    end = max(x, trunk_x(TWINS[net], "right")) + TRUNK / 2
    draw.box("Metal4", start, collector_y[net] - BUS / 2, end, collector_y[net] + BUS / 2)

# output shields, their trunks reaching up past the collectors
collector_top = max(shield_y)
for x in shield_xs("right"):
    draw.box("Metal5", x - TRUNK / 2, shield_low, x + TRUNK / 2, collector_top + 1.0)
    for y in shield_y:
        draw.via("Metal4", x, y, pad=0.5)
for y in shield_y:
    draw.box("Metal4", start, y - BUS / 2, max(shield_xs("right")) + TRUNK / 2, y + BUS / 2)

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
