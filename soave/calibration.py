"""Calibrated thresholds: the latch row calibrates through the logic, then every comparator's threshold is found.

Every deck holds the bias block, the preamplifier, the ladder and the 15 latches, each latch's signal pair driven by
a source of its own at the preamplifier's output common mode through its share of the output node, so that all 15
thresholds can be bisected at once. The decks share one netlist and so one mismatch draw. The first finds the
output common mode, in the second the logic calibrates from power-up, and the third starts again with the trims
that the search left, as a later EN does, takes the preamplifier's transfer and bisects the thresholds, because
ngspice crashed on a stop in a transient that holds d_cosim. The transfer refers each threshold to VIN.

With --drift the run also calibrates at 27 C and 1.8 V on the same draw and finds the thresholds again at the
corner with those trims."""

import os
import re
import sys
from pathlib import Path

from . import kit
from .model import ModelError, printed, read_pairs
from .topology import LATCHES, TAPS, logic_lines, tap, trim_lines

ROOT = Path(__file__).resolve().parent.parent
DECKS = ROOT / "benches" / "calibration"

# bisection of each latch's signal difference, +-50 mV about its tap difference in 9 steps of 0.1 mV at the latch
STEPS = 9
SPAN = 0.05
TRIM_END = 31


class CalibrationError(ValueError):
    pass


def trim_sources(trims):
    """Sources on every trim line that hold the trims a search left, and the input switches on the signal."""
    lines = ["vcal_on cal_on 0 0", "vcal_on_n cal_on_n 0 {vdd}"]
    for k in LATCHES:
        magnitude, side = abs(trims[k]), "raise" if trims[k] > 0 else "lower"
        for name in trim_lines(k):
            bit = int(name[6])
            on = name.lower().startswith(side) and magnitude >> bit & 1
            lines.append(f"v{name.lower()} {name.lower()} 0 {'0' if on else '{vdd}'}")
    return lines


def row_deck(control, output_cm, trims=None, **values):
    """The latch-row deck with the logic, or with the trims of an earlier search held by sources."""
    lines = [(DECKS / "row.sp").read_text().rstrip("\n"), ""]
    if trims is None:
        lines += ["* logic through d_cosim, as in the top netlist", *logic_lines()]
    else:
        lines += ["* the trims that the search left", *trim_sources(trims)]
    lines += ["", "* each latch's signal pair, its share of the preamplifier's output node"]
    for k in LATCHES:
        refs = f"inn{k} inp{k}" if k == 8 else f"{tap(k - 8)} {tap(8 - k)}".lower()
        lines += [f"vsignalp{k} sourcep{k} 0 {output_cm:.6f}",
                  f"vsignaln{k} sourcen{k} 0 {output_cm:.6f}",
                  f"rsignalp{k} sourcep{k} inp{k} 50k",
                  f"rsignaln{k} sourcen{k} inn{k} 50k",
                  f"csignalp{k} inp{k} 0 340f",
                  f"csignaln{k} inn{k} 0 340f",
                  f"xlatch{k} vdda 0 inp{k} inn{k} {refs} clk en enb cal_on cal_on_n vtrim "
                  f"{' '.join(trim_lines(k)).lower()} t{k} soave_latch",
                  f"ct{k} t{k} 0 5f"]

    # each latch's saves on a line of their own, since save commands in a control loop crashed ngspice
    saves = ["save v(cal) v(ready) v(vdda) v(outp) v(outn) v(vin_s)", "save " + " ".join(f"v({name.lower()})" for name in TAPS if name != "T0")]
    saves += [f"save v(t{k}) " + " ".join(f"v({line.lower()})" for line in trim_lines(k)) for k in LATCHES]
    text = (DECKS / f"{control}.control").read_text().rstrip("\n").replace("$saves", "\n".join(saves))
    for name, value in dict(values, output_cm=output_cm).items():
        text = text.replace(f"${name}", f"{value:.6g}")
    return "\n".join(lines + ["", ".control", text, ".endc"]) + "\n"


def simulate(text, name, folder, header, netlist):
    """A deck with the corner's models and cells, the fixture and the top netlist, run in folder."""
    folder = kit.spiceinit(folder)
    deck = folder / f"{name}.sp"
    lines = text.splitlines()
    head = [lines[0], f".include {header}", f".include {netlist}", f".include {ROOT / 'benches' / 'fixture.spice'}",
            f".include {ROOT / 'cells' / 'soave.spice'}"]
    # ngspice lower-cases the netlist, d_cosim's quoted path too, so the logic is linked in under a lower-case name
    logic = folder / "soave_logic.vvp"
    if not logic.exists():
        logic.symlink_to(ROOT / "build" / "logic" / "soave_logic.vvp")
    text = "\n".join(head + lines[1:] + [".end", ""]).replace("$ROOT/build/logic/soave_logic.vvp", logic.name)
    deck.write_text(text.replace("$ROOT", str(ROOT)))
    try:
        return kit.run_deck(deck, 3600)
    except kit.SimulationError as error:
        raise CalibrationError(str(error)) from None


def at_room(header, folder):
    """The corner's header at 27 C and 1.8 V, with its models, resistors and mismatch draw kept."""
    text = Path(header).read_text()
    text, temps = re.subn(r"^\.temp[ \t]+\S+[ \t]*$", ".temp 27", text, flags=re.M)
    text, supplies = re.subn(r"^\.param vdd=\S+[ \t]*$", ".param vdd=1.8", text, flags=re.M)
    if temps != 1 or supplies != 1:
        raise CalibrationError(f"{header}: expected one .temp and one .param vdd line")
    room = Path(folder) / "header_room.spice"
    room.write_text(text)
    return room


def calibrate(folder, header, netlist, suffix=""):
    """The output common mode, the calibration time and the trims that the search leaves."""
    idle = {k: 0 for k in LATCHES}
    text = simulate(row_deck("commonmode", 0.36, idle), "commonmode" + suffix, folder, header, netlist)
    output_cm = printed(text, ["output_cm"])["output_cm"]
    found = printed(simulate(row_deck("search", output_cm), "search" + suffix, folder, header, netlist),
                    ["calibration_us"] + [f"trim{k}" for k in LATCHES])
    return output_cm, found["calibration_us"], {k: round(found[f"trim{k}"]) for k in LATCHES}


def thresholds(folder, header, netlist, output_cm, trims, suffix=""):
    """Every comparator's threshold at VIN with the given trims, and the bisections that ended at a bracket end."""
    text = simulate(row_deck("thresholds", output_cm, trims, steps=STEPS, span=SPAN, tran_stop=(8 + STEPS) * 100e-9 + 80e-9),
                    "thresholds" + suffix, folder, header, netlist)
    transfer = read_pairs(folder / "transfer.txt")
    bisected = printed(text, [f"{name}{k}" for k in LATCHES for name in ("difference", "ends")])
    return ({k: referred(transfer, bisected[f"difference{k}"]) for k in LATCHES},
            sum(round(bisected[f"ends{k}"]) for k in LATCHES))


def steps_dnl(levels):
    """DNL of the 14 steps between 15 thresholds, each step against their mean."""
    values = [levels[k] for k in sorted(levels)]
    if len(values) < 3:
        raise CalibrationError("fewer than three thresholds")
    steps = [b - a for a, b in zip(values, values[1:])]
    mean = (values[-1] - values[0]) / len(steps)
    if mean <= 0:
        raise CalibrationError("the thresholds do not rise with the comparator")
    return [step / mean - 1 for step in steps]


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


def main(argv=None):
    """python3 -m soave.calibration: calibrated thresholds, run by signoff at one corner and sample."""
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    except KeyError as error:
        print(f"error: signoff's environment is incomplete ({error})", file=sys.stderr)
        return 2
    drift = "--drift" in (sys.argv[1:] if argv is None else argv)
    try:
        output_cm, calibration_us, trims = calibrate(folder, header, netlist)
        found, ends = thresholds(folder, header, netlist, output_cm, trims)

        # calibrated at 27 C and 1.8 V, the thresholds found again at the corner with those trims
        if drift:
            room = calibrate(folder, at_room(header, folder), netlist, "_room")
            moved, moved_ends = thresholds(folder, header, netlist, output_cm, room[2], "_drift")
    except (CalibrationError, ModelError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    print(f"output_cm_v = {output_cm:.5f}")
    print(f"calibration_us = {calibration_us:.3f}")
    for k in LATCHES:
        print(f"threshold{k}_mv = {found[k] * 1e3:.5f}")
    for k in LATCHES:
        print(f"trim{k} = {trims[k]}")
    print(f"trim_ends = {sum(abs(trims[k]) == TRIM_END for k in LATCHES)}")
    print(f"search_ends = {ends}")
    print(f"centre_mv = {found[8] * 1e3:.5f}")
    for dnl in steps_dnl(found):
        print(f"dnl_lsb = {dnl:.5f}")
    if drift:
        for k in LATCHES:
            print(f"drift{k}_mv = {(moved[k] - found[k]) * 1e3:.5f}")
        for k in LATCHES:
            print(f"room_trim{k} = {room[2][k]}")
        print(f"drift_search_ends = {moved_ends}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
