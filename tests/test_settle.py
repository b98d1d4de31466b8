import numpy as np
import pytest

from measure.settle import settle_time
from measure.wrdata import DataError


def exponential(tau, t_step, amplitude=1.0):
    time = np.linspace(0, 20e-6, 20001)
    signal = np.where(time < t_step, 0.0, amplitude * (1 - np.exp(-(time - t_step) / tau)))
    return time, signal


def test_first_order_step():
    time, signal = exponential(1e-6, 2e-6)
    settle = settle_time(time, signal, 1.0, 0.01, 2e-6)
    assert settle == pytest.approx(np.log(100) * 1e-6, rel=1e-3)


def test_timed_from_a_later_start():
    time, signal = exponential(1e-6, 2e-6)
    assert settle_time(time, signal, 1.0, 0.01, 4e-6) == pytest.approx(np.log(100) * 1e-6 - 2e-6, rel=1e-3)


def test_settled_before_start_is_zero():
    time, signal = exponential(0.1e-6, 1e-6)
    assert settle_time(time, signal, 1.0, 0.05, 10e-6) == 0.0


def test_negative_going_signal():
    time, signal = exponential(1e-6, 2e-6, amplitude=-1.0)
    assert settle_time(time, signal, -1.0, 0.01, 0.0) == pytest.approx(2e-6 + np.log(100) * 1e-6, rel=1e-3)


def test_late_excursion_counts():
    time, signal = exponential(0.1e-6, 1e-6)
    signal = signal.copy()
    signal[(time > 8e-6) & (time < 9e-6)] = 0.5
    assert settle_time(time, signal, 1.0, 0.05, 0.0) == pytest.approx(9e-6, abs=2e-9)


def test_unsettled_end_fails():
    time, signal = exponential(10e-6, 2e-6)
    with pytest.raises(DataError, match="ends"):
        settle_time(time, signal, 1.0, 0.01, 2e-6)


@pytest.mark.parametrize("time, signal", [
    ([0.0], [1.0]),
    ([0.0, 1.0, 2.0], [1.0, 1.0]),
    ([0.0, 2.0, 1.0], [1.0, 1.0, 1.0]),
    ([0.0, 1.0, 2.0], [1.0, float("nan"), 1.0]),
])
def test_garbled_input_fails(time, signal):
    with pytest.raises(DataError):
        settle_time(time, signal, 1.0, 0.1, 0.0)


def test_start_outside_record_fails():
    time, signal = exponential(1e-6, 2e-6)
    with pytest.raises(DataError, match="outside"):
        settle_time(time, signal, 1.0, 0.01, 30e-6)
