"""DNL and INL by code density, and the converter's yield over drawn comparator offsets, on the real-number model."""

import random
from pathlib import Path

from .dnl import dnl, transitions
from .model import ModelError, run_model, write_parameters

INNER = range(-7, 7)
LEAST_HITS = 1000


def histogram(codes):
    counts = {code: 0 for code in range(-8, 8)}
    for code in codes:
        if code not in counts:
            raise ModelError(f"code {code} lies outside -8 to +7")
        counts[code] += 1
    return counts


def code_density(counts, least=LEAST_HITS):
    """(dnl, inl) of the inner codes -7 to +6 from the hits of a uniform ramp, in LSB.

    The end codes are open, so the mean LSB is the mean count of the 14 inner codes. INL at the upper transition
    of each inner code is the running sum of DNL, which ends at zero by that choice of mean."""
    if set(counts) != set(range(-8, 8)):
        raise ModelError("the histogram needs every code from -8 to +7")
    if counts[-8] == 0 or counts[7] == 0:
        raise ModelError("the ramp must reach both end codes")
    mean = sum(counts[code] for code in INNER) / len(INNER)
    if mean < least:
        raise ModelError(f"{mean:.0f} hits per code on average, fewer than {least}")
    steps = {code: counts[code] / mean - 1 for code in INNER}
    inl, total = {}, 0.0
    for code in INNER:
        total += steps[code]
        inl[code] = total
    return steps, inl


def run_density(parameter_file, folder, span, clocks, seed):
    """Code density of the model on a slow rising ramp over +-span, its noise drawn from seed."""
    extra = (f"+noise_seed={seed}",)
    taken = run_model(folder, parameter_file, span, clocks=clocks + 20, start=1000.0, duration=100.0 * clocks,
                      extra=extra)
    return histogram(code for _, code in taken)


# mismatch yield

def draw_offsets(values, latch_sigma, preamp_sigma, generator):
    """Comparator offsets at the preamplifier output for one converter.

    Each latch draws its own offset. The middle latch takes both outputs, so its offset at the output halves. The
    preamplifier's own offset moves every threshold by the same input step."""
    common = values["gain"] * generator.gauss(0.0, preamp_sigma)
    drawn = {}
    for k in range(1, 16):
        sigma = latch_sigma / 2 if k == 8 else latch_sigma
        drawn[f"offset{k}"] = generator.gauss(0.0, sigma) - common
    return drawn


def draw_figures(values, folder, span, clocks=2048):
    """(worst |DNL| in LSB, missing codes) of one drawn converter, from the model and encoder on a slow noiseless
    ramp over +-span."""
    Path(folder).mkdir(parents=True, exist_ok=True)
    parameter_file = Path(folder) / "draw.txt"
    write_parameters(dict(values, noise_rms=0.0), parameter_file)
    taken = run_model(Path(folder), parameter_file, span, clocks=clocks + 20, start=1000.0, duration=100.0 * clocks)
    missing = len(set(range(-8, 8)) - {code for _, code in taken})
    steps, _ = dnl(transitions(*zip(*taken)))
    return max(abs(step) for step in steps), missing


def yield_share(values, latch_sigma, preamp_sigma, draws, seed, folder, span):
    """Share of converters with |DNL| within 0.5 LSB and with no missing code over seeded draws, and each draw's
    worst |DNL| and missing codes."""
    generator = random.Random(seed)
    found = []
    for _ in range(draws):
        drawn = dict(values, **draw_offsets(values, latch_sigma, preamp_sigma, generator))
        found.append(draw_figures(drawn, folder, span))
    good = sum(1 for largest, missing in found if largest <= 0.5 and missing == 0)
    return good / draws, found
