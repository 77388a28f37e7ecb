Window-centre offset above its 2 mV limit
=========================================

The first 30-sample mismatch run at tt gave a centre offset sigma of 2.65 mV against the specification's 2 mV. Three
10-sample runs located the cause. With the latch's input devices enlarged a hundredfold the sigma fell to 0.50 mV,
with the preamplifier's loads enlarged a hundredfold it stayed at 1.95 mV, and with VIN driven through 10 ohm
instead of 600 ohm it was 1.88 mV. The latch was the main term: its own input-referred sigma, in a block run of 12
seeds at a 0.54 V common mode, was 14 mV with lvt inputs of 4 um by 1 um, where the budget had 8 mV, because the
lvt devices match worse than the standard ones of the first sizing and the two input pairs add.

Input devices of 8 um by 2 um brought the latch to 8.4 mV in the block run, but in the macro the sigma grew to
3.55 mV, because their larger gates kicked the preamplifier's outputs by 155 mV instead of 63 mV. The kick passes
through the pair's gate-drain capacitance to VIN, which sits behind 600 ohm while VREF sits behind 10 ohm. The
latch's input devices are now 6 um by 1.5 um, the preamplifier's output capacitors are 4 pF each and the taps' are
scaled to match (kick of 78 mV on the outputs and 74 mV on the taps at tt), which gave 1.38 mV over 10 samples.
