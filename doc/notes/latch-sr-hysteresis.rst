Latch hysteresis from its SR latch load
=======================================

With the NOR SR latch loading the regeneration nodes OP and ON directly, the load on each node depended on the
state that the SR latch held. The latch then decided a -0.5 mV input wrongly right after a positive decision. An
inverter on each of OP and ON now drives a NAND SR latch, so both nodes see equal loads. All ±0.5 mV cycles are
correct and rising and falling ramps give the same threshold.
