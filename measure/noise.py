import math

import numpy as np

from measure.wrdata import DataError, record

BOLTZMANN = 1.380649e-23


def spectrum(frequency, density, what="noise"):
    """`frequency` and `density` as float arrays, checked as one noise spectrum."""
    frequency, density = record(frequency, density, what)
    if frequency[0] <= 0:
        raise DataError(f"{what}: frequency must be positive")
    if np.any(density <= 0):
        raise DataError(f"{what}: a density that is not positive")
    return frequency, density


def density_at(frequency, density, at, what="noise"):
    """Density at `at`, interpolated on log-log axes."""
    frequency, density = spectrum(frequency, density, what)
    if not frequency[0] <= at <= frequency[-1]:
        raise DataError(f"{what}: {at:g} Hz lies outside the spectrum {frequency[0]:g} to {frequency[-1]:g} Hz")
    return float(np.exp(np.interp(math.log(at), np.log(frequency), np.log(density))))


def integrated(frequency, density, low, high, what="noise"):
    """Root of the power density integrated from `low` to `high`.

    Between points the power density is taken as a power law, exact for white
    and 1/f noise alike, which is how the simulator sums its own total.
    """
    frequency, density = spectrum(frequency, density, what)
    if not frequency[0] <= low < high <= frequency[-1]:
        raise DataError(f"{what}: the band {low:g} to {high:g} Hz is not inside the spectrum {frequency[0]:g} to {frequency[-1]:g} Hz")
    inside = (frequency > low) & (frequency < high)
    points = np.concatenate(([low], frequency[inside], [high]))
    power = np.array([density_at(frequency, density, point, what) for point in points]) ** 2

    total = 0.0
    for f1, f2, s1, s2 in zip(points[:-1], points[1:], power[:-1], power[1:]):
        slope = math.log(s2 / s1) / math.log(f2 / f1)
        if abs(slope + 1) < 1e-9:
            total += s1 * f1 * math.log(f2 / f1)
        else:
            total += s1 * f1 / (slope + 1) * ((f2 / f1) ** (slope + 1) - 1)
    return math.sqrt(total)


def thermal_density(resistance, temperature_c):
    """Thermal noise density of a resistor, in V per root hertz."""
    if not (resistance > 0 and temperature_c > -273.15):
        raise DataError(f"thermal noise: resistance {resistance:g} and temperature {temperature_c:g} C are not physical")
    return math.sqrt(4 * BOLTZMANN * (temperature_c + 273.15) * resistance)
