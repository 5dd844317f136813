# Heacal

Heacal is a 10-bit, 500 kS/s differential SAR ADC for SKY130 that measures the mismatch of its four
largest capacitors at power-up and cancels it in every conversion. It is the I/Q baseband converter of a
low-power IoT receiver. It runs from 1.4 V to 1.6 V over 0 C to 70 C, with a 1.0 V reference, a 0.5 V
common mode and a 2 Vpp differential full scale, so one LSB is 1.95 mV.

```
 vinp ─[bootsw]─ bus_p ─ input switches ─ main DAC, P half (cdac) ───┬─ top_p ─┬─ Comp1 (StrongARM) ──┐
                                          calibration DAC (caldac) ──┘         ├─ Comp2 (preamps, OOC)┤
 vinn ─[bootsw]─ bus_n ─ (the same for the N half) ───────────────────── top_n ┘                      │
                                 S1, S2 to vcm (vcm_switch) ◄── heacal_ctrl (SystemVerilog) ◄──────────┘
                                                                  │ dout[9:0], dvalid, cal_done, cal_sat
```

The converter is hand-written SPICE on the kit's devices, one block a file in `cells/`. Every analog block
(the bootstrapped switches, the main and calibration DACs, Comp1, Comp2, S1 and S2) is drawn by a Magic
script in `layout/` and simulated from its extracted layout. The scripts share their drawing primitives in
`layout/primitives.tcl`. There is no top-level layout, so the wiring between the blocks in
`netlist/heacal.spice` stays an estimate. The controller in `rtl/` runs conversion and the start-up
calibration, and in simulation it runs in ngspice through `d_cosim` and Icarus Verilog.

## Quick start

You need this machine's tools: ngspice 45 with its `d_cosim` Icarus interface, Icarus Verilog 13, Yosys with
`read_slang`, Magic, KLayout, OpenROAD with the stock flow in `$FLOW_HOME`, the sky130A PDK under `$PDK_ROOT`,
Python 3 with NumPy, and `signoff`, the project's sign-off command, which this project needs and does not
contain. Two commands do all the set-up:

    make run     # calibrate and convert at the typical corner, and print the codes
    make test    # unit tests, then the layouts, then `signoff run` on every configuration in signoff/,
                 # then signoff/pending

`make test` installs pytest and cocotb 2.1.0 from PyPI if they are missing. The last line of `signoff run` gives the verdict. Only
SIGNOFF PASS is signed off. SIGNOFF OPEN means that every item that failed is listed in `signoff/pending`,
with its reason.

## Results

Every figure below comes from the whole `signoff run` of both configurations that `.ci/run` made on a clean
clone of commit b6eafb0 (22 December 2026), with an empty HOME. Every analog block is simulated from its
extracted layout, and only the wiring between the blocks is estimated. The model rows come from
`heacal/model.py` with its parameters from block simulations of the same extracted blocks at the same
corner. Worst is the worst over the corners that the row names, and over every mismatch sample where it
has them. That run took 27 minutes 1 s on 8 cores. Runs of commits ba9beba and 0d2e113, whose cells are the
same, gave the same figures in 33 minutes 30 s and 36 minutes 42 s. `signoff/heacal.toml`
ended in SIGNOFF PASS and `signoff/core.toml` in SIGNOFF OPEN, with two of the plan's budgets unmet and
listed in `signoff/pending`.

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| sndr: SNDR after calibration, 245 kHz at -0.5 dBFS (model) | at least 56 dB | 58.81 dB | fast (tt 59.71, slow 60.15) | met |
| dc_error_typical: code error of eight DC inputs after calibration, tt | at most 1.5 LSB | 0.28 LSB | tt | met |
| dc_error: the same at every corner | at most 1.5 LSB | 0.28 LSB | tt and fast (slow 0.08) | met |
| residual: MSB and MSB-1 residual codes against the capacitors, 10 mismatch runs | at most 0.5 LSB | 0.063 LSB | slow, sample 9 | met |
| comp2_offset: Comp2 offset after cancellation, 30 mismatch runs | within +/-1 mV, mean and 3 sigma | -0.72 mV | slow | met |
| comp1_delay: Comp1 decision time for 1 mV | at most 15 ns | 11.63 ns | slow | met |
| comp1_noise: Comp1 input noise, an estimate from .noise | at most 0.6 mV rms | 0.325 mV | fast | met |
| supply_current: vdd, vref and vcm at 500 kS/s after calibration, Comp2 off | at most 8 uA | 2.14 uA | tt | met |
| model_agreement: model against transistors on the eight inputs | at most 0.5 LSB | 0.093 LSB | tt (slow 0.066, fast 0.086) | met |
| sfdr (stretch, model) | at least 72 dB | 77.40 dB | tt (slow 79.90, fast 78.35) | met in the model, missed on transistors at fast |
| cal_low_supply (stretch): dc at 1.3 V | at most 1.5 LSB | 1.59 LSB | slow at 1.3 V | missed |
| logic_bench: failed checks of the controller's cocotb bench | 0 | 0 of 790 | RTL in Icarus | met |
| logic_reset: outputs unknown after reset | 0 | 0 | RTL in Icarus, 24 reset points | met |
| flow_setup_slow, flow_hold_slow: ss_n40C_1v40, 5 % derate | at least 0 ns | 15.08 ns, 0.647 ns | routed, parasitics extracted | met |
| flow_setup_fast, flow_hold_fast: ff_n40C_1v65, 5 % derate | at least 0 ns | 19.71 ns, 0.210 ns | routed, parasitics extracted | met |
| flow_route: violations left by the router | 0 | 0 | | met |

The model's SNDR is 48.6 to 48.9 dB without calibration and 59.1 to 60.2 dB with 4 averaged repeats. The
flow's slow slacks are the worse of ss_n40C_1v40 and ss_100C_1v40, timed one at a time. The model leaves out
Comp1's kickback onto the top plates. On transistors at the fast corner that kickback shifts Comp1's late
decisions by an amount whose sign follows the code. The converter there misses the 72 dB stretch SFDR, and
its SNDR is lower than the model's. The stretch row
`cal_low_supply` was met at 1.03 LSB while the DACs were schematics, and it is missed with every block
extracted. Calibration still converges at 1.3 V (read-back residuals within 0.07 LSB, no saturated search),
but at slow and 1.3 V S1 and S2 do not bring the top plates back to Vcm within the four tracking cycles
after a large input step, and the drawn array adds 6.5 fF of bottom-plate coupling onto each top plate for
them to remove. The input of -0.94 V after +0.94 V then converts 1.3 LSB high in fine error. A second S1
and S2 in parallel removes the error in a scratch deck of one half, so the repair lies in `vcm_switch`,
whose injection budget it must keep. The row is listed in `signoff/pending`.

The project adds rows of its own, from the reviews of the design:

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| dc_calibrated: calibration done before the inputs | 1 | 1 | every corner | met |
| dc_cal_saturated: searches that ended at 0 or 127 | 0 | 0 | every corner | met |
| dc_residual_error: read-back residuals against the capacitors | at most 0.5 LSB | 0.055 LSB | fast | met |
| dc_over_range: +/-1.05 V give 1023 and 0 | 0 misses | 0 | every corner | met |
| x_low, x_high: node X during conversions inside full scale | 0.06 V to 0.94 V | 0.182 V to 0.818 V | fast | met |
| x_cal_low, x_cal_high: node X during the MSB and MSB-1 measurements | 0.06 V to 0.94 V | 0.304 V to 0.675 V | fast | met |
| input_switch_stress: gate-to-channel voltage of the input switches | at most 1.8 V | 1.48 V | fast | met |
| comp1_kickback: Comp1's net differential kickback onto the top plates | at most 0.16 mV | 0.00003 mV | fast | met |
| vcm_switch_error: differential error that S1 and S2 leave after 2 us (`signoff/core.toml`) | within +/-2.1 LSB | 0.008 LSB | fast | met |
| cdac_weight_error: LSB group against capacitor 4, one main DAC half (`signoff/core.toml`) | within +/-0.15 LSB | -0.031 LSB | fast (tt 0.003, slow 0.029) | met |
| cdac_x_parasitic: node X's extracted capacitance besides its MIM units (`signoff/core.toml`) | at most 5 fF | 15.0 fF | every corner | missed, pending |
| caldac_step: mean step against 1/8 LSB, one calibration DAC half (`signoff/core.toml`) | within +/-10 % | -0.19 % | slow (tt -0.05, fast 0.13) | met |
| caldac_monotonic: code steps of the wrong sign over 128 codes (`signoff/core.toml`) | 0 | 0 | every corner | met |
| bootsw_stress: VDD less the largest voltage across a device (`signoff/core.toml`) | at least 0 mV | -106 mV | slow (tt -46, fast -35) | missed, pending |

`signoff/core.toml` runs DRC (the kit's KLayout deck and Magic's full rules), LVS and the LEF check on all
six cells, the rows of each block alone, and three planted layout faults (a dummy gate of Comp1 on its
input, a wider S2, and a unit of capacitor 8 of the main DAC wired to capacitor 7). `signoff/heacal.toml`
runs the converter's rows and its two planted faults (the bridge of the main DAC drawn with two units in
the schematic and the layout, which takes the model's SNDR below 56 dB, and a flipped correction sign in
the controller, which the cocotb bench catches). Every fault was caught.

| Part | Area |
|---|---|
| cdac (main DAC half), two | 5,113 um2 each (10,225 um2), drawn |
| caldac (calibration DAC half), two | 1,829 um2 each (3,658 um2), drawn |
| bootsw (bootstrapped switch), two | 1,908 um2 each (3,816 um2), drawn |
| comp1 | 276 um2, drawn |
| comp2 | 6,482 um2, drawn |
| vcm_switch | 56 um2, drawn |
| Analog blocks | 24,513 um2, the sum of the drawn cells, without the wiring between them |
| Controller | 21,732 um2 of standard cells (sky130hd, 48 % utilisation), from the flow |

The analog blocks draw 2.14 uA at tt after calibration (1.95 uA from vdd, 0.17 uA from vref and 0.02 uA from
vcm). The flow reports 232 uW for the controller with ss_n40C_1v40 and 353 uW with ff_n40C_1v65 at 8 MHz,
at its default switching activity. The datasheet, `doc/datasheet.rst`, gives every row at every corner.

`signoff/pending` lists two budgets of the plan that recorded attempts have not met, each with its best
figure, and the modes that are not built yet. The bootstrapped switch puts 35 to 106 mV more than VDD across
a device for a few ns at the edges of `trk`, below the kit's 1.8 V rating. Node X carries 15.0 fF besides
its MIM units against 5 fF, because Magic counts the metal4 that joins the 48 units on X, while the weight
error that the budget protects stays within 0.031 LSB. `make test` prints the list.

## Pins

| Pin | Direction | Function |
|---|---|---|
| vinp, vinn | in | Differential input, 0 V to 1 V on each pin |
| vref, vcm | in | 1.0 V reference and 0.5 V common mode |
| vdd, vss | supply | 1.4 V to 1.6 V |
| clk | in | 8 MHz clock, 16 cycles a conversion |
| rst_n | in | Reset, active low; its release starts calibration |
| cal_en | in | Low at reset release skips calibration |
| cal_avg[1:0] | in | Repeats of each calibration measurement: 1, 2, 4 or 8 (0 to 3) |
| cal_sel[3:0] | in | Read-back select |
| dout[9:0] | out | Result, offset binary (0 is minus full scale) |
| dvalid | out | High for one cycle with each new result |
| cal_done | out | Calibration finished |
| cal_sat | out | A calibration search ended at code 0 or 127 |
| cal_word[9:0] | out | Read-back word, two's complement |

The controller's ports, its cycle plans and the read-back words are described in `rtl/README.md`.

## Operation

The input is sampled on the bottom plates of both DAC halves while S1 and S2 hold the top plates at Vcm.
S1, S2 and the resets of node X open on the rising edge of cycle 4, which is the sampling instant. The
bootstrapped switches open half a cycle later, and the bottom plates move to Vcm on the rising edge of
cycle 5, once the switches' gates are low. Comp1 decides on the rising edges of cycles 6 to 15, and each
decision moves one capacitor of each half from Vcm, the P capacitor to Vref and the N capacitor to ground
or the reverse. The result is registered at the start of the next conversion.

Calibration measures capacitors 8 to 5 of each half against the sum of their lower-weight capacitors.
Each measurement starts with every capacitor at Vcm, releases node X, puts the capacitor and its lower
group on opposite rails while S1 and S2 hold the top plates, opens S1 and S2, swaps the rails and searches
the half's calibration DAC with Comp2. The residual is half the difference between the search of the swap
and that of its reverse, which cancels Comp2's offset. The error terms follow top down, and during every
conversion each half's calibration DAC subtracts half the error of each capacitor already switched, in
steps of 1/8 LSB with a range of +/-8 LSB. Calibration takes 232 cycles (29 us) after reset release.

Comp2's noise can be averaged down. With `cal_avg` set, each swap and its reverse are repeated 2, 4 or 8
times and the stored difference is their rounded mean, which divides Comp2's noise in each residual by up
to 2.8. Calibration then takes 8 + 224 N cycles for N repeats (225 us for N = 8). Hold `cal_avg` steady
from reset release until `cal_done` rises.

The main DAC half is a split array: 16, 8, 4, 2 and 1 Cu on the top plate, 8, 4, 2 and 1 Cu and a 1 Cu
termination on node X, and a 3 Cu bridge whose top plate (capm) is on X. Node X also carries 28 Cu and a
1.25 um trim MIM to ground, so that it holds about 45 Cu with its extracted wiring and stays between about
0.19 V and 0.81 V at full scale. The trim is fitted to the extracted node X so that the weight of the LSB
group against capacitor 4 is balanced over the corners. The unit Cu is a 2 um x 2 um MIM (9.25 fF at tt).
Capacitors 8 to 5 are placed common-centroid in the array, the capacitors on X sit in one block beside
them, and one ring of dummy units on vss surrounds both.

Capacitor mismatch is a fixed-seed set of per-unit deviations in `netlist/deviations.spice`, generated by
`heacal/deviations.py`. Because the drawn units are identical, the deviations enter as one capacitor of
Cu times the sum of the group's deviations across each group's plates, in the generated
`netlist/deviation_capacitors.spice`, with Cu taken at the simulated corner. The benches and the model
build each half's capacitance matrix from the MIM units read from the simulator, every other capacitor of
the netlist that is simulated (the extraction's wiring), found by its terminals, and those deviation
capacitors. In mismatch runs the kit's own MIM and transistor mismatch adds to it.

The kit states MIM matching twice. The combined models that the sign-off simulates
(`libs.tech/combined`, parameter `sw_mm_cmim`, from the kit's CBCM data) give 0.47 %·um, 0.22 % for Cu,
and the simulator's own mismatch samples agree. The committed set follows that statement, because it is
the one that the sign-off's mismatch runs draw from. The older per-device model of
`sky130_fd_pr__cap_mim_m3_1` (`libs.ref/sky130_fd_pr/spice`) gives 2.8 %·um, 1.42 % for Cu. The design is
signed off at the first and its margin at the second is recorded by `make stress` (see
`doc/crossings.rst`).

## Verification

Every bench runs under `signoff`, at the corners of the locked limits (tt at 1.5 V and 27 C; ss at 1.4 V
and 0 C with high R and C; ff at 1.6 V and 70 C with low R and C).

| Bench | Kind | What it runs |
|---|---|---|
| dc | command (`benches/dc.py`) | The whole converter on transistors with the controller: calibration, eight DC inputs next to major carries (+/-0.94 V among them) and two beyond full scale. The deviation set carries an extra 3 LSB of MSB residual in both halves, so that calibration has something to remove, and each half's total (printed) stays inside +/-7 LSB at both matching statements. It prints the code error after removing offset and gain, the fine code error from the top-plate residue before the last decision, the read-back residuals against those of the run's capacitors, `cal_done`, `cal_sat`, the range of node X and the largest gate-to-channel voltage of the input switches. |
| residual | command (`benches/residual.py`) | The MSB and MSB-1 measurements of both halves, with each read-back residual against the residual of that run's capacitors, read from the simulator, and the range of node X during the measurements |
| vcm_switch | deck | S1 and S2 open on two 37-unit top plates, and the differential error that they leave 2 us later, input-referred (`signoff/core.toml` only) |
| cdac_weight | deck | One extracted main DAC half through its own drivers: the weight of capacitors 3 to 0 and 9 through the bridge against capacitor 4, in LSB, and node X's extracted capacitance besides its MIM units (`signoff/core.toml` only) |
| caldac_step | deck | One extracted calibration DAC half ramped through all 128 codes into a top plate held at Vcm: the mean step against 1/8 LSB and the count of steps of the wrong sign (`signoff/core.toml` only) |
| bootsw_stress | deck | One extracted bootstrapped switch over three frames (1 V, 0 V and a ramp) with the array's input switches as its load: the largest voltage across any pair of a device's terminals, against VDD (`signoff/core.toml` only) |
| comp2_offset | deck | Comp2's cancellation sequence, then a binary search of its trip point that alters the input source and reruns the transient |
| comp1_delay | deck | Comp1 loaded by the top plates and the controller's input, +/-1 mV, the worst of both signs, and its net kickback |
| comp1_noise | deck | `.noise` at the integration phase, the tail and reset clock nets forced apart in the bench, integrated up to 1/(2 t_int); the run fails if the operating point needed stepping |
| current | deck | The calibrated converter, currents of vdd, vref and vcm averaged over two whole conversions after `cal_done`, with Comp2 off |
| model | command (`benches/model.py`) | Block simulations at the corner (the arrays' capacitances and k, the input switch's tracking over 0 V to 1 V, both comparators' `.noise` and offset), then calibration and a coherent 245 kHz sine at -0.5 dBFS in `heacal/model.py`, with and without calibration and with 4 averaged repeats |
| logic | command (`benches/logic.py`), no corners | The cocotb bench of the controller in Icarus around the model: nine deviation sets across and beyond the calibration range, every `cal_avg` setting, read-back words and conversions compared code by code with the model. Then the reset test, which asserts reset at 24 fixed-seed points and counts outputs that are X or Z from two cycles after release. |
| flow | command (`flow/flow.py`), no corners | The controller through the kit's stock OpenROAD flow on sky130hd at 8 MHz, repaired at slow and fast, then timed from its extracted parasitics with ss_n40C_1v40, ss_100C_1v40 and ff_n40C_1v65 one at a time, with a 5 % derate |

`signoff/heacal.toml` holds the converter's rows and `signoff/core.toml` the rows of the drawn blocks
alone. Both simulate every block from its extracted layout, which `make layout` builds into
`build/layout/` with its LEF view. `signoff/core.toml` also runs DRC (the kit's KLayout deck and Magic's
full rules), LVS and the LEF check of the six cells, and the planted layout faults.

The measurement code that the benches call is in `heacal/`, with unit tests in `tests/`. The test inputs
that the benches read (`dc`'s inputs, the model's sine, the controller bench's deviation sets and carry
inputs, and the reset points) are plain files in `tests/cases/`, and a missing or garbled one stops its
bench with its name. The controller's own testbench is `tests/rtl/tb_heacal_ctrl.sv`. The decks in `benches/blocks/` are short block checks (Ron,
leakage, settling, calibration DAC step). They are not part of the sign-off. `make crossings` runs them,
Comp1's and Comp2's benches and `dc` at the crossings of the specification's ranges from
`benches/crossings.toml`. `make stress` runs `dc` at slow with a 2.8 %·um deviation set, and `make averaged`
runs `dc` at tt with 4 repeats of each measurement. Their results are in `doc/crossings.rst`.

The records that are too long for CI use the model: `make linearity` (code error over every code), `make
supply` (SNDR from 1.3 V to 1.6 V at each corner) and `make yield` (200 seeds at each of the kit's two MIM
matching statements). `make decision` runs Comp1's decision time over its input, and `make plots` draws
the datasheet's plots from those records. Their results are in `doc/records.rst`, and the datasheet is
`doc/datasheet.rst`.

The design review of the plan, with the test or run that covers each fault, is in
`doc/design_review.rst`. Design failures met on the way are in `doc/failures.rst`.

## Design notes

- The main DAC's `trk` port is driven by its own controller output, `trk_drv`, which falls on the rising
  edge of cycle 5, half a cycle after the bootstrapped switches open. No bottom-plate driver can then
  conduct while an input switch still does.
- Node X has a 3 Cu bridge and about 45 Cu in all. A 16/15 Cu bridge with nothing else at X took X to
  -0.35 V at fast near full scale in a scratch run that the design review describes, where the X reset
  switch leaks.
- `comp1_clk` and `comp2_clk` leave the controller through `heacal_clock_gate`, a latch-based gate that the
  flow replaces by the kit's `sky130_fd_sc_hd__dlclkp_1`, so the gate's enable is timed. A reset asserted
  while clk is high leaves a gated clock high until clk falls.
- The co-simulation wrapper has one input vector and three output vectors of at most 32 bits, because
  ngspice's Icarus interface hangs on a wider port. The instance's node list is the same as for one vector.
- Comp1's regeneration nodes drive one inverter each, and a NAND latch holds the decision. A NOR latch
  on those nodes loaded them by its stored state, so the first decision of a frame remembered the last
  decision of the previous one (about 0.75 mV at slow, in a scratch bench of the schematic described in
  `doc/failures.rst`).
- The benches that run the whole converter slowed by two to four times when the DACs and the switches
  were extracted, because the extraction adds about 1,000 capacitors to the matrix. In the run of commit
  ba9beba `dc` took 13.5 to 15.0 minutes a corner, `residual` 3.2 to 4.4 minutes a sample and `current`
  10.4 minutes, against the plan's 15, 4 and 2 minutes, and the whole run took about 190 CPU minutes
  against the plan's 180.
