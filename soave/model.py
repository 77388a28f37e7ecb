"""Parameters of the real-number model from block runs, and its transition levels against a transistor ramp."""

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
RAMP_STOP = 27.1e-6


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

def run_model(folder, parameter_file, span, clocks=271, start=1200.0, duration=25600.0, extra=(), every=False):
    """Codes of the model and encoder on a rising ramp: (input, code) with READY high, or every row."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    program = folder / "model.vvp"
    bench = ROOT / "model" / "soave_model_ramp.sv"
    # a folder can outlive an edit of the sources, so an older program is compiled again
    if not program.exists() or program.stat().st_mtime < max(source.stat().st_mtime for source in [*SOURCES, bench]):
        done = subprocess.run(["iverilog", "-g2012", "-Wall", "-s", "soave_model_ramp", "-o", str(program),
                               *map(str, SOURCES), str(bench)], capture_output=True, text=True)
        if done.returncode != 0:
            raise ModelError(f"iverilog failed: {done.stderr.strip()[:300]}")
    out = folder / "model_codes.txt"
    done = subprocess.run(["vvp", "-n", str(program), f"+model={parameter_file}", f"+out={out}", f"+span={span:.9g}",
                           f"+clocks={clocks}", f"+start={start}", f"+duration={duration}", *extra],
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


# transistor ramp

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


def transition_error(model_levels, transistor_levels):
    """Largest difference of the 15 transition levels, in the transistors' mean LSB: (error, mean LSB)."""
    if sorted(model_levels) != list(CODES) or sorted(transistor_levels) != list(CODES):
        raise ModelError("both lists need transitions to codes -7 to +7")
    mean = (transistor_levels[7] - transistor_levels[-7]) / 14
    if mean <= 0:
        raise ModelError("transistor transitions do not rise with the code")
    worst = max(abs(model_levels[code] - transistor_levels[code]) for code in CODES)
    return worst / mean, mean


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
        model = transitions(*zip(*run_model(folder, folder / "model.txt", span)))

        simulate("ramp", folder, header, netlist, timeout=3600)
        table = read_table(folder / "thermometer.txt", required=("time", "clk", "input") + tuple(f"t{k}" for k in range(1, 16)),
                           stop=RAMP_STOP)
        transistor = transitions(*zip(*thermometer_codes(table, vdd)))
        error, mean = transition_error(model, transistor)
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
