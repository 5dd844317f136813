# Heacal controller

`heacal_ctrl` runs the converter from one 8 MHz clock. After reset it measures the four largest capacitors of each half of the main DAC, stores their error terms, and then converts back to back, 16 cycles a conversion, cancelling those errors through the calibration DAC of each half. `heacal_cosim` packs its ports for ngspice's `d_cosim`, and `heacal_clock_gate` gates the comparator clocks. All three modules are synthesisable SystemVerilog with `timescale 1ns/1ps`.

## Ports

| Port | Dir | Function |
|---|---|---|
| clk | in | 8 MHz clock |
| rst_n | in | Reset, active low. It is asserted asynchronously and released through two flip-flops. Its release starts calibration. |
| cal_en | in | Passed through two flip-flops that reset with rst_n, and used as sampled at the first clock edge after reset release. Low skips calibration, and the converter runs with zero correction. |
| cal_avg[1:0] | in | Repeats of each measurement: 0, 1, 2 and 3 select 1, 2, 4 and 8. Read at the start of calibration and held steady until cal_done. |
| comp1_p, comp1_n | in | Comp1 decision, comp1_p high for a positive differential input. Only comp1_p is used. |
| comp2_out | in | Comp2 decision, high when top_n is above top_p |
| cal_sel[3:0] | in | Read-back select |
| trk | out | Bootstrapped input switches on |
| trk_drv | out | Main DAC drivers held off (high while tracking) |
| hold | out | S1 and S2 closed |
| xrst | out | Node X of both halves and the calibration DAC attenuation nodes held at vcm |
| comp1_clk, comp2_clk | out | Comparator clocks, high to evaluate. Each is clk through a latch-based clock gate (`heacal_clock_gate`, which the flow maps to the kit's `sky130_fd_sc_hd__dlclkp`) whose enable changes on the falling edge, so it carries whole clock pulses only. A reset asserted while clk is high leaves them high until clk falls. |
| comp2_ooc, comp2_en | out | Comp2 output offset storage, Comp2 powered |
| p_up, p_dn, n_up, n_dn [9:0] | out | Main DAC drivers. Index i = 0 to 8 is the capacitor of weight 2^i LSB and index 9 the termination. up drives vref, dn ground, neither vcm. up and dn of one index are never high together. |
| cal_p, cal_n [6:0] | out | Calibration DAC codes, offset binary around 64. One code step raises that half's top plate by 1/8 LSB. |
| dout[9:0] | out | Result, offset binary (0 is negative full scale) |
| dvalid | out | High for the one cycle in which a new dout appears |
| cal_done | out | Calibration finished. It stays low when calibration is skipped. |
| cal_sat | out | A search ended at code 0 or 127. It stays high until reset. |
| cal_word[9:0] | out | Read-back word, combinational from cal_sel |

## Conversion

A frame is 16 cycles, counted from 0 on rising edges of clk. Frames run back to back once calibration is done or skipped.

| Edge | Action |
|---|---|
| Rising, cycle 0 | trk, trk_drv, hold and xrst rise, every driver returns to vcm, both codes return to 64. The result of the previous frame is registered with dvalid high. |
| Rising, cycle 4 | hold and xrst fall (sampling instant) |
| Falling, cycle 4 | trk falls |
| Rising, cycle 5 | trk_drv falls, so the drivers reach vcm only once the input switches are off |
| Cycles 6 to 15 | comp1_clk follows clk |
| Falling, cycle 15 - j | Decision d_j (j = 9 down to 0) is taken from comp1_p. For j of 1 or more, capacitor j - 1 switches: d_j = 1 raises p_up[j-1] and n_dn[j-1], d_j = 0 raises p_dn[j-1] and n_up[j-1]. |

The codes change on the falling edges of cycles 6 to 9, as capacitors 8 to 5 switch. Each half's code is

    code = 64 + round(-(sum of s_i * e_i over the switched capacitors i of 8..5) / 2)

in calibration steps, rounded half up and clamped to 0..127, where s_i is +1 if that half's capacitor went to vref and -1 if it went to ground, and e_i is that half's own error term.

## Calibration

Calibration starts at the first clock edge after reset release when cal_en is high. Comp2 is powered (comp2_en) with hold, xrst and comp2_ooc high for 8 cycles. Then the measurements of 14 cycles each run in this order: capacitor 8, 7, 6 and 5, each for the P half and then the N half, each as a "+" run and then a "-" run, the pair repeated N times (N = 1, 2, 4 or 8 from cal_avg). Calibration takes 8 + 224 N cycles from that first edge: 232 cycles (29 us) for N = 1 and 1800 cycles (225 us) for N = 8. At its end comp2_en falls, cal_done rises and the first frame starts on the same edge.

| Cycle of a measurement | Action |
|---|---|
| m0, rising | hold, xrst and comp2_ooc high, every driver at vcm, both codes at 64 |
| m1, rising | xrst falls while every capacitor still rests at vcm |
| m2, rising | Starting rails on the measured half only. "+" run: capacitor i up, its lower group (every lower index and the termination) dn. "-" run: the reverse. |
| m5, rising | comp2_ooc falls |
| m5, falling | hold falls |
| m6, rising | Capacitor i and its lower group exchange rails |
| m7 to m13 | comp2_clk follows clk. On each falling edge the search decides one bit of the measured half's code, from bit 6 down, and sets the trial of the next bit. |

The search keeps a bit when comp2_out is high on the P half and when it is low on the N half. The code after the falling edge of m13 is the result r of the run. For each capacitor and half the controller stores D, the mean of r(+) - r(-) over the N pairs rounded half up to a whole step, so that R = D/2 is the residual in steps, positive when the capacitor is larger than its lower group. With N = 1, D = r(+) - r(-) exactly. Comp2's offset and the common injection of S1 and S2 cancel in D. The error terms follow top down in quarter steps, each rounded half up:

    e_8 = R_8 / 2
    e_i = (R_i - sum of e_j for j > i) / 2

e_i is positive when capacitor i is larger than its share of the whole array. Note that the shares are relative to the whole array, so a mismatch of capacitors 8 to 5 that changes the array total shows as a gain error of the uncalibrated lower capacitors. That error is not removed. It gives about 31/512 LSB of DNL at every 32-code boundary for each unit capacitor of change in the mean array total of the two halves.

cal_sat rises when any search ends at code 0 or 127. Since D lies within ±127, the widest error term is ±238 quarter steps (it would be ±240 for |R| = 64), well inside the 10 bits that hold it.

## Read-back

| cal_sel | cal_word, sign-extended to 10 bits |
|---|---|
| 0 to 7 | D of P8, N8, P7, N7, P6, N6, P5, N5, in steps |
| 8 to 15 | e of P8, N8, P7, N7, P6, N6, P5, N5, in quarter steps |

Every entry reads 0 after reset and while calibration is skipped.

## Reset

A reset restarts calibration from the beginning at any time, also during a measurement or a frame. Both registers behind trk clear on reset, so trk cannot pulse while they clear with different delays. While rst_n is low every output is known: trk and trk_drv low, hold and xrst high, every driver low, comp2_en, comp2_ooc and both comparator clocks low, both codes 64, dout 0, and dvalid, cal_done and cal_sat low. Reset assertion can cut a comparator clock pulse short.

## Co-simulation in ngspice

Build the image from the repository root with

    iverilog -g2012 -o build/heacal_ctrl.vvp rtl/heacal_cosim.sv rtl/heacal_ctrl.sv

and load it with a model such as

    .model heacal_ctrl_model d_cosim simulation="ivlng" delay=0.1n sim_args=["/abs/path/build/heacal_ctrl.vvp"]

The instance takes 12 input nodes and 85 output nodes, in this order:

| Input nodes | Signal |
|---|---|
| 1, 2 | cal_avg[1], cal_avg[0] |
| 3 | clk |
| 4 | rst_n |
| 5 | cal_en |
| 6, 7 | comp1_p, comp1_n |
| 8 | comp2_out |
| 9 to 12 | cal_sel[3] down to cal_sel[0] |

| Output nodes | Signal |
|---|---|
| 1 to 8 | trk, trk_drv, hold, xrst, comp1_clk, comp2_clk, comp2_ooc, comp2_en |
| 9 to 18 | p_up[9] down to p_up[0] |
| 19 to 28 | p_dn[9] down to p_dn[0] |
| 29 to 38 | n_up[9] down to n_up[0] |
| 39 to 48 | n_dn[9] down to n_dn[0] |
| 49 to 55 | cal_p[6] down to cal_p[0] |
| 56 to 62 | cal_n[6] down to cal_n[0] |
| 63 to 72 | dout[9] down to dout[0] |
| 73 to 75 | dvalid, cal_done, cal_sat |
| 76 to 85 | cal_word[9] down to cal_word[0] |

The wrapper has one input vector `i[11:0]` and three output vectors `o2[20:0]`, `o1[31:0]` and `o0[31:0]`, whose concatenation is the 85 outputs above with output node 1 as the top bit of `o2`. The output is split because ngspice's Icarus shim keeps each port in one 32-bit word. With a single 85-bit port, ngspice 45 hangs at the first time point at which one of bits 23 to 31 is high. The shim takes the ports in their declared order, so the node list is the same as for one vector.

Set the input adc_bridge's in_low equal to its in_high (for example both `{vdd/2}`). An input between the two thresholds becomes an unknown value, and Icarus counts both 0 to X and X to 1 as rising edges, so a clock edge that lands in that band advances the controller twice. The `d_cosim` model adds its own output delay (`delay`, 1 ns unless set).

In a scratch deck with only sources, bridges and 10 fF loads, run once when the wrapper was written and not kept, the co-simulation cost about 0.46 s of CPU per simulated microsecond with all 85 outputs through dac_bridge (`t_rise=0.5n t_fall=0.5n`), 0.27 s with the 62 outputs that drive the analog blocks, and 0.065 s with no output bridged. Without the `d_cosim` instance the same deck took 0.017 s per microsecond.

## Tests

`tests/test_rtl.py` builds and runs the testbench `tests/rtl/tb_heacal_ctrl.sv` in Icarus, checks that the co-simulation image builds with the ports above, and synthesises the controller with Yosys (`read_slang`, `synth`), failing on any latch cell or logic loop. Run it with

    python3 -m pytest -q tests/test_rtl.py

The whole of pytest, this testbench included, took 47 s inside the `.ci/run` of commit bd680cd. It surrounds the controller with a behavioural converter: each half's capacitors with chosen deviations, a top-plate parasitic giving k = 0.86, charge conservation from the instant hold falls, a calibration DAC of 1/8 LSB steps, an injection of S1 and S2 on each top plate, and comparator offsets of 0.6 mV (Comp1) and -0.9 mV (Comp2). Every output is compared with a reference sequence 2 ns after every clock edge and checked for X and Z. The testbench covers:

- The frame and measurement plans above, edge by edge, with the measurement order and the rails of each run.
- Six DC inputs with ideal capacitors and calibration skipped, against the exact code.
- Deviation sets with a P MSB residual of 2, -6 and 7.25 LSB (a D of 116 steps in the last, near the end of the range), each half's pattern summing to zero. D and e are read back and compared bit for bit with the reference, D/2 with the residual from the capacitors (within half a step), and e with each capacitor's error against its share (within 0.25 to 1.125 steps, top down).
- A full-scale ramp for each set. Calibrated, in 1/16 LSB steps, the worst DNL must stay below 0.25 LSB. With calibration skipped, in 1/4 LSB steps, it must exceed 0.25 LSB. A code-density DNL is known to one ramp step.
- A 15 LSB residual, beyond the search range, for which cal_sat must rise, and saturated searches that give the widest error terms (±238 quarter steps).
- A reset during a measurement and one during a frame, each followed by a calibration identical to an undisturbed one.
- A reset in the second half of cycle 4, where trk_drv is high and trk already low. Both registers behind trk must read 0, and trk must never rise while rst_n is low.
- cal_en falling between the first and third clock edges after reset release. Calibration must still run, as the synchronized value says.
- Every cal_avg setting with a Comp2 that adds fixed-seed Gaussian noise of 2 mV rms at each decision, 24 calibrations each. D is read back and compared bit for bit with the reference, and the spread of R about its noiseless value must fall by the square root of N within -25 % and +33 %.
