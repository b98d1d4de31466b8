import numpy as np

from measure.periods import average
from measure.wrdata import DataError, record


def settle_time(time, signal, final, band, start):
    """Time after `start` from which `signal` stays within `band` of `final`.

    The crossing back into the band is interpolated between samples.  A signal
    that is already inside at `start` and stays there gives zero.
    """
    time, signal = record(time, signal, "settle")
    if not band > 0:
        raise DataError(f"settle: band must be positive, got {band}")
    if not time[0] <= start <= time[-1]:
        raise DataError(f"settle: start {start} lies outside the record {time[0]} to {time[-1]}")

    error = np.abs(signal - final)
    if error[-1] > band:
        raise DataError(f"settle: the signal ends {error[-1]:.4g} from its final value, outside the band {band:.4g}")

    outside = np.nonzero(error > band)[0]
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    fraction = (error[last] - band) / (error[last] - error[last + 1])
    entered = time[last] + fraction * (time[last + 1] - time[last])
    return max(0.0, entered - start)


# window of the level before a load edge
LEVEL_WINDOW = 0.5e-6


def dip(time, signal, edge, end, window=LEVEL_WINDOW):
    """How far `signal` falls below its mean over `window` before `edge`, from the edge to `end`.

    The lowest point is taken from the sample before the edge, so that a
    sample on the edge itself is seen. A signal that only rises gives zero.
    """
    time, signal = record(time, signal, "dip")
    if time[0] > edge - window:
        raise DataError("dip: the record starts too late for the level before the edge")
    before = average(time, signal, edge - window, edge)
    first = np.searchsorted(time, edge, side="right") - 1
    under = (np.arange(time.size) >= first) & (time <= end)
    if not under.any():
        raise DataError("dip: no sample from the edge to the end")
    return max(before - float(signal[under].min()), 0.0)
