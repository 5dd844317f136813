#!/usr/bin/env python3
"""Heacal model bench."""

import csv
import os
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from heacal import capacitors, cases, deviations, linearity, model, noise, runner, spectrum  # noqa: E402
from heacal.waveforms import read_capacitances, read_printed  # noqa: E402

# The same planted MSB excess as the dc bench, so that both benches see one converter
MSB_RESIDUAL_LSB = 3.0
DEVIATIONS = os.environ.get("HEACAL_DEVIATIONS", "netlist/deviations.spice")

# Coherent sine and carry inputs from tests/cases
SINE = cases.model_sine()
SAMPLES = SINE["samples"]
LEVEL_DBFS = SINE["level_dbfs"]
RATE = SINE["rate_hz"]
SEED = SINE["seed"]
CARRY_INPUTS_LSB, _ = cases.dc_inputs()
AVERAGED = 2

# Input levels of the tracking lag and the ramp that measures it
LAG_LEVELS_V = (0.0, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 1.0)
RAMP_START_V = -0.05
RAMP_STOP_V = 1.05
RAMP_NS = 110.0

# Comp2's noise below this frequency is removed by its offset storage before each search
COMP2_NOISE_START_HZ = 100e3


environment = runner.environment
includes = runner.includes
simulate = runner.simulate


def figure(printed, name, deck):
    if name not in printed:
        raise RuntimeError(f"{deck} printed no {name}")
    value = printed[name][-1]
    if not np.isfinite(value):
        raise RuntimeError(f"{deck}: {name} is not finite")
    return value


def top_level_load(name):
    """An estimated wire load of the top level, as netlist/heacal.spice gives it, in F."""
    text = (ROOT / "netlist" / "heacal.spice").read_text()
    match = re.search(rf"^{name}\s+\S+\s+\S+\s+([\d.]+)f\s*$", text, re.MULTILINE)
    if not match:
        raise RuntimeError(f"netlist/heacal.spice has no wire load {name}")
    return float(match.group(1)) * 1e-15


def array_deck(env, devices_path):
    """Both halves with their comparators and S1 and S2, the MSB step and a calibration DAC swing."""
    return f"""* Heacal model bench, top plates, written by benches/model.py
{includes(env, devices_path, ROOT / 'netlist' / 'deviation_capacitors.spice')}
.options method=gear reltol=1e-4

* Power up from zero with the transient's initial conditions, because the operating point of
* the floating plates converges only with stepping at some corners
vsupply supply 0 pwl(0 0 10n {{vdd}})
rsupply supply vdd 1
vreference reference 0 {{vref}}
rreference reference vref 10
vcommon common 0 {{vcm}}
rcommon common vcm 10

* input switches off, buses at vcm
vgate vg 0 0
rbus_p bus_p vcm 1k
rbus_n bus_n vcm 1k

* node X released at 60 ns, S1 and S2 at 80 ns, MSB step at 100 ns, P code 64 to 127 at 160 ns
vzero zero 0 0
vxrst xrst 0 pwl(0 0 10n {{vdd}} 60n {{vdd}} 60.5n 0)
vhold hold 0 pwl(0 0 10n {{vdd}} 80n {{vdd}} 80.5n 0)
vstep step 0 pwl(0 0 100n 0 100.5n {{vdd}})
vcal cal 0 pwl(0 0 160n 0 160.5n {{vdd}})

xcdacp top_p vref vcm 0 vdd vg bus_p zero xrst zero step {' '.join(['zero'] * 8)} {' '.join(['zero'] * 10)}
+ x_p {' '.join(f'b{k}_p' for k in range(9, -1, -1))} cdac
xcdacn top_n vref vcm 0 vdd vg bus_n zero xrst {' '.join(['zero'] * 10)} zero step {' '.join(['zero'] * 8)}
+ x_n {' '.join(f'b{k}_n' for k in range(9, -1, -1))} cdac
xdevp top_p x_p {' '.join(f'b{k}_p' for k in range(9, -1, -1))} 0 cdac_deviations_p
xdevn top_n x_n {' '.join(f'b{k}_n' for k in range(9, -1, -1))} 0 cdac_deviations_n
xcalp top_p vref vcm 0 vdd xrst vdd cal cal cal cal cal cal caldac
xcaln top_n vref vcm 0 vdd xrst vdd {' '.join(['zero'] * 6)} caldac
xhold top_p top_n vcm hold vdd 0 vcm_switch

* comparators in reset, Comp2 disabled as during conversion
xcomp1 top_n top_p zero comp1_p comp1_n vdd 0 comp1
xcomp2 top_n top_p zero zero zero comp2_out vdd 0 comp2
cw_comp1_p comp1_p 0 3f
cw_comp1_n comp1_n 0 3f
cw_comp2 comp2_out 0 3f

* estimated wire loads of the top level
cw_top_p top_p 0 {top_level_load('cw_top_p') * 1e15:g}f
cw_top_n top_n 0 {top_level_load('cw_top_n') * 1e15:g}f

.control
save top_p top_n
tran 0.1n 220n uic
let plates = v(top_n) - v(top_p)
meas tran before find plates at=98n
meas tran after find plates at=155n
meas tran plate_low find v(top_p) at=158n
meas tran plate_high find v(top_p) at=218n
let msb_step_v = abs(after - before)
let caldac_swing_v = plate_high - plate_low
echo msb_step_v = $&msb_step_v
echo caldac_swing_v = $&caldac_swing_v
{capacitors.print_commands(runner.netlist_text(env), 'capacitors.txt', prefix='')}quit
.endc
.end
"""


def ramp_deck(env):
    """The bootstrapped switch and one DAC half tracking a ramp, for the lag of the MSB bottom plate."""
    levels = "\n".join(
        f"meas tran lag_{k} find lag when v(source)={level}" for k, level in enumerate(LAG_LEVELS_V))
    start = 450.0
    return f"""* Heacal model bench, input tracking, written by benches/model.py
{includes(env)}
.options method=gear reltol=1e-5 vntol=1e-7

* Power up from zero with the transient's initial conditions, because the operating point of the
* floating bus converges only with stepping at some corners
vsupply supply 0 pwl(0 0 10n {{vdd}})
rsupply supply vdd 1
vreference reference 0 {{vref}}
rreference reference vref 10
vcommon common 0 {{vcm}}
rcommon common vcm 10

* input ramp through 100 ohm while tracking, which starts at 400 ns
* Hold first for 400 ns, so that the boost capacitor charges as it does between conversions.
vsource source 0 pwl(0 {RAMP_START_V} {start}n {RAMP_START_V} {start + RAMP_NS}n {RAMP_STOP_V})
rsource source vin 100
vzero zero 0 0
vtrk trk 0 pwl(0 0 400n 0 400.5n {{vdd}})

xboot vin bus vg trk vdd 0 bootsw
xcdac top vref vcm 0 vdd vg bus trk vdd {' '.join(['zero'] * 20)} x {' '.join(f'b{k}' for k in range(9, -1, -1))} cdac
rtop top vcm 10

* estimated wire loads of the top level
cw_bus bus 0 {top_level_load('cw_bus_p') * 1e15:g}f
cw_vg vg 0 {top_level_load('cw_vg_p') * 1e15:g}f

.control
save source vin bus b8
tran 50p {start + RAMP_NS + 10}n uic
let lag = v(source) - v(b8)
{levels}
quit
.endc
.end
"""


def comp1_offset_deck(env):
    """Comp1's trip point on floating top plates, found by a binary search of its input."""
    return f"""* Heacal model bench, Comp1 offset, written by benches/model.py
{includes(env)}
.options method=gear reltol=1e-4

* supply and clock through the controller's source resistance
vsupply vdd 0 {{vdd}}
vclk clk_src 0 pulse(0 {{vdd}} 10n 1n 1n 61.5n 125n)
rclk clk_src clk 1k

* top plates at vcm through 1 Gohm, the search steps inp
vunit unit 0 1
vcommon mid 0 {{vcm}}
estep src_p mid unit 0 0
rsp src_p inp 1g
rsn mid inn 1g
xcp inp 0 sky130_fd_pr__cap_mim_m3_1 w=12.93 l=12.93
xcn inn 0 sky130_fd_pr__cap_mim_m3_1 w=12.93 l=12.93

x1 inp inn clk outp outn vdd 0 comp1
cwp outp 0 3f
cwn outn 0 3f
.ic v(outp)=0 v(outn)={{vdd}}

.control
save outp vdd
let low = -4m
let high = 4m
repeat 12
  let middle = (low + high)/2
  alter @estep[gain] = middle
  tran 20p 40n
  let last = length(v(outp)) - 1
  if v(outp)[last] > 0.5*v(vdd)[last]
    let high = middle
  else
    let low = middle
  end
  destroy
end
let comp1_offset_mv = (low + high)/2*1e3
echo comp1_offset_mv = $&comp1_offset_mv
quit
.endc
.end
"""


COMP2_NODES = ("out", "x1.outb", "x1.ckb", "x1.ckd", "x1.enb", "x1.vdda", "x1.xp", "x1.xn", "x1.qp", "x1.qn",
               "x1.nando_mid", "x1.nandb_mid", "x1.pbias", "x1.source1", "x1.source2", "x1.tap", "x1.level",
               "x1.d1p", "x1.d1n", "x1.d2p", "x1.d2n", "x1.ltail")


def comp2_circuit(ooc):
    return f"""vsupply vdd 0 pwl(0 0 100n {{vdd}})
ven en 0 {{vdd}}
vooc ooc 0 {ooc}
vclk clk 0 0
vcommon inn 0 {{vcm}}
vdiff inp inn dc 0 ac 1
x1 inp inn clk ooc en out vdd 0 comp2
cwire out 0 3f
"""


def comp2_bias_deck(env):
    """Comp2 powered up from zero with its offset storage closed, for the levels of its bias and stages."""
    echoes = "\n".join(f"let level_{k} = v({node})[length(time) - 1]\necho level_{k} = $&level_{k}"
                        for k, node in enumerate(COMP2_NODES))
    return f"""* Heacal model bench, Comp2 bias, written by benches/model.py
{includes(env)}
.options method=gear reltol=1e-4
{comp2_circuit("{vdd}")}
.control
save {' '.join(f'v({node})' for node in COMP2_NODES)}
tran 1n 2u uic
{echoes}
quit
.endc
.end
"""


def comp2_noise_deck(env, levels):
    """Comp2 enabled with its offset storage open, for the noise at the latch input."""
    guesses = [f"v({node})={value:.6g}" for node, value in zip(COMP2_NODES, levels)]
    tap, level = levels[COMP2_NODES.index("x1.tap")], levels[COMP2_NODES.index("x1.level")]
    guesses += [f"v(x1.g2p)={tap:.6g}", f"v(x1.g2n)={tap:.6g}", f"v(x1.g3p)={level:.6g}", f"v(x1.g3n)={level:.6g}",
                "v(x1.oocb)={vdd}", "v(x1.oocd)=0"]
    nodeset = "\n".join(".nodeset " + " ".join(guesses[k:k + 6]) for k in range(0, len(guesses), 6))
    return f"""* Heacal model bench, Comp2 noise, written by benches/model.py
{includes(env)}
.options method=gear reltol=1e-4
{comp2_circuit(0).replace("pwl(0 0 100n {vdd})", "{vdd}")}
* Hold the stored nodes at their reset levels through 1 Gohm, because with the storage switches open
* they have no DC path. Their noise lies below the band that is integrated.
rg2p x1.g2p x1.tap 1g
rg2n x1.g2n x1.tap 1g
rg3p x1.g3p x1.level 1g
rg3n x1.g3n x1.level 1g

* Start the operating point from the powered-up levels, so that it converges directly
{nodeset}

.control
noise v(x1.g3p,x1.g3n) vdiff dec 20 1k 10g
setplot noise1
wrdata comp2_onoise.txt onoise_spectrum
wrdata comp2_inoise.txt inoise_spectrum
quit
.endc
.end
"""


def plain_deck(env, bench, title):
    """A deck of benches/ with the header and netlist included after its title line."""
    lines = (ROOT / "benches" / bench).read_text().splitlines()
    return "\n".join([f"* {title}, written by benches/model.py", includes(env)] + lines[1:]) + "\n"


def read_two_columns(path):
    """A wrdata file of one vector: frequency and value."""
    frequency, value = [], []
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 2:
            raise RuntimeError(f"{path}:{number}: {len(fields)} columns, two expected")
        frequency.append(float(fields[0]))
        value.append(float(fields[1]))
    return np.array(frequency), np.array(value)


def block_parameters(env):
    """Simulate every block at this corner and gather the model's parameters."""
    folder = Path(env["SIGNOFF_DIR"])
    vref = float(env["SIGNOFF_VREF"])
    vcm = float(env["SIGNOFF_VCM"])
    devs = deviations.with_msb_residual(deviations.read(ROOT / DEVIATIONS), MSB_RESIDUAL_LSB)
    devices_path = folder / "deviations.spice"
    devices_path.write_text(deviations.render(devs))
    figures = {}

    # Top plates, attenuation and every capacitance
    capacitor_file = folder / "capacitors.txt"
    if capacitor_file.exists():
        capacitor_file.unlink()
    printed = read_printed(simulate(env, "array", array_deck(env, devices_path)))
    msb_step = figure(printed, "msb_step_v", "array")
    caldac_swing = figure(printed, "caldac_swing_v", "array")
    table = read_capacitances(capacitor_file.read_text())
    measured_k = 2.0 * msb_step / vref

    # Unit, trim and parasitics at this corner from the MIM units and the drawn netlist, deviations left out.
    # The units are identical at a corner, so the deviation capacitors carry all of the mismatch and the
    # unit slope is exactly one.
    netlist = runner.netlist_text(env)
    undeviated = {device: 0.0 if ".xdev" in device else value for device, value in table.items()}
    networks = capacitors.networks(undeviated, netlist, prefix="")
    counts = dict(deviations.GROUPS)
    units, trims, x_parasitics, caldac_units, series, a_parasitics = [], [], [], [], [], []
    for network in networks.values():
        groups = network.groups
        units += [groups[str(k)] / counts[str(k)] for k in range(10)]
        units.append(groups["b"] / counts["b"])
        at_x = sum(groups[name] for name in model.X_GROUPS) + groups["b"] + groups["g"]
        x_parasitics.append(network.maxwell[capacitors.X, capacitors.X] - at_x)
        caldac_units += [groups[f"c{bit}"] / 2 ** bit for bit in range(7)]
        series.append(groups["s"])
        at_a = sum(groups[f"c{bit}"] for bit in range(7)) + groups["s"]
        a_parasitics.append(network.maxwell[capacitors.A, capacitors.A] - at_a)
    unit = float(np.mean(units))
    trims = [network.groups["g"] - counts["g"] * unit for network in networks.values()]
    base = model.Parameters.nominal().replace(
        corner=os.environ.get("SIGNOFF_CORNER", "unknown"), vref=vref, vcm=vcm,
        temperature_c=float(env["SIGNOFF_TEMP"]), unit_f=unit, unit_slope=1.0, trim_f=float(np.mean(trims)),
        trim_slope=1.0, x_parasitic_f=float(np.mean(x_parasitics)), caldac_unit_f=float(np.mean(caldac_units)),
        caldac_series_f=float(np.mean(series)), a_parasitic_f=float(np.mean(a_parasitics)))

    # Top-plate parasitic that gives the simulated MSB step
    halves = model.halves_from_table(base, table, netlist, prefix="")
    base = base.replace(top_parasitic_f=model.fit_top_parasitic(base, halves, measured_k))
    front = model.Converter.from_capacitances(base, table, netlist, prefix="")
    figures["attenuation_k"] = measured_k
    figures["caldac_step_lsb"] = caldac_swing / 63 / (measured_k * model.LSB_V)
    figures["caldac_step_model_lsb"] = front.step_lsb("p")

    # Tracking lag of the MSB bottom plate over the input range
    printed = read_printed(simulate(env, "ramp", ramp_deck(env)))
    slope_v_s = (RAMP_STOP_V - RAMP_START_V) / (RAMP_NS * 1e-9)
    taus = np.array([figure(printed, f"lag_{k}", "ramp") / slope_v_s for k in range(len(LAG_LEVELS_V))])
    if np.any(taus <= 0):
        raise RuntimeError("the ramp gives a tracking lag that is not positive")
    bus = sum(networks["p"].groups[name] for name in model.TOP_GROUPS + model.X_GROUPS)
    bus += top_level_load("cw_bus_p")
    base = base.replace(track_input_v=LAG_LEVELS_V, track_tau_s=tuple(taus))
    for level, tau in zip(LAG_LEVELS_V, taus):
        figures[f"track_tau_{int(round(level * 10)):02d}_ns"] = tau * 1e9

    # Equivalent on-resistance of the source and switches, charging the half's bottom plates and bus
    figures["ron_max_kohm"] = float(np.max(taus)) / bus / 1e3

    # Comp1 noise at the integration phase, an estimate from .noise
    log = simulate(env, "comp1_noise", plain_deck(env, "comp1_noise.sp", "Comp1 input noise"))
    noise.check_log(log)
    t_int = figure(read_printed(log), "t_int_ns", "comp1_noise") * 1e-9
    if not t_int > 0:
        raise RuntimeError(f"comp1_noise: integration time {t_int} s")
    frequency, density = noise.read_density(folder / "noise.txt")
    comp1_noise = noise.integrate(frequency, density, 1.0 / (2.0 * t_int))

    # Comp1 offset, systematic
    comp1_offset = figure(read_printed(simulate(env, "comp1_offset", comp1_offset_deck(env))),
                          "comp1_offset_mv", "comp1_offset") * 1e-3

    # Comp2 noise at the latch input over the input-referred gain, with the offset storage's own sample
    printed = read_printed(simulate(env, "comp2_bias", comp2_bias_deck(env)))
    levels = [figure(printed, f"level_{k}", "comp2_bias") for k in range(len(COMP2_NODES))]
    log = simulate(env, "comp2_noise", comp2_noise_deck(env, levels))
    noise.check_log(log)
    frequency, onoise = read_two_columns(folder / "comp2_onoise.txt")
    _, inoise = read_two_columns(folder / "comp2_inoise.txt")
    gain = float(np.interp(COMP2_NOISE_START_HZ, frequency, onoise / inoise))
    inside = frequency >= COMP2_NOISE_START_HZ
    at_latch = float(np.sqrt(np.trapezoid(onoise[inside] ** 2, frequency[inside])))
    comp2_decision = at_latch / gain
    comp2_noise = comp2_decision * np.sqrt(2.0)
    figures["comp2_gain"] = gain

    # Comp2 offset after cancellation, systematic
    log = simulate(env, "comp2_offset", plain_deck(env, "comp2_offset.sp", "Comp2 offset"))
    comp2_offset = figure(read_printed(log), "offset_mv", "comp2_offset") * 1e-3

    parameters = base.replace(comp1_noise_v=comp1_noise, comp1_offset_v=comp1_offset,
                              comp2_noise_v=comp2_noise, comp2_offset_v=comp2_offset)
    return parameters, devs, table, figures


def print_parameters(parameters, figures):
    k = figures["attenuation_k"]
    print("parameters from the block simulations at this corner")
    print("the kit's MIM and transistor mismatch sampling is off at the corners: the capacitor mismatch is the "
          "deviation set, and both comparator offsets are systematic only")
    print("comparator noise is an estimate from .noise, because ngspice devices are silent in transient")
    rows = {
        "unit_ff": parameters.unit_f * 1e15,
        "trim_ff": parameters.trim_f * 1e15,
        "x_parasitic_ff": parameters.x_parasitic_f * 1e15,
        "top_parasitic_ff": parameters.top_parasitic_f * 1e15,
        "caldac_unit_ff": parameters.caldac_unit_f * 1e15,
        "caldac_series_ff": parameters.caldac_series_f * 1e15,
        "a_parasitic_ff": parameters.a_parasitic_f * 1e15,
        "comp1_noise_mv": parameters.comp1_noise_v * 1e3,
        "comp1_noise_input_mv": parameters.comp1_noise_v / k * 1e3,
        "comp1_offset_mv": parameters.comp1_offset_v * 1e3,
        "comp2_noise_mv": parameters.comp2_noise_v * 1e3,
        "comp2_noise_input_mv": parameters.comp2_noise_v / k * 1e3,
        "comp2_offset_mv": parameters.comp2_offset_v * 1e3,
    }
    rows.update(figures)
    for name, value in rows.items():
        print(f"{name} = {value:.6g}")


def sine_record(parameters, devs, cal_avg, calibrate=True, seed=SEED, halves=None):
    """Codes of the coherent near-Nyquist sine after calibration (or with zero correction)."""
    cycles = spectrum.coherent_cycles(SAMPLES, SINE["cycles_fraction"] * SAMPLES)
    front = model.Converter(parameters, devs, noise=True, seed=seed, halves=halves)
    controller = model.Controller(cal_avg=cal_avg)
    if calibrate:
        controller.calibrate(front)
    vin_p, vin_n, slope_p, slope_n = model.sine(SAMPLES, cycles, LEVEL_DBFS, parameters.vcm, RATE)
    codes = controller.convert(front, vin_p, vin_n, slope_p, slope_n)
    return codes, cycles, controller


def carry_errors(parameters, devs, seed=SEED, halves=None):
    """Largest code error and fine code error of the eight DC inputs after calibration, offset and gain
    removed, as the dc bench takes them."""
    front = model.Converter(parameters, devs, noise=True, seed=seed, halves=halves)
    controller = model.Controller().calibrate(front)
    inputs = np.array(CARRY_INPUTS_LSB)
    volts = inputs * model.LSB_V
    codes = controller.convert(front, parameters.vcm + volts / 2, parameters.vcm - volts / 2)
    fine = linearity.fine_codes(codes, codes % 2, controller.residue / (front.attenuation() * model.LSB_V))
    error = np.max(np.abs(linearity.code_errors(inputs, codes)))
    fine_error = np.max(np.abs(linearity.code_errors(inputs, fine)))
    return float(error), float(fine_error)


def transfer(parameters, devs, steps_per_lsb=64, halves=None):
    """Code transitions of the calibrated converter from a fine ramp, noise off after calibration."""
    front = model.Converter(parameters, devs, noise=True, seed=SEED, halves=halves)
    controller = model.Controller().calibrate(front)
    front.noise = False
    inputs = np.arange(-514 * steps_per_lsb, 514 * steps_per_lsb) / steps_per_lsb
    volts = inputs * model.LSB_V
    codes = controller.convert(front, parameters.vcm + volts / 2, parameters.vcm - volts / 2)
    if np.any(np.diff(codes) < 0):
        print("the calibrated ramp is not monotonic")
    transitions = np.array([inputs[np.argmax(codes >= code)] for code in range(1, model.CODES)])
    widths = np.diff(transitions)
    gain = (transitions[-1] - transitions[0]) / (len(transitions) - 1)
    dnl = widths / gain - 1.0
    codes_inner = np.arange(1, model.CODES)
    offset, slope = linearity.fit_line(codes_inner, transitions)
    inl = (transitions - (offset + slope * codes_inner)) / slope
    return codes_inner, dnl, inl


def write_csv(path, header, rows):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(header)
        writer.writerows(rows)
    print(f"wrote {path}")


def record_linearity(parameters, devs, table, path):
    print("recording the code error over every code (model, calibrated, noise off)", flush=True)
    halves = model.halves_from_table(parameters, table, runner.netlist_text(environment()), prefix="")
    codes, dnl, inl = transfer(parameters, devs, halves=halves)
    # The last code has no upper transition, so its DNL is left empty
    write_csv(path, ("code", "dnl_lsb", "inl_lsb"),
              [(int(c), f"{d:.5f}" if np.isfinite(d) else "", f"{i:.5f}")
               for c, d, i in zip(codes, np.append(dnl, np.nan), inl)])
    print(f"dnl_max_lsb = {np.nanmax(np.abs(dnl)):.4f}")
    print(f"inl_max_lsb = {np.max(np.abs(inl)):.4f}")


def record_yield(parameters, table, netlist, seeds, path):
    """Yield over seeds, each set in the deviation capacitors of the simulated arrays, wiring included."""
    print(f"recording the yield over {seeds} seeds at both matching statements (model)", flush=True)
    rows = []
    for matching in sorted(deviations.MATCHING):
        passed_sndr = passed_error = 0
        for seed in range(1, seeds + 1):
            devs = deviations.generate(seed, matching)
            seeded = model.with_deviations(parameters, table, devs, prefix="")
            halves = model.halves_from_table(parameters, seeded, netlist, prefix="")
            codes, cycles, controller = sine_record(parameters, devs, 0, seed=seed, halves=halves)
            sndr, _, _ = spectrum.measure(codes, cycles, model.CODES)
            halves = model.halves_from_table(parameters, seeded, netlist, prefix="")
            error, fine_error = carry_errors(parameters, devs, seed=seed, halves=halves)
            passed_sndr += sndr >= 56.0
            passed_error += error <= 1.5
            rows.append((parameters.corner, f"{float(os.environ['SIGNOFF_VDD']):g}", matching, seed,
                         f"{sndr:.3f}", f"{error:.4f}", f"{fine_error:.4f}", int(controller.cal_sat)))
        print(f"{matching}: sndr at least 56 dB in {passed_sndr} of {seeds}, "
              f"eight-input code error at most 1.5 LSB in {passed_error} of {seeds}", flush=True)
        print(f"yield_sndr_{matching}_pct = {100.0 * passed_sndr / seeds:.2f}")
        print(f"yield_error_{matching}_pct = {100.0 * passed_error / seeds:.2f}")
    write_csv(path, ("corner", "vdd_v", "matching", "seed", "sndr_db", "error_lsb", "fine_error_lsb", "cal_sat"),
              rows)


def main():
    env = environment()
    folder = Path(env["SIGNOFF_DIR"])
    print(f"deviations from {DEVIATIONS} with {MSB_RESIDUAL_LSB:g} LSB of MSB residual planted in both halves",
          flush=True)
    parameters, devs, table, figures = block_parameters(env)
    print_parameters(parameters, figures)

    # Calibrate and convert the sine with the capacitances of the block simulation
    halves = model.halves_from_table(parameters, table, runner.netlist_text(environment()), prefix="")
    print(f"converting {SAMPLES} samples of a coherent sine at {LEVEL_DBFS} dBFS", flush=True)
    codes, cycles, controller = sine_record(parameters, devs, 0, halves=halves)
    sndr, sfdr, dbfs = spectrum.measure(codes, cycles, model.CODES)
    raw, _, _ = sine_record(parameters, devs, 0, calibrate=False, halves=halves)
    sndr_raw, _, _ = spectrum.measure(raw, cycles, model.CODES)
    averaged, _, _ = sine_record(parameters, devs, AVERAGED, halves=halves)
    sndr_averaged, _, _ = spectrum.measure(averaged, cycles, model.CODES)
    frequency = np.arange(len(dbfs)) * RATE / SAMPLES
    write_csv(folder / "spectrum.csv", ("frequency_hz", "dbfs"),
              [(f"{f:.2f}", f"{d:.3f}") for f, d in zip(frequency, dbfs)])

    print(f"input {cycles * RATE / SAMPLES / 1e3:.3f} kHz, {cycles} cycles in {SAMPLES} samples")
    print("residual codes D (half-steps): " + " ".join(f"{d:+d}" for d in controller.difference))
    print(f"cal_sat = {int(controller.cal_sat)}")
    print(f"sndr_db = {sndr:.3f}")
    print(f"sfdr_db = {sfdr:.3f}")
    print(f"sndr_uncalibrated_db = {sndr_raw:.3f}")
    print(f"sndr_averaged_db = {sndr_averaged:.3f}")
    error, fine_error = carry_errors(parameters, devs, halves=halves)
    print(f"carry_error_lsb = {error:.4f}")
    print(f"carry_fine_error_lsb = {fine_error:.4f}")

    # Records outside CI
    record = os.environ.get("HEACAL_LINEARITY")
    if record:
        record_linearity(parameters, devs, table, ROOT / record)
    record = os.environ.get("HEACAL_YIELD")
    if record:
        seeds = int(os.environ.get("HEACAL_YIELD_SEEDS", "200"))
        record_yield(parameters, table, runner.netlist_text(environment()), seeds, ROOT / record)


if __name__ == "__main__":
    try:
        main()
    except (OSError, RuntimeError, ValueError, KeyError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
