import importlib.util

import pytest

from tests.test_measure import ROOT

SPEC = importlib.util.spec_from_file_location("encoder_bench", ROOT / "scripts" / "encoder_bench.py")
encoder_bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(encoder_bench)

CASES = ROOT / "tests" / "cases"


def case(name):
    return (CASES / name).read_text()


# known answers

def test_failures_counted():
    assert encoder_bench.parse_figure(case("encoder_bench.txt"), "failures", "checks") == 2


def test_reset_unknowns_counted():
    assert encoder_bench.parse_figure(case("encoder_reset.txt"), "reset_unknowns", "samples") == 0


# outputs that must fail

def test_missing_final_line_fails():
    with pytest.raises(encoder_bench.BenchError, match="no failures line"):
        encoder_bench.parse_figure(case("encoder_bench_missing.txt"), "failures", "checks")
    with pytest.raises(encoder_bench.BenchError, match="no reset_unknowns line"):
        encoder_bench.parse_figure("", "reset_unknowns", "samples")


def test_garbled_line_fails():
    with pytest.raises(encoder_bench.BenchError, match="unread failures line"):
        encoder_bench.parse_figure(case("encoder_bench_garbled.txt"), "failures", "checks")
    with pytest.raises(encoder_bench.BenchError, match="unread reset_unknowns line"):
        encoder_bench.parse_figure(case("encoder_reset_garbled.txt"), "reset_unknowns", "samples")


def test_output_after_final_line_fails():
    text = case("encoder_bench.txt") + "FATAL: soave_encoder_bench: timed out\n"
    with pytest.raises(encoder_bench.BenchError, match="goes on after"):
        encoder_bench.parse_figure(text, "failures", "checks")


def test_repeated_or_empty_run_fails():
    with pytest.raises(encoder_bench.BenchError, match="given 2 times"):
        encoder_bench.parse_figure(case("encoder_bench.txt") * 2, "failures", "checks")
    with pytest.raises(encoder_bench.BenchError, match="checked nothing"):
        encoder_bench.parse_figure("checks = 0\nfailures = 0\n", "failures", "checks")
    with pytest.raises(encoder_bench.BenchError, match="no checks line"):
        encoder_bench.parse_figure("failures = 0\n", "failures", "checks")


# runs in icarus

def test_model_refuses_negative_trim_step_or_noise(tmp_path, monkeypatch):
    name, sources, figure, count_name = encoder_bench.BENCHES[0]
    for parameters in ("model_negative_trim_step.txt", "model_negative_latch_noise.txt"):
        monkeypatch.setattr(encoder_bench, "PARAMETERS", CASES / parameters)
        with pytest.raises(encoder_bench.BenchError, match="vvp failed"):
            encoder_bench.run_bench(tmp_path, name, sources, figure, count_name)
        assert "negative" in (tmp_path / f"{name}.log").read_text()


def test_missing_source_fails(tmp_path):
    name, sources, figure, count_name = encoder_bench.BENCHES[1]
    with pytest.raises(encoder_bench.BenchError, match="iverilog failed"):
        encoder_bench.run_bench(tmp_path, name, [*sources, "rtl/nowhere.sv"], figure, count_name)
