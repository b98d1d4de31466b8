import numpy as np

from measure.wrdata import DataError, record


def average(time, signal, begin, end):
    """Mean of the piecewise-linear `signal` from `begin` to `end`."""
    time, signal = record(time, signal, "average")
    if not time[0] <= begin < end <= time[-1]:
        raise DataError(f"average: the window {begin:.6g} to {end:.6g} s is not inside the record {time[0]:.6g} to {time[-1]:.6g} s")
    inside = (time > begin) & (time < end)
    instants = np.concatenate(([begin], time[inside], [end]))
    return np.trapezoid(np.interp(instants, time, signal), instants) / (end - begin)


def burst_charge(time, current, edges):
    """Charge per period above the quiet current, over the periods between successive `edges`.

    The quiet current is the mean over the last quarter of each period, where
    the burst that follows an edge must have ended.
    """
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or edges.size < 2 or np.any(np.diff(edges) <= 0):
        raise DataError("burst: two or more increasing edges are needed")
    periods = np.diff(edges)
    if periods.max() - periods.min() > 0.01 * periods.mean():
        raise DataError("burst: the edges are not evenly spaced")
    total = average(time, current, edges[0], edges[-1]) * periods.mean()
    quiet = np.mean([average(time, current, start + 0.75 * period, start + period)
                     for start, period in zip(edges[:-1], periods)])
    return total - quiet * periods.mean()
