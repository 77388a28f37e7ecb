#!/usr/bin/env python3
"""usage: python3 scripts/encoder_bench.py [WORK_FOLDER]"""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DEFAULT_FOLDER = ROOT / "build" / "encoder_bench"
PARAMETERS = ROOT / "tests" / "cases" / "model_quiet.txt"
TIMEOUT_S = 600

# bench name, sources, figure, count of what it checked
LOGIC = ["rtl/soave_encoder.sv", "rtl/soave_calibration.sv", "rtl/soave_logic.sv"]
BENCHES = (
    ("soave_encoder_bench", ["model/soave_encoder_bench.sv", "model/soave_model.sv", *LOGIC], "failures", "checks"),
    ("soave_encoder_reset", ["model/soave_encoder_reset.sv", *LOGIC], "reset_unknowns", "samples"),
)


class BenchError(Exception):
    pass


# bench output

def count_line(lines, name):
    found = [line for line in lines if line.split("=")[0].strip() == name]
    if not found:
        raise BenchError(f"no {name} line")
    if len(found) > 1:
        raise BenchError(f"{name} given {len(found)} times")
    match = re.fullmatch(rf"{name} = (\d+)", found[0])
    if not match:
        raise BenchError(f"unread {name} line: {found[0]!r}")
    return int(match.group(1))


def parse_figure(text, name, count_name):
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    figure = count_line(lines, name)
    if lines[-1].split("=")[0].strip() != name:
        raise BenchError(f"the output goes on after the {name} line: {lines[-1]!r}")

    # a bench that checked nothing must not read as clean
    if count_line(lines, count_name) == 0:
        raise BenchError(f"{count_name} = 0, the bench checked nothing")
    return figure


# compile and run

def run(command, log):
    try:
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{command[0]} timed out after {TIMEOUT_S} s") from None
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        print("\n".join((result.stdout + result.stderr).splitlines()[-20:]), file=sys.stderr)
        raise BenchError(f"{command[0]} failed with exit code {result.returncode}, log in {log}")
    return result.stdout


def run_bench(work, name, sources, figure, count_name):
    image = work / f"{name}.vvp"
    image.unlink(missing_ok=True)
    run(["iverilog", "-g2012", "-o", str(image), *(str(ROOT / source) for source in sources)],
        work / f"{name}.compile.log")
    output = run(["vvp", "-n", str(image), f"+model={PARAMETERS}"], work / f"{name}.log")
    try:
        return parse_figure(output, figure, count_name)
    except BenchError as error:
        raise BenchError(f"{name}: {error}") from None


def main(argv=None):
    parser = argparse.ArgumentParser(description="Runs the logic's bench and reset test in Icarus and prints their figures.")
    parser.add_argument("work", nargs="?", type=Path, help="work folder, by default $SIGNOFF_DIR or build/encoder_bench")
    args = parser.parse_args(argv)

    work = (args.work or Path(os.environ.get("SIGNOFF_DIR") or DEFAULT_FOLDER)).resolve()
    work.mkdir(parents=True, exist_ok=True)

    figures = {}
    try:
        for name, sources, figure, count_name in BENCHES:
            figures[figure] = run_bench(work, name, sources, figure, count_name)
    except (BenchError, OSError) as error:
        print(f"encoder_bench: {error}", file=sys.stderr)
        return 1
    for figure, value in figures.items():
        print(f"{figure} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
