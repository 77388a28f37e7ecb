#!/usr/bin/env python3
"""usage: python3 scripts/calibration_runs.py [-j JOBS] [--samples N] [--from DIR [DIR ...]]"""

import argparse
import datetime
import subprocess
import sys
import textwrap
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from soave import kit, samples  # noqa: E402
from soave.topology import LATCHES  # noqa: E402

CONFIG = "signoff/soave.toml"
BENCH = "ramp_calibrated"
CORNERS = ["tt", "ff_hot"]
SAMPLES = 30
FOLDER = ROOT / "build" / "calibration" / "mismatch"
PAGE = ROOT / "doc" / "calibration_mismatch.rst"
SIGMA_GOAL_MV = 0.5
DNL_LIMIT = 0.5
CENTRE_LIMIT_MV = 1.5
SPAN_MV = 84
CLOCKS = 224
BLOCKS = {"soave_preamp": "preamplifier", "soave_bias": "bias block", "soave_ladder": "ladder",
          "soave_latch": "latches", "soave_clock": "clock cell"}


def commit():
    done = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT, capture_output=True,
                           text=True).stdout.strip()
    return done.stdout.strip() + (" with local changes" if dirty else "")


def simulate(count, jobs):
    """signoff sim of the calibrated ramp at both corners into FOLDER, with a record of the commit beside it."""
    command = ["signoff", "sim", CONFIG, BENCH, "--corner", ",".join(CORNERS), "--samples", str(count),
               "-j", str(jobs), "--out", str(FOLDER)]
    started = f"{commit()} on {datetime.date.today().isoformat()}"
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)

    # signoff empties --out first, so the records are written once it has finished
    FOLDER.mkdir(parents=True, exist_ok=True)
    (FOLDER / "sim.txt").write_text(done.stdout + done.stderr)
    (FOLDER / "run.txt").write_text(f"commit {started}\n")
    print(f"signoff sim exited {done.returncode}, see {shown(FOLDER / 'sim.txt')}")
    return [FOLDER]


def shown(folder):
    folder = Path(folder).resolve()
    return str(folder.relative_to(ROOT)) if folder.is_relative_to(ROOT) else str(folder)


def provenance(folder, fresh):
    record = Path(folder) / "run.txt"
    made = record.read_text().strip().removeprefix("commit ") if record.is_file() else ""
    if fresh:
        return f"``signoff sim`` run afresh for this page on commit {made}"
    if made:
        return f"the run in {shown(folder)} (``signoff sim`` on commit {made})"
    return f"the run in {shown(folder)}, which holds no record of the commit that it ran on"


def fill(text):
    return textwrap.fill(" ".join(text.split()), 116, break_on_hyphens=False)


def holder(folders, corner):
    """The one folder of folders that holds the bench's samples at corner."""
    found = [folder for folder in folders if any((Path(folder) / "spec" / BENCH).glob(f"{corner}_sample_*"))]
    if len(found) != 1:
        names = ", ".join(map(shown, folders))
        raise samples.SampleError(f"{len(found)} of the folders {names} hold samples at {corner}, expected one")
    return found[0]


def gather(folders, count):
    """Per corner: the folder it came from and the run's samples, residual sigmas and centre sigma."""
    results = {}
    for corner in CORNERS:
        folder = holder(folders, corner)
        results[corner] = dict(samples.mismatch_run(folder, corner, count), folder=folder)
    return results


# judging

def sample_misses(sample):
    """The rows that a measured sample misses, in words."""
    misses = []
    if sample["missing"]:
        misses.append("missing code " + ", ".join(f"{code:+d}" for code in sample["missing"]))
    elif max(map(abs, sample["dnl"].values())) > DNL_LIMIT:
        misses.append("DNL")
    if abs(sample["centre_mv"]) > CENTRE_LIMIT_MV:
        misses.append("centre")
    if sample["code_path_faults"]:
        misses.append("code path")
    return misses


def verdict(sample):
    if sample["status"] == "failed":
        return f"failed ({sample['reason']})"
    if sample["status"] == "miss":
        return f"missed ({sample['reason']})"
    misses = sample_misses(sample)
    return "missed (" + ", ".join(misses) + ")" if misses else "met"


def over(result):
    return [k for k in LATCHES if result["sigmas"][k] > SIGMA_GOAL_MV] if result["sigmas"] else []


def report(results):
    for corner, result in results.items():
        taken = result["samples"]
        failed = sum(sample["status"] == "failed" for sample in taken)
        met = sum(verdict(sample) == "met" for sample in taken)
        if result["sigmas"] is None:
            sigma = f"no sigma from {result['measured']} measured samples"
        else:
            worst = max(LATCHES, key=result["sigmas"].get)
            sigma = (f"largest residual sigma {result['sigmas'][worst]:.3f} mV (comparator {worst}), "
                     f"{len(over(result))} over {SIGMA_GOAL_MV} mV, centre sigma {result['centre']:.3f} mV")
        print(f"{corner}: {len(taken)} samples, {failed} failed, {met} met every row; {sigma}")


# page

def netlisted(results):
    """How signoff netlisted the blocks, in words, alike at every corner."""
    kinds = {corner: tuple(result["cells"].get(name) for name in BLOCKS) for corner, result in results.items()}
    if len(set(kinds.values())) != 1 or None in kinds[CORNERS[0]]:
        raise samples.SampleError(f"the samples' cells.spice differ between corners or lack a block: {kinds}")
    groups = {}
    for name, kind in zip(BLOCKS, kinds[CORNERS[0]]):
        groups.setdefault(kind, []).append(BLOCKS[name])
    parts = [f"{', '.join(names[:-1]) + ' and ' if len(names) > 1 else ''}{names[-1]} as "
             f"{'schematics' if kind == 'schematic' else 'layout ' + kind}" for kind, names in groups.items()]
    return "signoff took the " + ", and the ".join(parts) + "."


def ramp_step_mv(corner):
    """The ramp's step at the corner, SPAN_MV x T / 300.15 K over the clocks."""
    return SPAN_MV * (kit.CORNERS[corner]["temp"] + 273.15) / 300.15 / CLOCKS


def number(value, form):
    # adding zero turns a printed -0.0000 into 0
    return "none" if value is None else format(value + 0.0, form)


def dnl_range(sample):
    steps = sample["dnl"].values()
    return f"{number(min(steps), '+.3f')} to {number(max(steps), '+.3f')}"


def sample_rows(taken):
    rows = []
    for index, sample in enumerate(taken, 1):
        if sample["status"] == "measured":
            cells = [dnl_range(sample), ", ".join(f"{code:+d}" for code in sample["missing"]) or "none",
                     number(sample["centre_mv"], "+.3f"), f"{sample['mean_lsb_mv']:.3f}", str(sample["code_path_faults"])]
        else:
            cells = [""] * 5
        rows.append(f"   * - {index}\n" + "".join(f"     - {cell}\n" for cell in cells + [verdict(sample)]))
    return "".join(rows)


def summary_row(corner, result):
    taken = result["samples"]
    measured = [sample for sample in taken if sample["status"] == "measured"]
    if result["sigmas"] is None:
        largest = "none"
    else:
        worst = max(LATCHES, key=result["sigmas"].get)
        largest = f"{result['sigmas'][worst]:.3f} (comparator {worst})"
    lowest = min((min(sample["dnl"].values()) for sample in measured), default=None)
    highest = max((max(sample["dnl"].values()) for sample in measured), default=None)
    cells = [str(len(taken)), str(sum(sample["status"] == "failed" for sample in taken)), str(len(measured)),
             largest, str(len(over(result))) if result["sigmas"] else "none", number(result["centre"], ".3f"),
             f"{number(lowest, '+.3f')} to {number(highest, '+.3f')}",
             str(sum(verdict(sample) == "met" for sample in taken))]
    return f"   * - {corner}\n" + "".join(f"     - {cell}\n" for cell in cells)


def comparator_rows(results):
    rows = []
    for k in LATCHES:
        cells = []
        for corner in CORNERS:
            result = results[corner]
            bow = result["bow"][k] if result["bow"] else None
            if result["sigmas"] is None:
                cells += ["none", number(bow, "+.3f"), "not judged"]
            else:
                sigma = result["sigmas"][k]
                cells += [f"{sigma:.3f}", number(bow, "+.3f"), "missed" if sigma > SIGMA_GOAL_MV else "met"]
        rows.append(f"   * - {k}\n" + "".join(f"     - {cell}\n" for cell in cells))
    return "".join(rows)


def page(results, fresh):
    sources = " and ".join(provenance(folder, fresh) for folder in dict.fromkeys(r["folder"] for r in results.values()))
    words = "" if fresh else " --from DIR"
    generated = fill(f"Generated by ``python3 scripts/calibration_runs.py{words}`` on commit {commit()}, from "
                     f"{sources}.")
    taken = {corner: len(result["samples"]) for corner, result in results.items()}
    if min(taken.values()) < SAMPLES:
        state = fill(f"""``make calibration-mismatch``, with {SAMPLES} samples at each corner, has not been run. This page
holds {" and ".join(f"{taken[corner]} at {corner}" for corner in CORNERS)}, so its sigmas are rough.""")
    else:
        state = fill(f"This page holds the {SAMPLES} samples at each corner of ``make calibration-mismatch``.")
    bench = fill(f"""Each mismatch sample runs the whole macro with one of signoff's fixed seeds: the bias block, the
preamplifier, the ladder, the clock cell, the 15 latches with their trims, every latch on the preamplifier's outputs,
and the logic through d_cosim. The logic calibrates the latches from power-up. A rising ramp of 224 clocks over
+-42 mV x T / 300.15 K (0.075 LSB a clock) then drives VIN through 600 ohm. soave.dnl finds the transitions from the
codes read with READY high, and comparator k's threshold is the transition to code k - 8. In these runs
{netlisted(results)}""")
    steps = " and ".join(f"{ramp_step_mv(corner):.3f} mV at {corner}" for corner in CORNERS)
    grain = " and ".join(f"{ramp_step_mv(corner) / 12 ** 0.5:.2f}" for corner in CORNERS)
    residual = fill(f"""Each sample's 15 thresholds are fitted by least squares to a + b (k - 8), which takes up that
sample's offset and gain, since they move every threshold alike and leave the DNL unchanged. A comparator's residual is its
threshold less that line, and its sigma is taken over the measured samples with n - 1 in the denominator. The goal
is at most {SIGMA_GOAL_MV} mV. The nominal transfer's own bow is common to every sample, so it drops out of the
sigma, and it is given as the mean residual, which is not judged. A single sample's distance from its line is not
the figure, because at ff_hot the compression alone puts the outer steps about 25% above the mean. The centre
sigma is that of the transition to code 0 (comparator 8) over the same samples, offset included. Every threshold is
read to one step of the ramp ({steps}), which adds about a step over sqrt(12) ({grain} mV rms) to each sigma, and
samples whose thresholds fall within the same step give a sigma of zero.""")
    rows = fill(f"""A sample meets the calibrated rows when every DNL against the mean step lies within +-{DNL_LIMIT} LSB
with no code missing, the transition to code 0 lies within +-{CENTRE_LIMIT_MV} mV, and no registered code differs from
the latches' decisions decoded. A code is missing when its DNL is -1, or when soave.dnl found no transition to it.
A sample of the second kind has no thresholds, and neither has a sample whose run failed, so both are left out of
the sigmas and listed below as missed and failed.""")
    head = "".join(f"     - {corner} sigma (mV)\n     - {corner} mean residual (mV)\n     - {corner} goal\n"
                   for corner in CORNERS)
    tables = []
    for corner in CORNERS:
        tables.append(f"""{corner}
{"~" * len(corner)}

.. list-table::
   :header-rows: 1

   * - Sample
     - DNL (LSB)
     - Missing codes
     - Centre (mV)
     - Mean LSB (mV)
     - Code path faults
     - Result
{sample_rows(results[corner]["samples"])}""")
    summary = "".join(summary_row(corner, results[corner]) for corner in CORNERS)
    return f"""Calibrated thresholds over mismatch
===================================

{generated}

{state}

{bench}

{residual}

.. list-table::
   :header-rows: 1

   * - Corner
     - Samples
     - Failed
     - Measured
     - Largest residual sigma (mV)
     - Comparators over {SIGMA_GOAL_MV} mV
     - Centre sigma (mV)
     - DNL over the samples (LSB)
     - Samples that meet every row
{summary}
.. list-table::
   :header-rows: 1

   * - Comparator
{head}{comparator_rows(results)}
Samples
-------

{rows}

{chr(10).join(tables)}"""


def main(argv=None):
    parser = argparse.ArgumentParser(description="Calibrated thresholds over mismatch, from the calibrated ramp.")
    parser.add_argument("-j", "--jobs", type=int, default=2)
    parser.add_argument("--samples", type=int, help=f"mismatch samples at each corner, in place of {SAMPLES}")
    parser.add_argument("--from", dest="sources", type=Path, nargs="+",
                        help="existing signoff sim folders, read without simulating, each corner from the one that "
                             "holds it")
    args = parser.parse_args(argv)
    count = SAMPLES if args.samples is None else args.samples
    if count < 1:
        parser.error("--samples needs at least 1")

    folders = [folder.resolve() for folder in args.sources] if args.sources else simulate(count, args.jobs)
    try:
        results = gather(folders, count)
        report(results)
        text = page(results, not args.sources)
    except (samples.SampleError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    PAGE.write_text(text)
    print(f"wrote {shown(PAGE)}")

    # the page lists them, but a failed run or a missing sigma is no result
    failed = [corner for corner, result in results.items()
              if result["sigmas"] is None or any(sample["status"] == "failed" for sample in result["samples"])]
    if failed:
        print(f"error: a sample failed or no sigma could be taken at {', '.join(failed)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
