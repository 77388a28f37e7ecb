.include $ROOT/cells/soave_latch.spice
.include $ROOT/cells/soave_clock.spice

.param cm=0.32 rin=2k rtap=10k ctap=0.86p

* supplies and controls
vdda vdda 0 {vdd}
vssa vssa 0 0
venb enb 0 0

* clock, first falling edge at 50 ns
vclk clksrc 0 pulse({vdd} 0 50n 1n 1n 49n 100n)
rclk clksrc clk 50

* difference (INP - INN) - (REFP - REFN) per cycle: +2, -2, +0.5, -0.5 mV at the centre, +-120 mV about
* the outer taps, then saturated.
vin ind 0 pwl(0 2m 100n 2m 101n -2m 200n -2m 201n 0.5m 300n 0.5m 301n -0.5m 400n -0.5m 401n 400m
+ 500n 400m 501n 160m 600n 160m 601n -160m 700n -160m 701n -400m 800n -400m 801n 400m 900n 400m 901n -400m)
vref refd 0 pwl(0 0 400n 0 401n 280m 600n 280m 601n -280m 800n -280m 801n -280m 900n -280m 901n 280m)

* preamplifier outputs as in the macro, 4 pF of MIM and the latch row
binp inpsrc 0 v={cm + v(ind)/2}
binn innsrc 0 v={cm - v(ind)/2}
rinp inpsrc inp {rin}
rinn innsrc inn {rin}
cinp inp 0 5p
cinn inn 0 5p

* taps as in the macro, 0.8 pF of decoupling, two latch gates and wiring
brefp refpsrc 0 v={cm + v(refd)/2}
brefn refnsrc 0 v={cm - v(refd)/2}
rrefp refpsrc refp {rtap}
rrefn refnsrc refn {rtap}
crefp refp 0 {ctap}
crefn refn 0 {ctap}

* trim reference as the bias block sets it, one unit at 0.175 uA; every trim line is high, so no source is on
itrim vtrim 0 0.175u
xtrimdiode vtrim vtrim vdda vdda sky130_fd_pr__pfet_01v8 L=2 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* the row's clock cell, which in the macro drives all 15 latches
xclock vdda vssa clk enb clkl soave_clock
xlatch vdda vssa inp inn refp refn clkl vssa vdda vtrim vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda out soave_latch
cout out 0 5f

.control
tran 0.05n 1000n
wrdata latch_tran.dat v(clk) v(out) v(xlatch.op) v(xlatch.on) i(vdda) v(inp) v(inn) v(refp) v(refn) v(xlatch.tail) v(clkl)

* OUT high means a positive difference. OUT also stands high through every reset and holds a decision only until
* CLKL rises after CLK, so a decision is read over the last 9 ns of CLK's low half. The delay runs from CLK to the
* first of OP and ON at half the supply, so it holds the clock cell's delay; a cycle in which neither rises within
* its half period counts as 1 s, so it cannot pass unseen.
let half = v(vdda)[0] / 2
let sign = 1
let cycle = 0
let centre_errors = 0
let outer_errors = 0
let decision_ns = 0
repeat 10
  let edge = (cycle * 100 + 50) * 1n
  let window = (time gt edge + 40n) * (time lt edge + 49n)
  let high = vecmin(v(out) * window + 10 * (1 - window)) gt half
  let low = vecmax(v(out) * window - 10 * (1 - window)) lt half
  let wrong = 1 - high * (sign gt 0) - low * (sign lt 0)
  if cycle lt 4
    let centre_errors = centre_errors + wrong
  end
  if (cycle ge 4) and (cycle lt 8)
    let outer_errors = outer_errors + wrong
  end
  let falling = (time gt edge - 5n) * (v(clk) lt half)
  let clock_time = vecmin(time * falling + (1 - falling))
  let risen = (time gt clock_time) * (time lt clock_time + 49n) * (((v(xlatch.op) gt half) + (v(xlatch.on) gt half)) gt 0)
  let risen_time = vecmin(time * risen + (1 - risen))
  let decision_ns = max(decision_ns, 1e9 * (risen_time - clock_time))
  let sign = -sign
  let cycle = cycle + 1
end
print centre_errors outer_errors decision_ns
.endc
