Design failures
===============

Each note gives what failed, its cause and the fix that the design now carries. Notes are grouped by block
and kept in the order they were met. The figures in them come from the block runs made while each block was
designed (schematic, at the corner named or at tt), and from the first whole-converter runs; CI does not
repeat those runs.

Comp1
-----

- The first StrongARM integrated in about 0.3 ns, so its noise was far too high. About 45 fF of MIM was
  added on each integrating node and the tail was made weaker.
- A standard-threshold cross-coupled PMOS pair tripped so late that the integrating nodes reached the tail
  voltage and lost their differential signal. The pair is now ``pfet_01v8_lvt`` at L = 0.5 um.
- A standard-threshold tail varied its current about five times from slow to fast, which put the noise at
  fast above its target. An lvt tail (0.42/0.35) spreads less.
- In ``.noise`` the conducting reset devices add their own noise. Reset devices of L = 1 um keep gm times
  Ron near 3, with the integrating nodes near 0.2 V at the operating point.
- The estimated wire loads pushed the decision time past its targets (5.17 ns at tt, 10.33 ns at slow).
  The integration MIMs were shrunk from 4.5 um to 4.2 um.
- The SR output latch settled halfway at the operating point and needed gmin stepping. The benches now
  start every latch with ``.ic``.
- At slow the first decision of a frame, which follows a reset of seven cycles, remembered the previous
  frame's last decision: a scratch bench found its trip point at -0.75 mV after a 0 and +0.75 mV after a 1,
  against under 0.3 mV for decisions in a burst. In ``dc`` at slow this swapped the codes of the inputs at
  +/-0.5 LSB (511 and 512) and gave 1.0 LSB of code error with the stress set. The NOR output latch loaded
  latchp and latchn by its stored state. Each regeneration node now drives one minimum inverter, and a
  NAND latch holds the decision. The trip point of the first decision then moved by under 0.3 mV with the
  previous decision, and the decision time at slow fell from 9.53 ns to 9.19 ns on the schematic.

Comp2
-----

- A NAND output latch loaded the two latch nodes unequally, by its stored state, which gave -0.62 mV of
  systematic offset. The NMOS that the latch nodes drive now sit next to vss.
- Resetting the latch inputs to vdd pumped them above vdd through forward-biased junctions, and sigma was
  0.98 mV. They now reset to a near-threshold level from a diode.
- The remaining sigma at fast (0.25 mV) came from the second preamplifier: latch kickback reaches its
  outputs through the storage capacitors, and channel-length modulation turns it into a differential
  error. The second pair is now L = 1 um.
- With ``en`` low the block drew 50 nA at fast through ``pfet_01v8`` at L = 0.15 um. Every PMOS that is off
  while disabled is now L = 0.35 um.
- The input capacitance was 20 fF while disabled, because the pair sat on the floating rail. The pair
  bodies are now on vdd.
- Started from enable at slow, the ``nfet_01v8`` storage switches could barely pass the 0.7 V latch level
  because of body effect, so the storage never settled and offsets reached 3.7 mV. The first bench had
  started from a settled state and hid this. The level diode, the switches and the latch inputs are now
  low-threshold devices (level near 0.6 V), and the bench runs the whole sequence from the disabled state.
- A 0.2 ns time step made each offset sample take 20 s. A 2 ns step gives the same trip points and 9 to
  13 s a run.
- Without ``quit`` at the end of ``.control``, ngspice in batch mode ran the analysis a second time and the
  ``.meas`` lines failed on that pass. Every comparator deck now ends with ``quit``.

Comp1 layout
------------

- Magic exits 0 after a Tcl error in the script and keeps the old GDS, so make and signoff judged the
  previous layout. The script now deletes its GDS before drawing.
- The first side lanes were 0.5 um from the MIM bottom plates, closer than capm.2b_a and capm.11 allow, and
  a via2 under a capacitor broke capm.8. The lanes and the via stack were moved clear of the plates.
- The first clean layout decided +1 mV and -1 mV 0.42 ns apart at slow. The inp bus coupled 0.04 fF more to
  xp than inn did to xn, the ckr lane ran beside outn only, and the tail strip shielded latchp only. The
  input buses got vdd shields, the clock lanes were mirrored with clk between the outputs, and a second
  strip was added, which left 0.12 ns.
- With the latch buffers, the first NAND NMOS gate contacts came too close to the vss ring's tap, and two
  wires narrower than their pads left notches. The NMOS row and the ring were moved down and the wires
  were drawn at pad height.
- The first metal2 strap from latchp to its buffer ran beside the buffer's own output column, 0.30 fF that
  the buffer's gain multiplies. It was moved inside the drains, which left 0.26 fF.

Comp2 layout
------------

- Via edges rounded to the 5 nm grid one at a time left some via1 areas at 0.255 um, which Magic wrote
  without a cut. DRC stayed clean and LVS found three open resistor ends. Every via and wire is now
  centred on the grid before its edges are computed.
- With ``topc 0`` or ``botc 0`` the device generator recentres its cell, so placing devices by their
  bounding box moved the diffusion by 0.155 um or 0.18 um. Devices are placed by their origin with the
  known shift corrected, and the gate pad offset is taken per device type.
- After tracks moved, enb shorted to vdd through a via on a source strip, and the level diode's gate was
  left open. Both tracks were moved or extended.
- The first layout gave a mean offset of -0.50 mV at fast and a 3 sigma bound of -1.44 mV, so
  ``comp2_offset`` missed. ckd ran beside qn for 17 um (1.69 fF against 0.67 fF to qp). ckd now runs
  between qp and qn with a symmetric extent, and the mean is +0.04 mV.
- The offset sigma at fast tripled (0.34 mV against 0.11 mV). Tail fingers of 3.5 um changed the mirror
  ratio to the 2 um diode and lifted d1 from 0.67 V to 0.77 V, and narrow input fingers added spread. The
  tails are now drawn with fingers of 7 um or more and each pair instance as one finger.

S1 and S2 layout
----------------

- Dummies that shared the drain diffusion of S1 and S2 (drain and source on a top plate, gate on vss) were
  kept by LVS, which found six devices against four. Each dummy now has its own diffusion with every
  terminal on vss.
- The first DRC found the buffer NMOS 0.27 um from the PMOS generator's n-well (0.34 um needed) and a poly
  contact 0.18 um from the ring's tap (0.235 um needed). Both rows were moved apart.
- Extraction gave 41 aF from the gate line to top_n against 33 aF to top_p, because the gate's metal2
  jogged under S2. The buffer was moved so that the gate runs straight up the axis of the row, which gives
  33 aF to each.
- A metal2 run of holdb put 7.3 aF on top_p only, 0.02 LSB of differential error. It is now metal1, with
  2.4 aF, and the ``vcm_switch`` row reads 0.006 to 0.008 LSB.

Bootstrapped switch
-------------------

- The switch did not start: a standard PMOS kick to the bottom plate stalls at its threshold of about 1 V,
  so ``vg`` never rose. The kick and pass devices are lvt PMOS, with the kick's body on its gate node.
- With the kick-gate pull-up driven by ``trk`` and the discharge cascode gated by it, ``vg`` never
  discharged. The pull-up is gated by ``vg`` and the cascode by vdd.
- At slow a weak kick (L = 1 um) lost to the hold pull-up and left Ron at 57 kOhm. The kick is 0.84/0.35 and
  the pull-up 0.42/1.
- A weak ``vg`` discharge let the pass device's leakage lift ``vg`` to about 0.3 V in hold, which gave
  1.8 uA of off-leakage at fast. The stronger discharge was restored.
- The first bench left the top plates floating and the bottom plates dragged them below ground. The bench
  now holds them with the real ``vcm_switch``.
- On the stress bench over whole frames, the discharge cascode saw 1.75 to 1.79 V from drain to source
  when ``trk`` fell, because ``xdis_n`` pulled ``dis`` down faster than ``vg`` and the boost capacitor
  could discharge. The cascode is now an lvt device ten times as strong as ``xdis_n`` (1.51 V at slow).
- The pull-up of ``gp`` saw 1.62 to 1.72 V at the start of tracking, because the bottom plate floats until
  ``xin_n`` conducts and ``gp`` followed it below ground. Its source and body are now on ``top``.
- A slower fall of ``trkb`` (``xinv_n`` and ``xdis_n`` at L = 0.5 um and 1 um) lowered the stress at slow but
  pushed ``dis`` to 1.72 V at fast. It was reverted. The three recorded attempts left 49 to 144 mV, 63 to
  117 mV and 61 to 109 mV over VDD on the schematic, and the extracted switch was 93 to 112 mV over VDD
  for up to 4 ns at the edges of ``trk``.
- The worst pair of the extracted switch was the kick's drain to gate, 1.608 V at tt. When ``trk`` fell,
  ``trkb`` reached vdd within 0.3 ns while ``gp`` still floated near ground and was coupled 0.1 V below it by
  the falling ``vg``. A MOS capacitor of 4/1.25 um on ``trkb`` slows both of its edges, which also halves
  the inverter's own overshoot above vdd when ``trk`` rises. This left 43, 64 and 31 mV over VDD on the
  schematic at tt, slow and fast, with ``vg`` pushed 15 to 25 mV below ground when the bottom plates move.
- A discharge switch of 1.26 um in place of 0.42 um holds ``vg`` closer to ground, but the cascode above it,
  now only three times as strong, saw 1.50 V from drain to source at slow when ``trk`` fell with 1 V at the
  input (101 mV over). The cascode is three 4 um lvt devices in parallel, ten times the switch again.
- With both changes the schematic is 15.0, 15.9 and 12.9 mV over VDD at tt, slow and fast, and the extracted
  switch 46.2, 46.6 and 34.5 mV. Ron*C rose from 0.42, 0.69 and 0.30 ns to 0.47, 0.81 and 0.32 ns, because
  the cascode's drain adds to ``vg``, and the off-leakage at fast is unchanged at 12.2 pA. The remaining pairs
  are ``top`` to ``vg`` and vdd to ``dis`` about 1 ns after ``trk`` rises. The kick pulls ``gp`` down before
  the pass device conducts, so ``gp``'s charge lifts the floating bottom plate and ``top`` by 20 to 40 mV and
  its fall couples ``vg`` 25 mV below ground. The row stays listed in ``signoff/pending``.
- Two other changes were tried and dropped. A hold pull-up of L = 0.35 um let the kick lose at slow, and
  Ron*C at slow grew to 2.75 ns. A separate, slow-rising inverter for the kick's gate left that node so
  lightly loaded that the kick coupled it 0.37 V below ground when ``trk`` fell.
- Extracted, the 12 um boost capacitor (about 0.3 pF) left ``vg`` only 0.77 of VDD above a 1 V input at
  slow and 1.3 V, against 0.89 on the first schematic, because the stronger discharge cascodes, the array
  switches and the wiring put about 90 fF on ``vg`` and ``top``. The model bench's tracking lag at 1 V
  input rose from 1.7 ns to 6.6 ns. The capacitor is 20 um now (0.90 of VDD extracted, 1.71 ns at 1.3 V and 1.32 ns at
  1.4 V). The higher boost takes the discharge cascode's drain to source 106 mV over VDD at slow, where it
  was 47 mV.
- The model bench's tracking deck held for only 40 ns after power-up before it tracked, which does not
  charge the 20 um boost capacitor at slow and 1.3 V, and the lag at 0 V came out negative. It now holds
  for 400 ns, as the converter holds for more than 1 us between conversions.
- The first layout broke the minimum metal1 area at the generator's unused gate pads, and metal3 tracks came
  within 1.34 um of the boost capacitor's capm. The pads were grown and the capacitor moved away, so only
  the ``bot`` track reaches it.

Main DAC layout
---------------

- Node X carried 16.7 fF of extracted capacitance besides its MIM units, against the plan's 5 fF, and 12.4 fF
  of it was to vss. Magic gives the capm no parasitic of its own but sees the bottom plate's metal3 under it,
  so a metal4 line on X costs 0.075 fF/um over open substrate and about 0.1 fF/um in a row gap, and as much
  over a plate as beside one. The three bridge units also put their metal3 plates on X, about 0.5 fF each to
  the substrate. With the bridge turned, the contact pads and the reset come to 4.2 fF, the spines to
  8.3 fF, the stubs to 2.8 fF and the join and the exit to the reset to 1.2 fF.
- Turning the bridge so that its capm is on X and its metal3 plate on the top plate, with a via3 from a tab to
  the riser beside it, took X to 15.2 fF. Drawing every line of X at 0.3 um, the kit's narrowest metal4, took
  it to 15.0 fF, and the trim is refitted to 1.25 um. The row stays in ``signoff/pending``, because the
  48 units with their capm on X, at a 3.5 um pitch, need about 80 um of metal4 between them at the least,
  which puts the floor near 10 fF in Magic's extraction.
- Joining the two spines through the capm of two units, with a short strap across one row gap in place of
  the join line, gave 14.8 fF. The LEF check then failed, because Magic writes the pin of X over both spines
  while the check sees them on separate pieces of metal4. The join line was kept.
- Running the spines on metal5 gave 22.8 fF. The 1.6 um wide line and its via4 pads add far more than the
  lower coupling of metal5 saves.
- An inner dummy had no via from its top plate to its own plate, and LVS reported an extra MIM. A via3 on
  its tab ties it.
- The dummy frame was left on its own net. LVS passed, because it drops shorted dummies, but the extraction
  put 1 fF from it to X. A via stack now takes it to vss.
- The kit's KLayout deck refuses metal1 or metal2 edges under a MIM, so every wire keeps out of the unit
  footprints: metal2 jogs in the row gaps, metal1 in the column gaps.
- With 16.7 fF on X the balance point of the trim was about 0.975 um, below the kit's smallest MIM of 1 um.
  The lighter node X moved it to 1.25 um, where slow and fast are within 0.002 LSB of each other.
- ``signoff sim signoff/heacal.toml dc --corner slow --at vdd=1.3`` read 1.588 LSB for
  ``cal_low_supply`` (fine error +1.29 LSB at -0.94 V, model 0.00 LSB), and 0.476 LSB with the main DAC
  on its schematic. The top plates do not return to vcm while tracking. After +0.94 V the plates' move to
  -0.94 V lifts ``top_n`` to 1.18 V, S1 and S2 (gates 0.8 V above vcm) pull it down at about 1.8 mV/ns,
  and it is still 3.6 mV high when they open. The drawn risers add 6.5 fF from the bottom plates onto the
  top plate, whose charge S1 and S2 must also remove. A deck on the cell alone at slow and 1.3 V (extracted
  ``bootsw`` and ``vcm_switch``, one half stepped from 0.03 V to 0.97 V) leaves the top plate 8.8 mV high,
  against 5.4 mV on the schematic, 6.6 mV without those couplings and 0.01 mV with a second
  ``vcm_switch`` in parallel.
- The conversion itself settles to 0.001 LSB in both netlists, and a wider X reset changes nothing,
  because X and the top plate are released together. Widening the five riser gaps by 1 um cut the coupling
  to 5.4 fF but left the row at 1.588 LSB, so it was dropped. The repair lies in S1 and S2 or in the
  tracking time.

Calibration DAC layout
----------------------

- The kit's generator centres a transistor on its bounding box, not its diffusion, when the gate contact
  is on one side only. The poly links missed the moved gates, and LVS reported the ``xrst`` and code inputs
  short of a PMOS gate. The script moves those devices by the 0.155 um offset.
- In the step bench, ``linearize`` opened a new plot, so the unit capacitance and the reference read before
  it were out of scope and ngspice stopped with 'RHS invalid'. The bench now linearizes first.
- The first refit of the series capacitor kept the schematic's 2.067 um, which gave steps 3.3 % to 4.0 %
  large on the extraction, because node a carries 10 fF to vss and 35 fF to its own bit plates. It is
  1.985 um now (within 0.2 % at every corner).

Main and calibration DACs
-------------------------

- A standard NMOS from vcm is near threshold at slow (time constant about 28 ns, 21 mV short of Vcm 75 ns
  after sampling). The Vcm path and its join device are low-threshold NMOS.
- The 11-transistor driver that the plan suggested shot 15 to 19 uA from vcm to vss, and after retuning
  37 to 50 uA from vref to vss on swaps, because the Vcm gate opened before the ground gate fell. A third
  inverter on the ``dn`` side now gates the Vcm path, with skewed inverters (13 transistors a capacitor).
- Integrating the calibration DAC's current spikes under-read bit 6 by 0.64 %, which looked like a DNL of
  0.27 step. The step is now measured as the change of node A times the series capacitor.

Controller
----------

- ngspice's Icarus interface keeps each port in one 32-bit word, so one 85-bit output vector hung the
  whole-converter run at its first time point (26 CPU minutes for 7.2 us without progress). The
  co-simulation wrapper now splits the outputs into three vectors of at most 32 bits, in the same order.
- The input bridges had an undefined band between 0.3 and 0.7 of vdd. A clock edge inside it reached Icarus
  as 0 to X and X to 1, two rising edges, so the controller stepped twice. Both thresholds are now vdd/2.
- Yosys with ``read_slang`` turns an incomplete ``always_comb`` into a multiplexer that feeds itself rather
  than a latch cell. The synthesis test also requires no problem from ``check``.
- The first error-term deviation sets gave a calibrated DNL of 0.25 to 0.38 LSB. The error terms are taken
  against each capacitor's share of the whole array, so when capacitors 8 to 5 change the total, the lower
  32 units carry a gain error that calibration does not remove. The testbench sets now sum to zero in each
  half; the planted MSB residual of ``dc`` does not, and its effect (about 0.25 LSB) stays in that bench.

- With the comparator clocks behind the latch-based clock gate, a reset asserted while clk is high left
  ``comp1_clk`` or ``comp2_clk`` high until clk fell, and the testbench, which expected them low at once,
  counted two failures. The kit's ``dlclkp`` cell behaves the same, and the comparator only holds its
  decision for that half cycle, so the testbench now expects the gated clocks to stay high until clk falls.

Benches
-------

- With a 0.5 ns print step, ngspice's largest internal step was also 0.5 ns, which made 2,100 time points
  a microsecond for the whole converter. The whole-converter benches use a 5 ns step with a 20 ns largest
  step and ``xtrtol=7``, which keeps XSPICE from lowering ``trtol`` to 1.
- ``show c`` cuts device names to 21 characters, so the capacitors of the two halves could not be told
  apart. The benches print each MIM's capacitance by name in a ``foreach`` loop.
- ``meas ... min`` and ``max`` print ``at=`` after the value, which the first reader refused. The reader
  accepts it.
- Folding each DAC capacitor's switch and driver into ``cdac_bit`` renamed its devices, and the block
  bench ``benches/blocks/cdac.sp`` still probed the old names, so its first crossing runs ended with
  'no such device'. The bench now probes ``xbit8`` and ``xbit0``.
- The first range of node X in ``dc`` began at time zero, before the controller had reset X, and read
  28 mV. The range now covers only the conversions inside full scale.
- Comp2's DC operating point, schematic and extracted, needed gmin stepping at tt and slow in the model's
  ``.noise`` deck. The deck now powers Comp2 up from zero in a transient and passes every labelled node to
  ``.noise`` as a nodeset, and the operating point converges directly.
- The model's tracking deck needed gmin stepping at fast and 1.5 V, which failed the first ``make supply``
  run. The tracking and array decks now power up from zero with ``uic``.
- With zero comparator offsets, the model's residual codes always rounded to odd numbers, which moved the
  mid-scale comparison of ``dc`` by about 0.1 LSB. The model part of ``dc`` uses the comparator offsets of
  the typical corner.
- A ``meas`` inside ``.control`` does not accept ``v(a,b)``. The model's decks take the difference into a
  ``let`` vector first.
- cocotb 2.1 refuses a write in its read-only phase, and the event of the last result fires there, so the
  first read-back of the logic bench crashed. The bench waits 1 ns before it sets ``cal_sel`` and reads
  ``cal_word`` after a timer.
- Reset points with ``cal_en`` low could fall inside the window that the reset test checks, and the log then
  gave wrong assertion times. Those points now lie after the window, and the log gives times from release.
- Comp1 without its integration MIMs, the first candidate for the circuit fault of the model, raised Comp1's
  noise at fast from 0.325 mV to 0.50 mV, and the model's SNDR stayed at 57.42 dB, above the limit. The
  planted fault is a bridge of two units instead of three, which drops the SNDR to about 42 dB.
- The ``comp1_delay`` deck gave no decision time for one sign of a 0.05 mV input at every corner
  (``make decision``), because Comp1's systematic trip point lies 0.05 mV to 0.09 mV from zero (the model
  bench's ``comp1_offset`` deck). From 0.1 mV up both signs decide, in at most 14.6 ns at slow. The offset
  shows only as converter offset.
- ngspice's ``show c : capacitance`` cuts device names at 21 characters, so it cannot list the
  extracted arrays' MIM units for the residual measurement. The ``residual`` bench now writes its deck and
  prints each capacitor by name, from the netlist that signoff simulates.
- The model bench kept its capacitor file in a variable named ``capacitors``, which hid the module of that
  name, and it stopped with an AttributeError. The file is ``capacitor_file``.

Flow
----

- Slang stopped with 'expected a declaration name' at the clock-gate instance named ``cell``, which is a
  SystemVerilog keyword. The instance is ``latch_gate``.
- In the flow's timing script, ``"gate_{$name}_slack"`` printed the name literally, because braces inside a
  quoted Tcl string do not delimit a variable. It is ``${name}``.
- The first area pattern looked for ``u^2``, but this version of the flow prints ``um^2``. The script failed
  as it must when a figure can't be read, and the pattern now takes both.
