Latch silent at ss_cold with a 0.6 V input common mode
======================================================

The latch's input pairs were first standard pfet_01v8 devices, checked at an input common mode of 0.45 V. Once
the preamplifier's output common mode came out at 0.59 V at ss_cold, a block run at ss, -40 C, 1.62 V with the
inputs at 0.6 V left both regeneration nodes low 10 ns after the falling clock edge, and ±2 mV inputs were never
decided. The input pairs are now pfet_01v8_lvt of the same size (4 um by 1 um), which decide every cycle of the block
bench at ss_cold (0.6 V), tt (0.55 V) and ff_hot (0.5 V).
