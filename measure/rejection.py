import numpy as np

from measure.wrdata import DataError


def lowest(freq, supply, rail, low, high):
    """Lowest supply rejection in dB, 20 log10 |supply / rail|, from `low` to `high` Hz, with its frequency.

    The sweep must reach both ends of the band, so that a short sweep fails
    rather than reporting the minimum of what it happened to cover.
    """
    freq = np.asarray(freq, dtype=float)
    supply = np.asarray(supply, dtype=complex)
    rail = np.asarray(rail, dtype=complex)
    if freq.ndim != 1 or freq.shape != supply.shape or freq.shape != rail.shape or freq.size < 2:
        raise DataError("rejection: frequency, supply and rail must be equal 1-d arrays")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(supply)) and np.all(np.isfinite(rail))):
        raise DataError("rejection: points that are not finite")
    if np.any(np.diff(freq) <= 0):
        raise DataError("rejection: frequency does not increase")
    if not low < high or freq[0] > low * (1 + 1e-9) or freq[-1] < high * (1 - 1e-9):
        raise DataError(f"rejection: the sweep from {freq[0]:g} to {freq[-1]:g} Hz does not cover {low:g} to {high:g} Hz")
    if np.any(rail == 0):
        raise DataError("rejection: the rail's response is zero")

    band = (freq >= low * (1 - 1e-9)) & (freq <= high * (1 + 1e-9))
    rejection = 20 * np.log10(np.abs(supply[band] / rail[band]))
    index = int(np.argmin(rejection))
    return float(rejection[index]), float(freq[band][index])
