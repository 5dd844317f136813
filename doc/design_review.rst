Design review
=============

The plan was reviewed before any design work by reviewers who had no part in it and who were given only
the requirements and the plan. They worked concrete cases through it by hand and reported the faults they
could show. The table keeps each fault with the fix that the design carries and the test or run that covers
it. Where the covering part is not built yet, the table names it; such parts are listed in
``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-1
     - Reverse MSB measurement. Node X is reset while the LSB sub-array sits on Vref, so the swap takes X
       about 0.43 V below ground. The X reset switch then conducts during the r- search only, which the
       half-difference does not cancel (1 to 2.6 LSB).
     - serious
     - ``xrst`` is its own control and opens first, with every capacitor at Vcm. The starting rails are set
       while S1 and S2 still hold the top plates. With the 3 Cu bridge and 45 Cu at X, the swap moves X by
       about 0.17 V either side of Vcm.
     - ``residual`` row, and the lowest and highest v(X) that the ``residual`` bench prints
   * - DR-2
     - At slow, 1.4 V and 0 C a standard PMOS has a threshold near -1.06 V, so PMOS inputs at 0.5 V cannot
       work, and minimum-length Vcm switches barely conduct.
     - serious
     - Every PMOS whose gate sits near 0.5 V is ``pfet_01v8_lvt``. S1 and S2 have L = 0.5 um. The Vcm
       path of the DAC drivers uses low-threshold NMOS.
     - ``comp1_delay`` and ``comp2_offset`` at slow, ``cal_low_supply`` (``dc`` at 1.3 V)
   * - DR-3
     - ``.noise`` on a clocked StrongARM lands on a metastable or latched operating point, so the figure
       is arbitrary.
     - serious
     - The noise bench forces Comp1's separate tail and reset clock nets so that the tail conducts while
       the reset devices still hold the integrating nodes, and integrates up to 1/(2 t_int). The run fails
       when its log shows gmin or source stepping or a transient operating point.
     - ``comp1_noise``, and ``tests/test_noise.py`` with stepped, failed and garbled logs
   * - DR-4
     - At the kit's matching the uncalibrated MSB error is small, so an inert or sign-flipped calibration
       still passes ``dc_error`` and ``sndr``, and a saturated search is stored silently.
     - serious
     - ``cal_sat`` status bit. Deviation sets scaled to large residuals and one beyond range exercise the
       correction. The model prints SNDR with and without calibration.
     - Controller testbench (``tests/rtl``) with 2, -6 and 7.25 LSB MSB residuals and one beyond range;
       ``dc`` with a planted 3 LSB MSB residual and the rows ``dc_cal_saturated`` and ``dc_residual_error``.
       The cocotb bench around the model and the model's SNDR pair are not built yet.
   * - DR-5
     - A trip-point search with ``alterparam`` needs ``reset``, which reloads the kit for every step, so
       ``comp2_offset`` alone would cost 95 to 340 core-minutes.
     - serious
     - The search ``alter``\ s the input source and reruns ``tran`` with no ``reset``. Each bench has a CPU
       budget.
     - ``comp2_offset`` and the CPU times that each closing note reports
   * - DR-6
     - Comp2's offset target equalled its limit, so a design on target fails about half the seeds.
     - serious
     - Design target of 0.75 mV for \|mean\| + 3 sigma.
     - ``comp2_offset``
   * - DR-7
     - Inputs at code centres drift with the converter's offset, and one input a code away gives about
       1 LSB of disagreement between model and transistors.
     - serious
     - ``dc`` reads the top-plate residue before the last decision, which gives each code error to a
       fraction of an LSB. Unmodelled effects are budgeted at 0.25 LSB.
     - ``dc`` prints the fine code errors; ``agreement_lsb`` comes with the model, not built yet
   * - DR-8
     - The calibration DAC needs an attenuation node, and that node had no reset.
     - minor
     - ``xrst`` and ``vcm`` ports on ``caldac``.
     - ``residual``
   * - DR-9
     - The noise budget was referred to the comparator input instead of the converter input, which hid
       about 1 dB of SNDR.
     - minor
     - Budget restated input-referred at fast, Comp1's target lowered to 0.35 mV at its inputs.
     - ``comp1_noise``; ``sndr`` with the model, not built yet
   * - DR-10
     - At cycle 4, S1 and S2 opening, ``vg`` falling and the Vcm drivers closing shared one edge, so the
       input switches saw 2.1 V from gate to drain at fast and the pin was shorted to Vcm.
     - minor
     - ``trk`` falls on the falling edge of cycle 4. A second control, ``trk_drv``, keeps every bottom-plate
       driver off until the rising edge of cycle 5.
     - Controller testbench (every edge of the frame); ``dc`` prints the largest gate-to-channel voltage of
       the input switches at each corner
   * - DR-11
     - Rounding each half's correction to a quarter LSB added as much error as calibration removes, and the
       measurement's own kT/C was not budgeted.
     - minor
     - 1/8 LSB step with a +/-8 LSB range, still 7 bits.
     - Controller testbench (corrected DNL below 0.25 LSB); ``model``, not built yet
   * - DR-12
     - S1 and S2 see opposite voltages during conversion, so their leakage is differential, and
       ``vcm_switch`` had no leakage figure.
     - minor
     - Off-leakage at most 10 pA each at fast with 0.45 V across, L = 0.5 um.
     - ``benches/blocks/vcm_switch.sp`` prints the leakage at each corner, a block run outside CI

A second review of the plan, also by reading and hand calculation, found two more cases. Both held for the
plan.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - SR-1
     - Fast, 70 C, 0.94 V differential input. With the 16/15 Cu bridge, node X ends a conversion near
       -0.36 V, so the X reset NMOS conducts with its gate at 0 V. The charge it passes is signal-dependent
       and differs between the halves. A scratch run confirmed it: the converter at fast with that bridge
       and no X-to-ground MIM, converting vinp = 0.97 V and vinn = 0.03 V with calibration skipped, took X
       of the P half to -0.35 V and X of the N half to 1.35 V. The same run with the fixed DAC gave 0.18 V
       and 0.81 V.
     - serious
     - Bridge of 3 Cu and 28 Cu plus a trim from X to ground, so that X carries 45 Cu in all. X then
       stays between about 0.19 V and 0.81 V by hand calculation. ``dc`` converts +/-0.94 V among its
       eight inputs.
     - Rows ``x_low`` and ``x_high`` on ``dc`` at every corner
   * - SR-2
     - At the kit's matching the MSB residual is only about 0.2 LSB, so a calibration that does nothing
       (Comp2 stuck, every residual zero) still passes ``dc_error`` and ``residual``. An early integration
       run showed it: with a stand-in Comp2 whose output never rose, ``dc`` at tt gave ``error_lsb`` of
       1.08 LSB, inside the 1.5 LSB limit, although every search had saturated and no correction was
       applied. The same run gave ``cal_sat`` = 1 and ``residual_error_lsb`` = 4.1 LSB.
     - serious
     - Every ``dc`` run adds the same MSB residual to both halves (3 LSB since RL-1, 4 LSB before), for the
       transistors and the model alike, and fails on ``cal_sat`` or on a read-back residual more than 0.5 LSB from its
       capacitors' value.
     - Rows ``dc_cal_saturated``, ``dc_residual_error`` and ``dc_calibrated``

The first landing (the whole converter on schematics) was reviewed by reading its cells, benches,
measurement code and controller, and by rerunning its benches. The findings and what the design now does
about each are below.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - RL-1
     - The kit states MIM matching twice, 0.47 %·um in the combined models that the sign-off simulates and
       2.8 %·um in the older per-device model file. At the second, a rerun of ``dc`` gave 0.87 to 1.12 LSB
       of code error at slow, and a planted 4 LSB residual brought one seed's MSB residual near the end of
       the calibration range.
     - moderate
     - The committed set stays at the simulated models' statement, and ``heacal/deviations.py`` and the
       README say why. The planted residual is 3 LSB, so each half stays inside +/-7 LSB with three sigma
       of MSB residual at 2.8 %·um. The loss at slow was traced to Comp1: its first decision of a frame
       remembered the previous frame's last decision, through the load of the output latch on the
       regeneration nodes. Comp1 now buffers those nodes.
     - ``make stress`` (``dc`` at slow with a seed-1 set at 2.8 %·um), recorded in ``doc/crossings.rst``;
       the model's yield at both statements comes with the model, not built yet
   * - RL-2
     - ``current`` ran with calibration skipped, so the calibration DAC never switched.
     - minor
     - ``current`` calibrates and averages two whole conversions after ``cal_done``.
     - ``supply_current``
   * - RL-3
     - Node X during calibration, the input switches' gate stress and Comp1's kickback were printed but
       judged by no row.
     - minor
     - Project rows ``x_cal_low`` and ``x_cal_high`` (``residual``, 0.06 V to 0.94 V),
       ``input_switch_stress`` (``dc``, at most the devices' 1.8 V rating) and ``comp1_kickback``
       (``comp1_delay`` at fast, at most 0.16 mV at the top plates, 0.1 LSB input-referred).
     - The rows themselves; ``bootsw_gate_stress`` stays in ``signoff/pending`` against the VDD budget
   * - RL-4
     - Reset set ``trk_keep`` high and ``trk_drv`` low, so ``trk`` could pulse when reset was asserted in
       the second half of cycle 4.
     - minor
     - Both registers clear on reset.
     - Controller testbench: reset in the second half of cycle 4, and ``trk`` must never rise while
       ``rst_n`` is low
   * - RL-5
     - ``cal_en`` entered the state register unsynchronised, so a late edge could split the mode.
     - minor
     - Two-flop synchroniser on ``cal_en``, cleared by ``rst_n``.
     - Controller testbench: ``cal_en`` falling between the first and third edges after release
   * - RL-6
     - ``comp1_clk`` and ``comp2_clk`` are the clock ANDed with a falling-edge enable, glitch-free only
       while the skew at the gate is below the enable flop's clock-to-output delay.
     - minor
     - ``heacal_clock_gate``, a latch-based gate that the flow replaces by the kit's
       ``sky130_fd_sc_hd__dlclkp_1``, so the enable's setup and hold against clk are timed.
     - The ``flow`` bench: the gates' enable paths are among its setup and hold checks (rows ``flow_setup_*``
       and ``flow_hold_*``), and the controller testbench checks the gated clocks over reset

The specification as built was reviewed by reading the cells, the extracted core, a ``dc`` frame's
waveforms, the model's spectrum code and the controller, by rerunning ``dc`` with other seeds and codes, and
by measuring the controller's power from its own switching.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - RV-1
     - The controller draws far more than the converter: 135 uW with ss_n40C_1v40 and 225 uW with
       ff_n40C_1v65 from a gate-level simulation of the routed netlist, against 2.5 uW for the analog
       blocks. Every flip-flop is clocked on every cycle.
     - serious
     - Power from the switching of a gate-level simulation, a budget for the controller, and clock gating by
       register group.
     - Not built yet. It is the next piece of work, listed in ``signoff/pending``.
   * - RV-2
     - 18 of the converter's rows were met on the schematic, because ``bootsw``, ``cdac`` and ``caldac`` were
       schematics with estimated wire loads, and the split array's weight rested on an estimate of node
       X's parasitic.
     - moderate
     - The three blocks are drawn, the deviations sit in generated group capacitors outside the cells,
       and the trim is refitted from the extracted node X.
     - Every row of ``signoff/heacal.toml`` from layout; rows ``cdac_weight_error`` and
       ``cdac_x_parasitic`` on the extracted ``cdac`` alone
   * - RV-3
     - The project kept no test inputs in ``tests/cases``: the benches held them as constants.
     - minor
     - ``dc``'s inputs, the model's sine, the controller bench's deviation sets and carry inputs, and the
       reset points are plain files in ``tests/cases`` that the benches read.
     - ``tests/test_cases.py``: each file reads, and a missing or garbled one fails with its name
   * - RV-4
     - Edges put up to 74 mV more than VDD across a ``bootsw`` device.
     - minor
     - The discharge cascode is stronger, the ``gp`` pull-up sits on ``top`` and ``trkb`` carries a MOS
       capacitor that slows its edges. Six recorded attempts brought the extracted switch from 93 to 112 mV
       over VDD down to 35 to 47 mV, and the 20 um boost capacitor that tracking at 1.3 V needs raised the
       slow figure to 106 mV, so the budget is not met.
     - Row ``bootsw_stress`` on the extracted ``bootsw`` alone, listed in ``signoff/pending``
   * - RV-5
     - ``dc`` and ``model`` each carried an ngspice runner and ``environment()``, and the three core
       layout scripts each carried the same drawing primitives.
     - minor
     - ``heacal/runner.py`` serves ``dc``, ``residual`` and ``model``. ``layout/primitives.tcl`` holds the
       boxes, wires, vias, labels, ports and device placement that every cell's script sources. The core's
       extracted netlists were unchanged by the move.
     - Read at the next review
   * - RV-6
     - The plan named a 15 LSB MSB residual as in range, beyond the +/-8 LSB range.
     - minor
     - The controller bench's sets span -6 to +6.5 LSB in range and +/-12 LSB beyond it.
     - ``logic`` (``tests/cases/controller_sets.csv``)

The plan beyond the specification was reviewed in the same way before the blocks were drawn.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - BR-1
     - Once ``cdac`` is drawn, benches that take node X from the schematic's wire load would miss its
       extracted wiring, the top-to-X coupling and the bottom-plate couplings (5 fF unseen is about 0.35 LSB
       of model agreement).
     - serious
     - Each half's capacitance matrix is built from the MIM units read from the simulator, every other
       capacitor of the simulated netlist, found by its terminals, and the deviation capacitors
       (``heacal/capacitors.py``).
     - ``model_agreement`` and ``dc_residual_error`` at every corner with every block extracted
   * - BR-2
     - Node X's non-MIM capacitance does not follow the MIM corner, so a trim fitted at tt leaves a weight
       error at slow and fast.
     - serious
     - Every capacitor on X sits in one block beside the MSB centroid with the reset, and the trim is fitted
       to balance the corners.
     - Row ``cdac_weight_error`` at every corner; ``cdac_x_parasitic`` prints X's extracted capacitance
   * - BR-3
     - The planted bridge fault patched the schematic only, so with the array drawn it moved nothing.
     - serious
     - The patch leaves out one bridge unit in both the schematic and the layout script.
     - The faults check (``spec:sndr``)
   * - BR-4
     - A recalibration without reset would compute each error term against stale lower terms.
     - serious
     - Belongs to the recalibration mode, not built yet.
     - Not built yet, listed in ``signoff/pending``
   * - BR-5
     - In standby at fast, each minimum-length PMOS that rests off with VDD across it leaks about 10 nA.
     - serious
     - Belongs to the standby mode, not built yet.
     - Not built yet, listed in ``signoff/pending``
