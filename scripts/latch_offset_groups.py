#!/usr/bin/env python3
"""usage: python3 scripts/latch_offset_groups.py [-j JOBS] [--corner NAMES]"""

import argparse
import concurrent.futures
import datetime
import fnmatch
import math
import re
import resource
import statistics
import subprocess
import sys
import tempfile
import textwrap
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from soave import kit, model  # noqa: E402

DECK = ROOT / "benches" / "blocks" / "latch_offset_groups.cir"
LATCH = ROOT / "cells" / "soave_latch.spice"
CLOCK = ROOT / "cells" / "soave_clock.spice"
RUNS = ROOT / "build" / "latch_offset_groups"
NETLIST = RUNS / "soave_latch_mult.spice"
PAGE = ROOT / "doc" / "latch_offset_groups.rst"
NAME = "latch_offset_groups"
COMMAND = "make latch-offset-groups"

SEEDS = range(1, 31)
MAX_JOBS = 4
LEFT_OUT = 1e12
LEFT_OUT_TEXT = "1e12"
DECISIONS = 11
NULL_DECISIONS = 16
NULL_TOLERANCE_MV = 0.01
RESOLUTION_MV = 0.1

# ff at room temperature and 1.8 V takes ff_hot's passive corner, so only temperature and supply differ
ROOM = "ff_27c_1v8"
HOT = "ff_hot"
CORNERS = {
    ROOM: dict(kit.CORNERS[HOT], vdd=1.8, temp=27),
    HOT: kit.CORNERS[HOT],
    "tt": kit.CORNERS["tt"],
    "ss_cold": kit.CORNERS["ss_cold"],
}

ALL = "all devices"
GROUPS = {
    "input pairs": ("input_mult", ["XINP", "XINN", "XREFP", "XREFN"]),
    "tail": ("tail_mult", ["XTAIL"]),
    "regeneration pairs": ("regeneration_mult", ["XLATCHP", "XLATCHPB", "XLATCHN", "XLATCHNB"]),
    "reset devices": ("reset_mult", ["XRESETXP", "XRESETXN", "XRESETOP", "XRESETON"]),
    "trim": ("trim_mult", ["XSWRAISE*", "XRAISE*", "XSWLOWER*", "XLOWER*"]),
    "input switches": ("switch_mult", ["XSWINP", "XSWINN", "XSWCALP", "XSWCALN", "XSWREFP", "XSWREFN"]),
    "output buffers": ("output_mult", ["XBUFFER*"]),
}


class GroupError(ValueError):
    pass


# latch with a mult on every device, and its clock cell

def group_of(device):
    found = [parameter for parameter, patterns in GROUPS.values()
             if any(fnmatch.fnmatchcase(device.upper(), pattern) for pattern in patterns)]
    if len(found) != 1:
        raise GroupError(f"{device} falls in {len(found)} device groups, not one")
    return found[0]


def with_mult(text, mult):
    """The netlist with mult(device name) appended to each device line, and the devices' names."""
    lines, devices = [], []
    for line in text.splitlines():
        if line[:1] in "xX" and "sky130_fd_pr__" in line:
            if re.search(r"\bmult\s*=", line, re.I):
                raise GroupError(f"{line.split()[0]} already has a mult")
            devices.append(line.split()[0])
            line = f"{line} mult={mult(line.split()[0])}"
        lines.append(line)
    return lines, devices


def type_netlist(latch, clock):
    """The latch netlist with mult={GROUP_mult} on each device and the clock cell with every device left out.

    The clock cell drives CLKL, which both halves of the latch share, so it belongs to the fixture and draws no
    mismatch in any run, like the trim diode."""
    head = [f"* typed out by scripts/{Path(__file__).name} from cells/{LATCH.name}, each device with its group's mult,"
            f" and from cells/{CLOCK.name}, each device with mult={LEFT_OUT_TEXT}"]
    latch_lines, devices = with_mult(latch, lambda name: f"{{{group_of(name)}}}")
    for parameter, patterns in GROUPS.values():
        for pattern in patterns:
            if not any(fnmatch.fnmatchcase(device.upper(), pattern) for device in devices):
                raise GroupError(f"no device of the latch matches {pattern}")
    clock_lines, clocked = with_mult(clock, lambda name: LEFT_OUT_TEXT)
    if not clocked:
        raise GroupError(f"no device in cells/{CLOCK.name}")
    return "\n".join(head + latch_lines + clock_lines) + "\n"


def multipliers(group):
    """The deck's mult of each group: 1 inside the group studied, LEFT_OUT outside it; group None leaves out every one."""
    if group is not None and group != ALL and group not in GROUPS:
        raise GroupError(f"unknown device group {group}")
    return {parameter: 1 if group in (name, ALL) else LEFT_OUT for name, (parameter, _) in GROUPS.items()}


def deck_body(deck_text, group, decisions=DECISIONS):
    text = deck_text.replace("$ROOT", str(ROOT))
    values = " ".join(f"{parameter}={value:g}" for parameter, value in multipliers(group).items())
    text, count = re.subn(r"^\.param input_mult=.*$", f".param {values}", text, flags=re.M)
    text, steps = re.subn(r"^let decisions = \d+$", f"let decisions = {decisions}", text, flags=re.M)
    if count != 1 or steps != 1:
        raise GroupError(f"{DECK} has {count} group .param lines and {steps} decision counts, not one of each")
    return text


# runs

def simulate(task):
    """One ngspice run in a worker of its own; returns the CPU seconds of ngspice."""
    body, folder, corner, seed = task
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    kit.run(body, folder, NAME, seed=seed, options=kit.spice_options(), **CORNERS[corner])
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    return after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime


def read_offset(path, decisions=DECISIONS):
    """The offset in mV that one run's log printed, refused when the bracket is too wide or at a range end."""
    path = Path(path)
    if not path.is_file():
        raise GroupError(f"no run log {path}")
    try:
        values = model.printed(path.read_text(), ("latch_offset_mv", "bracket_mv", "range_mv"))
    except model.ModelError as error:
        raise GroupError(f"{path}: {error}") from None
    offset, bracket, span = values["latch_offset_mv"], values["bracket_mv"], values["range_mv"]
    if not math.isclose(bracket, 2 * span / 2 ** decisions, rel_tol=1e-6) or bracket > RESOLUTION_MV + 1e-12:
        raise GroupError(f"{path}: bracket of {bracket} mV after {decisions} decisions over +-{span} mV")

    # every decision on one side ends half a bracket inside the range, so the offset may lie beyond it
    if abs(offset) > span - bracket:
        raise GroupError(f"{path}: offset {offset} mV at the end of the +-{span} mV range")
    return offset


# statistics

def sigma(values):
    """Standard deviation with n in the denominator, as the model's yield runs take it."""
    values = list(values)
    if len(values) < 2:
        raise GroupError(f"a sigma needs two samples or more, not {len(values)}")
    return statistics.pstdev(values)


def changes(room, hot):
    """Each sample's offset at the hot corner less its offset at the room corner, paired by seed."""
    if set(room) != set(hot):
        raise GroupError(f"seeds {sorted(set(room) ^ set(hot))} lack a run at one of the two corners")
    return {seed: hot[seed] - room[seed] for seed in sorted(room)}


def shares(sigmas):
    """Each group's variance over the all-devices variance."""
    if ALL not in sigmas or not sigmas[ALL] > 0:
        raise GroupError("no all-devices sigma to take shares of")
    return {group: value ** 2 / sigmas[ALL] ** 2 for group, value in sigmas.items()}


def group_sum(sigmas):
    """The sigma of the groups' summed variances, the all-devices one left out."""
    if missing := [group for group in GROUPS if group not in sigmas]:
        raise GroupError(f"no sigma of {', '.join(missing)}")
    return math.sqrt(sum(sigmas[group] ** 2 for group in GROUPS))


def residual(offsets, nominal):
    """Rms over the samples of the all-devices offset less the sum of the groups' own offsets from nominal."""
    left = [offsets[ALL][seed] - nominal - sum(offsets[group][seed] - nominal for group in GROUPS)
            for seed in offsets[ALL]]
    return math.sqrt(sum(value ** 2 for value in left) / len(left))


def summarize(offsets, nominal):
    """Sigmas, shares and the ff change from {corner: {group: {seed: mV}}} and {corner: nominal mV}."""
    seeds = None
    for corner, groups in offsets.items():
        for group in [*GROUPS, ALL]:
            if group not in groups:
                raise GroupError(f"no runs of {group} at {corner}")
            seeds = seeds or set(groups[group])
            if set(groups[group]) != seeds:
                raise GroupError(f"{group} at {corner} ran seeds other than the rest")
    summary = {"corners": {}, "change": None}
    for corner, groups in offsets.items():
        sigmas = {group: sigma(values.values()) for group, values in groups.items()}
        summary["corners"][corner] = dict(sigma=sigmas, share=shares(sigmas), sum=group_sum(sigmas),
                                          nominal=nominal[corner], residual=residual(groups, nominal[corner]))
    if ROOM in offsets and HOT in offsets:
        moved = {group: changes(offsets[ROOM][group], offsets[HOT][group]) for group in offsets[ROOM]}
        sigmas = {group: sigma(values.values()) for group, values in moved.items()}
        summary["change"] = dict(sigma=sigmas, share=shares(sigmas), sum=group_sum(sigmas))
    return summary


# record

def commit():
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT, capture_output=True,
                           text=True).stdout.strip()
    return head.stdout.strip() + (" with local changes" if dirty else "")


def fill(text):
    return textwrap.fill(" ".join(text.split()), 116, break_on_hyphens=False)


def cell(value, share):
    return f"{value:.2f} ({share * 100:.1f}%)"


def corner_words(corner):
    setting = CORNERS[corner]
    passive = "typical" if setting["res"] == "typical" else setting["res"]
    return f"{setting['process']}, {setting['temp']} C, {setting['vdd']} V, resistors and capacitors {passive}"


def record(summary, null, run):
    corners = list(summary["corners"])
    header = [f"     - {corner} sigma, mV (share)" for corner in corners]
    if summary["change"]:
        header.append(f"     - {HOT} less {ROOM}, sigma, mV (share)")
    rows = []
    for group in [*GROUPS, ALL]:
        cells = [cell(summary["corners"][c]["sigma"][group], summary["corners"][c]["share"][group]) for c in corners]
        if summary["change"]:
            cells.append(cell(summary["change"]["sigma"][group], summary["change"]["share"][group]))
        rows.append(f"   * - {group}\n" + "\n".join(f"     - {value}" for value in cells))
    totals = [summary["corners"][c]["sum"] for c in corners]
    shares_of = [summary["corners"][c]["sum"] ** 2 / summary["corners"][c]["sigma"][ALL] ** 2 for c in corners]
    if summary["change"]:
        totals.append(summary["change"]["sum"])
        shares_of.append(summary["change"]["sum"] ** 2 / summary["change"]["sigma"][ALL] ** 2)
    rows.append(f"   * - sum of the {len(GROUPS)} groups' variances\n"
                + "\n".join(f"     - {cell(total, share)}" for total, share in zip(totals, shares_of)))

    checks = []
    for corner in corners:
        nominal, left_out = null[corner]
        checks.append(f"   * - {corner}\n     - {corner_words(corner)}\n     - {nominal:+.4f}\n     - {left_out:+.4f}\n"
                      f"     - {summary['corners'][corner]['residual']:.2f}")

    not_run = [corner for corner in CORNERS if corner not in corners]
    missing = ""
    if not_run:
        missing = fill(f"""The corners {', '.join(not_run)} were not run{' and the change from ' + ROOM + ' to ' + HOT
                       + ' was not taken' if not summary['change'] else ''}.""") + "\n\n"

    run_words = fill(f"""The figures come from the run of ``{COMMAND}`` on {run['date']} on commit {run['commit']}:
{run['runs']} ngspice runs, {run['cpu'] / 60:.0f} CPU-minutes of ngspice, {run['wall'] / 60:.0f} minutes with
{run['jobs']} runs at once.""")
    method = fill(f"""The StrongARM latch (schematic) is searched on ideal sources in the fixture of the model's latch
offset bench, clocked by the clock cell with mult={LEFT_OUT_TEXT} on each of its devices, with the common modes of
the model bench's threshold run at tt (0.343 V on the signal pair, 0.319 V on the tap pair) kept at every corner,
so the change between corners is the devices' own. Mismatch is drawn on one
device group at a time from seeds {SEEDS[0]} to {SEEDS[-1]}, the same seeds at every corner and in every group. Each
device outside the group takes mult={LEFT_OUT_TEXT}, which the kit's 1.8 V devices use only to divide their threshold
mismatch, so the group's devices draw the values they draw in the all-devices run. A bisection of {DECISIONS}
decisions over +-64 mV leaves a bracket of {128 / 2 ** DECISIONS:.4f} mV. A sigma is taken with n in the
denominator, and a share is the group's variance over the all-devices variance at the same corner. The change is
each sample's offset at {HOT} less its offset at {ROOM}, the drift that a trim set at 27 C and 1.8 V would leave at
the hot corner.""")
    null_words = fill(f"""With mismatch on and mult={LEFT_OUT_TEXT} on every device (seed {SEEDS[0]}), the offset matched the
nominal one, mismatch off, within {NULL_TOLERANCE_MV} mV at every corner, both found with {NULL_DECISIONS}
decisions. The residual is the rms over the samples of the all-devices offset less the sum of the groups' offsets,
each taken from the nominal one, and shows how far the groups' offsets fail to add.""")
    return f""".. generated by ``{COMMAND}`` (python3 scripts/{Path(__file__).name}); a new run overwrites it

Latch offset by device group
============================

{run_words}

{missing}{method}

.. list-table::
   :header-rows: 1

   * - Device group
{chr(10).join(header)}
{chr(10).join(rows)}

{null_words}

.. list-table::
   :header-rows: 1

   * - Corner
     - Setting
     - Nominal offset (mV)
     - Mismatch on, mult={LEFT_OUT_TEXT} everywhere (mV)
     - Residual of the group sum (mV rms)
{chr(10).join(checks)}
"""


# main

def run_all(folder, corners, jobs):
    deck = DECK.read_text()
    tasks = {}
    for corner in corners:
        tasks[(corner, "nominal", None)] = (deck_body(deck, ALL, NULL_DECISIONS), folder / corner / "nominal", corner,
                                            None)
        tasks[(corner, "left out", SEEDS[0])] = (deck_body(deck, None, NULL_DECISIONS), folder / corner / "left_out",
                                                 corner, SEEDS[0])
        for group in [*GROUPS, ALL]:
            body = deck_body(deck, group)
            slug = GROUPS[group][0].removesuffix("_mult") if group in GROUPS else "all"
            for seed in SEEDS:
                tasks[(corner, group, seed)] = (body, folder / corner / slug / f"seed{seed}", corner, seed)

    # one study run alone first, for the estimate
    keys = list(tasks)
    first = next(key for key in keys if key[1] == ALL)
    cpu = {first: simulate(tasks[first])}
    study = sum(1 for key in keys if key[1] not in ("nominal", "left out"))
    print(f"one run ({first[0]}, {first[1]}, seed {first[2]}): {cpu[first]:.1f} CPU-s; {len(keys)} runs at {jobs} at once "
          f"take about {cpu[first] * len(keys) / 60:.0f} CPU-minutes, {cpu[first] * len(keys) / jobs / 60:.0f} minutes",
          flush=True)

    failed = []
    with concurrent.futures.ProcessPoolExecutor(jobs) as pool:
        futures = {pool.submit(simulate, tasks[key]): key for key in keys if key != first}
        for done, future in enumerate(concurrent.futures.as_completed(futures), 2):
            key = futures[future]
            try:
                cpu[key] = future.result()
            except kit.SimulationError as error:
                failed.append(f"{key}: {error}")
            if done % 40 == 0:
                print(f"{done} of {len(keys)} runs", flush=True)
    if failed:
        raise GroupError(f"{len(failed)} runs failed: " + "; ".join(failed[:3]))
    print(f"{study} study runs and {len(keys) - study} null-check runs done", flush=True)
    return {key: task[1] / f"{NAME}.log" for key, task in tasks.items()}, sum(cpu.values())


def collect(logs, corners):
    offsets = {corner: {group: {} for group in [*GROUPS, ALL]} for corner in corners}
    null = {}
    for corner in corners:
        nominal = read_offset(logs[(corner, "nominal", None)], NULL_DECISIONS)
        left_out = read_offset(logs[(corner, "left out", SEEDS[0])], NULL_DECISIONS)
        if abs(left_out - nominal) > NULL_TOLERANCE_MV:
            raise GroupError(f"at {corner} mult={LEFT_OUT_TEXT} everywhere gave {left_out:+.4f} mV against the nominal "
                             f"{nominal:+.4f} mV")
        null[corner] = (nominal, left_out)
        for group in [*GROUPS, ALL]:
            for seed in SEEDS:
                offsets[corner][group][seed] = read_offset(logs[(corner, group, seed)])
    return offsets, null


def main(argv=None):
    parser = argparse.ArgumentParser(description="Latch offset with mismatch on one device group at a time.")
    parser.add_argument("-j", "--jobs", type=int, default=MAX_JOBS)
    parser.add_argument("--corner", help=f"corners to run, with commas between them (all: {','.join(CORNERS)})")
    args = parser.parse_args(argv)
    if not 1 <= args.jobs <= MAX_JOBS:
        parser.error(f"--jobs takes 1 to {MAX_JOBS}")
    corners = args.corner.split(",") if args.corner else list(CORNERS)
    if unknown := [corner for corner in corners if corner not in CORNERS]:
        parser.error(f"--corner takes {', '.join(CORNERS)}, not {', '.join(unknown)}")
    corners = [corner for corner in CORNERS if corner in corners]

    started = time.time()
    try:
        NETLIST.parent.mkdir(parents=True, exist_ok=True)
        NETLIST.write_text(type_netlist(LATCH.read_text(), CLOCK.read_text()))

        # a new folder for every run, so logs of an earlier circuit never pass for this one
        folder = Path(tempfile.mkdtemp(prefix="run-", dir=RUNS))
        print(f"runs in {folder.relative_to(ROOT)}", flush=True)
        logs, cpu = run_all(folder, corners, args.jobs)
        offsets, null = collect(logs, corners)
        summary = summarize(offsets, {corner: null[corner][0] for corner in corners})
    except (GroupError, kit.SimulationError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    run = dict(date=datetime.date.today().isoformat(), commit=commit(), runs=len(logs), cpu=cpu,
               wall=time.time() - started, jobs=args.jobs)
    PAGE.write_text(record(summary, null, run))
    for corner, values in summary["corners"].items():
        print(f"{corner}: all devices {values['sigma'][ALL]:.2f} mV, groups summed {values['sum']:.2f} mV, "
              + ", ".join(f"{group} {values['sigma'][group]:.2f}" for group in GROUPS))
    if summary["change"]:
        values = summary["change"]
        print(f"{HOT} less {ROOM}: all devices {values['sigma'][ALL]:.2f} mV, groups summed {values['sum']:.2f} mV, "
              + ", ".join(f"{group} {values['sigma'][group]:.2f}" for group in GROUPS))
    print(f"{len(logs)} runs, {cpu / 60:.1f} CPU-minutes of ngspice, {(time.time() - started) / 60:.1f} minutes; "
          f"wrote {PAGE.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
