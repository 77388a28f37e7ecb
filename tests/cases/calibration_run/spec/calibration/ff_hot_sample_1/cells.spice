* The cells of bench calibration
* soave_preamp, extracted by Magic
.subckt soave_preamp VDDA VSSA VIN VREF OUTP OUTN VBP EN ENB
.ends
* soave_ladder
.subckt soave_ladder VDDA VSSA VBP
.ends
* soave_latch
.subckt soave_latch VDDA VSSA INP INN OUT
.ends
* soave_bias
.subckt soave_bias VDDA VSSA IBIAS EN ENB VBP VTRIM
.ends
