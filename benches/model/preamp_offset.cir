.include $ROOT/cells/soave_preamp.spice
.include $ROOT/cells/soave_bias.spice
.include $ROOT/cells/soave_ladder.spice
.include $ROOT/cells/soave_latch.spice
.include $ROOT/cells/soave_clock.spice
.include $ROOT/benches/fixture.spice
.include $ROOT/cells/soave.spice

* latches held in reset, input at the reference
xdut vdda 0 vin vref ibias clk en t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 soave_analog
vclk_source clk_s 0 {vdd}
ven en 0 {vdd}
vin_source vin_s 0 0.6

.control
op
let output_offset_mv = (v(xdut.outp) - v(xdut.outn)) * 1e3
print output_offset_mv
.endc
