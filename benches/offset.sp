soave offset: bisection on the middle latch in one clocked transient, the -1 to 0 transition, one mismatch sample
.include fixture.spice
.include ../cells/soave.spice
.options klu

* the analog macro alone, because d_cosim cannot restart its simulator for a second transient in one run
xdut vdda 0 vin vref ibias clk en t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 soave_analog

vclk_source clk_s 0 pulse({vdd} 0 50n 1n 1n 49n 100n)
ven en 0 {vdd}
vin_source vin_s 0 0.6

* The transient stops 20 ns after each falling edge, reads t8 and moves the source, then resumes. The search
* starts after 5 clocks, because the latch row's kick takes the macro about 500 ns from its operating point to
* the clocked steady state; 8 clocks gave the same centre in each of ten samples (doc/notes/transient-cost.rst).
.control
save v(t8)
let settle = 5
let low = -12m
let high = 12m
let edge = settle
let stop_time = (edge * 100 + 70) * 1n
stop when time > $&stop_time
* Steps of at most 5 ns, because the input holds each level for a whole clock: 10% fewer time points than 2 ns and
* the same centre in each of ten samples (doc/notes/transient-cost.rst).
tran 5n 3u

repeat 5
  let decision = v(t8)[length(v(t8)) - 1]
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

* A level one bracket width (0.375 mV) below the middle of the final bracket, and one above, must decide their
* sides at once and again five clocks later. The ends of the bracket themselves can lie within microvolts of the
* threshold, where the latch's decision depends on its input over the clocks before.
let decision = v(t8)[length(v(t8)) - 1]
if decision gt 0.9
  let high = (low + high) / 2
else
  let low = (low + high) / 2
end
let repeats = 1
foreach side -1 1
  let level = 0.6 + (low + high) / 2 + ($side) * (high - low)
  alter vin_source dc = $&level
  foreach wait 1 5
    let edge = edge + $wait
    let stop_time = (edge * 100 + 70) * 1n
    delete all
    stop when time > $&stop_time
    resume
    let decision = v(t8)[length(v(t8)) - 1]
    let repeats = repeats * ((decision gt 0.9) eq ($side gt 0))
  end
end
delete all

let centre_mv = (low + high) / 2 * 1e3
let bracket_repeats = repeats
print centre_mv bracket_repeats
.endc
