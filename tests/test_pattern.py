import numpy as np
import pytest

from measure.pattern import JOHNSON, errors, sample, strobe
from measure.wrdata import DataError


def repeated(times, shift=0):
    return [JOHNSON[(index + shift) % len(JOHNSON)] for index in range(times)]


@pytest.mark.parametrize("shift", range(10))
def test_right_pattern_at_any_phase(shift):
    assert errors(repeated(40, shift)) == 0


def test_one_flipped_bit():
    bits = repeated(40)
    bits[17] = 1 - bits[17]
    assert errors(bits) == 1


def test_stuck_output():
    assert errors([1] * 40) == 20
    assert errors([0] * 40) == 20


def test_skipped_clock_counts():
    bits = repeated(20) + repeated(20, shift=1)
    assert errors(bits) > 0


def test_other_loop_of_a_plain_counter():
    assert errors([1, 0, 1, 0, 0, 0, 1, 0, 1, 1] * 4) > 0


def test_undecided_bit_is_wrong():
    bits = repeated(40)
    bits[5] = None
    assert errors(bits) == 1


def test_too_few_bits_fail():
    with pytest.raises(DataError, match="fewer"):
        errors(repeated(19))


@pytest.mark.parametrize("bits", [[2] * 20, ["1"] * 20, [float("nan")] * 20])
def test_garbled_bits_fail(bits):
    with pytest.raises(DataError):
        errors(bits)


def test_pattern_without_both_levels_fails():
    with pytest.raises(DataError):
        errors([1] * 20, pattern=(1, 1))


def test_sample_levels():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    signal = np.array([0.0, 1.0, 0.5, 0.1])
    assert sample(time, signal, [0.1, 0.9, 2.0, 2.9], 0.3, 0.7) == [0, 1, None, 0]


def test_sample_outside_record_fails():
    with pytest.raises(DataError, match="outside"):
        sample([0.0, 1.0], [0.0, 1.0], [1.5], 0.3, 0.7)


def test_swapped_thresholds_fail():
    with pytest.raises(DataError, match="below"):
        sample([0.0, 1.0], [0.0, 1.0], [0.5], 0.7, 0.3)


@pytest.mark.parametrize("time, signal", [
    ([0.0], [1.0]),
    ([0.0, 1.0, 2.0], [1.0, 1.0]),
    ([0.0, 2.0, 1.0], [1.0, 1.0, 1.0]),
    ([0.0, 1.0, 2.0], [1.0, float("inf"), 1.0]),
])
def test_garbled_record_fails(time, signal):
    with pytest.raises(DataError):
        sample(time, signal, [0.5], 0.3, 0.7)


PERIOD = 40e-9


def counter(cycles, change=10e-9, rail=1.0):
    """A 25 MHz clock (high for the first half of each period) and a Q that
    takes the counter's next bit `change` after each rising edge."""
    time = np.arange(0.0, cycles * PERIOD, 0.5e-9)
    phase = np.mod(time, PERIOD)
    clock = np.where(phase < PERIOD / 2, rail, 0.0)
    clock[0] = 0.0
    index = np.floor(time / PERIOD).astype(int) - (phase < change)
    q = rail * np.array([JOHNSON[i % len(JOHNSON)] for i in index])
    return time, clock, q


def test_strobe_reads_q_after_each_rising_edge():
    time, clock, q = counter(40)
    bits = strobe(time, clock, q, 1.0)
    # rising edge k lies at k periods (edge 0 just after the first sample) and
    # Q holds bit k from 10 ns to 50 ns after it: edges 10 to 39 are read, and
    # a strobe on the falling edges, or one period late, would read bit k + 1
    assert bits == [JOHNSON[k % len(JOHNSON)] for k in range(10, 40)]
    assert errors(bits) == 0


def test_strobe_at_half_a_volt_rail():
    time, clock, q = counter(40, rail=0.5)
    assert errors(strobe(time, clock, q, 0.5)) == 0


def test_strobe_too_few_edges_fails():
    time, clock, q = counter(25)
    with pytest.raises(DataError, match="too few"):
        strobe(time, clock, q, 1.0)
