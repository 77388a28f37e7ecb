soave model: transistor ramp of the analog part, 256 clocks over +-48 mV scaled by absolute temperature
xdut vdda 0 vin vref ibias clk en t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 soave_analog
.options klu

vclk_source clk_s 0 pulse({vdd} 0 50n 1n 1n 49n 100n)
ven en 0 {vdd}

.param ramp_start = 1.2u
.param ramp_time = 25.6u
bin_source vin_s 0 v = 0.6 + 48m * (temper + 273.15) / 300.15 * (2 * min(max(time - ramp_start, 0), ramp_time) / ramp_time - 1)

.control
save v(clk) v(vin_s) v(t1) v(t2) v(t3) v(t4) v(t5) v(t6) v(t7) v(t8) v(t9) v(t10) v(t11) v(t12) v(t13) v(t14) v(t15)
tran 2n 27.1u
let input = v(vin_s) - 0.6
set wr_singlescale
set wr_vecnames
wrdata thermometer.txt v(clk) input v(t1) v(t2) v(t3) v(t4) v(t5) v(t6) v(t7) v(t8) v(t9) v(t10) v(t11) v(t12) v(t13) v(t14) v(t15)
.endc
