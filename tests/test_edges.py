import numpy as np
import pytest

from measure.edges import crossings
from measure.wrdata import DataError

# two 40 ns clock periods with 1 ns edges, rising at 10 and 50 ns, falling at 30 and 70 ns
TIME = np.array([0, 10, 11, 30, 31, 50, 51, 70, 71, 80]) * 1e-9
CLOCK = np.array([0, 0, 1, 1, 0, 0, 1, 1, 0, 0], dtype=float)


def test_rising_edges_at_half_swing():
    assert crossings(TIME, CLOCK, 0.5) == pytest.approx([10.5e-9, 50.5e-9], abs=1e-15)


def test_falling_edges_are_not_rising_ones():
    assert crossings(TIME, CLOCK, 0.5, rising=False) == pytest.approx([30.5e-9, 70.5e-9], abs=1e-15)


def test_interpolated_between_samples():
    assert crossings(TIME, CLOCK, 0.25) == pytest.approx([10.25e-9, 50.25e-9], abs=1e-15)


def test_no_edge_gives_none():
    assert crossings(TIME, np.zeros_like(TIME), 0.5).size == 0


@pytest.mark.parametrize("time, signal", [
    ([0.0], [1.0]),
    ([0.0, 1.0, 2.0], [1.0, 1.0]),
    ([0.0, 2.0, 1.0], [0.0, 1.0, 0.0]),
    ([0.0, 1.0, 2.0], [0.0, float("nan"), 1.0]),
])
def test_garbled_input_fails(time, signal):
    with pytest.raises(DataError):
        crossings(time, signal, 0.5)
