Heacal datasheet
================

Heacal is a 10-bit, 500 kS/s differential successive-approximation ADC for the SKY130 process. It
measures the mismatch of the four largest capacitors of its DAC at power-up and cancels it in every
conversion, so that its linearity does not rest on the matching of the kit's MIM capacitors. It is meant
as the I/Q baseband converter of a low-power receiver, and it runs from 1.4 V to 1.6 V over 0 C to 70 C.

The converter samples on the bottom plates of a split capacitor DAC through two bootstrapped switches.
Comp1, a StrongARM latch with PMOS inputs, makes the ten decisions of a conversion. Comp2, two preamplifiers
and a latch with output offset storage, is powered only during calibration, where it reads the residual
of each measured capacitor through a 7-bit calibration DAC on each half. A synthesisable SystemVerilog
controller sequences both and stores the error terms.

Features
--------

- 10 bits at 500 kS/s from one 8 MHz clock, 16 cycles a conversion
- 2 Vpp differential full scale with a 1.0 V reference and a 0.5 V common mode (1 LSB = 1.95 mV)
- Foreground calibration of capacitors 8 to 5 of both halves in 29 us after reset, with optional
  averaging of 2, 4 or 8 repeats
- Correction through a calibration DAC of 1/8 LSB steps and +/-8 LSB range, with a saturation flag
- Read-back of every stored residual and error term
- Comp2 powered down after calibration

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 18 10 72

   * - Pin
     - Type
     - Function
   * - vinp, vinn
     - analog in
     - Differential input, 0 V to 1 V on each pin around the common mode
   * - vref
     - analog in
     - 1.0 V reference, which the DAC drivers switch to
   * - vcm
     - analog in
     - 0.5 V common mode, which the top plates and the idle bottom plates are held at
   * - vdd, vss
     - supply
     - 1.4 V to 1.6 V analog and logic supply, and ground
   * - clk
     - in
     - 8 MHz clock
   * - rst_n
     - in
     - Reset, active low, asynchronous. Its release starts calibration.
   * - cal_en
     - in
     - High to calibrate after reset. Low converts with zero correction.
   * - cal_avg[1:0]
     - in
     - Repeats of each calibration measurement: 0, 1, 2 and 3 select 1, 2, 4 and 8
   * - cal_sel[3:0]
     - in
     - Read-back select
   * - dout[9:0]
     - out
     - Result, offset binary (0 is negative full scale)
   * - dvalid
     - out
     - High for one clock cycle with each new result
   * - cal_done
     - out
     - Calibration finished
   * - cal_sat
     - out
     - A calibration search ended at code 0 or 127. It stays high until reset.
   * - cal_word[9:0]
     - out
     - Read-back word, two's complement

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
   * - Supply vdd
     - 1.4
     - 1.5
     - 1.6
     - V
   * - Temperature
     - 0
     - 27
     - 70
     - C
   * - Reference vref
     -
     - 1.0
     -
     - V
   * - Common mode vcm
     -
     - 0.5
     -
     - V
   * - Clock
     -
     - 8
     -
     - MHz
   * - Differential input
     - -1.0
     -
     - 1.0
     - V

The benches drive each input pin through 100 ohm, the clock and reset through 50 ohm, and the supply,
reference and common mode through 1, 10 and 10 ohm. Inputs beyond full scale give codes 1023 and 0 without
wrapping. The sign-off corners are tt at 1.5 V and 27 C, slow (ss, 1.4 V, 0 C, high R and C) and fast (ff,
1.6 V, 70 C, low R and C).

Conversion
----------

A conversion takes 16 cycles of clk, counted from 0 on rising edges, and conversions run back to back.

.. list-table::
   :header-rows: 1

   * - Cycle
     - Action
   * - 0 to 3
     - The input is tracked on the bottom plates while S1 and S2 hold the top plates at vcm. The result
       of the previous conversion is registered on the rising edge of cycle 0, with dvalid high for that
       cycle.
   * - 4, rising edge
     - S1, S2 and the node-X resets open. This is the sampling instant.
   * - 4, falling edge
     - The bootstrapped switches open.
   * - 5
     - The bottom plates move to vcm.
   * - 6 to 15
     - Comp1 decides on each rising edge, from bit 9 down, and the capacitor below moves on the falling
       edge. The calibration DAC codes change as capacitors 8 to 5 switch.

The latency from the sampling instant to dvalid is 12 cycles (1.5 us).

Calibration
-----------

Calibration starts on the first clock edge after reset release when cal_en is high, and takes 8 + 224 N
cycles for N repeats: 232 cycles (29 us) for N = 1 and 1800 cycles (225 us) for N = 8. cal_done then rises
and the first conversion starts on the same edge. Hold cal_en and cal_avg steady from reset release until
cal_done rises.

Each measurement holds the top plates at vcm, puts capacitor i and the sum of its lower-weight capacitors
on opposite rails, opens S1 and S2, swaps the rails, and searches the calibration DAC of that half with
Comp2. The residual is half the difference between the search after the swap and the search after its
reverse, which cancels Comp2's offset and the common charge injection of S1 and S2. The error terms are
computed top down in quarter steps of the calibration DAC, and during each conversion the calibration DAC
of each half subtracts half the error of each capacitor already switched. The read-back words are listed
below.

.. list-table::
   :header-rows: 1

   * - cal_sel
     - cal_word
   * - 0 to 7
     - D = r(+) - r(-) of P8, N8, P7, N7, P6, N6, P5, N5, in calibration steps
   * - 8 to 15
     - Error term of P8, N8, P7, N7, P6, N6, P5, N5, in quarter steps

One calibration step is 1/8 LSB. cal_sat rises when any search ends at code 0 or 127, which means a
residual beyond the +/-8 LSB range. Averaging with cal_avg divides Comp2's noise in each residual by up to
2.8.

Performance
-----------

Every figure in this section comes from the whole ``signoff run`` of both configurations that ``.ci/run``
made on a clean clone of commit b6eafb0, on 22 December 2026, except where a record is named. The source
column says where each figure comes from. Extracted means that every analog block is simulated from its
extracted layout, with estimated wiring between the blocks, and model means ``heacal/model.py`` with its
parameters from block simulations of the same blocks at the same corner. The corners are tt (1.5 V, 27 C),
slow (ss, 1.4 V, 0 C) and fast (ff, 1.6 V, 70 C).

.. list-table::
   :header-rows: 1
   :widths: 34 14 10 10 10 22

   * - Parameter
     - Limit
     - tt
     - slow
     - fast
     - Source
   * - SNDR after calibration, 245 kHz at -0.5 dBFS (dB)
     - at least 56
     - 59.71
     - 60.15
     - 58.81
     - model
   * - SFDR after calibration (dB)
     - at least 72 (stretch)
     - 77.40
     - 79.90
     - 78.35
     - model (missed on transistors at fast, see below)
   * - SNDR without calibration (dB)
     - 
     - 48.74
     - 48.58
     - 48.93
     - model
   * - SNDR with 4 averaged repeats (dB)
     - 
     - 59.91
     - 60.17
     - 59.06
     - model
   * - Code error of eight DC inputs, offset and gain removed (LSB)
     - at most 1.5
     - 0.28
     - 0.08
     - 0.28
     - extracted
   * - Model against transistors on those inputs (LSB)
     - at most 0.5
     - 0.093
     - 0.066
     - 0.086
     - model and extracted
   * - Residual codes against the capacitors, 10 mismatch runs (LSB)
     - at most 0.5
     - 
     - 0.063
     - 
     - extracted
   * - Comp1 decision time for 1 mV (ns)
     - at most 15
     - 6.03
     - 11.63
     - 3.62
     - extracted
   * - Comp1 input noise, rms, an estimate from ``.noise`` (mV)
     - at most 0.6
     - 0.236
     - 0.185
     - 0.325
     - extracted
   * - Comp2 offset after cancellation, mean and 3 sigma of 30 runs (mV)
     - within +/-1
     - -0.45 to 0.41
     - -0.72 to 0.66
     - -0.59 to 0.51
     - extracted
   * - Supply, reference and common-mode current at 500 kS/s, Comp2 off (uA)
     - at most 8
     - 2.14
     - 
     - 
     - extracted
   * - Code error at 1.3 V (LSB)
     - at most 1.5 (stretch)
     - 
     - 1.59 (missed)
     - 
     - extracted

The rows below guard the design's own hazards, the drawn blocks alone and the controller.

.. list-table::
   :header-rows: 1
   :widths: 34 14 10 10 10 22

   * - Parameter
     - Limit
     - tt
     - slow
     - fast
     - Source
   * - Calibration done before the DC inputs
     - 1
     - 1
     - 1
     - 1
     - extracted
   * - Searches ended at code 0 or 127
     - 0
     - 0
     - 0
     - 0
     - extracted
   * - Read-back residuals against the capacitors (LSB)
     - at most 0.5
     - 0.053
     - 0.044
     - 0.055
     - extracted
   * - Inputs of +/-1.05 V not at codes 1023 and 0
     - 0
     - 0
     - 0
     - 0
     - extracted
   * - Node X during conversion, lowest and highest (V)
     - 0.06 to 0.94
     - 0.184 to 0.817
     - 0.185 to 0.817
     - 0.182 to 0.818
     - extracted
   * - Node X during the MSB and MSB-1 measurements (V)
     - 0.06 to 0.94
     - 0.313 to 0.674
     - 0.321 to 0.673
     - 0.304 to 0.675
     - extracted
   * - Input switches' gate-to-channel voltage (V)
     - at most 1.8
     - 1.39
     - 1.29
     - 1.48
     - extracted
   * - Comp1's net kickback onto the top plates (mV)
     - at most 0.16
     - 
     - 
     - 0.00003
     - extracted
   * - S1 and S2 differential error after 2 us (LSB)
     - within +/-2.1
     - 0.0065
     - 0.0054
     - 0.0078
     - extracted
   * - LSB group against capacitor 4, one main DAC half (LSB)
     - within +/-0.15
     - 0.003
     - 0.029
     - -0.031
     - extracted
   * - Node X's capacitance besides its MIM units (fF)
     - at most 5
     - 15.0 (missed)
     - 15.0
     - 15.0
     - extracted
   * - Calibration DAC step against 1/8 LSB, one half (%)
     - within +/-10
     - -0.05
     - -0.19
     - 0.13
     - extracted
   * - Calibration DAC steps of the wrong sign over 128 codes
     - 0
     - 0
     - 0
     - 0
     - extracted
   * - VDD less the largest voltage across a switch device (mV)
     - at least 0
     - -46 (missed)
     - -106 (missed)
     - -35 (missed)
     - extracted
   * - Failed checks of the controller's cocotb bench
     - 0
     - 0 of 790
     - 
     - 
     - RTL in Icarus, with the model
   * - Outputs unknown after reset
     - 0
     - 0
     - 
     - 
     - RTL in Icarus
   * - Worst setup slack, slow and fast Liberty of the flow, 5 % derate (ns)
     - at least 0
     - 
     - 15.08
     - 19.71
     - the flow, routed
   * - Worst hold slack, slow and fast Liberty of the flow, 5 % derate (ns)
     - at least 0
     - 
     - 0.647
     - 0.210
     - the flow, routed
   * - Violations left by the router
     - 0
     - 0
     - 
     - 
     - the flow

The SNDR and SFDR use the committed capacitor deviations with 3 LSB of MSB residual planted in both halves,
as ``dc`` does. The model leaves out Comp1's kickback onto the top plates. On transistors at the fast corner
that kickback shifts Comp1's late decisions by an amount whose sign follows the code. The converter there
misses the 72 dB stretch SFDR, and its SNDR is lower than the model's. The code error of the eight DC inputs
is judged from the output codes. The transistor runs are noiseless, because ngspice's devices make no noise
in a transient.

Over the supply range the SNDR of the model stays within 0.3 dB at each corner (``make supply``, recorded in
``doc/records.rst``).

.. image:: sndr_supply.png
   :alt: SNDR of the model over the supply at tt, slow and fast

The spectrum below is the fast corner's record at 1.6 V, the corner with the lowest SNDR.

.. image:: spectrum.png
   :alt: Output spectrum of the model near Nyquist at the fast corner

Linearity
---------

The code error over every code comes from the model at tt with every block extracted (``make linearity``,
recorded in ``doc/records.rst``). The largest DNL is 0.22 LSB and the largest INL 0.24 LSB, and the
converter is monotonic. The peaks lie at the carries of capacitors 8 to 6, where the leftover of the
planted residual and the rounding of the correction add up.

.. image:: code_error.png
   :alt: DNL and INL of the calibrated model over every code at tt

Yield
-----

``make yield`` converts 200 seeds of capacitor deviations at each of the kit's two MIM matching statements
(0.47 %·um, which the sign-off simulates, and 2.8 %·um of the kit's older per-device model), without a
planted residual, each seed in the deviation capacitors of the extracted arrays (model, recorded in
``doc/records.rst``). The table gives how many seeds meet the specification's limits.

.. list-table::
   :header-rows: 1

   * - Corner
     - Matching
     - SNDR at least 56 dB
     - Code error at most 1.5 LSB
   * - slow, 1.4 V
     - 0.47 %·um
     - 200 of 200
     - 200 of 200
   * - slow, 1.4 V
     - 2.8 %·um
     - 198 of 200 (lowest 55.90 dB)
     - 200 of 200
   * - tt, 1.5 V
     - 0.47 %·um
     - 200 of 200
     - 200 of 200
   * - tt, 1.5 V
     - 2.8 %·um
     - 197 of 200 (lowest 55.79 dB)
     - 200 of 200

No calibration search saturated. A scratch run of the model traced the lowest seed at slow (seed 32) to
capacitor 4 and the LSB sub-array, which calibration does not measure.

Comp1
-----

Comp1's decision time at slow falls from 14.67 ns at 0.1 mV to 11.63 ns at 1 mV and 7.53 ns at 100 mV
(``make decision``, run on the working tree that commit 0f0c508 then committed, extracted; its 1 mV
figures equal those of the whole run). For one sign of a 0.05 mV input no decision time is found at any
corner, because Comp1's systematic trip point lies 0.05 mV to 0.09 mV from zero. That offset shows only as
converter offset.

.. image:: comp1_decision.png
   :alt: Comp1 decision time over its differential input at tt, slow and fast

Power
-----

.. list-table::
   :header-rows: 1

   * - Supply
     - Current at tt, 1.5 V, 500 kS/s
     - Source
   * - vdd (analog blocks and their drivers)
     - 1.95 uA
     - extracted, ``current``
   * - vref
     - 0.17 uA
     - extracted, ``current``
   * - vcm
     - 0.02 uA
     - extracted, ``current``

The analog blocks take 3.2 uW at tt after calibration, with Comp2 off. The controller is excluded from
these currents. The flow's power report gives it 232 uW with the ss_n40C_1v40 library and 353 uW with
ff_n40C_1v65 at 8 MHz, with the flow's default switching activity of 0.1 on every input, so its clock tree
and registers dominate the converter's power. Its power from its own switching is not measured yet.

Area
----

Every analog block is drawn. The areas are the cells' bounding boxes as sign-off reports them
(``signoff/core.toml``), from the run named under Performance.

.. list-table::
   :header-rows: 1

   * - Part
     - Instances
     - Area of one (um2)
     - Area in all (um2)
   * - Main DAC half (``cdac``)
     - 2
     - 5,113
     - 10,225
   * - Calibration DAC half (``caldac``)
     - 2
     - 1,829
     - 3,658
   * - Bootstrapped switch (``bootsw``)
     - 2
     - 1,908
     - 3,816
   * - Comp1
     - 1
     - 276
     - 276
   * - Comp2
     - 1
     - 6,482
     - 6,482
   * - S1 and S2 (``vcm_switch``)
     - 1
     - 56
     - 56
   * - Analog blocks
     -
     -
     - 24,513
   * - Controller
     - 1
     - 21,732 of cells
     - the flow, at 48 % utilisation

There is no top-level layout, so the sum leaves out the wiring between the blocks and the space that a
floorplan adds. The layouts are shown below.

.. image:: cdac_layout.png
   :alt: Layout of one main DAC half

.. image:: caldac_layout.png
   :alt: Layout of one calibration DAC half

.. image:: bootsw_layout.png
   :alt: Layout of the bootstrapped switch

.. image:: comp2_layout.png
   :alt: Layout of Comp2

.. image:: comp1_layout.png
   :alt: Layout of Comp1

.. image:: vcm_switch_layout.png
   :alt: Layout of S1 and S2

Open items
----------

Two budgets of the plan are missed after recorded attempts, and both are listed in ``signoff/pending``.

- The bootstrapped switch puts up to 106 mV more than VDD across a device for a few ns at the edges of
  ``trk`` (1.546 V at tt, 1.506 V at slow, 1.635 V at fast, extracted). The levels stay below the 1.8 V rating
  of the kit's devices.
- Node X of the main DAC carries 15.0 fF of extracted capacitance besides its MIM units, against the plan's
  5 fF. The weight of the LSB group against capacitor 4, which that budget protects, stays within 0.031 LSB
  at every corner.

The stretch row of the code error at 1.3 V is missed with every block extracted (1.59 LSB at slow against
1.5 LSB). At slow and 1.3 V, S1 and S2 do not bring the top plates back to Vcm within the four tracking
cycles after a large input step. Calibration itself still converges there.

The controller's power from its own switching, recalibration on request, standby and lower sample rates
are not built yet.
