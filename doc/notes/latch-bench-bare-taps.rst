Latch bench on bare taps at the fast crossings
==============================================

The first run of the block benches at the crossings found two wrong decisions about the outer tap pair (inputs
120 mV either side of its 280 mV threshold) at ff_hot_rhigh, ff_cold, fs_cold and fs_hot, while the convert bench
of the whole macro met at every crossing. The latch's bench still drove its taps through 10 kohm onto bare 55 fF
and its inputs onto 1 pF, as in the first sizing, before the taps were decoupled and the outputs got their 4 pF.
At the fast corners the kick on such a tap passes 120 mV. The bench now loads the taps with 0.86 pF and the inputs
with 5 pF, as the macro does, and the same cycles decide correctly at tt, ff_hot_rhigh, ff_cold, fs_cold and
fs_hot (python3 -m soave.kit benches/blocks/latch_tran.cir CORNER).
