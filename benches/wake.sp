soave wake: from an operating point in power-down, wake at -2.5 mV, then an outer code at +33.5 mV
.include fixture.spice
.include ../cells/soave.spice
.options klu
* reltol 1e-3 gave every code and time of 2e-4 at tt and ff_hot (doc/notes/transient-cost.rst). It keeps the
* trtol of 1 that ngspice sets with the logic: with xtrtol 7 the first correct code at ff_hot_rhigh came a clock later.
.options reltol=1e-3

* the macro with its encoder
xdut vdda 0 vddd 0 vin vref ibias clk en rst_n cal code0 code1 code2 code3 ready soave

* The operating point is taken with EN low, which stands for the longest sleep: VSINK, VBP and the tail gates
* start where power-down holds them. EN rises while the clock is high, 80 ns before a rising edge.
vclk_source clk_s 0 pulse({vdd} 0 50n 1n 1n 49n 100n)
ven en 0 pwl(0 0 220n 0 221n {vdd})
vrst rst_n 0 pwl(0 0 20n 0 21n {vdd})
* uncalibrated, every trim at its reset value
vcal cal 0 0

* The input steps to +33.5 mV 25 ns after the decision at 950 ns, so every code up to the one registered at 1000 ns
* comes from -2.5 mV and wake-up can be read up to 780 ns after EN. The code registered with READY at 1200 ns is
* decided at 1150 ns from the new input, 175 ns after the step, because with the step at 1075 ns the input behind
* 600 ohm and the preamplifier's output had not settled by that decision at ss_cold (code 6, settled 7). At the
* four corners' mean LSB, 33.5 mV lies at least 0.28 LSB from the nearest threshold, and its code is an outer one.
vin_source vin_s 0 pwl(0 0.5975 975n 0.5975 976n 0.6335)

.control
save v(clk) v(en) v(rst_n) v(ready) v(code0) v(code1) v(code2) v(code3) v(vin_s)
save v(xdut.t1) v(xdut.t2) v(xdut.t3) v(xdut.t4) v(xdut.t5) v(xdut.t6) v(xdut.t7) v(xdut.t8) v(xdut.t9) v(xdut.t10) v(xdut.t11) v(xdut.t12) v(xdut.t13) v(xdut.t14) v(xdut.t15)
tran 2n 2.8u
let input = v(vin_s) - 0.6
set wr_singlescale
set wr_vecnames
wrdata codes.txt v(clk) v(en) v(ready) v(code0) v(code1) v(code2) v(code3) input v(rst_n) v(xdut.t1) v(xdut.t2) v(xdut.t3) v(xdut.t4) v(xdut.t5) v(xdut.t6) v(xdut.t7) v(xdut.t8) v(xdut.t9) v(xdut.t10) v(xdut.t11) v(xdut.t12) v(xdut.t13) v(xdut.t14) v(xdut.t15)
.endc
