.include $ROOT/cells/soave_latch.spice
.include $ROOT/cells/soave_clock.spice

.param cm=0.32 rin=2k rtap=10k ctap=55f refd=0 start=-24m step=0.5m

vdda vdda 0 {vdd}
vssa vssa 0 0
venb enb 0 0

vclk clksrc 0 pulse({vdd} 0 50n 1n 1n 49n 100n)
rclk clksrc clk 50

* input difference steps once per clock, while the latch is in reset
binp inpsrc 0 v={cm} + ({start} + {step}*floor(time/100n))/2
binn innsrc 0 v={cm} - ({start} + {step}*floor(time/100n))/2
rinp inpsrc inp {rin}
rinn innsrc inn {rin}
cinp inp 0 1p
cinn inn 0 1p

rrefp refpsrc refp {rtap}
rrefn refnsrc refn {rtap}
vrefp refpsrc 0 {cm + refd/2}
vrefn refnsrc 0 {cm - refd/2}
crefp refp 0 {ctap}
crefn refn 0 {ctap}

* trim reference as the bias block sets it, one unit at 0.175 uA; every trim line is high, so no source is on
itrim vtrim 0 0.175u
xtrimdiode vtrim vtrim vdda vdda sky130_fd_pr__pfet_01v8 L=2 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* the row's clock cell, which in the macro drives all 15 latches
xclock vdda vssa clk enb clkl soave_clock
xlatch vdda vssa inp inn refp refn clkl vssa vdda vtrim vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda out soave_latch
cout out 0 5f

* OUT holds a decision from the decision until CLKL rises after CLK and stands high through every reset, so the
* reader takes it 20 ns after each falling edge of CLK, 70 ns into each period.
.control
tran 0.1n 9700n
wrdata latch_ramp.dat v(out)
.endc
