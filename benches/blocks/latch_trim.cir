.include $ROOT/cells/soave_latch.spice
.include $ROOT/cells/soave_clock.spice

* the preamplifier's output common mode and T0 at tt
.param output_cm=0.36 tap_cm=0.36

* supplies and controls
vdda vdda 0 {vdd}
vssa vssa 0 0
venb enb 0 0

* clock, first falling edge at 50 ns
vclk clksrc 0 pulse({vdd} 0 50n 1n 1n 49n 100n)
rclk clksrc clk 50

* trim reference as the bias block sets it, 64 units at 11.2 uA
itrim vtrim 0 11.2u
xtrimdiode vtrim vtrim vdda vdda sky130_fd_pr__pfet_01v8 L=2 W=26.88 nf=64 ad=7.7952 as=7.7952 pd=90.88 ps=90.88

* trim lines, active low, set by the search below
vraiseb4 raiseb4 0 {vdd}
vraiseb3 raiseb3 0 {vdd}
vraiseb2 raiseb2 0 {vdd}
vraiseb1 raiseb1 0 {vdd}
vraiseb0 raiseb0 0 {vdd}
vlowerb4 lowerb4 0 {vdd}
vlowerb3 lowerb3 0 {vdd}
vlowerb2 lowerb2 0 {vdd}
vlowerb1 lowerb1 0 {vdd}
vlowerb0 lowerb0 0 {vdd}

* difference at the signal pair, taps at zero difference
vd ind 0 0
binp inpsrc 0 v={output_cm + v(ind)/2}
binn innsrc 0 v={output_cm - v(ind)/2}
rinp inpsrc inp 2k
rinn innsrc inn 2k
cinp inp 0 5p
cinn inn 0 5p
vcm cm_s 0 {tap_cm}
rrefp cm_s refp 10k
rrefn cm_s refn 10k
crefp refp 0 0.86p
crefn refn 0 0.86p

* the row's clock cell, which in the macro drives all 15 latches
xclock vdda vssa clk enb clkl soave_clock
xlatch vdda vssa inp inn refp refn clkl vssa vdda vtrim raiseb4 raiseb3 raiseb2 raiseb1 raiseb0
+ lowerb4 lowerb3 lowerb2 lowerb1 lowerb0 out soave_latch
cout out 0 5f

* For each trim code the threshold at the signal pair is bisected over +-160 mV, one decision a clock after
* three clocks of settling, so the step and the range of the trim can be read at the corner. Each decision is
* read 40 ns after CLK falls, while CLKL is still low.
.control
save v(out) v(vdda)
let edge = 3
let stop_time = (edge * 100 + 90) * 1n
stop when time > $&stop_time
tran 0.5n 100u
let half = v(vdda)[0] / 2
foreach code 0 1 -1 8 -8 16 24 31 -31
  let magnitude = abs($code)
  let rest = magnitude
  foreach bit 4 3 2 1 0
    let weight = 2 ^ $bit
    let on = rest ge weight
    let rest = rest - on * weight
    let raised = half * 2 * (1 - on * ($code gt 0))
    let lowered = half * 2 * (1 - on * ($code lt 0))
    alter vraiseb$bit dc = $&raised
    alter vlowerb$bit dc = $&lowered
  end
  let low = -160m
  let high = 160m
  let edge = edge + 3
  repeat 12
    let level = (low + high) / 2
    alter vd dc = $&level
    let edge = edge + 1
    let stop_time = (edge * 100 + 90) * 1n
    delete all
    stop when time > $&stop_time
    resume
    if v(out)[length(v(out)) - 1] gt half
      let high = level
    else
      let low = level
    end
  end
  let threshold_mv = (low + high) / 2 * 1e3
  echo "code $code"
  print threshold_mv
end
.endc
