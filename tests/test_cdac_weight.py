import pytest

from heacal.cdac_weight import node_capacitance, spice_value

NETLIST = """* two cells
.subckt other x y
C0 x y 9f
.ends other
.subckt cdac top vss x b0
X0 x b0 sky130_fd_pr__cap_mim_m3_1 l=2 w=2
X1 top x sky130_fd_pr__cap_mim_m3_1 l=2 w=2
C0 x vss 1.5f
C1 b0 x 5e-16
Cw2 top
+ x 250a
C3 top vss 7f
.ends cdac
"""


def test_values_with_and_without_suffix():
    assert spice_value("0.21f") == pytest.approx(0.21e-15)
    assert spice_value("5.5711e-16") == pytest.approx(0.55711e-15)
    assert spice_value("250a") == pytest.approx(0.25e-15)


def test_sums_plain_capacitors_on_x_only():
    assert node_capacitance(NETLIST) == pytest.approx(2.25)


def test_missing_cell_fails():
    with pytest.raises(ValueError):
        node_capacitance(NETLIST.replace("cdac", "cdacx"))


def test_schematic_without_parasitics_fails():
    schematic = "\n".join(line for line in NETLIST.splitlines() if not line.startswith(("C", "+")))
    with pytest.raises(ValueError):
        node_capacitance(schematic)


def test_garbled_value_fails():
    with pytest.raises(ValueError):
        node_capacitance(NETLIST.replace("1.5f", "1.5q5"))
