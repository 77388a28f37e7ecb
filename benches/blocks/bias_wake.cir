.include $ROOT/cells/soave_bias.spice
.include $ROOT/cells/soave_ladder.spice
.include $ROOT/cells/soave_clock.spice

* supplies, one sense source per block
VDDA vdda 0 {vdd}
VLADDER vdda vdda_ladder 0
VBIAS vdda vdda_bias 0
VSOURCE vdda vdda_source 0
VPREAMP vdda vdda_preamp 0
VEN en 0 PWL(0 0 100n 0 101n {vdd})

* bias current from a pmos mirror, reference side on its own supply
VREFERENCE vdd_reference 0 {vdd}
IREFERENCE pgate 0 10u
XMREFERENCE pgate pgate vdd_reference vdd_reference sky130_fd_pr__pfet_01v8 L=2 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMOUTPUT ibias pgate vdda_source vdda_source sky130_fd_pr__pfet_01v8 L=2 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* preamplifier stand-in: diode, power-down pull-up and tail gates
XMDIODE vbp vbp vdda_preamp vdda_preamp sky130_fd_pr__pfet_01v8 L=2 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMPULLUP vbp en vdda_preamp vdda_preamp sky130_fd_pr__pfet_01v8 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMTAIL1 tail vbp vdda_preamp vdda_preamp sky130_fd_pr__pfet_01v8 L=2 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMTAIL2 tail vbp vdda_preamp vdda_preamp sky130_fd_pr__pfet_01v8 L=2 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMTAIL3 tail vbp vdda_preamp vdda_preamp sky130_fd_pr__pfet_01v8 L=2 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMTAIL4 tail vbp vdda_preamp vdda_preamp sky130_fd_pr__pfet_01v8 L=2 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMTAIL5 tail vbp vdda_preamp vdda_preamp sky130_fd_pr__pfet_01v8 L=2 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMTAIL6 tail vbp vdda_preamp vdda_preamp sky130_fd_pr__pfet_01v8 L=2 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMTAIL7 tail vbp vdda_preamp vdda_preamp sky130_fd_pr__pfet_01v8 L=2 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMTAIL8 tail vbp vdda_preamp vdda_preamp sky130_fd_pr__pfet_01v8 L=2 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMTAIL9 tail vbp vdda_preamp vdda_preamp sky130_fd_pr__pfet_01v8 L=2 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMTAIL10 tail vbp vdda_preamp vdda_preamp sky130_fd_pr__pfet_01v8 L=2 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMTAIL11 tail vbp vdda_preamp vdda_preamp sky130_fd_pr__pfet_01v8 L=2 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMTAIL12 tail vbp vdda_preamp vdda_preamp sky130_fd_pr__pfet_01v8 L=2 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMTAIL13 tail vbp vdda_preamp vdda_preamp sky130_fd_pr__pfet_01v8 L=2 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMTAIL14 tail vbp vdda_preamp vdda_preamp sky130_fd_pr__pfet_01v8 L=2 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMTAIL15 tail vbp vdda_preamp vdda_preamp sky130_fd_pr__pfet_01v8 L=2 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMTAIL16 tail vbp vdda_preamp vdda_preamp sky130_fd_pr__pfet_01v8 L=2 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
* pair source near 1.2 V at 320 uA
RTAIL tail 0 3.75k

* blocks under test
XBIAS vdda_bias 0 ibias en enb vbp vtrim soave_bias
XLADDER vdda_ladder 0 vbp tm7 tm6 tm5 tm4 tm3 tm2 tm1 t0 tp1 tp2 tp3 tp4 tp5 tp6 tp7 soave_ladder

* latch row stand-in: the clock cell on ENB with CLK held high, and two input gates with 10 fF of wiring per tap
XCLOCK vdda 0 vdda enb clkl soave_clock
CTM7 tm7 0 30f
CTM6 tm6 0 30f
CTM5 tm5 0 30f
CTM4 tm4 0 30f
CTM3 tm3 0 30f
CTM2 tm2 0 30f
CTM1 tm1 0 30f
CT0 t0 0 30f
CTP1 tp1 0 30f
CTP2 tp2 0 30f
CTP3 tp3 0 30f
CTP4 tp4 0 30f
CTP5 tp5 0 30f
CTP6 tp6 0 30f
CTP7 tp7 0 30f

.control
save v(vbp) v(t0) v(en) v(enb) @m.xladder.xmsource1.msky130_fd_pr__pfet_01v8[id] @m.xladder.xmsource2.msky130_fd_pr__pfet_01v8[id]
tran 0.2n 1.1u

* last time outside 1% of the final value, from the EN midpoint at 100.5 ns
let last = length(time) - 1
let ladder = @m.xladder.xmsource1.msky130_fd_pr__pfet_01v8[id] + @m.xladder.xmsource2.msky130_fd_pr__pfet_01v8[id]
let ladder_error = abs(ladder / ladder[last] - 1)
let vbp_error = abs(v(vbp) / v(vbp)[last] - 1)
let t0_error = abs(v(t0) / v(t0)[last] - 1)
let ladder_settle_ns = 1e9 * (vecmax(time * (ladder_error gt 0.01)) - 100.5e-9)
let vbp_settle_ns = 1e9 * (vecmax(time * (vbp_error gt 0.01)) - 100.5e-9)
let t0_settle_ns = 1e9 * (vecmax(time * (t0_error gt 0.01)) - 100.5e-9)
let ladder_final_ua = 1e6 * ladder[last]

* enable inverter delay
let half = v(en)[last] / 2
meas tran enb_fall trig v(en) val=$&half rise=1 targ v(enb) val=$&half fall=1
let enb_fall_ns = 1e9 * enb_fall

print ladder_settle_ns vbp_settle_ns t0_settle_ns ladder_final_ua enb_fall_ns
.endc
