import numpy as np

from measure.edges import crossings
from measure.wrdata import DataError, record

# Q of a five-bit johnson counter, one full cycle
JOHNSON = (1, 1, 1, 1, 1, 0, 0, 0, 0, 0)
# Q is read 4 ns before the next 25 MHz edge, since under a burst at ss_cold
# the rail's dip stretches clock-to-output to about 32 ns
STROBE_DELAY = 36e-9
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


def strobe(time, clock, q, rail, delay=STROBE_DELAY, skip=FIRST_CHECKED_EDGE):
    """Q's logic levels `delay` after each rising clock edge, from edge `skip` on.

    The clock and Q swing to `rail`; the clock's edges are taken at half of
    it, Q's levels at 30 and 70 % of it.  Fewer edges than `skip` and two
    repeats of the counter's cycle fail.
    """
    edges = crossings(time, clock, rail / 2)
    if edges.size < skip + 2 * len(JOHNSON):
        raise DataError(f"pattern: {edges.size} clock edges, too few to check the pattern")
    instants = edges[skip:] + delay
    return sample(time, q, instants[instants <= time[-1]], 0.3 * rail, 0.7 * rail)
