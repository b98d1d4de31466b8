import numpy as np
import pytest

from measure.pattern import JOHNSON, errors, instants, period, sample, strobe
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


def clocked(cycles, length, high, change, rail=1.0, step=0.5e-9):
    """A clock of period `length`, high for `high` of it, and a Q that takes
    the counter's next bit `change` after each rising edge."""
    samples = round(length / step)
    count = np.arange(cycles * samples)
    phase = count % samples
    clock = np.where((phase > 0) & (phase <= round(high / step)), rail, 0.0)
    index = count // samples - (phase < round(change / step))
    q = rail * np.array([JOHNSON[i % len(JOHNSON)] for i in index])
    return count * step, clock, q


@pytest.mark.parametrize("length", [40e-9, 200e-9])
def test_strobe_instants_from_the_measured_period(length):
    # edge k rises from the sample at k periods to the next, so it crosses half a step later
    time, clock, _ = clocked(40, length, 0.5 * length, 0.6 * length)
    expected = np.arange(10, 40) * length + 0.25e-9 + length - 4e-9
    assert instants(time, clock, 1.0) == pytest.approx(expected, abs=0.01e-9)


@pytest.mark.parametrize("length", [40e-9, 200e-9])
def test_strobe_reads_bit_before_the_next_edge(length):
    # Q holds bit k from 0.6 to 1.6 periods after edge k and the clock falls at
    # 0.75 periods, so a strobe taken from the falling edge, a period late, at
    # twice or half the period, or at a fixed 36 ns reads another bit
    time, clock, q = clocked(40, length, 0.75 * length, 0.6 * length)
    bits = strobe(time, clock, q, 1.0)
    assert bits == [JOHNSON[k % len(JOHNSON)] for k in range(10, 10 + len(bits))]
    assert len(bits) == 30
    assert errors(bits) == 0


def test_strobe_reads_before_the_edge_and_not_after():
    # Q changes 1 ns after each edge, so a strobe 4 ns after the next edge reads bit k + 1
    time, clock, q = clocked(40, 200e-9, 100e-9, 1e-9, step=0.25e-9)
    assert strobe(time, clock, q, 1.0) == [JOHNSON[k % len(JOHNSON)] for k in range(10, 40)]


def test_period_of_even_edges():
    assert period([1e-7, 3e-7, 5e-7, 7e-7]) == pytest.approx(2e-7, rel=1e-12)


@pytest.mark.parametrize("edges", [[1e-7], [], [1e-7, 3e-7, 5.5e-7], [3e-7, 1e-7, -1e-7], [[1e-7, 3e-7]]])
def test_uneven_or_too_few_edges_fail(edges):
    with pytest.raises(DataError):
        period(edges)


def test_missing_clock_edge_fails():
    time, clock, q = clocked(40, 200e-9, 100e-9, 120e-9)
    clock[(time > 3.99e-6) & (time < 4.11e-6)] = 0.0
    with pytest.raises(DataError, match="not even"):
        strobe(time, clock, q, 1.0)


def test_flat_clock_fails():
    time, _, q = clocked(40, 200e-9, 100e-9, 120e-9)
    with pytest.raises(DataError, match="too few"):
        strobe(time, np.zeros_like(time), q, 1.0)


@pytest.mark.parametrize("lead", [0.0, -4e-9, 100e-9])
def test_lead_outside_the_period_fails(lead):
    time, clock, q = clocked(40, 200e-9, 100e-9, 120e-9)
    with pytest.raises(DataError, match="does not fit"):
        strobe(time, clock, q, 1.0, lead=lead)


def test_garbled_clock_fails():
    time, clock, q = clocked(40, 200e-9, 100e-9, 120e-9)
    clock[100] = float("nan")
    with pytest.raises(DataError, match="not finite"):
        strobe(time, clock, q, 1.0)


def test_q_of_another_length_fails():
    time, clock, q = clocked(40, 200e-9, 100e-9, 120e-9)
    with pytest.raises(DataError, match="equal"):
        strobe(time, clock, q[:-1], 1.0)
