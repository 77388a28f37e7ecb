SOAVE datasheet
===============

SOAVE is a 4-bit windowed flash ADC for the digital voltage loop of a buck controller. It codes VIN - VREF at
10 MS/s as a signed code from -8 to +7 with a 5 mV LSB, centred on the 0.6 V reference. The macro is built in
SKY130 on 1.8 V devices. Every figure on this page comes from the schematic netlists with estimated wire loads,
in the signoff run of commit bfc5d8d made by ``bash .ci/run`` on 2026-12-25, unless a line names another run.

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

The corners are tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -40 C, resistors and capacitors high) and ff_hot (ff,
1.98 V, 125 C, low).

.. list-table::
   :header-rows: 1

   * - Parameter
     - tt
     - ss_cold
     - ff_hot
     - Limit
   * - Noise figure from 600 ohm, 100 kHz to 10 MHz, middle comparator
     - 3.65 dB
     - 3.04 dB
     - 4.33 dB
     - 6 dB
   * - Noise figure at the outer comparators (not judged)
     - 9.1 dB
     - 9.0 dB
     - 9.3 dB
     -
   * - Window-centre offset sigma, 30 samples
     - 1.73 mV
     -
     -
     - 2 mV
   * - DNL, largest step error
     - 0.11 LSB
     - 0.05 LSB
     - 0.26 LSB
     - 0.5 LSB
   * - Mean LSB
     - 5.09 mV
     - 3.87 mV
     - 6.32 mV
     - 3.5 to 6.5 mV (stretch)
   * - Wake-up to the first correct code
     - 380 ns
     - 380 ns
     - 380 ns
     - 1 us
   * - READY after EN
     - 982.5 ns
     - 982.6 ns
     - 982.5 ns
     -
   * - VDDA current, converting
     - 0.424 mA
     -
     -
     - 0.6 mA at tt
   * - VDDA current, powered down
     - 0.007 uA
     - 0.010 uA
     - 0.017 uA
     - 2 uA

The noise figure is estimated from .noise with the latches held in reset, because ngspice has no periodic noise
analysis. The LSB follows 1/(gm/ID) of the input pair and so grows with absolute temperature under the constant
bias current.

Transfer and noise at tt
------------------------

.. image:: transfer_tt.png

The transfer is read from the tt ramp of 256 clocks. The -1 to 0 transition lies within one ramp step (0.07 LSB)
of 0 mV at tt.

.. image:: noise_tt.png

The input-referred density lies about 1.5 times above that of the 600 ohm source across the band. Above 1 MHz
it rises slightly, where noise of the tail current couples into VIN through the pair's gate capacitance.

Timing
------

The latches sample on the falling edge of CLK and the encoder registers the code on the next rising edge, so a
code appears half a clock after its sample and stays for one period. READY rises on the tenth rising edge at
which EN is registered high, counting that edge, and falls on the first edge at which EN is registered low. EN
must change while CLK is high. RST_N clears the code and READY asynchronously.

Not yet characterised
---------------------

The real-number model and its INL by code density, the encoder's timing after place and route and its power, and
every figure of the drawn preamplifier core are not available yet. At ff, 1.98 V, 125 C with high resistors the
input pair leaves saturation at the outer thresholds and the top code is not reached (run of
``python3 scripts/crossings.py ramp ff_hot_rhigh`` on 2026-12-25). The curves were drawn by
``python3 scripts/plot_datasheet.py build/signoff/soave/spec`` from that signoff run.
