"""Codes read from an ngspice wrdata table, for the convert, ramp and wake benches."""

import bisect
import math
import sys
from pathlib import Path

COLUMNS = ("time", "clk", "en", "ready", "code0", "code1", "code2", "code3", "input")
THERMOMETER = tuple(f"xdut.t{k}" for k in range(1, 16))
PATH_COLUMNS = ("time", "clk", "en", "rst_n", "code0", "code1", "code2", "code3") + THERMOMETER
STEP_V = 1e-3


class CodeError(ValueError):
    pass


def read_table(path, stop=None, required=COLUMNS):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames, by name.

    Vector names are taken as ngspice writes them, v(name) or name. A run that ends short of stop fails."""
    path = Path(path)
    if not path.is_file():
        raise CodeError(f"{path}: no such table")
    rows = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not rows:
        raise CodeError(f"{path}: empty table")
    names = [name.lower().removeprefix("v(").removesuffix(")") for name in rows[0]]
    if missing := [name for name in required if name not in names]:
        raise CodeError(f"{path}: no column {', '.join(missing)} in the header {' '.join(rows[0])}")
    columns = {name: [] for name in names}
    for number, row in enumerate(rows[1:], 2):
        if len(row) != len(names):
            raise CodeError(f"{path}:{number}: {len(row)} fields, expected {len(names)}")
        try:
            values = [float(word) for word in row]
        except ValueError:
            raise CodeError(f"{path}:{number}: not a row of numbers") from None
        if not all(map(math.isfinite, values)):
            raise CodeError(f"{path}:{number}: a value is not finite")
        for name, value in zip(names, values):
            columns[name].append(value)
    time = columns["time"]
    if len(time) < 2 or any(b < a for a, b in zip(time, time[1:])):
        raise CodeError(f"{path}: time must rise over at least two rows")
    if stop is not None and time[-1] < stop * (1 - 1e-6):
        raise CodeError(f"{path}: the table ends at {time[-1]:.4g} s, before the run's end at {stop:.4g} s (truncated output)")
    return columns


def crossings(time, values, level, rising):
    """Times at which values cross level in one direction, by linear interpolation."""
    found = []
    for k in range(1, len(time)):
        before, after = values[k - 1] - level, values[k] - level
        if (before < 0 <= after) if rising else (before >= 0 > after):
            share = before / (before - after)
            found.append(time[k - 1] + share * (time[k] - time[k - 1]))
    return found


def value_at(time, values, when):
    if not time[0] <= when <= time[-1]:
        raise CodeError(f"no sample at {when:.4g} s")
    low, high = 0, len(time) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if time[middle] <= when:
            low = middle
        else:
            high = middle
    if time[high] == time[low]:
        return values[high]
    share = (when - time[low]) / (time[high] - time[low])
    return values[low] + share * (values[high] - values[low])


def signed_code(bits, vdd):
    word = sum((value > vdd / 2) << k for k, value in enumerate(bits))
    return word - 16 if word >= 8 else word


def samples(table, vdd):
    """(time, code, ready, input) at each falling clock edge.

    The code read at a falling edge was registered at the rising edge before it, from the latches' decision at the
    falling edge before that, so each code is paired with the input of the previous falling edge."""
    time = table["time"]
    edges = crossings(time, table["clk"], vdd / 2, rising=False)
    if len(edges) < 2:
        raise CodeError("fewer than two falling clock edges")
    found = []
    for previous, edge in zip(edges, edges[1:]):
        bits = [value_at(time, table[f"code{k}"], edge) for k in range(4)]
        found.append((edge, signed_code(bits, vdd), value_at(time, table["ready"], edge) > vdd / 2,
                      value_at(time, table["input"], previous)))
    return found


def ready_samples(table, vdd):
    taken = [sample for sample in samples(table, vdd) if sample[2]]
    if not taken:
        raise CodeError("READY never rose")
    return taken


def code_faults(codes):
    """Missing codes, reversals and wrong end codes of a rising ramp over the whole window."""
    missing = len(set(range(-8, 8)) - set(codes))
    reversals = sum(b < a for a, b in zip(codes, codes[1:]))
    ends = (codes[0] != -8) + (codes[-1] != 7)
    return missing + reversals + ends


def decoded(levels, vdd):
    """The encoder's code for latch outputs T1 to T15: three-input majority over {0, T, 1}, ones less 8."""
    padded = [True] + [level > vdd / 2 for level in levels] + [False]
    return sum(a + b + c >= 2 for a, b, c in zip(padded, padded[1:], padded[2:])) - 8


def code_path(table, vdd):
    """(faults, edges): rising clock edges at which the registered code differs from the latch outputs decoded.

    T is taken from the last row before the edge and the code at the next falling edge."""
    time = table["time"]
    falling = crossings(time, table["clk"], vdd / 2, rising=False)
    faults = edges = 0
    for edge in crossings(time, table["clk"], vdd / 2, rising=True):
        # Only edges with RST_N and EN high count. Before RST_N rises the register is held clear, and in
        # power-down the latches are not clocked, so their outputs hold what the operating point left.
        if value_at(time, table["rst_n"], edge) <= vdd / 2 or value_at(time, table["en"], edge) <= vdd / 2:
            continue
        read = next((fall for fall in falling if fall > edge), None)
        if read is None:
            break
        before = bisect.bisect_left(time, edge) - 1
        expected = decoded([table[name][before] for name in THERMOMETER], vdd)
        code = signed_code([value_at(time, table[f"code{k}"], read) for k in range(4)], vdd)
        edges += 1
        faults += code != expected
    if not edges:
        raise CodeError("no rising clock edge with RST_N and EN high and a code read after it")
    return faults, edges


def step_time(table, level=STEP_V):
    """First time the input leaves its starting value by more than level, or None."""
    start = table["input"][0]
    return next((when for when, value in zip(table["time"], table["input"]) if abs(value - start) > level), None)


def last_before_step(table, vdd, step):
    """The falling edge that reads the last code decided before the step."""
    falling = crossings(table["time"], table["clk"], vdd / 2, rising=False)
    return next((edge for edge in falling if edge >= step), falling[-1])


def wake(table, vdd, expected):
    """(wake_ns, ready_ns) from the last rising edge of EN.

    wake_ns runs to the rising clock edge that registered the first code of the unbroken run of correct codes
    that lasts to the end, or to the last code decided before the input steps; only codes after the first falling
    edge after EN count."""
    time = table["time"]
    rises = crossings(time, table["en"], vdd / 2, rising=True)
    if not rises:
        raise CodeError("EN never rose")
    start = rises[-1]
    taken = [sample for sample in samples(table, vdd) if sample[0] > start]
    if (step := step_time(table)) is not None:
        cut = last_before_step(table, vdd, step)
        taken = [sample for sample in taken if sample[0] <= cut]
    falling = crossings(time, table["clk"], vdd / 2, rising=False)
    first_fall = next((edge for edge in falling if edge > start), None)
    taken = [sample for sample in taken if first_fall is not None and sample[0] > first_fall]
    if len(taken) < 3:
        raise CodeError("fewer than three codes after EN rose")
    if taken[-1][1] != expected:
        raise CodeError(f"the last code is {taken[-1][1]}, not {expected}: no wake-up within the run")
    first = len(taken) - 1
    while first > 0 and taken[first - 1][1] == expected:
        first -= 1
    rising = [edge for edge in crossings(time, table["clk"], vdd / 2, rising=True) if edge < taken[first][0]]
    ready = [edge for edge in crossings(time, table["ready"], vdd / 2, rising=True) if edge > start]
    if not ready:
        raise CodeError("READY never rose after EN")
    return (rising[-1] - start) * 1e9, (ready[0] - start) * 1e9


def outer(table, vdd):
    """(first, settled): the code registered where READY rose and the last code of the run, after the input steps.

    The settled code must be an outer one, at least 5 from the centre, and the first must have been decided after
    the step."""
    time = table["time"]
    step = step_time(table)
    if step is None:
        raise CodeError("the input never steps")
    rises = crossings(time, table["en"], vdd / 2, rising=True)
    if not rises:
        raise CodeError("EN never rose")
    ready = [sample for sample in samples(table, vdd) if sample[0] > rises[-1] and sample[2]]
    if not ready:
        raise CodeError("READY never rose after EN")
    if ready[0][0] <= last_before_step(table, vdd, step):
        raise CodeError(f"the first code after READY was decided before the input stepped at {step:.4g} s")
    first, settled = ready[0][1], ready[-1][1]
    if abs(settled) < 5:
        raise CodeError(f"the settled code {settled} is not an outer code")
    return first, settled


def main(argv=None):
    """python3 -m soave.codes convert|wake|path TABLE VDD STOP [EXPECTED]"""
    args = list(sys.argv[1:] if argv is None else argv)
    try:
        if len(args) < 4 or args[0] not in ("convert", "wake", "path"):
            print("usage: python3 -m soave.codes convert|wake|path TABLE VDD STOP [EXPECTED]", file=sys.stderr)
            return 2
        vdd, stop = float(args[2]), float(args[3])
        table = read_table(args[1], stop, PATH_COLUMNS if args[0] == "path" else COLUMNS)
        if args[0] == "convert":
            codes = [sample[1] for sample in ready_samples(table, vdd)]
            print(f"codes_read = {len(codes)}")
            print(f"code_faults = {code_faults(codes)}")
        elif args[0] == "path":
            faults, edges = code_path(table, vdd)
            print(f"code_path_edges = {edges}")
            print(f"code_path_faults = {faults}")
        else:
            wake_ns, ready_ns = wake(table, vdd, int(args[4]) if len(args) > 4 else -1)
            first, settled = outer(table, vdd)
            print(f"wake_ns = {wake_ns:.2f}")
            print(f"ready_ns = {ready_ns:.2f}")
            print(f"outer_first_code = {first}")
            print(f"outer_code = {settled}")
            print(f"outer_code_faults = {int(first != settled)}")
    except (CodeError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
