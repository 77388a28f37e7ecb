soave power: converting at -2.5 mV, mean over 10 clocks
.include fixture.spice
.include ../cells/soave.spice
* KLU, which ran a 2 us slice of the ramp in 78 s against 111 s with the default solver
.options klu
* ngspice cuts trtol to 1 wherever the logic's XSPICE instances run; none of them integrates a state, and this mean
* current came out the same at 7 (doc/notes/transient-cost.rst), so xtrtol keeps the transistors' own factor
.options xtrtol=7

* the macro with its encoder
xdut vdda 0 vddd 0 vin vref ibias clk en rst_n cal code0 code1 code2 code3 ready soave

vclk_source clk_s 0 pulse({vdd} 0 50n 1n 1n 49n 100n)
ven en 0 {vdd}
vrst rst_n 0 pwl(0 0 20n 0 21n {vdd})
* uncalibrated, every trim at its reset value
vcal cal 0 0
vin_source vin_s 0 0.5975

.control
save v(clk) i(vvdda)
tran 2n 2.5u
meas tran i_avg avg i(vvdda) from=1.5u to=2.5u
let i_vdda_ma = -i_avg * 1e3
print i_vdda_ma
.endc
