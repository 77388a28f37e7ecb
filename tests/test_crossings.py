import importlib.util

import pytest

from soave import kit
from tests.test_measure import ROOT

SPEC = importlib.util.spec_from_file_location("crossings", ROOT / "scripts" / "crossings.py")
crossings = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(crossings)

HEADROOM = """headroom ss_cold: tail_v=0.33748, midpoint_less_cm_mv=7.4222, pair_vsd_v=0.74134, pair_margin_v=0.68372
row tail_headroom, met on the schematic: 0.3374789 V (at least 0.3) at ss_cold
row pair_saturation, missed on the schematic: -0.023 V (at least 0) at ss_cold
Not a sign-off. Schematic of soave_bias, soave_preamp, soave_ladder, soave_latch; runs in build/x/spec
"""

OFFSET = """offset fs_hot mismatch: centre_mv=-1.3594..-0.14062(sigma 0.862), bracket_repeats=1
row centre_offset, met on the schematic: 1.657282 mV (at least 0, at most 2) at fs_hot, sigma of 30 samples; 30 values
row offset_search_repeats, not measured: 1 of 30 runs gave no value
Not a sign-off. Schematic of soave_bias, soave_ladder, soave_latch; runs in build/x/spec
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

def stand_in(levels, delays):
    """A soave_latch whose OUT takes levels[k] in cycle k and whose OP or ON rises delays[k] ns after CLK falls."""
    out, rise, before = ["0 1.8"], ["0 0"], 1.8
    for cycle, (level, delay) in enumerate(zip(levels, delays)):
        edge = cycle * 100 + 50.5
        if delay is not None:
            rise += [f"{edge + delay - 0.05:.2f}n 0", f"{edge + delay + 0.05:.2f}n 1.8",
                     f"{cycle * 100 + 100:.2f}n 1.8", f"{cycle * 100 + 100.1:.2f}n 0"]
        settled = edge + (delay or 0)
        out += [f"{settled + 0.2:.2f}n {before:g}", f"{settled + 0.3:.2f}n {level * 1.8:g}"]
        before = level * 1.8
    return "\n".join([".subckt soave_latch VDDA VSSA INP INN REFP REFN CLK EN ENB CAL CALB VTRIM RAISEB4 RAISEB3 RAISEB2 "
                      "RAISEB1 RAISEB0 LOWERB4 LOWERB3 LOWERB2 LOWERB1 LOWERB0 OUT",
                      f"VOUT OUT 0 PWL({' '.join(out)})", f"VOP OP 0 PWL({' '.join(rise)})", "VON ON 0 0",
                      "VTAIL TAIL 0 0", "VCLKL CLKL 0 0", ".ends"])


def latch_figures(tmp_path, levels, delays):
    body = (ROOT / "benches" / "blocks" / "latch_tran.cir").read_text()
    include = ".include $ROOT/cells/soave_latch.spice"
    assert include in body
    text = kit.run(body.replace(include, stand_in(levels, delays)), tmp_path, "latch_tran", options="reltol=1e-4",
                   **kit.CORNERS["tt"])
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


def test_latch_without_a_decision_fails(tmp_path):
    delays = [1.5] * 10
    delays[5] = None
    figures = latch_figures(tmp_path, RIGHT, delays)
    assert figures["decision_ns"] > 1e8
    assert crossings.judge(figures, crossings.BLOCKS["soave_latch"][1])["decision_ns"][0] == "missed"


def test_latch_bench_that_cannot_run_fails(tmp_path):
    body = (ROOT / "benches" / "blocks" / "latch_tran.cir").read_text()
    body = body.replace(".include $ROOT/cells/soave_latch.spice", ".subckt soave_latch A B\n.ends")
    with pytest.raises(kit.SimulationError):
        kit.run(body, tmp_path, "latch_tran", **kit.CORNERS["tt"])
