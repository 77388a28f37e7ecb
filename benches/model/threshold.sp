soave model: taps in the clocked steady state and the outermost comparator's threshold
xdut vdda 0 vin vref ibias clk en t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 soave_analog
.options klu

vclk_source clk_s 0 pulse({vdd} 0 50n 1n 1n 49n 100n)
ven en 0 {vdd}
vin_source vin_s 0 0.64

* The taps are read 2 ns before the ninth falling edge, when the latch row's kick has taken the ladder to its
* clocked steady state, then comparator 15 is bisected one decision a clock between 20 and 60 mV.
.control
save v(t15) v(xdut.outp) v(xdut.outn) v(xdut.t0) v(xdut.tp1) v(xdut.tm1) v(xdut.tp2) v(xdut.tm2) v(xdut.tp3) v(xdut.tm3) v(xdut.tp4) v(xdut.tm4)
+ v(xdut.tp5) v(xdut.tm5) v(xdut.tp6) v(xdut.tm6) v(xdut.tp7) v(xdut.tm7)
let settle = 8
let stop_time = (settle * 100 + 48) * 1n
stop when time > $&stop_time
tran 2n 4u

let last = length(v(t15)) - 1
let tap1 = v(xdut.tp1)[last] - v(xdut.tm1)[last]
let tap2 = v(xdut.tp2)[last] - v(xdut.tm2)[last]
let tap3 = v(xdut.tp3)[last] - v(xdut.tm3)[last]
let tap4 = v(xdut.tp4)[last] - v(xdut.tm4)[last]
let tap5 = v(xdut.tp5)[last] - v(xdut.tm5)[last]
let tap6 = v(xdut.tp6)[last] - v(xdut.tm6)[last]
let tap7 = v(xdut.tp7)[last] - v(xdut.tm7)[last]
let output_cm = (v(xdut.outp)[last] + v(xdut.outn)[last]) / 2
let tap_cm = v(xdut.t0)[last]

let low = 20m
let high = 60m
let edge = settle
let stop_time = (edge * 100 + 70) * 1n
delete all
stop when time > $&stop_time
resume

repeat 8
  let decision = v(t15)[length(v(t15)) - 1]
  if decision gt 0.9
    let high = (low + high) / 2
  else
    let low = (low + high) / 2
  end
  let level = 0.6 + (low + high) / 2
  alter vin_source dc = $&level
  let edge = edge + 1
  let stop_time = (edge * 100 + 70) * 1n
  delete all
  stop when time > $&stop_time
  resume
end
let decision = v(t15)[length(v(t15)) - 1]
if decision gt 0.9
  let high = (low + high) / 2
else
  let low = (low + high) / 2
end
delete all

let outer_mv = (low + high) / 2 * 1e3
print tap1 tap2 tap3 tap4 tap5 tap6 tap7 output_cm tap_cm outer_mv
.endc
