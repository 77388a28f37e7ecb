.include $ROOT/cells/soave_latch.spice
.include $ROOT/cells/soave_clock.spice

* common modes of the clocked steady state, from the model bench's threshold run
.param output_cm=0.343 tap_cm=0.319

vdda vdda 0 {vdd}
vssa vssa 0 0
ven en 0 {vdd}
venb enb 0 0

vclk clksrc 0 pulse({vdd} 0 50n 1n 1n 49n 100n)
rclk clksrc clk 50

* ideal sources, so the search sees the latch's own offset and no kick
vinp inp 0 {output_cm}
vinn inn 0 {output_cm}
vrefp refp 0 {tap_cm}
vrefn refn 0 {tap_cm}

* trim reference as the bias block sets it, one unit at 0.175 uA; every trim line is high, so no source is on
itrim vtrim 0 0.175u
xtrimdiode vtrim vtrim vdda vdda sky130_fd_pr__pfet_01v8 L=2 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* the row's clock cell, which in the macro drives all 15 latches
xclock vdda vssa clk enb clkl soave_clock
xlatch vdda vssa inp inn refp refn clkl vssa vdda vtrim vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda out soave_latch
cout out 0 5f

* bisection of INP - INN over +-48 mV, one decision a clock
.control
save v(out) v(inp)
let low = -48m
let high = 48m
let edge = 1
let stop_time = (edge * 100 + 70) * 1n
stop when time > $&stop_time
tran 0.1n 2u
let output_cm = v(inp)[0]
repeat 9
  let decision = v(out)[length(v(out)) - 1]
  if decision gt 0.9
    let high = (low + high) / 2
  else
    let low = (low + high) / 2
  end
  let half = (low + high) / 4
  let plus = output_cm + half
  let minus = output_cm - half
  alter vinp dc = $&plus
  alter vinn dc = $&minus
  let edge = edge + 1
  let stop_time = (edge * 100 + 70) * 1n
  delete all
  stop when time > $&stop_time
  resume
end
let decision = v(out)[length(v(out)) - 1]
if decision gt 0.9
  let high = (low + high) / 2
else
  let low = (low + high) / 2
end
let latch_offset_mv = (low + high) / 2 * 1e3
print latch_offset_mv
.endc
