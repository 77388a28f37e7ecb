soave calibration: the analog blocks with each latch's signal pair from a source of its own
.options klu

* bias block, preamplifier and ladder as in the macro; the preamplifier's outputs drive no latch here, so its
* transfer refers the latches' thresholds to VIN with the draws of this sample
xbias vdda 0 ibias en enb vbp vtrim soave_bias
xpreamp vdda 0 vin vref outp outn vbp en enb soave_preamp
xladder vdda 0 vbp tm7 tm6 tm5 tm4 tm3 tm2 tm1 t0 tp1 tp2 tp3 tp4 tp5 tp6 tp7 soave_ladder

* wire load estimates as in the macro
cw_outp outp 0 100f
cw_outn outn 0 100f
cw_tm7 tm7 0 10f
cw_tm6 tm6 0 10f
cw_tm5 tm5 0 10f
cw_tm4 tm4 0 10f
cw_tm3 tm3 0 10f
cw_tm2 tm2 0 10f
cw_tm1 tm1 0 10f
cw_t0 t0 0 10f
cw_tp1 tp1 0 10f
cw_tp2 tp2 0 10f
cw_tp3 tp3 0 10f
cw_tp4 tp4 0 10f
cw_tp5 tp5 0 10f
cw_tp6 tp6 0 10f
cw_tp7 tp7 0 10f

* input at the window centre
vin_source vin_s 0 0.6

vclk_source clk_s 0 pulse({vdd} 0 50n 1n 1n 49n 100n)
ven en 0 {vdd}
vrst rst_n 0 pwl(0 0 20n 0 21n {vdd})

* CAL registered at 200 ns, with EN, so the calibration first waits for the wake count
vcal cal 0 pwl(0 0 120n 0 121n {vdd})
