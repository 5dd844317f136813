"""Capacitance matrices of the DAC halves and the residuals they imply."""

import re

import numpy as np

MSB = ("8", "7", "6", "5", "4")
LSB = ("3", "2", "1", "0", "9")
MEASURED = (8, 7, 6, 5)
STEPS_PER_LSB = 8
MIM = "sky130_fd_pr__cap_mim_m3_1"

# Driven plates of one half: the main DAC's ten bottom plates, then the calibration DAC's seven bits
MAIN_PLATES = 10
CALDAC_BITS = 7
PLATES = MAIN_PLATES + CALDAC_BITS

# Floating nodes of one half, in matrix order
TOP, X, A = 0, 1, 2
FLOATING = ("top", "x", "a")

# Junctions of the reset switches at node X and at the calibration DAC's node a, estimated from their
# drawn drains, because the transistor models carry them and no capacitor does
X_JUNCTION_F = 0.45e-15
A_JUNCTION_F = 0.2e-15

# Cells of one half and the roles of their nets: floating nodes, driven plates, and ground for the rest
CELLS = ("cdac", "caldac", "deviations")
INSTANCE = {"cdac": "xcdac{half}", "caldac": "xcal{half}", "deviations": "xdev{half}"}
SUBCIRCUIT = {"cdac": "cdac", "caldac": "caldac", "deviations": "cdac_deviations_{half}"}

# Read-back order of the residual codes
ORDER = tuple((index, half) for index in MEASURED for half in "pn")

SCALE = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}
VALUE = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[afpnumkgt])?[a-z]*$")


def spice_number(text):
    match = VALUE.match(text.lower())
    if not match:
        raise ValueError(f"not a SPICE number: {text!r}")
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


def logical_lines(text):
    """Netlist lines with continuations joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.split("$")[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise ValueError("a continuation line comes first")
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def subcircuit(text, name):
    """Ports and element lines of one subcircuit, continuation lines joined, comments dropped."""
    inside, ports, body = False, None, []
    for line in logical_lines(text):
        fields = line.split()
        key = fields[0].lower()
        if key == ".subckt" and len(fields) > 1 and fields[1].lower() == name.lower():
            inside = True
            ports = [field.lower() for field in fields[2:] if "=" not in field]
        elif inside and key == ".ends":
            return ports, body
        elif inside:
            body.append(fields)
    raise ValueError(f"the netlist has no subcircuit {name}")


def subcircuit_capacitors(text, name):
    """MIM units and plain capacitors of one subcircuit: (device as ngspice names it, node, node)."""
    _, body = subcircuit(text, name)
    found = []
    for fields in body:
        device = fields[0].lower()
        if device.startswith("x") and len(fields) >= 4 and fields[3].lower() == MIM:
            found.append((f"{device}.c1", fields[1].lower(), fields[2].lower(), True))
        elif device.startswith("c") and len(fields) >= 4:
            found.append((device, fields[1].lower(), fields[2].lower(), False))
    if name.lower() in ("cdac", "caldac") and not any(mim for *_, mim in found):
        raise ValueError(f"subcircuit {name} has no MIM capacitor")
    return found


def role(cell, net):
    """Matrix index of a net: 'top', 'x' or 'a' (floating), a plate number, or None for ground."""
    if net == "top" or (net == "x" and cell != "caldac") or (net == "a" and cell == "caldac"):
        return net
    match = re.fullmatch(r"b(\d)", net)
    if match:
        bit = int(match.group(1))
        if cell == "caldac" and bit < CALDAC_BITS:
            return MAIN_PLATES + bit
        if cell != "caldac":
            return bit
    return None


def print_commands(netlist, output, prefix="xdut."):
    """ngspice lines that append the capacitance of every capacitor of both halves' DACs to output."""
    lines = []
    for half in "pn":
        for cell in CELLS:
            instance = prefix + INSTANCE[cell].format(half=half)
            for device, *_ in subcircuit_capacitors(netlist, SUBCIRCUIT[cell].format(half=half)):
                lines.append(f"print @c.{instance}.{device}[capacitance] >> {output}")
    return "\n".join(lines) + "\n"


class Network:
    """Maxwell matrix of one half's floating nodes and their coupling to the driven plates.

    The MIM units of the main and calibration DACs are also summed by the plates that they join, in
    groups: main[k], the bridge (top to X), X to ground, caldac[k] and the series unit (top to a).
    """

    def __init__(self):
        self.maxwell = np.zeros((3, 3))
        self.coupling = np.zeros((3, PLATES))
        self.groups = {}

    def add(self, first, second, value):
        ends = [first, second]
        floating = [FLOATING.index(end) for end in ends if isinstance(end, str)]
        plates = [end for end in ends if isinstance(end, int)]
        for node in floating:
            self.maxwell[node, node] += value
        if len(floating) == 2:
            self.maxwell[floating[0], floating[1]] -= value
            self.maxwell[floating[1], floating[0]] -= value
        elif len(floating) == 1 and plates:
            self.coupling[floating[0], plates[0]] += value

    def group(self, first, second, value):
        ends = {first, second}
        if ends == {"top", "x"}:
            name = "b"
        elif ends == {"x", None}:
            name = "g"
        elif ends == {"top", "a"}:
            name = "s"
        else:
            plates = [end for end in ends if isinstance(end, int)]
            if len(ends) != 2 or len(plates) != 1:
                return
            name = str(plates[0]) if plates[0] < MAIN_PLATES else f"c{plates[0] - MAIN_PLATES}"
        self.groups[name] = self.groups.get(name, 0.0) + value

    def weights(self):
        """Each plate's weight at the top plate, top volts per plate volt, with X and a floating."""
        return np.linalg.solve(self.maxwell, self.coupling)[TOP]


def networks(table, netlist, prefix="xdut.", x_junction=X_JUNCTION_F, a_junction=A_JUNCTION_F):
    """Both halves' networks from a table of device capacitances and the netlist text that drew them."""
    result = {}
    for half in "pn":
        network = Network()
        for cell in CELLS:
            instance = prefix + INSTANCE[cell].format(half=half)
            for device, first, second, mim in subcircuit_capacitors(netlist, SUBCIRCUIT[cell].format(half=half)):
                name = f"c.{instance}.{device}"
                if name not in table:
                    raise ValueError(f"the capacitor table has no {name}")
                value = table[name]
                if mim and not value > 0:
                    raise ValueError(f"{name} has capacitance {value}")
                ends = role(cell, first), role(cell, second)
                network.add(*ends, value)
                if mim:
                    network.group(*ends, value)
        network.add("x", None, x_junction)
        network.add("a", None, a_junction)
        missing = [name for name in MSB + LSB + ("b", "g", "s") if not network.groups.get(name, 0) > 0]
        missing += [f"c{bit}" for bit in range(CALDAC_BITS) if not network.groups.get(f"c{bit}", 0) > 0]
        if missing:
            raise ValueError(f"half {half}: no MIM units in groups {missing}")
        result[half] = network
    return result


def plate_weights(maxwell, coupling):
    """The main DAC plates' weights at the top plate, by name, from a half's matrices."""
    weights = np.linalg.solve(maxwell, coupling)[TOP]
    return {str(k): weights[k] for k in range(MAIN_PLATES)}


def main_weights(network):
    return plate_weights(network.maxwell, network.coupling)


def array(weights):
    return sum(weights.values())


def residuals(weights):
    """Residual of capacitors 8 to 5 against the sum of their lower-weight ones, in LSB."""
    total = array(weights)
    result = {}
    for index in MEASURED:
        lower = sum(weights[str(j)] for j in range(index)) + weights["9"]
        result[index] = 512.0 * (weights[str(index)] - lower) / total
    return result


def error_terms(weights):
    """Each capacitor's excess over its ideal share of the array, in LSB."""
    total = array(weights)
    return {index: 512.0 * (weights[str(index)] - total * 2 ** index / 512.0) / total for index in MEASURED}


def caldac_step(network):
    """One calibration DAC step in LSB: the mean step over the 127 codes against the main array."""
    weights = network.weights()
    return 512.0 * weights[MAIN_PLATES:].sum() / 127.0 / weights[:MAIN_PLATES].sum()


def lsb_group_error(weights):
    """Weight of capacitors 3 to 0 and the termination against capacitor 4, in LSB."""
    return 512.0 * (sum(weights[name] for name in LSB) - weights["4"]) / array(weights)


def converter(table, netlist, prefix="xdut."):
    """Weights of both main DAC halves and each half's calibration step in LSB."""
    return {half: (main_weights(network), caldac_step(network))
            for half, network in networks(table, netlist, prefix).items()}


def residual_misses(table, netlist, codes, prefix="xdut."):
    """Measured minus true residual in LSB for each read-back code D = r(+) - r(-), in ORDER."""
    if not 1 <= len(codes) <= len(ORDER):
        raise ValueError("one to eight residual codes are needed")
    halves = converter(table, netlist, prefix)
    rows = []
    for (index, half), code in zip(ORDER, codes):
        weights, step = halves[half]
        true = residuals(weights)[index]
        measured = code / 2 * step
        rows.append((index, half, code, measured, true))
    return rows
