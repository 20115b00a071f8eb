#!/usr/bin/env python3
# ==============================================================================
# decks.py : run decks at a sign-off corner
# ==============================================================================
"""Writes a bench deck with the corner's header and netlist, and runs ngspice."""

import os
import re
import subprocess
import sys

STDCELLS = "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

# ngspice lowers the case of a d_cosim path, so the sequencer is reached
# through a link of a lower-case name in the run folder.
COSIM_PATH = "$ROOT/build/seq.vvp"
COSIM_LINK = "seq.vvp"

ERRORS = re.compile(r"^\s*(error|fatal)\b(?!\s*=)|simulation\(s\) aborted|timestep too small|"
                    r"no such command|unable to open|undefined parameter|"
                    r"interrupted due to error|simulation interrupted|fatal error|"
                    r"is not a valid .* line", re.IGNORECASE | re.MULTILINE)
FAILED_MEASURE = re.compile(r"^\s*\.?meas(?:ure)?\s+\w+\s+\S+.*failed!\s*$", re.IGNORECASE | re.MULTILINE)
VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")


class DeckError(Exception):
    pass


# ------------------------------------------------------------------------------
# Corner
# ------------------------------------------------------------------------------
def corner():
    """Header, netlist and run folder that signoff gives a command bench."""
    names = {"header": "SIGNOFF_HEADER", "netlist": "SIGNOFF_NETLIST", "folder": "SIGNOFF_DIR"}
    result = {}
    for key, variable in names.items():
        value = os.environ.get(variable)
        if not value:
            raise DeckError(f"{variable} is not set")
        result[key] = value
    for key in ("header", "netlist"):
        if not os.path.isfile(result[key]):
            raise DeckError(f"no file {result[key]}")
    return result


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------
def expand(text, root):
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    text = text.replace(COSIM_PATH, COSIM_LINK)
    return text.replace("$ROOT", root).replace("$PDK_ROOT", pdk)


def inline(path, root, depth=0):
    """A SPICE file with its project includes written in place."""
    if depth > 8:
        raise DeckError(f"includes nest too deep at {path}")
    if not os.path.isfile(path):
        raise DeckError(f"no file {path}")
    lines = []
    with open(path) as handle:
        for line in handle:
            words = line.split()
            if len(words) == 2 and words[0].lower() == ".include" and words[1].startswith("$ROOT/"):
                lines.extend(inline(expand(words[1], root), root, depth + 1))
            else:
                lines.append(expand(line.rstrip("\n"), root))
    return lines


def set_params(lines, params):
    """Replace the value of each named .param line of the deck."""
    result = list(lines)
    for name, value in params.items():
        pattern = re.compile(rf"^(\.param\s+{re.escape(name)}\s*=\s*)\S+(.*)$", re.IGNORECASE)
        hits = [index for index, line in enumerate(result) if pattern.match(line)]
        if len(hits) != 1:
            raise DeckError(f"the deck holds {len(hits)} lines of .param {name}, one expected")
        result[hits[0]] = pattern.sub(rf"\g<1>{value}\g<2>", result[hits[0]])
    return result


def write(template, folder, root, header, netlist, params=None, name="run.sp"):
    """The deck: title line, corner header, cells, kit cells, then the body."""
    lines = inline(template, root)
    if not lines or lines[0].startswith((".", "*")) or not lines[0].strip():
        raise DeckError(f"{template} has no title line")
    body = set_params(lines[1:], params or {})
    stdcells = expand(STDCELLS, root)
    if not os.path.isfile(stdcells):
        raise DeckError(f"no standard-cell netlist at {stdcells}")
    deck = [lines[0], f".include {header}", f".include {netlist}", f".include {stdcells}"] + body
    path = os.path.join(folder, name)
    with open(path, "w") as handle:
        handle.write("\n".join(deck) + "\n")
    if any(COSIM_LINK in line for line in deck):
        link = os.path.join(folder, COSIM_LINK)
        target = os.path.join(root, "build", "seq.vvp")
        if not os.path.isfile(target):
            raise DeckError(f"no sequencer build at {target}")
        if os.path.lexists(link):
            os.remove(link)
        os.symlink(target, link)
    return path


# ------------------------------------------------------------------------------
# Run
# ------------------------------------------------------------------------------
def check_errors(text):
    """An ngspice error or a failed measure in a log raises."""
    found = ERRORS.search(text)
    if found:
        raise DeckError(f"ngspice reported: {found.group(0).strip()}")
    found = FAILED_MEASURE.search(text)
    if found:
        raise DeckError(f"a measure failed: {found.group(0).strip()}")


def check_log(text, expected=()):
    """Figures printed by a deck; an error or a missing figure raises."""
    check_errors(text)
    values = {}
    for line in text.splitlines():
        match = VALUE.match(line)
        if match:
            values[match.group(1).lower()] = float(match.group(2))
    missing = [name for name in expected if name.lower() not in values]
    if missing:
        raise DeckError(f"no value of {', '.join(missing)} in the log")
    return values


def ngspice(deck):
    """ngspice in batch mode in the deck's folder; returns its log."""
    folder = os.path.dirname(os.path.abspath(deck))
    log = os.path.splitext(deck)[0] + ".log"
    with open(log, "w") as handle:
        status = subprocess.run(["ngspice", "-b", os.path.basename(deck)], cwd=folder,
                                stdout=handle, stderr=subprocess.STDOUT).returncode
    with open(log) as handle:
        text = handle.read()
    if status != 0:
        raise DeckError(f"ngspice exited with {status} on {deck}")
    return text


def run(deck, expected=()):
    """The figures that a deck prints, from a run that reported no error."""
    return check_log(ngspice(deck), expected)


def script(command, cwd, expected=()):
    """A project script's 'name = value' lines; a failed script raises."""
    result = subprocess.run(command, cwd=cwd, capture_output=True, text=True)
    sys.stderr.write(result.stderr)
    if result.returncode != 0:
        raise DeckError(f"{os.path.basename(command[1])} exited with {result.returncode}")
    return check_log(result.stdout, expected)
