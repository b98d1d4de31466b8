import numpy as np

from measure.wrdata import DataError, record

POINTS = 2**18


def tone(time, signal, frequency, start, periods, points=POINTS):
    """Complex amplitude of the `frequency` component over whole `periods` from `start`.

    The record is resampled onto `points` uniform instants and its mean removed
    before the single-bin DFT.  The result is the peak amplitude, with the phase
    of a cosine that starts at `start`.  With a power of two for `points`, the
    harmonics of a clock of N whole periods in the window alias only onto bins
    that are multiples of the largest power of two dividing N, so they miss
    the tone's bin whenever N holds more factors of two than `periods` does
    (1000 clock periods against 2 tone periods on the switching_10k bench).
    """
    time, signal = record(time, signal, "tone")
    if not frequency > 0:
        raise DataError(f"tone: frequency must be positive, got {frequency}")
    if periods != int(periods) or periods < 1:
        raise DataError(f"tone: the window must hold a whole number of periods, got {periods}")
    periods = int(periods)
    if points < 8 * periods:
        raise DataError(f"tone: {points} points are too few for {periods} periods")

    end = start + periods / frequency
    # allow for rounding of the simulator's last time point
    slack = 1e-9 / frequency
    if start < time[0] or end > time[-1] + slack:
        raise DataError(f"tone: the window {start:.6g} to {end:.6g} s is not inside the record {time[0]:.6g} to {time[-1]:.6g} s")

    instants = start + np.arange(points) * (end - start) / points
    samples = np.interp(instants, time, signal)
    samples -= samples.mean()
    phase = np.exp(-2j * np.pi * periods * np.arange(points) / points)
    return 2 * np.dot(samples, phase) / points
