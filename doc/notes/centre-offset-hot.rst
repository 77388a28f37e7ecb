Window-centre offset at fast and hot
====================================

With converged decisions the 30-sample sigma of the centre offset was 1.46 mV at tt and 2.08 mV at ff_hot,
over the specification's 2 mV there. The preamplifier's gain falls from 8 to about 6.4 at ff_hot (low resistors,
and gm/ID falling with absolute temperature), and the latch's offset reaches the input divided by that gain.

Block runs of 30 mismatch samples split the terms. The preamplifier alone, from its operating point, gave 0.26 mV
at tt and 0.28 mV at ff_hot. The latch alone, searched on ideal sources at the macro's common modes, gave 11.6 mV
at tt and 13.3 mV at ff_hot, which accounts for the rest. Three changes to the latch were run at ff_hot:

.. list-table::
   :header-rows: 1

   * - Latch
     - Sigma at its input
     - Outcome
   * - as drawn, four input devices of 6 by 1.5 um
     - 13.3 mV
     - over the limit in the macro
   * - input devices four times larger (24 by 1.5 um)
     - 8.6 mV
     - not taken, because the kick on the outputs and taps grows fourfold
   * - regeneration devices 16 times larger in area
     - 24.5 mV
     - worse, because the slower regeneration weighs their mismatch more
   * - middle latch with its tap pair on OUTN and OUTP
     - 6.3 mV (5.3 mV at tt)
     - taken

The middle comparator's tap pair carried T0 on both inputs, so half of its input devices saw no signal and added
their mismatch all the same. With OUTN on its REFP and OUTP on its REFN it decides the sign of
2 (OUTP - OUTN), so every offset inside the latch halves at the input and its threshold stays at zero without
the ladder. Each output carries one more latch gate (16 against 15), and T0 carries none.

In the macro with the preamplifier extracted, the 30 samples then gave a sigma of 1.36 mV at ff_hot and 1.01 mV
at tt (offset bench of commit c675c16 with its final check, gear at reltol 1e-4). On the schematic at tt an earlier
version of the bench, with a finer final bracket, gave 0.66 mV. The extracted and the schematic netlists draw their
mismatch in a different order, so their samples are not the same devices, and the gap between the two sigmas was
not explained further.
