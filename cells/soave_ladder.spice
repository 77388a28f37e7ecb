.subckt soave_ladder VDDA VSSA VBP TM7 TM6 TM5 TM4 TM3 TM2 TM1 T0 TP1 TP2 TP3 TP4 TP5 TP6 TP7

* current source
* preamplifier mirror unit, two for 40 uA at 1:8 of the tail
XMSOURCE1 TP7 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 L=2 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMSOURCE2 TP7 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 L=2 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58

* string
* 500 ohm with its head, 20 mV at 40 uA
XRTP7 TP7 TP6 VSSA sky130_fd_pr__res_high_po w=2.85 l=3.13
XRTP6 TP6 TP5 VSSA sky130_fd_pr__res_high_po w=2.85 l=3.13
XRTP5 TP5 TP4 VSSA sky130_fd_pr__res_high_po w=2.85 l=3.13
XRTP4 TP4 TP3 VSSA sky130_fd_pr__res_high_po w=2.85 l=3.13
XRTP3 TP3 TP2 VSSA sky130_fd_pr__res_high_po w=2.85 l=3.13
XRTP2 TP2 TP1 VSSA sky130_fd_pr__res_high_po w=2.85 l=3.13
XRTP1 TP1 T0 VSSA sky130_fd_pr__res_high_po w=2.85 l=3.13
XRT0 T0 TM1 VSSA sky130_fd_pr__res_high_po w=2.85 l=3.13
XRTM1 TM1 TM2 VSSA sky130_fd_pr__res_high_po w=2.85 l=3.13
XRTM2 TM2 TM3 VSSA sky130_fd_pr__res_high_po w=2.85 l=3.13
XRTM3 TM3 TM4 VSSA sky130_fd_pr__res_high_po w=2.85 l=3.13
XRTM4 TM4 TM5 VSSA sky130_fd_pr__res_high_po w=2.85 l=3.13
XRTM5 TM5 TM6 VSSA sky130_fd_pr__res_high_po w=2.85 l=3.13
XRTM6 TM6 TM7 VSSA sky130_fd_pr__res_high_po w=2.85 l=3.13

* return resistor RB
* 11 string units put T0 at 18 units, 0.36 V at 40 uA, the preamplifier's output common mode at tt
XRBOTTOM1 TM7 BOTTOM1 VSSA sky130_fd_pr__res_high_po w=2.85 l=3.13
XRBOTTOM2 BOTTOM1 BOTTOM2 VSSA sky130_fd_pr__res_high_po w=2.85 l=3.13
XRBOTTOM3 BOTTOM2 BOTTOM3 VSSA sky130_fd_pr__res_high_po w=2.85 l=3.13
XRBOTTOM4 BOTTOM3 BOTTOM4 VSSA sky130_fd_pr__res_high_po w=2.85 l=3.13
XRBOTTOM5 BOTTOM4 BOTTOM5 VSSA sky130_fd_pr__res_high_po w=2.85 l=3.13
XRBOTTOM6 BOTTOM5 BOTTOM6 VSSA sky130_fd_pr__res_high_po w=2.85 l=3.13
XRBOTTOM7 BOTTOM6 BOTTOM7 VSSA sky130_fd_pr__res_high_po w=2.85 l=3.13
XRBOTTOM8 BOTTOM7 BOTTOM8 VSSA sky130_fd_pr__res_high_po w=2.85 l=3.13
XRBOTTOM9 BOTTOM8 BOTTOM9 VSSA sky130_fd_pr__res_high_po w=2.85 l=3.13
XRBOTTOM10 BOTTOM9 BOTTOM10 VSSA sky130_fd_pr__res_high_po w=2.85 l=3.13
XRBOTTOM11 BOTTOM10 VSSA VSSA sky130_fd_pr__res_high_po w=2.85 l=3.13

* tap decoupling
* a tap carries two latch inputs and an output fifteen, so each tap is sized for the outputs' kick in mV,
* 78 mV on the outputs and 74 mV on the taps at tt
XCTM7 TM7 VSSA sky130_fd_pr__cap_mim_m3_1 w=19.9 l=19.9
XCTM6 TM6 VSSA sky130_fd_pr__cap_mim_m3_1 w=19.9 l=19.9
XCTM5 TM5 VSSA sky130_fd_pr__cap_mim_m3_1 w=19.9 l=19.9
XCTM4 TM4 VSSA sky130_fd_pr__cap_mim_m3_1 w=19.9 l=19.9
XCTM3 TM3 VSSA sky130_fd_pr__cap_mim_m3_1 w=19.9 l=19.9
XCTM2 TM2 VSSA sky130_fd_pr__cap_mim_m3_1 w=19.9 l=19.9
XCTM1 TM1 VSSA sky130_fd_pr__cap_mim_m3_1 w=19.9 l=19.9
XCT0 T0 VSSA sky130_fd_pr__cap_mim_m3_1 w=19.9 l=19.9
XCTP1 TP1 VSSA sky130_fd_pr__cap_mim_m3_1 w=19.9 l=19.9
XCTP2 TP2 VSSA sky130_fd_pr__cap_mim_m3_1 w=19.9 l=19.9
XCTP3 TP3 VSSA sky130_fd_pr__cap_mim_m3_1 w=19.9 l=19.9
XCTP4 TP4 VSSA sky130_fd_pr__cap_mim_m3_1 w=19.9 l=19.9
XCTP5 TP5 VSSA sky130_fd_pr__cap_mim_m3_1 w=19.9 l=19.9
XCTP6 TP6 VSSA sky130_fd_pr__cap_mim_m3_1 w=19.9 l=19.9
* 13 fF smaller for the source drains on TP7
XCTP7 TP7 VSSA sky130_fd_pr__cap_mim_m3_1 w=19.6 l=19.6

.ends soave_ladder
