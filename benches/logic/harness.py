"""Converter model around the controller."""

from collections import deque

import cocotb
from cocotb.clock import Clock
from cocotb.simtime import get_sim_time
from cocotb.triggers import Event, First, ReadOnly, SimTimeoutError, Timer, with_timeout

CLOCK_NS = 125
VCM = 0.5
LSB_V = 2.0 / 1024

# Controller outputs that the converter model follows
DRIVEN = ("trk", "trk_drv", "hold", "xrst", "comp2_ooc", "comp2_en", "p_up", "p_dn", "n_up", "n_dn",
          "cal_p", "cal_n")
OUTPUTS = DRIVEN + ("comp1_clk", "comp2_clk", "dout", "dvalid", "cal_done", "cal_sat", "cal_word")


def levels(x_lsb):
    """Pin voltages of a differential input of x LSB about the common mode."""
    return VCM + x_lsb * LSB_V / 2, VCM - x_lsb * LSB_V / 2


class Harness:
    """Drives a converter model from the controller's outputs and answers its comparator clocks."""

    def __init__(self, dut):
        self.dut = dut
        self.handles = {name: getattr(dut, name) for name in OUTPUTS}
        self.front = None
        self.vin = levels(0.0)
        self.queue = deque()
        self.frame_input = None
        self.results = []
        self.expected = 0
        self.finished = Event()
        self.watchers = []
        self.driven = None
        self.clk = None
        self.trk = 0
        self.comp1_count = 0
        self.comp2_count = 0
        self.frame_pulses = None
        self.pulses = []
        self.faults = []

    def start(self):
        dut = self.dut
        dut.rst_n.value = 0
        dut.cal_en.value = 0
        dut.cal_avg.value = 0
        dut.cal_sel.value = 0
        dut.comp1_p.value = 0
        dut.comp1_n.value = 1
        dut.comp2_out.value = 0
        Clock(dut.clk, CLOCK_NS, unit="ns").start(start_high=False)
        cocotb.start_soon(self.follow())

    async def follow(self):
        dut = self.dut
        triggers = (dut.clk.value_change, dut.rst_n.value_change)
        while True:
            # Read every output once the edge has settled
            await First(*triggers)
            await ReadOnly()
            clk = int(dut.clk.value)
            edge = clk != self.clk
            self.clk = clk
            raw = {name: handle.value for name, handle in self.handles.items()}
            if edge:
                for watch in self.watchers:
                    watch(clk, raw)
            if not all(value.is_resolvable for value in raw.values()):
                continue
            values = {name: int(value) for name, value in raw.items()}

            # Collect a result and start the next input at each frame start
            rising = edge and clk == 1
            if rising:
                self.frame(values)
            self.trk = values["trk"]

            # Follow the outputs, then decide from the top plates that they leave. A refused state
            # is kept as a fault for the bench to count, so that one bad edge does not end the run.
            state = {name: values[name] for name in DRIVEN}
            if self.front is not None and (state, self.vin) != self.driven:
                self.driven = (state, self.vin)
                try:
                    self.front.drive(state, *self.vin)
                except ValueError as error:
                    self.faults.append(f"at {get_sim_time('ns'):.1f} ns: {error}")
            if rising and self.front is not None:
                if values["comp1_clk"]:
                    self.comp1_count += 1
                    self.frame_pulses += 1
                    comp1_p, comp1_n = self.front.comp1()
                    cocotb.start_soon(self.answer(comp1_p=comp1_p, comp1_n=comp1_n))
                if values["comp2_clk"]:
                    self.comp2_count += 1
                    cocotb.start_soon(self.answer(comp2_out=self.front.comp2()))

    async def answer(self, **decisions):
        # Give the decision 2 ns after the clock edge, well before the falling edge that samples it
        await Timer(2, "ns")
        for name, level in decisions.items():
            getattr(self.dut, name).value = int(level)

    def frame(self, values):
        if values["dvalid"] and self.frame_input is not None:
            self.results.append((self.frame_input, values["dout"]))
            self.frame_input = None
            if len(self.results) >= self.expected:
                self.finished.set()
        if values["trk"] and not self.trk:
            if self.frame_pulses is not None:
                self.pulses.append(self.frame_pulses)
            self.frame_pulses = 0
            if self.queue:
                self.vin = self.queue.popleft()
                self.frame_input = self.vin

    async def restart(self, front, cal_en, cal_avg, inputs=()):
        """Hold the controller in reset, swap the converter model, queue inputs and release."""
        dut = self.dut
        dut.rst_n.value = 0
        await Timer(3 * CLOCK_NS + 17, "ns")
        self.front = front
        self.driven = None
        self.vin = levels(0.0)
        self.queue = deque(inputs)
        self.frame_input = None
        self.results = []
        self.expected = len(inputs)
        self.finished.clear()
        self.comp1_count = 0
        self.comp2_count = 0
        self.frame_pulses = None
        self.pulses = []
        self.faults = []
        dut.cal_en.value = int(cal_en)
        dut.cal_avg.value = cal_avg
        await Timer(2 * CLOCK_NS, "ns")
        dut.rst_n.value = 1

    async def results_within(self, cycles):
        """Conversion results once every queued input is converted, or those ready after cycles."""
        if self.expected:
            try:
                await with_timeout(self.finished.wait(), cycles * CLOCK_NS, "ns")
            except SimTimeoutError:
                pass
        # Leave the read-only phase in which the last result arrived
        await Timer(1, "ns")
        return list(self.results)

    async def read_back(self):
        words = []
        for select in range(16):
            self.dut.cal_sel.value = select
            await Timer(1, "ns")
            words.append(int(self.dut.cal_word.value))
        self.dut.cal_sel.value = 0
        return words
