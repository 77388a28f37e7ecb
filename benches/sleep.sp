soave sleep: en low with the clock running, mean over 10 clocks after 1 us
.include fixture.spice
.include ../cells/soave.spice
* KLU, which ran a 2 us slice of the ramp in 78 s against 111 s with the default solver
.options klu
* The mean of under a nanoampere at tt is taken under clock edges of tens of microamperes, so this bench, which
* reads no latch decision, runs the trapezoidal rule at reltol 1e-6. At tt gear at 1e-4 gave -2.7 nA, the
* trapezoidal rule at 1e-4 -0.24 nA, and at 1e-6 and 1e-7 0.85 nA.
.options method=trap reltol=1e-6
* ngspice cuts trtol to 1 wherever the logic's XSPICE instances run; none of them integrates a state, and this mean
* current came out the same at 7 (doc/notes/transient-cost.rst), so xtrtol keeps the transistors' own factor
.options xtrtol=7

* the macro with its encoder
xdut vdda 0 vddd 0 vin vref ibias clk en rst_n cal code0 code1 code2 code3 ready soave

vclk_source clk_s 0 pulse({vdd} 0 50n 1n 1n 49n 100n)
ven en 0 0
vrst rst_n 0 pwl(0 0 20n 0 21n {vdd})
* uncalibrated, every trim at its reset value
vcal cal 0 0
vin_source vin_s 0 0.5975

.control
save v(clk) i(vvdda) i(vgenerator)
tran 0.5n 2u
meas tran i_avg avg i(vvdda) from=1u to=2u
let i_vdda_ua = -i_avg * 1e6
print i_vdda_ua
.endc
