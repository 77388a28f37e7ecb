"""Mismatch samples of a signoff sim run, read from each sample's own log, and the calibrated thresholds in them."""

import csv
import math
import re
import statistics
from pathlib import Path

from .topology import LATCHES

FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")
TRIM_END = 31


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


# calibration bench

def calibration_sample(folder):
    """The figures of one sample of the calibration bench, thresholds in mV at VIN."""
    path = Path(folder) / "command.log"
    figures, errors = read_figures(path)
    if errors:
        raise SampleError(f"{path}: the sample failed: {errors[0]}")
    sample = {name: single(figures, name, path) for name in ("output_cm_v", "calibration_us", "centre_mv")}
    sample["thresholds"] = {k: single(figures, f"threshold{k}_mv", path) for k in LATCHES}
    sample["trims"] = {k: whole(single(figures, f"trim{k}", path), f"trim{k}", path) for k in LATCHES}
    for name in ("trim_ends", "search_ends"):
        sample[name] = whole(single(figures, name, path), name, path)

    # figures that follow from others, so a garbled log shows
    if any(abs(trim) > TRIM_END for trim in sample["trims"].values()):
        raise SampleError(f"{path}: a trim lies beyond +-{TRIM_END}")
    if sample["trim_ends"] != sum(abs(trim) == TRIM_END for trim in sample["trims"].values()):
        raise SampleError(f"{path}: trim_ends = {sample['trim_ends']} disagrees with the trims")
    if not 0 <= sample["search_ends"] <= len(LATCHES):
        raise SampleError(f"{path}: search_ends = {sample['search_ends']} lies outside 0 to {len(LATCHES)}")
    if abs(sample["centre_mv"] - sample["thresholds"][8]) > 1e-9:
        raise SampleError(f"{path}: centre_mv differs from threshold8_mv")
    return sample


def read_values(run):
    """The rows of a run's spec/values.csv as dicts."""
    path = Path(run) / "spec" / "values.csv"
    if not path.is_file():
        raise SampleError(f"{path}: no such file")
    with path.open(newline="") as stream:
        reader = csv.DictReader(stream)
        if reader.fieldnames != ["row", "where", "value", "unit", "netlist"]:
            raise SampleError(f"{path}: header {reader.fieldnames}, expected row,where,value,unit,netlist")
        return list(reader)


def signoff_sigma(rows, name, corner, count):
    """The sigma that signoff gave row name over count samples at corner in values.csv, or None when it gave none."""
    where = f"{corner}, sigma of {count} samples"
    found = [row for row in rows if row["row"] == name and row["where"] == where]
    if len(found) > 1:
        raise SampleError(f"values.csv holds {len(found)} rows {name} at '{where}'")
    if not found:
        return None
    try:
        return float(found[0]["value"])
    except ValueError:
        raise SampleError(f"values.csv: {name} at '{where}' is {found[0]['value']}, not a number") from None


def netlists(folder):
    """{cell: how signoff netlisted it} from the header lines of a sample's cells.spice."""
    path = Path(folder) / "cells.spice"
    if not path.is_file():
        raise SampleError(f"{path}: no such file")
    lines = path.read_text().splitlines()
    found = {}
    for above, line in zip(lines, lines[1:]):
        if match := re.match(r"^\.subckt\s+(\w+)", line, re.I):
            words = re.fullmatch(rf"\*\s*{re.escape(match[1])}(?:,\s*(.+))?", above.strip())
            found[match[1]] = (words[1] or "schematic") if words else "schematic"
    if not found:
        raise SampleError(f"{path}: no subcircuit")
    return found


def calibration_run(run, corner, count=None):
    """The calibration bench at one corner: its samples, each comparator's threshold sigma in mV, the rows that
    signoff left without a value, and how signoff netlisted each cell.

    The sigmas are taken over the samples with n - 1 in the denominator, as signoff takes them, and must agree
    with every row calibrated_threshold_1 to 15 that signoff wrote to values.csv for the same samples."""
    folders = sample_folders(run, "calibration", corner, count)
    samples = [calibration_sample(folder) for folder in folders]
    sigmas = {k: statistics.stdev(sample["thresholds"][k] for sample in samples) for k in LATCHES}
    rows = read_values(run)
    unjudged = []
    for k in LATCHES:
        theirs = signoff_sigma(rows, f"calibrated_threshold_{k}", corner, len(samples))
        if theirs is None:
            unjudged.append(f"calibrated_threshold_{k}")
        elif abs(theirs - sigmas[k]) > 1e-6 * max(1.0, abs(theirs)):
            raise SampleError(f"comparator {k}'s sigma at {corner} is {sigmas[k]:.6g} mV from the logs but "
                              f"{theirs:.6g} mV in values.csv")
    if len(unjudged) == len(LATCHES):
        raise SampleError(f"values.csv holds no threshold sigma at {corner} over {len(samples)} samples")
    return dict(samples=samples, sigmas=sigmas, unjudged=unjudged, cells=netlists(folders[0]))


# calibrated ramp

# soave.dnl's complaints when the converter lacks a code, as against a table that it could not read
MISSES = ("the ramp must reach both end codes", "no transition found to code", "transitions do not rise with the code")
INNER = range(-7, 7)


def ramp_sample(folder):
    """One sample of the calibrated ramp from its post.log: DNL of each inner code in LSB, the codes of DNL -1,
    the mean LSB in mV and the code path faults, or the extractor's failure when it found no transition."""
    path = Path(folder) / "post.log"
    figures, errors = read_figures(path)
    if errors:
        if len(errors) == 1 and not figures and any(miss in errors[0] for miss in MISSES):
            return dict(failure=errors[0].removeprefix("error:").strip(), dnl=None, missing=None, mean_lsb_mv=None,
                        code_path_faults=None)
        raise SampleError(f"{path}: {errors[0]}")
    steps, levels = figures.get("dnl_lsb", []), figures.get("transition_mv", [])
    if len(steps) != len(INNER) or len(levels) != len(INNER) + 1:
        raise SampleError(f"{path}: {len(steps)} dnl_lsb and {len(levels)} transition_mv, expected 14 and 15")
    mean = single(figures, "mean_lsb_mv", path)
    faults = whole(single(figures, "code_path_faults", path), "code_path_faults", path)

    # each printed dnl_lsb must follow from the printed transitions, to four decimals
    if mean <= 0 or abs((levels[-1] - levels[0]) / len(steps) - mean) > 1e-3:
        raise SampleError(f"{path}: mean_lsb_mv = {mean} disagrees with the transitions")
    for code, step, low, high in zip(INNER, steps, levels, levels[1:]):
        if abs((high - low) / mean - 1 - step) > 2e-3:
            raise SampleError(f"{path}: dnl_lsb of code {code} disagrees with its transitions")
    return dict(failure=None, dnl=dict(zip(INNER, steps)), missing=[code for code, step in zip(INNER, steps) if step <= -0.999],
                mean_lsb_mv=mean, code_path_faults=faults)
