.include $ROOT/build/latch_offset_groups/soave_latch_mult.spice
* the latch with a mult on every device and the clock cell with mult=1e12 on every device, typed out by
* scripts/latch_offset_groups.py

* The common modes of the model bench's threshold run at tt are kept at every corner, so a change of offset
* between corners comes from the devices alone and not from the preamplifier's and ladder's common modes.
.param output_cm=0.343 tap_cm=0.319

* mismatch scale of each device group
* A group left out takes mult=1e12, which the kit's 1.8 V devices use only to divide their threshold mismatch.
.param input_mult=1 tail_mult=1 regeneration_mult=1 reset_mult=1 trim_mult=1 switch_mult=1 output_mult=1

vdda vdda 0 {vdd}
vssa vssa 0 0
venb enb 0 0

vclk clksrc 0 pulse({vdd} 0 50n 1n 1n 49n 100n)
rclk clksrc clk 50

* ideal sources, so the search sees the latch's own offset and no kick
vinp inp 0 {output_cm}
vinn inn 0 {output_cm}
vrefp refp 0 {tap_cm}
vrefn refn 0 {tap_cm}

* trim reference, one unit at 0.175 uA, with every trim line high
* The diode belongs to the fixture, so it draws no mismatch in any run.
itrim vtrim 0 0.175u
xtrimdiode vtrim vtrim vdda vdda sky130_fd_pr__pfet_01v8 L=2 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1e12
* the row's clock cell, which in the macro drives all 15 latches; like the diode it draws no mismatch, so CLKL is
* the same in every run
xclock vdda vssa clk enb clkl soave_clock
xlatch vdda vssa inp inn refp refn clkl vssa vdda vtrim vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda out soave_latch
cout out 0 5f

* bisection of INP - INN over +-64 mV, one decision a clock
* Eleven decisions leave a bracket of 0.0625 mV. The bracket and the range are printed beside the offset, so
* that a result at either end of the range can be refused. Each decision is read 20 ns after CLK falls, while
* CLKL is still low, since OUT stands high through every reset.
.control
save v(out) v(inp)
let decisions = 11
let low = -64m
let high = 64m
let edge = 1
let stop_time = (edge * 100 + 70) * 1n
stop when time > $&stop_time
tran 0.1n 3u
let output_cm = v(inp)[0]
while edge < decisions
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
let bracket_mv = (high - low) * 1e3
let range_mv = 64
print latch_offset_mv bracket_mv range_mv
.endc
