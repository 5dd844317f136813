import pytest

from heacal import capacitors

CU = 9.245e-15
COUNTS = {"8": 16, "7": 8, "6": 4, "5": 2, "4": 1, "3": 8, "2": 4, "1": 2, "0": 1, "9": 1}
MIM = "sky130_fd_pr__cap_mim_m3_1"


def netlist(x_wire=4e-15, extracted=False):
    """A main DAC, a calibration DAC and deviation subcircuits, as the schematic or an extraction draws them."""
    lines = [".subckt cdac top vref vcm vss vdd vg bus trk xrst up9 up8 up7 up6 up5 up4 up3 up2 up1 up0",
             "+ dn9 dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0 x b9 b8 b7 b6 b5 b4 b3 b2 b1 b0"]
    serial = 0

    def mim(first, second, w=2, l=2, name=None):
        nonlocal serial
        serial += 1
        name = f"X{serial}" if extracted else name or f"xc{first}_{second}_{serial}"
        lines.append(f"{name} {first} {second} {MIM} w={w} l={l} $ unit")

    for group, count in COUNTS.items():
        for _ in range(count):
            mim("top" if group in "87654" else "x", f"b{group}")
    for _ in range(3):
        mim("top", "x")
    for _ in range(28):
        mim("x", "vss")
    mim("x", "vss", 1, 1.96, "xcgt")
    mim("vss", "vss")
    lines.append(f"cw_x x vss {x_wire * 1e15:g}f")
    lines.append("xbit8 bus vg b8 up8 dn8 cm vref vdd vss cdac_bit wsw=6.72")
    lines += [".ends cdac", "", ".subckt caldac top vref vcm vss vdd xrst code6 code5 code4 code3 code2 code1 code0"]
    lines.append(f"xcs top a {MIM} w=2.067 l=2")
    for bit in range(7):
        for unit in range(2 ** bit):
            lines.append(f"xc{bit}_{unit} a b{bit} {MIM} w=1 l=1")
    lines += ["cw_a a vss 3f", ".ends caldac"]
    for half in "pn":
        lines.append(f".subckt cdac_deviations_{half} top x b9 b8 b7 b6 b5 b4 b3 b2 b1 b0 vss")
        lines += [f"c{group} {'top' if group in '87654' else 'x'} b{group} {{0}}" for group in COUNTS]
        lines += ["cb top x {0}", "cg x vss {0}", "cgt x vss {0}", f".ends cdac_deviations_{half}"]
    return "\n".join(lines) + "\n"


def table(text, msb_excess_cu=0.0, step_scale=1.0, x_wire=4e-15):
    """Device capacitances of both halves, as ngspice names them, for an ideal converter."""
    values = {}
    unit = 2.645e-15
    at_node = 127 * unit + 3e-15 + capacitors.A_JUNCTION_F
    coupling = step_scale * CU / 128
    for half in "pn":
        for cell in capacitors.CELLS:
            instance = "xdut." + capacitors.INSTANCE[cell].format(half=half)
            for device, first, second, _ in capacitors.subcircuit_capacitors(
                    text, capacitors.SUBCIRCUIT[cell].format(half=half)):
                name = f"c.{instance}.{device}"
                if cell == "deviations":
                    value = msb_excess_cu * CU if device == "c8" else 0.0
                elif cell == "caldac":
                    value = unit if second.startswith("b") else 3e-15
                    if device == "xcs.c1":
                        # Series capacitance that makes one unit couple Cu/128, times the chosen scale
                        value = coupling * at_node / (unit - coupling)
                elif device.endswith(".c1"):
                    value = CU
                    if device in ("xcgt.c1", "x79.c1"):
                        value = CU - x_wire - capacitors.X_JUNCTION_F
                else:
                    value = x_wire
                values[name] = value
    return values


def test_numbers_with_scale_suffixes():
    assert capacitors.spice_number("4f") == pytest.approx(4e-15)
    assert capacitors.spice_number("2.5MEG") == pytest.approx(2.5e6)
    assert capacitors.spice_number("1.8566e-16") == pytest.approx(1.8566e-16)
    with pytest.raises(ValueError):
        capacitors.spice_number("{cu}")


def test_subcircuit_joins_continuations_and_drops_comments():
    ports, body = capacitors.subcircuit(netlist(), "cdac")
    assert ports[-11:] == ["x", "b9", "b8", "b7", "b6", "b5", "b4", "b3", "b2", "b1", "b0"]
    assert all("$" not in " ".join(fields) for fields in body)
    with pytest.raises(ValueError):
        capacitors.subcircuit(netlist(), "nothing")


def test_mims_and_plain_capacitors_are_found_by_their_terminals():
    found = capacitors.subcircuit_capacitors(netlist(extracted=True), "cdac")
    mims = [row for row in found if row[3]]
    assert len(mims) == 31 + 16 + 3 + 29 + 1
    assert ("x1.c1", "top", "b8", True) in found
    assert ("cw_x", "x", "vss", False) in found
    assert not any(row[0].startswith("xbit") for row in found)


def test_ideal_array_is_binary_with_no_residual_and_an_eighth_lsb_step():
    text = netlist()
    for half, (weights, step) in capacitors.converter(table(text), text).items():
        assert weights["3"] / weights["8"] == pytest.approx(1 / 32)
        assert weights["0"] / weights["4"] == pytest.approx(1 / 16)
        for value in capacitors.residuals(weights).values():
            assert value == pytest.approx(0, abs=1e-6)
        assert capacitors.lsb_group_error(weights) == pytest.approx(0, abs=1e-6)
        # The calibration DAC loads the top plate, so the step is an eighth of the loaded array's LSB
        assert step == pytest.approx(0.125, rel=2e-3)


def test_extracted_names_give_the_same_weights():
    schematic, extracted = netlist(), netlist(extracted=True)
    first = capacitors.converter(table(schematic), schematic)["p"][0]
    second = capacitors.converter(table(extracted), extracted)["p"][0]
    for name in first:
        assert second[name] == pytest.approx(first[name])


def test_msb_deviation_capacitor_gives_its_residual_and_error_term():
    text = netlist()
    weights = capacitors.converter(table(text, msb_excess_cu=0.25), text)["n"][0]
    residual = capacitors.residuals(weights)
    # A quarter Cu over the lower sum is 4 LSB, less the array's own growth
    assert residual[8] == pytest.approx(512 * 0.25 / 32.25, rel=1e-6)
    assert residual[7] == pytest.approx(0, abs=1e-6)
    assert capacitors.error_terms(weights)[8] == pytest.approx(residual[8] / 2, rel=1e-6)


def test_unseen_x_capacitance_moves_the_lsb_group_down():
    text = netlist(x_wire=4e-15)
    values = table(text)
    for half in "pn":
        values[f"c.xdut.xcdac{half}.cw_x"] += 1e-15
    weights = capacitors.converter(values, text)["p"][0]
    # One fF more at X takes 1/444 of the lower group's weight, 1/444 of 16 LSB
    assert capacitors.lsb_group_error(weights) == pytest.approx(-16 / 444, rel=0.05)


def test_residual_misses_follow_code_and_step():
    text = netlist()
    rows = capacitors.residual_misses(table(text, msb_excess_cu=0.25, step_scale=1.1), text, [64, 64])
    true = 512 * 0.25 / 32.25
    for index, half, code, measured, residual in rows:
        assert index == 8
        assert residual == pytest.approx(true, rel=1e-6)
        # 32 steps of 1.1/8 LSB, each LSB a 512th of the grown array
        assert measured == pytest.approx(32 * 0.1375 * 32 / 32.25, rel=3e-3)
    assert [row[1] for row in rows] == ["p", "n"]


def test_missing_device_half_or_codes_fail():
    text = netlist()
    values = {name: value for name, value in table(text).items() if "xcdacn" not in name}
    with pytest.raises(ValueError):
        capacitors.converter(values, text)
    with pytest.raises(ValueError):
        capacitors.residual_misses(table(text), text, [])
    values = table(text)
    values["c.xdut.xcdacp.xctop_b8_1.c1"] = -1e-15
    with pytest.raises(ValueError):
        capacitors.converter(values, text)


def test_print_commands_name_every_capacitor_of_both_halves():
    text = netlist(extracted=True)
    commands = capacitors.print_commands(text, "caps.txt")
    assert "print @c.xdut.xcdacp.x1.c1[capacitance] >> caps.txt" in commands
    assert "print @c.xdut.xcaln.cw_a[capacitance] >> caps.txt" in commands
    assert "print @c.xdut.xdevn.cgt[capacitance] >> caps.txt" in commands
    assert commands.count("\n") == len(table(text))
