"""Node X's extracted capacitance other than the MIM units, from the netlist that a run simulates."""

import os
import re
import sys
from pathlib import Path

SUFFIXES = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def spice_value(text):
    """A SPICE number such as 0.21f or 5.5e-16, in farads."""
    match = re.fullmatch(r"([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)([a-zA-Z]*)", text)
    if not match:
        raise ValueError(f"not a number: {text}")
    scale = SUFFIXES.get(match.group(2)[:1].lower(), 1.0) if match.group(2) else 1.0
    if match.group(2).lower().startswith("meg"):
        scale = 1e6
    return float(match.group(1)) * scale


def subcircuit_lines(text, name):
    """The joined lines of one subcircuit, its .subckt line first."""
    joined = []
    for line in text.splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    body = None
    for line in joined:
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1].lower() == name:
            body = [line]
        elif body is not None:
            if words and words[0].lower() == ".ends":
                return body
            body.append(line)
    raise ValueError(f"no subcircuit {name} in the netlist")


def node_capacitance(text, cell="cdac", node="x"):
    """Sum of every plain capacitor on a port of a subcircuit, in fF."""
    lines = subcircuit_lines(text, cell)
    if node not in lines[0].split()[2:]:
        raise ValueError(f"{node} is not a port of {cell}")
    total = 0.0
    count = 0
    for line in lines[1:]:
        words = line.split()
        if len(words) >= 4 and words[0][0] in "Cc" and node in words[1:3]:
            total += spice_value(words[3])
            count += 1
    if count == 0:
        raise ValueError(f"no capacitor on {node} in {cell}: the netlist is not an extraction")
    return total * 1e15


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    netlist = folder / "cells.spice"
    print(f"cdac_weight: reading node X from {netlist}")
    try:
        value = node_capacitance(netlist.read_text())
    except (OSError, ValueError) as problem:
        print(f"cdac_weight: {problem}", file=sys.stderr)
        return 1
    print(f"x_parasitic_ff = {value:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
