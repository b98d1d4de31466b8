import numpy as np

from measure.wrdata import DataError


def _check(freq, response):
    freq = np.asarray(freq, dtype=float)
    response = np.asarray(response, dtype=complex)
    if freq.ndim != 1 or freq.shape != response.shape or freq.size < 3:
        raise DataError("loop: frequency and response must be equal 1-d arrays of three or more points")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(response))):
        raise DataError("loop: points that are not finite")
    if np.any(freq <= 0) or np.any(np.diff(freq) <= 0):
        raise DataError("loop: frequency must be positive and increasing")
    return freq, response


def unity_crossings(freq, loop_gain):
    """Frequencies and phases (degrees, unwrapped from the first point) where |T| passes 1."""
    freq, loop_gain = _check(freq, loop_gain)
    magnitude = np.log10(np.abs(loop_gain))
    phase = np.degrees(np.unwrap(np.angle(loop_gain)))
    logf = np.log10(freq)
    crossings = []
    for index in np.nonzero(np.sign(magnitude[:-1]) != np.sign(magnitude[1:]))[0]:
        fraction = magnitude[index] / (magnitude[index] - magnitude[index + 1])
        crossings.append((
            10 ** (logf[index] + fraction * (logf[index + 1] - logf[index])),
            phase[index] + fraction * (phase[index + 1] - phase[index]),
        ))
    return crossings


def phase_margin(freq, loop_gain):
    """Worst phase margin in degrees over every unity crossing, with its frequency.

    The loop gain is T = -(returned / injected), positive and real at low
    frequency for a stable negative-feedback loop, so the margin at a crossing
    is 180 degrees plus the phase of T there.
    """
    freq, loop_gain = _check(freq, loop_gain)
    if loop_gain[0].real <= 0 or abs(loop_gain[0]) <= 1:
        raise DataError("loop: the loop gain at the lowest frequency is not a positive gain above one")
    crossings = unity_crossings(freq, loop_gain)
    if not crossings:
        raise DataError("loop: the loop gain never crosses unity in the sweep")
    margins = [(180.0 + phase, frequency) for frequency, phase in crossings]
    return min(margins)


def pole_frequency(freq, response):
    """First frequency where the response lags its lowest-frequency phase by 45 degrees.

    The phase, not the magnitude, is used because the rail's response to the
    follower's gate peaks above its pole at high load.
    """
    freq, response = _check(freq, response)
    lag = -np.degrees(np.unwrap(np.angle(response / response[0])))
    beyond = np.nonzero(lag >= 45)[0]
    if beyond.size == 0:
        raise DataError("pole: the response never lags 45 degrees within the sweep")
    index = beyond[0]
    fraction = (45 - lag[index - 1]) / (lag[index] - lag[index - 1])
    logf = np.log10(freq)
    return 10 ** (logf[index - 1] + fraction * (logf[index] - logf[index - 1]))
