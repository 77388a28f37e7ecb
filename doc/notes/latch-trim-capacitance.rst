Trim sources that changed the latch's node capacitance
======================================================

The first trim tried was a PMOS source from the latch's TAIL, gated by VBP, with its drain on XP. At tt a source
of W 1 um and L 2 um moved the threshold by +22 mV, where a current into XP should lower it, and a source behind a
series switch gave +4.0 mV at tt, +11 mV at ss_cold and +1.3 mV at ff_hot. An ideal current of 1 uA into XP
during evaluation moves the threshold by -12 mV at tt, -23 mV at ss_cold and -10 mV at ff_hot, while 1 fF on XP
moves it by +39, +26 and +54 mV. So the trim device's own drain and overlap capacitance outweighed its current,
and any switch that moved a capacitance onto XP or XN with the code would make the trim non-monotonic.

Each trim source now has its drain fixed on XP or XN and is switched at its source, so XP and XN carry the same
capacitance in every state. The sources sit on VDDA behind their switches and take their gate from VTRIM, a diode
in the bias block, because VTRIM referred to VDDA holds the unit current at 0.175 uA over the corners. In the
latch_trim block bench, with the bias block's 64-unit diode, the step is 1.9 to 2.7 mV at ff_hot, 2.9 to 3.6 mV at
tt and 3.1 to 3.8 mV at ss_cold, and the range 70, 105 and 110 mV at the latch's input. A diode of 16 units at the
same current density gave steps about 15% larger at ff_hot, so the block bench carries the bias block's own diode.
