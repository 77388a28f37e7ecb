.subckt soave_latch VDDA VSSA INP INN REFP REFN CLKL CAL CALB VTRIM RAISEB4 RAISEB3 RAISEB2 RAISEB1 RAISEB0
+ LOWERB4 LOWERB3 LOWERB2 LOWERB1 LOWERB0 OUT

* The row's clock CLKL comes from the clock cell: low to decide, high to reset, and high in power-down.

* tail switch
* L 0.5 for leakage, TAIL sits 0.1 V below VDDA at the decision
XTAIL TAIL CLKL VDDA VDDA sky130_fd_pr__pfet_01v8 L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* estimate
CTAIL TAIL VSSA 1f

* input pairs, XP collects INN and REFP so that XP wins when INP - INN > REFP - REFN
* WL 9 um2 without a larger kick, 11.6 mV sigma at tt in a 30-sample block run, 5.3 mV as the middle latch
XINP XN GATEP TAIL VDDA sky130_fd_pr__pfet_01v8_lvt L=1.5 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
* matched to INP
XINN XP GATEN TAIL VDDA sky130_fd_pr__pfet_01v8_lvt L=1.5 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
* matched to INP
XREFP XP GATEREFP TAIL VDDA sky130_fd_pr__pfet_01v8_lvt L=1.5 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
* matched to INP
XREFN XN GATEREFN TAIL VDDA sky130_fd_pr__pfet_01v8_lvt L=1.5 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58

* input switches
* In calibration the signal pair moves onto the tap pair, so both pairs see one node pair and the latch decides
* on its own offset at its operating common mode. 1.5 kohm at ss_cold against 76 fF of gate, 0.1 ns.
XSWINP GATEP CALB INP VSSA sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* matched to SWINP
XSWINN GATEN CALB INN VSSA sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* matched to SWINP
XSWCALP GATEP CAL REFP VSSA sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* matched to SWINP
XSWCALN GATEN CAL REFN VSSA sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* always on, so the tap pair sees the same series resistance and kick as the signal pair
XSWREFP GATEREFP VDDA REFP VSSA sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* matched to SWREFP
XSWREFN GATEREFN VDDA REFN VSSA sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* offset trim
* Binary current sources into XN raise the threshold and into XP lower it. Each bit's source switch is on while
* its active-low line is low, so the drains stay on XP and XN in every state and the nodes' capacitance, to which
* the threshold moves about 40 mV/fF, does not change with the code. The unit is 1/64 of the trim diode's 11.2 uA,
* 0.175 uA, worth 1.9 to 2.7 mV at the latch input at ff_hot, where the gain is least, and up to 3.8 mV at
* ss_cold; 31 units reach 70 mV at ff_hot, 4.7 times the latch's 14.8 mV sigma there (latch_trim block bench).
* L 2 for unit matching; each switch has its bit's width, so every switch carries the same current per width.
* bit 4 of raise, 16 units
XSWRAISE4 RAISE4 RAISEB4 VDDA VDDA sky130_fd_pr__pfet_01v8 L=0.15 W=6.72 nf=16 ad=1.9488 as=1.9488 pd=22.72 ps=22.72
XRAISE4 XN VTRIM RAISE4 VDDA sky130_fd_pr__pfet_01v8 L=2 W=6.72 nf=16 ad=1.9488 as=1.9488 pd=22.72 ps=22.72
* bit 3 of raise, 8 units
XSWRAISE3 RAISE3 RAISEB3 VDDA VDDA sky130_fd_pr__pfet_01v8 L=0.15 W=3.36 nf=8 ad=0.9744 as=0.9744 pd=11.36 ps=11.36
XRAISE3 XN VTRIM RAISE3 VDDA sky130_fd_pr__pfet_01v8 L=2 W=3.36 nf=8 ad=0.9744 as=0.9744 pd=11.36 ps=11.36
* bit 2 of raise, 4 units
XSWRAISE2 RAISE2 RAISEB2 VDDA VDDA sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=4 ad=0.4872 as=0.4872 pd=5.68 ps=5.68
XRAISE2 XN VTRIM RAISE2 VDDA sky130_fd_pr__pfet_01v8 L=2 W=1.68 nf=4 ad=0.4872 as=0.4872 pd=5.68 ps=5.68
* bit 1 of raise, 2 units
XSWRAISE1 RAISE1 RAISEB1 VDDA VDDA sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=2 ad=0.2436 as=0.2436 pd=2.84 ps=2.84
XRAISE1 XN VTRIM RAISE1 VDDA sky130_fd_pr__pfet_01v8 L=2 W=0.84 nf=2 ad=0.2436 as=0.2436 pd=2.84 ps=2.84
* bit 0 of raise, 1 unit
XSWRAISE0 RAISE0 RAISEB0 VDDA VDDA sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRAISE0 XN VTRIM RAISE0 VDDA sky130_fd_pr__pfet_01v8 L=2 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* bit 4 of lower, 16 units
XSWLOWER4 LOWER4 LOWERB4 VDDA VDDA sky130_fd_pr__pfet_01v8 L=0.15 W=6.72 nf=16 ad=1.9488 as=1.9488 pd=22.72 ps=22.72
XLOWER4 XP VTRIM LOWER4 VDDA sky130_fd_pr__pfet_01v8 L=2 W=6.72 nf=16 ad=1.9488 as=1.9488 pd=22.72 ps=22.72
* bit 3 of lower, 8 units
XSWLOWER3 LOWER3 LOWERB3 VDDA VDDA sky130_fd_pr__pfet_01v8 L=0.15 W=3.36 nf=8 ad=0.9744 as=0.9744 pd=11.36 ps=11.36
XLOWER3 XP VTRIM LOWER3 VDDA sky130_fd_pr__pfet_01v8 L=2 W=3.36 nf=8 ad=0.9744 as=0.9744 pd=11.36 ps=11.36
* bit 2 of lower, 4 units
XSWLOWER2 LOWER2 LOWERB2 VDDA VDDA sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=4 ad=0.4872 as=0.4872 pd=5.68 ps=5.68
XLOWER2 XP VTRIM LOWER2 VDDA sky130_fd_pr__pfet_01v8 L=2 W=1.68 nf=4 ad=0.4872 as=0.4872 pd=5.68 ps=5.68
* bit 1 of lower, 2 units
XSWLOWER1 LOWER1 LOWERB1 VDDA VDDA sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=2 ad=0.2436 as=0.2436 pd=2.84 ps=2.84
XLOWER1 XP VTRIM LOWER1 VDDA sky130_fd_pr__pfet_01v8 L=2 W=0.84 nf=2 ad=0.2436 as=0.2436 pd=2.84 ps=2.84
* bit 0 of lower, 1 unit
XSWLOWER0 LOWER0 LOWERB0 VDDA VDDA sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLOWER0 XP VTRIM LOWER0 VDDA sky130_fd_pr__pfet_01v8 L=2 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* regeneration
* minimum length for speed
XLATCHP OP ON XP VDDA sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* matched to LATCHP
XLATCHPB ON OP XN VDDA sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* regenerates within 1 ns at tt
XLATCHN OP ON VSSA VSSA sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* matched to LATCHN
XLATCHNB ON OP VSSA VSSA sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* estimate
CXP XP VSSA 1f
* estimate
CXN XN VSSA 1f
* estimate
COP OP VSSA 1f
* estimate
CON ON VSSA 1f

* reset while CLKL is high
* minimum, clears its node within 1 ns
XRESETXP XP CLKL VSSA VSSA sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* minimum
XRESETXN XN CLKL VSSA VSSA sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* minimum
XRESETOP OP CLKL VSSA VSSA sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* minimum
XRESETON ON CLKL VSSA VSSA sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* output buffers
* The decision stays on OP and ON until CLKL rises, which the clock cell holds back past the logic's registering
* edge, so ON's buffer is the output and no SR latch follows: T is high from each reset until a decision below the
* threshold pulls it low. The buffers keep the logic's input off OP and ON, and the one on OP is the matched load,
* so both regeneration nodes carry the same capacitance.
* small input load, threshold near VDDA/2
XBUFFERNP OUT ON VDDA VDDA sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* minimum
XBUFFERNN OUT ON VSSA VSSA sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* matched to BUFFERNP, the load of OP
XBUFFERPP OPB OP VDDA VDDA sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* matched to BUFFERNN
XBUFFERPN OPB OP VSSA VSSA sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* the encoder's input and its wire on OUT, 5 fF, matched on OPB
COPB OPB VSSA 5f

.ends
