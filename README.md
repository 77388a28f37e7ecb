# SOAVE

SOAVE is a 4-bit windowed flash ADC, built as a hard macro in SKY130 on 1.8 V devices for the digital voltage loop
of a buck controller. It codes the difference between the sensed output (VIN, 0.6 V through the sense network's
600 ohm) and the 0.6 V reference (VREF) at 10 MS/s as a signed code from -8 to +7 with a 5 mV LSB, so its 15
thresholds sit at (k - 8) x 5 mV for k = 1 to 15. It runs from 1.62 to 1.98 V over -40 to 125 C. Clock, reference
and a 10 uA bias current come from the chip.

```
            +-----------+  OUTP, OUTN  +--------------------+  T[15:1]  +-------------+
 VIN  ----->| preamp    |------------->| 15 x StrongARM     |---------->| logic       |--> CODE[3:0]
 VREF ----->| gain 8    |              | + offset trim      |  trims    | encoder and |--> READY
            +--+-----+--+              | + input switches   |<----------| calibration |<-- CAL
          IREF |     | VBP             |                    | CAL_ON    | SV, on CLK  |<-- RST_N
            +--+---+ |                 |                    |<----------|             |
            |      | |   +-----------+ +-^-------^--------^-+           +-------------+
 IBIAS ---->| bias |-+-->| ladder    |---+ taps  | CLKL   | VTRIM              ^
 EN ------->| PD   |     | t(-7)..   |           |        |                    |
            +--+-+-+     +-----------+     +-----+-----+  |                    |
               | +------------------------>| row clock |<-|--- CLK -----------+
               |                     ENB   +-----------+  |
               +------------------------------------------+
```

A PMOS differential pair of gain 8 (pfet_01v8_lvt, its n-well on its common source) drives 15 StrongARM latches.
Its loads are res_high_po to VSSA, and degenerated NMOS sinks take a third of the pair current past them, so that
the output common mode sits at 0.36 V and the pair stays saturated at fast, hot corners. At ff_hot the low-side
sink leaves saturation at the outer thresholds themselves (48 mV short in the headroom bench), and the DNL rows
judge the compression that this adds.
Each latch has two PMOS input pairs and compares the preamplifier's output with a tap pair of a res_high_po
ladder fed from a tail-mirrored current. One clock driver (soave_clock) gives the row CLKL, CLK or ENB: each latch
decides after the falling edge of CLK and holds its decision on its regeneration nodes until CLKL rises, which the
driver's slow edge puts at least 0.88 ns after the rising edge of CLK that registers it, so the latches need no SR
latch (clock block bench, make clock-delay).
The middle latch takes OUTN and OUTP crosswise on its tap pair instead of the centre tap twice, so both of its
pairs carry the signal, its offset at the input halves, and its threshold stays at zero without the ladder.
The encoder applies three-input majority bubble correction, counts the ones less 8 and registers the two's
complement code on the rising edge. READY rises on the tenth rising edge at which EN is registered high.

Every latch carries an offset trim: binary PMOS current sources of 1 to 16 units of 0.175 uA, mirrored from a
diode in the bias block (VTRIM), feed its XN node to raise the threshold or its XP node to lower it, 31 units
either way. A calibration in the logic sets all 15 trims at once. It starts on a rising CAL registered with EN
high, waits for READY's wake count, switches every latch's signal pair onto its own tap pair so that both pairs see
one node pair at the operating common mode, and searches each trim, sign first and then its five magnitude bits,
one decision a step, before two votes of seven decisions correct the result by one step. READY stays low from the
edge that registers CAL until 2 clocks after the inputs return, 40 clocks in all when CAL rises with EN. The
trims are registers on VDDD, cleared by RST_N and kept through power-down, but a calibration holds only at the
temperature and supplies at which it ran, so CAL must run again after either changes. Until a calibration has run
the trims sit at zero and the converter works uncalibrated.
In power-down every bias node is held: VBP and the tail gates at VDDA, the IBIAS diode's gate and the sinks' gate
VSINK at VSSA.

The preamplifier core is drawn in Magic (layout/soave_preamp.tcl, doc/preamp_layout.png), 234 by 233 um, with its
pair as a two-row common centroid of 160 fingers with dummies in its own n-well. The macro's benches simulate its
extraction with the parallel fingers joined into one instance each with m (scripts/merge_parallel.py), which
signoff matches against the schematic. The ladder, the latches, the row clock and the bias block are simulated from their
schematics with estimated wire loads.

The macro has no feedback amplifier and no self-biased block: the preamplifier is open loop and every bias is a
mirror of IBIAS from the chip. So the specification's checks of stability and start-up have no loop to judge, and
a loop added later needs its own row.

## Results

The figures below come from the CI run that `bash .ci/run` made in a fresh clone of commit 55e07a6 on 2026-12-27
on 8 cores (63 min for the whole job, 206 unit tests passed), in which signoff/soave_preamp.toml ended in SIGNOFF
PASS and signoff/soave.toml in SIGNOFF PASS, 27 of 27 rows and 4 of 4 faults. The macro's rows were simulated with
the preamplifier from its extracted layout and the ladder, latches, clock driver and bias block from their
schematics with estimated wire loads. A row is met where every corner it names meets its limit. The corner
ff_hot_rhigh (ff, 1.98 V, 125 C, resistors and capacitors high) is the project's own: it is the crossing of the
specification's ranges where the input pair has least room. doc/datasheet.rst gives each figure with its source;
where it still quotes the run of 56af978, before the latch row lost its local clock gates and SR latches, it says
so. Against that run the new row kicks VREF less (8.5 against 10.8 mV at ff_hot) and shrinks the ladder's span less
at the decision, so the mean LSB grew where the preamplifier's gain is least and reached 6.54 mV at ff_hot_rhigh,
over the stretch limit (design review R3); the centre offset's sigma over the 30 samples at tt rose from 0.75 to
0.89 mV, and fell from 1.33 to 1.21 mV at ff_hot, on draws that differ because the latch has fewer devices.

| Row | Limit | tt | ss_cold | ff_hot | ff_hot_rhigh | Status |
|---|---|---|---|---|---|---|
| Converter function (code faults, 64-clock ramp after calibration) | 0 | 0 | 0 | 0 | 0 | met |
| Noise figure from 600 ohm, 100 kHz to 10 MHz | at most 6 dB | 4.07 dB | 3.42 dB | 4.80 dB | 4.51 dB | met |
| Window-centre offset sigma before trim, 30 mismatch samples | at most 2 mV | 0.89 mV | | | | met |
| DNL, 256-clock ramp, nominal devices | within ±0.5 LSB | -0.09 to 0.19 | -0.02 to 0.05 | -0.11 to 0.21 | -0.09 to 0.37 | met |
| Wake-up to the first correct code, from power-down | at most 1000 ns | 480 ns | 580 ns | 480 ns | 480 ns | met |
| Analog current powered down | at most 2 uA | 0.0007 uA | 0.0008 uA | 0.016 uA | 0.016 uA | met |
| Active supply current at 10 MS/s | at most 0.6 mA | 0.474 mA | | | | met |
| Model transition levels against transistors | at most 0.3 LSB | 0.07 LSB | 0.07 LSB | 0.16 LSB | 0.23 LSB | met |
| Tail source-drain voltage across the window | at least 0.3 V | 0.728 V | 0.337 V | 1.167 V | 1.164 V | met |
| Logic bench, failed checks (model and logic in Icarus) | 0 | 0 | | | | met |
| Logic reset test, unknown output bits | 0 | 0 | | | | met |
| Logic setup slack, slow and fast corners, 5% derate | at least 0 ns | 7.25 ns | | | | met |
| Logic hold slack, slow and fast corners, 5% derate | at least 0 ns | 0.192 ns | | | | met |
| Logic routing and antenna violations | 0 | 0 | | | | met |
| Noise figure at tt (stretch) | at most 4.5 dB | 4.07 dB | | | | met |
| Mean LSB (stretch) | 3.5 to 6.5 mV | 5.36 mV | 4.45 mV | 6.15 mV | 6.54 mV | missed at ff_hot_rhigh, stretch |
| Window-centre offset sigma before trim at ff_hot, 30 samples (project row) | at most 2 mV | | | 1.21 mV | | met |
| Input pair saturation margin at the outer thresholds (project row) | at least 0 V | 0.448 V | 0.684 V | 0.159 V | 0.023 V | met |
| Offset search repeats outside its bracket (project row) | 1 in every sample | 1 | | 1 | | met |
| Registered codes unlike the latches' decoded decisions, convert, ramp and wake benches (project rows) | 0 | 0 | 0 | 0 | 0 | met |
| First code after READY at +33.5 mV unlike the settled code (project row) | 0 | 0 | 0 | 0 | 0 | met |
| Calibration time, CAL with EN to READY (project row) | at most 20 us | 3.98 us | 3.98 us | 3.98 us | 3.98 us | met |
| Largest trim after calibration, nominal devices (project row) | at most 30 units | 0 | 0 | 0 | 0 | met |
| DNL after calibration through VIN, 2 mismatch samples, every one (project row) | within ±0.5 LSB | -0.23 to 0.14 | | -0.20 to 0.29 | | met |
| Window-centre offset after calibration through VIN, 2 samples, every one (project row) | within ±1.5 mV | 0.38 mV | | 0.50 mV | | met |
| Registered codes unlike the latches' decisions, ramp after calibration, 2 samples (project row) | 0 | 0 | | 0 | | met |
| Kick at VIN behind 600 ohm, peak to peak (stretch, project row) | at most 5 mV | 25.0 mV | 11.5 mV | 41.0 mV | 34.5 mV | missed, not judged yet |
| Kick at VREF behind 10 ohm, peak to peak (stretch, project row) | at most 5 mV | 5.0 mV | 2.2 mV | 8.5 mV | 7.5 mV | missed, not judged yet |

The calibrated rows take their figures from the converter as it runs: the logic calibrates from power-up with
every latch on the preamplifier's outputs and VIN through 600 ohm, and a 224-clock ramp at the ramp bench's step
(0.075 LSB) follows. The bench that drove every latch from a source of its own and referred bisected thresholds to
VIN is retired, with its 15 per-comparator sigma rows, which held the preamplifier's offset and the ladder's gain.
Both samples at each corner kept every code, and their centres fell within the ramp step about 0 mV (0.375 mV at
tt, 0.497 mV at ff_hot), so the centre's spread after calibration is below what this ramp resolves. Each
comparator's sigma about its sample's fitted line needs the 30 samples of `make calibration-mismatch`, which has not
run; from the two samples of each corner that the bench ran earlier (doc/calibration_mismatch.rst) it reached
0.82 mV at tt and 0.75 mV at ff_hot against the 0.5 mV goal, with one ramp step adding about 0.11 to 0.14 mV rms.

### Run time

The whole signoff run took 357 CPU-minutes in the CI job of commit 56af978, 369 in that of commit 8abb64e and 390 in
that of commit 55e07a6 (user and system time of each `signoff run`, its children's included, as `make test` prints
it: 388.8 for signoff/soave.toml and 1.3 for signoff/soave_preamp.toml in the last job, which took 63 minutes on 8
cores and exited 0). That misses the 240 CPU-minutes that the project allows the run, so that it also fits CI's 120
minutes on 2 cores. After three recorded attempts it stands in signoff/pending (ci-time) as out of reach for the
present latch row, with 357 as its best figure. The table gives the minutes of every bench's runs in the three jobs
as `scripts/bench_minutes.py` reads them from signoff's run folders (each run's wall time, one thread a run and no
more runs than cores, so an upper bound of its CPU time), beside what the same benches of commit b84d1c3 took where
they were measured.

| Bench | Runs | Before (commit b84d1c3) | CI run of 56af978 | CI run of 8abb64e | CI run of 55e07a6 |
|---|---|---|---|---|---|
| offset | 30 samples at tt and 30 at ff_hot | 3.5 a sample (5 samples at tt, measured here) | 90.6 | 79.9 | 87.2 |
| ramp_calibrated | 2 samples at tt and 2 at ff_hot | 14 to 15 a sample, 20 samples, for the calibration bench it replaces (project record) | 74.5 | 72.7 | 79.1 |
| ramp | every corner | 47 to 50 a corner here at tt and ff_hot, 54 to 59 in a clean clone elsewhere | 69.2 | 81.6 | 81.7 |
| model | every corner | not measured alone; it held a second 256-clock transistor ramp | 40.6 | 53.4 | 56.6 |
| convert | every corner | not measured alone (a 128-clock ramp, 18.1 us) | 34.4 | 38.1 | 37.3 |
| kick | every corner | not measured at b84d1c3; 2.6 at tt with a 0.1 ns cap over the whole run, measured here | 9.6 | 9.7 | 8.9 |
| flow | once | not measured alone | 9.1 | 9.3 | 11.5 |
| sleep | every corner | not measured alone | 8.4 | 9.3 | 7.3 |
| wake | every corner | not measured alone | 8.0 | 5.4 | 9.0 |
| power | tt | not measured alone | 2.5 | 2.0 | 2.0 |
| noise, headroom, encoder | | not measured alone | 0.6 | 0.6 | 0.6 |
| signoff/soave_preamp.toml (DRC, LVS, extraction, noise) | | not measured alone | 1.0 | 1.2 | 1.3 |
| planted faults (sleep, noise and encoder rerun) | | not measured alone | 8.3 | 6.2 | 6.6 |
| total | | about 85 min on 8 cores for the job of commit e8ee7a9 | 357 | 369 | 390 |

The first attempt halved the macro's transients by three changes held by convergence runs
(doc/notes/transient-cost.rst): the extracted preamplifier's fingers joined by m, steps of at most 2 ns with gear at
reltol 2e-4, and reltol 1e-3 in the benches that read a ramp or a code. The model bench compares on a staircase of
150 to 180 clocks instead of a second 256-clock ramp. The second attempt found why the logic in d_cosim doubled a
transient's time points (ngspice cuts the truncation-error factor to 1 in a circuit with an XSPICE instance) and
tried xtrtol=7, but the ramps, the convert bench and the wake bench, which read thresholds or calibrate, had to keep
trtol 1, so it bought time only in the power and sleep benches; the offset search starts after 5 clocks with 5 ns
steps.
Its measured total is not below the first's, because the same work costs more or less with what runs beside it:
the ramp's four runs gave every transition of the earlier job and took 18% more time, and the model bench, which
did not change, 31% more. The third attempt cut the latch from 57 transistors to 43: one clock driver for the row in
place of 15 local gates, no SR latches, the latches' hold after CLK from the driver's slow edge (0.88 ns at ff_cold),
and 5 ns steps in the ramp. Its job took 390 minutes: the fewer transistors cost less per iteration, but the row
took more time points (the wake bench 5219 against 2781 at tt, the convert bench 22849 against 20299), and the
offset samples, 1.5 minutes each against 1.2, did not get cheaper; the flow, whose input did not change, took 11.5
minutes against 9.3. What is left is the trim, 20 of each latch's 43 transistors, whose range follows the latch's
offset (doc/notes/transient-cost.rst).

The logic's rows take no analog corner: its bench and reset test run once in Icarus, and its flow times its own
Liberty corners (ss_n40C_1v60 and ff_n40C_1v95, see the datasheet for why). The drawn preamplifier has a
configuration of its own, signoff/soave_preamp.toml, which passed in the same CI job: zero DRC errors in Magic and
in the kit's KLayout deck, LVS matched, capacitance extracted (54 587 um2), and its noise figure judged on the
extracted core alone, loaded by the latch row in reset.

Five planted faults were caught in that run. The pair's well tie left out fails LVS of the drawn core. The IBIAS
series switch with its gate on VDDA fails sleep_current (10.1 uA at ff_hot). Both bias mirror halves at W 1 um
instead of 10 um fail noise_figure at every corner (13.0 to 15.5 dB). The thermometer padded with the wrong end
bits fails the logic bench (308 failures), and so does the calibration's search with its kept and cleared branches
swapped (307 failures, every trim far from its best).

The real-number model (model/soave_model.sv) takes its gain, compression, tap differences, threshold scale,
noise and wake-up from block runs of the same corner in the model bench, which then compares its transitions with
the transistors' on a staircase that spends its clocks in a window of ±0.3 LSB about each of the model's levels,
at the ramp bench's step. It also carries each latch's trim, the calibration mode and a latch noise term, which the model
bench leaves at zero. Its noise is an estimate from .noise, a seeded Gaussian sequence sized from the integrated
density, because ngspice's devices are silent in transient. The INL by code density (make model-linearity,
doc/model_linearity.rst) and the uncalibrated mismatch yield (make model-yield, 7.1% at tt and 0.5% at ff_hot)
were made before the trim and have not run again. The model's yield with the calibrated residuals (make model-yield-calibrated) has not run yet.

Figures printed beside the rows and not judged: nf_outer_db 9.68 dB at tt (9.63, 9.76 and 9.73 dB at ss_cold,
ff_hot and ff_hot_rhigh), ready_ns 982.5 ns at every corner with EN 80 ns before a rising edge (READY follows EN by
950 to 1000 ns over EN's phase), the ladder midpoint less the output common mode, 1.2 mV at tt (7.4, -3.7 and
-4.8 mV), the sinks' margin over their saturation voltage at the outer thresholds, 8 mV at tt (53, -48 and -8 mV),
VDDA's current while the convert bench calibrates and while it converts after it, 0.478 and 0.475 mA at tt (0.436
and 0.432, 0.525 and 0.523, 0.521 and 0.518 mA), and the logic's power after the flow, 556 uW at the larger of its
two corners at the flow's default switching activity, which toggles the trim registers that hold still after a
calibration.

Every simulation of the macro runs with the gear method, because with the trapezoidal rule the middle latch changed
its decision from clock to clock at a fixed input (doc/notes/decision-convergence.rst). Transients cap their step at
2 ns (5 ns in the offset search) and run at reltol 2e-4, and the ramps, the convert bench and the wake bench at
1e-3, the settings that convergence runs against reltol 1e-4 and 0.5 ns steps chose: no offset sample moved, and no
ramp transition by more than one ramp step (doc/notes/transient-cost.rst). ngspice cuts the truncation-error factor
trtol from 7 to 1 in any circuit with an XSPICE instance; none of the bridges or d_cosim integrates a state, so the
power and sleep benches set xtrtol=7, the factor of every bench without the logic, while the ramps and the convert
and wake benches keep trtol 1 at reltol 1e-3. The sleep bench runs the trapezoidal rule at
reltol 1e-6, because gear's capacitor currents left a sub-nA mean current negative. The offset search runs in one
clocked transient after 5 clocks of settling, so it reads decisions with the ladder in its clocked steady state, and
it checks the levels one bracket width either side of its result at once and five clocks later. The crosswise middle
latch brought the offset sigma at ff_hot from 2.08 to 1.36 mV (doc/notes/centre-offset-hot.rst).

Before the offset trim, every block's shortest bench, the convert, headroom and ramp benches and the 30-sample
offset run ran at the eleven crossings of the supply, temperature, process and resistor ranges (doc/crossings.rst,
make crossings-full, commit e0ff577). The convert bench met at every crossing, and the offset sigma stayed between
0.63 and 1.38 mV. The thinnest margins there are the tail's 0.337 V at ss_cold against 0.3 V, the pair's 0.023 V
at ff_hot_rhigh against 0 V, and a mean LSB of 6.33 mV at ff, 1.62 V, 125 C with high resistors against the
stretch limit of 6.5 mV. The block bench's own margin for the preamplifier's output common mode is missed at five
crossings and stands in signoff/pending. The ramp at fs_hot once read the code's bit 2 low over four codes; three
reruns did not reproduce it (doc/notes/crossings-code-bit.rst), and the code path rows now guard every registered
code. Since the trim only the latch's block benches have run at the crossings (see the datasheet's Calibration
section), and the model bench has not run at the crossings.

## Ports

| Port | Dir | Description |
|---|---|---|
| VDDA, VSSA | supply | 1.62 to 1.98 V, every transistor block |
| VDDD, VSSD | supply | encoder |
| VIN | in | sensed output, 0.6 V, source impedance 600 ohm (the sense network) |
| VREF | in | 0.6 V reference, source impedance 10 ohm as every bench drives it. The window centre depends on both source impedances, because the latch row kicks both pins. |
| IBIAS | in | 10 uA into the macro, open while EN is low |
| CLK | in | 10 MHz, 50% duty cycle, rail to rail |
| EN | in | power-up, synchronous to CLK, changes while CLK is high |
| RST_N | in | encoder reset, active low, asserted asynchronously, released synchronously to CLK |
| CAL | in | starts a calibration on its rising edge registered with EN high; synchronous to CLK, changes while CLK is high |
| CODE[3:0] | out | signed code, -8 to +7 |
| READY | out | code valid, low while a calibration runs |

## Contents

| Path | What it holds |
|---|---|
| cells/ | one SPICE subcircuit for each block, with the reason for each size beside its devices (soave_preamp, soave_ladder, soave_latch, soave_bias), and cells/soave.spice, the top netlist typed out by scripts/make_top.py |
| layout/ | the Magic script that draws the preamplifier core from the kit's device generators |
| rtl/ | the logic in SystemVerilog: the encoder, the calibration and soave_logic, which joins them and decodes the trim lines; sim/ packs its ports into the vectors that d_cosim takes |
| model/ | the real-number model of the analog part with its trims, its ramp testbench, and the logic's self-checking bench and reset test |
| flow/ | the logic's configuration, constraints and hooks for the kit's stock OpenROAD flow |
| benches/ | ngspice testbenches for signoff, one for each figure; benches/blocks/ holds the blocks' own short benches, benches/model/ the model bench's block runs and its staircase |
| soave/ | measurement code: the noise integrator, the code reader and code path check, the DNL extractor, the model bench and code density, the reader of mismatch runs, the net names the top netlist shares, and the kit runner for block benches |
| signoff/ | the two signoff configurations (soave, the macro, and soave_preamp, the drawn core), the locked limits and the pending list |
| scripts/ | the top netlist's generator, the extracted core's finger joining, the noise sweep, the corner crossings, the logic's bench and flow runners, the model's linearity and yield runs, the calibration's mismatch run, the minutes of each bench's runs, and the datasheet and layout plots |
| doc/ | the datasheet, the design review, the corner crossings, the noise sweep of the input pair, the model's linearity and yield, the calibration's mismatch run, and the notes on design failures |
| tests/ | unit tests of the measurement code, their inputs (tests/cases) and the planted faults (tests/faults) |

## Use

The project needs `signoff`, the sign-off command of this machine, which runs every testbench of the macro at the
typical, slow and fast corners and at ff_hot_rhigh, checks DRC, LVS and extraction of the drawn core, and judges
each figure against the specification. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN
means that everything that failed is on the pending list in signoff/pending, which CI prints. It also needs
ngspice 45 with d_cosim, Icarus Verilog, Magic, Netgen, KLayout, OpenROAD-flow-scripts under FLOW_HOME
(/opt/orfs/flow by default) with OpenROAD and Yosys, Python 3 and the SKY130 kit under PDK_ROOT.

| Command | What it does |
|---|---|
| `make` | builds the encoder for d_cosim, the top netlist and the preamplifier's layout, then runs `signoff run` on signoff/soave_preamp.toml and signoff/soave.toml |
| `make test` | the same build, the unit tests, then both signoff runs; this is what CI runs |
| `make layout` | draws the preamplifier core into build/layout/ |
| `make extracted` | the drawn core extracted by `signoff extract`, and its fingers joined for the macro's benches, into build/extracted/ |
| `make noise-sweep` | the width sweep of the input pair (doc/noise_sweep.rst) |
| `make crossings` | block benches, convert and headroom at every crossing of the specification's ranges (doc/crossings.rst) |
| `make crossings-full` | the same with the ramp and the 30-sample offset mismatch run at every crossing |
| `make flow` | the encoder through the stock OpenROAD flow, into build/flow/ |
| `make model-linearity` | INL and DNL of the model by code density at the four corners (doc/model_linearity.rst) |
| `make model-yield` | the model's DNL yield over 1000 draws of comparator offsets at tt and ff_hot (doc/model_yield.rst) |
| `make calibration-mismatch` | the ramp after calibration over 30 mismatch samples at tt and ff_hot: each comparator's threshold sigma about its sample's fitted line, the centre's sigma, and each sample's DNL and missing codes (doc/calibration_mismatch.rst) |
| `make model-yield-calibrated` | the model's DNL yield with the residuals of `make calibration-mismatch`, beside the uncalibrated one (doc/model_yield.rst) |
| `make latch-offset-groups` | the latch's offset with mismatch on one device group at a time, 30 seeds at four corners (doc/latch_offset_groups.rst) |
| `make clock-delay` | the row clock's delays and the latches' hold after CLK at five corners, recorded at the head of benches/blocks/clock_delay.cir |
| `make datasheet-plots` | the datasheet's curves from the last signoff run in build/ |
| `python3 -m soave.kit benches/blocks/NAME.cir [CORNER]` | one block bench at one corner |

On a fresh machine, `bash .ci/run` installs what the project uses (make and a Python virtual environment under
build/ with pytest, and matplotlib for the noise sweep and the plots) and runs `make test`, the build with every
test. After it, `PATH=$PWD/build/venv/bin:$PATH make` runs the main job, the build and both signoff runs.
