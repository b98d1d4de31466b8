import math
import os
import shutil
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


# settling after a ramp

def rise(start, tau, final=1.0, stop=40e-6):
    time = np.linspace(0, stop, 40001)
    return time, np.where(time < start, 0.0, final * (1 - np.exp(-(time - start) / tau)))


def test_settle_counted_from_ramp_end():
    time, current = rise(8e-6, 1e-6)
    settle = liveop.settle_after_ramp(time, current, 1.0, 0.05, 10e-6, "current")
    assert settle == pytest.approx(8e-6 + math.log(20) * 1e-6 - 10e-6, rel=1e-3)


def test_settle_grows_with_the_time_constant():
    time, current = rise(8e-6, 2e-6)
    settle = liveop.settle_after_ramp(time, current, 1.0, 0.05, 10e-6, "current")
    assert settle == pytest.approx(8e-6 + math.log(20) * 2e-6 - 10e-6, rel=1e-3)


def test_settled_before_ramp_end_is_zero():
    time, current = rise(2e-6, 1e-6)
    assert liveop.settle_after_ramp(time, current, 1.0, 0.05, 10e-6, "current") == 0.0


def test_record_resting_at_zero_gives_the_whole_run_after_the_ramp():
    time = np.linspace(0, 1.03e-3, 1031)
    settle = liveop.settle_after_ramp(time, np.full(time.size, 1e-8), 1.0, 0.05, 1e-3, "current")
    assert settle == pytest.approx(30e-6)


def test_live_value_twice_the_end_gives_the_whole_run_after_the_ramp():
    time, current = rise(2e-6, 1e-6)
    assert liveop.settle_after_ramp(time, current, 2.0, 0.05, 10e-6, "current") == pytest.approx(30e-6)


@pytest.mark.parametrize("live", [0.0, -1.0, math.nan])
def test_live_value_must_be_positive(live):
    time, current = rise(2e-6, 1e-6)
    with pytest.raises(liveop.BudgetError, match="not a positive number"):
        liveop.settle_after_ramp(time, current, live, 0.05, 10e-6, "current")


def test_ramp_end_outside_the_record_fails():
    time, current = rise(2e-6, 1e-6)
    with pytest.raises(DataError, match="outside the record"):
        liveop.settle_after_ramp(time, current, 1.0, 0.05, 50e-6, "current")


def test_empty_record_fails():
    with pytest.raises(DataError, match="two or more samples"):
        liveop.settle_after_ramp([], [], 1.0, 0.05, 0.0, "current")


# the bench's post script on recorded cases

def post(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run(
        [sys.executable, str(ROOT / "benches" / "bias.py")],
        cwd=ROOT, env=environment, capture_output=True, text=True, timeout=60,
    )


def figures(text):
    pairs = [line.split(" = ") for line in text.splitlines()]
    return [(name, float(value)) for name, value in pairs]


def settles(printed):
    return [value for name, value in printed if name == "settle_us"]


def test_post_prints_both_ramps():
    result = post(CASES / "bias_settles")
    assert result.returncode == 0, result.stderr
    printed = figures(result.stdout)
    assert printed[0] == ("unit_ua", pytest.approx(11.0, abs=1e-3))
    assert dict(printed)["startup_pct"] == pytest.approx(1e-5, rel=1e-2)
    assert dict(printed)["startup_vgs_v"] == pytest.approx(-0.675)
    assert settles(printed) == [pytest.approx(math.log(20) - 2, abs=0.01), 0.0]


def test_post_takes_the_magnitude_of_the_start_up_current(tmp_path):
    shutil.copytree(CASES / "bias_settles", tmp_path, dirs_exist_ok=True)
    live = tmp_path / "live.txt"
    live.write_text(live.read_text().replace("start = 1.1", "start = -2.2"))
    result = post(tmp_path)
    assert result.returncode == 0, result.stderr
    assert dict(figures(result.stdout))["startup_pct"] == pytest.approx(2e-5, rel=1e-2)


def test_post_gives_a_failing_settle_time_for_a_generator_at_rest():
    result = post(CASES / "bias_rests")
    assert result.returncode == 0, result.stderr
    assert settles(figures(result.stdout)) == [pytest.approx(30.0), pytest.approx(30.0)]


@pytest.mark.parametrize("unit", ["2.000000e-11", "6.000000e-05"])
def test_post_gives_a_failing_settle_time_for_a_dead_or_stuck_operating_point(tmp_path, unit):
    shutil.copytree(CASES / "bias_dead", tmp_path, dirs_exist_ok=True)
    live = tmp_path / "live.txt"
    live.write_text(live.read_text().replace("2.000000e-11", unit))
    result = post(tmp_path)
    assert result.returncode == 0, result.stderr
    assert "outside its window" in result.stderr
    assert settles(figures(result.stdout)) == [pytest.approx(30.0), pytest.approx(30.0)]


@pytest.mark.parametrize("damage, message", [
    ("missing", "no such file"),
    ("garbled", "not a number"),
    ("short", "short of 30 us"),
])
def test_post_fails_on_a_damaged_record(tmp_path, damage, message):
    shutil.copytree(CASES / "bias_settles", tmp_path, dirs_exist_ok=True)
    record = tmp_path / "ramp_1m.txt"
    if damage == "missing":
        record.unlink()
    elif damage == "garbled":
        record.write_text((CASES / "garbled.dat").read_text())
    else:
        lines = record.read_text().splitlines()
        record.write_text("\n".join(lines[:-4]) + "\n")
    result = post(tmp_path)
    assert result.returncode == 1
    assert message in result.stderr


def test_post_fails_on_a_live_file_without_the_start_up(tmp_path):
    shutil.copytree(CASES / "bias_settles", tmp_path, dirs_exist_ok=True)
    live = tmp_path / "live.txt"
    live.write_text("".join(line for line in live.read_text().splitlines(True) if not line.startswith("start =")))
    result = post(tmp_path)
    assert result.returncode == 1
    assert "no value for start" in result.stderr
