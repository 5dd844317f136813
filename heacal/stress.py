"""Largest voltage across any device of a cell over a transient."""

import argparse
import itertools
import os
import sys
from pathlib import Path

import numpy as np

from heacal.capacitors import logical_lines, subcircuit
from heacal.waveforms import read_raw

MOS_TERMINALS = ("d", "g", "s", "b")


def read_cell(text, cell):
    """The ports and the kit devices of one subcircuit: (ports, [(name, model, nets)])."""
    ports, body = subcircuit(text, cell)
    devices = []
    for fields in body:
        if fields[0][0].lower() not in "xm":
            continue
        models = [index for index, field in enumerate(fields) if field.lower().startswith("sky130_fd_pr__")]
        if not models:
            raise ValueError(f"{fields[0]}: no kit model on the line")
        model = fields[models[0]].lower()
        nets = [field.lower() for field in fields[1:models[0]]]
        expected = 2 if "cap_" in model else 4
        if len(nets) != expected:
            raise ValueError(f"{fields[0]}: {len(nets)} terminals for {model}")
        devices.append((fields[0].lower(), model, nets))
    if not devices:
        raise ValueError(f"subcircuit {cell} holds no kit device")
    return ports, devices


def read_instance(text, instance, cell):
    """The nodes that a deck's instance of the cell connects to its ports."""
    for line in logical_lines(text):
        fields = line.lower().split()
        if fields[0] == instance:
            if fields[-1] != cell:
                raise ValueError(f"{instance} is a {fields[-1]}, not a {cell}")
            return fields[1:-1]
    raise ValueError(f"the deck has no instance {instance}")


def device_pairs(model, nets, substrate):
    """Terminal pairs judged against VDD, and those that an NMOS shares with the substrate."""
    # An NMOS on the common substrate has its gate or a junction at the boosted level over ground
    # wherever it touches vg, as the array's own switches do. Those pairs are printed apart.
    if "cap_" in model:
        return [("c1-c2", nets[0], nets[1])], []
    named = dict(zip(MOS_TERMINALS, nets))
    judged, under = [], []
    for first, second in itertools.combinations(MOS_TERMINALS, 2):
        pair = (f"{first}-{second}", named[first], named[second])
        if "b" in (first, second) and "nfet" in model and named["b"] == substrate:
            under.append(pair)
        else:
            judged.append(pair)
    return judged, under


def node_voltage(waves, net, ports, nodes, instance):
    """The waveform of a net of the cell, through the instance's port map."""
    if net in ports:
        node = nodes[ports.index(net)]
    else:
        node = f"{instance}.{net}"
    if node in ("0", "gnd"):
        return np.zeros_like(waves["time"])
    for name in (node, f"v({node})"):
        if name in waves:
            return waves[name]
    raise ValueError(f"no waveform of {node}")


def worst_pairs(waves, devices, ports, nodes, instance, substrate):
    """For every device its worst judged pair and its worst pair with the substrate."""
    time = waves["time"]
    results = []
    for name, model, nets in devices:
        judged, under = device_pairs(model, nets, substrate)
        for group, pairs in (("judged", judged), ("substrate", under)):
            for label, first, second in pairs:
                across = np.abs(node_voltage(waves, first, ports, nodes, instance)
                                - node_voltage(waves, second, ports, nodes, instance))
                peak = int(np.argmax(across))
                results.append({"device": name, "pair": label, "group": group,
                                "volts": float(across[peak]), "time": float(time[peak]), "wave": across})
    return results


def time_over(time, wave, level):
    """Time for which a waveform stays above a level, from the intervals that start above it."""
    return float(np.sum(np.diff(time) * (wave[:-1] > level)))


def summarise(results, time, vdd):
    """Worst judged figure, its headroom to VDD, and the time any judged pair spends above VDD."""
    # The time above VDD is counted from 1 mV over, because a charged MIM rests at VDD to within the
    # simulator's tolerance.
    judged = [result for result in results if result["group"] == "judged"]
    if not judged:
        raise ValueError("no device pair to judge")
    worst = max(judged, key=lambda result: result["volts"])
    envelope = np.max(np.vstack([result["wave"] for result in judged]), axis=0)
    under = [result["volts"] for result in results if result["group"] == "substrate"]
    return {
        "stress_v": worst["volts"],
        "headroom_mv": (vdd - worst["volts"]) * 1e3,
        "over_ns": time_over(time, envelope, vdd + 1e-3) * 1e9,
        "substrate_v": max(under) if under else 0.0,
        "worst": worst,
    }


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("cell")
    parser.add_argument("instance")
    parser.add_argument("--substrate", default="vss", help="the cell's port on the substrate")
    parser.add_argument("--raw", default="stress.raw")
    arguments = parser.parse_args()
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    if "SIGNOFF_VDD" not in os.environ:
        raise ValueError("SIGNOFF_VDD is not set")
    vdd = float(os.environ["SIGNOFF_VDD"])

    # Read the cell as simulated and the deck's instance of it
    cell = arguments.cell.lower()
    ports, devices = read_cell((folder / "cells.spice").read_text(), cell)
    nodes = read_instance((folder / "run.sp").read_text(), arguments.instance.lower(), cell)
    if len(nodes) != len(ports):
        raise ValueError(f"{arguments.instance} connects {len(nodes)} nodes to {len(ports)} ports")
    substrate = arguments.substrate.lower()
    if substrate not in ports:
        raise ValueError(f"{cell} has no port {substrate}")
    print(f"{len(devices)} devices of {cell}")

    # Check that the run was fed the corner's supply
    waves = read_raw(folder / arguments.raw)
    if len(waves.get("time", [])) < 2:
        raise ValueError("the raw file holds no transient")
    supply = node_voltage(waves, "vdd", ports, nodes, arguments.instance.lower())
    if abs(float(np.median(supply)) - vdd) > 1e-3:
        raise ValueError(f"the cell's vdd sits at {np.median(supply):.4f} V, not the corner's {vdd} V")

    # Report each device, then the figures
    results = worst_pairs(waves, devices, ports, nodes, arguments.instance.lower(), substrate)
    by_device = {}
    for result in results:
        key = (result["device"], result["group"])
        if key not in by_device or result["volts"] > by_device[key]["volts"]:
            by_device[key] = result
    for (device, group), result in sorted(by_device.items()):
        print(f"{device:12s} {group:9s} {result['pair']} {result['volts']:.4f} V at {result['time'] * 1e9:.2f} ns")
    figures = summarise(results, waves["time"], vdd)
    worst = figures["worst"]
    print(f"worst pair: {worst['device']} {worst['pair']} at {worst['time'] * 1e9:.2f} ns")
    print(f"stress_v = {figures['stress_v']:.4f}")
    print(f"headroom_mv = {figures['headroom_mv']:.2f}")
    print(f"over_vdd_ns = {figures['over_ns']:.3f}")
    print(f"substrate_v = {figures['substrate_v']:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError, KeyError) as error:
        print(f"stress: {error}", file=sys.stderr)
        sys.exit(1)
