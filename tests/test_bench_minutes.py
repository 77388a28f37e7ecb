import importlib.util
import os

import pytest

from tests.test_measure import ROOT

SPEC = importlib.util.spec_from_file_location("bench_minutes", ROOT / "scripts" / "bench_minutes.py")
bench_minutes = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bench_minutes)


def run(folder, relative, name, start, end):
    place = folder / relative
    place.mkdir(parents=True, exist_ok=True)
    command, log = place / f"{name}.log.cmd", place / f"{name}.log"
    command.write_text("ngspice -b run.sp\n")
    log.write_text("done\n")
    os.utime(command, (start, start))
    os.utime(log, (end, end))


def test_minutes_by_bench(tmp_path):
    run(tmp_path, "spec/ramp/tt", "run", 1000, 1000 + 600)
    run(tmp_path, "spec/ramp/tt", "post", 1600, 1600 + 6)
    run(tmp_path, "spec/ramp/ff_hot", "run", 1000, 1000 + 1200)
    run(tmp_path, "spec/offset/tt_sample_1", "run", 1000, 1000 + 30)
    found = bench_minutes.table(bench_minutes.runs(tmp_path))
    assert found[("", "ramp")] == (3, pytest.approx(30.1))
    assert found[("", "offset")] == (1, pytest.approx(0.5))


def test_fault_runs_kept_apart(tmp_path):
    run(tmp_path, "faults/ibias_switch_closed/spec/sleep/tt", "run", 0, 120)
    run(tmp_path, "spec/sleep/tt", "run", 0, 60)
    found = bench_minutes.table(bench_minutes.runs(tmp_path))
    assert found[("faults/ibias_switch_closed", "sleep")] == (1, pytest.approx(2.0))
    assert found[("", "sleep")] == (1, pytest.approx(1.0))


def test_run_without_log_fails(tmp_path):
    run(tmp_path, "spec/ramp/tt", "run", 0, 60)
    (tmp_path / "spec/ramp/tt/run.log").unlink()
    with pytest.raises(bench_minutes.MinutesError, match="no log"):
        bench_minutes.runs(tmp_path)


def test_log_older_than_command_fails(tmp_path):
    run(tmp_path, "spec/ramp/tt", "run", 100, 40)
    with pytest.raises(bench_minutes.MinutesError, match="older"):
        bench_minutes.runs(tmp_path)


def test_missing_or_empty_folder_fails(tmp_path):
    with pytest.raises(bench_minutes.MinutesError, match="no such folder"):
        bench_minutes.runs(tmp_path / "absent")
    with pytest.raises(bench_minutes.MinutesError, match="no run"):
        bench_minutes.runs(tmp_path)
    assert bench_minutes.main([str(tmp_path)]) == 1
