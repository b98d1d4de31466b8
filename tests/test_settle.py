import numpy as np
import pytest

from measure.settle import dip, settle_time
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


def step_dip(depth, start=1.0):
    # flat, then a dip of `depth` at 3 us that recovers by 4 us, sampled every 10 ns
    time = np.arange(0, 10e-6 + 1e-12, 10e-9)
    signal = start - depth * np.clip(1 - np.abs(time - 3e-6) / 1e-6, 0, None)
    return time, signal


def test_dip_of_a_known_fall():
    time, signal = step_dip(0.1)
    assert dip(time, signal, 2e-6, 8e-6) == pytest.approx(0.1, abs=1e-9)
    assert dip(time, *step_dip(0.2)[1:], 2e-6, 8e-6) == pytest.approx(0.2, abs=1e-9)


def test_dip_of_a_rise_is_zero():
    time, signal = step_dip(-0.1)
    assert dip(time, signal, 2e-6, 8e-6) == 0.0


def test_dip_only_counts_from_the_edge_to_the_end():
    time, signal = step_dip(0.1)
    assert dip(time, signal, 5e-6, 8e-6) == pytest.approx(0.0, abs=1e-9)
    assert dip(time, signal, 1e-6, 2.5e-6) == pytest.approx(0.05, abs=1e-9)


def test_dip_fails_on_a_late_record_or_a_garbled_signal():
    time, signal = step_dip(0.1)
    with pytest.raises(DataError, match="too late"):
        dip(time, signal, 0.2e-6, 8e-6)
    broken = signal.copy()
    broken[100] = np.nan
    with pytest.raises(DataError):
        dip(time, broken, 2e-6, 8e-6)
