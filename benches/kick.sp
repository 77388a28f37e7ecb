soave kick: the latch row's kick-back at the VIN and VREF pins, converting at -2.5 mV
.include fixture.spice
.include ../cells/soave.spice
.options klu

* the analog macro; the kick comes from the latch row alone
xdut vdda 0 vin vref ibias clk en t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 soave_analog

vclk_source clk_s 0 pulse({vdd} 0 50n 1n 1n 49n 100n)
ven en 0 {vdd}
vin_source vin_s 0 0.5975

* The kick takes the ladder about 500 ns to settle, so the window is the two clocks from 1.0 to 1.2 us (at
* ss_cold the clocks from 1.4 to 1.6 us gave the same figures to 1 uV). The peaks come 1.5 to 3.2 ns after each
* edge, so the step is held to 0.1 ns in the window alone by the breakpoints of a pulse that drives nothing but its
* own load. At tt a cap of 0.1 ns over the whole run gave 25.154 and 6.306 mV against 25.130 and 6.286 mV, in
* half the time, and a cap of 0.05 ns 26.275 against 26.280 mV before the trim.
vwindow window 0 pulse(0 1 0.99u 0.1n 0.1n 0.1n 0.4n)
rwindow window 0 1k

.control
save v(vin) v(vin_s) v(vref) v(clk) v(vdda)
tran 2n 1.2u

* ngspice gives a peak to peak of zero over a window past the end of the run, so this find stops a short one
meas tran window_end find v(vin) at=1.2u
meas tran vin_pp pp v(vin) from=1u to=1.2u
meas tran vref_pp pp v(vref) from=1u to=1.2u

* VIN less its source at the falling edge within the window (the twelfth), where the latches decide
let half = v(vdda)[0] / 2
meas tran decision_time when v(clk)=$&half fall=12
meas tran vin_decision find v(vin) at=$&decision_time
meas tran source_decision find v(vin_s) at=$&decision_time

let kick_vin_mv = vin_pp * 1e3
let kick_vref_mv = vref_pp * 1e3
let kick_vin_decision_mv = (vin_decision - source_decision) * 1e3
print kick_vin_mv kick_vref_mv kick_vin_decision_mv
.endc
