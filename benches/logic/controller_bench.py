"""Controller bench around the converter model."""

import json
import random
from pathlib import Path

import cocotb
import numpy as np

from harness import Harness, levels
from heacal import capacitors, cases, deviations, linearity, model

ROOT = Path(__file__).resolve().parents[2]
COMMITTED = ROOT / "netlist" / "deviations.spice"
MAX_REPORTS = 30

# Comparator offsets where a set has them, which the half-difference of each residual must cancel
OFFSETS = dict(comp1_offset_v=0.6e-3, comp2_offset_v=-0.9e-3)
RAMP_SET = "committed +6.5 LSB"

# Fixed-seed inputs over the whole range that follow the case file's carry inputs
SPREAD_INPUTS = 32
RAMP_POINTS = 96

# A read-back residual may differ from the one of its capacitors by this much in a noiseless run,
# which covers the search's half step and the calibration DAC step's spread about 1/8 LSB
RESIDUAL_TOLERANCE_LSB = 0.25


def calibration_cycles(cal_avg):
    return 8 + 224 * (1 << cal_avg)


class Tally:
    def __init__(self, log):
        self.log = log
        self.checks = 0
        self.failures = 0
        self.misses = []

    def check(self, passed, message):
        self.checks += 1
        if passed:
            return True
        self.failures += 1
        self.misses.append(message)
        if self.failures <= MAX_REPORTS:
            self.log.error("FAIL %s", message)
        elif self.failures == MAX_REPORTS + 1:
            self.log.error("further failures are counted only")
        return False


def deviation_set(seed, matching, planted_lsb):
    devs = deviations.read(COMMITTED) if seed is None else deviations.generate(seed, matching)
    return deviations.with_msb_residual(devs, planted_lsb) if planted_lsb else devs


def true_residuals(front):
    """Residual of capacitors 8 to 5 of each half in LSB, in read-back order, from the model's capacitors."""
    result = []
    for index, half in capacitors.ORDER:
        weights = capacitors.plate_weights(*front.halves[half].matrices())
        result.append(capacitors.residuals(weights)[index])
    return result


def signed(word):
    return word - 1024 if word >= 512 else word


def inputs_of(index, carry):
    rng = random.Random(100 + index)
    spread = [rng.uniform(-515.0, 515.0) for _ in range(SPREAD_INPUTS)]
    return [levels(x) for x in list(carry) + spread]


def ramp():
    # Offset the points by a fraction of an LSB so that they fall at many phases of a code
    return [-500.0 + k * (1000.0 / (RAMP_POINTS - 1)) + 0.37 for k in range(RAMP_POINTS)]


def compare_codes(tally, name, inputs, got, want):
    tally.check(len(got) == len(inputs), f"{name}: {len(got)} of {len(inputs)} conversions ended")
    for k, ((vin_p, vin_n), code) in enumerate(got):
        x = (vin_p - vin_n) * 512.0
        tally.check(code == want[k], f"{name}: conversion {k} of {x:+.2f} LSB gave {code}, the model {want[k]}")


def check_frames(tally, name, harness):
    for fault in harness.faults:
        tally.check(False, f"{name}: the converter model refused the outputs {fault}")
    wrong = [count for count in harness.pulses if count != 10]
    tally.check(len(harness.pulses) > 0 and not wrong,
                f"{name}: {len(wrong)} of {len(harness.pulses)} frames without 10 comp1_clk pulses")


async def calibrate_and_compare(dut, harness, tally, parameters, index, spec, carry):
    name, seed, matching, planted, cal_avg, offsets, saturates = (
        spec[key] for key in ("name", "seed", "matching", "planted_lsb", "cal_avg", "offsets", "saturates"))
    devs = deviation_set(seed, matching, planted)
    noise = cal_avg > 0
    inputs = inputs_of(index, carry)
    if offsets:
        parameters = parameters.replace(**OFFSETS)

    # Calibrate and convert on the controller
    front = model.Converter(parameters, devs, noise=noise, seed=index + 1)
    residual = true_residuals(front)
    dut._log.info("set %s: MSB residual P %+.2f LSB, N %+.2f LSB, cal_avg %d, noise %s, offsets %s", name,
                  residual[0], residual[1], cal_avg, "on" if noise else "off", "on" if offsets else "off")
    await harness.restart(front, True, cal_avg, inputs)
    got = await harness.results_within(4 + calibration_cycles(cal_avg) + 16 * (len(inputs) + 2))
    words = await harness.read_back()
    cal_done, cal_sat = int(dut.cal_done.value), int(dut.cal_sat.value)
    searches = harness.comp2_count

    # Calibrate and convert on the model's controller, with an identical converter
    reference = model.Converter(parameters, devs, noise=noise, seed=index + 1)
    controller = model.Controller(cal_avg=cal_avg).calibrate(reference)
    want = [controller.convert(reference, *vin) for vin in inputs]
    want_words = [controller.cal_word(select) for select in range(16)]

    # Compare status, read-back words and codes
    dut._log.info("set %s: D %s, e %s quarter steps, cal_sat %d", name,
                  " ".join(str(signed(word)) for word in words[:8]),
                  " ".join(str(signed(word)) for word in words[8:]), cal_sat)
    tally.check(cal_done == 1, f"{name}: cal_done low after calibration")
    tally.check(searches == 7 * 16 << cal_avg, f"{name}: {searches} comp2_clk pulses, {7 * 16 << cal_avg} expected")
    tally.check(cal_sat == int(saturates), f"{name}: cal_sat is {cal_sat}, expected {int(saturates)}")
    tally.check(cal_sat == int(controller.cal_sat), f"{name}: cal_sat {cal_sat}, the model {int(controller.cal_sat)}")
    for select in range(16):
        tally.check(words[select] == want_words[select],
                    f"{name}: cal_word {select} is {signed(words[select])}, the model {signed(want_words[select])}")
    compare_codes(tally, name, inputs, got, want)
    check_frames(tally, name, harness)

    # Check the read-back residuals against the capacitors where the run is noiseless
    if not noise and not saturates:
        for entry, (capacitor, half) in enumerate(capacitors.ORDER):
            measured = signed(words[entry]) / 2 * front.step_lsb(half)
            tally.check(abs(measured - residual[entry]) <= RESIDUAL_TOLERANCE_LSB,
                        f"{name}: residual {half.upper()}{capacitor} reads {measured:+.3f} LSB, "
                        f"the capacitors give {residual[entry]:+.3f} LSB")
    return devs


async def ramp_with_and_without(dut, harness, tally, parameters, devs):
    inputs = [levels(x) for x in ramp()]
    errors = {}
    for cal_en in (True, False):
        label = f"{RAMP_SET} ramp, cal_en {int(cal_en)}"
        front = model.Converter(parameters, devs, noise=False, seed=1)
        await harness.restart(front, cal_en, 0, inputs)
        got = await harness.results_within(4 + calibration_cycles(0) + 16 * (len(inputs) + 2))

        # Convert on the model, which converts with zero correction until it is calibrated
        reference = model.Converter(parameters, devs, noise=False, seed=1)
        controller = model.Controller(cal_avg=0)
        if cal_en:
            controller.calibrate(reference)
        compare_codes(tally, label, inputs, got, [controller.convert(reference, *vin) for vin in inputs])
        check_frames(tally, label, harness)
        tally.check(int(dut.cal_done.value) == int(cal_en), f"{label}: cal_done is {int(dut.cal_done.value)}")
        if len(got) == len(inputs):
            x = np.array([(vin_p - vin_n) * 512.0 for (vin_p, vin_n), _ in got])
            errors[cal_en] = float(np.max(np.abs(linearity.code_errors(x, [code for _, code in got]))))
            dut._log.info("%s: worst code error %.3f LSB, offset and gain removed", label, errors[cal_en])

    if tally.check(len(errors) == 2, f"{RAMP_SET} ramp: a run did not finish"):
        tally.check(errors[True] < errors[False],
                    f"{RAMP_SET} ramp: calibrated code error {errors[True]:.3f} LSB is not below "
                    f"{errors[False]:.3f} LSB with cal_en low")


@cocotb.test()
async def calibrate_and_convert(dut):
    harness = Harness(dut)
    harness.start()
    tally = Tally(dut._log)
    parameters = model.Parameters.nominal()

    specs = cases.controller_sets()
    carry = cases.controller_inputs()
    if RAMP_SET not in [spec["name"] for spec in specs]:
        raise ValueError(f"controller_sets.csv has no set {RAMP_SET!r}, which the ramp converts")
    sets = {}
    for index, spec in enumerate(specs):
        sets[spec["name"]] = await calibrate_and_compare(dut, harness, tally, parameters, index, spec, carry)
    await ramp_with_and_without(dut, harness, tally, parameters, sets[RAMP_SET])

    dut._log.info("%d checks, %d failures", tally.checks, tally.failures)
    for miss in tally.misses[:MAX_REPORTS]:
        dut._log.info("miss: %s", miss)
    Path("figures.json").write_text(json.dumps({"failures": tally.failures, "checks": tally.checks}))
