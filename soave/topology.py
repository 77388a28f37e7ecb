"""Net names of the top netlist, shared by its generator and the measurement code."""

LATCHES = range(1, 16)
TAPS = [f"TM{k}" for k in range(7, 0, -1)] + ["T0"] + [f"TP{k}" for k in range(1, 8)]


def tap(level):
    return "T0" if level == 0 else (f"TP{level}" if level > 0 else f"TM{-level}")


def trim_lines(k):
    """Latch k's active-low trim lines in its port order, raise bits then lower bits, msb first."""
    return [f"RAISEB{bit}_{k}" for bit in range(4, -1, -1)] + [f"LOWERB{bit}_{k}" for bit in range(4, -1, -1)]


def logic_ports():
    """The output ports of the logic's d_cosim wrapper in declared order, each as its nets from bit 0 up."""
    lines = []
    for k in LATCHES:
        lines += [f"RAISEB{bit}_{k}" for bit in range(5)] + [f"LOWERB{bit}_{k}" for bit in range(5)]
    return [["CODE0", "CODE1", "CODE2", "CODE3", "READY", "CAL_ON", "CAL_ON_N"]] + [lines[30 * n:30 * n + 30] for n in range(5)]


def logic_outputs():
    """The logic's output vector as d_cosim lists it: the ports in declared order, each msb first."""
    return [name for port in logic_ports() for name in reversed(port)]


def logic_lines():
    """The logic's rtl through d_cosim with its bridges, vectors listed msb first."""
    thermometer = " ".join(f"dt{k}" for k in range(15, 0, -1))
    outputs = logic_outputs()
    digital = [f"d{name.lower()}" for name in outputs]
    return [
        ".model soave_logic_in adc_bridge(in_low={vdd/2} in_high={vdd/2})",
        ".model soave_logic_out dac_bridge(out_low=0 out_high={vdd})",
        '.model soave_logic_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/soave_logic.vvp"]',
        "abridge_in [CAL " + " ".join(f"T{k}" for k in range(15, 0, -1)) + " EN RST_N CLK] [dcal " + thermometer
        + " den drst dclk] soave_logic_in",
        "alogic [dcal " + thermometer + " den drst dclk] [" + " ".join(digital) + "] soave_logic_rtl",
        "abridge_out [" + " ".join(digital) + "] [" + " ".join(outputs) + "] soave_logic_out",
    ]
