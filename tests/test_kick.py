import pytest

from soave import kit
from tests.test_crossings import crossings
from tests.test_measure import ROOT

BENCH = ROOT / "benches" / "kick.sp"

# The clock falls at 50.5 ns and rises at 100.5 ns in each period. A current pulled out of a pin lowers it, and
# one pushed in raises it, by the current times 600 ohm at VIN or 10 ohm at VREF: VIN stands at +1.2 mV over the
# falling edge, -4 mV over the rising one, and peaks at +9.8 and -16.5 mV after them, VREF at +3 and -4 mV.
PULSES = {
    "vin_decision": ("0 VIN", 2e-6, 46, 10),
    "vin_rising": ("VIN 0", 6.6667e-6, 96, 10),
    "vin_after_fall": ("0 VIN", 16.3333e-6, 60, 2),
    "vin_after_rise": ("VIN 0", 27.5e-6, 108, 2),
    "vref_after_fall": ("0 VREF", 0.3e-3, 60, 2),
    "vref_after_rise": ("VREF 0", 0.4e-3, 108, 2),
}


def stand_in(pulses, extra=""):
    """A soave_analog that kicks its VIN and VREF pins by the given currents each clock."""
    lines = [".subckt soave_analog VDDA VSSA VIN VREF IBIAS CLK EN T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 "
             "T15"]
    for name, (nodes, current, start, width) in pulses.items():
        lines.append(f"i{name} {nodes} pulse(0 {current} {start}n 0.2n 0.2n {width}n 100n)")
    lines += [extra, ".ends"]
    return "\n".join(lines)


def kick_figures(tmp_path, cell, body=None):
    body = body or BENCH.read_text()
    title, body = body.split("\n", 1)
    assert title.startswith("soave kick")
    for include, text in [(".include fixture.spice", f".include {ROOT}/benches/fixture.spice"),
                          (".include ../cells/soave.spice", cell)]:
        assert include in body
        body = body.replace(include, text)
    text = kit.run(body, tmp_path, "kick", options="reltol=1e-4 method=gear", **kit.CORNERS["tt"])
    return crossings.numbers(kit.figures(text))


def test_kick_known_answer(tmp_path):
    figures = kick_figures(tmp_path, stand_in(PULSES))
    assert figures["kick_vin_mv"] == pytest.approx(9.8 + 16.5, abs=0.1)
    assert figures["kick_vref_mv"] == pytest.approx(3.0 + 4.0, abs=0.05)
    assert figures["kick_vin_decision_mv"] == pytest.approx(1.2, abs=0.02)


@pytest.mark.parametrize("start", [8, 108])
def test_kick_larger_in_either_clock_of_the_window(tmp_path, start):
    extra = f"ilarger VIN 0 pulse(0 16.6667e-6 {start}n 0.2n 0.2n 2n 200n)"
    figures = kick_figures(tmp_path, stand_in(PULSES, extra))
    assert figures["kick_vin_mv"] == pytest.approx(9.8 + 16.5 + 10, abs=0.1)


def test_kick_without_a_falling_edge_fails(tmp_path):
    body = BENCH.read_text()
    clock = "vclk_source clk_s 0 pulse({vdd} 0 50n 1n 1n 49n 100n)"
    assert clock in body
    with pytest.raises(kit.SimulationError):
        kick_figures(tmp_path, stand_in(PULSES), body.replace(clock, "vclk_source clk_s 0 {vdd}"))


def test_kick_short_of_the_window_fails(tmp_path):
    body = BENCH.read_text()
    assert "tran 2n 1.2u" in body
    with pytest.raises(kit.SimulationError):
        kick_figures(tmp_path, stand_in(PULSES), body.replace("tran 2n 1.2u", "tran 2n 0.9u"))


def test_kick_cell_without_its_pins_fails(tmp_path):
    with pytest.raises(kit.SimulationError):
        kick_figures(tmp_path, ".subckt soave_analog VDDA VSSA VIN VREF\n.ends")
