"""Integrated input-referred noise and noise figure against a resistive source."""

import math
import sys
from pathlib import Path

BOLTZMANN = 1.380649e-23
KELVIN = 273.15
BAND = (100e3, 10e6)


class NoiseError(ValueError):
    pass


def read_spectrum(path, column=1):
    """Frequency and density (V/sqrt(Hz)) from an ngspice wrdata file of the noise plot."""
    path = Path(path)
    if not path.is_file():
        raise NoiseError(f"{path}: no such spectrum file")
    freq, density = [], []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        try:
            values = [float(word) for word in line.split()]
        except ValueError:
            raise NoiseError(f"{path}:{number}: not a row of numbers: {line.strip()[:60]!r}") from None
        if len(values) < 2 * column:
            raise NoiseError(f"{path}:{number}: {len(values)} columns, expected at least {2 * column}")
        freq.append(values[2 * column - 2])
        density.append(values[2 * column - 1])
    if len(freq) < 3:
        raise NoiseError(f"{path}: {len(freq)} points, too few to integrate")
    return freq, density


def integrate(freq, density, band=BAND):
    """Integral of density squared over the band (V^2), by trapezoids in log frequency.

    The sweep must cover the band, so a truncated run fails instead of integrating less."""
    low, high = band
    if any(b <= a for a, b in zip(freq, freq[1:])):
        raise NoiseError("frequencies must rise")
    if freq[0] > low * (1 + 1e-6) or freq[-1] < high * (1 - 1e-6):
        raise NoiseError(f"spectrum spans {freq[0]:g} to {freq[-1]:g} Hz, short of {low:g} to {high:g} Hz")
    if any(not math.isfinite(value) or value < 0 for value in density):
        raise NoiseError("density has a negative or non-finite point")
    points = [(f, v * v * f) for f, v in zip(freq, density) if low * (1 - 1e-6) <= f <= high * (1 + 1e-6)]
    total = 0.0
    for (f0, g0), (f1, g1) in zip(points, points[1:]):
        total += 0.5 * (g0 + g1) * math.log(f1 / f0)
    return total


def source_noise(resistance, temp_c, band=BAND):
    return 4 * BOLTZMANN * (temp_c + KELVIN) * resistance * (band[1] - band[0])


def noise_figure_db(total_v2, resistance, temp_c, band=BAND):
    if total_v2 <= 0:
        raise NoiseError("integrated noise must be positive")
    return 10 * math.log10(total_v2 / source_noise(resistance, temp_c, band))


def main(argv=None):
    """python3 -m soave.noise SPECTRUM TEMP_C [RESISTANCE] [NAME]: prints NAME = figure in dB."""
    args = list(sys.argv[1:] if argv is None else argv)
    if len(args) not in (2, 3, 4):
        print("usage: python3 -m soave.noise SPECTRUM TEMP_C [RESISTANCE] [NAME]", file=sys.stderr)
        return 2
    try:
        freq, density = read_spectrum(args[0])
        figure = noise_figure_db(integrate(freq, density), float(args[2]) if len(args) > 2 else 600.0, float(args[1]))
    except (NoiseError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"{args[3] if len(args) > 3 else 'nf_db'} = {figure:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
