Encoder co-simulation outside transients
========================================

d_cosim starts Icarus only for a transient, and a second transient in one ngspice run finds no co-simulator. In
.op and .noise, and in every transient after the first, ngspice reported mismatched co-simulator input counts
(18 against 0) and signoff voided the run. The top netlist was split into soave_analog (the four blocks and the 15
latches) and soave (soave_analog with the encoder). The headroom and noise benches and the offset search, which
runs many short transients in one run, take soave_analog and read the middle latch's output directly. The convert,
ramp, wake, power and sleep benches take soave, so the encoder acts in each of them.
