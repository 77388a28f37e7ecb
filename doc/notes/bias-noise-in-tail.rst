Bias noise raised the noise figure by 1.8 dB
============================================

The input pair's width sweep gave 3.4 dB at tt with an ideal sink on VBP, but the whole macro read 5.2 dB at tt
and 5.98 dB at ff_hot, within 0.02 dB of the limit. A per-device listing of the noise bench at tt put 35% of the
output noise power in the bias chain: the NMOS reference diode and its mirror, the testbench's IBIAS mirror and
the PMOS diode, all mirrored 16 times into the tail. Tail noise is common mode only while both gates see the same
impedance. VIN sits behind 600 ohm and VREF behind 10 ohm, so the common source's noise couples through the pair's
20 pF of gate capacitance into VIN alone, and the input noise rose above 1 MHz.

The tail gates now sit behind 25 kohm of res_high_po from VBP, which with their 5 pF puts a pole near 1.3 MHz, and
have their own power-down pull-up. The noise figure fell to 3.6 dB at tt, 3.1 dB at ss_cold and 4.3 dB at ff_hot,
and wake-up at ss_cold grew from 180 to 380 ns.
