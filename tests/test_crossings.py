import importlib.util
import math
import re

import pytest

from soave import kit
from tests.test_measure import ROOT

SPEC = importlib.util.spec_from_file_location("crossings", ROOT / "scripts" / "crossings.py")
crossings = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(crossings)

HEADROOM = """headroom ss_cold: tail_v=0.33748, midpoint_less_cm_mv=7.4222, pair_vsd_v=0.74134, pair_margin_v=0.68372
row tail_headroom, met on the schematic: 0.3374789 V (at least 0.3) at ss_cold
row pair_saturation, missed on the schematic: -0.023 V (at least 0) at ss_cold
Not a sign-off. Schematic of soave_bias, soave_preamp, soave_ladder, soave_latch, soave_clock; runs in build/x/spec
"""

OFFSET = """offset fs_hot mismatch: centre_mv=-1.3594..-0.14062(sigma 0.862), bracket_repeats=1
row centre_offset, met on the schematic: 1.657282 mV (at least 0, at most 2) at fs_hot, sigma of 30 samples; 30 values
row offset_search_repeats, not measured: 1 of 30 runs gave no value
Not a sign-off. Schematic of soave_bias, soave_ladder, soave_latch, soave_clock; runs in build/x/spec
"""


# signoff output

def test_signoff_lines_known_answer():
    result = crossings.parse_signoff(HEADROOM, "headroom", "ss_cold")
    assert result.figures["tail_v"] == "0.33748"
    assert result.figures["midpoint_less_cm_mv"] == "7.4222"
    assert result.verdicts["tail_headroom"] == ("met", pytest.approx(0.3374789), "V", "at least 0.3")
    assert result.verdicts["pair_saturation"][:2] == ("missed", pytest.approx(-0.023))
    assert crossings.status(result) == "missed pair_saturation"
    assert crossings.extracted(result) == "none"


def test_signoff_mismatch_and_unmeasured_rows():
    result = crossings.parse_signoff(OFFSET, "offset", "fs_hot")
    assert result.figures["centre_mv"] == "-1.3594..-0.14062(sigma 0.862)"
    assert result.verdicts["centre_offset"][:3] == ("met", pytest.approx(1.657282), "mV")
    assert result.verdicts["offset_search_repeats"][0] == "not measured"
    assert crossings.status(result, ["centre_offset"]) == "not measured offset_search_repeats"
    assert crossings.extracted(result) == "soave_preamp"


def test_garbled_or_missing_signoff_output_fails():
    with pytest.raises(crossings.ParseError, match="unread row"):
        crossings.parse_signoff(HEADROOM.replace("met on the schematic", "met somewhere"), "headroom", "ss_cold")
    with pytest.raises(crossings.ParseError, match="unread figures"):
        crossings.parse_signoff(HEADROOM.replace("tail_v=0.33748,", "tail_v=0.33748;"), "headroom", "ss_cold")
    with pytest.raises(crossings.ParseError, match="no figures"):
        crossings.parse_signoff(HEADROOM.splitlines()[1], "headroom", "ss_cold")
    with pytest.raises(crossings.ParseError, match="schematic blocks"):
        crossings.parse_signoff(HEADROOM.replace("Not a sign-off", "A sign-off"), "headroom", "ss_cold")
    with pytest.raises(crossings.ParseError, match="in a run at"):
        crossings.parse_signoff(HEADROOM, "headroom", "ff_cold")


# limits

def test_limits_catch_a_factor_of_two_and_a_swapped_sign():
    tail = crossings.Limit("tail_vsd_hi", 0.3, None, "V", "")
    assert tail.met(0.336) and not tail.met(0.168)
    margin = crossings.Limit("pair_margin_v", 0, None, "V", "")
    assert margin.met(0.023) and not margin.met(-0.023)
    span = crossings.Limit("span_mv", 196, 364, "mV", "")
    assert span.met(280) and not span.met(140) and not span.met(560) and not span.met(-280)
    assert crossings.Limit("outer_errors", 0, 0, "", "").text() == "0"


def test_judge_flags_a_missing_figure():
    limits = crossings.BLOCKS["soave_latch"][1]
    verdicts = crossings.judge({"centre_errors": 0, "decision_ns": 3.1}, limits)
    assert verdicts["outer_errors"] == ("not measured", None)
    assert crossings.status(crossings.Result(verdicts=verdicts)) == "not measured outer_errors"


def test_garbled_figure_lines_fail():
    assert crossings.numbers(["gain = 7.99", "out_cm = -3.5e-01"]) == {"gain": 7.99, "out_cm": -0.35}
    meas = "enb_fall            =  6.242006e-10 targ=  1.011242e-07 trig=  1.005000e-07"
    assert crossings.numbers([meas]) == {"enb_fall": pytest.approx(6.242006e-10)}
    with pytest.raises(crossings.ParseError, match="unread"):
        crossings.numbers([meas.replace("targ", "tarp")])
    with pytest.raises(crossings.ParseError, match="unread"):
        crossings.numbers(["gain = 7.9.9"])
    with pytest.raises(crossings.ParseError, match="twice"):
        crossings.numbers(["gain = 8", "gain = 7"])


def test_every_crossing_is_a_kit_corner_with_the_configuration_own_entries():
    corners, _ = crossings.load(crossings.CONFIG)
    for corner in corners:
        if corner["name"] in kit.CORNERS:
            ours = kit.CORNERS[corner["name"]]
            assert (ours["process"], ours["vdd"], ours["temp"], ours["res"]) == \
                (corner["process"], corner["vdd"], corner["temp"], corner.get("res", "typical"))
    assert set(crossings.CROSSINGS) <= set(kit.CORNERS)
    assert "nokit" not in kit.CORNERS
    assert kit.main(["benches/blocks/ladder_op.cir", "nokit"]) == 2


# latch decisions and delay, on a stand-in latch whose outputs are written out

PORTS = ("VDDA VSSA INP INN REFP REFN CLKL CAL CALB VTRIM RAISEB4 RAISEB3 RAISEB2 RAISEB1 RAISEB0 LOWERB4 LOWERB3 LOWERB2 "
         "LOWERB1 LOWERB0 OUT")


def stand_in(levels, delays):
    """A soave_latch whose OUT takes levels[k] in cycle k and stands high through each reset, from 4 ns after CLK
    rises until the next decision, and whose OP rises delays[k] ns after CLK falls."""
    out, rise = ["0 1.8"], ["0 0"]
    for cycle, (level, delay) in enumerate(zip(levels, delays)):
        edge = cycle * 100 + 50.5
        if delay is not None:
            rise += [f"{edge + delay - 0.05:.2f}n 0", f"{edge + delay + 0.05:.2f}n 1.8",
                     f"{cycle * 100 + 104:.2f}n 1.8", f"{cycle * 100 + 104.1:.2f}n 0"]
        settled = edge + (delay or 0)
        out += [f"{settled + 0.2:.2f}n 1.8", f"{settled + 0.3:.2f}n {level * 1.8:g}",
                f"{cycle * 100 + 104:.2f}n {level * 1.8:g}", f"{cycle * 100 + 104.1:.2f}n 1.8"]
    return "\n".join([f".subckt soave_latch {PORTS}", f"VOUT OUT 0 PWL({' '.join(out)})",
                      f"VOP OP 0 PWL({' '.join(rise)})", "VON ON 0 0", "VTAIL TAIL 0 0", ".ends"])


def latch_figures(tmp_path, levels, delays):
    body = (ROOT / "benches" / "blocks" / "latch_tran.cir").read_text()
    include = ".include $ROOT/cells/soave_latch.spice"
    assert include in body
    text = kit.run(body.replace(include, stand_in(levels, delays)).replace("$ROOT", str(ROOT)), tmp_path,
                   "latch_tran", options="reltol=1e-4", **kit.CORNERS["tt"])
    return crossings.numbers(kit.figures(text))


RIGHT = [1, 0] * 5


def test_latch_known_answer(tmp_path):
    delays = [1.5] * 10
    delays[3] = 3.0
    figures = latch_figures(tmp_path, RIGHT, delays)
    assert figures["centre_errors"] == 0
    assert figures["outer_errors"] == 0
    assert figures["decision_ns"] == pytest.approx(3.0, abs=0.15)


@pytest.mark.parametrize("slow, fast", [(2, 7), (7, 2)])
def test_latch_delay_is_the_worst_in_either_order(tmp_path, slow, fast):
    delays = [1.0] * 10
    delays[slow], delays[fast] = 4.0, 2.0
    assert latch_figures(tmp_path, RIGHT, delays)["decision_ns"] == pytest.approx(4.0, abs=0.15)


def test_latch_wrong_signs_are_counted_where_they_fall(tmp_path):
    levels = list(RIGHT)
    levels[1] = 1
    levels[6] = 0
    levels[7] = 1
    figures = latch_figures(tmp_path, levels, [1.5] * 10)
    assert figures["centre_errors"] == 1
    assert figures["outer_errors"] == 2


def test_latch_read_after_a_late_decision(tmp_path):
    # a decision 30 ns after CLK falls is still read, from the reset level to the decision
    delays = [1.5] * 10
    delays[1] = delays[5] = 30.0
    figures = latch_figures(tmp_path, RIGHT, delays)
    assert figures["centre_errors"] == 0
    assert figures["outer_errors"] == 0
    assert figures["decision_ns"] == pytest.approx(30.0, abs=0.15)
    assert crossings.judge(figures, crossings.BLOCKS["soave_latch"][1])["decision_ns"][0] == "missed"


def test_latch_without_a_decision_fails(tmp_path):
    delays = [1.5] * 10
    delays[5] = None
    figures = latch_figures(tmp_path, RIGHT, delays)
    assert figures["decision_ns"] > 1e8
    assert crossings.judge(figures, crossings.BLOCKS["soave_latch"][1])["decision_ns"][0] == "missed"


def test_latch_bench_that_cannot_run_fails(tmp_path):
    body = (ROOT / "benches" / "blocks" / "latch_tran.cir").read_text().replace("$ROOT", str(ROOT))
    body = body.replace(f"{ROOT}/cells/soave_latch.spice", f"{tmp_path}/missing.spice")
    with pytest.raises(kit.SimulationError):
        kit.run(body, tmp_path, "latch_tran", **kit.CORNERS["tt"])
    body = (ROOT / "benches" / "blocks" / "latch_tran.cir").read_text()
    body = body.replace(".include $ROOT/cells/soave_latch.spice", ".subckt soave_latch A B\n.ends")
    with pytest.raises(kit.SimulationError):
        kit.run(body.replace("$ROOT", str(ROOT)), tmp_path, "latch_tran", **kit.CORNERS["tt"])


# clock delays and hold, on a stand-in clock cell and latch row whose outputs are written out

def clock_stand_in(fall, rise):
    """A soave_clock whose CLKL falls fall ns after CLK falls and rises rise ns after CLK rises."""
    points = ["0 1.8"]
    for cycle in range(6):
        down, up = cycle * 100 + 50.5 + fall, cycle * 100 + 100.5 + rise
        points += [f"{down - 0.05:.2f}n 1.8", f"{down + 0.05:.2f}n 0", f"{up - 0.05:.2f}n 0", f"{up + 0.05:.2f}n 1.8"]
    return "\n".join([".subckt soave_clock VDDA VSSA CLK ENB CLKL", f"VCLKL CLKL 0 PWL({' '.join(points)})", ".ends"])


def row_stand_in(k, hold):
    """Latch k: OUT high throughout for hold None (a 1 decision), else low from 4 ns after each falling edge of CLK
    until hold ns after the rising edge, or for good when hold is infinite."""
    points, level = ["0 1.8"], 1.8
    if hold is not None:
        for cycle in range(6):
            decided = cycle * 100 + 54.5
            points += [f"{decided:.2f}n {level:g}", f"{decided + 0.1:.2f}n 0"]
            level = 0
            if math.isfinite(hold):
                up = cycle * 100 + 100.5 + hold
                points += [f"{up - 0.05:.2f}n 0", f"{up + 0.05:.2f}n 1.8"]
                level = 1.8
    return "\n".join([f".subckt latch_{k} {PORTS}", f"VOUT OUT 0 PWL({' '.join(points)})", ".ends"])


def clock_body(holds, clock):
    body = (ROOT / "benches" / "blocks" / "clock_delay.cir").read_text()
    row = "\n".join(row_stand_in(k, hold) for k, hold in enumerate(holds, 1))
    for include, text in ((".include $ROOT/cells/soave_latch.spice", row),
                          (".include $ROOT/cells/soave_clock.spice", clock)):
        assert include in body
        body = body.replace(include, text)
    body, count = re.subn(r"^(xlatch(\d+) .*) soave_latch$", r"\1 latch_\2", body, flags=re.M)
    assert count == 15
    return body


def clock_figures(tmp_path, holds, fall=2.0, rise=3.0):
    text = kit.run(clock_body(holds, clock_stand_in(fall, rise)), tmp_path, "clock_delay", options="reltol=1e-4",
                   **kit.CORNERS["tt"])
    return crossings.numbers(kit.figures(text))


# latches 1 to 7 decide 1 and latches 8 to 15 decide 0, as in the bench
ROW = [None] * 7 + [6.0] * 8


def test_clock_known_answer(tmp_path):
    holds = list(ROW)
    holds[8 - 1], holds[10 - 1] = 5.0, 4.2
    figures = clock_figures(tmp_path, holds)
    assert figures["clkl_fall_ns"] == pytest.approx(2.0, abs=0.05)
    assert figures["clkl_rise_ns"] == pytest.approx(3.0, abs=0.05)
    assert figures["hold_ns"] == pytest.approx(4.2, abs=0.05)
    assert figures["zero_decisions"] == 8
    verdicts = crossings.judge(figures, crossings.BLOCKS["soave_clock"][1])
    assert {verdict for verdict, _ in verdicts.values()} == {"met"}


@pytest.mark.parametrize("early, late", [(9, 15), (15, 9)])
def test_clock_hold_is_the_earliest_in_either_order(tmp_path, early, late):
    holds = list(ROW)
    holds[early - 1], holds[late - 1] = 0.6, 3.5
    figures = clock_figures(tmp_path, holds, fall=5.0, rise=0.4)
    assert figures["hold_ns"] == pytest.approx(0.6, abs=0.05)
    assert figures["clkl_fall_ns"] == pytest.approx(5.0, abs=0.05)
    assert figures["clkl_rise_ns"] == pytest.approx(0.4, abs=0.05)
    assert crossings.judge(figures, crossings.BLOCKS["soave_clock"][1])["hold_ns"][0] == "missed"


def test_clock_row_without_a_zero_or_with_a_stuck_latch_fails(tmp_path):
    figures = clock_figures(tmp_path, [None] * 15)
    assert figures["zero_decisions"] == 0
    assert figures["hold_ns"] < -1e8
    verdicts = crossings.judge(figures, crossings.BLOCKS["soave_clock"][1])
    assert verdicts["hold_ns"][0] == verdicts["zero_decisions"][0] == "missed"

    holds = list(ROW)
    holds[12 - 1] = math.inf
    figures = clock_figures(tmp_path, holds)
    assert figures["zero_decisions"] == 8
    assert figures["hold_ns"] < -1e8


def test_clock_bench_without_clkl_edges_fails(tmp_path):
    stuck = ".subckt soave_clock VDDA VSSA CLK ENB CLKL\nVCLKL CLKL 0 1.8\n.ends"
    with pytest.raises(kit.SimulationError):
        kit.run(clock_body(ROW, stuck), tmp_path, "clock_delay", **kit.CORNERS["tt"])
