.subckt soave_latch VDDA VSSA INP INN REFP REFN CLK EN ENB OUT

* local clock, CLKL = CLK or ENB
* L 0.5 because it is off in power-down
XGATEP1 GATEMID CLK VDDA VDDA sky130_fd_pr__pfet_01v8 L=0.5 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* series with GATEP1, off in power-down
XGATEP2 CLKB ENB GATEMID VDDA sky130_fd_pr__pfet_01v8 L=0.5 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* minimum, light load on CLK
XGATEN1 CLKB CLK VSSA VSSA sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* minimum, holds CLKB low in power-down
XGATEN2 CLKB ENB VSSA VSSA sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* drives tail and reset gates (about 8 fF), on in power-down
XCLKP CLKL CLKB VDDA VDDA sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* minimum, CLKL falls within 0.5 ns of CLK
XCLKN CLKL CLKB VSSA VSSA sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* estimate
CCLKL CLKL VSSA 2f

* tail switch
* L 0.5 for leakage, TAIL sits 0.1 V below VDDA at the decision
XTAIL TAIL CLKL VDDA VDDA sky130_fd_pr__pfet_01v8 L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* estimate
CTAIL TAIL VSSA 1f

* input pairs, XP collects INN and REFP so that XP wins when INP - INN > REFP - REFN
* WL 9 um2 without a larger kick, 11.6 mV sigma at tt in a 30-sample block run, 5.3 mV as the middle latch
XINP XN INP TAIL VDDA sky130_fd_pr__pfet_01v8_lvt L=1.5 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
* matched to INP
XINN XP INN TAIL VDDA sky130_fd_pr__pfet_01v8_lvt L=1.5 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
* matched to INP
XREFP XP REFP TAIL VDDA sky130_fd_pr__pfet_01v8_lvt L=1.5 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
* matched to INP
XREFN XN REFN TAIL VDDA sky130_fd_pr__pfet_01v8_lvt L=1.5 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58

* regeneration
* minimum length for speed, on in power-down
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
* Buffers keep the SR latch off OP and ON. Its input load depends on the held state, and loading OP and ON directly moved the threshold by more than 0.5 mV toward the previous decision.
* small input load, threshold near VDDA/2
XBUFFERPP OPB OP VDDA VDDA sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* minimum
XBUFFERPN OPB OP VSSA VSSA sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* matched to BUFFERPP
XBUFFERNP ONB ON VDDA VDDA sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* minimum
XBUFFERNN ONB ON VSSA VSSA sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* nand SR latch, OUT = NAND(OPB, QB)
* L 0.5 because either pair may be off in power-down
XSETP1 OUT OPB VDDA VDDA sky130_fd_pr__pfet_01v8 L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* L 0.5 for leakage
XSETP2 OUT QB VDDA VDDA sky130_fd_pr__pfet_01v8 L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* twice minimum for the series pair
XSETN1 OUT OPB SETMID VSSA sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* series with SETN1
XSETN2 SETMID QB VSSA VSSA sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* matched to SETP1
XRESETP1 QB ONB VDDA VDDA sky130_fd_pr__pfet_01v8 L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* matched to SETP2
XRESETP2 QB OUT VDDA VDDA sky130_fd_pr__pfet_01v8 L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* matched to SETN1
XRESETN1 QB ONB RESETMID VSSA sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* matched to SETN2
XRESETN2 RESETMID OUT VSSA VSSA sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

.ends
