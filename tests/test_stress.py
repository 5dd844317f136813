import numpy as np
import pytest

from heacal.stress import device_pairs, read_cell, read_instance, summarise, worst_pairs

CELL = """* test cell
.subckt pair a b g vdd vss
xn a g b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 $ comment
xp a g
+ inner inner sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
xc inner b sky130_fd_pr__cap_mim_m3_1 w=2 l=2
c1 a vss 1f
.ends pair
"""
DECK = "xdut in out gate vdd 0 pair\n"
PORTS = ["a", "b", "g", "vdd", "vss"]


def waves(gate_peak):
    time = np.linspace(0, 10e-9, 101)
    gate = gate_peak * np.minimum(time / 5e-9, 1)
    return {"time": time, "v(in)": np.zeros_like(time), "v(out)": np.zeros_like(time),
            "v(gate)": gate, "v(vdd)": np.full_like(time, 1.5), "v(xdut.inner)": np.full_like(time, 0.2)}


def test_cell_devices_and_terminals():
    ports, devices = read_cell(CELL, "pair")
    assert ports == PORTS
    assert [(name, nets) for name, _, nets in devices] == [
        ("xn", ["a", "g", "b", "vss"]), ("xp", ["a", "g", "inner", "inner"]), ("xc", ["inner", "b"])]


def test_gate_above_vdd_gives_negative_headroom():
    ports, devices = read_cell(CELL, "pair")
    nodes = read_instance(DECK, "xdut", "pair")
    data = waves(1.6)
    figures = summarise(worst_pairs(data, devices, ports, nodes, "xdut", "vss"), data["time"], 1.5)
    assert figures["stress_v"] == pytest.approx(1.6)
    assert figures["headroom_mv"] == pytest.approx(-100.0)
    assert figures["worst"]["device"] == "xn"


def test_half_vdd_leaves_half_vdd_of_headroom():
    ports, devices = read_cell(CELL, "pair")
    nodes = read_instance(DECK, "xdut", "pair")
    data = waves(0.75)
    figures = summarise(worst_pairs(data, devices, ports, nodes, "xdut", "vss"), data["time"], 1.5)
    assert figures["headroom_mv"] == pytest.approx(750.0)
    assert figures["over_ns"] == 0.0


def test_nfet_on_the_substrate_keeps_its_bulk_pairs_apart():
    judged, under = device_pairs("sky130_fd_pr__nfet_01v8", ["a", "g", "b", "vss"], "vss")
    assert {label for label, _, _ in under} == {"d-b", "g-b", "s-b"}
    assert {label for label, _, _ in judged} == {"d-g", "d-s", "g-s"}
    judged, under = device_pairs("sky130_fd_pr__pfet_01v8", ["a", "g", "inner", "inner"], "vss")
    assert len(judged) == 6 and not under


def test_missing_waveform_fails():
    ports, devices = read_cell(CELL, "pair")
    nodes = read_instance(DECK, "xdut", "pair")
    data = waves(1.0)
    del data["v(xdut.inner)"]
    with pytest.raises(ValueError):
        worst_pairs(data, devices, ports, nodes, "xdut", "vss")


@pytest.mark.parametrize("text", [
    "",
    CELL.replace(".ends pair\n", ""),
    CELL.replace("xn a g b vss", "xn a g b"),
    ".subckt pair a b\nc1 a b 1f\n.ends\n",
])
def test_garbled_cell_fails(text):
    with pytest.raises(ValueError):
        read_cell(text, "pair")


def test_deck_without_the_instance_fails():
    with pytest.raises(ValueError):
        read_instance("xother in out gate vdd 0 pair\n", "xdut", "pair")
