.include $ROOT/cells/soave_preamp.spice
.option sparse

VDDA vdda 0 {vdd}
VSSA vssa 0 0
VEN en 0 {vdd}
IBIAS vbp vssa 20u
VSRC src 0 dc 0.6 ac 1
RSRC src vin 600
VREF0 ref0 0 0.6
RREF ref0 vref 10
VENB enb 0 0
X1 vdda vssa vin vref outp outn vbp en enb soave_preamp

* latch row and wiring, estimate
CLOADP outp vssa 1p
CLOADN outn vssa 1p

.control
op
let pair_gm = @m.x1.xinp.msky130_fd_pr__pfet_01v8_lvt[gm]
let pair_gds = @m.x1.xinp.msky130_fd_pr__pfet_01v8_lvt[gds]
let pair_id = abs(@m.x1.xinp.msky130_fd_pr__pfet_01v8_lvt[id])
let pair_cgg = @m.x1.xinp.msky130_fd_pr__pfet_01v8_lvt[cgg]
let sink_id = @m.x1.xsinkp.msky130_fd_pr__nfet_01v8[id]
let out_p = v(outp)
print pair_gm pair_gds pair_id pair_cgg sink_id out_p

* differential gain, with the pair's and the degenerated sinks' output conductance in it
tf v(outp, outn) VSRC
let gain = transfer_function
print gain

noise v(outp, outn) VSRC dec 20 100k 10meg
setplot noise1
wrdata preamp_noise.dat inoise_spectrum
.endc
