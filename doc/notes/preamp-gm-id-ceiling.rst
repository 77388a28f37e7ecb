Input pair short of gm/ID 24
============================

The plan set the preamplifier's output common mode at ID x RL = 8 / (gm/ID), about 0.32 V with the pair at
gm/ID of 24 or more. On the kit's pfet_01v8_lvt model the subthreshold slope factor is near 1.5, so gm/ID tops out
near 26 and reaching 24 at 160 uA would take W/L of about 70,000 (about 25 mm of gate at L = 0.35 um and 19 pF of
gate capacitance). The width that the noise sweep keeps (2800 um at L = 1.5 um) runs at gm/ID of 16.6, so the
output common mode sits at 0.55 V at tt, 0.59 V at ss_cold and 0.50 V at ff_hot.

The first fix raised the ladder's return resistor from 9 to 21 string units, so that the middle tap followed the
higher common mode, and the latch inputs were checked at that level. The pair still left saturation at the lower
outer threshold at ff, 1.98 V, 125 C with high resistors (least source-drain voltage 0.067 V against 0.127 V of
saturation voltage), and the ramp there never reached code +7.

Fix: NMOS sinks at the two outputs take about a third of the pair current past the loads, so the common mode is
set by the load current and the gain by RL alone. Block runs at tt and the crossing (benches/blocks/preamp_op.cir,
preamp_noise.cir and the headroom bench through scripts/crossings.py) gave, with the pair at 2800 um:

- bare sinks, 12 units of 4 by 4 um: pair margin at the crossing +0.011 V, noise figure of the block 4.34 dB
  against 3.30 dB without sinks;
- bare sinks, 14 units of 8 by 4 um: pair margin +0.033 V, sinks just saturated at ff_hot, noise figure 4.81 dB
  (see the note on the sinks' noise);
- the same sinks with 1.6 kohm of degeneration: pair margin +0.025 V and noise figure 3.74 dB. The ramp at the
  crossing then found all 15 transitions.

The third was kept. The noise sweep, rerun with the sinks in the cell, moved the pair to 3200 um, and the return
resistor is now 11 string units, which puts the middle tap at 0.36 V.
