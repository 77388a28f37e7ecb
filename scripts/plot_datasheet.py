#!/usr/bin/env python3
"""Draws the datasheet's curves from a finished signoff run: transfer, input noise and wake-up at tt."""

import math
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from soave import codes, model, noise  # noqa: E402


def transfer(run, path):
    taken = codes.ready_samples(codes.read_table(run / "ramp" / "tt" / "codes.txt"), 1.8)
    inputs = [sample[3] * 1e3 for sample in taken]
    modelled = model.read_model_codes(run / "model" / "tt" / "model_codes.txt", 271)
    figure, axes = plt.subplots(figsize=(5, 3.4), dpi=100)
    axes.step(inputs, [sample[1] for sample in taken], where="post", color="tab:blue", label="transistors, tt")
    axes.step([level * 1e3 for level, _ in modelled], [code + 0.15 for _, code in modelled], where="post",
              color="tab:orange", linewidth=0.9, label="model, tt (drawn 0.15 up)")
    ideal = [max(-8, min(7, math.floor(value / 5))) for value in inputs]
    axes.plot(inputs, ideal, color="0.6", linewidth=0.8, linestyle="--", label="ideal, 5 mV")
    axes.set_xlabel("VIN - VREF (mV)")
    axes.set_ylabel("CODE")
    axes.grid(alpha=0.3)
    axes.legend(loc="upper left", fontsize=8)
    figure.tight_layout()
    figure.savefig(path)


def spectrum(run, path):
    freq, density = noise.read_spectrum(run / "noise" / "tt" / "middle.txt")
    floor = (noise.source_noise(600, 27, (0, 1)) ** 0.5) * 1e9
    figure, axes = plt.subplots(figsize=(5, 3.4), dpi=100)
    axes.semilogx(freq, [value * 1e9 for value in density], color="tab:blue", label="input-referred, tt")
    axes.axhline(floor, color="0.6", linestyle="--", linewidth=0.8, label="600 ohm alone")
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("noise (nV/sqrt(Hz))")
    axes.set_ylim(0, None)
    axes.grid(alpha=0.3, which="both")
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(path)


def wake(run, path):
    table = codes.read_table(run / "wake" / "tt" / "codes.txt")
    rise = codes.crossings(table["time"], table["en"], 0.9, rising=True)[-1]
    taken = [sample for sample in codes.samples(table, 1.8) if sample[0] > rise - 100e-9]
    folder = ROOT / "build" / "plots"
    modelled = model.run_model(folder, run / "model" / "tt" / "model.txt", 2.5e-3, clocks=28, start=1e9,
                               extra=("+enable=220",), every=True)
    figure, axes = plt.subplots(figsize=(5, 3.4), dpi=100)
    axes.step([(sample[0] - rise) * 1e9 for sample in taken], [sample[1] for sample in taken], where="post",
              color="tab:blue", label="CODE, transistors, tt")
    modelled = [row for row in modelled if row[2] is not None]
    axes.step([moment - 220.0 for moment, _, _, _ in modelled], [code + 0.1 for _, _, code, _ in modelled], where="post",
              color="tab:orange", linewidth=0.9, label="CODE, model, tt (drawn 0.1 up, unknown before)")
    axes.step([(sample[0] - rise) * 1e9 for sample in taken], [-4 + 2 * sample[2] for sample in taken], where="post",
              color="0.4", linewidth=0.8, label="READY (low -4, high -2)")
    axes.set_xlabel("time after EN (ns)")
    axes.set_ylabel("CODE at -2.5 mV")
    axes.grid(alpha=0.3)
    axes.legend(fontsize=7, loc="lower right")
    figure.tight_layout()
    figure.savefig(path)


def main():
    run = Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "build" / "signoff" / "soave" / "spec"
    transfer(run, ROOT / "doc" / "transfer_tt.png")
    spectrum(run, ROOT / "doc" / "noise_tt.png")
    wake(run, ROOT / "doc" / "wake_tt.png")


if __name__ == "__main__":
    main()
