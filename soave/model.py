"""Parameters of the real-number model from block runs, and its transition levels against the transistors'.

The transistors are not ramped. The analog part and the model each see one staircase of the input, a level a
clock, that steps at the ramp bench's resolution through a window of +-0.3 model LSB about each of the model's
predicted transition levels and jumps between the windows. Both are read with the same transition count."""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

from . import kit, noise
from .codes import CodeError, crossings, read_table, value_at
from .dnl import CODES, transitions

ROOT = Path(__file__).resolve().parent.parent
DECKS = ROOT / "benches" / "model"
SOURCES = [ROOT / "model" / "soave_model.sv", ROOT / "rtl" / "soave_encoder.sv"]
KELVIN = 273.15
SOURCE_OHMS = 600
PERIOD_NS = 100
RAMP_CLOCKS = 256
WINDOW_LSB = 0.3
# the macro reaches its clocked steady state about 1.2 us after power-up
START_CLOCKS = 12
END_CLOCKS = 2
INPUT_TOLERANCE = 1e-6


class ModelError(ValueError):
    pass


# block runs

def compose(deck, header, netlist):
    """A deck of benches/model with the corner's models and cells, the fixture and the top netlist."""
    lines = Path(deck).read_text().splitlines()
    head = [lines[0], f".include {header}", f".include {netlist}", f".include {ROOT / 'benches' / 'fixture.spice'}",
            f".include {ROOT / 'cells' / 'soave.spice'}"]
    return "\n".join(head + lines[1:] + [".end", ""])


def simulate(name, folder, header, netlist, timeout=2400):
    folder = kit.spiceinit(folder)
    deck = folder / f"{name}.sp"
    deck.write_text(compose(DECKS / f"{name}.sp", header, netlist))
    try:
        return kit.run_deck(deck, timeout)
    except kit.SimulationError as error:
        raise ModelError(str(error)) from None


def printed(text, names):
    """Values that ngspice printed as 'name = number', each exactly once."""
    found = {}
    for name in names:
        values = re.findall(rf"^\s*{name}\s*=\s*(\S+)\s*$", text, re.M)
        if len(values) != 1:
            raise ModelError(f"expected one printed value of {name}, found {len(values)}")
        try:
            found[name] = float(values[0])
        except ValueError:
            raise ModelError(f"{name} = {values[0]} is not a number") from None
    return found


def read_pairs(path):
    """Two columns of numbers (x, y) from a wrdata file written with wr_singlescale, no header."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path}: no such file")
    xs, ys = [], []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        try:
            values = [float(word) for word in line.split()]
        except ValueError:
            raise ModelError(f"{path}:{number}: not a row of numbers") from None
        if len(values) != 3 or not all(map(math.isfinite, values)):
            raise ModelError(f"{path}:{number}: expected three finite columns")
        xs.append(values[1])
        ys.append(values[2])
    if len(xs) < 5:
        raise ModelError(f"{path}: {len(xs)} rows, too few")
    return xs, ys


# preamplifier

def fit_transfer(inputs, outputs, window):
    """(gain, positive swing, negative swing) of output = swing * tanh(gain * input / swing), with one swing for
    each sign of the input, each the least-squares fit of its side within +-window.

    The gain is the slope through the two points nearest either side of zero."""
    pairs = sorted(zip(inputs, outputs))
    below = [pair for pair in pairs if pair[0] < 0]
    above = [pair for pair in pairs if pair[0] > 0]
    if not below or not above:
        raise ModelError("the transfer must cross zero input")
    (x0, y0), (x1, y1) = below[-1], above[0]
    gain = (y1 - y0) / (x1 - x0)
    if gain <= 0:
        raise ModelError(f"the transfer falls with the input (gain {gain:.3g})")
    swings = []
    for side in (above, below):
        used = [pair for pair in side if abs(pair[0]) <= window]
        if len(used) < 5 or max(abs(x) for x, _ in used) < 0.9 * window:
            raise ModelError(f"the transfer does not reach +-{window * 1e3:.1f} mV")

        def error(swing):
            return sum((swing * math.tanh(gain * x / swing) - y) ** 2 for x, y in used)

        low, high = 0.05, 20.0
        for _ in range(100):
            first, second = low + (high - low) * 0.382, low + (high - low) * 0.618
            if error(first) < error(second):
                high = second
            else:
                low = first
        swing = (low + high) / 2
        if swing > 19.0:
            raise ModelError("the transfer shows no compression to fit")
        swings.append(swing)
    return gain, swings[0], swings[1]


def preamplifier(difference, gain, positive, negative):
    swing = positive if difference >= 0 else negative
    return swing * math.tanh(gain * difference / swing)


# wake-up

def fit_wake(time, enable, output, vdd):
    """(delay_ns, tau_ns) of output = final * (1 - exp(-(t - delay) / tau)) after EN rises, from its 50% and 90% times."""
    rises = crossings(time, enable, vdd / 2, rising=True)
    if len(rises) != 1:
        raise ModelError(f"EN rose {len(rises)} times, expected once")
    final = output[-1]
    if abs(final) < 1e-3:
        raise ModelError("the output never moved after EN")
    sign = 1 if final > 0 else -1
    scaled = [sign * value / abs(final) for value in output]
    half = [edge for edge in crossings(time, scaled, 0.5, rising=True) if edge > rises[0]]
    most = [edge for edge in crossings(time, scaled, 0.9, rising=True) if edge > rises[0]]
    if not half or not most:
        raise ModelError("the output never reached 90% of its final value")
    tau = (most[0] - half[0]) / math.log(5)
    delay = half[0] - rises[0] - tau * math.log(2)
    return max(delay, 0.0) * 1e9, tau * 1e9


# parameters

def parameters(folder, header, netlist, temp, vdd):
    folder = Path(folder)
    scale_temp = (temp + KELVIN) / 300.15

    simulate("transfer", folder, header, netlist)
    inputs, outputs = read_pairs(folder / "transfer.txt")
    gain, positive, negative = fit_transfer(inputs, outputs, 50e-3 * scale_temp)
    freq, density = noise.read_spectrum(folder / "noise.txt")
    total = noise.integrate(freq, density)
    own = total - noise.source_noise(SOURCE_OHMS, temp)
    if own <= 0:
        raise ModelError("the macro's own noise came out negative")

    found = printed(simulate("threshold", folder, header, netlist), [f"tap{k}" for k in range(1, 8)] + ["outer_mv"])
    if not 20.5 < found["outer_mv"] < 59.5:
        raise ModelError(f"comparator 15's threshold {found['outer_mv']:.2f} mV lies at an end of the search")
    scale = preamplifier(found["outer_mv"] * 1e-3, gain, positive, negative) / found["tap7"]

    simulate("wake", folder, header, netlist)
    table = read_table(folder / "wake.txt", required=("time", "en", "output"), stop=1.5e-6)
    delay, tau = fit_wake(table["time"], table["en"], table["output"], vdd)

    values = {"gain": gain, "swing_positive": positive, "swing_negative": negative, "scale": scale}
    for k in range(1, 16):
        values[f"tap{k}"] = math.copysign(found[f"tap{abs(k - 8)}"], k - 8) if k != 8 else 0.0
    values.update(noise_rms=math.sqrt(own), wake_delay=delay, wake_tau=tau, seed=1)
    return values


def write_parameters(values, path):
    Path(path).write_text("".join(f"{name} {value:.9g}\n" for name, value in values.items()))


def read_parameters(path):
    values = {}
    for line in Path(path).read_text().splitlines():
        name, value = line.split()
        values[name] = float(value)
    return values


def levels(values):
    """Input-referred thresholds of the 15 comparators, as the model computes them."""
    found = []
    for k in range(1, 16):
        threshold = values["scale"] * values[f"tap{k}"] + values.get(f"offset{k}", 0.0)
        swing = values["swing_positive"] if threshold >= 0 else values["swing_negative"]
        if abs(threshold) >= swing:
            raise ModelError(f"threshold {k} lies beyond the output swing")
        found.append(swing / values["gain"] * math.atanh(threshold / swing))
    return found


# the model in icarus

def run_model(folder, parameter_file, span, clocks=None, start=1200.0, duration=25600.0, extra=(), every=False,
              levels=None):
    """Codes of the model and encoder on a rising ramp over +-span, or on the differences of a levels file, one for
    each falling edge: (input, code) with READY high, or every row. A ramp runs 271 clocks unless told, a levels
    file one clock more than its levels."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    sequence = () if levels is None else read_levels(levels)
    if clocks is None:
        clocks = 271 if levels is None else len(sequence) + 1
    program = folder / "model.vvp"
    bench = ROOT / "model" / "soave_model_ramp.sv"
    # a folder can outlive an edit of the sources, so an older program is compiled again
    if not program.exists() or program.stat().st_mtime < max(source.stat().st_mtime for source in [*SOURCES, bench]):
        done = subprocess.run(["iverilog", "-g2012", "-Wall", "-s", "soave_model_ramp", "-o", str(program),
                               *map(str, SOURCES), str(bench)], capture_output=True, text=True)
        if done.returncode != 0:
            raise ModelError(f"iverilog failed: {done.stderr.strip()[:300]}")
    out = folder / "model_codes.txt"
    given = () if levels is None else (f"+levels={Path(levels).resolve()}",)
    done = subprocess.run(["vvp", "-n", str(program), f"+model={parameter_file}", f"+out={out}", f"+span={span:.9g}",
                           f"+clocks={clocks}", f"+start={start}", f"+duration={duration}", *given, *extra],
                          capture_output=True, text=True, timeout=3600)
    if done.returncode != 0 or "FATAL" in done.stdout + done.stderr:
        raise ModelError(f"the model run failed: {(done.stdout + done.stderr).strip()[:300]}")
    return read_model_rows(out, clocks) if every else read_model_codes(out, clocks)


def read_model_rows(path, clocks):
    """Every row (time in ns, input, code, ready) that the model's testbench wrote, one per rising edge."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path}: no such file")
    rows = path.read_text().splitlines()
    if not rows or rows[0].split() != ["time", "input", "code", "ready"]:
        raise ModelError(f"{path}: no header 'time input code ready'")
    found = []
    for number, row in enumerate(rows[1:], 2):
        words = row.split()
        if len(words) != 4:
            raise ModelError(f"{path}:{number}: {len(words)} fields, expected 4")
        try:
            moment, level, ready = float(words[0]), float(words[1]), int(words[3])
            # codes before READY may be unknown, since the model's decisions are undefined until it has woken
            code = None if words[2] == "x" and not ready else int(words[2])
        except ValueError:
            raise ModelError(f"{path}:{number}: not a row of numbers") from None
        found.append((moment, level, code, ready))
    if len(found) < clocks - 1:
        raise ModelError(f"{path}: {len(found)} codes, expected {clocks - 1} (truncated run)")
    return found


def read_model_codes(path, clocks):
    """(input, code) of each row with READY high."""
    return [(level, code) for _, level, code, ready in read_model_rows(path, clocks) if ready]


# staircase

def staircase(predicted, step, span, start_clocks=START_CLOCKS, end_clocks=END_CLOCKS):
    """(input for each falling edge, {code: (low, high)}) of a rising staircase through a window of +-WINDOW_LSB
    model LSB about each predicted transition level, in whole steps.

    Windows that overlap or lie within a step of each other merge into one run on the lower window's grid. The
    staircase starts and ends on the farther of -span and +span and one model LSB beyond the outer windows."""
    ordered = sorted(predicted)
    if len(ordered) != len(CODES) or step <= 0:
        raise ModelError(f"a staircase needs {len(CODES)} predicted levels and a positive step")
    mean = (ordered[-1] - ordered[0]) / (len(CODES) - 1)
    if mean <= 0:
        raise ModelError("the predicted levels do not rise")
    half = math.ceil(WINDOW_LSB * mean / step - 1e-9) * step
    windows = {code: (level - half, level + half) for code, level in zip(CODES, ordered)}

    runs = []
    for low, high in windows.values():
        if runs and low <= runs[-1][1] + step:
            runs[-1][1] = max(runs[-1][1], high)
        else:
            runs.append([low, high])

    bottom = min(-span, ordered[0] - half - mean)
    top = max(span, ordered[-1] + half + mean)
    sequence = [bottom] * start_clocks
    for low, high in runs:
        sequence += [low + k * step for k in range(math.ceil((high - low) / step - 1e-9) + 1)]
    sequence += [top] * end_clocks
    return sequence, windows


def write_levels(sequence, path):
    Path(path).write_text("".join(f"{level:.9f}\n" for level in sequence))


def read_levels(path):
    """The input differences of a levels file, one a line."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path}: no such file")
    found = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        try:
            level = float(line)
        except ValueError:
            raise ModelError(f"{path}:{number}: not one number") from None
        if not math.isfinite(level):
            raise ModelError(f"{path}:{number}: not finite")
        found.append(level)
    if not found:
        raise ModelError(f"{path}: no levels")
    return found


def write_source(sequence, path):
    """The staircase as vin_source about 0.6 V and the run's stop time, for the staircase deck to include.

    Each level is reached 1 ns after the rising edge before its falling edge, as in the model's testbench, and the
    run ends just after the rising edge that follows the last decision. Returns the stop time in seconds."""
    points = [f"0 {0.6 + sequence[0]:.9f}"]
    for index in range(1, len(sequence)):
        if sequence[index] != sequence[index - 1]:
            edge = index * PERIOD_NS
            points.append(f"{edge}n {0.6 + sequence[index - 1]:.9f} {edge + 1}n {0.6 + sequence[index]:.9f}")
    stop = len(sequence) * PERIOD_NS + 10
    lines = ["vin_source vin_s 0 pwl(" + points[0]] + [f"+ {point}" for point in points[1:]] + ["+ )"]
    lines.append(f".csparam staircase_stop = {stop}n")
    Path(path).write_text("\n".join(lines) + "\n")
    return stop * 1e-9


def follow(sequence, inputs, who):
    """Fails unless inputs are the staircase's levels, clock by clock."""
    if len(inputs) != len(sequence):
        raise ModelError(f"{who} made {len(inputs)} decisions on a staircase of {len(sequence)} levels")
    for index, (level, seen) in enumerate(zip(sequence, inputs)):
        if abs(level - seen) > INPUT_TOLERANCE:
            raise ModelError(f"{who} saw {seen * 1e3:.4f} mV at clock {index}, where the staircase is at "
                             f"{level * 1e3:.4f} mV")


def every_code(taken, who):
    """Fails unless (input, code) pairs hold every code from -8 to +7."""
    if missing := sorted(set(range(-8, 8)) - {code for _, code in taken}):
        raise ModelError(f"{who} never gave code {', '.join(map(str, missing))}")


# transistors

def thermometer_codes(table, vdd):
    """(input, code) for each decision of a thermometer table: the bits read at the rising edge after the falling
    edge that decided them, the input at that falling edge; the code is the count of ones less 8."""
    time = table["time"]
    falling = crossings(time, table["clk"], vdd / 2, rising=False)
    rising = crossings(time, table["clk"], vdd / 2, rising=True)
    taken = []
    for edge in falling:
        after = [moment for moment in rising if moment > edge]
        if not after:
            break
        ones = sum(value_at(time, table[f"t{k}"], after[0]) > vdd / 2 for k in range(1, 16))
        taken.append((value_at(time, table["input"], edge), ones - 8))
    if len(taken) < 2:
        raise ModelError("fewer than two decisions in the thermometer table")
    return taken


def transition_error(model_levels, transistor_levels, windows=None):
    """Largest difference of the 15 transition levels, in the transistors' mean LSB: (error, mean LSB).

    With the staircase's windows, the model's transitions must lie in theirs, and a transistor transition outside
    its window counts as at least WINDOW_LSB."""
    if sorted(model_levels) != list(CODES) or sorted(transistor_levels) != list(CODES):
        raise ModelError("both lists need transitions to codes -7 to +7")
    if windows is not None and sorted(windows) != list(CODES):
        raise ModelError("the windows need codes -7 to +7")
    mean = (transistor_levels[7] - transistor_levels[-7]) / 14
    if mean <= 0:
        raise ModelError("transistor transitions do not rise with the code")
    worst = 0.0
    for code in CODES:
        error = abs(model_levels[code] - transistor_levels[code]) / mean
        if windows is not None:
            low, high = windows[code]
            if not low <= model_levels[code] <= high:
                raise ModelError(f"the model's transition to code {code} lies outside its window, so the model run "
                                 "and its predicted levels disagree")
            # Past a window's edge the next sample is the next window's first level (or an end level), more than a
            # step away, so a transition there reads more than 0.3 model LSB from the model's. Merged windows are
            # read at the ramp's resolution throughout. The floor covers a transistor LSB larger than the model's.
            if not low <= transistor_levels[code] <= high:
                error = max(error, WINDOW_LSB)
        worst = max(worst, error)
    return worst, mean


def main(argv=None):
    """python3 -m soave.model: the model bench, run by signoff at one corner."""
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
        temp, vdd = float(os.environ["SIGNOFF_TEMP"]), float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as error:
        print(f"error: signoff's environment is incomplete ({error})", file=sys.stderr)
        return 2
    span = 48e-3 * (temp + KELVIN) / 300.15
    try:
        values = parameters(folder, header, netlist, temp, vdd)
        write_parameters(values, folder / "model.txt")
        sequence, windows = staircase(levels(values), 2 * span / RAMP_CLOCKS, span)
        write_levels(sequence, folder / "staircase.txt")
        stop = write_source(sequence, folder / "staircase.spice")

        rows = run_model(folder, folder / "model.txt", span, levels=folder / "staircase.txt", every=True)
        follow(sequence, [level for _, level, _, _ in rows[:len(sequence)]], "the model")
        taken = [(level, code) for _, level, code, ready in rows[:len(sequence)] if ready]
        every_code(taken, "the model")
        model = transitions(*zip(*taken))

        simulate("staircase", folder, header, netlist, timeout=3600)
        table = read_table(folder / "thermometer.txt", required=("time", "clk", "input") + tuple(f"t{k}" for k in range(1, 16)),
                           stop=stop)
        decided = thermometer_codes(table, vdd)
        follow(sequence, [level for level, _ in decided], "the transistors")
        every_code(decided, "the transistors")
        transistor = transitions(*zip(*decided))
        error, mean = transition_error(model, transistor, windows)
    except (ModelError, CodeError, noise.NoiseError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    for code in CODES:
        print(f"model_transition_mv = {model[code] * 1e3:.4f}")
        print(f"transistor_transition_mv = {transistor[code] * 1e3:.4f}")
    print(f"gain = {values['gain']:.4f}")
    print(f"swing_positive_v = {values['swing_positive']:.4f}")
    print(f"swing_negative_v = {values['swing_negative']:.4f}")
    print(f"scale = {values['scale']:.4f}")
    print(f"noise_uv = {values['noise_rms'] * 1e6:.2f}")
    print(f"wake_delay_ns = {values['wake_delay']:.1f}")
    print(f"wake_tau_ns = {values['wake_tau']:.1f}")
    print(f"mean_lsb_mv = {mean * 1e3:.4f}")
    print(f"transition_error_lsb = {error:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
