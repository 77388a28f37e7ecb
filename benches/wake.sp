soave wake: from an operating point in power-down, wake at -2.5 mV for 25 clocks
.include fixture.spice
.include ../cells/soave.spice
.options klu

* the macro with its encoder
xdut vdda 0 vddd 0 vin vref ibias clk en rst_n cal code0 code1 code2 code3 ready soave

* The operating point is taken with EN low, which stands for the longest sleep: VSINK, VBP and the tail gates
* start where power-down holds them. EN rises while the clock is high, 80 ns before a rising edge.
vclk_source clk_s 0 pulse({vdd} 0 50n 1n 1n 49n 100n)
ven en 0 pwl(0 0 220n 0 221n {vdd})
vrst rst_n 0 pwl(0 0 20n 0 21n {vdd})
* uncalibrated, every trim at its reset value
vcal cal 0 0
vin_source vin_s 0 0.5975

.control
save v(clk) v(en) v(ready) v(code0) v(code1) v(code2) v(code3) v(vin_s)
tran 0.5n 2.8u
let input = v(vin_s) - 0.6
set wr_singlescale
set wr_vecnames
wrdata codes.txt v(clk) v(en) v(ready) v(code0) v(code1) v(code2) v(code3) input
.endc
