# ============================================================================
# noise_spectra.py   Synthetic spectra for the noise-bench script
# ============================================================================
import math

import numpy as np


def grid(first, last, per_decade):
    points = round(per_decade * math.log10(last / first)) + 1
    return first * 10.0 ** (np.arange(points) / per_decade)


def lorentzian(frequency, rms, corner):
    """Density whose area is rms^2, for a single pole at corner."""
    return np.sqrt(rms ** 2 * 2 / (math.pi * corner) / (1 + (frequency / corner) ** 2))


def write_spectrum(path, frequency, columns):
    with open(path, "w") as handle:
        handle.write(" ".join(["frequency", *columns]) + "\n")
        for index, value in enumerate(frequency):
            handle.write(" ".join(f"{number:.10e}" for number in [value, *(c[index] for c in columns.values())]))
            handle.write("\n")
