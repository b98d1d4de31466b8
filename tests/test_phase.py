import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from measure import wrdata
from measure.phase import phase_margin, pole_frequency
from measure.wrdata import DataError

CASES = Path(__file__).parent / "cases"
GAIN = 1000.0
POLE1 = 1e3
POLE2 = 2e6


def two_pole(freq, gain=GAIN, pole1=POLE1, pole2=POLE2):
    s = 1j * np.asarray(freq)
    return gain / ((1 + s / pole1) * (1 + s / pole2))


def analytic_margin(gain=GAIN, pole1=POLE1, pole2=POLE2):
    # |T| = 1 solved for f^2 from (1 + x/p1^2)(1 + x/p2^2) = gain^2
    a = 1 / (pole1 * pole2) ** 2
    b = 1 / pole1**2 + 1 / pole2**2
    c = 1 - gain**2
    unity = np.sqrt((-b + np.sqrt(b * b - 4 * a * c)) / (2 * a))
    margin = 180 - np.degrees(np.arctan(unity / pole1) + np.arctan(unity / pole2))
    return margin, unity


def test_two_pole_synthetic():
    freq = np.logspace(1, 8, 701)
    margin, unity = phase_margin(freq, two_pole(freq))
    expected, expected_unity = analytic_margin()
    assert margin == pytest.approx(expected, abs=0.2)
    assert unity == pytest.approx(expected_unity, rel=0.01)
    assert 40 < expected < 80


def test_two_pole_ngspice_run(tmp_path):
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on PATH"
    deck = tmp_path / "two_pole_loop.sp"
    shutil.copy(CASES / "two_pole_loop.sp", deck)
    subprocess.run([ngspice, "-b", deck.name], cwd=tmp_path, check=True, capture_output=True, timeout=120)
    freq, (injected, returned) = wrdata.complex_columns(tmp_path / "two_pole_loop.txt", 2)
    margin, unity = phase_margin(freq, -returned / injected)
    expected, expected_unity = analytic_margin()
    assert margin == pytest.approx(expected, abs=0.3)
    assert unity == pytest.approx(expected_unity, rel=0.01)


def test_margin_moves_with_the_second_pole():
    freq = np.logspace(1, 8, 701)
    near, _ = phase_margin(freq, two_pole(freq, pole2=1e6))
    far, _ = phase_margin(freq, two_pole(freq, pole2=4e6))
    assert near == pytest.approx(analytic_margin(pole2=1e6)[0], abs=0.2)
    assert far == pytest.approx(analytic_margin(pole2=4e6)[0], abs=0.2)
    assert far - near > 10


def shaped_loop(freq, margins):
    # |T| crosses unity at 100 khz, 1 mhz and 10 mhz, with the phase held flat near each
    logf = np.log10(freq)
    magnitude_db = np.interp(logf, [1, 4.5, 5.5, 5.7, 6.3, 6.5, 7.5, 9], [60, 20, -20, -20, 20, 20, -20, -60])
    phase = np.interp(logf, [1, 4.5, 5.5, 5.7, 6.3, 6.5, 7.5, 9],
                      [0, margins[0] - 180, margins[0] - 180, margins[1] - 180, margins[1] - 180,
                       margins[2] - 180, margins[2] - 180, margins[2] - 180])
    return 10 ** (magnitude_db / 20) * np.exp(1j * np.radians(phase))


@pytest.mark.parametrize("margins, worst, where", [
    ((40.0, 55.0, 70.0), 40.0, 1e5),
    ((70.0, 55.0, 40.0), 40.0, 1e7),
    ((70.0, 35.0, 60.0), 35.0, 1e6),
])
def test_worst_of_several_crossings_either_order(margins, worst, where):
    freq = np.logspace(1, 9, 1601)
    margin, unity = phase_margin(freq, shaped_loop(freq, margins))
    assert margin == pytest.approx(worst, abs=0.05)
    assert unity == pytest.approx(where, rel=0.01)


def test_no_unity_crossing_fails():
    freq = np.logspace(1, 5, 101)
    with pytest.raises(DataError, match="never crosses"):
        phase_margin(freq, two_pole(freq))


def test_positive_feedback_sign_fails():
    freq = np.logspace(1, 8, 701)
    with pytest.raises(DataError, match="positive gain"):
        phase_margin(freq, -two_pole(freq))


@pytest.mark.parametrize("freq, response", [
    ([1.0, 2.0], [10.0, 0.1]),
    ([1.0, 3.0, 2.0], [10.0, 1.0, 0.1]),
    ([1.0, 2.0, 3.0], [10.0, np.nan, 0.1]),
    ([0.0, 2.0, 3.0], [10.0, 1.0, 0.1]),
])
def test_garbled_arrays_fail(freq, response):
    with pytest.raises(DataError):
        phase_margin(np.array(freq), np.array(response, dtype=complex))


def test_garbled_and_missing_files_fail(tmp_path):
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("1.0 2.0 3.0 1.0 2.0 3.0\n2.0 x 3.0 2.0 2.0 3.0\n")
    with pytest.raises(DataError, match="not a number"):
        wrdata.complex_columns(garbled, 2)
    short = tmp_path / "short.txt"
    short.write_text("1.0 2.0 3.0\n2.0 2.0 3.0\n")
    with pytest.raises(DataError, match="columns"):
        wrdata.complex_columns(short, 2)
    with pytest.raises(DataError, match="no such file"):
        wrdata.complex_columns(tmp_path / "absent.txt", 2)


def test_pole_frequency_of_one_pole():
    freq = np.logspace(3, 9, 601)
    response = 0.9 / (1 + 1j * freq / 1.8e6)
    assert pole_frequency(freq, response) == pytest.approx(1.8e6, rel=0.01)


def test_pole_of_two_poles_takes_the_lower():
    freq = np.logspace(3, 9, 601)
    response = 0.9 / ((1 + 1j * freq / 1.8e6) * (1 + 1j * freq / 180e6))
    assert pole_frequency(freq, response) == pytest.approx(1.8e6, rel=0.03)


def test_pole_outside_sweep_fails():
    freq = np.logspace(3, 5, 101)
    with pytest.raises(DataError, match="45 degrees"):
        pole_frequency(freq, 1 / (1 + 1j * freq / 1e7))
