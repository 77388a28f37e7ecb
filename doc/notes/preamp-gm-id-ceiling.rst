Input pair short of gm/ID 24
============================

The plan set the preamplifier's output common mode at ID x RL = 8 / (gm/ID), about 0.32 V with the pair at
gm/ID of 24 or more. On the kit's pfet_01v8_lvt model the subthreshold slope factor is near 1.5, so gm/ID tops out
near 26 and reaching 24 at 160 uA would take W/L of about 70,000 (about 25 mm of gate at L = 0.35 um and 19 pF of
gate capacitance). The width that the noise sweep keeps (2800 um at L = 1.5 um) runs at gm/ID of 16.6, so the
output common mode sits at 0.55 V at tt, 0.59 V at ss_cold and 0.50 V at ff_hot.

Fix taken for the first cut: the ladder's return resistor was raised from 9 to 21 string units so that the middle
tap follows the higher common mode, and the latch inputs were checked at that level. The pair still leaves
saturation at the lower outer threshold at ff, 125 C with high resistors (least source-drain voltage 0.067 V against
0.127 V of saturation voltage), which stays open until the output common mode can be lowered, for instance by NMOS
sinks that take part of the pair current past the loads. That change alters the architecture and needs its own
review first.
