#!/usr/bin/env python3
"""Width sweep of the preamplifier's input pair in .noise at tt, with the closed-form optimum beside it."""

import csv
import math
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from soave import kit, noise  # noqa: E402

CELL = ROOT / "cells/soave_preamp.spice"
BENCH = ROOT / "benches/blocks/preamp_noise.cir"
FOLDER = ROOT / "build/noise_sweep"
DOC = ROOT / "doc"

WIDTHS = [800, 1200, 1600, 2000, 2400, 2800, 3200, 4000, 4800, 6400, 8000, 11200, 16000]
FINGER = 40.0
GAIN = 8.0
SOURCE = 600.0
KEEP_DB = 0.1
MIN_AREA = 370.0
PAIR = ("XINN", "XINP")
LOADS = ("XRLP", "XRLN")


def pair_length(text):
    return float(re.search(r"^XINP .* L=([0-9.]+)", text, re.M)[1])


def load_length(text):
    return float(re.search(r"^XRLP .* l=([0-9.]+)", text, re.M)[1])


def variant(text, width, rl_length):
    """The cell with the pair at one width and the loads at one length; every other line is kept."""
    fingers = max(1, round(width / FINGER))
    area = round(width * 0.29, 3)
    perimeter = round(2 * (width + 0.29 * fingers), 2)
    out = []
    for line in text.split("\n"):
        words = line.split()
        if words and words[0] in PAIR:
            line = re.sub(r" W=\S+ nf=\S+ ad=\S+ as=\S+ pd=\S+ ps=\S+",
                          f" W={width} nf={fingers} ad={area} as={area} pd={perimeter} ps={perimeter}", line)
        elif words and words[0] in LOADS:
            line = re.sub(r" l=\S+", f" l={rl_length:.2f}", line)
        out.append(line)
    return "\n".join(out)


def printed(log):
    values = {}
    for line in log.splitlines():
        match = re.match(r"\s*(\w+) = ([-+0-9.eE]+)\s*$", line)
        if match:
            values[match[1]] = float(match[2])
    return values


def run_point(text, width, rl_length, corner, tag):
    cell = FOLDER / f"preamp_{tag}.spice"
    cell.write_text(variant(text, width, rl_length))
    body = BENCH.read_text().replace("$ROOT/cells/soave_preamp.spice", str(cell))
    values = printed(kit.run(body, FOLDER, f"noise_{tag}", **corner))
    missing = {"pair_gm", "pair_id", "pair_cgg", "sink_id", "out_p", "gain"} - set(values)
    if missing:
        raise kit.SimulationError(f"noise bench printed no {sorted(missing)} at W = {width}")
    return values


def sweep_point(text, width, corner):
    """Hold the gain at 8 by trimming the load length, then integrate the input noise.

    The load carries the pair current less the sink current; the measured gain gives the output conductance
    of the pair and the sinks beside the load, gm / gain - 1 / RL."""
    rl_length = load_length(text)
    for _ in range(4):
        values = run_point(text, width, rl_length, corner, str(width))
        load_now = values["out_p"] / (values["pair_id"] - values["sink_id"])
        beside = values["pair_gm"] / values["gain"] - 1 / load_now
        load_goal = 1 / (values["pair_gm"] / GAIN - beside)
        rl_length *= load_goal / load_now
    values = run_point(text, width, rl_length, corner, str(width))
    freq, density = noise.read_spectrum(FOLDER / "preamp_noise.dat")
    figure = noise.noise_figure_db(noise.integrate(freq, density), SOURCE, corner["temp"])
    return dict(width=width, rl_length=rl_length, gm_id=values["pair_gm"] / values["pair_id"],
                gm=values["pair_gm"], cgg=values["pair_cgg"], nf_db=figure)


def closed_form(point):
    """Optimum width at the point's inversion coefficient: gate capacitance 1 / (2 pi Rs f_rms)."""
    low, high = noise.BAND
    f_rms = math.sqrt((high ** 3 - low ** 3) / (3 * (high - low)))
    f_t = point["gm"] / (2 * math.pi * point["cgg"])
    return point["width"] * f_t / (point["gm"] * SOURCE * f_rms), f_t, f_rms


def plot(rows, kept, optimum, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(4.5, 3.0), dpi=120)
    axes.semilogx([r["width"] for r in rows], [r["nf_db"] for r in rows], "o-", color="tab:blue", markersize=3)
    axes.axvline(kept, color="tab:green", linestyle="--", label=f"kept {kept:g} um")
    axes.axvline(optimum, color="tab:red", linestyle=":", label=f"closed form {optimum:.0f} um")
    axes.set_xlabel("pair width W (um)")
    axes.set_ylabel("noise figure (dB)")
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(path)


def main():
    corner = kit.CORNERS["tt"]
    text = CELL.read_text()
    length = pair_length(text)
    FOLDER.mkdir(parents=True, exist_ok=True)

    rows = []
    for width in WIDTHS:
        point = sweep_point(text, width, corner)
        rows.append(point)
        print(f"W = {width:6g} um  RL l = {point['rl_length']:6.2f} um  gm/ID = {point['gm_id']:5.2f}  "
              f"NF = {point['nf_db']:.3f} dB", flush=True)

    best = min(r["nf_db"] for r in rows)
    noise_width = min(r["width"] for r in rows if r["nf_db"] <= best + KEEP_DB)
    area_width = MIN_AREA / length
    kept = max(noise_width, area_width)
    kept_point = next(r for r in rows if r["width"] == noise_width)
    optimum, f_t, f_rms = closed_form(kept_point)

    with open(DOC / "noise_sweep.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["width_um", "wl_um2", "rl_length_um", "gm_id", "nf_db"])
        for r in rows:
            writer.writerow([r["width"], round(r["width"] * length, 1), round(r["rl_length"], 2),
                             round(r["gm_id"], 2), round(r["nf_db"], 3)])
    plot(rows, kept, optimum, DOC / "noise_sweep.png")

    print(f"best_nf_db = {best:.3f}")
    print(f"noise_width_um = {noise_width:g}")
    print(f"area_width_um = {area_width:.1f}")
    print(f"kept_width_um = {kept:g}")
    print(f"kept_nf_db = {kept_point['nf_db']:.3f}")
    print(f"kept_gm_id = {kept_point['gm_id']:.2f}")
    print(f"kept_ft_mhz = {f_t / 1e6:.1f}")
    print(f"f_rms_mhz = {f_rms / 1e6:.3f}")
    print(f"optimum_width_um = {optimum:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
