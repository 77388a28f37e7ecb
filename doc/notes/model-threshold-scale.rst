Model thresholds from the taps alone
====================================

The first cut of the model took each comparator's threshold at the preamplifier output as its tap difference in
the clocked steady state, and referred it to the input through the tanh fit of the .dc transfer. At tt, with the
preamplifier extracted, that put the outer transitions at ±33.8 mV against ±37.1 mV in the transistor ramp, an
error of 0.63 LSB, and transition +1 at 4.69 mV against 5.25 mV.

The cause is the common mode that each latch pair sees at the decision. Once the latch row clocks, its kick
rectifies on the ladder, and the centre tap settles at 319 mV while the outputs settle at 343 mV (clocked run at
tt, taps read 2 ns before the ninth falling edge). The tap pair's gates then sit 24 mV lower than the output
pair's, so the tap pair carries more of the latch's tail current and weighs more in the decision. The threshold
at the output is the tap difference times about 1.1. The kick itself moves the outputs and the taps alike
(92.7% and 93.0% of their differences 1.5 ns after the falling edge at +20 mV), so it adds no scale of its own.

A single latch searched on ideal sources at the two common modes did not give that scale, because its taps and
inputs lacked the macro's loads. The model now takes one scale for each corner from a clocked run of the whole
analog part: comparator 15 is bisected to 0.08 mV after 8 settling clocks, and the scale is the preamplifier's
modelled output at that input over the outer tap difference. The other 14 thresholds follow from their taps and
that scale. In the CI run of commit a10e9d7 the scale came out at 1.089 at tt (1.008 to 1.102 over the four
corners), and the largest difference of the 15 transitions from the transistor ramp was 0.14 LSB at tt and
0.17 LSB at worst (ff_hot), two steps of the ramp.
