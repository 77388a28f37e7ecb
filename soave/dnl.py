"""Transition levels and DNL of the 16-code window from a slow ramp."""

import sys

from .codes import CodeError, read_table, ready_samples

CODES = range(-7, 8)


def transitions(inputs, codes):
    """{code: input level at which the output first reaches that code}, by counting samples below it.

    The samples are sorted by input, so rising and falling ramps give the same list. Both end codes must be reached."""
    pairs = sorted(zip(inputs, codes))
    if not pairs or pairs[0][1] != -8 or max(code for _, code in pairs) != 7:
        raise CodeError("the ramp must reach both end codes, -8 and +7")
    levels = {}
    for code in CODES:
        below = sum(1 for _, value in pairs if value < code)
        if not 0 < below < len(pairs):
            raise CodeError(f"no transition found to code {code}")
        levels[code] = 0.5 * (pairs[below - 1][0] + pairs[below][0])
    return levels


def dnl(levels):
    """Steps between the 15 transitions against their mean: (dnl per step, mean step)."""
    table = dict(levels)
    if sorted(table) != list(CODES):
        raise CodeError(f"need transitions to codes -7 to +7, got {sorted(table)}")
    ordered = [table[code] for code in CODES]
    steps = [b - a for a, b in zip(ordered, ordered[1:])]
    mean = (ordered[-1] - ordered[0]) / len(steps)
    if mean <= 0:
        raise CodeError("transitions do not rise with the code")
    return [step / mean - 1 for step in steps], mean


def centre(levels):
    """The transition to code 0, comparator 8's, which sits at zero input on an ideal converter."""
    table = dict(levels)
    if 0 not in table:
        raise CodeError("no transition to code 0")
    return table[0]


def main(argv=None):
    """python3 -m soave.dnl TABLE VDD STOP: prints the 15 transition_mv, dnl_lsb for each of the 14 steps,
    mean_lsb_mv and centre_mv."""
    args = list(sys.argv[1:] if argv is None else argv)
    if len(args) != 3:
        print("usage: python3 -m soave.dnl TABLE VDD STOP", file=sys.stderr)
        return 2
    try:
        taken = ready_samples(read_table(args[0], float(args[2])), float(args[1]))
        levels = transitions([sample[3] for sample in taken], [sample[1] for sample in taken])
        steps, mean = dnl(levels)
    except (CodeError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for code in CODES:
        print(f"transition_mv = {levels[code] * 1e3:.4f}")
    for step in steps:
        print(f"dnl_lsb = {step:.4f}")
    print(f"mean_lsb_mv = {mean * 1e3:.4f}")
    print(f"centre_mv = {centre(levels) * 1e3:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
