"""Calibrated thresholds: the latch row calibrates through the logic, then every comparator's threshold is found.

The run has two decks. The first is the analog macro's .dc transfer, which refers a latch-input threshold to VIN.
The second holds the bias block, the ladder and the 15 latches with the logic, and gives each latch's signal pair
a source of its own at the preamplifier's output common mode, through its share of the output node, so that all
15 thresholds are bisected at once after the calibration. The preamplifier there is its VBP diode alone."""

import os
import re
import sys
from pathlib import Path

from . import kit
from .model import ModelError, printed, read_pairs
from .topology import LATCHES, logic_lines, tap, trim_lines

ROOT = Path(__file__).resolve().parent.parent
DECKS = ROOT / "benches" / "calibration"


# bisection of each latch's signal difference, +-50 mV about its tap difference in 9 steps of 0.1 mV at the latch
STEPS = 9
SPAN = 0.05


class CalibrationError(ValueError):
    pass


def row_deck(output_cm, steps, span):
    """The latch-row deck: calibration from power-up, then a bisection of every latch's signal difference."""
    lines = [(DECKS / "row.sp").read_text().rstrip("\n"), "", "* logic through d_cosim, as in the top netlist", *logic_lines(), ""]
    lines += ["* each latch's signal pair, its share of the preamplifier's output node"]
    for k in LATCHES:
        refs = f"inn{k} inp{k}" if k == 8 else f"{tap(k - 8)} {tap(8 - k)}".lower()
        trims = " ".join(trim_lines(k)).lower()
        lines += [f"vsignalp{k} sourcep{k} 0 {output_cm:.6f}",
                  f"vsignaln{k} sourcen{k} 0 {output_cm:.6f}",
                  f"rsignalp{k} sourcep{k} inp{k} 50k",
                  f"rsignaln{k} sourcen{k} inn{k} 50k",
                  f"csignalp{k} inp{k} 0 340f",
                  f"csignaln{k} inn{k} 0 340f",
                  f"xlatch{k} vdda 0 inp{k} inn{k} {refs} clk en enb cal_on cal_on_n vtrim {trims} t{k} soave_latch",
                  f"ct{k} t{k} 0 5f"]
    lines += ["", ".control", (DECKS / "row.control").read_text().rstrip("\n")
              .replace("$output_cm", f"{output_cm:.6f}").replace("$steps", str(steps)).replace("$span", f"{span:.6g}"),
              ".endc"]
    return "\n".join(lines) + "\n"


def simulate(text, name, folder, header, netlist):
    """A deck with the corner's models and cells, the fixture and the top netlist, run in folder."""
    folder = kit.spiceinit(folder)
    deck = folder / f"{name}.sp"
    lines = text.splitlines()
    head = [lines[0], f".include {header}", f".include {netlist}", f".include {ROOT / 'benches' / 'fixture.spice'}",
            f".include {ROOT / 'cells' / 'soave.spice'}"]
    deck.write_text("\n".join(head + lines[1:] + [".end", ""]).replace("$ROOT", str(ROOT)))
    try:
        return kit.run_deck(deck, 3600)
    except kit.SimulationError as error:
        raise CalibrationError(str(error)) from None


def referred(transfer, difference):
    """The input at which the preamplifier's output difference reaches difference, by linear interpolation."""
    inputs, outputs = transfer
    for k in range(1, len(inputs)):
        low, high = outputs[k - 1], outputs[k]
        if low <= difference <= high:
            if high == low:
                return inputs[k]
            return inputs[k - 1] + (difference - low) / (high - low) * (inputs[k] - inputs[k - 1])
    raise CalibrationError(f"an output difference of {difference * 1e3:.2f} mV lies beyond the transfer")


def decisions(text):
    """Every latch's bisected threshold at its input, its trim and its bracket check, as the row deck printed them."""
    found = printed(text, ["calibration_us"] + [f"{name}{k}" for k in LATCHES for name in ("difference", "trim", "ends")])
    return found["calibration_us"], {k: (found[f"difference{k}"], found[f"trim{k}"], found[f"ends{k}"]) for k in LATCHES}


def main(argv=None):
    """python3 -m soave.calibration: calibrated thresholds, run by signoff at one corner and sample."""
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    except KeyError as error:
        print(f"error: signoff's environment is incomplete ({error})", file=sys.stderr)
        return 2
    try:
        text = simulate((DECKS / "transfer.sp").read_text(), "transfer", folder, header, netlist)
        transfer = read_pairs(folder / "transfer.txt")
        output_cm = printed(text, ["output_cm"])["output_cm"]

        calibration_us, found = decisions(simulate(row_deck(output_cm, STEPS, SPAN), "row", folder, header, netlist))
        thresholds = {k: referred(transfer, found[k][0]) for k in LATCHES}
    except (CalibrationError, ModelError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    print(f"output_cm_v = {output_cm:.5f}")
    print(f"calibration_us = {calibration_us:.3f}")
    for k in LATCHES:
        print(f"threshold{k}_mv = {thresholds[k] * 1e3:.5f}")
    for k in LATCHES:
        print(f"trim{k} = {found[k][1]:.0f}")
    print(f"search_ends = {sum(found[k][2] for k in LATCHES):.0f}")
    print(f"centre_mv = {thresholds[8] * 1e3:.5f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
