soave headroom: operating points across the window
.include fixture.spice
.include ../cells/soave.spice

* the analog macro; the encoder runs in transients alone
xdut vdda 0 vin vref ibias clk en t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 soave_analog

vclk_source clk_s 0 {vdd}
ven en 0 {vdd}
vin_source vin_s 0 0.56

* One finger of each input device and sink, on copies of its terminal voltages, gives the saturation voltage,
* because the drawn preamplifier's devices carry extracted names. They draw their current from the copies alone.
ecopy_tail copy_tail 0 xdut.xpreamp.tail 0 1
ecopy_vin copy_vin 0 vin 0 1
ecopy_vref copy_vref 0 vref 0 1
ecopy_outp copy_outp 0 xdut.outp 0 1
ecopy_outn copy_outn 0 xdut.outn 0 1
ecopy_vsink copy_vsink 0 xdut.xpreamp.vsink 0 1
ecopy_srcp copy_srcp 0 xdut.xpreamp.srcp 0 1
ecopy_srcn copy_srcn 0 xdut.xpreamp.srcn 0 1
xfinger_inn copy_outn copy_vin copy_tail copy_tail sky130_fd_pr__pfet_01v8_lvt L=1.5 W=40 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
xfinger_inp copy_outp copy_vref copy_tail copy_tail sky130_fd_pr__pfet_01v8_lvt L=1.5 W=40 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
xfinger_sinkp copy_outp copy_vsink copy_srcp 0 sky130_fd_pr__nfet_01v8 L=4 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xfinger_sinkn copy_outn copy_vsink copy_srcn 0 sky130_fd_pr__nfet_01v8 L=4 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* simulation temperature as a node, for the outer thresholds
btemperature celsius 0 v = temper
rtemperature celsius 0 1meg

* tail at -40 and +40 mV
.control
op
let tail = v(vdda) - v(xdut.xpreamp.tail)
set tail_low = "$&tail"
alter vin_source dc = 0.64
op
let tail = v(vdda) - v(xdut.xpreamp.tail)
let tail_v = min(tail, $tail_low)
let midpoint_less_cm_mv = (v(xdut.t0) - (v(xdut.outp) + v(xdut.outn)) / 2) * 1e3
print tail_v midpoint_less_cm_mv

* pair a little past the outer thresholds and current sinks at the outer thresholds themselves, both moving with
* absolute temperature; each figure is the least over both devices and both sides
let outer = 40m * (v(celsius) + 273.15) / 300.15
let threshold = 35m * (v(celsius) + 273.15) / 300.15
set outer = "$&outer"
set threshold = "$&threshold"
set pair_least = 10
set margin_least = 10
set sink_least = 10
foreach side -1 1
  let level = 0.6 + ($side) * $outer
  alter vin_source dc = $&level
  op
  let pair = min(min(v(xdut.xpreamp.tail) - v(xdut.outp), v(xdut.xpreamp.tail) - v(xdut.outn)), $pair_least)
  let margin = min(min(v(xdut.xpreamp.tail) - v(xdut.outn) - @m.xfinger_inn.msky130_fd_pr__pfet_01v8_lvt[vdsat], v(xdut.xpreamp.tail) - v(xdut.outp) - @m.xfinger_inp.msky130_fd_pr__pfet_01v8_lvt[vdsat]), $margin_least)
  set pair_least = "$&pair"
  set margin_least = "$&margin"
  let level = 0.6 + ($side) * $threshold
  alter vin_source dc = $&level
  op
  let sink = min(min(v(xdut.outp) - v(xdut.xpreamp.srcp) - @m.xfinger_sinkp.msky130_fd_pr__nfet_01v8[vdsat], v(xdut.outn) - v(xdut.xpreamp.srcn) - @m.xfinger_sinkn.msky130_fd_pr__nfet_01v8[vdsat]), $sink_least)
  set sink_least = "$&sink"
end
let pair_vsd_v = $pair_least
let pair_margin_v = $margin_least
let sink_margin_v = $sink_least
print pair_vsd_v pair_margin_v sink_margin_v
.endc
