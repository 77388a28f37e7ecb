* The cells of bench ramp_calibrated
* soave_preamp, extracted by the project
* soave_preamp
.subckt soave_preamp VDDA VSSA VIN VREF OUTP OUTN VBP EN ENB
.ends
* soave_bias
.subckt soave_bias VDDA VSSA IBIAS EN ENB VBP VTRIM
.ends
* soave_ladder
.subckt soave_ladder VDDA VSSA VBP OUTP OUTN CAL CALB
.ends
* soave_latch
.subckt soave_latch VDDA VSSA INP INN REFP REFN CLKL VTRIM OUT
.ends
* soave_clock
.subckt soave_clock VDDA VSSA CLK ENB CLKL
.ends
