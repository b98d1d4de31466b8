import numpy as np
import pytest

from measure.periods import average, burst_charge
from measure.wrdata import DataError

PERIOD = 40e-9


def bursts(periods=20, quiet=0.5e-3, burst=7e-3, edge=1e-9):
    """A load current of `quiet` plus `burst` over the first half of each period, with linear edges."""
    starts = np.arange(periods) * PERIOD
    corners = (starts[:, None] + np.array([0, edge, PERIOD / 2, PERIOD / 2 + edge])).ravel()
    time = np.append(corners, periods * PERIOD)
    current = np.append(np.tile([quiet, quiet + burst, quiet + burst, quiet], periods), quiet)
    return time, current, starts


def test_average_of_sine_over_whole_periods():
    time = np.linspace(0, 3e-6, 3001)
    signal = 1.0 + 0.1 * np.sin(2 * np.pi * 1e6 * time)
    assert average(time, signal, 0.5e-6, 2.5e-6) == pytest.approx(1.0, abs=1e-6)


def test_average_of_ramp_between_samples():
    assert average([0.0, 1.0], [0.0, 1.0], 0.2, 0.6) == pytest.approx(0.4)


def test_average_window_outside_record_fails():
    with pytest.raises(DataError, match="not inside"):
        average([0.0, 1.0], [0.0, 1.0], 0.5, 1.5)


def test_average_empty_window_fails():
    with pytest.raises(DataError):
        average([0.0, 1.0], [0.0, 1.0], 0.6, 0.2)


def test_burst_charge_of_known_bursts():
    time, current, starts = bursts()
    # 7 mA for 20 ns, with two 1 ns edges that each count half
    assert burst_charge(time, current, starts) == pytest.approx(7e-3 * 20e-9, rel=1e-9)


def test_quiet_current_is_not_counted():
    time, current, starts = bursts(quiet=2e-3)
    assert burst_charge(time, current, starts) == pytest.approx(140e-12, rel=1e-9)


def test_uneven_edges_fail():
    time, current, starts = bursts()
    starts[3] += 5e-9
    with pytest.raises(DataError, match="evenly"):
        burst_charge(time, current, starts)


@pytest.mark.parametrize("edges", [[], [0.0], [40e-9, 0.0]])
def test_too_few_or_swapped_edges_fail(edges):
    time, current, _ = bursts()
    with pytest.raises(DataError):
        burst_charge(time, current, edges)
