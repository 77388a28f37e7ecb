"""Hand-made converter waveforms with known answers, written as ngspice's wrdata would."""

PERIOD = 100e-9
VDD = 1.8


def table(path, codes, inputs=None, ready_from=0, en_rise=None, stop=None):
    """One code per clock: code n, for inputs[n] held through period n, is registered at the rising edge n x PERIOD + 100 ns.

    Clock as in the benches: high for the first half of each period, falling at 50 ns."""
    inputs = inputs or [0.0] * len(codes)
    rows = ["time v(clk) v(en) v(ready) v(code0) v(code1) v(code2) v(code3) input"]
    step = 1e-9
    count = len(codes)
    end = stop if stop is not None else (count + 1) * PERIOD + 60e-9
    steps = int(round(end / step))
    for index in range(steps + 1):
        time = index * step
        phase = (time % PERIOD) / PERIOD
        clock = VDD if phase < 0.5 else 0.0
        edge = int((time - 100e-9) // PERIOD) if time >= 100e-9 else -1
        code = codes[min(max(edge, 0), count - 1)]
        word = code & 0xF
        ready = VDD if edge >= ready_from else 0.0
        en = VDD if en_rise is None or time >= en_rise else 0.0
        sample = int(time // PERIOD)
        value = inputs[min(max(sample, 0), count - 1)]
        bits = [VDD if word >> k & 1 else 0.0 for k in range(4)]
        rows.append(" ".join(f"{x:.6e}" for x in [time, clock, en, ready, *bits, value]))
    path.write_text("\n".join(rows) + "\n")
    return path


def thermometer(code):
    """Latch outputs T1 to T15 for a code with no bubble."""
    return [1] * (code + 8) + [0] * (7 - code)


def path_table(path, levels, codes, shift=55e-9, en_rise=None, rst_rise=21e-9):
    """Latch outputs and registered codes, one of each per clock.

    levels[n] (T1 to T15, as 0 or 1) is held from n x PERIOD + shift, so with the default it follows the decision at
    the falling edge of period n; codes[n] is registered at the rising edge (n + 1) x PERIOD and shows 2 ns later."""
    names = " ".join(f"v(xdut.t{k})" for k in range(1, 16))
    rows = [f"time v(clk) v(en) v(ready) v(code0) v(code1) v(code2) v(code3) input v(rst_n) {names}"]
    step = 1e-9
    steps = int(round((len(codes) + 1) * PERIOD / step)) + 60
    for index in range(steps + 1):
        time = index * step
        clock = VDD if (time % PERIOD) / PERIOD < 0.5 else 0.0
        level = levels[min(max(int((time - shift) // PERIOD), 0), len(levels) - 1)]
        edge = int((time - 2e-9) // PERIOD) - 1
        word = codes[min(edge, len(codes) - 1)] & 0xF if edge >= 0 else 0
        en = VDD if en_rise is None or time >= en_rise else 0.0
        rst = VDD if time >= rst_rise else 0.0
        bits = [VDD if word >> k & 1 else 0.0 for k in range(4)]
        values = [time, clock, en, 0.0, *bits, 0.0, rst, *(VDD * bit for bit in level)]
        rows.append(" ".join(f"{x:.6e}" for x in values))
    path.write_text("\n".join(rows) + "\n")
    return path
