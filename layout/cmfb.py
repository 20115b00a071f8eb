# ==============================================================================
# cmfb.py : layout of the switched-capacitor CMFB (cell cmfb)
# ==============================================================================
#
# Run from the project's root: klayout -b -r layout/cmfb.py (PDK_ROOT set).

import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from kit import BUS, MIM_PLATE, TRUNK, Block, Island, Row, Tier  # noqa: E402

NETLIST = "build/spice/cmfb.spice"
GDS     = "build/gds/cmfb.gds"
PORTS   = ["op", "on", "cmfb", "vcmo", "vbref", "phi1", "phi1b", "phi2", "phi2b", "vdda", "vss"]

# left half and its mirror image on the right
SWAP = {"op": "on", "tp": "tn", "bp": "bn"}


# ------------------------------------------------------------------------------
# Schematic netlist
# ------------------------------------------------------------------------------
def read_netlist(path):
    text = open(path).read().replace("\n+", " ")
    switches, caps = {}, {}
    for line in text.splitlines():
        fields = line.split()
        if not fields:
            continue
        values = dict(re.findall(r"(\w+)=([\w.\-]+)", line))
        if fields[0].upper().startswith("XM"):
            micron = lambda text: float(text.rstrip("u"))
            switches[fields[0][1:].upper()] = dict(
                kind="nmos" if "nmos" in line else "pmos", drain=fields[1], gate=fields[2],
                source=fields[3], w=micron(values["w"]), l=micron(values["l"]), ng=int(values["ng"]))
        elif "cap_cmim" in line:
            caps[fields[0][1:].upper()] = (fields[1], fields[2], float(values["w"]) * 1e6)
    return switches, caps


SWITCHES, CAPS = read_netlist(NETLIST)
drawn = set()


def switch(name, mirrored=False):
    """One single-finger switch, source left and drain right, or reversed on
    the mirrored half."""
    spec = SWITCHES[name]
    assert spec["ng"] == 1
    drawn.add(name)
    stripes = [spec["source"], spec["drain"]]
    if mirrored:
        stripes.reverse()
    return Island(spec["kind"], spec["l"], spec["w"], [spec["gate"]], stripes, compact=True)


def pair(name):
    """The p-side switch and its n-side twin, for the two halves."""
    return switch(name + "P"), switch(name + "N", mirrored=True)


# ------------------------------------------------------------------------------
# Single-finger switches
# ------------------------------------------------------------------------------
class SwitchBlock(Block):
    REACH = 0.80    # stripe to the via stack beyond the island's end

    def _compact(self, island, x0, y0, direction, stubs):
        """A 0.5 or 1 um finger has no room for two Metal2 bars, so source and
        drain leave on Metal1 straight out of the island's two ends."""
        assert direction == "up" and island.fingers == 1
        draw = self.draw
        top = y0 + island.wf
        first, last = island.gate_span(x0, 0)

        # gate bar
        y_gate = top + 0.18
        draw.box("GatPoly", first - 0.10, y_gate, last + 0.10, y_gate + 0.60)
        y = y_gate + 0.30
        middle = round((first + last) * 100) / 200
        draw.box("Cont", middle - 0.08, y - 0.08, middle + 0.08, y + 0.08)
        draw.box("Metal1", first - 0.05, y - 0.13, last + 0.05, y + 0.13)
        draw.via_stack("Metal1", "Metal3", middle, y)
        stubs[direction].append((island.gates[0], middle, y))

        # source and drain out of the two ends
        y = round((y0 + island.wf / 2) * 100) / 100
        for index, x_end in ((0, x0 - self.REACH), (1, x0 + island.width + self.REACH)):
            x = island.stripe_x(x0, index)
            if index == 0:
                draw.box("Metal1", x_end - 0.20, y - 0.20, x + 0.08, y + 0.20)
            else:
                draw.box("Metal1", x - 0.08, y - 0.20, x_end + 0.20, y + 0.20)
            draw.via_stack("Metal1", "Metal3", x_end, y)
            stubs[direction].append((island.stripes[index], x_end, y))


# ==============================================================================
# Floorplan, bottom to top
# ==============================================================================
block = SwitchBlock("cmfb", PORTS, SWAP)
GAP = 2.40      # room for the via stacks at the islands' ends

# capacitor columns from the centre line out, then the trunks
CENTRE   = 1.50     # centre line to the inner bottom plate edge
TAB      = 2.00     # Metal5 tab beyond the bottom plate
PLATE_IN = 6.00     # bottom plate's outer edge to the innermost trunk
PLATE    = max(size for _, _, size in CAPS.values()) + 2 * MIM_PLATE

# The NMOS row is spread so that the trunks clear the capacitor columns.
WIDTH = 2 * (CENTRE + PLATE + PLATE_IN) - 8.0


def spread(islands):
    gap = (WIDTH - sum(island.width for island in islands)) / (len(islands) - 1)
    return Tier(islands, gap=max(GAP, int(gap * 100) / 100.0))

# NMOS switches, p side on the left, reference switches outermost
nmos = [pair(stem) for stem in ("MR2", "MR1", "MN1", "MN2")]
block.add(Row(["tie", spread([p for p, _ in nmos] + [n for _, n in reversed(nmos)])],
              "ptap1", "vss"))

# PMOS halves of the transmission gates
pmos = [pair(stem) for stem in ("MP1", "MP2")]
block.add(Row(["tie", Tier([p for p, _ in pmos] + [n for _, n in reversed(pmos)], gap=GAP)],
              "ntap1", "vdda", well=True))

missing = set(SWITCHES) - drawn
if missing:
    raise SystemExit("switches not drawn: %s" % " ".join(sorted(missing)))

block.build(left_nets=["op", "tp", "bp"],
            shared_nets=["vss", "vdda", "cmfb", "vcmo", "vbref", "phi1", "phi1b", "phi2", "phi2b"])
draw = block.draw

# ==============================================================================
# Capacitors: one column on each side, sense capacitor below the reference one
# ==============================================================================
def side_trunk(net, sign):
    """The trunk of net on the side given by sign (-1 left, +1 right)."""
    xs = block.trunks[net]
    return min(xs) if sign < 0 else max(xs)


def join(net, sign, x, y):
    """Metal4 from a Via4 at (x, y) out to the net's trunk, which rises to y."""
    xt = side_trunk(net, sign)
    low = max(block.buses[net]) - BUS / 2
    draw.box("Metal5", xt - TRUNK / 2, low, xt + TRUNK / 2, y + BUS / 2)
    draw.box("Metal4", min(x, xt) - 0.25, y - BUS / 2, max(x, xt) + 0.25, y + BUS / 2)
    draw.via("Metal4", x, y)
    draw.via("Metal4", xt, y, pad=0.5)


y = block.height + 2.0
for stem in ("CS", "CR"):
    for sign, side in ((-1, "P"), (1, "N")):
        top_net, bottom_net, size = CAPS[stem + side]
        x0 = sign * (CENTRE + MIM_PLATE) - (size if sign < 0 else 0)
        edge = x0 - MIM_PLATE if sign < 0 else x0 + size + MIM_PLATE     # outer plate edge
        draw.capacitor(size, size, x0, y)

        # bottom plate: a Metal5 tab at a third of the height, down to Metal4
        y_bottom = y + round(size / 3, 2)
        x_tab = edge + sign * TAB
        low, high = sorted((edge, x_tab))
        draw.box("Metal5", low - 0.30, y_bottom - 0.50, high + 0.30, y_bottom + 0.50)
        join(bottom_net, sign, x_tab, y_bottom)

        # top plate: TopMetal1 past the bottom plate, TopVia1 to a Metal5 pad
        y_top = y + round(2 * size / 3, 2)
        x_via = edge + sign * 3.0
        inside = x0 + size / 2
        draw.box("TopMetal1", min(inside, x_via), y_top - 0.82, max(inside, x_via), y_top + 0.82)
        draw.top_via("Metal5", x_via, y_top)
        join(top_net, sign, x_via, y_top)
    y += CAPS[stem + "P"][2] + 2 * MIM_PLATE + 4.0

draw.write(GDS)
bbox = draw.top.dbbox()
print("cmfb: %.1f x %.1f um" % (bbox.width(), bbox.height()))
