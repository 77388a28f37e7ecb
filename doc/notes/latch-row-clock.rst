The latch row's clock and its hold
==================================

Each latch used to gate its own clock (6 transistors) and hold its decision in a NAND SR latch (8) behind its two
buffers. A transistor of the kit costs each Newton iteration about the same whatever its role, and these 14 of the
latch's 57 were a quarter of the macro's transistors. The row now has one clock driver (soave_clock), and each
latch's last buffer drives T directly. Without the SR latch a decision lives on the regeneration nodes only until
the latch resets, so the reset must reach T after the logic has registered the decision on the rising edge of CLK.

The first row clock put CLKL 3.5 to 7.5 ns behind CLK through a NOR and three more stages, one of them at L 3 um.
It made the decisions safe but cost time points: on the first 2 us of the convert deck at tt the macro took 6486
time points against 5220 with the NOR and its driver alone, because each clock edge became a train of slow stage
transitions that the step control follows one by one. A driver 15 times the per-latch buffer cost more time points
than the 15 local gates it replaced, its faster edge sharpening every latch's reset and tail switching. The row's
clock is now the NOR and a driver at a quarter of that size, whose slower edge reaches the row's tails and resets
0.6 to 1.0 ns after CLK and is itself the hold margin: T leaves a 0 decision 0.88 ns after CLK's rising edge at
ff_cold and 1.0 to 1.7 ns at the other corners and crossings (clock block bench, make clock-delay). The encoder's
flow takes 0.8 ns as the least input delay on T, so a shorter path shows as hold slack, not as a wrong code.

The buffer on OP is kept, with 5 fF for the encoder's input on its output, so both regeneration nodes see one load.

A collapse of the window for the calibration was tried and dropped: the ladder block shorted the preamplifier's
outputs and its string, so that every latch saw zero difference on both pairs and needed no input switch. For the
middle latch that is its threshold. For the others it is not, because at its threshold each of an outer latch's
pairs carries 280 mV, which steers it far from balance. On 12 mismatch seeds of one latch at tt (ideal sources,
common modes of the model bench) the offset at zero difference on both pairs differed from the offset with the tap
pair at the outer latch's 280 mV by 5.4 mV rms at the latch, 0.7 mV at VIN, and by 3.0 mV rms at ff_hot, which a
calibration through the collapse would leave at the outer thresholds. The input switches stay, and the middle latch's calibration stays open (design review C1).
