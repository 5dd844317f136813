#!/usr/bin/env python3
"""Heacal dc bench."""

import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from heacal import capacitors, cases, deviations, linearity, model, runner  # noqa: E402
from heacal.waveforms import read_capacitances, read_raw, rising_edges, sample  # noqa: E402

CLOCK_NS = 125.0
FRAME_CYCLES = 16
RESET_NS = 300.0

# The controller starts on the third rising edge after reset release, and its calibration then takes
# 8 cycles of Comp2 settling and 16 measurements of 14 cycles, each repeated cal_avg times
START_NS = 625.0

# A planted MSB excess in both halves, so that calibration has something to remove
# 3 LSB leaves each half's total inside +/-7 LSB of the +/-8 LSB range with three sigma (3.9 LSB) of
# MSB residual at the kit's pessimistic 2.8 %·um matching.
MSB_RESIDUAL_LSB = 3.0

# Deviation set and repeats, which the stress and averaging make targets change
DEVIATIONS = os.environ.get("HEACAL_DEVIATIONS", "netlist/deviations.spice")
REPEATS = (1, 2, 4, 8)

LSB_V = 2.0 / 1024



def pwl(points):
    return " ".join(f"{t * 1e9:.3f}n {v:.6f}" for t, v in points)


def input_steps(inputs_lsb, first_frame_s, vcm, edge_s=20e-9):
    """PWL points of each pin, changing in mid-frame so that every frame tracks a steady input."""
    def level(x):
        return vcm + x * LSB_V / 2, vcm - x * LSB_V / 2

    plus, minus = [], []
    p, n = level(inputs_lsb[0])
    plus.append((0.0, p))
    minus.append((0.0, n))
    for frame, x in enumerate(inputs_lsb[1:]):
        change = first_frame_s + (frame + 0.5) * FRAME_CYCLES * CLOCK_NS * 1e-9
        new_p, new_n = level(x)
        plus += [(change, p), (change + edge_s, new_p)]
        minus += [(change, n), (change + edge_s, new_n)]
        p, n = new_p, new_n
    return plus, minus


def first_frame_s(repeats):
    return (START_NS + (8 + 16 * 14 * repeats) * CLOCK_NS) * 1e-9


def deck(env, devices_path, inputs_lsb, stop_s, readback_s, repeats):
    vdd = float(env["SIGNOFF_VDD"])
    vcm = float(env["SIGNOFF_VCM"])
    average = REPEATS.index(repeats)
    plus, minus = input_steps(inputs_lsb, first_frame_s(repeats), vcm)
    select = [(0.0, [0, 0, 0, 0])]
    slot = 50e-9
    for entry in range(16):
        bits = [(entry >> k) & 1 for k in (3, 2, 1, 0)]
        select.append((readback_s + entry * slot, bits))
    select_sources = []
    for position, bit in enumerate((3, 2, 1, 0)):
        points = []
        level = 0.0
        for time, bits in select:
            new = bits[position] * vdd
            points += [(time, level), (time + 1e-9, new)]
            level = new
        select_sources.append(f"vsel{bit} cal_sel{bit} 0 pwl({pwl(points[1:])})")
    saves = ["time", "v(xdut.top_p)", "v(xdut.top_n)", "v(xdut.comp1_clk)", "v(dvalid)", "v(cal_done)",
             "v(cal_sat)", "v(xdut.x_p)", "v(xdut.x_n)"]
    saves += [f"v(dout{k})" for k in range(10)] + [f"v(cal_word{k})" for k in range(10)]
    # Gate against each channel terminal of the input switches
    pairs = []
    for half in "pn":
        pairs += [(f"xdut.vg_{half}", f"xdut.bus_{half}"), (f"xdut.vg_{half}", f"vin{half}")]
        pairs += [(f"xdut.vg_{half}", f"xdut.b{k}_{half}") for k in range(10)]
    stress_nodes = sorted({f"v({node})" for pair in pairs for node in pair})
    stress = [f"vecmax(abs(v({gate}) - v({channel})))" for gate, channel in pairs]
    return f"""* Heacal dc bench, written by benches/dc.py
{runner.includes(env, devices_path, ROOT / 'netlist' / 'heacal.spice')}
{runner.converter_sources(RESET_NS)}
* calibration enable
vcal_en cal_en 0 {{vdd}}
vcal_avg1 cal_avg1 0 {(average >> 1) * vdd}
vcal_avg0 cal_avg0 0 {(average & 1) * vdd}
{chr(10).join(select_sources)}

* inputs through 100 ohm each
vinp_source inp_source 0 pwl({pwl(plus)})
rinp inp_source vinp 100
vinn_source inn_source 0 pwl({pwl(minus)})
rinn inn_source vinn 100

xdut vinp vinn vref vcm vdd 0 clk rst_n cal_en cal_avg1 cal_avg0 cal_sel3 cal_sel2 cal_sel1 cal_sel0
+ dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 dvalid cal_done cal_sat
+ cal_word9 cal_word8 cal_word7 cal_word6 cal_word5 cal_word4 cal_word3 cal_word2 cal_word1 cal_word0 heacal

* XSPICE would lower trtol to 1 for its digital events alone, which only adds time points
.options method=gear reltol=1e-4 xtrtol=7
.control
save {' '.join(saves)} {' '.join(stress_nodes)}
tran 5n {stop_s * 1e9:.1f}n 0 20n
write {env['SIGNOFF_DIR']}/dc.raw {' '.join(saves[1:])}
let stress = 0
{chr(10).join(f'let stress = max(stress, {s})' for s in stress)}
print stress > {env['SIGNOFF_DIR']}/stress.txt
{capacitors.print_commands(runner.netlist_text(env), env['SIGNOFF_DIR'] + '/capacitors.txt')}.endc
.end
"""


def bits(table, names, at, vdd):
    values = np.array([sample(table["time"], table[f"v({name})"], at) for name in names])
    if np.any((values > 0.1 * vdd) & (values < 0.9 * vdd)):
        raise RuntimeError(f"a digital output is between levels at {at * 1e6:.3f} us")
    return (values > vdd / 2).astype(int)


def word(bit_values):
    return int("".join(str(b) for b in bit_values), 2)


def model_fine_errors(env, table_caps, netlist, attenuation, inputs_lsb, repeats):
    """The model on this run's capacitances, noise off, with its top plates fitted to the run's k.

    The comparator offsets are the model bench's typical figures, typed in, because this bench runs no
    block simulation. They matter only through the rounding of the residual searches.
    """
    parameters = model.Parameters.nominal().replace(
        corner="dc", vref=float(env["SIGNOFF_VREF"]), vcm=float(env["SIGNOFF_VCM"]))
    halves = model.halves_from_table(parameters, table_caps, netlist)
    model.fit_top_parasitic(parameters, halves, attenuation)
    front = model.Converter(parameters, halves=halves)
    controller = model.Controller(cal_avg=REPEATS.index(repeats)).calibrate(front)
    x = np.asarray(inputs_lsb)
    codes = controller.convert(front, parameters.vcm + x * LSB_V / 2, parameters.vcm - x * LSB_V / 2)
    fine = linearity.fine_codes(codes, codes % 2, controller.residue / (front.attenuation() * LSB_V))
    return codes, linearity.code_errors(x, fine), controller


def main():
    env = runner.environment()
    folder = Path(env["SIGNOFF_DIR"])
    vdd = float(env["SIGNOFF_VDD"])
    image = ROOT / "build" / "heacal_ctrl.vvp"
    if not image.is_file():
        raise RuntimeError(f"{image} is missing: run make rtl")

    repeats = int(os.environ.get("HEACAL_REPEATS", "1"))
    if repeats not in REPEATS:
        raise ValueError(f"HEACAL_REPEATS must be one of {REPEATS}")
    source = ROOT / DEVIATIONS
    print(f"deviations from {DEVIATIONS}, {repeats} repeat(s) of each measurement", flush=True)
    devs = deviations.with_msb_residual(deviations.read(source), MSB_RESIDUAL_LSB)
    devices_path = folder / "deviations.spice"
    devices_path.write_text(deviations.render(devs))

    carry_inputs, over_inputs = cases.dc_inputs()
    inputs = carry_inputs + tuple(x for x, _ in over_inputs)
    print(f"{len(carry_inputs)} inputs next to carries and {len(over_inputs)} beyond full scale from tests/cases",
          flush=True)
    frame = FRAME_CYCLES * CLOCK_NS * 1e-9
    first = first_frame_s(repeats)
    readback = first + (len(inputs) + 0.25) * frame
    stop = readback + 17 * 50e-9
    print("running the converter on transistors", flush=True)
    runner.simulate(env, "dc", deck(env, devices_path, inputs, stop, readback, repeats), stepping_fails=False,
                    failed=runner.CONVERTER_FAILED)

    table = read_raw(folder / "dc.raw")
    time = table["time"]
    valid = rising_edges(time, table["v(dvalid)"], vdd / 2)
    if len(valid) < len(inputs):
        raise RuntimeError(f"{len(valid)} conversions ended, {len(inputs)} expected")
    expected = first + frame * np.arange(1, len(inputs) + 1)
    if np.max(np.abs(valid[:len(inputs)] - expected)) > 0.6 * frame / FRAME_CYCLES:
        raise RuntimeError("conversions did not end where the cycle plan puts them")

    codes = [word(bits(table, [f"dout{k}" for k in range(9, -1, -1)], t + 60e-9, vdd)) for t in valid[:len(inputs)]]
    strobes = rising_edges(time, table["v(xdut.comp1_clk)"], vdd / 2)
    residues, steps = [], []
    for t_valid in valid[:len(inputs)]:
        own = strobes[(strobes < t_valid) & (strobes > t_valid - frame)]
        if len(own) != 10:
            raise RuntimeError(f"{len(own)} decisions in the frame ending at {t_valid * 1e6:.3f} us")
        before = own[-1] - 2e-9
        difference = sample(time, table["v(xdut.top_n)"] - table["v(xdut.top_p)"], [before, own[0] - 2e-9, own[1] - 2e-9])
        residues.append(difference[0])
        steps.append(abs(difference[2] - difference[1]))
    # The MSB step is half the reference at the input, which gives the top plates' attenuation
    attenuation = 2 * float(np.median(steps[:8])) / float(env["SIGNOFF_VREF"])

    carry = len(carry_inputs)
    x = np.array(inputs[:carry])
    code_array = np.array(codes[:carry])
    errors = linearity.code_errors(x, code_array)
    fine = linearity.fine_codes(code_array, code_array % 2, np.array(residues[:carry]) / (attenuation * LSB_V))
    fine_errors = linearity.code_errors(x, fine)

    table_caps = read_capacitances((folder / "capacitors.txt").read_text())
    netlist = runner.netlist_text(env)
    print("running the model on the capacitances of this run, noise off", flush=True)
    model_codes, model_errors, model_controller = model_fine_errors(env, table_caps, netlist, attenuation, x, repeats)

    print(f"attenuation k is {attenuation:.4f}")
    for k in range(carry):
        print(f"input {inputs[k] * LSB_V:+.5f} V: code {codes[k]}, error {errors[k]:+.3f} LSB, "
              f"fine error {fine_errors[k]:+.3f} LSB, model code {model_codes[k]}, "
              f"model fine error {model_errors[k]:+.3f} LSB")
    over = 0
    for k, (_, want) in enumerate(over_inputs):
        got = codes[carry + k]
        print(f"input {inputs[carry + k] * LSB_V:+.5f} V: code {got} (must be {want})")
        over += got != want

    names = [f"cal_word{k}" for k in range(9, -1, -1)]
    words = []
    for entry in range(16):
        raw = word(bits(table, names, readback + (entry + 0.6) * 50e-9, vdd))
        words.append(raw - 1024 if raw >= 512 else raw)
    status = bits(table, ["cal_done", "cal_sat"], readback, vdd)

    residual_misses = []
    for entry, (index, half, code, measured, true) in enumerate(capacitors.residual_misses(table_caps, netlist, words[:8])):
        residual_misses.append(measured - true)
        print(f"residual {half.upper()}{index}: code {code} half-steps, {measured:+.3f} LSB, "
              f"capacitors {true:+.3f} LSB, error term {words[entry + 8] / 4:+.2f} steps, "
              f"model code {model_controller.difference[entry]} half-steps")

    # Each half's MSB residual with the planted excess, from the capacitors of this run
    totals = {half: capacitors.residuals(weights)[8] for half, (weights, _) in capacitors.converter(table_caps, netlist).items()}

    stress = float((folder / "stress.txt").read_text().split("=")[-1])
    # Node X over the conversions inside full scale
    inside = (time > first) & (time < valid[carry - 1])
    x_low = min(table[f"v(xdut.x_{half})"][inside].min() for half in "pn")
    x_high = max(table[f"v(xdut.x_{half})"][inside].max() for half in "pn")

    print(f"error_lsb = {np.max(np.abs(errors)):.4f}")
    print(f"fine_error_lsb = {np.max(np.abs(fine_errors)):.4f}")
    print(f"model_fine_error_lsb = {np.max(np.abs(model_errors)):.4f}")
    print(f"agreement_lsb = {np.max(np.abs(fine_errors - model_errors)):.4f}")
    print(f"over_range_misses = {over}")
    print(f"cal_done = {status[0]}")
    print(f"cal_sat = {status[1]}")
    print(f"residual_error_lsb = {np.max(np.abs(residual_misses)):.4f}")
    print(f"gate_stress_v = {stress:.4f}")
    print(f"msb_residual_p_lsb = {totals['p']:.4f}")
    print(f"msb_residual_n_lsb = {totals['n']:.4f}")
    print(f"x_min_v = {x_low:.4f}")
    print(f"x_max_v = {x_high:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, RuntimeError, ValueError, KeyError) as error:
        print(f"dc: {error}", file=sys.stderr)
        sys.exit(1)
