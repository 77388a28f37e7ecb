soave ramp, calibrated: calibration from power-up, then 224 clocks over +-42 mV scaled by absolute temperature
.include fixture.spice
.include ../cells/soave.spice
* KLU, which ran a 2 us slice of the ramp in 78 s against 111 s with the default solver
.options klu
* A ramp step is 0.075 LSB, and reltol 1e-3 moved three of 30 transitions by one step against 2e-4 (two samples at
* tt, doc/notes/transient-cost.rst) at less than half its time. It keeps the trtol of 1 that ngspice sets with the
* logic: with xtrtol 7, at 1e-3 or at 2e-4, a latch's last trim step changed and moved a calibrated transition by two
* ramp steps.
.options reltol=1e-3

* the whole macro: bias block, preamplifier, ladder and the 15 latches with their trims, every latch on the
* preamplifier's outputs, and the logic through d_cosim, which calibrates the latches from power-up
xdut vdda 0 vddd 0 vin vref ibias clk en rst_n cal code0 code1 code2 code3 ready soave

vclk_source clk_s 0 pulse({vdd} 0 50n 1n 1n 49n 100n)
ven en 0 {vdd}
vrst rst_n 0 pwl(0 0 20n 0 21n {vdd})
* CAL registered at 200 ns, with EN, so the calibration first waits for the wake count
vcal cal 0 pwl(0 0 120n 0 121n {vdd})

* The span follows the lsb, which grows with absolute temperature. Its step is the ramp bench's, 0.375 mV at tt,
* over the outer transitions (about 37.5 mV at tt and 42 mV at ff_hot) with a clear margin, because the rows run
* at tt and ff_hot alone. The ramp starts 0.2 us after READY rises from the calibration.
.param ramp_start = 4.4u
.param ramp_time = 22.4u
bin_source vin_s 0 v = 0.6 + 42m * (temper + 273.15) / 300.15 * (2 * min(max(time - ramp_start, 0), ramp_time) / ramp_time - 1)

.control
save v(clk) v(en) v(rst_n) v(ready) v(code0) v(code1) v(code2) v(code3) v(vin_s)
save v(xdut.t1) v(xdut.t2) v(xdut.t3) v(xdut.t4) v(xdut.t5) v(xdut.t6) v(xdut.t7) v(xdut.t8) v(xdut.t9) v(xdut.t10) v(xdut.t11) v(xdut.t12) v(xdut.t13) v(xdut.t14) v(xdut.t15)
tran 2n 27.1u
let input = v(vin_s) - 0.6
set wr_singlescale
set wr_vecnames
wrdata codes.txt v(clk) v(en) v(ready) v(code0) v(code1) v(code2) v(code3) input v(rst_n) v(xdut.t1) v(xdut.t2) v(xdut.t3) v(xdut.t4) v(xdut.t5) v(xdut.t6) v(xdut.t7) v(xdut.t8) v(xdut.t9) v(xdut.t10) v(xdut.t11) v(xdut.t12) v(xdut.t13) v(xdut.t14) v(xdut.t15)
.endc
