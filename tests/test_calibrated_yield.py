import importlib.util
import random
import shutil
import statistics

import pytest

from soave import density, model, samples
from tests.test_measure import ROOT
from tests.test_model_runs import place_bench

SPEC = importlib.util.spec_from_file_location("model_runs", ROOT / "scripts" / "model_runs.py")
model_runs = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(model_runs)

CASES = ROOT / "tests" / "cases"


def quiet(noise=0.0):
    values = model.read_parameters(CASES / "model_quiet.txt")
    return dict(values, noise_rms=noise)


def moved(values, drawn):
    return [after - before for after, before in zip(model.levels(dict(values, **drawn)), model.levels(values))]


# drawing

def test_zero_sigma_gives_the_nominal_thresholds():
    values = quiet()
    drawn = density.residual_offsets(values, {k: 0.0 for k in range(1, 16)}, random.Random(1))
    assert all(abs(step) < 1e-12 for step in moved(values, drawn))
    assert all(abs(offset) < 1e-12 for offset in drawn.values())


def test_drawn_spread_at_vin_is_each_comparator_own():
    values = quiet()

    # the middle comparator is drawn in full, and the outer ones at VIN despite the compressed gain
    sigmas = {k: 1e-3 for k in range(1, 16)} | {8: 0.4e-3, 15: 2e-3}
    generator = random.Random(3)
    steps = [moved(values, density.residual_offsets(values, sigmas, generator)) for _ in range(2000)]
    for k in (1, 8, 15):
        spread = statistics.pstdev(step[k - 1] for step in steps)
        assert spread == pytest.approx(sigmas[k], rel=0.05)
        assert abs(statistics.fmean(step[k - 1] for step in steps)) < 0.1 * sigmas[k]


def test_offset_is_output_referred():
    values = quiet()
    generator = random.Random(5)
    drawn = [density.residual_offsets(values, {k: 1e-3 for k in range(1, 16)}, generator) for _ in range(2000)]
    spread = statistics.pstdev(d["offset8"] for d in drawn)
    assert spread == pytest.approx(values["gain"] * 1e-3, rel=0.05)


def test_sigmas_missing_or_negative_fail():
    values = quiet()
    with pytest.raises(model.ModelError, match="comparators 1 to 15"):
        density.residual_offsets(values, {k: 1e-3 for k in range(1, 15)}, random.Random(1))
    with pytest.raises(model.ModelError, match="comparators 1 to 15"):
        density.residual_offsets(values, {k: 1e-3 for k in range(1, 16)} | {4: -1e-3}, random.Random(1))
    with pytest.raises(model.ModelError, match="comparators 1 to 15"):
        density.residual_offsets(values, {k: 1e-3 for k in range(1, 16)} | {4: float("nan")}, random.Random(1))


def test_calibrated_share_on_the_model(tmp_path):
    values = quiet(noise=20e-6)
    share, found = density.calibrated_share(values, {k: 0.0 for k in range(1, 16)}, 3, seed=1,
                                            folder=tmp_path / "zero", span=0.048, jobs=2)
    assert share == 1.0 and all(missing == 0 and largest < 0.2 for largest, missing in found)

    # a residual of an LSB and a half at VIN leaves few good converters, alike for any number of jobs
    wide = {k: 8e-3 for k in range(1, 16)}
    share, found = density.calibrated_share(values, wide, 4, seed=2, folder=tmp_path / "one", span=0.048, jobs=1)
    again = density.calibrated_share(values, wide, 4, seed=2, folder=tmp_path / "two", span=0.048, jobs=3)
    assert share < 0.5 and max(largest for largest, _ in found) > 0.5
    assert again == (share, found)


def test_calibrated_share_needs_the_noise(tmp_path):
    with pytest.raises(model.ModelError, match="noise is off"):
        density.calibrated_share(quiet(), {k: 0.0 for k in range(1, 16)}, 3, seed=1, folder=tmp_path, span=0.048)


# residual folder

def residuals(tmp_path):
    run = tmp_path / "calibrated_run"
    shutil.copytree(CASES / "calibrated_run", run)
    return run


def test_residual_sigmas_known_answer(tmp_path):
    found = model_runs.residual_sigmas(residuals(tmp_path), ["tt", "ff_hot"])

    # comparator 3 at tt and 13 at ff_hot lie 1 mV off a straight line in one sample of three
    moved = (1 - 1 / 15 - 25 / 280) / 3 ** 0.5
    assert found["tt"][0] == 3
    assert found["tt"][1][3] == pytest.approx(moved * 1e-3, abs=1e-7)
    assert found["tt"][1][8] == pytest.approx(1 / 15 / 3 ** 0.5 * 1e-3, abs=1e-7)
    assert found["ff_hot"][1][13] == pytest.approx(moved * 1e-3, abs=1e-7)


def test_residual_sigmas_refuse_a_lost_sample(tmp_path):
    run = residuals(tmp_path)
    (run / "spec" / "ramp_calibrated" / "tt_sample_2" / "post.log").write_text("error: no transition found to code 3\n")
    with pytest.raises(samples.SampleError, match="sample 2 miss"):
        model_runs.residual_sigmas(run, ["tt"])


@pytest.fixture
def page(tmp_path, monkeypatch):
    path = tmp_path / "model_yield.rst"
    path.write_text((ROOT / "doc" / "model_yield.rst").read_text())
    monkeypatch.setattr(model_runs, "PAGE", path)
    monkeypatch.setattr(model_runs, "RUNS", tmp_path / "model")
    return path


def model_source(tmp_path):
    source = tmp_path / "spec"
    for corner in ("tt", "ff_hot"):
        place_bench(source, corner)
    return source


def test_missing_or_garbled_residuals_fail(tmp_path, page, monkeypatch):
    ran = []
    monkeypatch.setattr(density, "calibrated_share", lambda *args, **kwargs: ran.append(args))
    source = model_source(tmp_path)
    base = ["yield", "--from", str(source), "--label", "a run"]
    assert model_runs.main(base + ["--residuals", str(tmp_path / "missing")]) == 1

    run = residuals(tmp_path)
    log = run / "spec" / "ramp_calibrated" / "ff_hot_sample_2" / "post.log"
    assert "transition_mv = 6.3200" in log.read_text()
    log.write_text(log.read_text().replace("transition_mv = 6.3200", "transition_mv = 6.3.200"))
    assert model_runs.main(base + ["--residuals", str(run)]) == 1
    log.write_text("error: codes.txt: no such table\n")
    assert model_runs.main(base + ["--residuals", str(run)]) == 1
    shutil.rmtree(log.parent.parent / "ff_hot_sample_1")
    with pytest.raises(samples.SampleError):
        model_runs.residual_sigmas(run, ["ff_hot"])
    assert ran == []
    assert page.read_text() == (ROOT / "doc" / "model_yield.rst").read_text()


def test_calibrated_table_beside_the_uncalibrated(tmp_path, page):
    before = page.read_text()
    results = {"tt": dict(samples=3, sigma=0.6e-3, noise=12.4e-6, share=0.995, missing=0, median=0.21, worst=0.55)}
    model_runs.write_calibrated(results, tmp_path / "calibration_run")
    text = page.read_text()
    assert text.startswith(before) and text.count(model_runs.CALIBRATED) == 1
    assert "   * - tt\n     - 3\n     - 0.600\n     - 12.4\n     - 99.5%\n     - 0\n     - 0.210\n     - 0.550\n" in text

    # a second calibrated run replaces the first, and an uncalibrated run keeps it
    model_runs.write_calibrated(dict(results, tt=dict(results["tt"], share=0.5)), tmp_path / "calibration_run")
    text = page.read_text()
    assert text.count(model_runs.CALIBRATED) == 1 and "50.0%" in text and "99.5%" not in text
    uncalibrated = {"tt": dict(latch=11e-3, preamp=0.27e-3, share=0.07, missing=6, median=0.75, gain=7.9)}
    model_runs.write_yield(uncalibrated)
    again = page.read_text()
    assert again.count(model_runs.CALIBRATED) == 1 and "50.0%" in again and "     - 7.0%\n" in again


def test_calibrated_run_end_to_end(tmp_path, page, monkeypatch):
    taken = []

    def share(values, sigmas, draws, **kwargs):
        taken.append((values["gain"], sigmas[13], draws))
        return 1.0, [(0.1, 0)] * draws

    monkeypatch.setattr(density, "calibrated_share", share)
    source = model_source(tmp_path)
    assert model_runs.main(["yield", "--from", str(source), "--label", "a run", "--residuals",
                            str(residuals(tmp_path))]) == 0
    assert taken == [(7.9, pytest.approx(0.01306e-3, abs=1e-8), 1000), (7.9, pytest.approx(0.4873e-3, abs=1e-7), 1000)]
    assert "   * - ff_hot\n     - 3\n     - 0.487\n" in page.read_text()


def test_residual_options_checked():
    with pytest.raises(SystemExit):
        model_runs.main(["linearity", "--residuals", "x"])
    with pytest.raises(SystemExit):
        model_runs.main(["yield", "--corner", "tt"])
    with pytest.raises(SystemExit):
        model_runs.main(["yield", "--residuals", "x", "--corner", "ss_cold"])
