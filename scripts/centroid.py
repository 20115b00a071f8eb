#!/usr/bin/env python3
# ==============================================================================
# centroid.py : centroids of matched device groups in built GDS
# ==============================================================================
"""Prints each matched group's centroid offset and exits 1 beyond the limit."""

import argparse
import math
import os
import re
import sys

try:
    import klayout.db as db
except ImportError as error:
    sys.exit("centroid: KLayout's Python module is missing (%s)" % error)

LIMIT_UM = 0.1

TAG     = (250, 0)
ACTIV   = (1, 0)
GATPOLY = (5, 0)
MIM     = (36, 0)

# A pair compares its devices' centroids with each other. An array group
# compares its units' centroid with the centre of every unit of the cell's
# array groups.
GROUPS = {
    "ota": [
        ("input pair",   "pair", ("MPIP", "MPIN")),
        ("nmos sinks",   "pair", ("MNSP", "MNSN")),
        ("pmos sources", "pair", ("MPSP", "MPSN")),
    ],
    "int1_bank": [("bank %d %s" % (bank, side), "array", ("s%d%s" % (bank, side), "o%d%s" % (bank, side)))
                  for bank in (1, 2, 3) for side in "pn"],
}


class CentroidError(Exception):
    pass


# ------------------------------------------------------------------------------
# Schematic
# ------------------------------------------------------------------------------
def read_schematic(path):
    """Fingers expected of each device: ng for a MOS, one for a MIM unit.
    Returns name -> (kind, count, nets), with kind "mos" or "mim"."""
    devices = {}
    text = open(path).read().replace("\n+", " ")
    for line in text.splitlines():
        fields = line.split()
        if not fields or not fields[0].upper().startswith("X"):
            continue
        values = dict(re.findall(r"(\w+)=([\w.+-]+)", line))
        copies = int(float(values.get("m", "1")))
        name = fields[0][1:].upper()
        if re.search(r"sg13_lv_[np]mos", line):
            devices[name] = ("mos", int(values.get("ng", "1")) * copies, tuple(fields[1:5]))
        elif "cap_cmim" in line:
            devices[name] = ("mim", copies, tuple(fields[1:3]))
    return devices


# ------------------------------------------------------------------------------
# Layout
# ------------------------------------------------------------------------------
def polygon_centroid(polygon):
    """Area and centroid of a polygon without holes, in database units."""
    points = list(polygon.each_point_hull())
    area = cx = cy = 0.0
    for first, second in zip(points, points[1:] + points[:1]):
        cross = first.x * second.y - second.x * first.y
        area += cross
        cx += (first.x + second.x) * cross
        cy += (first.y + second.y) * cross
    area /= 2.0
    if area == 0:
        raise CentroidError("a finger shape of zero area at %s" % polygon.bbox())
    return abs(area), cx / (6.0 * area), cy / (6.0 * area)


def read_tags(layout, top):
    tags = {}
    layer = layout.find_layer(*TAG)
    if layer is None:
        return tags
    shapes = layout.begin_shapes(top, layer)
    while not shapes.at_end():
        shape = shapes.shape()
        if shape.is_text():
            text = shape.text.transformed(shapes.trans())
            tags.setdefault(text.string.upper(), []).append(text.trans.disp)
        shapes.next()
    return tags


def region(layout, top, number):
    layer = layout.find_layer(*number)
    if layer is None:
        return db.Region()
    return db.Region(layout.begin_shapes(top, layer))


def measure(gds, cell, schematic):
    """Area-weighted centroid of each tagged device, in um, taken from the
    gate (poly over active) or the MIM under each of its tags."""
    layout = db.Layout()
    layout.read(gds)
    top = layout.cell(cell)
    if top is None:
        raise CentroidError("%s holds no cell %s" % (gds, cell))
    shapes = {
        "mos": list((region(layout, top, GATPOLY) & region(layout, top, ACTIV)).merged().each()),
        "mim": list(region(layout, top, MIM).merged().each()),
    }
    used = set()
    centroids, errors = {}, []
    for name, points in sorted(read_tags(layout, top).items()):
        if name not in schematic:
            errors.append("%s: tag %s names no device of the schematic" % (cell, name))
            continue
        kind = schematic[name][0]
        total = sx = sy = 0.0
        for point in points:
            under = [index for index, polygon in enumerate(shapes[kind])
                     if polygon.bbox().contains(point) and polygon.inside(point)]
            if len(under) != 1:
                errors.append("%s: tag %s at (%.3f, %.3f) lies on %d %s shapes"
                              % (cell, name, point.x * layout.dbu, point.y * layout.dbu, len(under), kind))
                continue
            if (kind, under[0]) in used:
                errors.append("%s: a second tag %s on one %s shape" % (cell, name, kind))
            used.add((kind, under[0]))
            area, x, y = polygon_centroid(shapes[kind][under[0]])
            total += area
            sx += area * x
            sy += area * y
        if total > 0:
            centroids[name] = (len(points), total, sx / total * layout.dbu, sy / total * layout.dbu)
    return centroids, errors


# ------------------------------------------------------------------------------
# Groups
# ------------------------------------------------------------------------------
def pooled(entries):
    total = sum(entry[1] for entry in entries)
    return (sum(entry[1] * entry[2] for entry in entries) / total,
            sum(entry[1] * entry[3] for entry in entries) / total)


def judge(cell, groups, schematic, centroids):
    """One row per group: (cell, group, devices, offset in um or None, errors)."""
    resolved = []
    for group, kind, key in groups:
        if kind == "pair":
            members = list(key)
        else:
            members = sorted(name for name, spec in schematic.items() if spec[0] == "mim" and spec[2] == key)
        resolved.append((group, kind, members))

    centre = None
    array_units = [centroids[name] for _, kind, members in resolved if kind == "array"
                   for name in members if name in centroids]
    if array_units:
        centre = pooled(array_units)

    rows = []
    for group, kind, members in resolved:
        errors = []
        if not members:
            errors.append("%s: no device of group %s in the schematic" % (cell, group))
        for name in members:
            if name not in schematic:
                errors.append("%s: %s is not in the schematic" % (cell, name))
            elif name not in centroids:
                errors.append("%s: no finger of %s found" % (cell, name))
            elif centroids[name][0] != schematic[name][1]:
                errors.append("%s: %s has %d fingers tagged, %d in the schematic"
                              % (cell, name, centroids[name][0], schematic[name][1]))
        offset = None
        if not errors:
            points = [centroids[name] for name in members]
            if kind == "pair":
                xy = [(entry[2], entry[3]) for entry in points]
                offset = max(math.dist(first, second) for first in xy for second in xy)
            else:
                offset = math.dist(pooled(points), centre)
        rows.append((cell, group, members, offset, errors))
    return rows


def check(gds_folder, spice_folder, cells):
    rows, errors = [], []
    for cell in cells:
        gds = os.path.join(gds_folder, cell + ".gds")
        netlist = os.path.join(spice_folder, cell + ".spice")
        missing = ["%s: %s is missing" % (cell, path) for path in (gds, netlist) if not os.path.isfile(path)]
        if missing:
            errors += missing
            rows += [(cell, group, [], None, []) for group, _, _ in GROUPS[cell]]
            continue
        schematic = read_schematic(netlist)
        centroids, found = measure(gds, cell, schematic)
        errors += found
        rows += judge(cell, GROUPS[cell], schematic, centroids)
    return rows, errors


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("cells", nargs="*", default=list(GROUPS), help="cells to measure")
    parser.add_argument("--gds", default="build/gds", help="folder of CELL.gds")
    parser.add_argument("--spice", default="build/spice", help="folder of the schematic CELL.spice")
    args = parser.parse_args(argv)
    unknown = [cell for cell in args.cells if cell not in GROUPS]
    if unknown:
        parser.error("no groups defined for %s" % " ".join(unknown))

    try:
        rows, errors = check(args.gds, args.spice, args.cells)
    except (CentroidError, OSError, RuntimeError) as error:
        print("centroid: %s" % error, file=sys.stderr)
        print("verdict: FAIL, not measured")
        return 1

    width = max(len(" ".join(row[2])) for row in rows)
    print("%-10s %-13s %-*s %10s" % ("cell", "group", width, "devices", "offset_um"))
    failed = []
    for cell, group, members, offset, problems in rows:
        shown = "%10.3f" % offset if offset is not None else "%10s" % "missing"
        print("%-10s %-13s %-*s %s" % (cell, group, width, " ".join(members), shown))
        errors += [problem for problem in problems if problem not in errors]
        if offset is None or offset > LIMIT_UM:
            failed.append("%s %s" % (cell, group))
    for problem in errors:
        print("centroid: %s" % problem, file=sys.stderr)
    if failed or errors:
        print("verdict: FAIL, %d of %d groups beyond %.1f um or not measured (%s)"
              % (len(failed), len(rows), LIMIT_UM, ", ".join(failed) or "tag errors"))
        return 1
    print("verdict: PASS, %d groups within %.1f um" % (len(rows), LIMIT_UM))
    return 0


if __name__ == "__main__":
    sys.exit(main())
