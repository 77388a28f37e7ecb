soave offset: bisection on the middle latch, the -1 to 0 transition, one mismatch sample
.include fixture.spice
.include ../cells/soave.spice
* KLU, which ran a 2 us slice of the ramp in 78 s against 111 s with the default solver
.options klu

* the analog macro alone, because d_cosim cannot restart its simulator for a second transient in one run
xdut vdda 0 vin vref ibias clk en t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 soave_analog

vclk_source clk_s 0 pulse({vdd} 0 50n 1n 1n 49n 100n)
ven en 0 {vdd}
vin_source vin_s 0 0.6

* every step alters the source alone, with no reset, so that one set of devices is searched.
.control
save v(t8)
let low = -12m
let high = 12m
repeat 9
  setplot const
  let level = 0.6 + (low + high) / 2
  alter vin_source dc = $&level
  tran 0.5n 340n
  meas tran decision find v(t8) at=330n
  set decided = "$&decision"
  setplot const
  if $decided gt 0.9
    let high = (low + high) / 2
  else
    let low = (low + high) / 2
  end
  destroy all
end

* both ends of the bracket again, which must still fall on their sides
setplot const
let level = 0.6 + low
alter vin_source dc = $&level
tran 0.5n 340n
meas tran below find v(t8) at=330n
set below_level = "$&below"
destroy all
setplot const
let level = 0.6 + high
alter vin_source dc = $&level
tran 0.5n 340n
meas tran above find v(t8) at=330n
set above_level = "$&above"
destroy all
setplot const
let centre_mv = (low + high) / 2 * 1e3
let bracket_repeats = ($below_level lt 0.9) * ($above_level gt 0.9)
print centre_mv bracket_repeats
.endc
