import math

import pytest

from soave import model
from soave.codes import read_table, value_at
from soave.dnl import CODES, transitions
from tests.test_measure import ROOT

CASES = ROOT / "tests" / "cases"
VDD = 1.8


# preamplifier transfer

def tanh_transfer(gain, swing, span=0.08, step=0.5e-3, negative=None):
    inputs = [k * step for k in range(-int(span / step), int(span / step) + 1)]
    return inputs, [model.preamplifier(x, gain, swing, negative or swing) for x in inputs]


def test_transfer_fit_known_answer():
    gain, positive, negative = model.fit_transfer(*tanh_transfer(8.0, 0.9), window=0.05)
    assert gain == pytest.approx(8.0, rel=2e-3)
    assert positive == pytest.approx(0.9, rel=1e-2)
    assert negative == pytest.approx(0.9, rel=1e-2)


def test_transfer_fit_each_side():
    gain, positive, negative = model.fit_transfer(*tanh_transfer(8.3, 0.75, negative=0.6), window=0.05)
    assert gain == pytest.approx(8.3, rel=2e-3)
    assert (positive, negative) == (pytest.approx(0.75, rel=1e-2), pytest.approx(0.6, rel=1e-2))
    gain, positive, negative = model.fit_transfer(*tanh_transfer(8.3, 0.6, negative=0.75), window=0.05)
    assert (positive, negative) == (pytest.approx(0.6, rel=1e-2), pytest.approx(0.75, rel=1e-2))


def test_transfer_fit_reversed_rows():
    inputs, outputs = tanh_transfer(6.3, 1.2)
    assert model.fit_transfer(inputs[::-1], outputs[::-1], 0.05) == pytest.approx(model.fit_transfer(inputs, outputs, 0.05))


def test_transfer_fit_refuses_inverted_or_short():
    inputs, outputs = tanh_transfer(8.0, 0.9)
    with pytest.raises(model.ModelError, match="falls"):
        model.fit_transfer(inputs, [-value for value in outputs], 0.05)
    with pytest.raises(model.ModelError, match="does not reach"):
        model.fit_transfer(inputs, outputs, 0.2)
    with pytest.raises(model.ModelError, match="no compression"):
        model.fit_transfer(inputs, [8.0 * x for x in inputs], 0.05)


# wake-up

def wake_wave(delay, tau, rise=20e-9, final=0.16):
    time = [k * 0.5e-9 for k in range(3001)]
    enable = [VDD if moment > rise else 0.0 for moment in time]
    output = [final * (1 - math.exp(-(moment - rise - delay) / tau)) if moment > rise + delay else 0.0 for moment in time]
    return time, enable, output


def test_wake_fit_known_answer():
    delay, tau = model.fit_wake(*wake_wave(300e-9, 20e-9), VDD)
    assert delay == pytest.approx(300, abs=1.0)
    assert tau == pytest.approx(20, abs=0.5)


def test_wake_fit_negative_output_and_no_move():
    delay, tau = model.fit_wake(*wake_wave(150e-9, 60e-9, final=-0.16), VDD)
    assert (delay, tau) == (pytest.approx(150, abs=1.0), pytest.approx(60, abs=1.0))
    time, enable, output = wake_wave(150e-9, 60e-9)
    with pytest.raises(model.ModelError, match="never moved"):
        model.fit_wake(time, enable, [0.0] * len(time), VDD)
    with pytest.raises(model.ModelError, match="rose 0 times"):
        model.fit_wake(time, [0.0] * len(time), output, VDD)


# printed values and tables

def test_printed_values():
    text = "tap1 = 3.7e-02\nouter_mv = 3.71e+01\n"
    assert model.printed(text, ["tap1", "outer_mv"]) == {"tap1": 0.037, "outer_mv": 37.1}
    with pytest.raises(model.ModelError, match="found 0"):
        model.printed(text, ["tap2"])
    with pytest.raises(model.ModelError, match="found 2"):
        model.printed(text + text, ["tap1"])
    with pytest.raises(model.ModelError, match="not a number"):
        model.printed("tap1 = nan(ind)x\n", ["tap1"])


def test_read_pairs_garbled_or_missing(tmp_path):
    with pytest.raises(model.ModelError, match="no such file"):
        model.read_pairs(tmp_path / "none.txt")
    (tmp_path / "bad.txt").write_text("0.52 -0.08 -0.53\n0.53 x -0.5\n")
    with pytest.raises(model.ModelError, match="not a row of numbers"):
        model.read_pairs(tmp_path / "bad.txt")


def test_model_codes_truncated_or_garbled(tmp_path):
    path = tmp_path / "codes.txt"
    path.write_text("time input code ready\n101.0 -0.048 -8 1\n201.0 -0.047 -8 1\n")
    assert model.read_model_codes(path, 3) == [(-0.048, -8), (-0.047, -8)]
    with pytest.raises(model.ModelError, match="truncated"):
        model.read_model_codes(path, 10)
    path.write_text("time input code ready\n101.0 -0.048 x 1\n")
    with pytest.raises(model.ModelError, match="not a row"):
        model.read_model_codes(path, 2)
    path.write_text("101.0 -0.048 -8 1\n")
    with pytest.raises(model.ModelError, match="no header"):
        model.read_model_codes(path, 2)


# thermometer of the transistor ramp

def thermometer(path, levels, inputs):
    """One decision a clock at each falling edge (50 ns + n x 100 ns), bits settled 2 ns later."""
    names = ["time", "v(clk)", "input"] + [f"v(t{k})" for k in range(1, 16)]
    rows = [" ".join(names)]
    ones = 0
    for index in range(len(inputs) * 100 + 1):
        time = index * 1e-9
        clock = VDD if (index % 100) < 50 else 0.0
        period = index // 100
        value = inputs[min(period, len(inputs) - 1)]
        if index % 100 >= 52 or index >= 152:
            decided = index // 100 if index % 100 >= 52 else index // 100 - 1
            ones = sum(inputs[min(decided, len(inputs) - 1)] > level for level in levels)
        bits = [VDD if k <= ones else 0.0 for k in range(1, 16)]
        rows.append(" ".join(f"{x:.6e}" for x in [time, clock, value, *bits]))
    path.write_text("\n".join(rows) + "\n")


def test_thermometer_codes_known_answer(tmp_path):
    levels = [(k - 8) * 5e-3 for k in range(1, 16)]
    inputs = [-0.05, -0.012, 0.0021, 0.033, 0.06]
    thermometer(tmp_path / "t.txt", levels, inputs)
    table = read_table(tmp_path / "t.txt", required=("time", "clk", "input") + tuple(f"t{k}" for k in range(1, 16)))
    taken = model.thermometer_codes(table, VDD)
    assert [code for _, code in taken[:5]] == [-8, -3, 0, 6, 7]
    assert [level for level, _ in taken[:5]] == pytest.approx(inputs)


# agreement

def test_transition_error_worst_in_both_orders():
    transistor = {code: code * 5e-3 for code in range(-7, 8)}
    model_low = transistor | {-3: -15e-3 - 1e-3, 5: 25e-3 + 0.5e-3}
    error, mean = model.transition_error(model_low, transistor)
    assert mean == pytest.approx(5e-3)
    assert error == pytest.approx(0.2)
    model_high = transistor | {-3: -15e-3 - 0.5e-3, 5: 25e-3 + 1e-3}
    assert model.transition_error(model_high, transistor)[0] == pytest.approx(0.2)


def test_transition_error_needs_all_codes():
    transistor = {code: code * 5e-3 for code in range(-7, 8)}
    with pytest.raises(model.ModelError, match="-7 to \\+7"):
        model.transition_error({code: level for code, level in transistor.items() if code != 7}, transistor)


def test_levels_follow_the_equations():
    values = {"gain": 8.0, "swing_positive": 0.9, "swing_negative": 0.8, "scale": 1.1}
    values.update({f"tap{k}": 0.037 * (k - 8) for k in range(1, 16)})
    found = model.levels(values)
    assert found[7] == 0.0
    assert found[8] == pytest.approx(0.9 / 8.0 * math.atanh(1.1 * 0.037 / 0.9))
    assert found[0] == pytest.approx(-0.8 / 8.0 * math.atanh(1.1 * 0.259 / 0.8))
    values["scale"] = 4.0
    with pytest.raises(model.ModelError, match="beyond the output swing"):
        model.levels(values)


# staircase

EVEN = [(k - 8) * 5e-3 for k in range(1, 16)]


def comparator_codes(sequence, levels):
    return [(value, sum(value > level for level in levels) - 8) for value in sequence]


def test_staircase_known_answer():
    predicted = EVEN[:9] + [8e-3] + EVEN[10:]
    sequence, windows = model.staircase(predicted, 0.5e-3, 0.048)
    assert windows[-7] == (pytest.approx(-36.5e-3), pytest.approx(-33.5e-3))
    assert windows[2] == (pytest.approx(6.5e-3), pytest.approx(9.5e-3))
    assert sequence[:12] == [-0.048] * 12 and sequence[-2:] == [0.048] * 2
    assert sequence[12:19] == pytest.approx([(-36.5 + 0.5 * k) * 1e-3 for k in range(7)])
    assert sequence[19] == pytest.approx(-31.5e-3)

    # the windows of codes +1 and +2 merge into one run of 13 levels from 3.5 to 9.5 mV
    merged = sequence.index(pytest.approx(3.5e-3))
    assert sequence[merged:merged + 13] == pytest.approx([(3.5 + 0.5 * k) * 1e-3 for k in range(13)])
    assert sequence[merged + 13] == pytest.approx(13.5e-3)
    assert len(sequence) == 12 + 13 * 7 + 13 + 2
    assert all(b > a for a, b in zip(sequence[11:-2], sequence[12:-1]))


def test_staircase_ends_beyond_the_outer_windows():
    sequence, windows = model.staircase(EVEN, 0.5e-3, 0.030)
    assert sequence[0] == pytest.approx(-41.5e-3)
    assert sequence[-1] == pytest.approx(41.5e-3)
    assert sequence[0] < windows[-7][0] and sequence[-1] > windows[7][1]


def test_staircase_rounds_the_window_up_to_whole_steps():
    _, windows = model.staircase(EVEN, 0.4e-3, 0.048)
    assert windows[0] == (pytest.approx(-1.6e-3), pytest.approx(1.6e-3))
    assert model.staircase(EVEN, 0.5e-3, 0.048)[1][0] == (pytest.approx(-1.5e-3), pytest.approx(1.5e-3))


def test_staircase_in_either_order():
    assert model.staircase(EVEN[::-1], 0.5e-3, 0.048) == model.staircase(EVEN, 0.5e-3, 0.048)


def test_staircase_refuses_flat_or_short_levels():
    with pytest.raises(model.ModelError, match="do not rise"):
        model.staircase([0.0] * 15, 0.5e-3, 0.048)
    with pytest.raises(model.ModelError, match="15 predicted levels"):
        model.staircase(EVEN[:14], 0.5e-3, 0.048)


def measured(sequence, levels):
    return transitions(*zip(*comparator_codes(sequence, levels)))


def test_transition_inside_and_just_outside_its_window():
    sequence, windows = model.staircase(EVEN, 0.5e-3, 0.048)
    modelled = measured(sequence, EVEN)
    inside = measured(sequence, EVEN[:10] + [EVEN[10] + 1.4e-3] + EVEN[11:])
    assert model.transition_error(modelled, inside, windows)[0] == pytest.approx(0.2)
    above = measured(sequence, EVEN[:10] + [EVEN[10] + 1.6e-3] + EVEN[11:])
    assert above[3] == pytest.approx(EVEN[10] + 2.5e-3)
    assert model.transition_error(modelled, above, windows)[0] >= 0.3
    below = measured(sequence, EVEN[:10] + [EVEN[10] - 1.6e-3] + EVEN[11:])
    assert model.transition_error(modelled, below, windows)[0] >= 0.3


def test_transition_outside_its_window_with_a_larger_transistor_lsb():
    _, windows = model.staircase(EVEN, 0.5e-3, 0.048)
    modelled = dict(zip(CODES, EVEN))
    wider = modelled | {-7: -36.4e-3, 7: 36.4e-3, 3: 16.51e-3}
    assert model.transition_error(modelled, wider)[0] == pytest.approx(1.51 / 5.2)
    assert model.transition_error(modelled, wider, windows)[0] == pytest.approx(0.3)


def test_transition_error_worst_of_window_codes_in_both_orders():
    _, windows = model.staircase(EVEN, 0.5e-3, 0.048)
    modelled = dict(zip(CODES, EVEN))
    first = modelled | {-3: -15e-3 + 2.25e-3, 5: 25e-3 - 2.75e-3}
    second = modelled | {-3: -15e-3 + 2.75e-3, 5: 25e-3 - 2.25e-3}
    assert model.transition_error(modelled, first, windows)[0] == pytest.approx(0.55)
    assert model.transition_error(modelled, second, windows)[0] == pytest.approx(0.55)


def test_model_transition_outside_its_window_fails():
    _, windows = model.staircase(EVEN, 0.5e-3, 0.048)
    transistor = dict(zip(CODES, EVEN))
    with pytest.raises(model.ModelError, match="outside its window"):
        model.transition_error(transistor | {0: 1.6e-3}, transistor, windows)


def test_missing_code_fails():
    sequence, _ = model.staircase(EVEN, 0.5e-3, 0.048)
    taken = comparator_codes(sequence, EVEN)
    model.every_code(taken, "the transistors")
    with pytest.raises(model.ModelError, match="never gave code 2"):
        model.every_code([(value, 3 if code == 2 else code) for value, code in taken], "the transistors")


def test_inputs_follow_the_staircase():
    sequence, _ = model.staircase(EVEN, 0.5e-3, 0.048)
    model.follow(sequence, [value + 1e-9 for value in sequence], "the model")
    with pytest.raises(model.ModelError, match="at clock 12"):
        model.follow(sequence, sequence[:12] + sequence[11:-1], "the model")
    with pytest.raises(model.ModelError, match="made 20 decisions"):
        model.follow(sequence, sequence[:20], "the transistors")


def pwl_at(text, moment):
    words = text[text.index("pwl(") + 4:text.index(")")].replace("+", " ").split()
    times = [float(word.removesuffix("n")) * (1e-9 if word.endswith("n") else 1.0) for word in words[::2]]
    values = [float(word) for word in words[1::2]]
    return value_at(times, values, min(moment, times[-1]))


def test_source_settles_each_level_before_its_falling_edge(tmp_path):
    sequence = [-0.048] * 3 + [-0.0105, -0.0100, 0.004, 0.048]
    stop = model.write_source(sequence, tmp_path / "staircase.spice")
    text = (tmp_path / "staircase.spice").read_text()
    assert stop == pytest.approx(710e-9)
    assert ".csparam staircase_stop = 710n" in text
    for index, level in enumerate(sequence):
        for moment in (1, 50, 56):
            assert pwl_at(text, (moment + 100 * index) * 1e-9) - 0.6 == pytest.approx(level, abs=1e-9)


def test_levels_file_round_trip(tmp_path):
    sequence, _ = model.staircase(EVEN, 0.5e-3, 0.048)
    model.write_levels(sequence, tmp_path / "levels.txt")
    assert model.read_levels(tmp_path / "levels.txt") == pytest.approx(sequence, abs=1e-9)


def test_levels_file_missing_or_garbled(tmp_path):
    with pytest.raises(model.ModelError, match="no such file"):
        model.run_model(tmp_path, CASES / "model_quiet.txt", 0.048, levels=tmp_path / "none.txt")
    with pytest.raises(model.ModelError, match="levels_garbled.txt:3: not one number"):
        model.read_levels(CASES / "levels_garbled.txt")
    (tmp_path / "empty.txt").write_text("")
    with pytest.raises(model.ModelError, match="no levels"):
        model.read_levels(tmp_path / "empty.txt")
    (tmp_path / "nan.txt").write_text("-0.01\nnan\n")
    with pytest.raises(model.ModelError, match="not finite"):
        model.read_levels(tmp_path / "nan.txt")


def test_model_testbench_refuses_a_garbled_levels_file(tmp_path):
    with pytest.raises(model.ModelError, match="unreadable line"):
        model.run_model(tmp_path, CASES / "model_quiet.txt", 0.048, clocks=5,
                        extra=(f"+levels={CASES / 'levels_garbled.txt'}",))


def test_model_on_the_staircase(tmp_path):
    predicted = model.levels(model.read_parameters(CASES / "model_quiet.txt"))
    step = 0.375e-3
    sequence, windows = model.staircase(predicted, step, 0.048)
    model.write_levels(sequence, tmp_path / "staircase.txt")
    rows = model.run_model(tmp_path, CASES / "model_quiet.txt", 0.048, levels=tmp_path / "staircase.txt", every=True)
    model.follow(sequence, [level for _, level, _, _ in rows], "the model")
    taken = [(level, code) for _, level, code, ready in rows if ready]
    model.every_code(taken, "the model")
    found = transitions(*zip(*taken))
    for code, level in zip(CODES, predicted):
        assert found[code] == pytest.approx(level, abs=0.51 * step)
        assert windows[code][0] < found[code] < windows[code][1]


def test_model_on_the_linear_ramp(tmp_path):
    taken = model.run_model(tmp_path, CASES / "model_quiet.txt", 0.048)
    assert len(taken) >= 250
    assert [level for level, _ in taken[-2:]] == pytest.approx([0.048] * 2)
    assert transitions(*zip(*taken))[0] == pytest.approx(0.0, abs=0.375e-3)


# code density

def test_code_density_known_answer():
    from soave import density
    counts = {code: 1000 for code in range(-8, 8)}
    counts[-2] = 2000
    counts[3] = 0
    steps, inl = density.code_density(counts)
    assert steps[-2] == pytest.approx(1.0)
    assert steps[3] == pytest.approx(-1.0)
    assert steps[0] == pytest.approx(0.0)
    assert inl[-3] == pytest.approx(0.0)
    assert inl[-2] == pytest.approx(1.0)
    assert inl[3] == pytest.approx(0.0)
    assert inl[6] == pytest.approx(0.0)


def test_code_density_order_of_codes():
    from soave import density
    codes = [-8] * 1500 + [code for code in range(-7, 7) for _ in range(1200)] + [7] * 1500
    codes[1500:1500 + 300] = [-6] * 300
    rising = density.code_density(density.histogram(codes))
    falling = density.code_density(density.histogram(codes[::-1]))
    assert rising == falling
    assert rising[0][-7] == pytest.approx(900 / 1200 - 1)


def test_code_density_refuses_short_or_open_ramps():
    from soave import density
    counts = {code: 999 for code in range(-8, 8)}
    with pytest.raises(model.ModelError, match="fewer than 1000"):
        density.code_density(counts)
    counts = {code: 2000 for code in range(-8, 8)} | {7: 0}
    with pytest.raises(model.ModelError, match="both end codes"):
        density.code_density(counts)
    with pytest.raises(model.ModelError, match="outside"):
        density.histogram([0, 9])


def test_drawn_offsets_halve_the_middle_latch():
    import random
    from soave import density
    values = {"gain": 8.0}
    drawn = [density.draw_offsets(values, 10e-3, 0.0, random.Random(seed)) for seed in range(400)]
    spread = {k: math.sqrt(sum(d[f"offset{k}"] ** 2 for d in drawn) / len(drawn)) for k in (1, 8, 15)}
    assert spread[1] == pytest.approx(10e-3, rel=0.15)
    assert spread[15] == pytest.approx(10e-3, rel=0.15)
    assert spread[8] == pytest.approx(5e-3, rel=0.15)
    common = density.draw_offsets(values, 0.0, 1e-3, random.Random(1))
    assert len({round(value, 12) for value in common.values()}) == 1
