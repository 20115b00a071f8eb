# ==============================================================================
# int1_core.py : integrator 1 core, OTA1 with its CMFB and int1_bank
# ==============================================================================
#
# Run from the project's root: klayout -b -r layout/int1_core.py (PDK_ROOT set).

import importlib
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import pya  # noqa: E402
from kit import BUS, LAYERS, Layout  # noqa: E402

GDS   = "build/gds/int1_core.gds"
PORTS = ["sump", "sumn", "op", "on", "vcmi", "vcmo", "vbref", "ibias", "phi1", "phi1b", "phi2", "phi2b",
         "bs1", "bs1b", "bs2", "bs2b", "bs3", "bs3b", "bo1", "bo1b", "bo2", "bo2b", "bo3", "bo3b",
         "pk1", "pk1b", "pk2", "pk2b", "pk3", "pk3b", "eq", "eqb", "rst1", "rst1b", "rst2", "rst2b",
         "rst3", "rst3b", "chop", "chopb", "vdda", "vss"]

WIRE  = 1.00    # Metal5 risers and Metal4 tracks
PITCH = 2.50    # track pitch in a channel
CLEAR = 4.00    # leaf edge to the nearest track
half  = WIRE / 2


# ------------------------------------------------------------------------------
# Leaves, each drawn by its own script
# ------------------------------------------------------------------------------
def leaf(name):
    """Runs layout/NAME.py, which writes build/gds/NAME.gds, and returns that
    GDS read back and its Metal5 port labels."""
    importlib.import_module(name)
    source = pya.Layout()
    source.read("build/gds/%s.gds" % name)
    top = source.top_cell()
    ports = {}
    text_layer = source.find_layer(LAYERS["Metal5"][0], 25)
    for shape in top.shapes(text_layer).each():
        if shape.is_text():
            ports[shape.text.string] = (shape.text.trans.disp.x * source.dbu, shape.text.trans.disp.y * source.dbu)
    return source, ports


draw = Layout("int1_core")
cells, ports, boxes = {}, {}, {}
for name in ("ota", "cmfb", "int1_bank"):
    source, ports[name] = leaf(name)
    cell = draw.layout.create_cell(name)
    cell.copy_tree(source.top_cell())
    cells[name] = cell
    boxes[name] = cell.dbbox()

# ==============================================================================
# Floorplan: CMFB, output channel, OTA, summing channel, bank, bottom to top
# ==============================================================================
# OTA1's mirror axis is the core's x = 0, and the CMFB and the bank are centred
# on it. The bank's ports all lie along its lower edge, its summing ports on the
# left and its output ports on the right, so the summing channel lies between
# the OTA and the bank, and the outputs drop past the OTA's right side into a
# channel under it, where they meet the CMFB.
OUTPUT_TRACKS  = ["op", "on", "cmfb", "vcmo", "vdda", "vss"]
SUMMING_TRACKS = ["sumn", "sump"]

origin = {"ota": (0.0, 0.0)}
output_y = {net: boxes["ota"].bottom - CLEAR - index * PITCH for index, net in enumerate(OUTPUT_TRACKS)}
cmfb_top = min(output_y.values()) - CLEAR
origin["cmfb"] = (0.0, cmfb_top - boxes["cmfb"].top)
summing_y = {net: boxes["ota"].top + CLEAR + index * PITCH for index, net in enumerate(SUMMING_TRACKS)}
origin["int1_bank"] = (0.0, max(summing_y.values()) + CLEAR - boxes["int1_bank"].bottom)

for name, cell in cells.items():
    x, y = origin[name]
    draw.top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(x, y)))


def port(name, net):
    x, y = ports[name][net]
    return x + origin[name][0], y + origin[name][1]


# ------------------------------------------------------------------------------
# Nets between the leaves: (leaf, leaf's port) for each riser
# ------------------------------------------------------------------------------
NETS = {
    "sump": [("ota", "in"), ("int1_bank", "in")],
    "sumn": [("ota", "ip"), ("int1_bank", "ip")],
    "op":   [("ota", "op"), ("cmfb", "op"), ("int1_bank", "op")],
    "on":   [("ota", "on"), ("cmfb", "on"), ("int1_bank", "on")],
    "cmfb": [("ota", "cmfb"), ("cmfb", "cmfb")],
    "vcmo": [("cmfb", "vcmo"), ("int1_bank", "vcmo")],
    "vdda": [("ota", "vdda"), ("cmfb", "vdda"), ("int1_bank", "vdda")],
    "vss":  [("ota", "vss"), ("cmfb", "vss"), ("int1_bank", "vss")],
}

# Pairs whose wiring is kept equal: both tracks of a pair span the same width,
# and each riser runs on across its twin's track, so each net of the pair
# gets the same track, riser lengths and crossings.
PAIRS = [("op", "on"), ("sump", "sumn")]
# Supply and vcmo tracks span symmetric widths, so op and on cross the same ones.
SYMMETRIC = ["vcmo", "vdda", "vss"]

# The bank's vcmo trunk stands next to its on trunk, so vcmo leaves on its own
# Metal4 bus out past the bank's right edge before it drops. Dropping beside
# on would load on alone, about 12 fF more than op.
JOGS = {("int1_bank", "vcmo"): boxes["int1_bank"].right + CLEAR}

track_y = dict(output_y)
track_y.update(summing_y)
risers = {}
for net, members in NETS.items():
    risers[net] = []
    for name, pin in members:
        x, y = port(name, pin)
        if (name, pin) in JOGS:
            x_out = JOGS[(name, pin)]
            draw.box("Metal4", x, y - BUS / 2, x_out + half, y + BUS / 2)
            draw.via("Metal4", x_out, y, pad=WIRE)
            x = x_out
        risers[net].append((x, y))

span = {}
for net, points in risers.items():
    xs = [x for x, _ in points]
    span[net] = [min(xs), max(xs)]
for net in SYMMETRIC:
    reach = max(abs(x) for x in span[net])
    span[net] = [-reach, reach]
for first, second in PAIRS:
    joint = [min(span[first][0], span[second][0]), max(span[first][1], span[second][1])]
    span[first] = span[second] = joint

# ------------------------------------------------------------------------------
# Tracks on Metal4, risers on Metal5
# ------------------------------------------------------------------------------
twin = {}
for first, second in PAIRS:
    twin[first], twin[second] = second, first

for net, (low, high) in span.items():
    y = track_y[net]
    draw.box("Metal4", low - half, y - half, high + half, y + half)
    for x, y_port in risers[net]:
        end = y
        if net in twin:
            # a riser from above ends at the lower track of the pair, one from
            # below at the upper track
            other = track_y[twin[net]]
            end = min(y, other) if y_port > y else max(y, other)
        draw.box("Metal5", x - half, min(y_port, end) - half, x + half, max(y_port, end) + half)
        draw.via("Metal4", x, y, pad=WIRE)

# ==============================================================================
# Ports, labelled on Metal5 in the top cell
# ==============================================================================
joined = {"sump": ("ota", "in"), "sumn": ("ota", "ip")}
for net in PORTS:
    if net in joined:
        x, y = port(*joined[net])
    else:
        owner = next(name for name in ("ota", "cmfb", "int1_bank") if net in ports[name])
        x, y = port(owner, net)
    draw.box("Metal5", x - 0.25, y - 0.25, x + 0.25, y + 0.25)
    draw.label("Metal5", x, y, net, size=0.5)

draw.write(GDS)
bbox = draw.top.dbbox()
print("int1_core: %.1f x %.1f um" % (bbox.width(), bbox.height()))
