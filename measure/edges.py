import numpy as np

from measure.wrdata import DataError, record


def crossings(time, signal, level, rising=True):
    """Times at which `signal` crosses `level` upwards (or downwards), interpolated between samples."""
    time, signal = record(time, signal, "edges")

    # a sample exactly on the level counts with the side it leaves to
    above = signal > level if rising else signal < level
    index = np.nonzero(~above[:-1] & above[1:])[0]
    before, after = signal[index], signal[index + 1]
    fraction = (level - before) / (after - before)
    return time[index] + fraction * (time[index + 1] - time[index])
