SOAVE datasheet
===============

SOAVE is a 4-bit windowed flash ADC for the digital voltage loop of a buck controller. It codes VIN - VREF at
10 MS/s as a signed code from -8 to +7 with a 5 mV LSB, centred on the 0.6 V reference. The macro is built in
SKY130 on 1.8 V devices. Every figure on this page comes from the schematic netlists with estimated wire loads,
in the signoff run of commit f70d7f7 made by ``bash .ci/run`` on 2026-12-25, unless a line names another run.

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
     - 4.02 dB
     - 3.37 dB
     - 4.75 dB
     - 4.47 dB
     - 6 dB
   * - Noise figure at the outer comparators (not judged)
     - 9.7 dB
     - 9.6 dB
     - 9.7 dB
     - 9.6 dB
     - -
   * - Window-centre offset sigma, 30 samples
     - 1.76 mV
     - -
     - -
     - -
     - 2 mV
   * - DNL, largest step error
     - 0.20 LSB
     - 0.04 LSB
     - 0.20 LSB
     - 0.26 LSB
     - 0.5 LSB
   * - Mean LSB
     - 5.33 mV
     - 4.49 mV
     - 5.83 mV
     - 6.32 mV
     - 3.5 to 6.5 mV (stretch)
   * - Wake-up to the first correct code
     - 380 ns
     - 380 ns
     - 380 ns
     - 380 ns
     - 1 us
   * - READY after EN
     - 982.5 ns
     - 982.6 ns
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
     - 0.005 uA
     - 0.010 uA
     - 0.017 uA
     - 0.017 uA
     - 2 uA
   * - Ladder midpoint less the preamplifier's output common mode (not judged)
     - 1 mV
     - 8 mV
     - -4 mV
     - -5 mV
     - -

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
every figure of the drawn preamplifier core are not available yet. Of the other crossings of the supply,
temperature and resistor ranges, only the headroom bench has run (``python3 scripts/crossings.py headroom``), where
the pair's least saturation margin was 0.175 V and the least tail voltage 0.338 V. The curves above were drawn by
``python3 scripts/plot_datasheet.py build/signoff/soave/spec`` from the signoff run of f70d7f7.
