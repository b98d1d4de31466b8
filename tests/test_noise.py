import math

import numpy as np
import pytest

from measure.noise import density_at, integrated, thermal_density
from measure.wrdata import DataError

FREQUENCY = np.logspace(1, 7, 121)


def test_white_noise_integrates_to_density_times_root_bandwidth():
    density = np.full(FREQUENCY.size, 10e-9)
    assert integrated(FREQUENCY, density, 10, 100e3) == pytest.approx(10e-9 * math.sqrt(100e3 - 10), rel=1e-9)


def test_flicker_noise_integrates_to_the_log_of_the_band():
    # 1 uV per root hz at 1 hz, falling as 1/f in power
    density = 1e-6 / np.sqrt(FREQUENCY)
    assert integrated(FREQUENCY, density, 10, 100e3) == pytest.approx(1e-6 * math.sqrt(math.log(1e4)), rel=1e-9)


def test_band_edges_between_points_are_interpolated():
    density = np.full(FREQUENCY.size, 10e-9)
    assert integrated(FREQUENCY, density, 17, 23e3) == pytest.approx(10e-9 * math.sqrt(23e3 - 17), rel=1e-9)


def test_density_doubles_with_four_times_the_resistance_and_scales_with_absolute_temperature():
    assert thermal_density(10e3, 27) == pytest.approx(12.87e-9, rel=1e-3)
    assert thermal_density(40e3, 27) == pytest.approx(2 * thermal_density(10e3, 27), rel=1e-12)
    assert thermal_density(10e3, 85) ** 2 / thermal_density(10e3, -10) ** 2 == pytest.approx(358.15 / 263.15, rel=1e-12)


def test_density_at_reads_a_slope_on_log_axes():
    density = 1e-6 / np.sqrt(FREQUENCY)
    assert density_at(FREQUENCY, density, 10e3) == pytest.approx(1e-8, rel=1e-9)
    assert density_at(FREQUENCY, density, 2e3) == pytest.approx(1e-6 / math.sqrt(2e3), rel=1e-9)


def test_rising_and_falling_spectra_differ():
    rising = 1e-9 * np.sqrt(FREQUENCY)
    falling = rising[::-1]
    assert integrated(FREQUENCY, rising, 10, 1e6) > 10 * integrated(FREQUENCY, falling, 10, 1e6)


@pytest.mark.parametrize("low, high", [(1, 100e3), (10, 20e6), (100e3, 10)])
def test_band_outside_the_spectrum_fails(low, high):
    with pytest.raises(DataError, match="band"):
        integrated(FREQUENCY, np.full(FREQUENCY.size, 1e-9), low, high)


@pytest.mark.parametrize("density", [np.zeros(121), np.full(121, np.nan), np.full(120, 1e-9)])
def test_garbled_spectrum_fails(density):
    with pytest.raises(DataError):
        integrated(FREQUENCY, density, 10, 100e3)


def test_decreasing_frequency_fails():
    with pytest.raises(DataError, match="increase"):
        density_at(FREQUENCY[::-1], np.full(121, 1e-9), 1e3)
