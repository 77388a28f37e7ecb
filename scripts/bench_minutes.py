#!/usr/bin/env python3
"""usage: python3 scripts/bench_minutes.py FOLDER [FOLDER ...]

Minutes of every simulation under signoff's run folders, by bench.

signoff writes NAME.log.cmd when it starts a tool and NAME.log as the tool prints, so the time between the two
files' modifications is the run's wall time. Each ngspice run holds one thread, and signoff starts no more runs
than the machine has cores, so the wall time is an upper bound of the run's CPU time. A run is counted under the
folder that holds its bench's runs (spec/BENCH/POINT), with a fault's runs under that fault.
"""

import sys
from collections import defaultdict
from pathlib import Path


class MinutesError(ValueError):
    pass


def bench_of(relative):
    """(group, bench) of a run folder's path below a signoff output folder: spec/ramp/tt gives ('', 'ramp')."""
    parts = relative.parts
    if "spec" not in parts:
        return None
    at = parts.index("spec")
    if at + 1 >= len(parts) - 1:
        return None
    group = "/".join(parts[:at])
    return group, parts[at + 1]


def runs(folder):
    """(group, bench, seconds) of every tool run under folder."""
    folder = Path(folder)
    if not folder.is_dir():
        raise MinutesError(f"{folder}: no such folder")
    found = []
    for command in sorted(folder.rglob("*.log.cmd")):
        log = command.with_name(command.name.removesuffix(".cmd"))
        where = bench_of(command.parent.relative_to(folder))
        if where is None:
            continue
        if not log.is_file():
            raise MinutesError(f"{log}: the run has no log, so it never printed or was cut short")
        seconds = log.stat().st_mtime - command.stat().st_mtime
        if seconds < 0:
            raise MinutesError(f"{log}: older than its command file")
        found.append((*where, seconds))
    if not found:
        raise MinutesError(f"{folder}: no run under a spec folder")
    return found


def table(found):
    """{(group, bench): (runs, minutes)}."""
    totals = defaultdict(lambda: [0, 0.0])
    for group, bench, seconds in found:
        totals[(group, bench)][0] += 1
        totals[(group, bench)][1] += seconds / 60
    return {key: tuple(value) for key, value in totals.items()}


def main(argv=None):
    args = sys.argv[1:] if argv is None else argv
    if not args:
        print(__doc__.strip().splitlines()[0], file=sys.stderr)
        return 2
    total = 0.0
    try:
        for folder in args:
            for (group, bench), (count, minutes) in sorted(table(runs(folder)).items()):
                print(f"{Path(folder).name} {group or '-'} {bench} runs = {count} minutes = {minutes:.1f}")
                total += minutes
    except MinutesError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"total minutes = {total:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
