source /opt/signoff/sdc.tcl

# clock
create_clock -name clk -period 100 -waveform {0 50} [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# drivers and loads
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# port budgets
set outside [at_mean_arrival clk]

# The latches decide after the falling edge, so the thresholds arrive in the second half of the period. They hold
# them only until the row's clock resets them, at least 0.88 ns after the rising edge (clock block bench, ff_cold).
set_input_delay {*}$outside -max 60 [get_ports {t[*]}]
set_input_delay {*}$outside -min 0.8 [get_ports {t[*]}]

# en and cal change while clk is high
set_input_delay {*}$outside -max 50 [get_ports {en cal}]
set_input_delay {*}$outside -min 0 [get_ports {en cal}]

# rst_n is asserted asynchronously but released by a synchroniser on clk, so its budget serves recovery
# and removal
set_input_delay {*}$outside -max 5 [get_ports rst_n]
set_input_delay {*}$outside -min 0 [get_ports rst_n]

# the digital loop captures on the next rising edge and is left half the period
set_output_delay {*}$outside -max 50 [get_ports {code[*] ready}]
set_output_delay {*}$outside -min 0 [get_ports {code[*] ready}]

# a trim set on a rising edge must have moved the latch's threshold by the falling edge, so the trims and the
# input switches are left the first 10 ns of the period
set_output_delay {*}$outside -max 90 [get_ports {trim[*] raise_n[*] lower_n[*] cal_on cal_on_n}]
set_output_delay {*}$outside -min 0 [get_ports {trim[*] raise_n[*] lower_n[*] cal_on cal_on_n}]
