A d_cosim port wider than 32 bits
=================================

With the calibration, the logic's d_cosim wrapper first had one output vector of 157 bits (code, READY, the two
switch lines and the 150 trim lines). A transient of 300 ns of the macro with its logic at tt took 11 to 12 s
with one output port of 5, 9 or 32 bits, and had not ended after 40 s with 33 bits or after three minutes with
157, whether or not the extra outputs reached a bridge. Icarus' shim in ngspice keeps one 32-bit word for each
port's value, so a wider port is not carried correctly.

The wrapper now declares seven output ports of at most 30 bits, which d_cosim lists in the vector in the order
declared, each with its most significant bit first. scripts/make_top.py and the calibration bench take that order
from soave.topology, and the encoder bench, which runs soave_logic directly in Icarus, is unaffected.
