soave model: preamplifier transfer and input-referred noise, latches held in reset
xdut vdda 0 vin vref ibias clk en t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 soave_analog

* clock held high keeps every latch in reset
vclk_source clk_s 0 {vdd}
ven en 0 {vdd}
vin_source vin_s 0 dc 0.6 ac 1

.control
* +-80 mV covers the window's ends at 125 C with a margin
dc vin_source 0.52 0.68 0.5m
let input = v(vin_s) - 0.6
let output = v(xdut.outp) - v(xdut.outn)
set wr_singlescale
wrdata transfer.txt input output
noise v(xdut.outp, xdut.outn) vin_source dec 40 100k 10meg
setplot noise1
wrdata noise.txt inoise_spectrum
.endc
