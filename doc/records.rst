Model and its records
=====================

The converter's Python model, ``heacal/model.py``, follows the charge on the three floating nodes of each
half: the top plate, node X behind the bridge, and the calibration DAC's attenuation node. Every unit
capacitor of the main DAC is given by the deviation set that the transistor netlist also reads. S1 and S2
and the node resets store each node's charge when they open, with kT/C of the capacitance that each switch
sees, and the bottom plates then move to vref, ground or vcm as the controller's outputs say. The sampled
input lags the pin by the tracking time constant at that input level. Comp1 and Comp2 decide on the top
plates with their own offset and noise at every decision. ``model.Controller`` runs the calibration and
conversion sequences of ``rtl/heacal_ctrl.sv`` with its integer arithmetic, averaged repeats included, so
the controller's cocotb bench can compare codes exactly.

The ``model`` bench (``benches/model.py``) takes every parameter from block simulations at the corner
that it runs:

.. list-table::
   :header-rows: 1

   * - Deck
     - What it simulates
     - Parameters
   * - ``array``
     - Both DAC halves and calibration DACs with S1 and S2, Comp1 in reset and Comp2 disabled. Node X is
       released, then S1 and S2, then the MSB steps and the P calibration DAC swings from code 64 to 127.
     - Every capacitance of both DACs and the attenuation k, which sets the top-plate parasitic. The
       calibration DAC step is printed from the simulation and from the model as a check.
   * - ``ramp``
     - The bootstrapped switch and one DAC half tracking a ramp through 100 ohm
     - Lag of the MSB bottom plate over 0 V to 1 V, as a time constant
   * - ``comp1_noise``
     - The deck of the ``comp1_noise`` bench
     - Comp1's noise at its inputs, an estimate from ``.noise``
   * - ``comp1_offset``
     - Comp1 on floating 37-unit plates, binary search of its trip point
     - Comp1's systematic offset
   * - ``comp2_bias``, ``comp2_noise``
     - Comp2 powered up from zero, then ``.noise`` with the offset storage open, integrated from 100 kHz
     - Comp2's noise at every decision, the noise stored at the end of offset storage included
   * - ``comp2_offset``
     - The deck of the ``comp2_offset`` bench
     - Comp2's systematic offset after cancellation

The kit's mismatch sampling is off at the corners, so the capacitor mismatch is the deviation set and
both comparator offsets are systematic only. ngspice devices are silent in transient, so every noise
figure of the comparators is an estimate from ``.noise``. The comparator core is simulated from its
extracted layout, and the DACs and the bootstrapped switch from their schematics.

The bench uses the committed deviation set with the same 3 LSB of MSB residual planted in both halves as
``dc``, so that calibration has something to remove. It then calibrates and converts 4096 samples of a
coherent sine of 2007 cycles (245.0 kHz at 500 kS/s) at -0.5 dBFS, with noise on and a fixed seed, and
takes SNDR and SFDR from the FFT without a window. It repeats the record without calibration and with 4
averaged repeats of each measurement, and writes the spectrum of the main record to ``spectrum.csv`` in
its run folder. One corner takes about 40 s of CPU, block simulations included.

You can run it with::

    signoff sim signoff/heacal.toml model --corner tt --at vdd=1.5

Results at the corners
----------------------

These figures come from the runs at the sign-off corners of ``make supply`` (below), on the working tree
after commit f724664, whose model files were then committed in bbd7200. All are from the model with
parameters from the block simulations. The whole run of ``.ci/run`` on commit 4c00935 gave the same SNDR,
SFDR and ``agreement_lsb`` at each corner.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt, 1.5 V
     - slow, 1.4 V
     - fast, 1.6 V
   * - SNDR after calibration (dB)
     - at least 56
     - 59.77
     - 60.32
     - 58.89
   * - SFDR after calibration (dB)
     - at least 72 (stretch)
     - 79.05
     - 80.58
     - 78.56
   * - SNDR without calibration (dB)
     -
     - 47.66
     - 48.00
     - 47.24
   * - SNDR with 4 averaged repeats (dB)
     -
     - 59.93
     - 60.26
     - 59.10
   * - Attenuation k
     -
     - 0.827
     - 0.841
     - 0.810
   * - Top-plate parasitic (fF)
     -
     - 38.3
     - 39.2
     - 37.5
   * - Calibration DAC step, simulated and model (LSB)
     -
     - 0.1232, 0.1237
     - 0.1234, 0.1241
     - 0.1226, 0.1231
   * - Tracking time constant over 0 V to 1 V (ns)
     -
     - 0.59 to 0.81
     - 0.80 to 1.30
     - 0.46 to 0.57
   * - Comp1 noise at its inputs and input-referred (mV rms)
     -
     - 0.236, 0.285
     - 0.185, 0.220
     - 0.325, 0.401
   * - Comp1 offset (mV)
     -
     - -0.052
     - -0.093
     - +0.071
   * - Comp2 noise at its inputs and input-referred (mV rms)
     -
     - 0.094, 0.114
     - 0.095, 0.113
     - 0.112, 0.139
   * - Comp2 offset (mV)
     -
     - -0.055
     - -0.070
     - -0.086

No calibration search ended at code 0 or 127. The 3 LSB planted residual costs about 12 dB without
calibration, which shows that calibration acts.

Agreement with the transistors
------------------------------

``dc`` runs the model on the capacitances that its own transistor run reads, planted residual included,
with noise off and the top-plate parasitic fitted to the attenuation measured in that run. The comparator
offsets are the typical figures of the model bench, typed into ``Parameters.nominal``, because ``dc`` runs
no block simulation. They move the model only through the rounding of its residual searches. Both fine
code errors come from the top-plate residue before the last decision, with offset and gain removed.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt, 1.5 V
     - slow, 1.4 V
     - fast, 1.6 V
   * - Largest fine code error, transistors (LSB)
     -
     - 0.176
     - 0.180
     - 0.301
   * - Largest fine code error, model (LSB)
     -
     - 0.170
     - 0.219
     - 0.201
   * - ``agreement_lsb`` (LSB)
     - at most 0.5
     - 0.028
     - 0.148
     - 0.129

These come from ``signoff sim signoff/heacal.toml dc --corner X`` on the working tree after commit
f724664, one run at each corner's own supply. The model reproduces the leftover of the planted residual
at the major carries. At tt the fine errors at +/-0.5 LSB are -0.126 and +0.128 LSB on transistors and
-0.099 and +0.130 LSB in the model, and every residual code D of the model equals the transistors'.
At slow and 1.3 V, where only the stretch row ``cal_low_supply`` is judged, the transistors lose accuracy
at -0.94 V and the two differ by 0.757 LSB. The model leaves out the top plates' return to vcm while they
track, which S1 and S2 do not finish there after a large step (``doc/failures.rst``, Main DAC layout).

Code error over every code
--------------------------

``make linearity`` runs the model bench at tt and 1.5 V with ``HEACAL_LINEARITY`` set. After calibration
with noise on, it converts a ramp of 1/64 LSB steps with noise off and writes the DNL and INL of every code
to ``build/records/linearity.csv``. The model takes its capacitances and k from the arrays that its block
simulations run, so the record follows the netlist that signoff gives them. It was run on commit ba9beba,
with every block extracted, and on commit 5df2f75, with the DACs and the bootstrapped switches still
schematics with estimated wire loads (model, parameters from the block simulations at tt):

.. list-table::
   :header-rows: 1

   * - Figure
     - Extracted (ba9beba)
     - Schematic (5df2f75)
   * - Largest DNL
     - 0.219 LSB (codes 128, 320, 383, 639)
     - 0.266 LSB (codes 128 and 895)
   * - Largest INL
     - 0.241 LSB (code 451)
     - 0.246 LSB (code 637)
   * - DNL at the carries of capacitor 4 (codes 32k + 16, either side), largest
     - 0.015 LSB
     - 0.015 LSB
   * - DNL at the carries of capacitor 4, mean
     - -0.008 LSB
     - -0.003 LSB

Both ramps were monotonic. The largest DNL lies next to the carries of capacitors 8 and 7, where the
leftover of the planted residual and the rounding of the correction add up. At the carries of capacitor 4,
which calibration does not measure, no code is wider or narrower than one step of the ramp (1/64 LSB) in
either netlist. The extracted array moves the mean there by 0.005 LSB, which is the LSB group's weight
error that ``cdac_weight_error`` bounds on the cell alone.

SNDR over the supply
--------------------

``make supply`` runs the model bench at tt, slow and fast, each at 1.3, 1.4, 1.5 and 1.6 V, two runs at a
time, and writes ``build/records/supply.csv``. On commit 627faaf, with every block extracted, SNDR after
calibration (model, in dB):

.. list-table::
   :header-rows: 1

   * - Supply
     - tt
     - slow
     - fast
   * - 1.3 V
     - 59.65
     - 60.08
     - 58.78
   * - 1.4 V
     - 59.61
     - 60.15
     - 58.80
   * - 1.5 V
     - 59.71
     - 60.25
     - 58.84
   * - 1.6 V
     - 59.71
     - 60.20
     - 58.81

Every point meets the specification's 56 dB, within 0.2 dB of the figures with the DACs and the switch on
their schematics. That run took about 10 minutes on two cores, beside other runs. An earlier form of the
target failed at fast and 1.5 V, because the operating point of the tracking deck needed gmin stepping,
which the bench refuses. The tracking and array decks power up from zero with the transient's initial
conditions. With the 20 um boost capacitor the tracking deck also holds for 400 ns before it tracks, so
that the capacitor is charged at slow and 1.3 V.

Yield
-----

``make yield`` runs the model bench at slow and 1.4 V and at tt and 1.5 V with ``HEACAL_YIELD`` set. With
the block simulations of that corner, it draws seeds 1 to 200 of ``heacal.deviations.generate`` at each of
the kit's two MIM matching statements (no planted residual), puts each set into the deviation capacitors of
the simulated arrays, so that the extracted wiring stays where it is drawn, calibrates each set with noise
on, and converts the sine and the eight inputs of ``dc``. The results are in ``build/records/yield.csv``.
On commit 627faaf with that change to the yield record (model, every block extracted):

.. list-table::
   :header-rows: 1

   * - Corner
     - Matching
     - SNDR at least 56 dB
     - Lowest SNDR
     - Code error at most 1.5 LSB
     - Largest code error
   * - slow, 1.4 V
     - 0.47 %·um
     - 200 of 200
     - 59.99 dB
     - 200 of 200
     - 0.88 LSB
   * - slow, 1.4 V
     - 2.8 %·um
     - 198 of 200
     - 55.90 dB (seeds 153 and 32)
     - 200 of 200
     - 1.17 LSB
   * - tt, 1.5 V
     - 0.47 %·um
     - 200 of 200
     - 59.51 dB
     - 200 of 200
     - 0.88 LSB
   * - tt, 1.5 V
     - 2.8 %·um
     - 197 of 200
     - 55.79 dB (seeds 32, 153, 66)
     - 200 of 200
     - 1.17 LSB

No search saturated in any of the 800 sets. At the kit's older 2.8 %·um statement, the mismatch of
capacitor 4 and of the LSB sub-array, which calibration does not measure, takes the few failing seeds
below 56 dB. In a scratch run of the model with the typical parameters, not kept, seed 32 gave 55.55 dB as
drawn and 59.99 dB with exact units for capacitors 4 to 0 and the termination, with the schematic arrays.
The code error is taken from the output codes, as the specification's row takes it. The fine code error is
also in the file. An earlier form of the record, which rebuilt each half from its units alone, took the
extracted wiring of X as capacitance to ground and gave 195 of 200 at 2.8 %·um at both corners.

Planted fault
-------------

``tests/faults/cdac_bridge_unit.patch`` leaves one of the three bridge units out of ``cells/cdac.spice`` and
out of ``layout/cdac.tcl``, so that LVS still matches and the extracted array carries the short bridge. The
model bench reads every capacitor of its own array simulation, so the model converts with it. On a patched
copy of commit b69ee1b with the layouts rebuilt, ``signoff sim signoff/heacal.toml model --corner
tt,fast,slow`` gave an SNDR of 41.89 dB to 41.98 dB (model), against the specification's 56 dB.
