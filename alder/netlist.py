# ==============================================================================
# netlist.py : which comparator netlist a bench simulates
# ==============================================================================

import re

from alder.ngspice import SimulationError

LEAVES = ("alder_preamp", "alder_trim", "alder_latch")
DRAWN = "alder_comparator"

SUBCKT = re.compile(r"^\.subckt\s+(\S+)", re.I)
ENDS = re.compile(r"^\.ends\b", re.I)
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}
VALUE = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)([fpnum]?)", re.I)


def _bodies(text):
    """{subcircuit name: its lines}, with continuation lines joined."""
    joined = []
    for line in text.splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    bodies, name = {}, None
    for line in joined:
        match = SUBCKT.match(line)
        if match:
            name = match.group(1).lower()
            bodies[name] = []
        elif ENDS.match(line):
            name = None
        elif name and line.strip() and not line.startswith("*"):
            bodies[name].append(line.split())
    return bodies


def _number(word):
    match = VALUE.match(word)
    if not match:
        raise SimulationError(f"'{word}' is not a value")
    return float(match.group(1)) * SCALE[match.group(2).lower()]


def _transistors(lines):
    count = 0
    for words in lines:
        if words[0][0].upper() == "X" and any(word.startswith("sg13_lv_") for word in words):
            multiplier = [word[2:] for word in words if word.lower().startswith("m=")]
            count += int(float(multiplier[0])) if multiplier else 1
    return count


def defines(text, name):
    """True when the netlist holds a subcircuit of that name."""
    return name.lower() in _bodies(text)


def comparator_netlist(text):
    """(kind, transistors, capacitance in fF) of the comparator in a cell
    netlist: kind is 'extracted layout' when the netlist's alder_comparator
    holds transistors itself, and 'schematic' when the transistors are in the
    three leaves (with or without the hand-written level over them). Every
    transistor counts with its m."""
    bodies = _bodies(text)
    if DRAWN in bodies and _transistors(bodies[DRAWN]):
        kind, names = "extracted layout", [DRAWN]
    elif all(leaf in bodies for leaf in LEAVES):
        kind, names = "schematic", list(LEAVES)
    else:
        raise SimulationError("the netlist holds neither alder_comparator nor its three leaves")
    transistors, farads = 0, 0.0
    for name in names:
        transistors += _transistors(bodies[name])
        for words in bodies[name]:
            if words[0][0].upper() == "C":
                if len(words) < 4:
                    raise SimulationError(f"capacitor line '{' '.join(words)}' has no value")
                farads += _number(words[3])
    if transistors == 0:
        raise SimulationError(f"the {kind} comparator holds no transistors")
    return kind, transistors, farads * 1e15


def describe(text):
    kind, transistors, femtofarads = comparator_netlist(text)
    return (f"Comparator netlist: {kind}, {transistors} transistors, "
            f"{femtofarads:.1f} fF of capacitance")
