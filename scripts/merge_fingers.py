#!/usr/bin/env python3
# ==============================================================================
# merge_fingers.py : extracted MOS fingers merged into multi-finger devices
# ==============================================================================
"""Writes a netlist from `signoff extract` with each device's fingers as one instance."""

import argparse
import re
import sys

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
SUMMED = ("w", "ad", "as", "pd", "ps")
FLIPPED = {"w": "w", "ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkgt])?$", re.IGNORECASE)


class NetlistError(Exception):
    pass


def value(text):
    match = NUMBER.match(text.strip())
    if not match:
        raise NetlistError(f"not a number: {text!r}")
    number, suffix = match.groups()
    return float(number) * (SCALE[suffix.lower()] if suffix else 1.0)


# ------------------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------------------
def logical_lines(text):
    """Lines with SPICE continuations joined."""
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+"):
            if not lines:
                raise NetlistError("continuation before any line")
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw.rstrip())
    return lines


def parse_mos(line):
    """Name, nets, model and parameters of one MOS instance line."""
    fields = line.split()
    if len(fields) < 6:
        raise NetlistError(f"short device line: {line!r}")
    name, drain, gate, source, bulk, model = fields[:6]
    parameters = {}
    for field in fields[6:]:
        key, equals, text = field.partition("=")
        if not equals or not key or not text:
            raise NetlistError(f"garbled parameter {field!r} in {line!r}")
        parameters[key.lower()] = text
    for key in ("w", "l"):
        if key not in parameters:
            raise NetlistError(f"no {key} on {name}")
        if value(parameters[key]) <= 0:
            raise NetlistError(f"{key} of {name} is not positive")
    if "m" in parameters and value(parameters["m"]) != 1:
        raise NetlistError(f"{name} has m={parameters['m']}, which a merge would hide")
    return name, (drain, gate, source, bulk), model, parameters


# ------------------------------------------------------------------------------
# Merging
# ------------------------------------------------------------------------------
def merge(text):
    """The netlist with fingers merged and shorted dummies dropped, and counts."""
    lines = logical_lines(text)
    output, groups, order = [], {}, []
    counts = {"fingers": 0, "dummies": 0, "devices": 0, "capacitors": 0}
    inside = False
    for line in lines:
        words = line.split()
        head = words[0].lower() if words else ""
        if head == ".subckt":
            if inside:
                raise NetlistError("nested .subckt")
            inside = True
            output.append(line)
            continue
        if head == ".ends":
            if not inside:
                raise NetlistError(".ends without .subckt")
            output.extend(write_groups(groups, order))
            counts["devices"] += len(order)
            groups, order = {}, []
            inside = False
            output.append(line)
            continue
        if head.startswith("x") and len(words) >= 6 and words[5] in MOS_MODELS:
            name, (drain, gate, source, bulk), model, parameters = parse_mos(line)
            counts["fingers"] += 1
            # A device whose gate sits on its shorted channel is a dummy. One
            # with its gate elsewhere still loads that net and stays.
            if drain == source == gate:
                counts["dummies"] += 1
                continue
            channel = tuple(sorted((drain, source)))
            finger_width = value(parameters["w"]) / value(parameters.get("ng", "1"))
            key = (model, gate, bulk, channel, value(parameters["l"]), round(finger_width * 1e9))
            if key not in groups:
                groups[key] = {"name": name, "nets": (drain, gate, source, bulk),
                               "parameters": parameters, "fingers": 0,
                               "sums": {item: 0.0 for item in SUMMED}}
                order.append(key)
            group = groups[key]
            group["fingers"] += int(value(parameters.get("ng", "1")))
            # A finger drawn the other way round gives its source junction to
            # the group's drain.
            flipped = drain != group["nets"][0]
            for item in SUMMED:
                target = FLIPPED[item] if flipped else item
                group["sums"][target] += value(parameters.get(item, "0"))
            continue
        if head.startswith("x") and len(words) >= 6 and "mos" in words[5].lower():
            raise NetlistError(f"unknown MOS model in {line!r}")
        if head.startswith("c"):
            if len(words) < 4:
                raise NetlistError(f"garbled capacitor line {line!r}")
            value(words[3])
            counts["capacitors"] += 1
        output.append(line)
    if inside:
        raise NetlistError("no .ends")
    if counts["fingers"] == 0:
        raise NetlistError("no MOS device in the netlist")
    return "\n".join(output) + "\n", counts


def write_groups(groups, order):
    lines = []
    for key in order:
        group = groups[key]
        model = key[0]
        drain, gate, source, bulk = group["nets"]
        parameters = dict(group["parameters"])
        for item in SUMMED:
            parameters[item] = f"{group['sums'][item]:.6g}"
        parameters["ng"] = str(group["fingers"])
        parameters.pop("m", None)
        rest = " ".join(f"{item}={parameters[item]}" for item in parameters)
        lines.append(f"{group['name']} {drain} {gate} {source} {bulk} {model} {rest}")
    return lines


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------
def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("extracted", help="netlist written by signoff extract")
    parser.add_argument("merged", help="netlist to write")
    arguments = parser.parse_args(argv)
    try:
        with open(arguments.extracted) as handle:
            text = handle.read()
        merged, counts = merge(text)
    except (OSError, NetlistError) as error:
        print(f"merge_fingers: {error}", file=sys.stderr)
        return 1
    with open(arguments.merged, "w") as handle:
        handle.write(f"* {arguments.merged}, written by scripts/merge_fingers.py from {arguments.extracted}\n")
        handle.write(merged)
    print(f"{arguments.merged}: {counts['fingers']} fingers, {counts['dummies']} shorted dummies dropped, "
          f"{counts['devices']} devices, {counts['capacitors']} capacitors")
    return 0


if __name__ == "__main__":
    sys.exit(main())
