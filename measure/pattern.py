import numpy as np

from measure.edges import crossings
from measure.wrdata import DataError, record

# Q of a five-bit johnson counter, one full cycle
JOHNSON = (1, 1, 1, 1, 1, 0, 0, 0, 0, 0)
# Q is read late in the period, 4 ns before the next clock edge, since at
# ss_cold the flip-flops' clock-to-output runs from 25 to 39 ns near 1.0 V
STROBE_LEAD = 4e-9
# the counter corrects any state within ten clocks
FIRST_CHECKED_EDGE = 10


def sample(time, signal, instants, low, high):
    """Logic levels at `instants`: 1 above `high`, 0 below `low`, None in between."""
    time, signal = record(time, signal, "pattern")
    instants = np.asarray(instants, dtype=float)
    if not low < high:
        raise DataError(f"pattern: the low threshold {low} is not below the high one {high}")
    if instants.size and (instants.min() < time[0] or instants.max() > time[-1]):
        raise DataError("pattern: a sampling instant lies outside the record")
    levels = np.interp(instants, time, signal)
    return [1 if level > high else 0 if level < low else None for level in levels]


def errors(bits, pattern=JOHNSON):
    """Bits that differ from `pattern` repeated, at the phase that fits best.

    An undecided bit (None) is always wrong.  At least two whole repeats are
    needed, since fewer can't tell a wrong sequence from a shifted one.
    """
    pattern = tuple(pattern)
    if len(set(pattern)) != 2 or not set(pattern) <= {0, 1}:
        raise DataError(f"pattern: {pattern} must hold both 0 and 1 and nothing else")
    bits = list(bits)
    if any(bit not in (0, 1, None) for bit in bits):
        raise DataError("pattern: bits must be 0, 1 or None")
    if len(bits) < 2 * len(pattern):
        raise DataError(f"pattern: {len(bits)} bits are fewer than two repeats of {len(pattern)}")
    length = len(pattern)
    return min(sum(bit != pattern[(index + shift) % length] for index, bit in enumerate(bits))
               for shift in range(length))


def period(edges):
    """Mean period of evenly spaced clock `edges`.

    Every period must lie within 5 % of the mean, which allows for edges
    placed between samples and still fails a missing or an extra edge.
    """
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or edges.size < 2:
        raise DataError("pattern: two or more clock edges are needed for the period")
    periods = np.diff(edges)
    mean = periods.mean()
    if periods.min() <= 0 or np.abs(periods - mean).max() > 0.05 * mean:
        raise DataError(f"pattern: clock periods from {periods.min():.6g} to {periods.max():.6g} s are not even")
    return mean


def instants(time, clock, rail, lead=STROBE_LEAD, skip=FIRST_CHECKED_EDGE):
    """Strobe instants `lead` before the next rising clock edge, from edge `skip` on.

    The clock swings to `rail` and its edges are taken at half of it.  The
    next edge is placed one measured period on, so the last edge of the record
    gets its strobe too where the record reaches it.
    """
    edges = crossings(time, clock, rail / 2)
    if edges.size < skip + 2 * len(JOHNSON):
        raise DataError(f"pattern: {edges.size} clock edges, too few to check the pattern")
    length = period(edges)
    if not 0 < lead < length / 2:
        raise DataError(f"pattern: a strobe {lead:.6g} s before the edge does not fit a {length:.6g} s period")
    strobes = edges[skip:] + length - lead
    return strobes[strobes <= time[-1]]


def strobe(time, clock, q, rail, lead=STROBE_LEAD, skip=FIRST_CHECKED_EDGE):
    """Q's logic levels at the strobe instants, 1 above 70 % of `rail` and 0 below 30 %."""
    return sample(time, q, instants(time, clock, rail, lead, skip), 0.3 * rail, 0.7 * rail)
