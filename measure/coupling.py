"""Wiring capacitance onto fg from the core's extracted netlist."""

import re
from pathlib import Path

from measure.waveform import RecordError

SUFFIX = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
PAIRS = {"up": ("up", "up_b"), "down": ("down", "down_b"), "reset": ("reset", "reset_b"),
         "coarse": ("coarse", "coarse_b")}


def value(text):
    """A SPICE number with an optional scale suffix, in base units."""
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[afpnum])?[a-z]*", text.lower())
    if not match:
        raise RecordError(f"unparsed capacitance value {text!r}")
    scale = 1e6 if match.group(2) == "meg" else SUFFIX.get(match.group(2), 1.0)
    return float(match.group(1)) * scale


def capacitors(netlist, cell):
    """Every plain capacitor inside one subcircuit, as {(net, net): farads}."""
    if not Path(netlist).is_file():
        raise RecordError(f"{netlist}: no such netlist")
    lines, inside, found = [], False, False
    for raw in Path(netlist).read_text().splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    table = {}
    for line in lines:
        words = line.split("$")[0].split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            inside = len(words) > 1 and words[1] == cell
            found = found or inside
        elif keyword == ".ends":
            inside = False
        elif inside and keyword.startswith("c") and len(words) >= 4:
            nets = tuple(sorted(words[1:3]))
            table[nets] = table.get(nets, 0.0) + value(words[3])
    if not found:
        raise RecordError(f"{netlist}: no subcircuit {cell}")
    return table


def coupling(table, node="fg"):
    """Net coupling of each switch pair to node, and node's wiring to vss, in fF."""
    def between(a, b):
        return table.get(tuple(sorted((a, b))), 0.0) * 1e15

    figures = {f"coupling_{name}_ff": between(node, on) - between(node, off)
               for name, (on, off) in PAIRS.items()}
    figures[f"{node}_ground_ff"] = between(node, "vss")
    return figures
