import numpy as np
import pytest

from measure.tone import tone
from measure.wrdata import DataError

FREQUENCY = 10e3
START = 10e-6
CLOCK = 5e6


def record(amplitude=0.5e-3, phase=0.7, clock_swing=20e-3, end=210e-6, seed=3):
    """A tone on an offset, beside a 5 MHz clock ripple with 1 ns edges, on an uneven time grid."""
    generator = np.random.default_rng(seed)
    uneven = np.cumsum(generator.uniform(2e-9, 30e-9, int(end / 10e-9)))
    period = 1 / CLOCK
    corners = (np.arange(0, end, period)[:, None] + np.array([0, 1e-9, period / 2, period / 2 + 1e-9])).ravel()
    time = np.unique(np.concatenate(([0.0, end], uneven[uneven < end], corners[corners < end])))
    phase_in_period = np.mod(time, period)
    ripple = np.interp(phase_in_period, [0, 1e-9, period / 2, period / 2 + 1e-9, period], [0, 1, 1, 0, 0]) * clock_swing
    signal = 1.0 + amplitude * np.cos(2 * np.pi * FREQUENCY * (time - START) + phase) + ripple
    return time, signal


def test_known_amplitude_and_phase():
    time, signal = record()
    found = tone(time, signal, FREQUENCY, START, 2)
    assert abs(found) == pytest.approx(0.5e-3, rel=2e-3)
    assert np.angle(found) == pytest.approx(0.7, abs=2e-3)


def test_sine_is_a_quarter_period_behind_cosine():
    time, signal = record(phase=-np.pi / 2, clock_swing=0)
    assert np.angle(tone(time, signal, FREQUENCY, START, 2)) == pytest.approx(-np.pi / 2, abs=1e-3)


def test_clock_ripple_does_not_leak_into_the_bin():
    time, signal = record(amplitude=0.0, clock_swing=50e-3)
    assert abs(tone(time, signal, FREQUENCY, START, 2)) < 1e-7


def test_one_period_gives_the_same():
    time, signal = record(clock_swing=0)
    assert abs(tone(time, signal, FREQUENCY, START, 1)) == pytest.approx(0.5e-3, rel=2e-3)


def test_offset_is_removed():
    time, signal = record(amplitude=0.0, clock_swing=0)
    assert abs(tone(time, signal + 0.7, FREQUENCY, START, 2)) < 1e-12


@pytest.mark.parametrize("periods", [1.5, 0, -2])
def test_non_whole_periods_fail(periods):
    time, signal = record()
    with pytest.raises(DataError, match="whole"):
        tone(time, signal, FREQUENCY, START, periods)


def test_record_shorter_than_window_fails():
    time, signal = record(end=150e-6)
    with pytest.raises(DataError, match="not inside"):
        tone(time, signal, FREQUENCY, START, 2)


def test_window_before_record_fails():
    time, signal = record()
    with pytest.raises(DataError, match="not inside"):
        tone(time[time > 20e-6], signal[time > 20e-6], FREQUENCY, START, 1)


@pytest.mark.parametrize("time, signal", [
    ([0.0], [1.0]),
    ([0.0, 1e-4, 2e-4], [1.0, 1.0]),
    ([0.0, 2e-4, 1e-4], [1.0, 1.0, 1.0]),
    ([0.0, 1e-4, 2e-4], [1.0, float("nan"), 1.0]),
])
def test_garbled_input_fails(time, signal):
    with pytest.raises(DataError):
        tone(time, signal, FREQUENCY, 0.0, 1)
