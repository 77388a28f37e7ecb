soave ramp: 256 clocks over +-48 mV scaled by absolute temperature
.include fixture.spice
.include ../cells/soave.spice
* KLU, which ran a 2 us slice of the ramp in 78 s against 111 s with the default solver
.options klu
* A ramp step is 0.075 LSB, and reltol 1e-3 moved no transition at tt and two at ff_hot by one step against
* 1e-4 with 0.5 ns steps (doc/notes/transient-cost.rst), at half the time of 2e-4. It keeps the trtol of 1 that
* ngspice sets with the logic: xtrtol 7 at 1e-3 moved two transitions at ff_hot_rhigh by two steps against 2e-4,
* which gave those of trtol 1 exactly.
.options reltol=1e-3

* the macro with its encoder
xdut vdda 0 vddd 0 vin vref ibias clk en rst_n cal code0 code1 code2 code3 ready soave

vclk_source clk_s 0 pulse({vdd} 0 50n 1n 1n 49n 100n)
ven en 0 {vdd}
vrst rst_n 0 pwl(0 0 20n 0 21n {vdd})
* uncalibrated, every trim at its reset value
vcal cal 0 0

* the span follows the lsb, which grows with absolute temperature
.param ramp_start = 1.2u
.param ramp_time = 25.6u
bin_source vin_s 0 v = 0.6 + 48m * (temper + 273.15) / 300.15 * (2 * min(max(time - ramp_start, 0), ramp_time) / ramp_time - 1)

.control
save v(clk) v(en) v(rst_n) v(ready) v(code0) v(code1) v(code2) v(code3) v(vin_s)
save v(xdut.t1) v(xdut.t2) v(xdut.t3) v(xdut.t4) v(xdut.t5) v(xdut.t6) v(xdut.t7) v(xdut.t8) v(xdut.t9) v(xdut.t10) v(xdut.t11) v(xdut.t12) v(xdut.t13) v(xdut.t14) v(xdut.t15)
* Steps of at most 5 ns, because the input moves 0.075 LSB a clock: 11% fewer time points than 2 ns, with two
* transitions at tt one ramp step away and every one at ff_hot the same (doc/notes/transient-cost.rst).
tran 5n 27.1u
let input = v(vin_s) - 0.6
set wr_singlescale
set wr_vecnames
wrdata codes.txt v(clk) v(en) v(ready) v(code0) v(code1) v(code2) v(code3) input v(rst_n) v(xdut.t1) v(xdut.t2) v(xdut.t3) v(xdut.t4) v(xdut.t5) v(xdut.t6) v(xdut.t7) v(xdut.t8) v(xdut.t9) v(xdut.t10) v(xdut.t11) v(xdut.t12) v(xdut.t13) v(xdut.t14) v(xdut.t15)
.endc
