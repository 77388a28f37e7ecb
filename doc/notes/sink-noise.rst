Bare current sinks cost 1.5 dB of noise figure
==============================================

The first current sinks at the preamplifier outputs (nfet_01v8, 14 units of 8 by 4 um, about 53 uA each, gm/ID
near 14) raised the block's noise figure at tt from 3.30 to 4.81 dB (benches/blocks/preamp_noise.cir). With
ideal current sources in their place it was 3.29 dB, a 1 uF capacitor on the sinks' gate node changed nothing, and
sinks of four times the gate area at the same W/L gave 4.71 dB. The added noise is therefore the sinks' own
drain thermal noise, which reaches the input as gm_sink / gm_pair^2 for each output. On the kit's model it is
about three and a half times what a drain noise of 4kT x 2/3 x gm predicts.

Fix: each sink has 1.6 kohm of res_high_po in its source (85 mV, gm Rs near 1.1), and the sink diode has 2.8
times that, so the mirror ratio holds. The block's noise figure came back to 3.74 dB at the same pair width. The
sinks and their degeneration need about 0.21 V at the lower output, so at the hot corners they leave saturation a
little past the outer thresholds (sink_margin_v of the headroom bench, printed and not judged); the ramp's DNL at
every corner is the figure that judges the compression this adds.
