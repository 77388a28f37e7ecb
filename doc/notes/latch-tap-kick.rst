Bare taps shrink the outer thresholds
=====================================

A latch draws about 13.5 fC onto each input gate at evaluation at tt. A bare tap of 55 fF then moves by about
60 mV during the decision while the preamplifier outputs, with 15 latches on 1 pF or more, move by a few mV. With
bare taps the outer threshold came out at 204.5 mV instead of 280 mV at the latch's input, 28% short. Each tap now
has a MIM capacitor to VSSA, sized so that its kick in mV matches the outputs' (74 mV on the taps and 78 mV on the
outputs at tt, with the outputs' 4 pF load capacitors in place), and the ramp bench judges the remaining step
error.
