.include $ROOT/cells/soave_latch.spice
.include $ROOT/cells/soave_clock.spice

.param cm=0.32 ind=0 refd=0

vdda vdda 0 {vdd}
vssa vssa 0 0
venb enb 0 0

vclk clksrc 0 pulse({vdd} 0 50n 1n 1n 49n 100n)
rclk clksrc clk 50

* ideal drives, so each source current is the charge drawn by one gate
vinp inp 0 {cm + ind/2}
vinn inn 0 {cm - ind/2}
vrefp refp 0 {cm + refd/2}
vrefn refn 0 {cm - refd/2}

* trim reference as the bias block sets it, one unit at 0.175 uA; every trim line is high, so no source is on
itrim vtrim 0 0.175u
xtrimdiode vtrim vtrim vdda vdda sky130_fd_pr__pfet_01v8 L=2 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* the row's clock cell, which in the macro drives all 15 latches
xclock vdda vssa clk enb clkl soave_clock
xlatch vdda vssa inp inn refp refn clkl vssa vdda vtrim vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda out soave_latch
cout out 0 5f

.control
tran 0.02n 300n
wrdata latch_kick.dat i(vinp) i(vinn) i(vrefp) i(vrefn) v(clk) v(clkl)
.endc
