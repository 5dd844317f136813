"""Node X's extracted capacitance other than the MIM units, from the netlist that a run simulates."""

import os
import sys
from pathlib import Path

from heacal.capacitors import spice_number as spice_value
from heacal.capacitors import subcircuit


def node_capacitance(text, cell="cdac", node="x"):
    """Sum of every plain capacitor on a port of a subcircuit, in fF."""
    ports, body = subcircuit(text, cell)
    if node not in ports:
        raise ValueError(f"{node} is not a port of {cell}")
    values = [spice_value(fields[3]) for fields in body
              if len(fields) >= 4 and fields[0][0] in "Cc" and node in (field.lower() for field in fields[1:3])]
    if not values:
        raise ValueError(f"no capacitor on {node} in {cell}: the netlist is not an extraction")
    return sum(values) * 1e15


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
