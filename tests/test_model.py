import math

import pytest

from soave import model
from soave.codes import read_table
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
