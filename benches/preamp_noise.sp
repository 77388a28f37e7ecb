soave preamp noise: the preamplifier alone with the latch row in reset as its load, input-referred noise at its outputs
* sources as in the macro: VIN through the sense network's 600 ohm, VREF through 10 ohm, IBIAS from a 10 uA mirror
.include fixture.spice
.include ../cells/soave_preamp.spice
.include ../cells/soave_bias.spice
.include ../cells/soave_latch.spice
.include ../cells/soave_clock.spice

* the macro's own bias block makes VBP (20 uA) and ENB, so that the bias noise that the filter passes is in the figure
xbias vdda 0 ibias en enb vbp vtrim soave_bias
xdut vdda 0 vin vref outp outn vbp en enb soave_preamp

* the next stage: the top netlist's 15 latches and its wire estimate on each output; the ladder taps stand as one
* noiseless source at the outputs' common mode, since every tap lies within 35 mV of it, and the middle latch takes
* the outputs crosswise on its tap pair, as in the top netlist
xclock vdda 0 clk enb clkl soave_clock
bcm cm 0 v = {(v(outp) + v(outn)) / 2}
xlatch1 vdda 0 outp outn cm cm clkl 0 vdda vtrim vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda t1 soave_latch
xlatch2 vdda 0 outp outn cm cm clkl 0 vdda vtrim vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda t2 soave_latch
xlatch3 vdda 0 outp outn cm cm clkl 0 vdda vtrim vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda t3 soave_latch
xlatch4 vdda 0 outp outn cm cm clkl 0 vdda vtrim vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda t4 soave_latch
xlatch5 vdda 0 outp outn cm cm clkl 0 vdda vtrim vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda t5 soave_latch
xlatch6 vdda 0 outp outn cm cm clkl 0 vdda vtrim vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda t6 soave_latch
xlatch7 vdda 0 outp outn cm cm clkl 0 vdda vtrim vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda t7 soave_latch
xlatch8 vdda 0 outp outn outn outp clkl 0 vdda vtrim vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda t8 soave_latch
xlatch9 vdda 0 outp outn cm cm clkl 0 vdda vtrim vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda t9 soave_latch
xlatch10 vdda 0 outp outn cm cm clkl 0 vdda vtrim vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda t10 soave_latch
xlatch11 vdda 0 outp outn cm cm clkl 0 vdda vtrim vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda t11 soave_latch
xlatch12 vdda 0 outp outn cm cm clkl 0 vdda vtrim vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda t12 soave_latch
xlatch13 vdda 0 outp outn cm cm clkl 0 vdda vtrim vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda t13 soave_latch
xlatch14 vdda 0 outp outn cm cm clkl 0 vdda vtrim vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda t14 soave_latch
xlatch15 vdda 0 outp outn cm cm clkl 0 vdda vtrim vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda t15 soave_latch
cw_outp outp 0 100f
cw_outn outn 0 100f

* clock held high keeps every latch in reset
vclk_source clk_s 0 {vdd}
ven en 0 {vdd}
vin_source vin_s 0 dc 0.6 ac 1

.control
noise v(outp, outn) vin_source dec 40 100k 10meg
setplot noise1
wrdata preamp.txt inoise_spectrum
.endc
