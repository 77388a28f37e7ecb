SOAVE datasheet
===============

SOAVE is a 4-bit windowed flash ADC for the digital voltage loop of a buck controller. It codes VIN - VREF at
10 MS/s as a signed code from -8 to +7 with a 5 mV LSB, centred on the 0.6 V reference. The macro is built in
SKY130 on 1.8 V devices, with a synthesised encoder on the chip's digital supply.

Unless a line names another run, every figure on this page comes from the CI run of commit 56af978, made by
``bash .ci/run`` in a fresh clone on 2026-12-26 on 8 cores (58 min), in which signoff/soave_preamp.toml and
signoff/soave.toml both ended in SIGNOFF PASS.
Each figure says where it comes from:

- transistors, extracted: the preamplifier core simulated from its extracted layout, with the ladder, latches and
  bias block from their schematics with estimated wire loads (every transistor row of the macro);
- extracted core alone: the preamplifier's own configuration, signoff/soave_preamp.toml;
- model: the real-number SystemVerilog model in Icarus, with the parameters of the same corner's block runs;
- flow: the encoder after the kit's stock OpenROAD flow on sky130hd.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Value
   * - VDDA, VDDD
     - 1.62 to 1.98 V
   * - Junction temperature
     - -40 to 125 C
   * - VREF
     - 0.6 V
   * - VIN source resistance
     - 600 ohm (sense network)
   * - IBIAS
     - 10 uA sourced into the pin, open while EN is low
   * - CLK
     - 10 MHz, 50% duty cycle, rail to rail

Ports and timing
----------------

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - VDDA, VSSA
     - supply
     - analog supply, every transistor block
   * - VDDD, VSSD
     - supply
     - encoder
   * - VIN
     - in
     - sensed output, 0.6 V, source impedance 600 ohm (the sense network)
   * - VREF
     - in
     - 0.6 V reference, source impedance 10 ohm as the benches drive it; the window centre depends on both
       source impedances, because the latch row kicks both pins
   * - IBIAS
     - in
     - 10 uA bias current
   * - CLK
     - in
     - conversion clock; the latches decide after its falling edge and reset about 1 ns after its rising edge
   * - EN
     - in
     - power-up, synchronous to CLK, must change while CLK is high
   * - RST_N
     - in
     - logic reset, clears the code, READY and every trim, active low, asserted asynchronously; its release must be synchronous to CLK, since the
       flow times recovery and removal against it
   * - CAL
     - in
     - starts a calibration at the rising edge of CLK that registers it high after a registered low, with EN
       registered high; synchronous to CLK, must change while CLK is high; run again after a change of temperature
       or supply (see Calibration)
   * - CODE[3:0]
     - out
     - two's complement code, positive for VIN above VREF, registered on the rising edge of CLK
   * - READY
     - out
     - code valid, low while a calibration runs

The latches decide on the falling edge of CLK and the encoder registers the code on the next rising edge, so a
code appears half a clock after its sample and holds for one period. READY rises on the tenth rising edge at
which EN is registered high, counting that edge, so its delay after EN is 950 ns when EN rises just before the
falling edge of CLK and 1000 ns when it rises just after the rising edge (9.5 to 10 periods at 10 MHz). It falls
on the first rising edge at which EN is registered low. In the wake bench EN rises 80 ns before a rising edge,
and READY followed 982.5 ns after it at every corner (transistors, extracted, with the encoder co-simulated).
RST_N clears the code, READY and the trims at once, without a clock edge. A calibration holds READY low from the
edge that registers CAL until 2 clocks after the latches' inputs return to the preamplifier, 40 clocks in all when
CAL rises with EN and 31 when the converter is already awake (see Calibration). The encoder's bench checks these
behaviours, READY at both ends of CLK's high phase among them (see Encoder).

Electrical characteristics
--------------------------

The corners are tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -40 C, resistors and capacitors high), ff_hot (ff,
1.98 V, 125 C, low) and ff_hot_rhigh (ff, 1.98 V, 125 C, high), where the input pair has least room. Every judged
row below is met at each corner it names. The kick rows are stretch rows, printed and not judged yet. The figures
come from the CI run of commit 55e07a6 (the latch row on one clock driver without SR latches); the noise figures,
the tail and pair margins, the code-path rows and the calibration time were the same to the digits shown in the run
of 56af978. The mean LSB at ff_hot_rhigh is over its stretch limit (design review R3).

.. list-table::
   :header-rows: 1

   * - Parameter
     - Source
     - tt
     - ss_cold
     - ff_hot
     - ff_hot_rhigh
     - Limit
   * - Code faults over a 64-clock ramp after calibration (missing codes, reversals, wrong end codes)
     - transistors, extracted
     - 0
     - 0
     - 0
     - 0
     - 0
   * - Noise figure from 600 ohm, 100 kHz to 10 MHz, middle comparator
     - transistors, extracted
     - 4.07 dB
     - 3.42 dB
     - 4.80 dB
     - 4.51 dB
     - 6 dB (4.5 dB stretch at tt)
   * - Noise figure of the extracted core alone
     - extracted core alone
     - 4.08 dB
     - 3.43 dB
     - 4.82 dB
     - -
     - 6 dB
   * - Noise figure at the outer comparators (not judged)
     - transistors, extracted
     - 9.68 dB
     - 9.63 dB
     - 9.76 dB
     - 9.73 dB
     - -
   * - Window-centre offset sigma before trim, 30 mismatch samples
     - transistors, extracted
     - 0.89 mV
     - -
     - -
     - -
     - 2 mV
   * - Window-centre offset sigma before trim at ff_hot, 30 mismatch samples
     - transistors, extracted
     - -
     - -
     - 1.21 mV
     - -
     - 2 mV
   * - DNL on a 256-clock ramp, nominal devices
     - transistors, extracted
     - -0.09 to 0.19 LSB
     - -0.02 to 0.05 LSB
     - -0.11 to 0.21 LSB
     - -0.09 to 0.37 LSB
     - ±0.5 LSB
   * - Mean LSB
     - transistors, extracted
     - 5.36 mV
     - 4.45 mV
     - 6.15 mV
     - 6.54 mV
     - 3.5 to 6.5 mV (stretch)
   * - Model transition levels against a transistor staircase, largest difference
     - model and transistors, extracted
     - 0.07 LSB
     - 0.07 LSB
     - 0.16 LSB
     - 0.23 LSB
     - 0.3 LSB
   * - Wake-up from power-down to the first correct code at -2.5 mV
     - transistors, extracted
     - 480 ns
     - 580 ns
     - 480 ns
     - 480 ns
     - 1 us
   * - VDDA current, converting at -2.5 mV
     - transistors, extracted
     - 0.474 mA
     - -
     - -
     - -
     - 0.6 mA at tt
   * - VDDA current, powered down, CLK running
     - transistors, extracted
     - 0.0007 uA
     - 0.0008 uA
     - 0.0156 uA
     - 0.0156 uA
     - 2 uA
   * - Tail source-drain voltage across the window
     - transistors, extracted
     - 0.728 V
     - 0.337 V
     - 1.167 V
     - 1.164 V
     - 0.3 V
   * - Input pair saturation margin at the outer thresholds
     - transistors, extracted
     - 0.448 V
     - 0.684 V
     - 0.159 V
     - 0.023 V
     - 0 V
   * - Registered codes unlike the latches' decoded decisions, convert, ramp and wake benches
     - transistors, extracted, logic co-simulated
     - 0
     - 0
     - 0
     - 0
     - 0
   * - First code after READY at +33.5 mV against the settled code
     - transistors, extracted, logic co-simulated
     - 0
     - 0
     - 0
     - 0
     - 0
   * - Calibration time from CAL, rising with EN, to READY
     - transistors, extracted, logic co-simulated
     - 3.98 us
     - 3.98 us
     - 3.98 us
     - 3.98 us
     - 20 us
   * - Largest trim after calibration, nominal devices
     - transistors, extracted, logic co-simulated
     - 0 units
     - 0 units
     - 0 units
     - 0 units
     - 30 units
   * - Kick at VIN behind 600 ohm, peak to peak (not judged)
     - transistors, extracted
     - 25.0 mV
     - 11.5 mV
     - 41.0 mV
     - 34.5 mV
     - 5 mV (stretch)
   * - Kick at VREF behind 10 ohm, peak to peak (not judged)
     - transistors, extracted
     - 5.0 mV
     - 2.2 mV
     - 8.5 mV
     - 7.5 mV
     - 5 mV (stretch)

   * - VDDA current while the convert bench calibrates, and while it converts after (not judged)
     - transistors, extracted
     - 0.477, 0.474 mA
     - 0.435, 0.432 mA
     - 0.522, 0.521 mA
     - 0.518, 0.516 mA
     - -
   * - Ladder midpoint less the preamplifier's output common mode (not judged)
     - transistors, extracted
     - 1.2 mV
     - 7.4 mV
     - -3.7 mV
     - -4.8 mV
     - -
   * - Low-side sink margin over its saturation voltage at the outer thresholds (not judged)
     - transistors, extracted
     - 8 mV
     - 53 mV
     - -48 mV
     - -8 mV
     - -

The noise figure is the preamplifier's, estimated from .noise with the latches held in reset, because ngspice has
no periodic noise analysis and its devices are silent in transient. The comparators' own decision noise is not in
it, nor in the model's input noise; the model carries a latch noise term of its own, which the model bench leaves
at zero and the encoder's bench sets to test the calibration's votes. The offset sigma is taken over 30 fixed-seed mismatch samples, each searched to 0.375 mV in the
clocked steady state and checked one bracket width either side at once and five clocks later. The LSB follows
1/(gm/ID) of the input pair and so grows with absolute temperature under the constant bias current. Every
simulation of the macro runs with the gear method, transients with steps of at most 2 ns (5 ns in the offset
search and the uncalibrated ramp) at reltol 2e-4, and the ramps, the convert bench and the wake bench at 1e-3 with the truncation-error
factor trtol at 1, which ngspice sets wherever the logic runs; the power and sleep benches keep the analog factor
of 7 (xtrtol); the sleep bench runs the trapezoidal rule at reltol 1e-6 (doc/notes/decision-convergence.rst,
doc/notes/transient-cost.rst). The preamplifier's extraction is simulated with its parallel fingers joined by m,
its capacitances, junctions and mismatch area unchanged.

Calibration
-----------

Every latch carries an offset trim of 31 units either way. A unit is a PMOS source of 0.42 by 2 um on VDDA behind
its own switch, its gate on VTRIM, a 64-unit diode in the bias block that carries 11.2 uA, so a unit carries
0.175 uA. Bits of 1, 2, 4, 8 and 16 units feed XN to raise the threshold or XP to lower it. Their drains stay on
XN and XP in every state and each bit is switched at its source, because the threshold moves about 40 mV for each
fF on those nodes, more than a trim current moves it (doc/notes/latch-trim-capacitance.rst). The trim lines are
active low and come from the logic, decoded from a sign and a 5-bit magnitude a latch. In power-down VTRIM is held
at VDDA, so every source is off.

For the calibration every latch's signal pair is switched onto its own tap pair by NMOS switches of 1 by 0.15 um,
so that both pairs see one node pair at the operating common mode. The middle latch, which takes the outputs
crosswise, then sees OUTN and OUTP on both pairs. The tap pair passes through matched switches that are always on,
so both pairs see the same series resistance and kick.

The trim's step and range at the latch's input, from the latch_trim block bench (``python3 -m soave.kit
benches/blocks/latch_trim.cir CORNER``, schematic, the bias block's diode at its current, run on commit b328021
with the changes of the next commit: the latch on the row's clock, without its SR latch). The bench bisects the
threshold at codes 0, ±1, ±8, 16, 24 and ±31.

.. list-table::
   :header-rows: 1

   * - Corner
     - Threshold at code 0
     - Step, code 0 to +1 and to -1
     - Step, codes 8 to 31
     - Range, 31 units
   * - tt
     - -0.12 mV
     - 3.2 and 3.2 mV
     - 3.5 mV
     - ±107 mV
   * - ss_cold
     - -0.04 mV
     - 3.2 and 3.1 mV
     - 3.7 mV
     - ±112 mV
   * - ff_hot
     - -0.51 mV
     - 1.6 and 0.5 mV
     - 2.5 mV
     - ±72 mV

At ff_hot, where the preamplifier's gain is least (6.5), a step of 2.5 mV is 0.38 mV (0.08 LSB) at VIN, and the
range is 4.8 times the latch's 14.8 mV offset sigma there, a figure taken on the latch with its own clock gate and
SR latch (make latch-offset-groups has not been rerun on the present latch). The eleven crossings of the
specification's ranges, run on that earlier latch, gave steps of 1.9 to 4.7 mV and ranges of at least ±67.5 mV (ff,
1.98 V, -40 C); they have not been rerun on the present latch.

A calibration starts at a rising edge of CLK that registers CAL high after a registered low, with EN registered
high. The logic first waits for READY's wake count, so CAL may rise with EN. It then sets CAL_ON, waits 8 clocks for
the inputs and the ladder, and searches all 15 trims at once: the sign from one decision at zero trim, then each
magnitude bit from 16 down, kept while the latch keeps its polarity at zero trim, one decision a step. Two votes of
7 decisions then correct the result by one step, first at the trim found and then one step further out. After 2
more clocks with the inputs back on the preamplifier READY follows the encoder again. The calibration takes 40
clocks from CAL to READY when CAL rises with EN and 31 when the converter is awake. EN low during a calibration
stops it and clears every trim. Trims are registers on VDDD, cleared by RST_N and kept through power-down, but a
calibration holds only at the temperature and supplies at which it ran, so CAL must run again after either changes.

The search tolerates a comparator whose decisions near its toggle point are random, because a single decision far
from the toggle point is reliable and the votes correct what a noisy one leaves. In the encoder's bench, with each
comparator's offset drawn at 15 mV sigma at the latch, trim steps of 2.5 mV within ±10% and the model's latch noise
at 0.3 step rms, every trim of 40 further seed pairs ended within one step of the best trim (0 of 2400 more than a
step away).

On transistors the calibrated figures come from the converter as it runs: the bias block, the preamplifier, the
ladder and the 15 latches on the preamplifier's outputs, with the logic co-simulated, VIN through 600 ohm and VREF
through 10 ohm. The logic calibrates from power-up (CAL with EN), and a ramp at the ramp bench's step, 224 clocks
over ±42 mV x T / 300.15 K, then starts at 4.4 us, 0.2 us after READY (benches/ramp_calibrated.sp). The transitions give the DNL against the mean step, the
window-centre offset (the transition to code 0) and every code, and the registered codes are checked against the
latches' decisions. These rows run 2 mismatch samples at tt and 2 at ff_hot in CI, every sample held, because each
sample is a 27 us transient of the macro with its logic.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt, 2 samples
     - ff_hot, 2 samples
     - Limit
   * - DNL against the mean step after calibration, every sample
     - -0.222 to 0.202 LSB
     - -0.250 to 0.188 LSB
     - ±0.5 LSB
   * - Missing codes
     - 0
     - 0
     - 0
   * - Window-centre offset after calibration, every sample
     - 0.0019 mV
     - 0.0025 mV
     - ±1.5 mV
   * - Registered codes unlike the latches' decoded decisions
     - 0
     - 0
     - 0

Every centre fell within the ramp step about 0 mV (0.375 mV at tt, 0.497 mV at ff_hot), so a centre sigma below a
step cannot be read from this ramp. The same bench with 256 clocks over ±48 mV x T / 300.15 K, run with ``signoff
sim`` on commit f94d79f with the changes of the next commit, gave the same DNL ranges at tt and -0.250 to 0.250 LSB
at ff_hot.

``make calibration-mismatch`` runs the same bench over 30 samples at tt and ff_hot and gives, for each
comparator, the sigma over the samples of its threshold less its sample's fitted line (each sample's 15 transitions
fitted by least squares to a + b (k - 8), so that its offset and gain, and then the nominal transfer's own bow,
drop out), with 0.5 mV as the goal, and the centre's sigma (doc/calibration_mismatch.rst). That record has not run
at 30 samples. Read from the two samples of each corner of the 256-clock runs just named, the residual sigma reached 0.82 mV at tt (5 comparators of
15 over 0.5 mV) and 0.75 mV at ff_hot (one over), and one ramp step alone adds about 0.11 to 0.14 mV rms to each.

A calibration made at 27 C and 1.8 V and used at ff_hot has been seen to leave a missing code at the window centre
on a mismatch sample of the macro through VIN; the same sample calibrated at ff_hot kept every code. The drift rows
through VIN are not built, and the model's yield with the calibrated residuals (``make model-yield-calibrated``)
has not run.

Real-number model
-----------------

The model (model/soave_model.sv) has the analog part's ports, with real-valued supplies and inputs. Its
preamplifier output is swing x tanh(gain x (VIN - VREF) / swing), with one swing for each sign of the input.
Comparator k decides on the falling edge of CLK whether that output exceeds scale x tap(k) + offset(k), where
tap(k) is its tap difference in the clocked steady state, and holds the decision while EN is low. The input-
referred noise is an estimate from .noise, because ngspice's devices are silent in transient: one draw a decision
from a seeded Gaussian sequence whose sigma is the macro's own input-referred noise integrated over 100 kHz to
10 MHz. After EN rises its decisions are unknown for the wake delay, and the preamplifier output then settles with
the wake time constant.

The model bench takes every parameter from block runs of the same corner through signoff's models and netlists:
the .dc transfer and .noise of the analog part with the latches in reset, a clocked transient that reads the taps
after 8 clocks and bisects comparator 15 to 0.08 mV for the scale, and a transient from power-down for wake-up.
The model and the analog part of the transistors then run on one staircase of the input, which spends its clocks
in a window of ±0.3 LSB about each of the model's predicted transitions, at the ramp bench's step, and jumps
between the windows. Both sets of transitions are read the same way, the transistors' from the thermometer, and
a transistor transition outside its window reads as an error of at least 0.3 LSB, because the next level is the
next window's first. The offsets are zero in these runs.

.. list-table::
   :header-rows: 1

   * - Parameter (model bench)
     - tt
     - ss_cold
     - ff_hot
     - ff_hot_rhigh
   * - Gain
     - 7.908
     - 9.372
     - 6.517
     - 8.375
   * - Swing, positive and negative inputs (V)
     - 0.905, 0.914
     - 1.040, 1.086
     - 0.723, 0.695
     - 0.843, 0.626
   * - Threshold scale
     - 1.090
     - 1.008
     - 1.114
     - 1.074
   * - Input-referred noise, 100 kHz to 10 MHz (uV rms)
     - 12.4
     - 9.6
     - 16.3
     - 15.4
   * - Wake delay and time constant (ns)
     - 328, 14
     - 370, 89
     - 277, 7
     - 248, 102
   * - Largest transition difference against transistors (LSB)
     - 0.07
     - 0.07
     - 0.17
     - 0.24

Linearity by code density
-------------------------

The model and the encoder ran on a rising ramp of 32768 clocks over ±48 mV x T / 300.15 K, with the parameters of
each corner's model bench in the CI run above and its noise from seed 1 (``make model-linearity``,
doc/model_linearity.rst). Every inner code had at least 1430 hits. DNL is each inner code's count over the mean of
the 14 inner codes less one, and INL its running sum at the code's upper transition.

.. list-table::
   :header-rows: 1

   * - Corner
     - DNL (LSB)
     - INL (LSB)
   * - tt
     - -0.036 to +0.061
     - -0.098 to +0.093
   * - ss_cold
     - -0.023 to +0.044
     - -0.074 to +0.061
   * - ff_hot
     - -0.049 to +0.088
     - -0.124 to +0.145
   * - ff_hot_rhigh
     - -0.085 to +0.238
     - -0.091 to +0.408

.. image:: model_dnl_inl.png

The bow of the INL is the preamplifier's compression, which widens the outer codes, and at ff_hot_rhigh the
stronger compression of negative inputs tilts it.

Mismatch yield
--------------

With each comparator's offset drawn from the sigma of 30-sample transistor mismatch runs of the latch and the
preamplifier, 1000 seeded draws of the model at each corner gave these shares of converters with every DNL within
±0.5 LSB and no missing code (``make model-yield``, doc/model_yield.rst, parameters from the CI run above).

.. list-table::
   :header-rows: 1

   * - Corner
     - Latch offset sigma, at its input
     - Same, referred to VIN
     - Good converters
     - Median worst abs(DNL)
   * - tt
     - 11.4 mV
     - 1.45 mV
     - 7.1%
     - 0.75 LSB
   * - ff_hot
     - 14.8 mV
     - 2.26 mV
     - 0.5%
     - 0.96 LSB

These shares miss what a product needs. The specification judges DNL on nominal devices only, and that row is
met, but the latch's offset over the preamplifier's gain of 8 leaves each threshold with a sigma of 0.27 LSB at
tt. The case stands open in signoff/pending (design review M3). The ladder's resistor mismatch is not drawn.

Encoder
-------

The encoder applies three-input majority bubble correction to the thermometer, counts the ones, subtracts 8 and
registers the two's complement code. Its self-checking bench (model/soave_encoder_bench.sv) runs it with the model
in Icarus and checks every code against the one that the model's thresholds predict over -80 to +80 mV, every
correctable single bubble, saturated codes beyond the window, READY with EN rising at both ends of CLK's high
phase and falling with EN, asynchronous reset at seven phases of the clock, and the calibration on four draws of
comparator offsets with the latch noise on (trims within one step of their best, READY's exact edge, the
calibration time, EN low holding or clearing the trims, RST_N, codes after it): 0 failures in 3884 checks. The
reset test holds RST_N low with unknown, floating and random inputs: 0 unknown output bits, trims and trim lines
among them, in 916 samples.

After the stock OpenROAD flow on sky130hd (``make flow``, scripts/flow.py, flow), the logic (encoder and
calibration, soave_logic) has 2308 cells and 15 029 um2 of cell area after synthesis, 174 of them registers
(figures of the flow run that the calibration's search was last changed with).

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Limit
   * - Setup slack, worst of the two corners, 5% derate
     - 7.25 ns
     - 0 ns
   * - Hold slack, worst of the two corners, 5% derate
     - 0.192 ns
     - 0 ns
   * - Routing and antenna violations
     - 0
     - 0
   * - Power at 10 MHz, the flow's default activity, larger corner
     - 556 uW
     - -

The worst setup path runs from a trim register to a trim line, whose output budget leaves it the first 10 ns of the
period. The power is the flow's estimate at its default switching activity, which toggles the trim registers and
the search's counters that hold still once a calibration has ended, so it overstates the logic's current while it
converts.

The flow times two Liberty corners of the kit, ss_n40C_1v60 for setup and ff_n40C_1v95 for hold. At 1.60 V the
kit has slow views only at -40 C and 100 C, and the cold one is the slower on most arcs, so it bounds the slow end
of VDDD's 1.62 V. No view exists at 125 C, so the hot end is covered only if 125 C stays faster than -40 C at that
supply, as 100 C does. The fast view is 30 mV short of 1.98 V, worth about 2.5% of cell delay, and no view of
the kit covers that gap. The 5% derate stands for on-chip variation and is not counted against it.

Curves
------

.. image:: transfer_tt.png

The transfer at tt from the ramp bench (transistors, extracted, with the encoder co-simulated) and from the model
bench's model run on the same ramp. The -1 to 0 transition lies within one ramp step (0.07 LSB) of 0 mV.

.. image:: noise_tt.png

The input-referred noise density at tt. It lies about 1.5 times above that of the 600 ohm source across the band
and rises slightly above 1 MHz, where noise of the tail current couples into VIN through the pair's gate
capacitance.

.. image:: wake_tt.png

Wake-up at tt from an operating point in power-down, input at -2.5 mV. The transistors read two wrong codes
before 520 ns, and READY rises 982.5 ns after EN. The model's first defined code comes one to two clocks earlier,
because its wake-up follows the preamplifier with the latches in reset and leaves out what settles once they clock,
such as the ladder's move to its clocked steady state (design review M4).

.. image:: preamp_layout.png

The preamplifier core measures 234 by 233 um (54 587 um2). The input pair is drawn as two rows of 10-finger
segments, AABBBBAA over BBAAAABB, 160 fingers of 40 um by 1.5 um with a shorted dummy at each row end, in an
n-well tied to TAIL. Eight tail units lie above the pair and eight below it. The sinks are a 2 x 2 array with end
dummies, and the loads and degeneration resistors are dummy-N-P-dummy arrays at the kit's 2.85 um width. Each
output has four 1 pF MIM units. In the CI run above its configuration passed DRC in Magic and the kit's KLayout
deck with zero errors and matched LVS. The curves were drawn by ``python3 scripts/plot_datasheet.py`` from the
CI run's spec folder, the layout by ``scripts/plot_layout.py``.

Corner crossings
----------------

The block benches, the convert, headroom and ramp benches and the 30-sample offset run have run at the eleven
crossings of the specification's ranges (doc/crossings.rst, ``make crossings-full`` on commit e0ff577). The
convert bench met at every one and the offset sigma lay between 0.63 and 1.38 mV. The tail's least source-drain
voltage there is 0.337 V (ss_cold), the pair's least saturation margin 0.023 V (ff_hot_rhigh) and the largest
mean LSB 6.33 mV (ff, 1.62 V, 125 C, high resistors). The ramp at fs_hot read bit 2 of the code low over four
codes in one run and not in an earlier run of the same deck. Three reruns of that ramp, two side by side at the
same commit and one on 4c4c27e, read every code (doc/notes/crossings-code-bit.rst), so its cause is not known,
and the code path rows now compare every registered code with the latches' decisions at every corner. Those
crossing runs predate the offset trim. Since the trim, only the latch's block benches (latch_tran and latch_trim)
have run at the crossings (see Calibration). The model bench has not run at the crossings.
