soave calibration: the preamplifier's transfer and its output common mode at the window centre
xdut vdda 0 vin vref ibias clk en t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 soave_analog

* clock held high keeps every latch in reset
vclk_source clk_s 0 {vdd}
ven en 0 {vdd}
vin_source vin_s 0 0.6

.control
op
let output_cm = (v(xdut.outp) + v(xdut.outn)) / 2
print output_cm
* +-80 mV covers the window's ends at 125 C with a margin
dc vin_source 0.52 0.68 0.5m
let input = v(vin_s) - 0.6
let output = v(xdut.outp) - v(xdut.outn)
set wr_singlescale
wrdata transfer.txt input output
.endc
