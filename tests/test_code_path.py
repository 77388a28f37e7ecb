from pathlib import Path

import pytest

from soave import codes
from tests import synthetic

CASES = Path(__file__).parent / "cases"
CODES = [-8, -3, 0, 5, 7, -1, 2, -6]


def path_of(tmp_path, levels, values, **options):
    table = codes.read_table(synthetic.path_table(tmp_path / "codes.txt", levels, values, **options),
                             required=codes.PATH_COLUMNS)
    return codes.code_path(table, 1.8)


# thermometer decoding

def test_decoded_known_answers():
    assert codes.decoded([0] * 15, 1.8) == -8
    assert codes.decoded([1.8] * 15, 1.8) == 7
    assert codes.decoded([1.8] * 8 + [0] * 7, 1.8) == 0
    assert codes.decoded([1.8] * 7 + [0] * 8, 1.8) == -1
    assert codes.decoded([0.91] * 3 + [0.89] * 12, 1.8) == -5


def test_majority_removes_a_bubble():
    # a hole at T5 under nine ones counts as one, so the code is +1 and not the raw count's 0
    assert codes.decoded([1, 1, 1, 1, 0, 1, 1, 1, 1] + [0] * 6, 1) == 1
    # a lone one above the run is dropped and the hole below it filled
    assert codes.decoded([1] * 7 + [0, 1] + [0] * 6, 1) == 0
    # T1 low under two ones is filled from the pad below
    assert codes.decoded([0, 1, 1] + [0] * 12, 1) == -5


# code path

def test_matching_codes_give_no_fault(tmp_path):
    levels = [synthetic.thermometer(code) for code in CODES]
    assert path_of(tmp_path, levels, CODES) == (0, len(CODES) + 1)


def test_one_bit_on_one_edge_gives_one_fault(tmp_path):
    levels = [synthetic.thermometer(code) for code in CODES]
    values = list(CODES)
    values[3] ^= 0b0100
    assert values[3] == 1
    assert path_of(tmp_path, levels, values) == (1, len(CODES) + 1)


def test_bubble_that_the_majority_removes_gives_no_fault(tmp_path):
    bubble = [1, 1, 1, 1, 0, 1, 1, 1, 1] + [0] * 6
    levels = [synthetic.thermometer(-2), bubble, synthetic.thermometer(4)]
    assert path_of(tmp_path, levels, [-2, 1, 4]) == (0, 4)
    assert path_of(tmp_path, levels, [-2, 0, 4]) == (1, 4)


def test_latches_are_read_before_the_edge(tmp_path):
    # T changes 1 ns after each rising edge, so a reading after the edge would take the next clock's outputs
    levels = [synthetic.thermometer(code) for code in CODES]
    following = CODES[1:] + CODES[-1:]
    assert path_of(tmp_path, levels, CODES, shift=1e-9) == (0, len(CODES) + 1)
    assert path_of(tmp_path, levels, following, shift=1e-9) == (len(CODES) - 1, len(CODES) + 1)


def test_only_edges_with_rst_n_and_en_high_count(tmp_path):
    levels = [synthetic.thermometer(code) for code in CODES]
    values = [4, 4, 4] + CODES[3:]
    assert path_of(tmp_path, levels, values, en_rise=320e-9) == (0, len(CODES) - 2)
    assert path_of(tmp_path, levels, values, rst_rise=350e-9) == (0, len(CODES) - 2)
    with pytest.raises(codes.CodeError, match="no rising clock edge"):
        path_of(tmp_path, levels, CODES, en_rise=2e-6)


def test_path_command(tmp_path, capsys):
    levels = [synthetic.thermometer(code) for code in CODES]
    values = list(CODES)
    values[5] ^= 0b0001
    path = synthetic.path_table(tmp_path / "codes.txt", levels, values)
    assert codes.main(["path", str(path), "1.8", "9e-7"]) == 0
    out = capsys.readouterr().out
    assert "code_path_edges = 9" in out
    assert "code_path_faults = 1" in out


def test_tables_without_latches_or_garbled_fail(tmp_path, capsys):
    with pytest.raises(codes.CodeError, match="no column xdut.t15"):
        codes.read_table(CASES / "codes_path_missing.txt", required=codes.PATH_COLUMNS)
    with pytest.raises(codes.CodeError, match="not a row of numbers"):
        codes.read_table(CASES / "codes_path_garbled.txt", required=codes.PATH_COLUMNS)
    old = synthetic.table(tmp_path / "codes.txt", CODES)
    assert codes.main(["path", str(old), "1.8", "9e-7"]) == 1
    assert "no column rst_n, xdut.t1, " in capsys.readouterr().err
    assert codes.main(["path", str(CASES / "codes_path_garbled.txt"), "1.8", "2e-9"]) == 1


# outer code after the wake-up

def wake_table(tmp_path, values, step_at=22, ready_from=22, level=0.0335):
    inputs = [-0.0025] * step_at + [level] * (len(values) - step_at)
    path = synthetic.table(tmp_path / "codes.txt", values, inputs, en_rise=1.02e-6, ready_from=ready_from)
    return path, codes.read_table(path)


def test_wake_reads_only_up_to_the_step(tmp_path):
    path, table = wake_table(tmp_path, [4] * 10 + [0] * 6 + [-1] * 6 + [6] * 12)
    wake_ns, ready_ns = codes.wake(table, 1.8, -1)
    assert wake_ns == pytest.approx(1700 - 1020, abs=2)
    assert ready_ns == pytest.approx(2300 - 1020, abs=2)
    assert codes.outer(table, 1.8) == (6, 6)


def test_wake_run_must_last_to_the_step(tmp_path):
    _, table = wake_table(tmp_path, [4] * 10 + [-1] * 6 + [0] + [-1] * 5 + [6] * 12)
    assert codes.wake(table, 1.8, -1)[0] == pytest.approx(1800 - 1020, abs=2)
    _, table = wake_table(tmp_path, [4] * 10 + [-1] * 11 + [0] + [6] * 12)
    with pytest.raises(codes.CodeError, match="no wake-up"):
        codes.wake(table, 1.8, -1)


def test_first_code_after_ready_that_differs_is_a_fault(tmp_path, capsys):
    path, table = wake_table(tmp_path, [4] * 10 + [-1] * 12 + [5] + [6] * 11)
    assert codes.outer(table, 1.8) == (5, 6)
    assert codes.main(["wake", str(path), "1.8", "3.4e-6", "-1"]) == 0
    out = capsys.readouterr().out
    for line in ("wake_ns = 80.00", "ready_ns = 1280.00", "outer_first_code = 5", "outer_code = 6", "outer_code_faults = 1"):
        assert line in out
    path, _ = wake_table(tmp_path, [4] * 10 + [-1] * 12 + [-6] + [-5] * 11, level=-0.0275)
    assert codes.main(["wake", str(path), "1.8", "3.4e-6", "-1"]) == 0
    assert "outer_first_code = -6\nouter_code = -5\nouter_code_faults = 1" in capsys.readouterr().out


def test_outer_check_fails_without_an_outer_code_after_the_step(tmp_path):
    _, table = wake_table(tmp_path, [4] * 10 + [-1] * 12 + [2] * 12, level=0.0125)
    with pytest.raises(codes.CodeError, match="not an outer code"):
        codes.outer(table, 1.8)
    _, table = wake_table(tmp_path, [4] * 10 + [-1] * 12 + [6] * 12, ready_from=20)
    with pytest.raises(codes.CodeError, match="decided before the input stepped"):
        codes.outer(table, 1.8)
    _, table = wake_table(tmp_path, [4] * 10 + [-1] * 24, step_at=34)
    with pytest.raises(codes.CodeError, match="never steps"):
        codes.outer(table, 1.8)
