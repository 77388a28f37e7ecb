import importlib.util
import shutil

import pytest

from tests.test_measure import ROOT

SPEC = importlib.util.spec_from_file_location("model_runs", ROOT / "scripts" / "model_runs.py")
model_runs = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(model_runs)

CASES = ROOT / "tests" / "cases"


def place_bench(folder, corner, gain="7.9"):
    folder = folder / "model" / corner
    folder.mkdir(parents=True)
    (folder / "model.txt").write_text((CASES / "model_quiet.txt").read_text().replace("gain 7.9", f"gain {gain}"))
    shutil.copy(CASES / "model_threshold.log", folder / "threshold.log")
    return folder


class Signoff:
    """signoff sim in place: records each command and writes a model bench of gain 5.5 unless told to fail."""

    def __init__(self, fail=False, leave_out=None):
        self.fail = fail
        self.leave_out = leave_out
        self.outs = []

    def __call__(self, command, **_):
        assert command[:4] == ["signoff", "sim", model_runs.CONFIG, "model"]
        corner = command[command.index("--corner") + 1]
        out = model_runs.Path(command[command.index("--out") + 1])
        self.outs.append(out)
        if not self.fail:
            folder = place_bench(out / "spec", corner, gain="5.5")
            if self.leave_out:
                (folder / self.leave_out).unlink()
        return model_runs.subprocess.CompletedProcess(command, 1 if self.fail else 0)


@pytest.fixture
def runs(tmp_path, monkeypatch):
    folder = tmp_path / "model"
    monkeypatch.setattr(model_runs, "RUNS", folder)

    # stale results, laid out as signoff sim leaves them
    for corner in model_runs.CORNERS:
        place_bench(folder / corner / "spec", corner, gain="1.0")
    return folder


def first_corner(monkeypatch):
    taken = []
    monkeypatch.setattr(model_runs, "linearity", lambda jobs: taken.append(model_runs.corner_run("tt")))
    return taken


# without --from

def test_stale_results_not_read_when_the_bench_fails(runs, monkeypatch):
    signoff = Signoff(fail=True)
    monkeypatch.setattr(model_runs.subprocess, "run", signoff)
    assert model_runs.main(["linearity", "-j", "1"]) == 1
    assert signoff.outs
    assert all(runs / "tt" not in out.parents and out.parent.parent == runs for out in signoff.outs)


def test_each_run_in_a_new_folder(runs, monkeypatch):
    signoff = Signoff()
    monkeypatch.setattr(model_runs.subprocess, "run", signoff)
    taken = first_corner(monkeypatch)
    assert model_runs.main(["linearity"]) == 0
    assert model_runs.main(["linearity"]) == 0
    assert len(signoff.outs) == 2 and taken[0] != taken[1]
    for folder in taken:
        assert runs / "tt" not in folder.parents
        assert model_runs.model.read_parameters(folder / "model.txt")["gain"] == 5.5


def test_bench_without_threshold_log_fails(runs, monkeypatch):
    monkeypatch.setattr(model_runs.subprocess, "run", Signoff(leave_out="threshold.log"))
    first_corner(monkeypatch)
    assert model_runs.main(["linearity"]) == 1


# with --from

def test_from_reads_the_named_run_alone(tmp_path, runs, monkeypatch):
    source = tmp_path / "spec"
    place_bench(source, "tt", gain="7.3")
    monkeypatch.setattr(model_runs.subprocess, "run", Signoff(fail=True))
    taken = first_corner(monkeypatch)
    assert model_runs.main(["linearity", "--from", str(source), "--label", "a run"]) == 0
    assert taken == [source / "model" / "tt"]
    assert model_runs.model.read_parameters(taken[0] / "model.txt")["gain"] == 7.3


def test_from_missing_folder_fails(tmp_path, runs, monkeypatch):
    signoff = Signoff()
    monkeypatch.setattr(model_runs.subprocess, "run", signoff)
    first_corner(monkeypatch)
    with pytest.raises(SystemExit) as stopped:
        model_runs.main(["linearity", "--from", str(tmp_path / "missing"), "--label", "a run"])
    assert stopped.value.code == 2
    with pytest.raises(SystemExit):
        model_runs.main(["linearity", "--from", str(runs / "tt" / "spec")])
    assert signoff.outs == []


def test_from_missing_corner_or_log_fails(tmp_path, runs, monkeypatch):
    source = tmp_path / "spec"
    place_bench(source, "ss_cold")
    monkeypatch.setattr(model_runs.subprocess, "run", Signoff(fail=True))
    first_corner(monkeypatch)
    assert model_runs.main(["linearity", "--from", str(source), "--label", "a run"]) == 1
    place_bench(source, "tt")
    (source / "model" / "tt" / "threshold.log").unlink()
    assert model_runs.main(["linearity", "--from", str(source), "--label", "a run"]) == 1
