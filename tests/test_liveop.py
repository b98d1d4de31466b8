import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measure import liveop
from measure.wrdata import DataError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


# print files

def test_reads_printed_values():
    values = liveop.read_print(CASES / "liveop_print.txt", ["replicas", "generator"])
    assert values == {"replicas": 1.98e-4, "generator": 2.199e-5}


def test_reads_in_the_order_asked():
    values = liveop.read_print(CASES / "liveop_print.txt", ["generator", "replicas"])
    assert list(values) == ["generator", "replicas"]
    assert values["generator"] == pytest.approx(2.199e-5)


@pytest.mark.parametrize("name, message", [
    ("liveop_garbled.txt", "not a 'name = value' line"),
    ("liveop_twice.txt", "printed twice"),
    ("liveop_nan.txt", "not finite"),
    ("liveop_missing.txt", "no value for replicas"),
    ("no_such_file.txt", "no such file"),
])
def test_bad_print_file_fails(name, message):
    with pytest.raises(DataError, match=message):
        liveop.read_print(CASES / name, ["replicas", "generator"])


# windows

def test_inside_window_passes():
    liveop.check_window(10.9e-6, 9.8e-6, 12.0e-6, "unit")


@pytest.mark.parametrize("value", [9.7e-6, 12.1e-6, 5.45e-6, 21.8e-6, math.nan, 0.0])
def test_outside_window_fails(value):
    with pytest.raises(liveop.BudgetError, match="outside its window"):
        liveop.check_window(value, 9.8e-6, 12.0e-6, "unit")


def test_empty_window_is_refused():
    with pytest.raises(ValueError, match="empty"):
        liveop.check_window(10e-6, 12e-6, 9.8e-6, "unit")


# band around the live value

@pytest.mark.parametrize("value", [1.0, 1.049, 0.951])
def test_near_live_passes(value):
    liveop.check_near(value, 1.0, 0.05, "current")


@pytest.mark.parametrize("value", [1.051, 0.949, 0.5, 2.0, 0.0, math.inf])
def test_away_from_live_fails(value):
    with pytest.raises(liveop.BudgetError, match="from the live value"):
        liveop.check_near(value, 1.0, 0.05, "current")


@pytest.mark.parametrize("reference", [0.0, -1.0, math.nan])
def test_live_value_must_be_positive(reference):
    with pytest.raises(liveop.BudgetError, match="not a positive number"):
        liveop.check_near(1.0, reference, 0.05, "current")


# settling after a ramp

def rise(start, tau, final=1.0, stop=40e-6):
    time = np.linspace(0, stop, 40001)
    return time, np.where(time < start, 0.0, final * (1 - np.exp(-(time - start) / tau)))


def test_settle_counted_from_ramp_end():
    time, current = rise(8e-6, 1e-6)
    settle = liveop.settle_after_ramp(time, current, 1.0, 0.05, 10e-6, "current")
    assert settle == pytest.approx(8e-6 + math.log(20) * 1e-6 - 10e-6, rel=1e-3)


def test_settled_before_ramp_end_is_zero():
    time, current = rise(2e-6, 1e-6)
    assert liveop.settle_after_ramp(time, current, 1.0, 0.05, 10e-6, "current") == 0.0


def test_record_resting_at_zero_fails():
    time = np.linspace(0, 1.03e-3, 1031)
    with pytest.raises(liveop.BudgetError, match="end of the run"):
        liveop.settle_after_ramp(time, np.full(time.size, 1e-8), 1.0, 0.05, 1e-3, "current")


def test_live_value_twice_the_end_fails():
    time, current = rise(2e-6, 1e-6)
    with pytest.raises(liveop.BudgetError, match="from the live value"):
        liveop.settle_after_ramp(time, current, 2.0, 0.05, 10e-6, "current")


def test_empty_record_fails():
    with pytest.raises(DataError, match="empty"):
        liveop.settle_after_ramp([], [], 1.0, 0.05, 0.0, "current")


# the bench's post script on recorded cases

def post(case, corner):
    environment = dict(os.environ, SIGNOFF_DIR=str(CASES / case), SIGNOFF_CORNER=corner)
    return subprocess.run(
        [sys.executable, str(ROOT / "benches" / "bias.py")],
        cwd=ROOT, env=environment, capture_output=True, text=True, timeout=60,
    )


def figures(text):
    pairs = [line.split(" = ") for line in text.splitlines()]
    return [(name, float(value)) for name, value in pairs]


def test_post_prints_both_ramps():
    result = post("bias_settles", "tt")
    assert result.returncode == 0, result.stderr
    printed = figures(result.stdout)
    assert printed[0] == ("unit_ua", pytest.approx(11.0, abs=1e-3))
    settles = [value for name, value in printed if name == "settle_us"]
    assert settles == [pytest.approx(math.log(20) - 2, abs=0.01), 0.0]
    generators = [value for name, value in printed if name == "generator_ua"]
    assert generators == [pytest.approx(21.99, abs=0.01)] * 2


def test_post_fails_on_a_generator_at_rest():
    result = post("bias_rests", "tt")
    assert result.returncode == 1
    assert "1 ms ramp at the end of the run" in result.stderr


def test_post_holds_each_corner_to_its_window():
    result = post("bias_settles", "ss_cold")
    assert result.returncode == 1
    assert "outside its window" in result.stderr


def test_post_fails_on_an_unknown_corner():
    result = post("bias_settles", "hot")
    assert result.returncode == 1
    assert "no unit-current window" in result.stderr
