soave model: preamplifier output after enable from an operating point in power-down
xdut vdda 0 vin vref ibias clk en t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 soave_analog

* latches held in reset, so the output follows the bias and the preamplifier alone
vclk_source clk_s 0 {vdd}
ven en 0 pwl(0 0 20n 0 21n {vdd})
vin_source vin_s 0 0.62

.control
save v(xdut.outp) v(xdut.outn) v(en)
tran 2n 1.5u
let output = v(xdut.outp) - v(xdut.outn)
set wr_singlescale
set wr_vecnames
wrdata wake.txt v(en) output
.endc
