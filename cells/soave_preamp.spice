.subckt soave_preamp VDDA VSSA VIN VREF OUTP OUTN VBP EN
* junctions: ad = as = 0.29 um x W, pd = ps = 2 (W + 0.29 um x nf)

* input pair, own n-well on its common source
* W 2800 from the noise sweep, L 1.5 for VSG at ff 125 C and gm/gds above 8, gm/id 16.6 at 160 uA
XINN OUTN VIN TAIL TAIL sky130_fd_pr__pfet_01v8_lvt L=1.5 W=2800 nf=280 ad=812.0 as=812.0 pd=5762.4 ps=5762.4
* matched to XINN, drains into OUTP so that OUTP - OUTN follows VIN - VREF
XINP OUTP VREF TAIL TAIL sky130_fd_pr__pfet_01v8_lvt L=1.5 W=2800 nf=280 ad=812.0 as=812.0 pd=5762.4 ps=5762.4

* loads, 3.4 kohm at tt for gain 8 against the pair's gm and gds, w 2 for matching
XRLP OUTP VSSA VSSA sky130_fd_pr__res_high_po w=2 l=19.56
* matched to XRLP
XRLN OUTN VSSA VSSA sky130_fd_pr__res_high_po w=2 l=19.56

* reference diode, one 20 uA unit, L 2 to match the ladder source
XDIODE VBP VBP VDDA VDDA sky130_fd_pr__pfet_01v8 L=2 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58

* tail, 16 units of the diode for 320 uA, gates behind the noise filter
XTAIL1 TAIL VBT VDDA VDDA sky130_fd_pr__pfet_01v8 L=2 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XTAIL2 TAIL VBT VDDA VDDA sky130_fd_pr__pfet_01v8 L=2 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XTAIL3 TAIL VBT VDDA VDDA sky130_fd_pr__pfet_01v8 L=2 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XTAIL4 TAIL VBT VDDA VDDA sky130_fd_pr__pfet_01v8 L=2 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XTAIL5 TAIL VBT VDDA VDDA sky130_fd_pr__pfet_01v8 L=2 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XTAIL6 TAIL VBT VDDA VDDA sky130_fd_pr__pfet_01v8 L=2 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XTAIL7 TAIL VBT VDDA VDDA sky130_fd_pr__pfet_01v8 L=2 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XTAIL8 TAIL VBT VDDA VDDA sky130_fd_pr__pfet_01v8 L=2 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XTAIL9 TAIL VBT VDDA VDDA sky130_fd_pr__pfet_01v8 L=2 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XTAIL10 TAIL VBT VDDA VDDA sky130_fd_pr__pfet_01v8 L=2 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XTAIL11 TAIL VBT VDDA VDDA sky130_fd_pr__pfet_01v8 L=2 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XTAIL12 TAIL VBT VDDA VDDA sky130_fd_pr__pfet_01v8 L=2 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XTAIL13 TAIL VBT VDDA VDDA sky130_fd_pr__pfet_01v8 L=2 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XTAIL14 TAIL VBT VDDA VDDA sky130_fd_pr__pfet_01v8 L=2 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XTAIL15 TAIL VBT VDDA VDDA sky130_fd_pr__pfet_01v8 L=2 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XTAIL16 TAIL VBT VDDA VDDA sky130_fd_pr__pfet_01v8 L=2 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58

* bias noise filter
* 25 kohm with the tail gates' 5 pF puts the pole near 1.3 MHz, since bias noise reaches the output through the unequal source impedances
XRFILTER VBP VBT VSSA sky130_fd_pr__res_high_po w=1 l=77

* power-down pull-ups on VBP and the tail gates, L 0.5 to leak little while off
XPD VBP EN VDDA VDDA sky130_fd_pr__pfet_01v8 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* matched to XPD
XPDT VBT EN VDDA VDDA sky130_fd_pr__pfet_01v8 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* output load capacitors
* 4 pF each holds the latch row's kick near 80 mV, since it reaches VIN unequally through its 600 ohm
XCLOADP OUTP VSSA sky130_fd_pr__cap_mim_m3_1 w=44.7 l=44.7
* matched to XCLOADP
XCLOADN OUTN VSSA sky130_fd_pr__cap_mim_m3_1 w=44.7 l=44.7

* estimate: pair n-well to substrate and tail wiring
CTAIL TAIL VSSA 0.8p
.ends soave_preamp
