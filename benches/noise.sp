soave noise: latches held in reset, input-referred noise at the comparators
.include fixture.spice
.include ../cells/soave.spice

* the analog macro; the encoder runs in transients alone
xdut vdda 0 vin vref ibias clk en t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 soave_analog

* clock held high keeps every latch in reset
vclk_source clk_s 0 {vdd}
ven en 0 {vdd}
vrst rst_n 0 {vdd}
vin_source vin_s 0 dc 0.6 ac 1

* outer comparator input, (outp - outn) - (tp7 - tm7)
ediff diff 0 xdut.outp xdut.outn 1
eouter outer diff xdut.tp7 xdut.tm7 -1
router outer 0 1meg

.control
noise v(xdut.outp, xdut.outn) vin_source dec 40 100k 10meg
setplot noise1
wrdata middle.txt inoise_spectrum
setplot const
noise v(outer) vin_source dec 40 100k 10meg
setplot noise3
wrdata outer.txt inoise_spectrum
.endc
