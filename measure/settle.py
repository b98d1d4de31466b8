import numpy as np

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
