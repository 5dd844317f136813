"""Controller reset test."""

import json
from pathlib import Path

import cocotb
from cocotb.simtime import get_sim_time
from cocotb.triggers import FallingEdge, RisingEdge, Timer

from harness import CLOCK_NS, OUTPUTS, Harness
from heacal import cases, deviations, model

ROOT = Path(__file__).resolve().parents[2]
# Edges are checked from the second rising edge after release for this many cycles
WINDOW_CYCLES = 32

class UnknownCounter:
    """Counts output bits that are X or Z at clock edges while the window is open."""

    def __init__(self):
        self.open = False
        self.unknown = 0
        self.edges = 0
        self.first = None

    def __call__(self, clk, raw):
        if not self.open:
            return
        self.edges += 1
        for name in OUTPUTS:
            bad = sum(1 for bit in str(raw[name]) if bit not in "01")
            if bad and self.first is None:
                self.first = name
            self.unknown += bad


@cocotb.test()
async def reset_at_random_points(dut):
    harness = Harness(dut)
    counter = UnknownCounter()
    harness.watchers.append(counter)
    harness.start()

    devs = deviations.read(ROOT / "netlist" / "deviations.spice")
    parameters = model.Parameters.nominal()
    modes = {}
    await Timer(CLOCK_NS // 2 + 11, "ns")

    points = cases.reset_points()
    for index, point in enumerate(points):
        # Release with this point's settings and a fresh converter model
        harness.front = model.Converter(parameters, devs, noise=False, seed=1)
        harness.driven = None
        dut.cal_en.value = int(point["cal_en"])
        dut.cal_avg.value = point["cal_avg"]
        dut.cal_sel.value = point["select"]
        dut.rst_n.value = 1
        released = get_sim_time("ns")

        # Check every edge of the window, each bit of each output once an edge
        before = counter.unknown
        await RisingEdge(dut.clk)
        await RisingEdge(dut.clk)
        counter.open = True
        for _ in range(2 * WINDOW_CYCLES):
            await (FallingEdge(dut.clk) if dut.clk.value else RisingEdge(dut.clk))
        counter.open = False

        # Run on to the reset point and assert reset there, off the edges unless the offset is zero
        for _ in range(point["cycles"] - 2 - WINDOW_CYCLES):
            await RisingEdge(dut.clk)
        if point["offset_ps"]:
            await Timer(point["offset_ps"], "ps")
        mode = str(dut.mode.value)
        dut.rst_n.value = 0
        state = {"00": "START", "01": "SETTLE", "10": "MEASURE", "11": "CONVERT"}.get(mode, mode)
        modes[state] = modes.get(state, 0) + 1
        dut._log.info("reset %2d: cal_en %d, cal_avg %d, asserted %.3f us after release in %s, "
                      "%d unknown output bits in its window", index, point["cal_en"], point["cal_avg"],
                      (get_sim_time("ns") - released) / 1000, state, counter.unknown - before)
        await Timer(point["held_ps"], "ps")

    dut._log.info("%d reset points (%s), %d edges checked, %d unknown output bits%s", len(points),
                  ", ".join(f"{count} in {state}" for state, count in sorted(modes.items())), counter.edges,
                  counter.unknown, f", first on {counter.first}" if counter.first else "")
    assert modes.get("MEASURE", 0) >= 8 and modes.get("CONVERT", 0) >= 8, "reset points missed a mode"
    Path("figures.json").write_text(json.dumps({"unknown_outputs": counter.unknown}))
