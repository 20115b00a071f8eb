# ==============================================================================
# kit.py : SG13G2 PCells, wires and row placement for leaf layouts
# ==============================================================================
#
# A leaf is drawn as rows of islands. An island is one multi-finger PCell whose
# gates and source/drain stripes each carry a net. Every stripe and gate drops
# a Metal3 stub straight up (or down) to a Metal4 bus in the channel beside its
# row, and the buses meet vertical Metal5 trunks at the left and right edges.
# Islands whose nets are all one rail are tied locally on Metal1 instead.

import os
import re
import sys

_python = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout", "python")
for _path in (_python, os.path.join(_python, "pycell4klayout-api", "source", "python")):
    if _path not in sys.path:
        sys.path.insert(0, _path)

import pya                  # noqa: E402
import sg13g2_pycell_lib    # noqa: E402,F401  registers SG13_dev

# ------------------------------------------------------------------------------
# Layers
# ------------------------------------------------------------------------------
LAYERS = {
    "Activ":     (1, 0),
    "GatPoly":   (5, 0),
    "Cont":      (6, 0),
    "Metal1":    (8, 0),
    "pSD":       (14, 0),
    "Via1":      (19, 0),
    "Metal2":    (10, 0),
    "Via2":      (29, 0),
    "Metal3":    (30, 0),
    "NWell":     (31, 0),
    "Via3":      (49, 0),
    "Metal4":    (50, 0),
    "Via4":      (66, 0),
    "Metal5":    (67, 0),
    "MIM":       (36, 0),
    "TopVia1":   (125, 0),
    "TopMetal1": (126, 0),
    "TopVia2":   (133, 0),
    "TopMetal2": (134, 0),
    "Tag":       (250, 0),
}
# Tag holds each finger's schematic device name as a text at its gate, for
# scripts/centroid.py. No mask, DRC deck or Magic's GDS input reads 250/0.
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
VIAS   = ["Via1", "Via2", "Via3", "Via4"]

# ------------------------------------------------------------------------------
# Geometry of the MOS PCells and of the wiring, in um
# ------------------------------------------------------------------------------
STRIPE      = 0.30      # source/drain active column
GATE_GAP    = 0.04      # column edge to gate
VIA         = 0.19      # Via1 to Via4
STUB        = 0.30      # Metal3 stub width
BUS         = 0.50      # Metal4 bus width
BUS_PITCH   = 1.00
TRUNK       = 1.00      # Metal5 trunk width
TRUNK_PITCH = 2.00
TIE         = 1.00      # tap strip height; ntap1 needs 1 um (NBL.a)
PAD_ZONE    = 1.00      # room for gate contacts beside the active
ISLAND_GAP  = 0.60

# top vias: size, space, and the enclosure of each metal around the array
TOP_VIAS = {
    "Metal5":    (0.42, 0.42, (("Metal5", 0.10), ("TopMetal1", 0.61))),
    "TopMetal1": (0.90, 1.06, (("TopMetal1", 0.50), ("TopMetal2", 0.55))),
}
TOP_VIA_LAYER = {"Metal5": "TopVia1", "TopMetal1": "TopVia2"}
MIM_PLATE   = 0.60      # Metal5 bottom plate beyond the MIM


def dbu(value):
    return int(round(value * 1000))


def read_devices(path):
    """MOS devices of a schematic netlist: kind, nets, w and l in um, ng."""
    devices = {}
    text = open(path).read().replace("\n+", " ")
    for line in text.splitlines():
        fields = line.split()
        if not fields or not fields[0].upper().startswith("XM"):
            continue
        values = dict(re.findall(r"(\w+)=([\w.]+)", line))
        drain, gate, source = fields[1:4]
        devices[fields[0][1:].upper()] = dict(
            kind="nmos" if "nmos" in line else "pmos", drain=drain, gate=gate, source=source,
            w=float(values["w"].rstrip("u")), l=float(values["l"].rstrip("u")), ng=int(values["ng"]))
    return devices


class Layout:
    """A pya layout with one top cell and the kit's PCell library loaded."""

    def __init__(self, name, layout=None):
        if layout is None:
            layout = pya.Layout()
            layout.dbu = 0.001
        self.layout = layout
        self.top = self.layout.create_cell(name)
        self.target = self.top
        self.index = {key: self.layout.layer(*number) for key, number in LAYERS.items()}

    # --------------------------------------------------------------------------
    # Primitives
    # --------------------------------------------------------------------------
    def into(self, cell):
        """Draws what follows into cell; into(None) returns to the top cell."""
        self.target = cell or self.top

    def box(self, layer, x0, y0, x1, y1, cell=None):
        cell = cell or self.target
        cell.shapes(self.index[layer]).insert(
            pya.Box(dbu(min(x0, x1)), dbu(min(y0, y1)), dbu(max(x0, x1)), dbu(max(y0, y1))))

    def wire(self, metal, x0, y0, x1, y1, width):
        """A straight wire of the given width from (x0, y0) to (x1, y1)."""
        half = width / 2
        if abs(y1 - y0) < 1e-9:
            self.box(metal, min(x0, x1) - half, y0 - half, max(x0, x1) + half, y0 + half)
        elif abs(x1 - x0) < 1e-9:
            self.box(metal, x0 - half, min(y0, y1) - half, x0 + half, max(y0, y1) + half)
        else:
            raise ValueError("wires are straight")

    def via(self, lower, x, y, pad=0.40):
        """One via from metal `lower` to the next metal, with square pads on both."""
        level = METALS.index(lower)
        half = VIA / 2
        self.box(VIAS[level], x - half, y - half, x + half, y + half)
        for metal in METALS[level:level + 2]:
            self.box(metal, x - pad / 2, y - pad / 2, x + pad / 2, y + pad / 2)

    def via_stack(self, bottom, top, x, y, pad=0.40):
        for level in range(METALS.index(bottom), METALS.index(top)):
            self.via(METALS[level], x, y, pad)

    def top_via(self, lower, x, y, columns=1, rows=1):
        """TopVia1 (Metal5 up) or TopVia2 (TopMetal1 up) array with its pads."""
        size, space, pads = TOP_VIAS[lower]
        pitch = size + space
        width, height = columns * pitch - space, rows * pitch - space
        for i in range(columns):
            for j in range(rows):
                vx = x - width / 2 + i * pitch
                vy = y - height / 2 + j * pitch
                self.box(TOP_VIA_LAYER[lower], vx, vy, vx + size, vy + size)
        for metal, margin in pads:
            self.box(metal, x - width / 2 - margin, y - height / 2 - margin,
                     x + width / 2 + margin, y + height / 2 + margin)

    def place(self, kind, params, x, y, cell=None):
        """Places a SG13_dev PCell with its origin at (x, y)."""
        pcell = self.layout.create_cell(kind, "SG13_dev", params)
        if pcell is None:
            raise RuntimeError("SG13_dev has no PCell %s" % kind)
        trans = pya.Trans(dbu(x), dbu(y))
        return (cell or self.target).insert(pya.CellInstArray(pcell.cell_index(), trans))

    def capacitor(self, width, length, x, y):
        """A cmim PCell with its MIM's lower left corner at (x, y). The bottom
        plate is Metal5, 0.6 um wider than the MIM on every side, and the top
        plate is TopMetal1 right over the MIM."""
        return self.place("cmim", {"w": "%.3fu" % width, "l": "%.3fu" % length}, x, y)

    def gate_contact(self, x0, x1, y_gate, direction):
        """Poly pad, contact and Metal1 pad beyond a gate end; returns the pad centre."""
        sign = 1 if direction == "up" else -1
        centre = (x0 + x1) / 2
        self.box("GatPoly", x0, y_gate, x1, y_gate + sign * 0.60)
        y = y_gate + sign * 0.425
        # A gate narrower than a contact and its enclosure widens to a 0.30 um
        # pad clear of the gate end; the Metal1 pad stays within the finger pitch.
        if x1 - x0 < 0.30:
            self.box("GatPoly", centre - 0.15, y - sign * 0.21, centre + 0.15, y + sign * 0.175)
            self.box("Cont", centre - 0.08, y - 0.08, centre + 0.08, y + 0.08)
            self.box("Metal1", centre - 0.13, y - 0.13, centre + 0.13, y + 0.13)
            return centre, y
        self.box("Cont", centre - 0.08, y - 0.08, centre + 0.08, y + 0.08)
        self.box("Metal1", centre - 0.20, y - 0.13, centre + 0.20, y + 0.13)
        return centre, y

    def tap(self, kind, x0, y0, length):
        """A ptap1 or ntap1 strip TIE high from x0 to x0 + length."""
        self.place(kind, {"w": "%.3fu" % length, "l": "%.3fu" % TIE}, x0, y0)

    def label(self, metal, x, y, text, size=1.0):
        """A port: pin shape and text on the metal, in the top cell."""
        number = LAYERS[metal][0]
        pin = self.layout.layer(number, 2)
        note = self.layout.layer(number, 25)
        half = size / 2
        self.top.shapes(pin).insert(pya.Box(dbu(x - half), dbu(y - half), dbu(x + half), dbu(y + half)))
        self.top.shapes(note).insert(pya.Text(text, pya.Trans(dbu(x), dbu(y))))

    def tag(self, x, y, name):
        """The schematic name of the device drawn at (x, y)."""
        self.target.shapes(self.index["Tag"]).insert(pya.Text(name, pya.Trans(dbu(x), dbu(y))))

    def write(self, path):
        os.makedirs(os.path.dirname(path), exist_ok=True)
        self.layout.write(path)


# ==============================================================================
# Islands, tiers and rows
# ==============================================================================
class Island:
    """One multi-finger MOS PCell: a net for each gate and each stripe."""

    def __init__(self, kind, l, wf, gates, stripes, compact=False, flipped=False):
        assert len(stripes) == len(gates) + 1
        self.kind, self.l, self.wf = kind, l, wf
        self.compact, self.flipped = compact, flipped
        self.gates, self.stripes = list(gates), list(stripes)
        self.fingers = len(gates)
        self.pitch = l + STRIPE + 2 * GATE_GAP
        self.width = self.fingers * self.pitch + STRIPE

    @property
    def rail(self):
        nets = set(self.gates) | set(self.stripes)
        return nets.pop() if len(nets) == 1 else None

    def mirrored(self, swap):
        """The same island reversed left to right, with nets renamed by swap.
        A compact island also runs its bars out of the opposite ends."""
        rename = lambda net: swap.get(net, net)
        return Island(self.kind, self.l, self.wf,
                      [rename(n) for n in reversed(self.gates)],
                      [rename(n) for n in reversed(self.stripes)],
                      self.compact, not self.flipped)

    def stripe_x(self, x0, index):
        return x0 + STRIPE / 2 + index * self.pitch

    def gate_span(self, x0, index):
        start = x0 + STRIPE + GATE_GAP + index * self.pitch
        return start, start + self.l


def device(kind, l, wf, fingers, gate, source, drain, compact=False):
    """A plain device: source on both outer stripes when fingers is even.
    A compact device joins its gates on one poly bar and its sources and
    drains on two Metal2 bars, for fingers too short to carry a stub each."""
    stripes = [source if i % 2 == 0 else drain for i in range(fingers + 1)]
    return Island(kind, l, wf, [gate] * fingers, stripes, compact)


def dummy(kind, l, wf, fingers, rail):
    return Island(kind, l, wf, [rail] * fingers, [rail] * (fingers + 1))


class Tier:
    """Islands side by side, centred on x = 0, gate contacts on one side."""

    def __init__(self, islands, direction="up", gap=ISLAND_GAP):
        self.islands, self.direction, self.gap = islands, direction, gap
        self.width = sum(i.width for i in islands) + gap * (len(islands) - 1)
        self.height = max(i.wf for i in islands) + 2 * PAD_ZONE


class Row:
    """Ties and tiers stacked upwards, with Metal4 buses below and above.

    elements is a list of Tier objects and the string "tie", bottom first.
    Stubs of an "up" tier cross everything above it, so only ties and tiers of
    rail islands may lie above one; likewise below a "down" tier.
    """

    def __init__(self, elements, tie_kind, tie_net, well=False):
        self.elements, self.tie_kind, self.tie_net, self.well = elements, tie_kind, tie_net, well
        tiers = [e for e in elements if e != "tie"]
        self.width = max(t.width for t in tiers)
        self.tie_length = self.width + 4.0


class Block:
    """Rows stacked from the bottom, buses in channels, trunks at both edges."""

    def __init__(self, name, ports, swap, layout=None, twins=None, balanced=False, pitch=BUS_PITCH,
                 devices=None, nearest=()):
        self.draw = Layout(name, layout)
        self.devices = devices or {}
        self.ports = ports
        self.swap = dict(swap)
        self.swap.update({b: a for a, b in swap.items()})
        self.twins = dict(twins or {})
        self.twins.update({b: a for a, b in self.twins.items()})
        self.balanced = balanced
        self.nearest = [net for pair in nearest for net in pair]
        self.pitch = pitch
        self.rows = []
        self.channels = 0

    def add(self, row):
        self.rows.append(row)

    # --------------------------------------------------------------------------
    # Drawing
    # --------------------------------------------------------------------------
    def build(self, left_nets, shared_nets, sides=None, columns=None):
        """left_nets get a trunk on the left and their mirror on the right;
        shared_nets get one on each side; sides maps a net to the one side
        ("left" or "right") where its only trunk stands. columns instead
        lists each side's further trunks from the inside out, and may name a
        rail more than once for shields."""
        draw = self.draw
        half = max(r.tie_length for r in self.rows) / 2 + 2.0
        trunks = {}
        for index, net in enumerate(shared_nets + left_nets):
            x = half + index * TRUNK_PITCH + TRUNK / 2
            mirror = self.swap.get(net, net)
            trunks.setdefault(net, []).append(-x)
            trunks.setdefault(mirror, []).append(x)
        count = len(shared_nets + left_nets)
        extra = 0
        for side, sign in (("left", -1), ("right", 1)):
            if columns is not None:
                nets = columns.get(side, [])
            else:
                nets = [net for net, where in (sides or {}).items() if where == side]
            for index, net in enumerate(nets):
                x = half + (count + index) * TRUNK_PITCH + TRUNK / 2
                trunks.setdefault(net, []).append(sign * x)
            extra = max(extra, len(nets))
        self.half_width = half + (count + extra) * TRUNK_PITCH
        self.trunks = trunks

        buses = {}      # net -> list of bus y
        y = 0.0
        for row in self.rows:
            y = self._row(row, y, trunks, buses) + 1.5

        # Metal5 trunks
        for net, xs in trunks.items():
            if net not in buses:
                continue
            low, high = min(buses[net]) - BUS / 2, max(buses[net]) + BUS / 2
            for x in xs:
                draw.box("Metal5", x - TRUNK / 2, low, x + TRUNK / 2, high)
            if net in self.ports:
                draw.label("Metal5", xs[0], max(buses[net]), net, size=BUS)
        self.buses = buses
        self.height = y

    def _row(self, row, y, trunks, buses):
        draw = self.draw
        stubs = {"up": [], "down": []}      # (net, x, y_start)
        combs = []                          # (island, x0, y0, direction)

        # down buses come first; their nets are known once the tiers are laid out
        plan, cursor = [], 0.0
        for element in row.elements:
            if element == "tie":
                plan.append(("tie", cursor))
                cursor += TIE + 0.6
            else:
                plan.append((element, cursor))
                cursor += element.height
        height = cursor

        down_nets = []
        for element, _ in plan:
            if element != "tie" and element.direction == "down":
                for island in element.islands:
                    if island.rail is None:
                        for net in island.gates + island.stripes:
                            if net not in down_nets:
                                down_nets.append(net)
        bus_base = y + 1.0
        down_nets = self._order(down_nets, row.tie_net, "down")
        down_bus, shields = self._tracks(down_nets, bus_base)
        base = y + (len(down_nets) * self.pitch + 1.0 if down_nets else 0.0)

        # ties, joined at both ends by Metal1 straps
        ties = []
        x_tie = -row.tie_length / 2
        for element, offset in plan:
            if element == "tie":
                draw.tap(row.tie_kind, x_tie, base + offset, row.tie_length)
                ties.append(base + offset)
        for x in (x_tie + 0.4, -x_tie - 0.4):
            draw.box("Metal1", x - 0.3, ties[0] + 0.1, x + 0.3, ties[-1] + TIE - 0.1)
        for x in (x_tie + 0.4, -x_tie - 0.4):
            draw.via_stack("Metal1", "Metal3", x, ties[-1] + TIE / 2)
            stubs["up"].append((row.tie_net, x, ties[-1] + TIE / 2))

        # tiers
        for element, offset in plan:
            if element == "tie":
                continue
            x = -element.width / 2
            active = base + offset + PAD_ZONE
            for island in element.islands:
                self._island(island, x, active, element.direction, stubs, ties)
                x += island.width + element.gap

        # wells
        if row.well:
            draw.box("NWell", x_tie - 0.6, base - 0.6, -x_tie + 0.6, base + height + 0.3)

        # up buses
        up_nets = []
        for net, _, _ in stubs["up"]:
            if net not in up_nets:
                up_nets.append(net)
        top = base + height + 1.0
        up_nets = self._order(up_nets, row.tie_net, "up")
        up_bus, more = self._tracks(up_nets, top)
        shields += more

        # shields run between the rail's outermost trunks
        for bus_y in shields:
            xs = trunks[row.tie_net]
            draw.box("Metal4", min(xs) - TRUNK / 2, bus_y - BUS / 2, max(xs) + TRUNK / 2, bus_y + BUS / 2)
            for x in xs:
                draw.via("Metal4", x, bus_y, pad=0.5)
            buses.setdefault(row.tie_net, []).append(bus_y)

        for direction, bus in (("down", down_bus), ("up", up_bus)):
            for net, bus_y in bus.items():
                # twins span the same width, each running on under the other's trunk
                twin = self.twins.get(net)
                xs = [x for n, x, _ in stubs[direction] if n in (net, twin)]
                xs += trunks.get(net, []) + trunks.get(twin, [])
                draw.box("Metal4", min(xs) - TRUNK / 2, bus_y - BUS / 2, max(xs) + TRUNK / 2, bus_y + BUS / 2)
                for x in trunks.get(net, []):
                    draw.via("Metal4", x, bus_y, pad=0.5)
                buses.setdefault(net, []).append(bus_y)
            for net, x, y_start in stubs[direction]:
                bus_y = bus[net]
                draw.wire("Metal3", x, y_start, x, bus_y, STUB)
                draw.via("Metal3", x, bus_y)
        return top + max(len(up_nets) - 1, 0) * self.pitch + BUS / 2

    def _tracks(self, nets, base):
        """Bus y of each net, and of every further bus of a rail (shields)."""
        bus, shields = {}, []
        for index, net in enumerate(nets):
            y = base + index * self.pitch
            if net in bus:
                shields.append(y)
            else:
                bus[net] = y
        return bus, shields

    def _order(self, nets, rail, direction):
        """Rails in the middle of the channel, each mirror pair around them,
        one net below and one above, so both nets of a pair have a bus of the
        same length with one neighbour each. Which side goes below alternates
        from one channel to the next, to even out the stub lengths.

        A balanced block counts only the channels that hold a pair, puts the
        rail on both sides of the other shared nets, and lists a down channel
        from its tier outwards, so the net nearer the devices alternates."""
        if self.twins:
            return self._shielded(nets, rail)
        if not self.balanced or any(net in self.swap for net in nets):
            self.channels += 1
        shared = [n for n in nets if n not in self.swap]
        below, above = [], []
        for net in nets:
            if net in self.swap and net not in below + above:
                mirror = self.swap[net]
                first, second = sorted((net, mirror))
                if self.channels % 2:
                    first, second = second, first
                below.insert(0, first)
                above.append(second)
        if not self.balanced:
            return below + shared + above
        others = [n for n in shared if n != rail]
        if below and others and rail in shared:
            shared = [rail] + others + [rail]
        order = below + shared + above
        # A pair that has this channel alone takes its two tracks next to the
        # devices, so neither net's stubs cross the other buses of the channel.
        close = [net for net in order if net in self.nearest]
        order = close + [net for net in order if net not in close]
        return order[::-1] if direction == "down" else order

    def _shielded(self, nets, rail):
        """Each net of a twin pair between two buses of the row's rail, the
        twins one shield apart, then the nets without a twin beyond the last
        shield. Twins' buses span the same width, so both see the same."""
        order = [rail]
        for net in nets:
            twin = self.twins.get(net)
            if twin in nets and net not in order:
                order += [net, rail, twin, rail]
        return order + [net for net in nets if net not in order]

    def _island(self, island, x0, y0, direction, stubs, ties):
        draw = self.draw
        params = {"w": "%.3fu" % (island.wf * island.fingers), "l": "%.3fu" % island.l, "ng": island.fingers}
        draw.place(island.kind, params, x0, y0)
        self._tag(island, x0, y0)
        top = y0 + island.wf

        if island.rail is not None:
            self._comb(island, x0, y0, ties)
            return
        if island.compact:
            self._compact(island, x0, y0, direction, stubs)
            return

        # gate contacts beyond the gate ends, then stacks up to Metal3
        y_gate = top + 0.18 if direction == "up" else y0 - 0.18
        for index, net in enumerate(island.gates):
            start, end = island.gate_span(x0, index)
            x, y = draw.gate_contact(start, end, y_gate, direction)
            draw.via_stack("Metal1", "Metal3", x, y)
            stubs[direction].append((net, x, y))

        # source and drain stripes, stacked near the contact side
        y = top - 0.35 if direction == "up" else y0 + 0.35
        for index, net in enumerate(island.stripes):
            x = island.stripe_x(x0, index)
            draw.box("Metal1", x - 0.145, y - 0.20, x + 0.145, y + 0.20)
            draw.via_stack("Metal1", "Metal3", x, y)
            stubs[direction].append((net, x, y))

    def device_of(self, kind, gate, one, other):
        """The schematic device that a finger's nets belong to, or None for a dummy."""
        found = [name for name, spec in self.devices.items()
                 if spec["kind"] == kind and spec["gate"] == gate
                 and sorted((spec["drain"], spec["source"])) == sorted((one, other))]
        if len(found) > 1:
            raise RuntimeError("finger on %s, %s and %s fits %s" % (gate, one, other, " ".join(found)))
        return found[0] if found else None

    def _tag(self, island, x0, y0):
        """Names each finger after the device its nets belong to, so a finger
        whose nets were swapped is named after the device it joins."""
        for index, gate in enumerate(island.gates):
            name = self.device_of(island.kind, gate, island.stripes[index], island.stripes[index + 1])
            if name:
                start, end = island.gate_span(x0, index)
                self.draw.tag((start + end) / 2, y0 + island.wf / 2, name)

    def _compact(self, island, x0, y0, direction, stubs):
        """Gates on one poly bar with its stub in the middle; sources and
        drains on Metal2 bars that run out past the island's left and right
        ends (right and left when flipped), where their stubs rise."""
        assert direction == "up"
        draw = self.draw
        top = y0 + island.wf
        first, _ = island.gate_span(x0, 0)
        _, last = island.gate_span(x0, island.fingers - 1)

        # gate bar
        y_gate = top + 0.18
        draw.box("GatPoly", first - 0.10, y_gate, last + 0.10, y_gate + 0.60)
        y = y_gate + 0.30
        for index in range(island.fingers):
            start, end = island.gate_span(x0, index)
            centre = (start + end) / 2
            draw.box("Cont", centre - 0.08, y - 0.08, centre + 0.08, y + 0.08)
        draw.box("Metal1", first - 0.05, y - 0.13, last + 0.05, y + 0.13)
        middle = round((first + last) * 100) / 200
        draw.via_stack("Metal1", "Metal3", middle, y)
        stubs[direction].append((island.gates[0], middle, y))

        # source bar high, drain bar low, each past its own end
        reach = 0.80
        ends = [x0 - reach, x0 + island.width + reach]
        if island.flipped:
            ends.reverse()
        for parity, y_bar, x_end in ((0, top - 0.45, ends[0]), (1, y0 + 0.45, ends[1])):
            xs = [island.stripe_x(x0, i) for i in range(island.fingers + 1) if i % 2 == parity]
            for x in xs:
                draw.via("Metal1", x, y_bar)
            draw.box("Metal2", min(xs + [x_end]) - 0.20, y_bar - 0.20, max(xs + [x_end]) + 0.20, y_bar + 0.20)
            draw.via("Metal2", x_end, y_bar)
            stubs[direction].append((island.stripes[parity], x_end, y_bar))

    def _comb(self, island, x0, y0, ties):
        """Gates and stripes of a rail island shorted on Metal1 to the nearest tie."""
        draw = self.draw
        top = y0 + island.wf
        below = [t for t in ties if t + TIE <= y0]
        above = [t for t in ties if t >= top]
        if below and (not above or y0 - (below[-1] + TIE) <= above[0] - top):
            direction, y_gate, edge, tie_edge = "down", y0 - 0.18, y0, below[-1] + TIE - 0.1
        else:
            direction, y_gate, edge, tie_edge = "up", top + 0.18, top, above[0] + 0.1
        for index in range(island.fingers):
            start, end = island.gate_span(x0, index)
            draw.gate_contact(start, end, y_gate, direction)
        # the stripes run on into one Metal1 plate that covers the gate pads
        sign = 1 if direction == "up" else -1
        for index in range(island.fingers + 1):
            x = island.stripe_x(x0, index)
            draw.box("Metal1", x - 0.08, edge, x + 0.08, edge + sign * 0.30)
        draw.box("Metal1", x0, edge + sign * 0.30, x0 + island.width, tie_edge)
