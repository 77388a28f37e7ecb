Bias settling longer than its 150 ns budget
===========================================

At power-up VBP slews about 1.3 V at the 20 uA reference current into roughly 4 pF of unit gates (diode, 16 tail
units and 2 ladder units), then settles with the single diode's C / gm of about 27 ns. The ladder current reaches
1% in about 250 ns at every corner against the 150 ns budget. A coupling capacitor from ENB onto VBP gave no gain.
A diode of two units at 40 uA settled in 140 ns in a block run but costs 20 uA of active current. The first cut
keeps one unit, since the 1 us wake-up limit still holds with margin, and the wake bench reports the whole figure.
