Kick-back offset through the unequal source impedances
======================================================

The ramp put the -1 to 0 transition at +1.5 mV at tt and +5 mV at ff_hot, and the wake bench read code -2 at
-2.5 mV at ff_hot, although the preamplifier's output was balanced to 1e-12 V at VIN = VREF in an operating point.
The offset is dynamic. At each falling clock edge the 15 latches kick the preamplifier's outputs by about 130 mV
in common mode, and the pair's gate-drain capacitance carries part of that onto both gates. VREF, behind 10 ohm,
recovers at once while VIN, behind 600 ohm and 20 pF of gate, does not, so the latches decide on a shifted input.
With the VIN source at 10 ohm the offset search read -0.12 mV at ff_hot, against +7.3 mV with 600 ohm.

A 2 pF MIM capacitor on each output halves the kick, and the offset search then read 0.87 mV at ff_hot. The taps'
decoupling was scaled with it to keep their kick equal to the outputs' (63 mV at tt, measured), so that the
comparators' thresholds are not scaled. The capacitors later grew to 4 pF with the latch's larger input devices
(see the note on the window-centre offset).
