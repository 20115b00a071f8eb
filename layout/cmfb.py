# ==============================================================================
# cmfb.py : layout of the switched-capacitor CMFB (cell cmfb)
# ==============================================================================
#
# Run from the project's root: klayout -b -r layout/cmfb.py (PDK_ROOT set).

import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import pya                                  # noqa: E402
from kit import Layout, TIE                 # noqa: E402

NETLIST = "build/spice/cmfb.spice"
GDS     = "build/gds/cmfb.gds"

# Every switch is drawn at minimum length, so its stripes sit 0.51 um apart and
# the row and bus helpers of the OTA do not fit. Each row instead gets Metal2
# tracks in a channel beside it, reached by straight Metal1 drops, and Metal3
# risers join the channels and the capacitors. The left half (op side) is one
# cell, placed again mirrored about x = 0 for the on side.

# ------------------------------------------------------------------------------
# Tracks, in um: Metal2 centre lines, one net each (left-half name)
# ------------------------------------------------------------------------------
TRACK   = 0.30
WIRE    = 0.16          # Metal1 drop
RISER   = 0.30          # Metal3
VIA_PAD = 0.29

LOWER = {"vbref": 2.0, "cmfb": 2.8, "vcmo": 3.6, "bp": 4.4, "tp": 5.2, "op": 6.0}
GATES = {"phi2": 9.0, "phi1": 9.8, "phi1b": 10.6, "phi2b": 11.4}
UPPER = {"vcmo": 14.6, "tp": 15.4, "op": 16.2}
SHARED = {"vbref", "cmfb", "vcmo", "phi1", "phi2", "phi1b", "phi2b"}

NMOS_Y = 7.0            # active bottom of the NMOS row
PMOS_Y = 12.6           # active bottom of the PMOS row
PTAP_Y = 0.0
NTAP_Y = 17.2
CAP_Y  = 23.0           # MIM bottom edge
EDGE   = 25.0           # half width of the ties


# ------------------------------------------------------------------------------
# Device sizes from the schematic netlist
# ------------------------------------------------------------------------------
def read_devices(path):
    devices = {}
    for line in open(path):
        fields = line.split()
        if not fields or not fields[0].upper().startswith("X"):
            continue
        devices[fields[0][1:].upper()] = dict(re.findall(r"(\w+)=([\w.+-]+)", line))
    return devices


DEVICES = read_devices(NETLIST)
drawn = {name: 0 for name in DEVICES}


def micron(text):
    return float(text[:-1]) if text.endswith("u") else float(text) * 1e6


def switch_size(*names):
    """Finger width and length shared by the named switches."""
    sizes = {(micron(DEVICES[n]["w"]), micron(DEVICES[n]["l"])) for n in names}
    if len(sizes) != 1 or any(DEVICES[n]["ng"] != "1" for n in names):
        raise RuntimeError("cmfb: %s differ in size or fingers" % ", ".join(names))
    for name in names:
        drawn[name] += 1
    return sizes.pop()


def cap_size(name):
    drawn[name] += 1
    return micron(DEVICES[name]["w"]), micron(DEVICES[name]["l"])


# ==============================================================================
# Half cell, drawn left of x = 0
# ==============================================================================
draw = Layout("cmfb")
half = draw.layout.create_cell("cmfb_half")
draw.into(half)


def track(net, y, x_outer):
    """A Metal2 track from x_outer to the centre line; split nets stop short
    of it so that the mirror image stays a separate net."""
    x_inner = 0.0 if net in SHARED else -0.5
    draw.box("Metal2", x_outer, y - TRACK / 2, x_inner, y + TRACK / 2)


def drop(x, y_from, y_to):
    """Metal1 from a stripe or gate pad to a track, with its Via1."""
    draw.wire("Metal1", x, y_from, x, y_to, WIRE)
    draw.via("Metal1", x, y_to, pad=VIA_PAD)


def island(kind, x0, y0, wf, l, gates, stripes, channel, gate_channel):
    """Switches on one diffusion: stripes drop to one channel, gates to the other."""
    fingers = len(gates)
    draw.place(kind, {"w": "%.3fu" % (wf * fingers), "l": "%.3fu" % l, "ng": fingers}, x0, y0)
    pitch = l + 0.38
    down = channel[stripes[0]] < y0
    edge = y0 if down else y0 + wf
    for index, net in enumerate(stripes):
        drop(x0 + 0.15 + index * pitch, edge, channel[net])
    y_gate = y0 + wf + 0.18 if down else y0 - 0.18
    for index, net in enumerate(gates):
        start = x0 + 0.34 + index * pitch
        x, y = draw.gate_contact(start, start + l, y_gate, "up" if down else "down")
        drop(x, y, gate_channel[net])


def riser(x, y_low, y_high, stops):
    """Metal3 from y_low to y_high with a Via2 on each track in stops."""
    draw.wire("Metal3", x, y_low, x, y_high, RISER)
    for y in stops:
        draw.via("Metal2", x, y, pad=VIA_PAD)


# ------------------------------------------------------------------------------
# Switch rows
# ------------------------------------------------------------------------------
# Each island holds a phi1 and a phi2 switch on one shared stripe.
wf, l = switch_size("MR1P", "MR2P")
island("nmos", -6.0, NMOS_Y, wf, l, ["phi1", "phi2"], ["vbref", "bp", "cmfb"], LOWER, GATES)
wf, l = switch_size("MN1P", "MN2P")
island("nmos", -3.0, NMOS_Y, wf, l, ["phi1", "phi2"], ["vcmo", "tp", "op"], LOWER, GATES)
wf, l = switch_size("MP1P", "MP2P")
island("pmos", -3.0, PMOS_Y, wf, l, ["phi1b", "phi2b"], ["vcmo", "tp", "op"], UPPER, GATES)
# on side, from the mirror image
for name in ("MR1N", "MR2N", "MN1N", "MN2N", "MP1N", "MP2N"):
    drawn[name] += 1

# ------------------------------------------------------------------------------
# Capacitors, with their pins below them
# ------------------------------------------------------------------------------
# CRP nearer the centre, CSP outside it
w_r, l_r = cap_size("CRP")
w_s, l_s = cap_size("CSP")

draw.place("cmim", {"w": "%.3fu" % w_r, "l": "%.3fu" % l_r}, -1.5 - w_r, CAP_Y)
draw.place("cmim", {"w": "%.3fu" % w_s, "l": "%.3fu" % l_s}, -1.5 - w_r - 2.5 - w_s, CAP_Y)
# on side, from the mirror image
drawn["CRN"] += 1
drawn["CSN"] += 1

PLATE = CAP_Y - 0.6     # bottom edge of the Metal5 plates


def bottom_pin(x):
    """A Metal5 tab below the plate, down to Metal3."""
    draw.box("Metal5", x - 0.5, PLATE - 1.8, x + 0.5, PLATE + 0.1)
    draw.via_stack("Metal3", "Metal5", x, PLATE - 1.4)
    return PLATE - 1.4


def top_pin(x):
    """A TopMetal1 strap from the top plate to a Metal5 pad clear of the
    bottom plate, down to Metal3."""
    y_pad = PLATE - 3.4
    draw.box("Metal5", x - 0.9, y_pad, x + 0.9, y_pad + 2.0)
    draw.box("TopVia1", x - 0.21, y_pad + 1.09, x + 0.21, y_pad + 1.51)
    draw.box("TopMetal1", x - 0.9, y_pad + 0.6, x + 0.9, CAP_Y + 1.0)
    draw.via_stack("Metal3", "Metal5", x, y_pad + 0.4)
    return y_pad + 0.4


# ------------------------------------------------------------------------------
# Tracks and risers
# ------------------------------------------------------------------------------
X_CMFB, X_OP, X_VCMO, X_BP, X_TP = -20.0, -15.0, -10.0, -7.5, -3.5

for net, y in LOWER.items():
    outer = {"vbref": -7.0, "cmfb": X_CMFB, "vcmo": X_VCMO, "bp": X_BP, "tp": X_TP, "op": X_OP}[net]
    track(net, y, outer - 0.5)
for net, y in GATES.items():
    track(net, y, -7.0)
for net, y in UPPER.items():
    outer = {"vcmo": X_VCMO, "tp": X_TP, "op": X_OP}[net]
    track(net, y, outer - 0.5)

riser(X_CMFB, LOWER["cmfb"], bottom_pin(X_CMFB), [LOWER["cmfb"]])
riser(X_BP, LOWER["bp"], bottom_pin(X_BP), [LOWER["bp"]])
riser(X_OP, LOWER["op"], top_pin(X_OP), [LOWER["op"], UPPER["op"]])
riser(X_TP, LOWER["tp"], top_pin(X_TP), [LOWER["tp"], UPPER["tp"]])
riser(X_VCMO, LOWER["vcmo"], UPPER["vcmo"], [LOWER["vcmo"], UPPER["vcmo"]])

# ==============================================================================
# Top cell: both halves, ties, well and ports
# ==============================================================================
draw.into(None)
draw.top.insert(pya.CellInstArray(half.cell_index(), pya.Trans(0, 0)))
draw.top.insert(pya.CellInstArray(half.cell_index(), pya.Trans(pya.Trans.M90, 0, 0)))

draw.tap("ptap1", -EDGE, PTAP_Y, 2 * EDGE)
draw.tap("ntap1", -EDGE, NTAP_Y, 2 * EDGE)
draw.box("NWell", -EDGE - 0.6, PMOS_Y - 0.6, EDGE + 0.6, NTAP_Y + TIE + 0.6)

draw.label("Metal1", -EDGE + 1.0, PTAP_Y + TIE / 2, "vss", size=0.5)
draw.label("Metal1", -EDGE + 1.0, NTAP_Y + TIE / 2, "vdda", size=0.5)
for net in ("vbref", "phi1", "phi2", "phi1b", "phi2b"):
    draw.label("Metal2", -6.8, {**LOWER, **GATES}[net], net, size=0.28)
draw.label("Metal2", X_CMFB, LOWER["cmfb"], "cmfb", size=0.28)
draw.label("Metal2", X_VCMO - 0.3, LOWER["vcmo"], "vcmo", size=0.28)
draw.label("Metal2", X_OP - 0.3, LOWER["op"], "op", size=0.28)
draw.label("Metal2", -X_OP + 0.3, LOWER["op"], "on", size=0.28)

for name, count in drawn.items():
    if count != 1:
        raise RuntimeError("cmfb: %s drawn %d times" % (name, count))

draw.write(GDS)
box = draw.top.dbbox()
print("cmfb: %.1f x %.1f um" % (box.width(), box.height()))
