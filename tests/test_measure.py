import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from soave import codes, dnl, noise
from tests import synthetic

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).parent.parent


def run_ngspice(case, folder):
    shutil.copy(CASES / case, folder / case)
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    env = dict(os.environ, SPICE_USERINIT_DIR=str(folder))
    done = subprocess.run(["ngspice", "-b", case], cwd=folder, env=env, capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stdout + done.stderr
    return folder / "spectrum.txt"


def figure(spectrum, temp=27.0):
    freq, density = noise.read_spectrum(spectrum)
    return noise.noise_figure_db(noise.integrate(freq, density), 600, temp)


# noise integrator

def test_lone_source_is_0_db(tmp_path):
    assert figure(run_ngspice("noise_lone.cir", tmp_path)) == pytest.approx(0.0, abs=0.01)


def test_equal_added_source_is_3_01_db(tmp_path):
    assert figure(run_ngspice("noise_added.cir", tmp_path)) == pytest.approx(3.01, abs=0.01)


def test_reference_temperature_is_the_simulation_temperature(tmp_path):
    spectrum = run_ngspice("noise_lone.cir", tmp_path)
    assert figure(spectrum, temp=-40.0) == pytest.approx(10 * math.log10(300.15 / 233.15), abs=0.01)


def test_band_short_of_10_mhz_fails(tmp_path):
    with pytest.raises(noise.NoiseError, match="short of"):
        figure(run_ngspice("noise_short.cir", tmp_path))


def test_garbled_and_missing_spectra_fail(tmp_path):
    with pytest.raises(noise.NoiseError, match="not a row of numbers"):
        noise.read_spectrum(CASES / "spectrum_garbled.txt")
    with pytest.raises(noise.NoiseError, match="no such"):
        noise.read_spectrum(tmp_path / "absent.txt")


def test_noise_command_exits_non_zero_on_bad_input(tmp_path):
    assert noise.main([str(CASES / "spectrum_garbled.txt"), "27"]) == 1
    assert noise.main([str(tmp_path / "absent.txt"), "27"]) == 1


# dnl extractor

def levels_with_one_wide_step():
    """Ideal 5 mV transitions at (code - 0.5) x 5 mV, except that the step from code 0 to +1 is 10 mV."""
    levels = {code: (code - 0.5) * 5e-3 for code in range(-7, 8)}
    for code in range(1, 8):
        levels[code] += 5e-3
    return levels


def test_dnl_known_answer():
    steps, mean = dnl.dnl(levels_with_one_wide_step())
    assert mean == pytest.approx(75e-3 / 14)
    assert steps[7] == pytest.approx(10e-3 / mean - 1)
    assert steps[7] > 0.8
    assert steps[0] == pytest.approx(5e-3 / mean - 1)
    assert steps[0] < 0
    assert sum(steps) == pytest.approx(0, abs=1e-12)


@pytest.mark.parametrize("order", [1, -1])
def test_dnl_takes_transitions_in_both_orders(order):
    pairs = sorted(levels_with_one_wide_step().items())[::order]
    steps, mean = dnl.dnl(pairs)
    assert steps[7] == pytest.approx(10e-3 / mean - 1)
    assert steps.index(max(steps)) == 7


def ideal_ramp(count=256, span=48e-3, lsb=5e-3):
    inputs = [-span + 2 * span * n / (count - 1) for n in range(count)]
    return inputs, [max(-8, min(7, math.floor(value / lsb + 0.5))) for value in inputs]


@pytest.mark.parametrize("order", [1, -1])
def test_transitions_of_rising_and_falling_ramps(order):
    inputs, values = ideal_ramp()
    levels = dnl.transitions(inputs[::order], values[::order])
    for code in range(-7, 8):
        assert levels[code] == pytest.approx((code - 0.5) * 5e-3, abs=0.2e-3)
    steps, mean = dnl.dnl(levels)
    assert mean == pytest.approx(5e-3, rel=0.02)
    assert max(map(abs, steps)) < 0.1


def test_ramp_missing_an_end_transition_fails():
    inputs, values = ideal_ramp(span=30e-3)
    assert max(values) < 7
    with pytest.raises(codes.CodeError, match="both end codes"):
        dnl.transitions(inputs, values)


def test_dnl_needs_all_15_transitions():
    levels = levels_with_one_wide_step()
    del levels[7]
    with pytest.raises(codes.CodeError, match="-7 to \\+7"):
        dnl.dnl(levels)


def test_dnl_command_on_a_ramp_table(tmp_path, capsys):
    inputs, values = ideal_ramp(count=64)
    path = synthetic.table(tmp_path / "codes.txt", values, inputs)
    assert dnl.main([str(path), "1.8", "6.5e-6"]) == 0
    printed = capsys.readouterr().out
    assert printed.count("dnl_lsb = ") == 14
    assert "mean_lsb_mv = " in printed


def test_dnl_command_fails_on_a_short_ramp(tmp_path, capsys):
    inputs, values = ideal_ramp(count=64, span=30e-3)
    path = synthetic.table(tmp_path / "codes.txt", values, inputs)
    assert dnl.main([str(path), "1.8", "6.5e-6"]) == 1
    assert "both end codes" in capsys.readouterr().err


def converter_ramp(offset, count=961, span=48e-3, lsb=5e-3):
    """A rising ramp through a converter whose thresholds sit at (k - 8) x lsb + offset, as the macro's do."""
    inputs = [-span + 2 * span * n / (count - 1) for n in range(count)]
    return inputs, [max(-8, min(7, math.floor((value - offset) / lsb))) for value in inputs]


@pytest.mark.parametrize("offset", [1.2e-3, -1.2e-3])
def test_centre_known_answer_and_sign(offset):
    levels = dnl.transitions(*converter_ramp(offset))
    assert dnl.centre(levels) == pytest.approx(offset, abs=0.06e-3)
    assert levels[-7] == pytest.approx(-35e-3 + offset, abs=0.06e-3)


def test_centre_needs_the_transition_to_code_0():
    levels = levels_with_one_wide_step()
    del levels[0]
    with pytest.raises(codes.CodeError, match="code 0"):
        dnl.centre(levels)


@pytest.mark.parametrize("offset", [2.0e-3, -2.0e-3])
def test_dnl_command_prints_the_centre(tmp_path, capsys, offset):
    inputs, values = converter_ramp(offset, count=97)
    path = synthetic.table(tmp_path / "codes.txt", values, inputs)
    assert dnl.main([str(path), "1.8", "9.8e-6"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if line.startswith("centre"))
    assert float(printed["centre_mv"]) == pytest.approx(offset * 1e3, abs=0.5)


# code reader

def test_codes_are_read_at_the_falling_edge_with_the_previous_input(tmp_path):
    values = [-8, -3, 0, 5, 7, -1]
    inputs = [0.01 * n for n in range(len(values))]
    taken = codes.samples(codes.read_table(synthetic.table(tmp_path / "codes.txt", values, inputs)), 1.8)
    assert [sample[1] for sample in taken][:len(values)] == values
    for sample, value in zip(taken, inputs):
        assert sample[3] == pytest.approx(value)
    assert taken[0][0] == pytest.approx(150e-9, abs=1e-9)


def test_code_faults_known_answers():
    assert codes.code_faults(list(range(-8, 8))) == 0
    assert codes.code_faults([-8, -7, -6, -7, -5, -4, -3, -2, -1, 0, 1, 2, 3, 4, 5, 6, 7]) == 1
    assert codes.code_faults([-8, -7, -5, -4, -3, -2, -1, 0, 1, 2, 3, 4, 5, 6, 7]) == 1
    assert codes.code_faults([-7, -6, -5, -4, -3, -2, -1, 0, 1, 2, 3, 4, 5, 6, 6]) == 4


def test_convert_command(tmp_path, capsys):
    values = [-8] * 3 + list(range(-8, 8)) + [7] * 3
    path = synthetic.table(tmp_path / "codes.txt", values, ready_from=3)
    assert codes.main(["convert", str(path), "1.8", "2.3e-6"]) == 0
    assert "code_faults = 0" in capsys.readouterr().out


def test_wake_known_answer(tmp_path):
    values = [4] * 10 + [0] * 6 + [-1] * 12
    path = synthetic.table(tmp_path / "codes.txt", values, en_rise=1.02e-6, ready_from=20)
    wake_ns, ready_ns = codes.wake(codes.read_table(path), 1.8, -1)
    # code 16 is registered at the rising edge at 1.7 us
    assert wake_ns == pytest.approx(1700 - 1020, abs=2)
    assert ready_ns == pytest.approx(2100 - 1020, abs=2)


def test_wake_counts_only_an_unbroken_run(tmp_path):
    values = [4] * 10 + [-1] * 2 + [0] + [-1] * 12
    path = synthetic.table(tmp_path / "codes.txt", values, en_rise=1.02e-6, ready_from=20)
    wake_ns, _ = codes.wake(codes.read_table(path), 1.8, -1)
    assert wake_ns == pytest.approx(1400 - 1020, abs=2)


def test_wake_fails_when_the_code_never_settles(tmp_path):
    values = [4] * 10 + [0] * 15
    path = synthetic.table(tmp_path / "codes.txt", values, en_rise=1.02e-6, ready_from=20)
    with pytest.raises(codes.CodeError, match="no wake-up"):
        codes.wake(codes.read_table(path), 1.8, -1)


def test_truncated_output_fails(tmp_path, capsys):
    path = synthetic.table(tmp_path / "codes.txt", list(range(-8, 8)), stop=1.0e-6)
    with pytest.raises(codes.CodeError, match="truncated"):
        codes.read_table(path, stop=1.8e-6)
    assert codes.main(["convert", str(path), "1.8", "1.8e-6"]) == 1
    assert "truncated" in capsys.readouterr().err


def test_garbled_and_missing_tables_fail(tmp_path):
    with pytest.raises(codes.CodeError, match="fields"):
        codes.read_table(CASES / "codes_garbled.txt")
    with pytest.raises(codes.CodeError, match="no column"):
        codes.read_table(CASES / "codes_noheader.txt")
    with pytest.raises(codes.CodeError, match="no such"):
        codes.read_table(tmp_path / "absent.txt")
    assert codes.main(["wake", str(tmp_path / "absent.txt"), "1.8", "1e-6"]) == 1


def test_commands_run_as_modules(tmp_path):
    done = subprocess.run([sys.executable, "-m", "soave.dnl", str(tmp_path / "absent.txt"), "1.8", "1e-6"],
                          cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 1
    assert "no such table" in done.stderr
