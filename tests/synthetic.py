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
