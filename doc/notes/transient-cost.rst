Where the macro's transient time went
====================================

With the offset trim and the logic in d_cosim the whole signoff run outgrew CI. The ramp bench of commit b84d1c3
took 50 minutes at tt and 47 at ff_hot here (a 256-clock ramp, 27.1 us, with seven other runs on the machine),
and a clean clone elsewhere ran it into its 60-minute time-out at every corner.

Slices
------

The cost was taken apart on 1.2 us of the ramp deck at tt, from power-up, one ngspice run a slice. The time of a
run moved by up to 20% with the load on the machine, so the table gives ngspice's own counts of time points and
Newton iterations beside it. Every row except the first uses the extracted preamplifier with its fingers joined
(below).

.. list-table::
   :header-rows: 1

   * - Slice
     - Time points
     - Iterations
     - Seconds
   * - macro and logic, gear at 1e-4, 0.5 ns, preamplifier finger by finger (2.2 us slice)
     - 12254
     - 42205
     - 227
   * - macro and logic, gear at 1e-4, 0.5 ns
     - 6700
     - 23072
     - 90 to 110
   * - analog macro alone, trims tied at their reset value
     - 4402
     - 15256
     - 54 to 75
   * - macro, logic without its output bridges
     - 6684
     - 22220
     - 78 to 91
   * - analog macro with one adc_bridge on VDDA and nothing else
     - 6681
     - 22197
     - 64
   * - macro and logic, 2 ns
     - 5280
     - 18860
     - 89
   * - analog macro alone, 2 ns
     - 2767
     - 10341
     - 28 to 35
   * - analog macro alone, 2 ns, reltol 2e-4
     - 2183
     - 8267
     - 34
   * - analog macro alone, 2 ns, reltol 1e-3
     - 1303
     - 5316
     - 14
   * - macro and logic, 2 ns, reltol 2e-4
     - 4186
     - 15012
     - 69
   * - the same with the preamplifier finger by finger
     - 4207
     - 15152
     - 91

What each part costs:

- **Device count.** At about 4 us a BSIM4 evaluation ngspice's load dominates (167 of 227 s). The extracted
  preamplifier was 249 instances, 228 of them fingers that Magic extracts one by one, and the latches' trim
  sources and switches are 300. Joining the fingers saved 17 to 25% of every transient of the macro. Leaving the
  trim devices out saved 29% on a 0.6 us slice, but the trim must keep a source and a switch for each bit on each
  side, because a drain that moves between XP and XN with the code changes their capacitance
  (doc/notes/latch-trim-capacitance.rst), and a shared sign pair would put its node's capacitance on one side.
- **The logic.** Any XSPICE event instance adds about half again as many time points, even one adc_bridge on a
  DC supply with nothing behind it, and no bridge delay, edge time or input change moved that (the cause, found
  later, is ngspice's truncation-error factor; see the second attempt below). The 157 dac_bridge
  outputs add about 15% to each iteration. Together a bench with the logic costs about twice the analog macro
  alone. Where the logic acts in the run (calibration, the code path, READY) it stays, and the benches that need
  no logic never had it.
- **The step.** A 2 ns cap in place of 0.5 ns removes about a third of the time points of the analog macro. The
  edges set the rest, so a 5 ns cap saved only 9% more.
- **The tolerance.** reltol sets both the local truncation error and the Newton tolerance. 1e-3 halves the time
  points of 2e-4.

Changes and what they bought
----------------------------

- The preamplifier's extraction is signoff's own Magic netlist with parallel fingers joined by m
  (scripts/merge_parallel.py, build/extracted/soave_preamp_merged.spice, through the configuration's extracted
  key, which signoff matches against the schematic by LVS). Every finger's junction areas are kept by node and
  mult scales the kit's mismatch as 1 / sqrt(l w mult), so the noise bench gave 4.0748, 4.8041 and 3.423 dB at tt,
  ff_hot and ss_cold, as the finger-by-finger netlist had.
- Every transient of the macro caps its step at 2 ns, and every simulation runs gear at reltol 2e-4 instead of
  1e-4.
- The ramp decks run at reltol 1e-3, which moves a transition by at most one ramp step. The convert and wake
  benches run at 1e-3 too: at tt and ff_hot they gave every code, trim (all 0), READY time and calibration time of
  2e-4, and VDDA currents within 0.05%, in 19 and 3.6 minutes for the two corners against 28.9 and 5.9. The model's staircase stays
  at 2e-4. At 1e-3 (with the transfer's sweep at 0.5 mV, which moved the model's levels by at most 0.08 mV) two
  of its transistor transitions at ff_hot moved by two steps (0.954 mV) and the others by up to one.
- The model bench finds the transistors' transitions on a staircase that spends its clocks in a window of
  ±0.3 LSB about each of the model's levels (150 to 180 clocks) instead of a second 256-clock ramp.
- The convert bench ramps over 64 clocks instead of 128, which still leaves at least two samples a code.
- The kick bench holds the step to 0.1 ns only in its 200 ns window, by the breakpoints of a pulse that drives
  nothing but its own load (25.130 and 6.286 mV at tt against 25.154 and 6.306 mV, in 82 s against 154 s).

Convergence runs
----------------

Each change was held as D1's were: the ramp at tt and ff_hot against the run before the change, every transition
within one ramp step, and five offset samples at tt and five at ff_hot within 0.1 mV. The reference is the ramp
bench of commit b84d1c3 (finger by finger, gear at 1e-4, 0.5 ns).

.. list-table::
   :header-rows: 1

   * - Run
     - Against the reference
   * - ramp, joined fingers, gear at 2e-4, 2 ns
     - tt: every transition the same; ff_hot: one transition one step (0.497 mV) higher
   * - ramp, joined fingers, gear at 1e-3, 2 ns
     - tt: every transition the same; ff_hot: one transition one step higher and one one step lower
   * - calibrated ramp (256 clocks then), mismatch samples 1 and 2 at tt, gear at 1e-3 against 2e-4
     - three of the 30 transitions one step (0.375 mV) apart, the DNL range the same (-0.222 to 0.202 LSB), in
       15.6 against 35 CPU-minutes a sample
   * - offset, joined fingers, gear at 2e-4, 2 ns, against 1e-4 and 0.5 ns on the same netlist
     - all ten samples the same (0.5625, 0.5625, -0.1875, -0.5625, 0.1875 mV at tt; 1.3125, 1.6875, 0.1875,
       -0.9375, 1.3125 mV at ff_hot), every bracket repeated
   * - offset at reltol 1e-3, 2 ns
     - two samples at tt one search step (0.375 mV) off, and no bracket repeated at ff_hot: rejected
   * - offset at reltol 3e-4, 2 ns
     - ff_hot sample 2 at 2.0625 against 1.6875 mV, which 1e-4 at 2 ns and 1e-5 at 0.5 ns both gave: rejected

The joined fingers draw the preamplifier's mismatch once for each joined group, so the offset samples are not
the same draws as before. Their sigma over the same five samples was 0.671 mV at tt before and 0.489 mV after,
both well within the 30-sample row.

What was left after the first attempt
-------------------------------------

In the CI run of commit 56af978 the whole signoff run took 357 CPU-minutes, against 240, and 58 minutes on 8
cores. The 60 offset samples took 91 CPU-minutes, because their search needs reltol 2e-4, and the benches that
hold the logic (the calibrated ramps 75, the ramp 69, convert 34) pay the XSPICE time points. The README gives
every bench's minutes.

Second attempt
--------------

**Why the logic costs time points.** ngspice prints "Reducing trtol to 1 for xspice 'A' devices" in every run
with an XSPICE instance: it cuts the truncation-error factor trtol from its default 7 to 1, which suits code
models that integrate a state of their own (cm_analog_integrate) and tightens every transistor's step control as
well. A resistor, capacitor and diode driven by a 10 MHz pulse (tran 2n 5u, gear) took 3908 time points alone,
4910 with one d_pullup beside it that drives nothing analog, and 3908 again with ``.options xtrtol=7``, the
option with which ngspice keeps a given factor for such circuits. None of the code models here (adc_bridge,
dac_bridge, d_cosim) integrates a state, so a bench with the logic may judge the transistors' truncation error
with xtrtol=7 as every bench without it always has, where its convergence runs hold that.

**What was tried, one bench at one corner each** (CPU seconds of one ngspice run, with four to eight runs side
by side on the 8-core machine, against the same deck of the CI run of commit 56af978 run beside it, or the CI
run's own wall time where marked):

.. list-table::
   :header-rows: 1

   * - Change
     - Bench and corner
     - Seconds
     - Against the run before
   * - xtrtol 7, reltol 1e-3 as before
     - ramp, tt, ff_hot and ff_hot_rhigh
     - 649, 704 and 759 (CI run: 1020, 1002 and 1066 wall)
     - rejected: every transition within one ramp step at tt and ff_hot (three at tt and eight at ff_hot moved by
       one step), but at ff_hot_rhigh two moved by two steps
   * - xtrtol 7, reltol 2e-4
     - ramp, ff_hot_rhigh
     - 1065
     - every transition the same as trtol 1 at 1e-3 (the CI run), so the two settings agree where the margin of
       the DNL row is least, and trtol 1 at 1e-3 is kept: 7 x 2e-4 and 1 x 1e-3 bound the truncation error about
       alike, and 2e-4 costs more Newton iterations
   * - xtrtol 7, reltol 1e-3
     - convert, tt
     - 324 against 469
     - rejected: 14 of the 15 nominal trims at -1 or +1 in place of 0, and the mean VDDA current while
       calibrating 0.565 mA against 0.478 mA (every latch then decides at balance, where the time it takes
       follows the integration error)
   * - xtrtol 7, reltol 2e-4
     - convert, tt and ff_hot
     - 426 against 469 at tt; 413 at ff_hot (CI run: 534 wall)
     - not taken: every code, trim (all 0) and the calibration time held, and both currents within 0.05% at tt,
       but at ff_hot the mean current while calibrating read 0.568 against 0.525 mA, for 9% less time at tt
   * - xtrtol 7, reltol 1e-3 as before
     - wake, tt, then every corner in the CI run of 8abb64e
     - 73 against 106 at tt
     - rejected: at tt wake 480 ns, READY 982.57 against 982.54 ns, the outer code and the code path the same,
       but in the CI run wake-up at ff_hot_rhigh read 580 ns against 480 ns
   * - xtrtol 7
     - power, tt
     - 87 against 159
     - held: 0.4746 against 0.4750 mA
   * - xtrtol 7 (the trapezoidal rule at reltol 1e-6 as before)
     - sleep, tt
     - 101 against 117
     - held: 0.97 against 1.00 nA
   * - xtrtol 7 at reltol 1e-3, and at 2e-4
     - calibrated ramp, tt, sample 1
     - 647 and 964 (CI run: 1124 wall)
     - rejected: with 1e-3 two transitions moved by two ramp steps, with 2e-4 one; a latch's last trim step
       follows the integration error, so this bench keeps trtol 1
   * - device bypass (``bypass=1``)
     - offset, 5 samples at tt and 5 at ff_hot
     - 71 against 107 for sample 1 at tt
     - rejected: ff_hot sample 2 at 2.0625 mV against 1.6875 mV, the sample that reltol 3e-4 moved too
   * - device bypass with xtrtol 7
     - ramp, tt and ff_hot; calibrated ramp, tt
     - 457 and 463; 812
     - rejected: at ff_hot one transition moved by two steps; the calibrated ramp moved one by three
   * - the offset search started after 5 clocks in place of 8
     - offset, 5 samples at tt and 5 at ff_hot
     - 3 of 26 clocks fewer
     - held: every centre the same (0.5625, 0.5625, -0.1875, -0.5625, 0.1875 mV at tt; 1.3125, 1.6875, 0.1875,
       -0.9375, 1.3125 mV at ff_hot), every bracket repeated
   * - and steps of at most 5 ns in the offset search
     - offset, the same 10 samples
     - 4205 against 4679 time points (sample 1 at tt)
     - held: every centre the same, every bracket repeated
   * - steps of at most 5 ns in the model's staircase
     - model, tt and ff_hot
     - 547 and 442 (CI run: 479 and 407 wall)
     - no time bought that these runs could see, so not taken

The run times moved by up to 30% with the number of runs beside them, so a change was taken only where its run
beside the old deck, or its count of time points, showed the saving.

**Taken:** xtrtol 7 in the power and sleep benches; trtol 1, which ngspice sets with the logic, kept in the
ramp, the convert bench, the wake bench and the calibrated ramp (all four at reltol 1e-3 as before); and the offset
search after 5 clocks with steps of at most 5 ns. The CI run of 8abb64e carried xtrtol 7 in the configuration and
trtol 1 in the ramp, convert and calibrated-ramp decks, which ngspice runs alike; the wake bench's change and the
move of xtrtol into the two decks that take it came after. The ramp's result shows what the factor bought: trtol 1 at reltol 1e-3 bounds
the truncation error about as 7 at 2e-4 does, so the first attempt's reltol 1e-3 had already taken most of what
xtrtol 7 offers, and the benches that read thresholds cannot take both. The README gives each bench's minutes in
the CI run that follows.

Result of the second attempt
----------------------------

The CI run of commit 8abb64e (``bash .ci/run`` in a fresh clone, 58.5 minutes on 8 cores, both configurations
SIGNOFF PASS, 27 of 27 rows and 4 of 4 faults) took 369 CPU-minutes against 357 in the run of 56af978. The offset
samples took 79.9 minutes against 90.6, the wake bench 5.4 against 8.0 and the power bench 2.0 against 2.5, but the
same work cost more beside other runs: the ramp's four runs, with every transition of the earlier run, took 81.6
minutes against 69.2 (18% more wall time a run), and the model bench, unchanged, 53.4 against 40.6. On 8 cores a
run's CPU time follows what runs beside it by up to a third, so a change worth less than that cannot be read from
one CI run, and the two attempts together did not bring the run within 240 CPU-minutes.

That run found two faults in the changes, which the convergence runs on fewer samples had not shown:

- Wake-up at ff_hot_rhigh read 580 ns against 480 ns with xtrtol 7, so the wake bench keeps trtol 1. Rerun alone
  at ff_hot_rhigh with it (signoff sim), it read 480 ns, READY at 982.53 ns and no code fault.
- Two of the 30 offset samples at tt moved by one bracket (0.375 mV), sample 10 from 0.1875 to -0.1875 mV and
  sample 11 from -0.1875 to -0.5625 mV, and the row's sigma from 0.748 to 0.753 mV. Rerun alone, sample 10 moved
  with either change (5 settling clocks or 5 ns steps), and sample 11 only with both. The search reports the middle
  of a 0.375 mV bracket, so a threshold close to a bracket's end falls to either side with a change of numerics,
  which the ten samples of the convergence runs did not hold. The changes are kept: the row and its repeat check
  hold, and the sigma moved by 0.005 mV.

What is left is the device count. Each latch has 57 transistors, 20 of them in its offset trim, and the trim's
range follows the latch's offset (14.8 mV sigma at ff_hot), which make latch-offset-groups puts in the
regeneration pairs (doc/notes/latch-offset-groups.rst). A latch with less offset needs fewer trim bits, and that
resize is the next attempt.

Third attempt
-------------

A transistor of the kit carries its own copy of its model card (the card's sheet resistance follows the
instance's W and nf), so a macro transient costs about the same per transistor and per Newton iteration whatever
the transistor does: 740 MB and 4 to 5 ms of matrix load an iteration for the 884 transistors of the offset bench's
macro. The cost is the product of the transistors and the iterations, and the load on the machine moves the time
of one run by 10 to 20% even alone, so the variants below were compared by that product as well as by time, each
on the first 2 us of the convert deck at tt (power-up and the start of the calibration), ngspice-45, one thread.

.. list-table::
   :header-rows: 1

   * - Latch row
     - Transistors
     - Iterations
     - Time points
     - Product against the committed row
     - CPU time, run alone
   * - committed: local clock gates, input switches, SR latch (57 a latch)
     - 884
     - 16767
     - 4233
     - 1
     - 109 s
   * - input switches out, window collapsed by the ladder
     - 797
     - 17194
     - 4378
     - 0.92
     - 103 s
   * - and one row clock, driver 15 times a latch's buffer
     - 713
     - 19046
     - 5008
     - 0.92
     - 99 s
   * - and the driver at a quarter
     - 713
     - 18319
     - 4778
     - 0.88
     - 91 s
   * - local clock gates, no SR latch, input switches out
     - 677
     - 17413
     - 4518
     - 0.80
     - 69 s
   * - row clock at a quarter, no SR latch, input switches out
     - 593
     - 18960
     - 5009
     - 0.76
     - 84 s
   * - row clock with a four-stage delay, no SR latch, input switches out
     - 597
     - 24283
     - 6486
     - 0.98
     - (not run alone)

The window collapse was dropped because it calibrates the outer latches away from their thresholds
(doc/notes/latch-row-clock.rst), so the input switches stay. The row taken has one clock driver at a quarter of
15 latch buffers and no SR latch: 43 transistors a latch and 689 in the macro. On the whole convert bench at tt it
took 22849 time points against 20299 for the committed row, 12% more, on 22% fewer transistors.

The ramp bench's steps went from 2 ns to 5 ns (11% fewer time points, 46312 against 52020 at tt). Against 2 ns on
the new row two transitions at tt moved by one ramp step and none at ff_hot. The calibrated ramp at 5 ns moved one
transition of sample 2 at tt by two steps, so it keeps 2 ns; the convert and wake benches and the model's
staircase were not tried at 5 ns.

The removal of the trim's devices was measured too: with the trim left out the offset bench's macro took 30.9 s
against 46.1 s on 1 us at tt with five runs at once, so the trim, 20 of each latch's transistors, is now the
largest part of the row's cost. It can shrink only with the latch's offset, which sets its range.

Result of the third attempt
---------------------------

The CI run of commit 55e07a6 (``bash .ci/run`` in a fresh clone, 63 minutes on 8 cores, both configurations
SIGNOFF PASS, 27 of 27 rows and 4 of 4 faults) took 390 CPU-minutes, against 369 and 357 in the two runs before.
The new row's transients took more time points than the old row's where the latches switch most: the wake bench
5219 against 2781 at tt, the convert bench 22849 against 20299, and the ramp at 5 ns 46312 against 45489 at 2 ns on
the old row. The offset samples, which print no count, took 1.5 minutes each against 1.2. The flow, whose input
did not change, took 11.5 minutes against 9.3, so the machine's share of the difference is not known. On the
measure of the slices the row costs a quarter less per iteration, and its time points took that back.

Three recorded attempts leave the whole run at 357 CPU-minutes at best, against 240. The cost is set by the
transistors of the latch row and the time points that its decisions need; the largest part of the row left is the
offset trim, 20 of each latch's 43 transistors, whose 31 units either way follow from the latch's 14.8 mV offset
sigma at ff_hot. The budget stays in signoff/pending as out of reach for this row until a latch with a third of
that offset lets the trim lose bits.
