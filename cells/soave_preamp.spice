.subckt soave_preamp VDDA VSSA VIN VREF OUTP OUTN VBP EN ENB
* junctions: ad = as = 0.29 um x W, pd = ps = 2 (W + 0.29 um x nf)

* input pair, own n-well on its common source
* W 3200 from the noise sweep, L 1.5 for VSG at ff 125 C and gm/gds above 8, gm/id 16.8 at 160 uA
* fingers of 40 um, because the extracted netlist carries one device for each finger
XINN OUTN VIN TAIL TAIL sky130_fd_pr__pfet_01v8_lvt L=1.5 W=3200 nf=80 ad=928.0 as=928.0 pd=6446.4 ps=6446.4
* matched to XINN, drains into OUTP so that OUTP - OUTN follows VIN - VREF
XINP OUTP VREF TAIL TAIL sky130_fd_pr__pfet_01v8_lvt L=1.5 W=3200 nf=80 ad=928.0 as=928.0 pd=6446.4 ps=6446.4

* loads, 3.36 kohm at tt for gain 8 against the pair's gm and the pair's and sinks' output conductance
* w 2.85, the widest kit width under the pair's pitch, for matching
XRLP OUTP VSSA VSSA sky130_fd_pr__res_high_po w=2.85 l=28.2
* matched to XRLP
XRLN OUTN VSSA VSSA sky130_fd_pr__res_high_po w=2.85 l=28.2

* current sinks (R5, S1), which take a third of the pair current past the loads, so that the output common mode
* sits at 0.36 V at tt, not 0.54 V, while RL alone sets the gain; W/L 2 at L 4 in units of 8 by 4, vdsat near
* 0.13 V at tt, so that sink and degeneration need about 0.21 V and the pair keeps saturation at ff, 125 C, high
* resistors. The low-side sink leaves saturation at the outer thresholds themselves at ff_hot (48 mV short), which
* compresses the outer steps that the DNL rows judge.
XSINKP OUTP VSINK SRCP VSSA sky130_fd_pr__nfet_01v8 L=4 W=112 nf=14 ad=32.48 as=32.48 pd=232.12 ps=232.12
* matched to XSINKP
XSINKN OUTN VSINK SRCN VSSA sky130_fd_pr__nfet_01v8 L=4 W=112 nf=14 ad=32.48 as=32.48 pd=232.12 ps=232.12
* degeneration, 1.6 kohm and 85 mV with gm Rs near 1.1, so that the sinks cost 0.4 dB of noise figure where bare
* sinks cost 1.5 dB; the same material as RL, so the drop follows the common mode over corners
XRSP SRCP VSSA VSSA sky130_fd_pr__res_high_po w=2.85 l=13.6
* matched to XRSP
XRSN SRCN VSSA VSSA sky130_fd_pr__res_high_po w=2.85 l=13.6
* sink diode, 5 units against 14, so each sink takes 2.8 x 20 uA less its lower drain voltage, about 53 uA
XSDIODE VSINK VSINK SRCD VSSA sky130_fd_pr__nfet_01v8 L=4 W=40 nf=5 ad=11.6 as=11.6 pd=82.9 ps=82.9
* 2.59 times XRSP with the heads counted, against the 2.8 of the units, so each sink runs about 5% under 2.8
* times the feed
XRSD SRCD VSSA VSSA sky130_fd_pr__res_high_po w=2.85 l=37.3
* sink feed, one tail unit behind the noise filter, so the sinks follow the tail
XSFEED VSINK VBT VDDA VDDA sky130_fd_pr__pfet_01v8 L=2 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
* power-down pull-down on VSINK, since the diode alone lets it drift on leakage; L 0.5 to leak little while off
XPDSINK VSINK ENB VSSA VSSA sky130_fd_pr__nfet_01v8 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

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
* 25 kohm with the tail gates' 5 pF puts the pole near 1.3 MHz, since bias noise reaches the output through the
* unequal source impedances; two kit-width pieces
XRFILTER1 VBP FILTERMID VSSA sky130_fd_pr__res_high_po w=1.41 l=53.9
XRFILTER2 FILTERMID VBT VSSA sky130_fd_pr__res_high_po w=1.41 l=53.9

* power-down pull-ups on VBP and the tail gates, L 0.5 to leak little while off
XPD VBP EN VDDA VDDA sky130_fd_pr__pfet_01v8 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* matched to XPD
XPDT VBT EN VDDA VDDA sky130_fd_pr__pfet_01v8 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* output load capacitors
* 4 pF each holds the latch row's kick near 80 mV, since it reaches VIN unequally through its 600 ohm
* four units of 1 pF each, because the kit's MIM unit stops at 30 um
XCLOADP1 OUTP VSSA sky130_fd_pr__cap_mim_m3_1 w=22.35 l=22.35
XCLOADP2 OUTP VSSA sky130_fd_pr__cap_mim_m3_1 w=22.35 l=22.35
XCLOADP3 OUTP VSSA sky130_fd_pr__cap_mim_m3_1 w=22.35 l=22.35
XCLOADP4 OUTP VSSA sky130_fd_pr__cap_mim_m3_1 w=22.35 l=22.35
* matched to XCLOADP
XCLOADN1 OUTN VSSA sky130_fd_pr__cap_mim_m3_1 w=22.35 l=22.35
XCLOADN2 OUTN VSSA sky130_fd_pr__cap_mim_m3_1 w=22.35 l=22.35
XCLOADN3 OUTN VSSA sky130_fd_pr__cap_mim_m3_1 w=22.35 l=22.35
XCLOADN4 OUTN VSSA sky130_fd_pr__cap_mim_m3_1 w=22.35 l=22.35

.ends soave_preamp
