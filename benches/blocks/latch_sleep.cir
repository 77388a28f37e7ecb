.include $ROOT/cells/soave_latch.spice
.include $ROOT/cells/soave_clock.spice

* powered down, preamplifier outputs and taps pulled to vssa
vdda vdda 0 {vdd}
vssa vssa 0 0
venb enb 0 {vdd}

* one sense source for the latch and one for the clock cell, which in the macro serves all 15 latches
vlatch vdda vdda_latch 0
vclock vdda vdda_clock 0

vclk clksrc 0 pulse({vdd} 0 50n 1n 1n 49n 100n)
rclk clksrc clk 50

rinp inp 0 2k
rinn inn 0 2k
rrefp refp 0 10k
rrefn refn 0 10k
cinp inp 0 1p
cinn inn 0 1p
crefp refp 0 55f
crefn refn 0 55f

* the bias block holds VTRIM at VDDA in power-down
vtrim vtrim 0 {vdd}
xclock vdda_clock vssa clk enb clkl soave_clock
xlatch vdda_latch vssa inp inn refp refn clkl vssa vdda vtrim vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda out soave_latch
cout out 0 5f

.control
tran 0.1n 1200n
meas tran i_sleep avg i(vlatch) from=200n to=1200n
meas tran clock_sleep avg i(vclock) from=200n to=1200n
let i_sleep_na = i_sleep*1e9
let clock_sleep_na = clock_sleep*1e9
print i_sleep_na clock_sleep_na
.endc
