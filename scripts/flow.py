#!/usr/bin/env python3
"""usage: python3 scripts/flow.py [WORK_FOLDER]"""

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
DEFAULT_FOLDER = Path("build/flow")

PLATFORM = "sky130hd"
DESIGN = "soave_logic"
VARIANT = "base"
CORNERS = ("slow", "fast")
STAGE_FOLDERS = ("logs", "objects", "reports", "results")

SLACK_LINE = re.compile(r"(\S+) (setup|hold) (-?\d+(?:\.\d+)?)")
POWER_TOTAL = re.compile(r"Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+100\.0%")
DRC_LINE = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")
ANTENNA_LINE = re.compile(r"\[INFO ANT-0002\] Found (\d+) net violations\.")


class ParseError(Exception):
    pass


def design_folder(work, kind):
    return Path(work) / kind / PLATFORM / DESIGN / VARIANT


def read(path):
    path = Path(path)
    if not path.is_file():
        raise ParseError(f"missing report {path}")
    return path.read_text(errors="replace")


# corner slack

def parse_slack(text, corners=CORNERS):
    found = {}
    for line in text.splitlines():
        if not line.strip():
            continue
        match = SLACK_LINE.fullmatch(line.strip())
        if not match:
            raise ParseError(f"unread slack line: {line!r}")
        corner, check, value = match.groups()
        if (corner, check) in found:
            raise ParseError(f"{check} slack of corner {corner} given twice")
        found[corner, check] = float(value)

    slack = {}
    for check in ("setup", "hold"):
        values = []
        for corner in corners:
            if (corner, check) not in found:
                raise ParseError(f"no {check} slack for corner {corner}")
            values.append(found[corner, check])
        # an unconstrained corner reports an infinite slack, which would pass any bound
        if any(not math.isfinite(value) or abs(value) >= 1e6 for value in values):
            raise ParseError(f"{check} slack is unconstrained at a corner: {values}")
        slack[check] = min(values)
    return slack


# routing and antenna violations

def last_count(text, key, pattern, what):
    lines = [line for line in text.splitlines() if key in line]
    if not lines:
        raise ParseError(f"no {what} count")
    match = pattern.search(lines[-1])
    if not match:
        raise ParseError(f"unread {what} line: {lines[-1].strip()!r}")
    return int(match.group(1))


def parse_violations(route_log):
    drc = last_count(route_log, "DRT-0199", DRC_LINE, "routing violation")
    antenna = last_count(route_log, "ANT-0002", ANTENNA_LINE, "antenna violation")
    return drc + antenna


# power at each corner, default activity

def parse_power(text, corners=CORNERS):
    """The larger of the corners' total power in uW, from the finish report's report_power."""
    found = {}
    corner = None
    for line in text.splitlines():
        if line.startswith("Corner:"):
            corner = line.split(":", 1)[1].strip()
        elif line.startswith("Total") and corner is not None:
            match = POWER_TOTAL.match(line.strip())
            if not match:
                raise ParseError(f"unread power line: {line.strip()!r}")
            try:
                found[corner] = float(match.group(4)) * 1e6
            except ValueError:
                raise ParseError(f"unread power line: {line.strip()!r}") from None
            corner = None
    if missing := [name for name in corners if name not in found]:
        raise ParseError(f"no total power for corner {', '.join(missing)}")
    return max(found[name] for name in corners)


def figures(work):
    slack = parse_slack(read(design_folder(work, "reports") / "6_corner_slack.rpt"))
    violations = parse_violations(read(design_folder(work, "logs") / "5_2_route.log"))
    power = parse_power(read(design_folder(work, "reports") / "6_finish.rpt"))
    return {
        "setup_slack_ns": f"{slack['setup']:.4f}",
        "hold_slack_ns": f"{slack['hold']:.4f}",
        "violations": str(violations),
        "power_uw": f"{power:.2f}",
    }


# flow run

def run_flow(work):
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home:
        raise ParseError("FLOW_HOME is not set")
    work.mkdir(parents=True, exist_ok=True)

    # a stale report from an earlier run must never stand in for a missing one
    for kind in STAGE_FOLDERS:
        shutil.rmtree(work / kind / PLATFORM / DESIGN, ignore_errors=True)

    log = work / "flow.log"
    command = ["make", "-f", str(Path(flow_home) / "Makefile"), f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}"]
    with log.open("w") as output:
        result = subprocess.run(command, cwd=work, stdout=output, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        tail = log.read_text(errors="replace").splitlines()[-20:]
        print("\n".join(tail), file=sys.stderr)
        raise ParseError(f"flow failed with exit code {result.returncode}, log in {log}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Runs the OpenROAD flow on the logic and prints its figures.")
    parser.add_argument("work", nargs="?", type=Path, help="work folder, by default $SIGNOFF_DIR or build/flow")
    args = parser.parse_args(argv)

    work = args.work or Path(os.environ.get("SIGNOFF_DIR") or DEFAULT_FOLDER)
    work = work.resolve()
    if work.is_relative_to(ROOT) and not work.is_relative_to(ROOT / "build"):
        print(f"flow: the work folder must lie outside the source tree: {work}", file=sys.stderr)
        return 2

    try:
        run_flow(work)
        values = figures(work)
    except ParseError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
