Latch too slow at ss_cold
=========================

Input devices of 2 um by 2 um took 25 to 27 ns to decide at ss_cold with the inputs near 0.45 V. Devices of 4 um by
1 um keep the same area, and so the same offset and gate capacitance, and decide in about 12 ns there at a cost of
0.2 uA for each latch.
