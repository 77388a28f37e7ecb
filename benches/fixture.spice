* supplies
vvdda vdda 0 {vdd}
vvddd vddd 0 {vdd}

* reference through 10 ohm
vref_source vref_s 0 0.6
rref vref_s vref 10

* sense network, ideal 600 ohm
rsense vin_s vin 600

* clock through 50 ohm
rclk clk_s clk 50

* ibias from a pmos mirror on vdda, its reference branch on a supply of its own
vgenerator vgen 0 {vdd}
igenerator gate_gen 0 10u
xgen_diode gate_gen gate_gen vgen vgen sky130_fd_pr__pfet_01v8 w=10 l=2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xgen_out ibias gate_gen vdda vdda sky130_fd_pr__pfet_01v8 w=10 l=2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

