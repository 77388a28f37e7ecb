soave model: transistor staircase of the analog part through windows about the model's transition levels
xdut vdda 0 vin vref ibias clk en t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 soave_analog
.options klu

vclk_source clk_s 0 pulse({vdd} 0 50n 1n 1n 49n 100n)
ven en 0 {vdd}

* vin_source and the stop time, written into the run folder from the model's predicted levels
.include staircase.spice

.control
save v(clk) v(vin_s) v(t1) v(t2) v(t3) v(t4) v(t5) v(t6) v(t7) v(t8) v(t9) v(t10) v(t11) v(t12) v(t13) v(t14) v(t15)
tran 2n $&staircase_stop
let input = v(vin_s) - 0.6
set wr_singlescale
set wr_vecnames
wrdata thermometer.txt v(clk) input v(t1) v(t2) v(t3) v(t4) v(t5) v(t6) v(t7) v(t8) v(t9) v(t10) v(t11) v(t12) v(t13) v(t14) v(t15)
.endc
