# SOAVE

SOAVE is a 4-bit windowed flash ADC, built as a hard macro in SKY130 on 1.8 V devices for the digital voltage loop
of a buck controller. It codes the difference between the sensed output (VIN, 0.6 V through the sense network's
600 ohm) and the 0.6 V reference (VREF) at 10 MS/s as a signed code from -8 to +7 with a 5 mV LSB, so its 15
thresholds sit at (k - 8) x 5 mV for k = 1 to 15. It runs from 1.62 to 1.98 V over -40 to 125 C. Clock, reference
and a 10 uA bias current come from the chip.

```
            +-----------+  OUTP, OUTN  +--------------------+  T[15:1]  +------------+
 VIN  ----->| preamp    |------------->| 15 x StrongARM     |---------->| encoder    |--> CODE[3:0]
 VREF ----->| gain 8    |              | + SR latch         |           | SV, on CLK |--> READY
            +--+-----+--+              | + clock gate       |<-- CLK -->|            |
          IREF |     | VBP             +----^---------^-----+           +------------+
            +--+---+ |   +-------------+    |         | ENB
 IBIAS ---->| bias |  +->| ladder      |----+ taps    |
 EN ------->| PD   |     | t(-7)..t(+7)|              |
            +--+---+     +-------------+              |
               +--------------------------------------+
```

A PMOS differential pair of gain 8 (pfet_01v8_lvt, its n-well on its common source) drives 15 StrongARM latches.
Its loads are res_high_po to VSSA, and degenerated NMOS sinks take a third of the pair current past them, so that
the output common mode sits at 0.36 V and the pair stays saturated at fast, hot corners.
Each latch has two PMOS input pairs and compares the preamplifier's output with a tap pair of a res_high_po
ladder fed from a tail-mirrored current, decides on the falling edge of CLK and holds its decision in an SR latch.
The encoder applies three-input majority bubble correction, counts the ones less 8 and registers the two's
complement code on the rising edge. READY rises on the tenth rising edge at which EN is registered high.

## Results

Every figure below comes from one `signoff run signoff/soave.toml` of commit f70d7f7, run by `bash .ci/run` in a
fresh clone on 2026-12-25 on 8 cores (25 min 1 s). Every block was simulated from its schematic netlist with
estimated wire loads, because no block is drawn yet. A row is met where every corner it names meets its limit. The
corner ff_hot_rhigh (ff, 1.98 V, 125 C, resistors and capacitors high) is the project's own: it is the crossing of
the specification's ranges where the input pair has least room.

| Row | Limit | tt | ss_cold | ff_hot | ff_hot_rhigh | Status |
|---|---|---|---|---|---|---|
| Converter function (code faults, 128-clock ramp) | 0 | 0 | 0 | 0 | 0 | met |
| Noise figure from 600 ohm, 100 kHz to 10 MHz | at most 6 dB | 4.02 dB | 3.37 dB | 4.75 dB | 4.47 dB | met |
| Window-centre offset sigma, 30 mismatch samples | at most 2 mV | 1.76 mV | | | | met |
| DNL, 256-clock ramp | within ±0.5 LSB | -0.09 to 0.20 | -0.03 to 0.04 | -0.06 to 0.20 | -0.13 to 0.26 | met |
| Wake-up to the first correct code | at most 1000 ns | 380 ns | 380 ns | 380 ns | 380 ns | met |
| Analog current powered down | at most 2 uA | 0.005 uA | 0.010 uA | 0.017 uA | 0.017 uA | met |
| Active supply current at 10 MS/s | at most 0.6 mA | 0.451 mA | | | | met |
| Tail source-drain voltage across the window | at least 0.3 V | 0.727 V | 0.336 V | 1.166 V | 1.164 V | met |
| Model transition levels against transistors | at most 0.3 LSB | | | | | pending, no model yet |
| Encoder bench, reset test, flow slack and routing | | | | | | pending, not built yet |
| Noise figure at tt (stretch) | at most 4.5 dB | 4.02 dB | | | | met |
| Mean LSB (stretch) | 3.5 to 6.5 mV | 5.33 mV | 4.49 mV | 5.83 mV | 6.32 mV | met |
| Input pair saturation margin at the outer thresholds (project row) | at least 0 V | 0.448 V | 0.685 V | 0.159 V | 0.023 V | met |
| Offset search repeats its bracket (project row) | 1 in every sample | 1 | | | | met |

Figures printed beside the rows and not judged: nf_outer_db 9.7 dB at tt (9.6, 9.7 and 9.6 dB at ss_cold, ff_hot
and ff_hot_rhigh), ready_ns 982.5 to 982.6 ns, the ladder midpoint less the output common mode, 1 mV at tt
(8, -4 and -5 mV), and the sinks' margin over their saturation voltage at the outer thresholds, -8 mV at tt (36,
-63 and -28 mV): a little past the outer thresholds the sinks leave saturation at all but the cold corner, and the
DNL rows judge the compression that adds. The planted fault, the IBIAS series switch with its gate on VDDA, fails
the sleep_current row as it should.

The active current rose from 0.424 to 0.451 mA and the noise figure at tt from 3.65 to 4.02 dB when the sinks went
in (the run of bfc5d8d against the run of e6d7f2c), the price of keeping the pair saturated at ff_hot_rhigh. Every part of
the specification that is not built yet stands in signoff/pending: the real-number model, the encoder's own bench
and flow, the drawn preamplifier core and three of the four planted faults. So does one open question about the
offset row: near its threshold the middle comparator's decision at a fixed input changes from cycle to cycle, so
the offset depends on which decision the search reads (the third, here; the second gave a sigma of 1.60 mV). The
transient benches run with ngspice's KLU solver, which cut CI from 29 min 26 s (run of e6d7f2c, default solver) to
25 min. The solver alone moved one transition of the tt ramp by one ramp step and 10 of the 30 offset samples by
up to 1.2 mV (sigma 1.73 mV before), which points the same way. The datasheet is doc/datasheet.rst.

## Ports

| Port | Dir | Description |
|---|---|---|
| VDDA, VSSA | supply | 1.62 to 1.98 V, every transistor block |
| VDDD, VSSD | supply | encoder |
| VIN | in | sensed output, 0.6 V through 600 ohm |
| VREF | in | 0.6 V reference |
| IBIAS | in | 10 uA into the macro, open while EN is low |
| CLK | in | 10 MHz, 50% duty cycle, rail to rail |
| EN | in | power-up, synchronous to CLK, changes while CLK is high |
| RST_N | in | encoder reset, active low, asynchronous |
| CODE[3:0] | out | signed code, -8 to +7 |
| READY | out | code valid |

## Contents

| Path | What it holds |
|---|---|
| cells/ | one SPICE subcircuit for each block, with the reason for each size beside its devices (soave_preamp, soave_ladder, soave_latch, soave_bias), and cells/soave.spice, the top netlist typed out by scripts/make_top.py |
| rtl/ | the encoder in SystemVerilog; sim/ packs its ports into the two vectors that d_cosim takes |
| benches/ | ngspice testbenches for signoff, one for each figure; benches/blocks/ holds the blocks' own short benches |
| soave/ | measurement code: the noise integrator, the code reader and the DNL extractor, and the kit runner for block benches |
| signoff/ | the signoff configuration, the locked limits and the pending list |
| doc/ | the design review, the noise sweep of the input pair, the datasheet and the notes on design failures |
| tests/ | unit tests of the measurement code, their inputs (tests/cases) and the planted fault (tests/faults) |

## Use

The project needs `signoff`, the sign-off command of this machine, which runs every testbench at the typical, slow
and fast corners and at ff_hot_rhigh, and judges each figure against the specification. Only a run whose last line is SIGNOFF PASS is
signed off. SIGNOFF OPEN means that everything that failed is on the pending list in signoff/pending, which CI
prints. It also needs ngspice 45 with d_cosim, Icarus Verilog, Python 3 and the SKY130 kit under PDK_ROOT.

| Command | What it does |
|---|---|
| `make` | builds the encoder for d_cosim and the top netlist, then runs `signoff run signoff/soave.toml` |
| `make test` | the same build, the unit tests, then the signoff run; this is what CI runs |
| `make noise-sweep` | the width sweep of the input pair (doc/noise_sweep.rst) |
| `python3 -m soave.kit benches/blocks/NAME.cir [tt, ss_cold or ff_hot]` | one block bench at one corner |

On a fresh machine, `bash .ci/run` installs what the project uses (make, pytest, and matplotlib for the noise sweep and the datasheet plots) and runs `make test`.
