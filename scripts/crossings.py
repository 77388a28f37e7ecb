#!/usr/bin/env python3
"""usage: python3 scripts/crossings.py [--full] [-j JOBS] [--page doc/crossings.rst]"""

import argparse
import concurrent.futures
import datetime
import re
import shutil
import subprocess
import sys
import textwrap
import time
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from soave import kit  # noqa: E402

ROOT = kit.ROOT
CONFIG = Path("signoff/soave.toml")
FOLDER = Path("build/crossings")

# The runs read a copy of the checkout taken at the start, because a configuration, cell or layout that changes
# in the checkout during a 30 minute run would otherwise reach only the runs that start after it.
TREE = ROOT
COPIED = ["signoff", "cells", "benches", "soave", "tests/faults", "rtl", "sim", "build/logic", "build/layout"]

CROSSINGS = ["ss_cold", "ss_cold_rlow", "ss_hot", "ff_hot_1v62", "ff_hot_1v62_rhigh", "ff_hot_rhigh", "ff_cold",
             "sf_cold", "sf_hot", "fs_cold", "fs_hot"]
BENCHES = ["convert", "headroom"]
FULL_BENCHES = ["ramp", "offset"]
SAMPLES = {"offset": 30}


@dataclass
class Limit:
    figure: str
    low: float | None
    high: float | None
    unit: str
    source: str

    def text(self):
        if self.low is not None and self.low == self.high:
            return f"{self.low:g} {self.unit}".rstrip()
        if self.low is not None and self.high is not None:
            return f"{self.low:g} to {self.high:g} {self.unit}".rstrip()
        if self.low is not None:
            return f"at least {self.low:g} {self.unit}".rstrip()
        return f"at most {self.high:g} {self.unit}".rstrip()

    def met(self, value):
        return (self.low is None or value >= self.low) and (self.high is None or value <= self.high)


BLOCKS = {
    "soave_preamp": ("preamp_op", [
        Limit("gain", 6.15, 11.4, "", "mean LSB row (stretch) over the 40 mV tap step"),
        Limit("out_cm", 0.35, None, "V", "sinks' 0.21 V plus half the 280 mV outer tap"),
        Limit("tail_vsd_hi", 0.3, None, "V", "specification's tail row, at +40 mV"),
        Limit("pair_margin_v", 0, None, "V", "project's pair saturation row"),
    ]),
    "soave_ladder": ("ladder_op", [
        Limit("span_mv", 196, 364, "mV", "280 mV within the mean LSB row's 30%"),
        Limit("step_mv", 14, 26, "mV", "20 mV within the mean LSB row's 30%"),
        Limit("midpoint_error_mv", -108, 108, "mV", "0.36 V within the mean LSB row's 30%"),
    ]),
    "soave_latch": ("latch_tran", [
        Limit("centre_errors", 0, 0, "", "signs of +-2 and +-0.5 mV at the centre"),
        Limit("outer_errors", 0, 0, "", "signs of +-120 mV about the outer tap pair"),
        Limit("decision_ns", None, 15, "ns", "flow's input budget on T, 15 ns after the falling edge"),
    ]),
    "soave_clock": ("clock_delay", [
        Limit("clkl_fall_ns", None, 15, "ns", "flow's input budget on T, 15 ns after the falling edge"),
        Limit("hold_ns", 0.8, None, "ns", "flow's hold budget on T, 0.8 ns after the rising edge"),
        Limit("zero_decisions", 8, 8, "", "latches 8 to 15 below their thresholds"),
    ]),
    "soave_bias": ("bias_wake", [
        Limit("vbp_settle_ns", None, 850, "ns", "1 us wake-up less 1.5 clocks"),
        Limit("ladder_settle_ns", None, 850, "ns", "1 us wake-up less 1.5 clocks"),
        Limit("t0_settle_ns", None, 850, "ns", "1 us wake-up less 1.5 clocks"),
    ]),
}


@dataclass
class Result:
    figures: dict = field(default_factory=dict)
    verdicts: dict = field(default_factory=dict)
    error: str = ""
    schematic: list = field(default_factory=list)


class ParseError(ValueError):
    pass


# signoff configuration

def load(path):
    """A configuration with its includes, as lists of corners and specification rows."""
    data = tomllib.loads((TREE / path).read_text())
    corners = list(data.get("corner", []))
    specs = [dict(row, origin=Path(path).name) for row in data.get("spec", [])]
    if "include" in data:
        more_corners, more_specs = load(Path(data["include"]))
        corners, specs = more_corners + corners, more_specs + specs
    return corners, specs


def corner_entry(name):
    corner = kit.CORNERS[name]
    entry = [f'name = "{name}"', f'process = "{corner["process"]}"', f"vdd = {corner['vdd']}", f"temp = {corner['temp']}"]
    if corner["res"] != "typical":
        entry += [f'res = "{corner["res"]}"', f'cap = "{corner["cap"]}"']
    return "[[corner]]\n" + "\n".join(entry) + "\n"


def write_config():
    """A configuration that includes signoff's own and adds the crossings that it lacks as corners."""
    corners, _ = load(CONFIG)
    known = {corner["name"]: corner for corner in corners}
    for name in CROSSINGS:
        if name in known:
            corner = kit.CORNERS[name]
            theirs = known[name]
            if (theirs["process"], theirs["vdd"], theirs["temp"], theirs.get("res", "typical")) != \
                    (corner["process"], corner["vdd"], corner["temp"], corner["res"]):
                raise SystemExit(f"corner {name} differs between {CONFIG} and soave/kit.py")
    added = [corner_entry(name) for name in CROSSINGS if name not in known]
    path = FOLDER / "soave_crossings.toml"
    (TREE / path).parent.mkdir(parents=True, exist_ok=True)
    (TREE / path).write_text(f'include = "{CONFIG}"\n\n' + "\n".join(added))
    done = subprocess.run(["signoff", "validate", str(path)], cwd=TREE, capture_output=True, text=True)
    if done.returncode:
        raise SystemExit(f"signoff refuses {path}: {done.stdout}{done.stderr}")
    return path


def rows_of(bench):
    """The specification rows that judge a bench, one for each figure and limit."""
    _, specs = load(CONFIG)
    rows, seen = [], set()
    for row in sorted(specs, key=lambda row: "corners" in row):
        if row["figure"].split(".")[0] != bench:
            continue
        key = (row["figure"], row.get("min"), row.get("max"), row.get("statistic"))
        if key not in seen:
            seen.add(key)
            rows.append(row)
    return rows


# signoff runs

BENCH_LINE = re.compile(r"^(?P<bench>\w+) (?P<corner>\w+)(?: mismatch)?: (?P<figures>.+)$")
NUMBER = r"[-+]?(?:(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?|nan|inf)"
FIGURE = re.compile(rf"(\w+)=({NUMBER}(?:\.\.{NUMBER})?(?:\(sigma {NUMBER}\))?)(?:, |$)")
ROW_LINE = re.compile(r"^row (?P<name>\w+), (?P<verdict>met|missed) on the \w+: (?P<value>[-+0-9.eE]+|nan)"
                      r"(?: (?P<unit>[^\s(]+))? \((?P<limit>[^)]*)\) at (?P<where>[^;]+)")
UNMEASURED = re.compile(r"^row (?P<name>\w+), not measured: (?P<why>.+)$")
NETLISTS = re.compile(r"^Not a sign-off\. Schematic of (?P<cells>[\w, ]+); ")


def parse_signoff(text, bench, corner):
    """Figures and row verdicts from what `signoff sim` printed for one bench at one corner."""
    result = Result()
    for line in text.splitlines():
        if line.startswith("row "):
            if match := ROW_LINE.match(line):
                value = float(match["value"])
                result.verdicts[match["name"]] = (match["verdict"], value, match["unit"] or "", match["limit"])
            elif match := UNMEASURED.match(line):
                result.verdicts[match["name"]] = ("not measured", None, "", match["why"])
            else:
                raise ParseError(f"unread row line: {line}")
        elif match := NETLISTS.match(line):
            result.schematic = match["cells"].split(", ")
        elif (match := BENCH_LINE.match(line)) and match["bench"] == bench:
            if match["corner"] != corner:
                raise ParseError(f"figures of {match['corner']} in a run at {corner}")
            pairs = FIGURE.findall(match["figures"])
            if "".join(f"{name}={value}, " for name, value in pairs) != match["figures"] + ", ":
                raise ParseError(f"unread figures: {line}")
            result.figures.update(pairs)
    if not result.figures:
        raise ParseError(f"no figures of {bench} at {corner}")
    if not result.schematic:
        raise ParseError(f"no line that names the schematic blocks of {bench} at {corner}")
    return result


def extracted(result):
    cells = tomllib.loads((TREE / CONFIG).read_text())["library"]["cells"]
    return ", ".join(cell for cell in cells if cell not in result.schematic) or "none"


def run_signoff(config, bench, corner):
    out = FOLDER / "signoff" / f"{bench}_{corner}"
    command = ["signoff", "sim", str(config), bench, "--corner", corner, "-j", "1", "--out", str(ROOT / out)]
    if bench in SAMPLES:
        command += ["--samples", str(SAMPLES[bench])]
    done = subprocess.run(command, cwd=TREE, capture_output=True, text=True, timeout=4 * 3600)
    (ROOT / out).mkdir(parents=True, exist_ok=True)
    (ROOT / out / "sim.txt").write_text(done.stdout + done.stderr)
    try:
        result = parse_signoff(done.stdout, bench, corner)
    except ParseError as error:
        return Result(error=f"{error} (exit {done.returncode}, see {out}/sim.txt)")
    missing = [row["name"] for row in rows_of(bench) if row["name"] not in result.verdicts]
    if missing:
        result.error = f"no verdict for {', '.join(missing)}"
    elif done.returncode not in (0, 1) or (done.returncode == 1 and all(v[0] == "met" for v in result.verdicts.values())):
        result.error = f"signoff exit {done.returncode} with every row met, see {out}/sim.txt"
    return result


# block benches

# a print line, or a meas line with its trigger and target times after the value
PRINTED = re.compile(rf"^\s*(\w+)\s*=\s*({NUMBER})(?:\s+(?:targ|trig|from|to|at)=\s*{NUMBER})*\s*$")


def numbers(lines):
    """The figures of kit.figures lines as numbers; a figure printed twice or unread fails."""
    values = {}
    for line in lines:
        if not (match := PRINTED.match(line)):
            raise ParseError(f"unread figure line: {line}")
        if match[1] in values:
            raise ParseError(f"figure {match[1]} printed twice")
        values[match[1]] = float(match[2])
    return values


def judge(values, limits):
    """Verdicts of a block bench's figures; a figure that was not printed is missed."""
    verdicts = {}
    for limit in limits:
        value = values.get(limit.figure)
        verdicts[limit.figure] = ("not measured", None) if value is None else \
            ("met" if limit.met(value) else "missed", value)
    return verdicts


def run_block(block, corner, options):
    bench, limits = BLOCKS[block]
    path = TREE / "benches" / "blocks" / f"{bench}.cir"
    try:
        text = kit.run(path.read_text().replace("$ROOT", str(TREE)), ROOT / FOLDER / "blocks" / f"{bench}_{corner}",
                       bench, options=options, **kit.CORNERS[corner])
        values = numbers(kit.figures(text))
    except (kit.SimulationError, ParseError, OSError) as error:
        return Result(error=str(error))
    return Result(figures=values, verdicts=judge(values, limits))


# page

def value_text(value, unit=""):
    return f"{value:.4g} {unit}".rstrip()


def table(head, rows):
    widths = [max(len(str(cell)) for cell in column) for column in zip(head, *rows)]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(str(cell).ljust(width) for cell, width in zip(head, widths)).rstrip(), rule]
    lines += ["  ".join(str(cell).ljust(width) for cell, width in zip(row, widths)).rstrip() for row in rows]
    return "\n".join(lines + [rule, ""])


def status(result, stretch=()):
    if result.error:
        return "not run: " + result.error
    words = []
    for verdict, label in (("missed", "missed"), ("not measured", "not measured")):
        names = [name for name, given in result.verdicts.items() if given[0] == verdict]
        hard = [name for name in names if name not in stretch]
        soft = [name for name in names if name in stretch]
        words += ([f"{label} {', '.join(hard)}"] if hard else []) + ([f"stretch {label} {', '.join(soft)}"] if soft else [])
    return "; ".join(words) or "met"


def page(results, benches, run):
    parts = [PREAMBLE, table(["Crossing", "Process", "VDDA", "Temperature", "Resistors and capacitors"],
                             [[name, kit.CORNERS[name]["process"], f"{kit.CORNERS[name]['vdd']} V",
                               f"{kit.CORNERS[name]['temp']} C", kit.CORNERS[name]["res"]] for name in CROSSINGS])]
    parts.append("Limits\n------\n\n" + LIMITS_TEXT)
    limit_rows = [[block, f"``{bench}``", f"``{limit.figure}``", limit.text(), limit.source]
                  for block, (bench, limits) in BLOCKS.items() for limit in limits]
    for bench in benches:
        for row in rows_of(bench):
            words = Limit(row["figure"], row.get("min"), row.get("max"), row.get("unit", ""), "").text()
            owner = "specification's" if row["origin"].endswith(".limits.toml") else "project's"
            kind = "stretch row" if row.get("stretch") else "row"
            limit_rows.append(["signoff", f"``{bench}``", f"``{row['figure'].split('.')[1]}``", words,
                               f"{owner} {kind} {row['name']}"])
    parts.append(table(["Block", "Testbench", "Figure", "Limit", "Source"], limit_rows))

    parts.append("Results\n-------\n\n" + RESULTS_TEXT)
    for block, (bench, limits) in BLOCKS.items():
        rows = []
        for corner in CROSSINGS:
            result = results[block, corner]
            cells = [value_text(result.verdicts[limit.figure][1], limit.unit)
                     if not result.error and result.verdicts[limit.figure][1] is not None else "" for limit in limits]
            rows.append([corner] + cells + [status(result)])
        parts.append(f"{block} (``{bench}``)\n" + "~" * (len(block) + len(bench) + 7) + "\n\n" +
                     table(["Crossing"] + [f"``{limit.figure}``" for limit in limits] + ["Status"], rows))
    for bench in benches:
        specs = rows_of(bench)
        stretch = [row["name"] for row in specs if row.get("stretch")]
        judged = {row["figure"].split(".")[1] for row in specs}
        printed = list(dict.fromkeys(name for corner in CROSSINGS for name in results[bench, corner].figures
                                     if name not in judged))
        rows = []
        for corner in CROSSINGS:
            result = results[bench, corner]
            cells = []
            for row in specs:
                verdict = result.verdicts.get(row["name"])
                cells.append(value_text(verdict[1], verdict[2]) if verdict and verdict[1] is not None else "")
            cells += [result.figures.get(name, "") for name in printed]
            rows.append([corner] + cells + ["" if result.error else extracted(result), status(result, stretch)])
        head = [f"``{row['figure'].split('.')[1]}``" for row in specs] + [f"``{name}``" for name in printed]
        parts.append(f"{bench}\n" + "~" * len(bench) + "\n\n" +
                     table(["Crossing"] + head + ["Extracted", "Status"], rows))

    left_out = [bench for bench in FULL_BENCHES if bench not in benches]
    parts.append("Run\n---\n\n" + run + ("\n\nThe " + " and ".join(left_out) + " benches were not run, because they run "
                                         "only under make crossings-full." if left_out else "") + "\n")
    return "\n".join(parts)


PREAMBLE = """Corner crossings
================

The signoff configuration judges SOAVE at tt, ss_cold, ff_hot and ff_hot_rhigh. The crossings below are the other
combinations of the specification's process, supply (1.62 to 1.98 V), temperature (-40 to 125 C) and passive
ranges at which the macro must still work. The skewed corners (sf and fs) are included because the latch has PMOS
input pairs and NMOS regeneration. Every block's shortest testbench and the signoff benches listed below are run
once at each crossing, outside CI. The block testbenches simulate the blocks' schematics. The signoff benches
simulate the netlists that signoff chooses, and their column Extracted names the drawn blocks whose extracted
layout stood in for the schematic. This page is generated by scripts/crossings.py, so it is not edited by hand.

"""

LIMITS_TEXT = """The signoff benches run through ``signoff sim`` on a configuration under build/crossings that includes the
signoff configuration and adds the crossings that it lacks as corners, so the benches, cells, seeds and [spice]
options are exactly those of signoff, and signoff judges each of its rows. The block testbenches run through
soave.kit with the same [spice] options. Their limits are the blocks' budgets, taken from the specification's rows,
the logic's timing constraints and the sizing notes in the cells.

"""

RESULTS_TEXT = """Each table gives the figures at every crossing and whether all of their limits were met. A stretch row that
is missed gates nothing. A run that failed or printed no figure is shown as not run. In the tables of the signoff
benches, the judged rows come first and are followed by the figures that the bench prints and no row judges, as
signoff printed them.

"""


def checkout():
    """The commit and the files of the circuit, benches and runner that differ from it, taken before the runs."""
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True).stdout.strip()
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no", "--", "benches", "cells", "rtl", "sim",
                            "signoff", "soave", "scripts"], cwd=ROOT, capture_output=True, text=True).stdout.split()
    if not commit:
        raise SystemExit("no git commit to record the run against")
    return commit, [word for word in dirty if "/" in word]


def describe_run(command, jobs, minutes, options, commit, changed):
    text = (f"The tables come from ``{command}`` on commit {commit}, run on "
            f"{datetime.date.today().isoformat()} with {jobs} parallel simulations ({minutes:.0f} min). Every run used "
            f"the [spice] options ``{options}``.")
    if changed:
        text += (" The working tree differed from that commit in " + ", ".join(changed) +
                 (", which are" if len(changed) > 1 else ", which is") + " part of this run.")
    return textwrap.fill(text, 116)


def snapshot():
    tree = ROOT / FOLDER / "tree"
    shutil.rmtree(tree, ignore_errors=True)
    for name in COPIED:
        if not (ROOT / name).is_dir():
            raise SystemExit(f"no {name} to copy: make build first")
        shutil.copytree(ROOT / name, tree / name)
    return tree


def main(argv=None):
    parser = argparse.ArgumentParser(description="block benches and signoff benches at the corner crossings")
    parser.add_argument("--full", action="store_true", help="add the ramp bench and the offset mismatch run")
    parser.add_argument("-j", "--jobs", type=int, default=2)
    parser.add_argument("--page", default="doc/crossings.rst")
    args = parser.parse_args(argv)

    start = time.monotonic()
    global TREE
    commit, changed = checkout()
    TREE = snapshot()
    config = write_config()
    options = kit.spice_options(TREE / CONFIG)
    benches = BENCHES + (FULL_BENCHES if args.full else [])
    tasks = [(bench, corner) for bench in reversed(benches) for corner in CROSSINGS]
    tasks += [(block, corner) for block in BLOCKS for corner in CROSSINGS]
    results = {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=args.jobs) as pool:
        futures = {pool.submit(run_block, name, corner, options) if name in BLOCKS else
                   pool.submit(run_signoff, config, name, corner): (name, corner) for name, corner in tasks}
        for future in concurrent.futures.as_completed(futures):
            name, corner = futures[future]
            results[name, corner] = result = future.result()
            print(f"{name} {corner}: {status(result)}", flush=True)

    command = "python3 scripts/crossings.py" + (" --full" if args.full else "") + f" -j {args.jobs}"
    run = describe_run(command, args.jobs, (time.monotonic() - start) / 60, options, commit, changed)
    (ROOT / args.page).write_text(page(results, benches, run))
    failed = [key for key, result in results.items() if result.error]
    print(f"wrote {args.page}; {len(failed)} of {len(results)} runs failed to run")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
