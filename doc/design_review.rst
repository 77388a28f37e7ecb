Design review
=============

The plan was reviewed before any circuit existed, by reading it against the specification and the kit's model
parameters and working each case through by hand. A second reading of the plan added S1. Each finding is listed
with its failing case, its severity, the fix and the testbench or run that covers it. A serious finding is closed
only by a run that shows it fixed.

The second reading also held that the offset search would redraw the mismatch sample at every reset. A run of one
mismatched device at seeds 3 and 7 gave the same drain current before and after reset, and after alterparam with
reset, so ngspice keeps the sample and that case did not hold. The offset bench alters only its input source all
the same, and repeats both ends of its final bracket in every sample (row offset_search_repeats).

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - At ff_hot the LSB grows by about a third and compression adds 8%, so a fixed ±48 mV ramp misses the outer
       transitions, while at ss_cold its step is too coarse.
     - serious
     - The ramp spans ±48 mV x T / 300.15 K over 256 clocks. The extractor exits non-zero unless it finds all 15
       transitions with both end codes reached.
     - ramp bench at every corner; extractor tests with a ramp short of an end code
   * - R2
     - With EN low, shorting the IBIAS diode to VSSA lets the chip's 10 uA flow on (11.5 uA against 2 uA).
     - serious
     - A series switch opens IBIAS in power-down and the diode's gate is held at VSSA. Every testbench feeds IBIAS
       from a PMOS mirror on VDDA, so both current rows count it.
     - sleep bench at ff_hot, power bench at tt, planted fault with the series switch held closed
   * - R3
     - Minimum-length PMOS devices that are off in power-down leak about 80 nA for each latch at ff, 1.98 V, 125 C.
     - serious
     - Every PMOS that is off in power-down has L of 0.5 um or more.
     - sleep bench at ff_hot
   * - R4
     - With the pair's well on VDDA the body effect costs the tail its 0.3 V at ss, -40 C, 1.62 V.
     - serious
     - The pair sits in its own n-well tied to its common source. The tail is judged at +40 mV.
     - headroom bench at ss_cold
   * - R5
     - The lvt pair's threshold falls by about 0.35 V from slow and cold to fast and hot, so a 0.45 V output common
       mode pushes the pair out of saturation at the outer thresholds.
     - serious
     - The plan's fix, gm/ID of 24 or more so that ID x RL = 8 / (gm/ID) is about 0.32 V, is out of reach: the
       lvt pair reaches gm/ID of 16.8 at the width that the noise sweep keeps, which would put the common mode at
       0.54 V. Degenerated NMOS sinks take a third of the pair current past the loads instead, so the common mode
       is 0.36 V at tt while RL still sets the gain.
     - headroom bench (pair_margin_v, row pair_saturation) at every corner, including ff, 125 C, high resistors
       (see S1)
   * - R6
     - READY rose on the eleventh clock edge (1.1 us) while the wake bench never read it.
     - serious
     - READY rises on the tenth rising edge at which EN is registered high, counting the registering edge.
     - wake bench (ready_ns); encoder bench (READY on that edge, EN at both ends of CLK's high phase)
   * - R7
     - A bare tap kicks about 170 mV at evaluation against 70 mV on the outputs, which shrinks the thresholds.
     - serious
     - Each tap is decoupled to VSSA with a kit capacitor sized for the same kick in millivolts.
     - ramp bench (dnl_lsb); model bench at every corner (threshold scale from a clocked run, transition_error_lsb)
   * - R8
     - At +2.5 mV the correct code is 0, the reset value, so a frozen converter could pass the wake bench.
     - minor
     - Wake at -2.5 mV (code -1). The wake bench now starts in power-down with the code register reset to 0 (D4).
     - wake bench
   * - R9
     - The tail and the ladder source sit 0.8 V apart in drain voltage, which moves the ladder current by 6 to 12%.
     - minor
     - Both use L of 2 um.
     - headroom bench (midpoint_less_cm_mv)
   * - R10
     - The preamplifier's noise alone misses the outer taps' noise.
     - minor
     - nf_db is taken at the middle comparator, and nf_outer_db at the outer one is printed beside it.
     - noise bench
   * - R11
     - The encoder had no supply pins, so its leakage would land on VDDA unseen.
     - minor
     - The encoder has VDDD and VSSD.
     - flow bench (power_uw from the flow's power report at both Liberty corners, in the datasheet)
   * - R12
     - The offset budget held only above geometry floors that the noise rule does not guarantee.
     - minor
     - Pair WL of 370 um2 or more, RL width of 2 um or more.
     - offset mismatch run (30 samples at tt)
   * - R13
     - A kit resistor as the 600 ohm source moves the noise figure by ±0.4 dB at the resistor corners.
     - minor
     - The testbench's 600 ohm is an ideal resistor.
     - noise integrator tests (0 dB and 3.01 dB)
   * - R14
     - The run-time plan left out the convert bench, the model's transistor ramp and the planted faults.
     - minor
     - Clock counts and saved nodes are kept to what each bench measures.
     - CI run time, recorded at each landing
   * - S1
     - A wide pair found by the noise sweep can leave saturation at the lower outer threshold at ff, 125 C with high
       resistors, which the shorter benches do not judge.
     - serious
     - The case held: with the loads alone the margin there was -0.065 V and the ramp never reached code +7.
       The sweep is taken at L = 1.5 um, and the output common mode is lowered by degenerated NMOS sinks (R5).
       ff, 1.98 V, 125 C with high resistors is a corner of the project's configuration, so every row that runs
       at all corners, pair_saturation and the ramp among them, is judged there.
     - headroom bench (pair_margin_v, row pair_saturation) and ramp bench (dnl_lsb) at the corner ff_hot_rhigh

The first whole circuit (schematic, commit f70d7f7) was read and run by a review that had no part in its design,
and the cases below were found. Each is listed as above.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - With default tolerances and a 0.5 ns step the middle latch changed its decision from clock to clock at a
       fixed input of -1, 0 or +1 mV, so every transition of the ramp and offset benches carried integration
       error (30-sample sigma 4.06 mV at ff_hot).
     - serious
     - Every simulation of the macro runs with gear and reltol 1e-4, chosen by convergence runs against 1e-5.
       The trapezoidal rule at 1e-4 still left a latch alternating 1010 at a fixed input.
     - convergence runs (doc/notes/decision-convergence.rst); offset rows at tt and ff_hot; ramp at every corner
   * - D2
     - The latch row's kick moves the centre tap from 355 to about 317 mV over 500 ns, while the offset search
       read its decision at 250 ns of a fresh transient.
     - serious
     - The offset search runs in one clocked transient and starts after 5 clocks (8 until the budget's second
       attempt, with the same centre in ten samples). Both ends of its final bracket
       decide again at once and five clocks later. The middle comparator no longer uses the centre tap (D5).
     - row offset_search_repeats at tt and ff_hot; model bench (taps read after 8 clocks, row model_agreement)
   * - D3
     - RL, RS and RSD were drawn at w = 2 um and the filter at w = 1 um, widths the kit's generators do not
       draw, and the 4 pF output capacitors exceeded the 30 um MIM unit.
     - serious
     - RL, RS and RSD at w = 2.85 um, the filter as two pieces at w = 1.41 um, each output capacitor four 1 pF
       units. The sizes keep the values, so the noise and headroom figures did not move.
     - signoff/soave_preamp.toml (DRC, LVS, noise on the extracted core)
   * - D4
     - In power-down nothing held VSINK, so after a long sleep the sinks restarted off and the pair out of
       saturation, while the wake bench slept only 1 us.
     - moderate
     - An NMOS on ENB pulls VSINK to VSSA in power-down. The wake bench starts from an operating point in
       power-down.
     - wake bench at every corner
   * - D5
     - The gain falls to about 6.4 at ff_hot, which scales the latch's offset at the input, and the converged
       30-sample sigma there was 2.08 mV.
     - serious
     - The middle comparator takes OUTN and OUTP on its tap pair, so both its pairs carry the signal. Its offset
       at the input halves (latch alone, 30 samples at ff_hot: 13.3 to 6.3 mV).
     - rows centre_offset (tt) and centre_offset_hot (ff_hot); make offset-crossings at the other crossings
   * - D6
     - At ff_hot the sinks leave saturation at the outer thresholds themselves, not only past them.
     - minor
     - The case holds and is not mended. The headroom bench takes the sink margin at the outer thresholds. The
       compression that it adds is judged by the DNL rows.
     - headroom bench (sink_margin_v, printed); ramp bench (dnl_lsb)
   * - D7
     - CI installed with pip into a system python3 that may refuse installs.
     - minor
     - CI installs into a virtual environment under build/.
     - CI on a clean clone
   * - D8
     - READY rises 9.5 to 10 clock periods after EN depending on its phase, and the wake bench shows one end only.
     - note
     - The encoder bench checks both ends of the phase, and the datasheet gives READY's delay as a range.
     - encoder bench (row encoder_bench)

The first runs at the crossings of the specification's ranges (doc/crossings.rst) added these cases.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - The latch's block bench decided two cycles about the outer tap pair wrongly at ff_hot_rhigh, ff_cold,
       fs_cold and fs_hot, while the convert bench of the macro met there.
     - minor
     - The bench drove bare 55 fF taps, which kicked by about 240 mV. It now loads taps and inputs as the macro
       does (doc/notes/latch-bench-bare-taps.rst).
     - latch_tran at every crossing
   * - C2
     - The preamplifier's output common mode falls under the 0.35 V that the block bench asks for the sinks'
       0.21 V and half the outer tap, at five cold or low-resistor crossings.
     - minor
     - Not mended. The headroom bench's sink margin at the outer thresholds is positive at those crossings, and
       the convert bench meets there. The misses stand in signoff/pending.
     - preamp_op and headroom at every crossing
   * - C3
     - A convert run at sf_hot on the schematic preamplifier with the trapezoidal rule read codes -4 to -1 as -8
       to -5 between -21 and -5 mV (5 code faults).
     - moderate
     - Not mended. Convert met at every crossing with gear on the extracted core, but the ramp at fs_hot read
       CODE[2] low from about -20 to 0 mV (codes -4 to -1 four low, DNL 1.39 LSB), while the identical deck had
       read every code in an earlier run. A code bit that differs between identical runs points at the encoder's
       co-simulation path. The cause was not found, and the case stands in signoff/pending.
     - convert and ramp at every crossing

The real-number model, its block runs and the mismatch draws on it added these cases.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - M1
     - Thresholds taken as the clocked taps through the .dc transfer put the outer transitions at ±33.8 mV against
       ±37.1 mV in the transistor ramp at tt (0.63 LSB), because the tap pair's common mode sits 24 mV below the
       outputs' in the clocked steady state and weighs more in the latch.
     - serious
     - One threshold scale for each corner from a clocked bisection of comparator 15 in the whole analog part
       (doc/notes/model-threshold-scale.rst).
     - model bench at every corner (row model_agreement)
   * - M2
     - With one compression swing the model put transition -7 at ff_hot_rhigh 1.49 mV inside the transistors'
       (0.24 LSB), because the .dc transfer compresses 4% more for negative inputs there.
     - minor
     - One swing for each sign of the input, both from the .dc transfer. It overstates the asymmetry in the
       clocked steady state, where the output common mode is lower, and moves the error to the other side
       (1.0 mV, 0.16 LSB).
     - model bench at ff_hot_rhigh
   * - M3
     - With each latch's offset drawn from its 30-sample sigma (11.4 mV at tt, 14.8 mV at ff_hot at the latch's
       input), only 7.1% of the converters at tt and 0.5% at ff_hot keep every DNL within ±0.5 LSB with no
       missing code. Each threshold carries the latch offset over the gain of 8 (1.4 mV, 0.27 LSB), so a step
       carries 0.38 LSB.
     - serious
     - Not mended. The specification judges DNL on nominal devices, and that row is met. A latch with smaller
       offset, or more gain ahead of it, is needed before the converter meets its DNL in production. The case
       stands in signoff/pending.
     - make model-yield (doc/model_yield.rst)
   * - M4
     - The model's first defined code after EN comes one to two clocks before the transistors' first correct code
       at tt, because its wake-up follows the preamplifier with the latches in reset and leaves out what settles
       once they clock, such as the ladder's move to its clocked steady state.
     - minor
     - Not mended. The wake-up row is judged on the transistors. The datasheet's wake-up curve shows both.
     - wake bench; datasheet wake-up curve

The review of the specification as built (run of 4c4c27e) gave K1 to K5, and the calibration that K1 asked for
added T1 to T6.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - K1
     - Each comparator's random offset is 11.4 mV sigma at its latch input at tt and 14.8 mV at ff_hot, 1.45 and
       2.26 mV at VIN, so only 7.1% (tt) and 0.5% (ff_hot) of 1000 model draws keep every DNL within 0.5 LSB with
       no missing code.
     - serious
     - Every latch has a 5-bit sign-magnitude current trim into XN or XP, and a foreground calibration started by
       CAL switches every latch's signal pair onto its own tap pair and searches all 15 trims at once. The trims
       are held on VDDD while EN is low.
     - rows calibrated_dnl and calibrated_centre_offset on the ramp after calibration through VIN (2 samples at
       tt and ff_hot in CI, 30 in make calibration-mismatch); convert bench at every corner (calibration time,
       trim range, codes after it); make model-yield-calibrated
   * - K2
     - The crossing run of e0ff577 read CODE[2] low over four codes at fs_hot, while an identical deck read every
       code, and no bench compared the co-simulated code with the latches that drive it.
     - serious
     - The convert, ramp and wake benches save T[15:1] and count the registering edges at which CODE differs from
       the thermometer decoded as the encoder defines it. Three reruns of that ramp (two side by side at e0ff577,
       one on 4c4c27e) read every code and did not reproduce it (doc/notes/crossings-code-bit.rst).
     - rows code_path, code_path_ramp and code_path_wake at every corner
   * - K3
     - The latch row kicks VIN through 600 ohm by about 26 mV peak to peak every clock at tt, and VREF behind 10
       ohm by about 7 mV.
     - moderate
     - Measured, not mended. The port table states the source impedances assumed for VIN and VREF.
     - kick bench at every corner (stretch rows kick_vin and kick_vref at 5 mV)
   * - K4
     - The wake bench wakes at -2.5 mV, where only comparators 7 and 8 decide, so an outer threshold still
       settling goes unseen.
     - minor
     - The wake bench steps to +33.5 mV after its wake-up window and checks that the code registered with READY
       equals the code it settles to, an outer one.
     - row wake_outer at every corner
   * - K5
     - The noise figure leaves out the comparators' own decision noise, and the active current counts VDDA alone.
     - minor
     - The datasheet says both and gives the supply current of VDDA and VDDD.
     - datasheet
   * - T1
     - A trim source whose drain moves onto XP or XN with the code adds capacitance there, to which the threshold
       moves about 40 mV/fF, more than its current moves it; a first source on TAIL moved the threshold the
       wrong way.
     - serious
     - The trim sources' drains stay on XP and XN in every state and each source is switched at its own source
       (doc/notes/latch-trim-capacitance.rst).
     - latch_trim block bench; calibrated rows
   * - T2
     - A d_cosim output port wider than 32 bits made every transient of the macro with its logic more than ten
       times slower.
     - serious
     - The wrapper packs its outputs into ports of at most 30 bits (doc/notes/cosim-port-width.rst).
     - every bench with the logic; CI run time
   * - T3
     - ngspice crashed on a stop condition in a transient that holds d_cosim.
     - moderate
     - Every bench with the logic runs to a fixed time. The calibrated figures come from a ramp through VIN after
       the calibration in the same transient (doc/notes/cosim-stop.rst).
     - convert bench; calibrated rows
   * - T4
     - The shorter search takes one decision a trim step, 50 ns after the trim lines change, so a trim source
       that settles slowly would steer every step.
     - moderate
     - The two votes of 7 decisions after the search correct the result by one step. On transistors the
       calibrated rows and the convert bench show what is left.
     - calibrated rows; convert bench
   * - T5
     - With its step at 1075 ns the wake bench's outer code was decided 75 ns after the step, before the input
       behind 600 ohm and the preamplifier's output had settled, and read 6 against a settled 7 at ss_cold.
     - minor
     - The step moved to 975 ns, 175 ns before the decision that READY's edge registers.
     - row wake_outer at ss_cold
   * - T6
     - In a CI clone whose path held a capital letter every calibration sample failed, because ngspice
       lower-cased d_cosim's quoted path to the logic's program.
     - serious
     - The bench linked the program into each run folder under a lower-case name
       (doc/notes/cosim-path-case.rst). That bench is retired, and every bench with the logic is now a deck, which
       signoff links into its run folder itself.
     - every bench with the logic in a clone with capitals in its path

The review of the calibration (run of b84d1c3) gave C1 to C6. C4 is mended, and C5 halved the macro's cost without
reaching its budget in three attempts. The others stay open, each with the fix that it needs.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - The middle latch takes OUTP and OUTN crosswise, so in calibration all four of its gates stay on the
       preamplifier's outputs and its trim cancels whatever VIN leaves it. Single-latch runs at tt left 0.83 mV
       rms at the latch calibrated at VIN = VREF, 2.32 mV at -48 mV and 3.08 mV at -67 mV.
     - serious
     - Open. In calibration the middle latch's four gates go to the centre tap T0, and the datasheet states what
       VIN may do during CAL.
     - a centre-threshold row after calibrations at -60, 0 and +60 mV (to be built)
   * - C2
     - A trim set at 27 C and 1.8 V and used at ff, 125 C and 1.98 V left 9.3 mV rms at the latch (1.42 mV at VIN),
       against 2.4 mV calibrated there and 13.5 mV uncalibrated.
     - serious
     - Open. make latch-offset-groups found the group: of 6.34 mV sigma of change per sample from ff at 27 C and
       1.8 V to ff_hot, the reset and clock devices carry 6.32 mV, and the regeneration pairs, which carry the
       offset itself, only 0.77 mV (doc/notes/latch-offset-groups.rst). The reset devices are still to be resized.
       Calibrated at 27 C and 1.8 V and used at ff_hot, a mismatch sample of the macro through VIN lost code 0;
       CAL must run again after a change of temperature or supply. The drift through VIN is not built.
     - make latch-offset-groups (30 seeds a group at four corners, doc/latch_offset_groups.rst); drift rows
       through VIN at ff_hot and ss_cold (to be built)
   * - C3
     - The search and its votes leave every threshold within one step on the side of its original offset, 0.575
       step rms where rounding gives 0.29.
     - moderate
     - Open. A half-unit source switched in the sign's direction, so that the result rounds.
     - encoder bench's share of trims within half a step (to be built)
   * - C4
     - The calibrated rows measured a case the converter never has: every latch's signal pair from a source of its
       own, thresholds referred to VIN by the preamplifier's transfer, and per-comparator sigma rows that held the
       preamplifier's offset and the ladder's gain.
     - serious
     - The per-latch sources are retired. The calibrated figures come from the macro as it runs: the logic
       calibrates from power-up, then a 256-clock ramp through 600 ohm with every latch on the preamplifier's
       outputs. make calibration-mismatch gives each comparator's sigma about its sample's fitted line.
     - rows calibrated_dnl, calibrated_centre_offset and code_path_ramp_calibrated (2 samples at tt and ff_hot);
       make calibration-mismatch (30 samples, doc/calibration_mismatch.rst)
   * - C5
     - The ramp bench ran into its 60-minute time-out at every corner on a clean clone, and the landing run took
       89 minutes against the 30 aimed at.
     - serious
     - The extracted preamplifier's fingers are joined by m, every transient caps its step at 2 ns with gear at
       reltol 2e-4 (1e-3 in the ramps, convert and wake), the model bench compares on a staircase about its own levels instead of
       a second ramp, and the calibration bench's 20 runs gave way to four calibrated ramps
       (doc/notes/transient-cost.rst). The CI run of 56af978 still took 357 CPU-minutes against 240. A second
       attempt found that ngspice cuts trtol to 1 wherever XSPICE runs; xtrtol 7 held only in the power and sleep
       benches, and the offset search settles for 5 clocks with 5 ns steps. The CI run of 8abb64e took 369, a run's
       CPU time following what runs beside it by up to a third. A third attempt cut the latch from 57 transistors
       to 43 (one row clock, no SR latches) and the ramp's steps to 5 ns; the CI run of 55e07a6 took 390, the
       fewer transistors outweighed by more time points. After three attempts the budget stands in
       signoff/pending (ci-time) as out of reach for this latch row, best 357; it needs a latch with a third of
       the offset and fewer trim bits.
     - convergence runs in that note; CI run time and the README's minutes for each bench
   * - C6
     - The latch row kicks VIN behind 600 ohm by 25 to 41 mV peak to peak and VREF behind 10 ohm by 3 to 11 mV,
       with input pairs sized for an offset that the trim now absorbs.
     - moderate
     - Open. Smaller latch input pairs where the trim's range allows, or isolation at the preamplifier's outputs.
     - kick bench at every corner (stretch rows)

The third attempt at the run time (doc/notes/transient-cost.rst) changed the latch row, and its runs added these
cases.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Without its SR latch a latch holds its decision only until CLKL rises. If the reset reaches T before the
       encoder registers it on the rising edge of CLK, the code is taken from a latch in reset, which reads high.
     - serious
     - One row clock whose driver, a quarter of 15 per-latch buffers, puts T's first change 0.88 ns after CLK's
       rising edge at ff_cold and 1.0 to 1.7 ns at the other corners and crossings. The encoder's flow takes 0.8 ns
       as the least input delay on T, so a shorter path shows as negative hold slack.
     - clock block bench (make clock-delay, and its hold limit in make crossings); row flow_hold; rows code_path,
       code_path_ramp, code_path_wake and code_path_ramp_calibrated, which compare CODE with T at every registering
       edge
   * - R2
     - A calibration with the window collapsed (the preamplifier's outputs and the string shorted, no input
       switches) calibrates each latch at zero difference on both pairs. An outer latch decides with 280 mV on each
       pair, and on 12 seeds of one latch the offset there differed from the offset at zero by 5.4 mV rms at tt
       (0.7 mV at VIN) and 3.0 mV at ff_hot.
     - serious
     - Dropped before it landed; the input switches stay (doc/notes/latch-row-clock.rst).
     - the single-latch runs in that note
   * - R3
     - The row clock's slower edge kicks the taps less, so the ladder's span shrinks less at the decision and the
       mean LSB grows where the preamplifier's gain is least: 6.15 mV at ff_hot against 5.90 mV, and 6.50 mV at
       ff_hot_rhigh against 6.36 mV, at the stretch limit of 6.5 mV (ramp bench at each corner alone, 2 ns steps).
     - minor
     - None: the stretch row gates nothing, and the DNL rows, against the mean step, hold (0.30 LSB at
       ff_hot_rhigh against 0.33).
     - rows mean_lsb (stretch) and dnl at every corner
