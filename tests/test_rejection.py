import numpy as np
import pytest

from measure import wrdata
from measure.rejection import lowest
from measure.wrdata import DataError


def notch(freq, depth_db, centre):
    # a rail that rises to `depth_db` below the supply at `centre` and falls away on both sides
    x = np.log10(freq / centre)
    return 10 ** ((-depth_db - 20 * x * x) / 20) + 0j


def test_known_minimum():
    freq = np.logspace(3, 8, 401)
    value, where = lowest(freq, np.ones_like(freq), notch(freq, 18.0, 5e6), 1e6, 30e6)
    assert value == pytest.approx(18.0, abs=0.01)
    assert where == pytest.approx(5e6, rel=0.03)


def test_minimum_outside_the_band_is_not_taken():
    freq = np.logspace(3, 8, 401)
    rail = notch(freq, 10.0, 100e3) + notch(freq, 25.0, 20e6)
    value, where = lowest(freq, np.ones_like(freq), rail, 1e6, 30e6)
    assert 1e6 <= where <= 30e6
    assert value > 10.5


def test_supply_and_rail_in_order():
    # a factor of 2 in the rail is 6 dB, and swapping supply and rail turns the sign
    freq = np.logspace(5, 8, 61)
    supply = np.ones_like(freq) + 0j
    rail = np.full_like(supply, 0.1)
    assert lowest(freq, supply, rail, 1e6, 30e6)[0] == pytest.approx(20.0, abs=1e-9)
    assert lowest(freq, supply, 2 * rail, 1e6, 30e6)[0] == pytest.approx(20.0 - 6.02, abs=0.01)
    assert lowest(freq, rail, supply, 1e6, 30e6)[0] == pytest.approx(-20.0, abs=1e-9)


def test_worst_in_either_order():
    freq = np.logspace(5, 8, 61)
    first = np.maximum(notch(freq, 15.0, 2e6).real, notch(freq, 19.0, 20e6).real) + 0j
    second = np.maximum(notch(freq, 19.0, 2e6).real, notch(freq, 15.0, 20e6).real) + 0j
    assert lowest(freq, np.ones_like(freq), first, 1e6, 30e6) == pytest.approx((15.0, 2e6), rel=0.05)
    assert lowest(freq, np.ones_like(freq), second, 1e6, 30e6) == pytest.approx((15.0, 20e6), rel=0.05)


def test_short_sweep_fails():
    freq = np.logspace(3, 7, 81)
    with pytest.raises(DataError, match="does not cover"):
        lowest(freq, np.ones_like(freq), notch(freq, 18.0, 5e6), 1e6, 30e6)


def test_not_finite_fails():
    freq = np.logspace(5, 8, 61)
    rail = np.full(freq.shape, 0.1 + 0j)
    rail[10] = np.nan
    with pytest.raises(DataError):
        lowest(freq, np.ones_like(freq), rail, 1e6, 30e6)


def test_garbled_record_fails(tmp_path):
    path = tmp_path / "psrr.txt"
    path.write_text("1e6 1 0 1e6 0.1 0\n1e6 1 0 garbled 0.1 0\n")
    with pytest.raises(DataError):
        wrdata.complex_columns(path, 2)


def test_missing_record_fails(tmp_path):
    with pytest.raises(DataError, match="no such file"):
        wrdata.complex_columns(tmp_path / "psrr.txt", 2)
