.subckt soave_clock VDDA VSSA CLK ENB CLKL

* The latch row's clock, CLKL = CLK or ENB, one driver for the 15 latches. The latches hold no decision past
* CLKL's rise, so the logic must register them on CLK's rising edge before the reset reaches T: the driver is
* weak, and its slow edge (about 1 ns into the row) is that hold margin, read by the clock block bench at the corners
* and crossings. A faster edge or a delay chain made the macro's transients take more time points.

* NOR of CLK and ENB
* L 0.5 in the series pair, which is off in power-down
XNORP1 NORMID CLK VDDA VDDA sky130_fd_pr__pfet_01v8 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* series with NORP1, off in power-down
XNORP2 CLKB ENB NORMID VDDA sky130_fd_pr__pfet_01v8 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* L 0.5 with the pull-up's strength
XNORN1 CLKB CLK VSSA VSSA sky130_fd_pr__nfet_01v8 L=0.5 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* holds CLKB low in power-down
XNORN2 CLKB ENB VSSA VSSA sky130_fd_pr__nfet_01v8 L=0.5 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* output driver
* a quarter of 15 per-latch buffers (W 1 and 0.42 into 21 fF), for the slow edge
XDRIVEP CLKL CLKB VDDA VDDA sky130_fd_pr__pfet_01v8 L=0.15 W=3.75 nf=3 ad=1.0875 as=1.0875 pd=9.24 ps=9.24
* a quarter of 15 per-latch buffers
XDRIVEN CLKL CLKB VSSA VSSA sky130_fd_pr__nfet_01v8 L=0.15 W=1.575 nf=3 ad=0.4568 as=0.4568 pd=4.89 ps=4.89
* estimate, the CLKL wire along the latch row
CWIRE CLKL VSSA 50f

.ends soave_clock
