import pytest

from soave import calibration

TRANSFER = ([-0.02, -0.01, 0.0, 0.01, 0.02], [-0.16, -0.08, 0.0, 0.08, 0.16])


def test_referred_known_answer():
    assert calibration.referred(TRANSFER, 0.04) == pytest.approx(0.005)
    assert calibration.referred(TRANSFER, -0.12) == pytest.approx(-0.015)


def test_referred_beyond_the_transfer_fails():
    with pytest.raises(calibration.CalibrationError):
        calibration.referred(TRANSFER, 0.2)


def test_trim_sources_turn_on_the_side_and_bits_of_each_trim():
    trims = {k: 0 for k in range(1, 16)}
    trims[3], trims[9] = 5, -16
    lines = dict(line.split(" ", 1) for line in calibration.trim_sources(trims))
    on = sorted(name for name, rest in lines.items() if rest.endswith(" 0 0") and name.startswith(("vraise", "vlower")))
    assert on == ["vlowerb4_9", "vraiseb0_3", "vraiseb2_3"]
    assert lines["vcal_on"] == "cal_on 0 0"


def test_at_room_sets_27_c_and_1v8(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* ff_hot sample 1\n.option seed=3\n.temp 125\n.param vdd=1.98\n")
    room = calibration.at_room(header, tmp_path).read_text()
    assert ".temp 27\n" in room and ".param vdd=1.8\n" in room and ".option seed=3" in room
    assert "125" not in room.split("\n", 1)[1]


def test_at_room_without_a_temperature_fails(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* tt\n.param vdd=1.8\n")
    with pytest.raises(calibration.CalibrationError):
        calibration.at_room(header, tmp_path)


def test_steps_dnl_known_answer():
    levels = {1: 0.0, 2: 5.0, 3: 12.5, 4: 15.0}
    assert calibration.steps_dnl(levels) == pytest.approx([0.0, 0.5, -0.5])


def test_steps_dnl_of_falling_thresholds_fails():
    with pytest.raises(calibration.CalibrationError):
        calibration.steps_dnl({1: 3.0, 2: 2.0, 3: 1.0})
