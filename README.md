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
          IREF |     | VBP             | + SR latch         | CAL_ON    | SV, on CLK  |<-- RST_N
            +--+---+ |                 |                    |<----------|             |
            |      | |   +-----------+ +-^---------^------^-+<-- CLK -->+-------------+
 IBIAS ---->| bias |-+-->| ladder    |---+ taps    |      | VTRIM
 EN ------->| PD   |     | t(-7)..   |             | ENB  |
            +--+-+-+     +-----------+             |      |
               | +---------------------------------+      |
               +------------------------------------------+
```

A PMOS differential pair of gain 8 (pfet_01v8_lvt, its n-well on its common source) drives 15 StrongARM latches.
Its loads are res_high_po to VSSA, and degenerated NMOS sinks take a third of the pair current past them, so that
the output common mode sits at 0.36 V and the pair stays saturated at fast, hot corners. At ff_hot the low-side
sink leaves saturation at the outer thresholds themselves (48 mV short in the headroom bench), and the DNL rows
judge the compression that this adds.
Each latch has two PMOS input pairs and compares the preamplifier's output with a tap pair of a res_high_po
ladder fed from a tail-mirrored current, decides on the falling edge of CLK and holds its decision in an SR latch.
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
trims are registers on VDDD, cleared by RST_N and held while EN is low, so a later EN wakes calibrated. Until a
calibration has run the trims sit at zero and the converter works uncalibrated.
In power-down every bias node is held: VBP and the tail gates at VDDA, the IBIAS diode's gate and the sinks' gate
VSINK at VSSA.

The preamplifier core is drawn in Magic (layout/soave_preamp.tcl, doc/preamp_layout.png), 234 by 233 um, with its
pair as a two-row common centroid of 160 fingers with dummies in its own n-well. The ladder, the latches and the
bias block are simulated from their schematics with estimated wire loads.

The macro has no feedback amplifier and no self-biased block: the preamplifier is open loop and every bias is a
mirror of IBIAS from the chip. So the specification's checks of stability and start-up have no loop to judge, and
a loop added later needs its own row.

## Results

The figures below come from the CI run that `bash .ci/run` made in a fresh clone of commit a10e9d7 on 2026-12-26
on 8 cores (25 min 22 s for the whole job), in which both configurations ended in SIGNOFF PASS. The macro's rows
were simulated with the preamplifier from its extracted layout and the ladder, latches and bias block from their
schematics with estimated wire loads. A row is met where every corner it names meets its limit. The corner
ff_hot_rhigh (ff, 1.98 V, 125 C, resistors and capacitors high) is the project's own: it is the crossing of the
specification's ranges where the input pair has least room. doc/datasheet.rst gives each figure with its source.
A second CI run, of commit f1dcd34, which completed the datasheet, gave the same value in every row in 24 min 29 s.

| Row | Limit | tt | ss_cold | ff_hot | ff_hot_rhigh | Status |
|---|---|---|---|---|---|---|
| Converter function (code faults, 128-clock ramp) | 0 | 0 | 0 | 0 | 0 | met |
| Noise figure from 600 ohm, 100 kHz to 10 MHz | at most 6 dB | 4.08 dB | 3.42 dB | 4.81 dB | 4.51 dB | met |
| Window-centre offset sigma, 30 mismatch samples | at most 2 mV | 1.01 mV | | | | met |
| DNL, 256-clock ramp, nominal devices | within ±0.5 LSB | -0.08 to 0.13 | -0.02 to 0.05 | -0.07 to 0.19 | -0.13 to 0.27 | met |
| Wake-up to the first correct code, from power-down | at most 1000 ns | 480 ns | 580 ns | 480 ns | 480 ns | met |
| Analog current powered down | at most 2 uA | 0.0009 uA | 0.0005 uA | 0.014 uA | 0.014 uA | met |
| Active supply current at 10 MS/s | at most 0.6 mA | 0.451 mA | | | | met |
| Model transition levels against transistors | at most 0.3 LSB | 0.14 LSB | 0.07 LSB | 0.17 LSB | 0.16 LSB | met |
| Tail source-drain voltage across the window | at least 0.3 V | 0.728 V | 0.337 V | 1.167 V | 1.164 V | met |
| Encoder bench, failed checks (model and encoder in Icarus) | 0 | 0 of 1672 | | | | met |
| Encoder reset test, unknown output bits | 0 | 0 of 916 samples | | | | met |
| Encoder setup slack, slow and fast corners, 5% derate | at least 0 ns | 29.89 ns | | | | met |
| Encoder hold slack, slow and fast corners, 5% derate | at least 0 ns | 0.159 ns | | | | met |
| Encoder routing and antenna violations | 0 | 0 | | | | met |
| Noise figure at tt (stretch) | at most 4.5 dB | 4.08 dB | | | | met |
| Mean LSB (stretch) | 3.5 to 6.5 mV | 5.30 mV | 4.45 mV | 5.86 mV | 6.29 mV | met |
| Window-centre offset sigma at ff_hot, 30 samples (project row) | at most 2 mV | | | 1.36 mV | | met |
| Input pair saturation margin at the outer thresholds (project row) | at least 0 V | 0.448 V | 0.684 V | 0.159 V | 0.023 V | met |
| Offset search repeats outside its bracket (project row) | 1 in every sample | 1 | | 1 | | met |

The encoder's rows take no analog corner: its bench and reset test run once in Icarus, and its flow times its own
Liberty corners (ss_n40C_1v60 and ff_n40C_1v95, see the datasheet for why). The drawn preamplifier has a
configuration of its own, signoff/soave_preamp.toml, which passed in the same CI job: zero DRC errors in Magic and
in the kit's KLayout deck, LVS matched, capacitance extracted (54 587 um2), and a noise figure of 4.08 dB at tt,
3.43 dB at ss_cold and 4.82 dB at ff_hot for the extracted core alone, loaded by the latch row in reset.

Four planted faults were caught in that run. The pair's well tie left out fails LVS of the drawn core. The IBIAS
series switch with its gate on VDDA fails sleep_current (10.1 uA at ff_hot). Both bias mirror halves at W 1 um
instead of 10 um fail noise_figure at every corner (13.0 to 15.5 dB); on a patched copy the model bench's block
runs at tt gave the model a gain of 0.79 instead of 7.91 and an input noise of 48.7 uV instead of 12.4 uV, and the
bench then stopped with its bisection at an end. The thermometer padded with the wrong end bits fails the encoder
bench (136 failures).

The real-number model (model/soave_model.sv) takes its gain, compression, tap differences, threshold scale,
noise and wake-up from block runs of the same corner in the model bench, which then compares it with a transistor
ramp of its own. Its noise is an estimate from .noise, a seeded Gaussian sequence sized from the integrated
density, because ngspice's devices are silent in transient. On the model, outside CI, the INL by code density
over 32768 clocks lies within -0.12 and +0.15 LSB at tt, ss_cold and ff_hot and reaches +0.41 LSB at
ff_hot_rhigh (make model-linearity, doc/model_linearity.rst). With each latch's offset drawn from its 30-sample
transistor sigma, only 7.1% of 1000 draws at tt and 0.5% at ff_hot keep every DNL within ±0.5 LSB with no missing
code (make model-yield, doc/model_yield.rst). The specification judges DNL on nominal devices, and that row is
met, but the yield is far from what a product needs: it stands open in signoff/pending.

Figures printed beside the rows and not judged: nf_outer_db 9.69 dB at tt (9.63, 9.76 and 9.73 dB at ss_cold,
ff_hot and ff_hot_rhigh), ready_ns 982.5 ns at every corner with EN 80 ns before a rising edge (READY follows EN by
950 to 1000 ns over EN's phase), the ladder midpoint less the output common mode, 1 mV at tt (7, -4 and -5 mV),
the sinks' margin over their saturation voltage at the outer thresholds, 8 mV at tt (53, -48 and -8 mV), and the
encoder's power after the flow, 22.5 uW at the larger of its two corners.

Every simulation of the macro runs with the gear method at reltol 1e-4, because at the default trapezoidal rule
and reltol of 1e-3 the middle latch changed its decision from clock to clock at a fixed input. Convergence runs
against reltol 1e-5 moved no offset sample and one ramp transition by one ramp step
(doc/notes/decision-convergence.rst). The sleep bench runs the trapezoidal rule at reltol 1e-6, because gear's
capacitor currents left a sub-nA mean current negative. The offset search runs in one clocked transient after 8
clocks of settling, so it reads decisions with the ladder in its clocked steady state, and it checks the levels one
bracket width either side of its result at once and five clocks later. The crosswise middle latch brought the
offset sigma at ff_hot from 2.08 to 1.36 mV (doc/notes/centre-offset-hot.rst).

Every block's shortest bench, the convert, headroom and ramp benches and the 30-sample offset run have run at the
eleven crossings of the supply, temperature, process and resistor ranges (doc/crossings.rst, make crossings-full,
69 min on 8 cores). The convert bench met at every crossing, and the offset sigma stayed between 0.63 and 1.38 mV.
The thinnest margins there are the tail's 0.337 V at ss_cold against 0.3 V, the pair's 0.023 V at ff_hot_rhigh
against 0 V, and a mean LSB of 6.33 mV at ff, 1.62 V, 125 C with high resistors against the stretch limit of
6.5 mV. The ramp at fs_hot read the code's bit 2 low over four codes (DNL 1.39 LSB) although the same deck had
read every code in an earlier run, and the block bench's own margin for the preamplifier's output common mode is
missed at five crossings. Both stand in signoff/pending with the mismatch yield. The model bench has not run at the
crossings.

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
| rtl/ | the encoder in SystemVerilog; sim/ packs its ports into the two vectors that d_cosim takes |
| model/ | the real-number model of the analog part, its ramp testbench, and the encoder's self-checking bench and reset test |
| flow/ | the encoder's configuration, constraints and hooks for the kit's stock OpenROAD flow |
| benches/ | ngspice testbenches for signoff, one for each figure; benches/blocks/ holds the blocks' own short benches, benches/model/ the model bench's block runs |
| soave/ | measurement code: the noise integrator, the code reader, the DNL extractor, the model bench and code density, and the kit runner for block benches |
| signoff/ | the two signoff configurations (soave, the macro, and soave_preamp, the drawn core), the locked limits and the pending list |
| scripts/ | the top netlist's generator, the noise sweep, the corner crossings, the encoder's bench and flow runners, the model's linearity and yield runs, and the datasheet and layout plots |
| doc/ | the datasheet, the design review, the corner crossings, the noise sweep of the input pair, the model's linearity and yield, and the notes on design failures |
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
| `make noise-sweep` | the width sweep of the input pair (doc/noise_sweep.rst) |
| `make crossings` | block benches, convert and headroom at every crossing of the specification's ranges (doc/crossings.rst) |
| `make crossings-full` | the same with the ramp and the 30-sample offset mismatch run at every crossing |
| `make flow` | the encoder through the stock OpenROAD flow, into build/flow/ |
| `make model-linearity` | INL and DNL of the model by code density at the four corners (doc/model_linearity.rst) |
| `make model-yield` | the model's DNL yield over 1000 draws of comparator offsets at tt and ff_hot (doc/model_yield.rst) |
| `make calibration-mismatch` | every comparator's threshold after calibration over 30 mismatch samples at tt and ff_hot (doc/calibration_mismatch.rst) |
| `make calibrated-ramps` | the ramp after calibration over 10 mismatch samples at tt and ff_hot, DNL and missing codes of each (doc/calibrated_ramps.rst) |
| `make model-yield-calibrated` | the model's DNL yield with the residuals of `make calibration-mismatch`, beside the uncalibrated one (doc/model_yield.rst) |
| `make datasheet-plots` | the datasheet's curves from the last signoff run in build/ |
| `python3 -m soave.kit benches/blocks/NAME.cir [CORNER]` | one block bench at one corner |

On a fresh machine, `bash .ci/run` installs what the project uses (make and a Python virtual environment under
build/ with pytest, and matplotlib for the noise sweep and the plots) and runs `make test`, the build with every
test. After it, `PATH=$PWD/build/venv/bin:$PATH make` runs the main job, the build and both signoff runs.
