from pathlib import Path

import numpy as np
import pytest

from measure.wrdata import DataError, read, record

CASES = Path(__file__).resolve().parent / "cases"


def test_a_breakpoint_written_twice_keeps_the_value_after_it():
    time, (step, level) = read(CASES / "breakpoint_twice.dat", 2)
    assert np.array_equal(time, [0, 1e-9, 2e-9])
    assert np.array_equal(step, [0, 1, 1])
    assert np.array_equal(level, [1, 2, 2])
    record(time, step, "step")


def test_time_that_runs_backwards_still_fails():
    time, (step, _) = read(CASES / "time_backwards.dat", 2)
    with pytest.raises(DataError, match="does not increase"):
        record(time, step, "step")


def test_missing_record_fails(tmp_path):
    with pytest.raises(DataError):
        read(tmp_path / "none.dat", 2)
