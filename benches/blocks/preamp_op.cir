.include $ROOT/cells/soave_preamp.spice
.param vid=0

VDDA vdda 0 {vdd}
VSSA vssa 0 0
VEN en 0 {vdd}
IBIAS vbp vssa 20u
VSRC src 0 {0.6 + vid}
RSRC src vin 600
VREF0 ref0 0 0.6
RREF ref0 vref 10
VENB enb 0 0
X1 vdda vssa vin vref outp outn vbp en enb soave_preamp

* latch row and wiring, estimate
CLOADP outp vssa 1p
CLOADN outn vssa 1p

* simulation temperature as a node, for the outer thresholds
BTEMPERATURE celsius 0 v = temper
RTEMPERATURE celsius 0 1meg

.control
op
let out_cm = (v(outp) + v(outn)) / 2
let tail_vsd = v(vdda) - v(x1.tail)
let pair_vsd = v(x1.tail) - v(outp)
let i_vdda_ua = -i(vdda) * 1e6
print out_cm tail_vsd pair_vsd i_vdda_ua

dc VSRC 0.599 0.601 0.001
let gain = (v(outp)[2] - v(outn)[2] - v(outp)[0] + v(outn)[0]) / 0.002
print gain

* the outer thresholds at +-35 mV, and the headroom points at +-40 and +-50 mV
dc VSRC 0.55 0.65 0.005
let diff = v(outp) - v(outn)
let out_low = diff[3] / -0.28
let out_high = diff[17] / 0.28
let tail_vsd_hi = v(vdda)[18] - v(x1.tail)[18]
let vsd_vin = v(x1.tail) - v(outn)
let vsd_vref = v(x1.tail) - v(outp)
let pair_vsd_low = min(vsd_vin[0], vsd_vref[0])
let pair_vsd_high = min(vsd_vin[20], vsd_vref[20])
print out_low out_high tail_vsd_hi pair_vsd_low pair_vsd_high

* pair margin over its saturation voltage at the headroom bench's points, 40 mV scaled by absolute
* temperature, least over both devices and both sides
let outer = 40m * (v(celsius)[0] + 273.15) / 300.15
set outer = "$&outer"
set margin_least = 10
foreach side -1 1
  let level = 0.6 + ($side) * $outer
  alter VSRC dc = $&level
  op
  let margin = min(min(v(x1.tail) - v(outn) - @m.x1.xinn.msky130_fd_pr__pfet_01v8_lvt[vdsat], v(x1.tail) - v(outp) - @m.x1.xinp.msky130_fd_pr__pfet_01v8_lvt[vdsat]), $margin_least)
  set margin_least = "$&margin"
end
let pair_margin_v = $margin_least
print pair_margin_v
.endc
