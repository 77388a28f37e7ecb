"""Mismatch samples of a signoff sim run, read from each sample's own logs, and the calibrated ramp in them."""

import math
import re
import statistics
from pathlib import Path

from .topology import LATCHES

FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")


class SampleError(ValueError):
    pass


def sample_folders(run, bench, corner, count=None):
    """The folders of samples 1 to N of one bench at one corner, in order.

    A gap in the numbers fails, as does any count other than count, or fewer than two samples when no count is
    given."""
    spec = Path(run) / "spec" / bench
    if not spec.is_dir():
        raise SampleError(f"{spec}: no such folder")
    found = {}
    for folder in spec.iterdir():
        if match := re.fullmatch(rf"{re.escape(corner)}_sample_(\d+)", folder.name):
            found[int(match[1])] = folder
    numbers = sorted(found)
    if numbers != list(range(1, len(numbers) + 1)):
        raise SampleError(f"{spec}: the samples at {corner} are numbered {numbers}, not 1 to {len(numbers)}")
    if count is not None and len(numbers) != count:
        raise SampleError(f"{spec}: {len(numbers)} samples at {corner}, expected {count}")
    if count is None and len(numbers) < 2:
        raise SampleError(f"{spec}: {len(numbers)} samples at {corner}, a sigma needs at least 2")
    return [found[number] for number in numbers]


def read_figures(path):
    """({name: [values]} of every 'name = number' line, [lines that start with error]) of a log.

    Any other line that is not blank fails, and so does a figure that is not a finite number."""
    path = Path(path)
    if not path.is_file():
        raise SampleError(f"{path}: no such file")
    figures, errors = {}, []
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        if match := FIGURE.match(line):
            try:
                value = float(match[2])
            except ValueError:
                raise SampleError(f"{path}:{number}: {match[1]} = {match[2]} is not a number") from None
            if not math.isfinite(value):
                raise SampleError(f"{path}:{number}: {match[1]} is not finite")
            figures.setdefault(match[1], []).append(value)
        elif line.strip().lower().startswith("error"):
            errors.append(line.strip())
        elif line.strip():
            raise SampleError(f"{path}:{number}: unread line: {line.strip()[:120]}")
    return figures, errors


def single(figures, name, path):
    values = figures.get(name, [])
    if len(values) != 1:
        raise SampleError(f"{path}: expected one value of {name}, found {len(values)}")
    return values[0]


def whole(value, name, path):
    if value != round(value):
        raise SampleError(f"{path}: {name} = {value} is not a whole number")
    return round(value)


def netlists(folder):
    """{cell: how signoff netlisted it} from the header lines of a sample's cells.spice.

    signoff heads an extracted cell with "* CELL, extracted by ...", which need not be the line just above its
    .subckt, and a schematic with its bare name."""
    path = Path(folder) / "cells.spice"
    if not path.is_file():
        raise SampleError(f"{path}: no such file")
    text = path.read_text()
    headed = dict(re.findall(r"(?m)^\*\s*(\w+),\s*(.+?)\s*$", text))
    found = {name: headed.get(name, "schematic") for name in re.findall(r"(?im)^\.subckt\s+(\w+)", text)}
    if not found:
        raise SampleError(f"{path}: no subcircuit")
    return found


# calibrated ramp

# soave.dnl's complaints when the converter lacks a code, as against a run that it could not read
MISSES = ("the ramp must reach both end codes", "no transition found to code", "transitions do not rise with the code")
CODES = range(-7, 8)
INNER = range(-7, 7)


def ramp_sample(folder):
    """One sample of the calibrated ramp bench, from the post.log of its folder.

    The result holds status "measured", "miss" (soave.dnl found no transition to some code) or "failed" (the
    simulation or the code reader failed), with the reason of the last two. A measured sample holds each
    comparator's threshold in mV (the transition to code k - 8), the DNL of each inner code, its missing codes,
    the mean LSB and the centre in mV, and the code path faults. A folder with neither post.log nor run.log, and
    a post.log that is garbled or disagrees with itself, fail."""
    folder = Path(folder)
    path = folder / "post.log"
    if not path.is_file():
        log = folder / "run.log"
        if not log.is_file():
            raise SampleError(f"{folder}: neither post.log nor run.log")
        lines = [line.strip() for line in log.read_text(errors="replace").splitlines() if "error" in line.lower()]
        return failed("failed", lines[0] if lines else "the simulation ended without a post.log")
    figures, errors = read_figures(path)
    if errors:
        reason = errors[0].removeprefix("error:").strip()
        return failed("miss" if any(miss in reason for miss in MISSES) else "failed", reason)

    levels, steps = figures.get("transition_mv", []), figures.get("dnl_lsb", [])
    if len(levels) != len(CODES) or len(steps) != len(INNER):
        raise SampleError(f"{path}: {len(levels)} transition_mv and {len(steps)} dnl_lsb, expected 15 and 14")
    mean, centre = single(figures, "mean_lsb_mv", path), single(figures, "centre_mv", path)
    faults = whole(single(figures, "code_path_faults", path), "code_path_faults", path)
    edges = whole(single(figures, "code_path_edges", path), "code_path_edges", path)

    # printed to four decimals, each figure must follow from the transitions
    if mean <= 0 or abs((levels[-1] - levels[0]) / len(steps) - mean) > 1e-3:
        raise SampleError(f"{path}: mean_lsb_mv = {mean} disagrees with the transitions")
    for code, step, low, high in zip(INNER, steps, levels, levels[1:]):
        if abs((high - low) / mean - 1 - step) > 2e-3:
            raise SampleError(f"{path}: dnl_lsb of code {code} disagrees with its transitions")
    if abs(centre - levels[CODES.index(0)]) > 1e-3:
        raise SampleError(f"{path}: centre_mv = {centre} is not the transition to code 0")
    if not 0 <= faults <= edges or edges == 0:
        raise SampleError(f"{path}: {faults} code path faults in {edges} edges")
    return dict(status="measured", reason=None, thresholds={k: level for k, level in zip(LATCHES, levels)},
                dnl=dict(zip(INNER, steps)), missing=[code for code, step in zip(INNER, steps) if step <= -0.999],
                mean_lsb_mv=mean, centre_mv=centre, code_path_faults=faults)


def failed(status, reason):
    return dict(status=status, reason=reason, thresholds=None, dnl=None, missing=None, mean_lsb_mv=None,
                centre_mv=None, code_path_faults=None)


def line_residuals(thresholds):
    """{k: threshold less the least-squares line a + b (k - 8) through all 15}, in the thresholds' unit.

    The line takes up the sample's offset and gain, which move every threshold alike."""
    if sorted(thresholds) != list(LATCHES):
        raise SampleError(f"need the thresholds of comparators 1 to 15, got {sorted(thresholds)}")
    places = [k - 8 for k in LATCHES]
    levels = [thresholds[k] for k in LATCHES]
    slope, intercept = statistics.linear_regression(places, levels)
    return {k: y - intercept - slope * x for k, x, y in zip(LATCHES, places, levels)}


def mismatch_run(run, corner, count=None):
    """The calibrated ramp at one corner over its samples, every sample kept in order.

    The residual sigmas (mV, n - 1 in the denominator) and the centre sigma are taken over the measured samples,
    and are None when fewer than two were measured. The mean residual is the nominal transfer's bow, common to
    every sample, which the sigma leaves out."""
    folders = sample_folders(run, "ramp_calibrated", corner, count)
    taken = [ramp_sample(folder) for folder in folders]
    measured = [sample for sample in taken if sample["status"] == "measured"]
    residuals = [line_residuals(sample["thresholds"]) for sample in measured]
    enough = len(measured) >= 2
    return dict(
        samples=taken, measured=len(measured), cells=netlists(folders[0]),
        sigmas={k: statistics.stdev(found[k] for found in residuals) for k in LATCHES} if enough else None,
        bow={k: statistics.fmean(found[k] for found in residuals) for k in LATCHES} if measured else None,
        centre=statistics.stdev(sample["centre_mv"] for sample in measured) if enough else None)
