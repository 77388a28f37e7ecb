* Record: one soave.kit run at each corner (make clock-delay) on commit b328021 with local changes, every block
* from its schematic. The delays run from CLK's edge to CLKL's at half the supply, and the hold from CLK's rising
* edge to the first T that rises out of a 0 decision, against the logic's hold budget of 0.8 ns. Eight latches
* decided 0 at every corner.
*
* corner    process  VDDA    temperature  R and C   CLKL fall  CLKL rise  hold
* tt        tt       1.8 V   27 C         typical   1.00 ns    0.77 ns    1.17 ns
* ss_cold   ss       1.62 V  -40 C        high      1.39 ns    0.99 ns    1.59 ns
* ff_hot    ff       1.98 V  125 C        low       0.81 ns    0.67 ns    0.99 ns
* ff_cold   ff       1.98 V  -40 C        low       0.77 ns    0.63 ns    0.88 ns
* ss_hot    ss       1.62 V  125 C        high      1.30 ns    0.99 ns    1.67 ns

.include $ROOT/cells/soave_latch.spice
.include $ROOT/cells/soave_clock.spice

* operating points at tt: the outputs' common mode and T0 at 0.36 V, taps 20 mV apart
.param output_cm=0.36 tap_cm=0.36 step=20m ind=-20m

* supplies and controls
vdda vdda 0 {vdd}
vssa vssa 0 0
venb enb 0 0

* clock, first falling edge at 50 ns
vclk clksrc 0 pulse({vdd} 0 50n 1n 1n 49n 100n)
rclk clksrc clk 50

xclock vdda vssa clk enb clkl soave_clock

* preamplifier outputs 20 mV apart with 4 pF of MIM and their wire, so latches 8 to 15 decide 0 and latches 1 to 7
* decide 1, each by 20 mV or more
voutp outpsrc 0 {output_cm + ind/2}
voutn outnsrc 0 {output_cm - ind/2}
routp outpsrc outp 2k
routn outnsrc outn 2k
coutp outp 0 4.1p
coutn outn 0 4.1p

* taps about T0, each with 0.8 pF of decoupling and its wire
vtm7 tm7src 0 {tap_cm - 7*step}
vtm6 tm6src 0 {tap_cm - 6*step}
vtm5 tm5src 0 {tap_cm - 5*step}
vtm4 tm4src 0 {tap_cm - 4*step}
vtm3 tm3src 0 {tap_cm - 3*step}
vtm2 tm2src 0 {tap_cm - 2*step}
vtm1 tm1src 0 {tap_cm - step}
vtp1 tp1src 0 {tap_cm + step}
vtp2 tp2src 0 {tap_cm + 2*step}
vtp3 tp3src 0 {tap_cm + 3*step}
vtp4 tp4src 0 {tap_cm + 4*step}
vtp5 tp5src 0 {tap_cm + 5*step}
vtp6 tp6src 0 {tap_cm + 6*step}
vtp7 tp7src 0 {tap_cm + 7*step}
rtm7 tm7src tm7 10k
rtm6 tm6src tm6 10k
rtm5 tm5src tm5 10k
rtm4 tm4src tm4 10k
rtm3 tm3src tm3 10k
rtm2 tm2src tm2 10k
rtm1 tm1src tm1 10k
rtp1 tp1src tp1 10k
rtp2 tp2src tp2 10k
rtp3 tp3src tp3 10k
rtp4 tp4src tp4 10k
rtp5 tp5src tp5 10k
rtp6 tp6src tp6 10k
rtp7 tp7src tp7 10k
ctm7 tm7 0 0.81p
ctm6 tm6 0 0.81p
ctm5 tm5 0 0.81p
ctm4 tm4 0 0.81p
ctm3 tm3 0 0.81p
ctm2 tm2 0 0.81p
ctm1 tm1 0 0.81p
ctp1 tp1 0 0.81p
ctp2 tp2 0 0.81p
ctp3 tp3 0 0.81p
ctp4 tp4 0 0.81p
ctp5 tp5 0 0.81p
ctp6 tp6 0 0.81p
ctp7 tp7 0 0.81p

* trim reference as the bias block sets it, 64 units at 11.2 uA; every trim line is high, so no source is on
itrim vtrim 0 11.2u
xtrimdiode vtrim vtrim vdda vdda sky130_fd_pr__pfet_01v8 L=2 W=26.88 nf=64 ad=7.7952 as=7.7952 pd=90.88 ps=90.88

* the latch row as the top netlist connects it
xlatch1 vdda vssa outp outn tm7 tp7 clkl vssa vdda vtrim vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda t1 soave_latch
xlatch2 vdda vssa outp outn tm6 tp6 clkl vssa vdda vtrim vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda t2 soave_latch
xlatch3 vdda vssa outp outn tm5 tp5 clkl vssa vdda vtrim vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda t3 soave_latch
xlatch4 vdda vssa outp outn tm4 tp4 clkl vssa vdda vtrim vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda t4 soave_latch
xlatch5 vdda vssa outp outn tm3 tp3 clkl vssa vdda vtrim vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda t5 soave_latch
xlatch6 vdda vssa outp outn tm2 tp2 clkl vssa vdda vtrim vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda t6 soave_latch
xlatch7 vdda vssa outp outn tm1 tp1 clkl vssa vdda vtrim vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda t7 soave_latch
xlatch8 vdda vssa outp outn outn outp clkl vssa vdda vtrim vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda t8 soave_latch
xlatch9 vdda vssa outp outn tp1 tm1 clkl vssa vdda vtrim vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda t9 soave_latch
xlatch10 vdda vssa outp outn tp2 tm2 clkl vssa vdda vtrim vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda t10 soave_latch
xlatch11 vdda vssa outp outn tp3 tm3 clkl vssa vdda vtrim vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda t11 soave_latch
xlatch12 vdda vssa outp outn tp4 tm4 clkl vssa vdda vtrim vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda t12 soave_latch
xlatch13 vdda vssa outp outn tp5 tm5 clkl vssa vdda vtrim vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda t13 soave_latch
xlatch14 vdda vssa outp outn tp6 tm6 clkl vssa vdda vtrim vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda t14 soave_latch
xlatch15 vdda vssa outp outn tp7 tm7 clkl vssa vdda vtrim vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda t15 soave_latch
* the logic's input and its wire on each T
ct1 t1 0 5f
ct2 t2 0 5f
ct3 t3 0 5f
ct4 t4 0 5f
ct5 t5 0 5f
ct6 t6 0 5f
ct7 t7 0 5f
ct8 t8 0 5f
ct9 t9 0 5f
ct10 t10 0 5f
ct11 t11 0 5f
ct12 t12 0 5f
ct13 t13 0 5f
ct14 t14 0 5f
ct15 t15 0 5f

* Both delays are read on the fifth clock, after four to settle the taps and outputs. A latch decided 0 when its
* T stays below half the supply from 20 to 45 ns after CLK falls, and the hold is the earliest T of those to rise
* through half the supply after CLK rises. A row without a 0 decision, or with a T that has not risen within 45 ns
* of CLK's rise, reads a hold of -1 s, so neither can pass unseen.
.control
save v(vdda) v(clk) v(clkl) v(t1) v(t2) v(t3) v(t4) v(t5) v(t6) v(t7) v(t8) v(t9) v(t10) v(t11) v(t12) v(t13) v(t14) v(t15)
tran 0.05n 550n
let half = v(vdda)[0] / 2
meas tran clk_fall when v(clk)=$&half fall=1 td=440n
meas tran clk_rise when v(clk)=$&half rise=1 td=490n
meas tran clkl_fall when v(clkl)=$&half fall=1 td=440n
meas tran clkl_rise when v(clkl)=$&half rise=1 td=490n
let clkl_fall_ns = 1e9 * (clkl_fall - clk_fall)
let clkl_rise_ns = 1e9 * (clkl_rise - clk_rise)

let window = (time gt clk_fall + 20n) * (time lt clk_fall + 45n)
let after = (time gt clk_rise) * (time lt clk_rise + 45n)
let zero_decisions = 0
let stuck = 0
let hold_ns = 1e9
foreach k 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let decided = vecmax(v(t$k) * window - 10 * (1 - window)) lt half
  let risen = after * (v(t$k) gt half)
  let risen_time = vecmin(time * risen + 10 * (1 - risen))
  if decided
    let zero_decisions = zero_decisions + 1
    let stuck = stuck + (risen_time gt 1)
    let hold_ns = min(hold_ns, 1e9 * (risen_time - clk_rise))
  end
end
if (zero_decisions eq 0) or (stuck gt 0)
  let hold_ns = -1e9
end
print clkl_fall_ns clkl_rise_ns hold_ns zero_decisions
.endc
