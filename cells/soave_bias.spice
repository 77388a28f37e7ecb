.subckt soave_bias VDDA VSSA IBIAS EN ENB VBP VTRIM

* input switch
* W 10 um keeps the drop under 20 mV at ss_cold, where body effect lifts its threshold
XMSWITCH IBIAS EN NDIODE VSSA sky130_fd_pr__nfet_01v8 L=0.5 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* reference diode and mirror
* 10 uA near moderate inversion, L 1 um for output resistance with a small gate load
XMDIODE NDIODE NDIODE VSSA VSSA sky130_fd_pr__nfet_01v8 L=1 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
* half of the 1:2 mirror, vdsat 0.08 V so it stays saturated with VBP at 0.27 V
XMMIRROR1 VBP NDIODE VSSA VSSA sky130_fd_pr__nfet_01v8 L=1 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
* half of the 1:2 mirror
XMMIRROR2 VBP NDIODE VSSA VSSA sky130_fd_pr__nfet_01v8 L=1 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* trim reference
* 11.2 uA, so that VTRIM falls from VDDA through up to 2 pF of trim source gates within 150 ns of EN
XMTRIMSINK VTRIM NDIODE VSSA VSSA sky130_fd_pr__nfet_01v8 L=1 W=11.2 nf=1 ad=3.248 as=3.248 pd=23.98 ps=23.98
* 64 trim units in parallel, so each latch unit carries 0.175 uA
XMTRIMDIODE VTRIM VTRIM VDDA VDDA sky130_fd_pr__pfet_01v8 L=2 W=26.88 nf=64 ad=7.7952 as=7.7952 pd=90.88 ps=90.88
* holds VTRIM at VDDA in power-down, so every trim source is off
XMTRIMPULL VTRIM EN VDDA VDDA sky130_fd_pr__pfet_01v8 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* power-down clamp
* only holds a node with no current, L 0.5 um for low leakage when active
XMCLAMP NDIODE ENB VSSA VSSA sky130_fd_pr__nfet_01v8 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* enable inverter
* on in power-down, raises the clock cell's NOR and the preamplifier's power-down gates within 1 ns
XMENBP ENB EN VDDA VDDA sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* off in power-down, L 0.5 um for leakage
XMENBN ENB EN VSSA VSSA sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends soave_bias
