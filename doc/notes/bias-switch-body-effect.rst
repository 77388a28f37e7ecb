IBIAS series switch starved at ss_cold
======================================

With W = 2 um and L = 0.5 um the NMOS series switch in IBIAS dropped 0.8 V at ss, -40 C, 1.62 V. Its source sits
at the reference diode's 0.7 V, and body effect lifts its threshold close to VDDA less 0.7 V, so the pin rose to
1.5 V, the testbench's PMOS mirror lost compliance and only 7.8 uA arrived. Widening the switch to 10 um brings the
drop to 17 mV and restores 9.95 uA.
