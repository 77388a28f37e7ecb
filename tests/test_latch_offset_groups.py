import importlib.util
import math

import pytest

from tests.test_measure import ROOT

SPEC = importlib.util.spec_from_file_location("latch_offset_groups", ROOT / "scripts" / "latch_offset_groups.py")
groups = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(groups)

CASES = ROOT / "tests" / "cases"
ROOM, HOT = groups.ROOM, groups.HOT
REGENERATION = "regeneration pairs"


def alternating(scale):
    """+scale on odd seeds and -scale on even ones, so the sigma is exactly scale."""
    return {seed: scale if seed % 2 else -scale for seed in groups.SEEDS}


def offsets(regeneration, all_devices, others=1.0):
    found = {group: alternating(others) for group in groups.GROUPS}
    found[REGENERATION] = alternating(regeneration)
    found[groups.ALL] = alternating(all_devices)
    return found


@pytest.fixture
def corners():
    return {ROOM: offsets(2.0, 3.0), HOT: offsets(5.0, 6.0), "tt": offsets(1.0, 4.0), "ss_cold": offsets(1.0, 5.0)}


# run logs

def test_offset_from_log():
    assert groups.read_offset(CASES / "latch_offset_groups.log") == pytest.approx(-11.59375, abs=1e-9)


@pytest.mark.parametrize("case", ["latch_offset_groups_garbled.log", "latch_offset_groups_no_bracket.log",
                                  "latch_offset_groups_range_end.log", "latch_offset_groups_missing.log"])
def test_bad_log_fails(case):
    with pytest.raises(groups.GroupError):
        groups.read_offset(CASES / case)


def test_log_of_other_decision_count_fails():
    with pytest.raises(groups.GroupError, match="bracket"):
        groups.read_offset(CASES / "latch_offset_groups.log", decisions=16)


def test_log_twice_printed_fails(tmp_path):
    text = (CASES / "latch_offset_groups.log").read_text()
    (tmp_path / "twice.log").write_text(text + "latch_offset_mv = 1.0\n")
    with pytest.raises(groups.GroupError, match="found 2"):
        groups.read_offset(tmp_path / "twice.log")


# statistics

def test_sigma_takes_n():
    assert groups.sigma([1.0, -1.0, 3.0, -3.0]) == pytest.approx(math.sqrt(5.0), rel=1e-12)


def test_sigma_of_one_sample_fails():
    with pytest.raises(groups.GroupError):
        groups.sigma([2.0])


def test_change_is_hot_less_room():
    assert groups.changes({1: 1.0, 2: 2.0}, {1: 4.0, 2: 1.5}) == {1: 3.0, 2: -0.5}
    assert groups.changes({1: 4.0, 2: 1.5}, {1: 1.0, 2: 2.0}) == {1: -3.0, 2: 0.5}


def test_change_pairs_by_seed():
    assert groups.changes({2: 2.0, 1: 1.0}, {1: 4.0, 2: 1.5}) == {1: 3.0, 2: -0.5}
    with pytest.raises(groups.GroupError):
        groups.changes({1: 1.0, 2: 2.0}, {1: 4.0, 3: 1.5})


def test_share_is_variance_ratio():
    found = groups.shares({groups.ALL: 2.0, "tail": 1.0})
    assert found["tail"] == pytest.approx(0.25, rel=1e-12)
    assert found[groups.ALL] == pytest.approx(1.0, rel=1e-12)


@pytest.mark.parametrize("sigmas", [{"tail": 1.0}, {groups.ALL: 0.0, "tail": 1.0}])
def test_share_without_all_devices_fails(sigmas):
    with pytest.raises(groups.GroupError):
        groups.shares(sigmas)


def test_summary_by_corner(corners):
    summary = groups.summarize(corners, {corner: 0.0 for corner in corners})
    room, hot = summary["corners"][ROOM], summary["corners"][HOT]
    assert room["sigma"][REGENERATION] == pytest.approx(2.0, rel=1e-12)
    assert room["share"][REGENERATION] == pytest.approx(4.0 / 9.0, rel=1e-12)
    assert hot["sigma"][REGENERATION] == pytest.approx(5.0, rel=1e-12)
    assert hot["share"][REGENERATION] == pytest.approx(25.0 / 36.0, rel=1e-12)
    assert summary["corners"]["ss_cold"]["sigma"][groups.ALL] == pytest.approx(5.0, rel=1e-12)

    # six groups at 1 and the regeneration pairs at 2, against the all-devices 3
    assert len(groups.GROUPS) == 7
    assert room["sum"] == pytest.approx(math.sqrt(10.0), rel=1e-12)
    assert room["residual"] == pytest.approx(5.0, rel=1e-12)

    # every group at 1 at tt, against the all-devices 4
    assert summary["corners"]["tt"]["sum"] == pytest.approx(math.sqrt(7.0), rel=1e-12)
    assert summary["corners"]["tt"]["residual"] == pytest.approx(3.0, rel=1e-12)


def test_summary_change(corners):
    change = groups.summarize(corners, {corner: 0.0 for corner in corners})["change"]
    assert change["sigma"][REGENERATION] == pytest.approx(3.0, rel=1e-12)
    assert change["sigma"][groups.ALL] == pytest.approx(3.0, rel=1e-12)
    assert change["share"][REGENERATION] == pytest.approx(1.0, rel=1e-12)
    assert change["sigma"]["tail"] == pytest.approx(0.0, abs=1e-12)
    assert change["sum"] == pytest.approx(3.0, rel=1e-12)


def test_summary_without_ff_pair_has_no_change(corners):
    del corners[ROOM]
    assert groups.summarize(corners, {corner: 0.0 for corner in corners})["change"] is None


def test_summary_with_lost_sample_fails(corners):
    del corners[HOT]["tail"][30]
    with pytest.raises(groups.GroupError):
        groups.summarize(corners, {corner: 0.0 for corner in corners})


def test_summary_without_group_fails(corners):
    del corners["tt"]["trim"]
    with pytest.raises(groups.GroupError):
        groups.summarize(corners, {corner: 0.0 for corner in corners})


# netlist and deck

def test_every_latch_device_in_one_group():
    text = groups.type_netlist(groups.LATCH.read_text(), groups.CLOCK.read_text())
    latch = text[text.index(".subckt soave_latch"):text.index(".subckt soave_clock")]
    clock = text[text.index(".subckt soave_clock"):]
    devices = [line for line in latch.splitlines() if line.startswith("X")]
    assert len(devices) == 43
    assert all(line.count("mult={") == 1 for line in devices)
    assert "scripts/latch_offset_groups.py" in text.splitlines()[0]
    assert groups.group_of("XRESETXP") == "reset_mult"
    assert groups.group_of("XBUFFERNP") == "output_mult"
    assert groups.group_of("XSWRAISE4") == "trim_mult"

    # the clock cell belongs to the fixture, so none of its devices draws mismatch
    clocked = [line for line in clock.splitlines() if line.startswith("X")]
    assert len(clocked) == 6
    assert all(line.endswith(" mult=1e12") for line in clocked)


def test_old_latch_devices_fail():
    for device in ("XGATEP1", "XCLKN", "XSETN1"):
        with pytest.raises(groups.GroupError):
            groups.group_of(device)


def test_unknown_device_fails():
    with pytest.raises(groups.GroupError):
        groups.group_of("XSPARE")


def test_device_with_mult_fails():
    with pytest.raises(groups.GroupError):
        groups.type_netlist("XTAIL TAIL CLKL VDDA VDDA sky130_fd_pr__pfet_01v8 L=0.5 W=4 mult=2\n",
                            groups.CLOCK.read_text())
    with pytest.raises(groups.GroupError):
        groups.type_netlist(groups.LATCH.read_text(),
                            "XDRIVEN CLKL DELAY2 VSSA VSSA sky130_fd_pr__nfet_01v8 L=0.15 W=6.3 mult=2\n")


def test_missing_clock_fails():
    with pytest.raises(groups.GroupError, match="no device"):
        groups.type_netlist(groups.LATCH.read_text(), "")


def test_deck_leaves_out_other_groups():
    deck = groups.DECK.read_text()
    line = next(line for line in groups.deck_body(deck, "tail").splitlines() if line.startswith(".param input_mult"))
    assert "tail_mult=1 " in line and line.count("=1e+12") == 6
    line = next(line for line in groups.deck_body(deck, None, 16).splitlines() if line.startswith(".param input_mult"))
    assert line.count("=1e+12") == 7
    assert "let decisions = 16" in groups.deck_body(deck, None, 16)


# record

def test_record_columns_follow_corners(corners):
    summary = groups.summarize(corners, {corner: 0.0 for corner in corners})
    run = dict(date="2026-01-01", commit="0000000", runs=968, cpu=6000.0, wall=1300.0, jobs=4)
    text = groups.record(summary, {corner: (0.0, 0.0) for corner in corners}, run)
    assert text.splitlines()[0].startswith(".. generated by ``make latch-offset-groups``")
    assert text.index(f"- {ROOM} sigma") < text.index(f"- {HOT} sigma") < text.index("- tt sigma")
    row = text[text.index(f"* - {REGENERATION}"):].splitlines()[1:6]
    assert row == ["     - 2.00 (44.4%)", "     - 5.00 (69.4%)", "     - 1.00 (6.2%)", "     - 1.00 (4.0%)",
                   "     - 3.00 (100.0%)"]
