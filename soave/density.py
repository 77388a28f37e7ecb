"""DNL and INL by code density, and the converter's yield over drawn comparator offsets, on the real-number model."""

import concurrent.futures
import math
import random
from pathlib import Path

from .codes import CodeError
from .dnl import dnl, transitions
from .model import ModelError, levels, preamplifier, run_model, write_parameters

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


def draw_figures(values, folder, span, clocks=2048, noise_seed=None):
    """(worst |DNL| in LSB, missing codes) of one drawn converter, from the model and encoder on a slow ramp over
    +-span, noiseless unless a noise seed is given."""
    Path(folder).mkdir(parents=True, exist_ok=True)
    parameter_file = Path(folder) / "draw.txt"
    write_parameters(values if noise_seed is not None else dict(values, noise_rms=0.0), parameter_file)
    extra = () if noise_seed is None else (f"+noise_seed={noise_seed}",)
    taken = run_model(Path(folder), parameter_file, span, clocks=clocks + 20, start=1000.0, duration=100.0 * clocks,
                      extra=extra)
    missing = len(set(range(-8, 8)) - {code for _, code in taken})

    # a converter without an end code or a transition has no DNL, and counts as a miss
    try:
        steps, _ = dnl(transitions(*zip(*taken)))
    except CodeError:
        return math.inf, missing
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


# yield after calibration

def residual_offsets(values, sigmas, generator):
    """Offsets at the preamplifier output that move comparator k's threshold at VIN by a draw of sigmas[k].

    The residuals are measured at VIN, so the middle comparator's is drawn in full. Each moved threshold is taken
    back through the model's transfer, so an outer one moves by exactly its draw where the gain is compressed."""
    if sorted(sigmas) != list(range(1, 16)) or any(not sigma >= 0 for sigma in sigmas.values()):
        raise ModelError("need a sigma of zero or more for each of the comparators 1 to 15")
    nominal = levels(dict(values, **{f"offset{k}": 0.0 for k in range(1, 16)}))
    drawn = {}
    for k in range(1, 16):
        moved = nominal[k - 1] + generator.gauss(0.0, sigmas[k])
        drawn[f"offset{k}"] = preamplifier(moved, values["gain"], values["swing_positive"], values["swing_negative"]) \
            - values["scale"] * values[f"tap{k}"]
    return drawn


def _noisy_draws(work):
    folder, span, draws = work
    return [(index, draw_figures(values, folder, span, noise_seed=index + 1)) for index, values in draws]


def calibrated_share(values, sigmas, draws, seed, folder, span, jobs=1):
    """Share of converters with |DNL| within 0.5 LSB and no missing code when every comparator's threshold at VIN
    takes a seeded draw of its own residual sigma, and each draw's worst |DNL| and missing codes.

    Every draw runs on a noisy ramp, its noise from the seed of its own number. The draws are made before the runs,
    so the figures do not depend on jobs."""
    if not values.get("noise_rms", 0.0) > 0:
        raise ModelError("the model's noise is off (noise_rms is zero or missing)")
    generator = random.Random(seed)
    drawn = [(index, dict(values, **residual_offsets(values, sigmas, generator))) for index in range(draws)]
    jobs = max(1, min(jobs, draws))
    work = [(Path(folder) / f"slot{slot}", span, drawn[slot::jobs]) for slot in range(jobs)]
    with concurrent.futures.ProcessPoolExecutor(jobs) as pool:
        found = dict(pair for part in pool.map(_noisy_draws, work) for pair in part)
    found = [found[index] for index in range(draws)]
    good = sum(1 for largest, missing in found if largest <= 0.5 and missing == 0)
    return good / draws, found
