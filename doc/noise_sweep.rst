Input pair width sweep
======================

The preamplifier's input pair (pfet_01v8_lvt, L = 1.5 um) is sized by its noise against the 600 ohm source. At the
320 uA tail and the tt corner (27 C) the width of each pair device is swept in ngspice .noise, and at every width the
load length is trimmed so that the differential gain stays at 8: the load carries the pair current less the
current of the output sinks, and the gain measured by .tf gives the output conductance of the pair and the sinks
beside the load. The sinks and their degeneration are part of the swept cell. The testbench loads
each output with 1 pF for the latch row and its wiring, drives VIN through an ideal 600 ohm from an AC source at
0.6 V, drives VREF through 10 ohm from 0.6 V and sinks 20 uA from VBP with an ideal source. The input-referred
spectrum of OUTP - OUTN, flicker noise included, is integrated from 100 kHz to 10 MHz by the project's integrator,
and the noise figure is taken against 4kT x 600 ohm x 9.9 MHz at 27 C.

The table, plot and this section's figures are made by::

   python3 scripts/noise_sweep.py

which is run from the top of the checkout (make target ``noise-sweep``). It writes ``doc/noise_sweep.csv`` and
``doc/noise_sweep.png`` and keeps its ngspice runs in ``build/noise_sweep``.

.. image:: noise_sweep.png

Results
-------

.. list-table::
   :header-rows: 1

   * - W (um)
     - W x L (um2)
     - RL length (um)
     - gm/ID (1/V)
     - Noise figure (dB)
   * - 800
     - 1200
     - 35.21
     - 13.31
     - 4.72
   * - 1200
     - 1800
     - 32.35
     - 14.50
     - 4.33
   * - 1600
     - 2400
     - 30.79
     - 15.25
     - 4.09
   * - 2000
     - 3000
     - 29.81
     - 15.79
     - 3.93
   * - 2400
     - 3600
     - 29.12
     - 16.19
     - 3.82
   * - 2800
     - 4200
     - 28.61
     - 16.50
     - 3.75
   * - **3200**
     - **4800**
     - **28.22**
     - **16.76**
     - **3.69**
   * - 4000
     - 6000
     - 27.63
     - 17.16
     - 3.64
   * - 4800
     - 7200
     - 27.21
     - 17.47
     - 3.63
   * - 6400
     - 9600
     - 26.63
     - 17.92
     - 3.70
   * - 8000
     - 12000
     - 26.21
     - 18.25
     - 3.86
   * - 11200
     - 16800
     - 25.61
     - 18.74
     - 4.30
   * - 16000
     - 24000
     - 24.97
     - 19.27
     - 5.05

The lowest noise figure is 3.62 dB at W = 4800 um, and the smallest width within 0.1 dB of it is W = 3200 um
(3.69 dB), which is the width kept in the cell. Its gate area of 4800 um2 for each device is well above the
370 um2 that the offset budget needs, so the area floor does not bind. The loads come out at w = 2.85 um,
l = 28.22 um (the cell has 28.2 um). The sweep's cell carries the 4 pF load capacitors of each output, and the testbench adds 1 pF for
the latch row and its wiring.

Before the output sinks were added the same sweep kept 2800 um at 3.30 dB, with its lowest point of 3.23 dB at
4000 um. The sinks add a noise floor that does not depend on the width, which flattens the curve, so the 0.1 dB
rule now lands one step wider.

Closed-form optimum
-------------------

Structured Electronic Design (CS stage, noise optimization with a resistive source, book example 5.10) scales the
width together with the drain current so that the inversion coefficient stays fixed. The stage's gm then grows in
proportion to W while fT stays constant, and the integrated source-referred noise over the band is lowest at

.. math::

   W_{opt} = W_0 \frac{f_T}{g_{m0} R_s f_{rms}}, \qquad
   f_{rms} = \sqrt{\frac{f_{max}^3 - f_{min}^3}{3 (f_{max} - f_{min})}}

which is the width whose gate capacitance equals 1 / (2 pi R_s f_rms). For this band f_rms = 5.80 MHz. At the kept
width the .op gives gm/ID = 16.8 (moderate inversion, an inversion coefficient near 0.9), gm = 2.7 mS and
fT = 36.8 MHz, so W_opt = 12 700 um, four times the kept width. The sweep gives about 4.3 dB near that width.

The two differ for the following reasons. The sweep holds the tail current at 320 uA, so a wider pair moves into
weak inversion, and its gm/ID rises only from 16 to 19 while the gate capacitance grows in proportion to the width.
The capacitive term therefore overtakes the falling thermal term well before the book's optimum, which assumes the
current grows with the width. In a differential pair the source sees the two gates in series and the voltage noise
of both devices, which would double the formula's width rather than explain a smaller one. The model's cgg also
contains overlap and fringe capacitance that carries no gm. Beyond that, the tail's noise reaches the output
because VIN and VREF see 600 ohm and 10 ohm, so the gate capacitance couples the tail node's noise into VIN
unequally, and this path grows with the width. The load resistors add about 85 ohm at the input and the
degenerated sinks about 140 ohm (3.30 against 3.74 dB at 2800 um) whatever the width, and flicker noise, which falls with gate area, pushes the optimum up only slightly. With
about 4 pF on each output the load pole sits near 11 MHz, at the top of the band, where it filters the signal
and the amplifier's noise alike.
