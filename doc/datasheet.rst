SOAVE datasheet
===============

SOAVE is a 4-bit windowed flash ADC for the digital voltage loop of a buck controller. It codes VIN - VREF at
10 MS/s as a signed code from -8 to +7 with a 5 mV LSB, centred on the 0.6 V reference. The macro is built in
SKY130 on 1.8 V devices. Every figure on this page comes from the signoff run of commit 3e3729d made by
``bash .ci/run`` in a fresh clone on 2026-12-25, unless a line names another run. In that run the preamplifier
was simulated from its extracted layout and the ladder, latches and bias block from their schematics with
estimated wire loads. The powered-down current comes from ``signoff sim signoff/soave.toml sleep`` of commit
e0ff577, because the sleep bench's integration changed after that run (see the README).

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

Electrical characteristics
--------------------------

The corners are tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -40 C, resistors and capacitors high), ff_hot (ff,
1.98 V, 125 C, low) and ff_hot_rhigh (ff, 1.98 V, 125 C, high), where the input pair has least room.

.. list-table::
   :header-rows: 1

   * - Parameter
     - tt
     - ss_cold
     - ff_hot
     - ff_hot_rhigh
     - Limit
   * - Noise figure from 600 ohm, 100 kHz to 10 MHz, middle comparator
     - 4.08 dB
     - 3.42 dB
     - 4.81 dB
     - 4.51 dB
     - 6 dB
   * - Noise figure at the outer comparators (not judged)
     - 9.69 dB
     - 9.63 dB
     - 9.76 dB
     - 9.73 dB
     - -
   * - Window-centre offset sigma, 30 samples
     - 1.01 mV
     - -
     - 1.36 mV
     - -
     - 2 mV
   * - DNL, largest step error
     - 0.13 LSB
     - 0.05 LSB
     - 0.19 LSB
     - 0.27 LSB
     - 0.5 LSB
   * - Mean LSB
     - 5.30 mV
     - 4.45 mV
     - 5.86 mV
     - 6.29 mV
     - 3.5 to 6.5 mV (stretch)
   * - Wake-up to the first correct code, from power-down
     - 480 ns
     - 580 ns
     - 480 ns
     - 480 ns
     - 1 us
   * - READY after EN, EN 80 ns before a rising edge
     - 982.5 ns
     - 982.5 ns
     - 982.5 ns
     - 982.5 ns
     - -
   * - VDDA current, converting
     - 0.451 mA
     - -
     - -
     - -
     - 0.6 mA at tt
   * - VDDA current, powered down
     - 0.0009 uA
     - 0.0005 uA
     - 0.014 uA
     - 0.014 uA
     - 2 uA
   * - Tail source-drain voltage across the window
     - 0.728 V
     - 0.337 V
     - 1.167 V
     - 1.164 V
     - 0.3 V
   * - Ladder midpoint less the preamplifier's output common mode (not judged)
     - 1 mV
     - 7 mV
     - -4 mV
     - -5 mV
     - -

The noise figure is estimated from .noise with the latches held in reset, because ngspice has no periodic noise
analysis. The offset sigma is taken over 30 fixed-seed mismatch samples with the preamplifier extracted, each
searched to 0.375 mV in the clocked steady state. The LSB follows 1/(gm/ID) of the input pair and so grows with absolute temperature under the constant
bias current.

Transfer and noise at tt
------------------------

.. image:: transfer_tt.png

The transfer is read from the tt ramp of 256 clocks. The -1 to 0 transition lies within one ramp step (0.07 LSB)
of 0 mV at tt.

.. image:: noise_tt.png

The input-referred density lies about 1.5 times above that of the 600 ohm source across the band. Above 1 MHz
it rises slightly, where noise of the tail current couples into VIN through the pair's gate capacitance.

Preamplifier layout
-------------------

.. image:: preamp_layout.png

The core measures 234 by 233 um (54 587 um2). The input pair is drawn as two rows of 10-finger segments,
AABBBBAA over BBAAAABB, 160 fingers of 40 um by 1.5 um with a shorted dummy at each row end, in an n-well tied
to TAIL. Eight tail units lie above the pair and eight below it. The sinks are a 2 x 2 array with end dummies,
and the loads and degeneration resistors are dummy-N-P-dummy arrays at the kit's 2.85 um width. Each output has
four 1 pF MIM units. The picture is drawn by ``scripts/plot_layout.py``. In the CI run above, its configuration
(signoff/soave_preamp.toml) passed DRC in Magic and the kit's KLayout deck with zero errors, matched LVS, and gave
a noise figure of 4.08 dB at tt, 3.43 dB at ss_cold and 4.82 dB at ff_hot for the extracted core alone, loaded by
the latch row in reset.

Timing
------

The latches sample on the falling edge of CLK and the encoder registers the code on the next rising edge, so a
code appears half a clock after its sample and stays for one period. READY rises on the tenth rising edge at
which EN is registered high, counting that edge, and falls on the first edge at which EN is registered low. EN
must change while CLK is high. RST_N clears the code and READY asynchronously.

Corner crossings
----------------

The block benches, the convert, headroom and ramp benches and the 30-sample offset run have run at the eleven
crossings of the specification's ranges (doc/crossings.rst gives each figure and its run). The convert bench met
at every one and the offset sigma lay between 0.63 and 1.38 mV. The tail's least source-drain voltage there is
0.337 V (ss_cold), the pair's least saturation margin 0.023 V (ff_hot_rhigh) and the largest mean LSB 6.33 mV
(ff, 1.62 V, 125 C, high resistors). The ramp at fs_hot read bit 2 of the code low over four codes in one run
and not in an earlier run of the same deck; the cause is not found.

Not yet characterised
---------------------

The real-number model and its INL by code density, the encoder's timing after place and route and its power are
not available yet. The curves above were drawn by ``python3 scripts/plot_datasheet.py build/signoff/soave/spec``
from the CI run of commit 3e3729d.
