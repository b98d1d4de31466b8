import numpy as np

from measure.wrdata import DataError


def crossings(time, signal, level, rising=True):
    """Times at which `signal` crosses `level` upwards (or downwards), interpolated between samples."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.ndim != 1 or time.shape != signal.shape or time.size < 2:
        raise DataError("edges: time and signal must be equal 1-d arrays of two or more samples")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(signal))):
        raise DataError("edges: samples that are not finite")
    if np.any(np.diff(time) <= 0):
        raise DataError("edges: time does not increase")

    # a sample exactly on the level counts with the side it leaves to
    above = signal > level if rising else signal < level
    index = np.nonzero(~above[:-1] & above[1:])[0]
    before, after = signal[index], signal[index + 1]
    fraction = (level - before) / (after - before)
    return time[index] + fraction * (time[index + 1] - time[index])
