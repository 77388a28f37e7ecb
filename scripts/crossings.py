#!/usr/bin/env python3
"""Runs signoff's benches once at the crossings of the specification's ranges, outside CI, and prints their figures.

usage: python3 scripts/crossings.py BENCH [CROSSING ...]
"""

import os
import subprocess
import sys
import tomllib
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from soave import kit  # noqa: E402

ROOT = kit.ROOT

CROSSINGS = {
    "ss_hot": dict(process="ss", vdd=1.62, temp=125, res="high", cap="high"),
    "ff_cold": dict(process="ff", vdd=1.98, temp=-40, res="low", cap="low"),
    "ff_hot_low_vdd": dict(process="ff", vdd=1.62, temp=125, res="low", cap="low"),
    "ff_hot_rhigh": dict(process="ff", vdd=1.98, temp=125, res="high", cap="high"),
    "ss_cold_rlow": dict(process="ss", vdd=1.62, temp=-40, res="low", cap="low"),
}
CONFIG = tomllib.loads((ROOT / "signoff" / "soave.toml").read_text())


def body(bench):
    lines = (ROOT / "benches" / f"{bench}.sp").read_text().splitlines()[1:]
    text = "\n".join(lines)
    text = text.replace(".include fixture.spice", f".include {ROOT / 'benches' / 'fixture.spice'}")
    # the top is typed in, because ngspice does not expand $ROOT in the encoder's path
    text = text.replace(".include ../cells/soave.spice", (ROOT / "cells" / "soave.spice").read_text())
    text = text.replace("$ROOT", str(ROOT))
    cells = "\n".join(f".include {ROOT / 'cells' / (cell + '.spice')}" for cell in CONFIG["library"]["cells"])
    return cells + "\n" + text


def post(bench):
    """The bench's post command from the signoff configuration, so that both read its output alike."""
    return next((entry.get("post") for entry in CONFIG["bench"] if entry["name"] == bench), None)


def run(bench, name):
    corner = CROSSINGS[name]
    folder = ROOT / "build" / "crossings" / f"{bench}_{name}"
    figures = kit.figures(kit.run(body(bench), folder, bench, **corner))
    if command := post(bench):
        told = {"SIGNOFF_DIR": str(folder), "SIGNOFF_VDD": str(corner["vdd"]), "SIGNOFF_TEMP": str(corner["temp"])}
        done = subprocess.run(["bash", "-e", "-o", "pipefail", "-c", command], cwd=ROOT, capture_output=True, text=True,
                              env=os.environ | told)
        figures += done.stdout.splitlines()
        if done.returncode:
            figures.append(f"post failed: {done.stderr.strip()}")
    return figures


def main():
    if len(sys.argv) < 2:
        print(__doc__, file=sys.stderr)
        return 2
    bench, names = sys.argv[1], sys.argv[2:] or list(CROSSINGS)
    for name in names:
        try:
            figures = run(bench, name)
        except kit.SimulationError as error:
            figures = [f"failed: {error}"]
        print(f"{bench} {name}: " + ", ".join(figures))
    return 0


if __name__ == "__main__":
    sys.exit(main())
