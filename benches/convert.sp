soave convert: calibration from power-up, then a 64-clock ramp from -60 to +60 mV after ready
.include fixture.spice
.include ../cells/soave.spice
* KLU, which ran a 2 us slice of the ramp in 78 s against 111 s with the default solver
.options klu
* The codes here are read over a ramp step of 1.9 mV, and reltol 1e-3 gave every code, trim, time and current of
* 2e-4 at tt and ff_hot to 0.05% (doc/notes/transient-cost.rst). It keeps the trtol of 1 that ngspice sets with the
* logic: with xtrtol 7 the nominal trims and the current while calibrating moved.
.options reltol=1e-3

* the macro with its logic
xdut vdda 0 vddd 0 vin vref ibias clk en rst_n cal code0 code1 code2 code3 ready soave

vclk_source clk_s 0 pulse({vdd} 0 50n 1n 1n 49n 100n)
ven en 0 {vdd}
vrst rst_n 0 pwl(0 0 20n 0 21n {vdd})

* CAL rises while the clock is high and is registered at 200 ns, with EN, so the calibration first waits for
* the wake count
vcal cal 0 pwl(0 0 120n 0 121n {vdd})

* the ramp starts after ready is high again, 4.2 us after start
vin_source vin_s 0 pwl(0 0.54 5.0u 0.54 11.4u 0.66 11.9u 0.66)

.control
save v(clk) v(en) v(rst_n) v(ready) v(code0) v(code1) v(code2) v(code3) v(vin_s) v(cal) v(vdda) vvdda#branch
save v(xdut.t1) v(xdut.t2) v(xdut.t3) v(xdut.t4) v(xdut.t5) v(xdut.t6) v(xdut.t7) v(xdut.t8) v(xdut.t9) v(xdut.t10) v(xdut.t11) v(xdut.t12) v(xdut.t13) v(xdut.t14) v(xdut.t15)
* every trim line, read at the end
foreach k 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  save v(xdut.raiseb4_$k) v(xdut.raiseb3_$k) v(xdut.raiseb2_$k) v(xdut.raiseb1_$k) v(xdut.raiseb0_$k)
  save v(xdut.lowerb4_$k) v(xdut.lowerb3_$k) v(xdut.lowerb2_$k) v(xdut.lowerb1_$k) v(xdut.lowerb0_$k)
end
tran 2n 11.9u
let input = v(vin_s) - 0.6
set wr_singlescale
set wr_vecnames
wrdata codes.txt v(clk) v(en) v(ready) v(code0) v(code1) v(code2) v(code3) input v(cal) v(rst_n) v(xdut.t1) v(xdut.t2) v(xdut.t3) v(xdut.t4) v(xdut.t5) v(xdut.t6) v(xdut.t7) v(xdut.t8) v(xdut.t9) v(xdut.t10) v(xdut.t11) v(xdut.t12) v(xdut.t13) v(xdut.t14) v(xdut.t15)

* calibration time from CAL to READY
meas tran cal_rise when v(cal) = 0.9 rise = 1
meas tran ready_rise when v(ready) = 0.9 rise = 1
let calibration_us = (ready_rise - cal_rise) * 1e6
print calibration_us

* VDDA current while the calibration runs and while the ramp converts after it, not judged
meas tran i_calibrating avg i(vvdda) from=1.5u to=3.5u
meas tran i_converting avg i(vvdda) from=6u to=11u
let i_vdda_calibrating_ma = -i_calibrating * 1e3
let i_vdda_converting_ma = -i_converting * 1e3
print i_vdda_calibrating_ma i_vdda_converting_ma

* each latch's trim after calibration, in units, from its active-low lines
let last = length(time) - 1
let half = v(vdda)[last] / 2
foreach k 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let raised = 16 * (v(xdut.raiseb4_$k)[last] lt half) + 8 * (v(xdut.raiseb3_$k)[last] lt half)
  let raised = raised + 4 * (v(xdut.raiseb2_$k)[last] lt half) + 2 * (v(xdut.raiseb1_$k)[last] lt half) + (v(xdut.raiseb0_$k)[last] lt half)
  let lowered = 16 * (v(xdut.lowerb4_$k)[last] lt half) + 8 * (v(xdut.lowerb3_$k)[last] lt half)
  let lowered = lowered + 4 * (v(xdut.lowerb2_$k)[last] lt half) + 2 * (v(xdut.lowerb1_$k)[last] lt half) + (v(xdut.lowerb0_$k)[last] lt half)
  let trim = raised - lowered
  let trim_magnitude = raised + lowered
  print trim trim_magnitude
end
.endc
