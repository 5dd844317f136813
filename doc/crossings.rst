Crossings and stress runs
=========================

The sign-off corners put slow process with low supply and cold, and fast process with high supply and
hot. These runs check the other crossings that the specification's ranges allow, the kit's pessimistic
MIM matching, and the averaged calibration. None of them runs in CI. Each is a make target, and you can
repeat it with the command given.

Every figure below comes from the runs named in its section, made on 21 December 2026 on the tree of
commit 3470863. The comparator core (Comp1, Comp2 and S1 and S2) is simulated from its extracted layout.
The DACs and the bootstrapped switches are schematics with estimated wire loads. Comp1's noise is an
estimate from ``.noise``.

Crossings
---------

``make crossings`` runs ``signoff run benches/crossings.toml``, which holds the four crossings below, the
shortest bench of each block and ``dc``, with limits from the plan's budgets and the specification's rows.
It prints the rows as it runs and copies the table to ``build/crossings/table.md``. The run ended in
SIGNOFF PASS, and no block stopped working or missed a row.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process
     - Supply
     - Temperature
     - R and C
   * - slow
     - ss
     - 1.4 V
     - 0 C
     - high
   * - fast at low supply
     - ff
     - 1.4 V
     - 70 C
     - low
   * - slow, low R and C
     - ss
     - 1.4 V
     - 0 C
     - low
   * - fast, high R and C
     - ff
     - 1.6 V
     - 70 C
     - high

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - slow
     - fast, 1.4 V
     - slow, low R and C
     - fast, high R and C
   * - Bootstrapped switch Ron times C (ns)
     - at most 2
     - 0.774
     - 0.424
     - 0.616
     - 0.438
   * - Bootstrapped switch off-leakage (pA)
     - at most 20
     - 0.003
     - 12.2
     - 0.003
     - 12.2
   * - Main DAC settling (ns)
     - at most 40
     - 13.6
     - 6.5
     - 10.0
     - 8.4
   * - Calibration DAC DNL (steps)
     - at most 0.5
     - 0.0013
     - 0.0017
     - 0.0022
     - 0.0010
   * - Calibration DAC settling (ns)
     - at most 40
     - 9.0
     - 3.3
     - 5.4
     - 5.4
   * - S1 and S2 off-leakage (pA)
     - at most 10
     - 0.001
     - 0.326
     - 0.001
     - 0.326
   * - Comp1 decision time for 1 mV (ns)
     - at most 15
     - 11.63
     - 4.71
     - 10.08
     - 4.11
   * - Comp1 input noise (mV rms)
     - at most 0.6
     - 0.185
     - 0.323
     - 0.202
     - 0.300
   * - Comp2 offset, nominal (mV)
     - within 1
     - -0.070
     - -0.086
     - -0.086
     - -0.070
   * - ``dc`` code error (LSB)
     - at most 1.5
     - 0.080
     - 0.282
     - 0.080
     - 0.282
   * - ``dc`` fine code error (LSB)
     -
     - 0.180
     - 0.300
     - 0.244
     - 0.160
   * - ``dc`` read-back residual error (LSB)
     - at most 0.5
     - 0.040
     - 0.058
     - 0.066
     - 0.040
   * - Node X during conversion (V)
     - 0.06 to 0.94
     - 0.185 to 0.818
     - 0.184 to 0.820
     - 0.185 to 0.818
     - 0.183 to 0.818

Every ``dc`` run calibrated (``cal_done`` 1) with no saturated search (``cal_sat`` 0). Comp2's offset is
the nominal trip point at each crossing, with no mismatch samples.

Kit's pessimistic MIM matching
------------------------------

``make stress`` writes a seed-1 deviation set at 2.8 %·um (the older per-device model file's statement)
to ``build/stress/deviations.spice`` and runs ``dc`` at slow with it. The same set was also run at tt with
``HEACAL_DEVIATIONS=build/stress/deviations.spice signoff sim signoff/heacal.toml dc --corner tt``.

.. list-table::
   :header-rows: 1

   * - Run
     - Code error (LSB)
     - Fine code error (LSB)
     - Residual error (LSB)
     - MSB residual P and N (LSB)
   * - Stress set at slow, this design
     - 0.282
     - 0.132
     - 0.033
     - 3.63 and 3.61
   * - Stress set at slow, NOR output latch in Comp1 (schematic core)
     - 1.000
     - 0.168
     - 0.062
     - 3.63 and 3.61
   * - Stress set at tt, NOR output latch in Comp1 (schematic core)
     - 0.282
     - 0.088
     - 0.063
     - 3.82 and 3.80

The first runs at slow lost accuracy at mid-scale, not at the carries of capacitor 4. The inputs at
+0.5 LSB and -0.5 LSB gave codes 511 and 512, swapped, because Comp1's first decision of a frame
remembered the previous frame's last decision (see the Comp1 notes in ``doc/failures.rst``). The fine
code error, which reads the residue before the last decision, hid it. With the buffered latch the same
inputs give 512 and 511. With this set the fine error at -0.94 V (code 31) stayed at 0.06 LSB or less in
every run, with 3 LSB or 4 LSB planted, so these runs do not reproduce the 0.7 to 0.8 LSB reported there in
the review of the first landing.

With the planted 3 LSB, each half's MSB residual is 3.6 LSB at the stress figure and 3.0 to 3.3 LSB at the
signed-off figure, inside the +/-7 LSB that the calibration range allows for it.

Averaged calibration
--------------------

``make averaged`` runs ``dc`` at tt with ``cal_avg`` = 2 (4 repeats of each measurement), and calibration
then takes 904 cycles. It gave the same eight codes as the single measurement (code error 0.282 LSB, fine
code error 0.176 LSB against 0.176 LSB). One read-back word differed: D of P6 was -5 half-steps against -4,
for a residual of -4.4 half-steps from the run's capacitors, and the largest residual error was 0.035 LSB
against 0.030 LSB. Devices are silent in a transient, so this run shows that the averaged sequence works
on transistors, not that it lowers noise. The reduction of Comp2's noise is shown by the controller
testbench, which adds fixed-seed noise to its Comp2 model and finds the spread of R falling close to the
square root of the repeats.
