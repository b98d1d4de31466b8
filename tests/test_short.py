import importlib.util
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measure.wrdata import DataError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


def script(name):
    spec = importlib.util.spec_from_file_location(name, ROOT / "benches" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def shorted_rail(current=0.15, resistance=1.1, peak=1.9):
    """Rail at 1.0 V shorted from 2 to 12 us, then peaking at `peak` and falling back with 0.3 us."""
    time = np.linspace(0, 20e-6, 20001)
    gate = np.interp(time, [0, 2e-6, 2.001e-6, 12e-6, 12.001e-6, 20e-6], [0, 0, 1.8, 1.8, 0, 0])
    shorted = (time > 2.001e-6) & (time <= 12.001e-6)
    after = np.clip(time - 12.001e-6, 0, None)
    vout = np.where(shorted, current * resistance, 1.0 + (peak - 1.0) * np.exp(-after / 0.3e-6) * (time > 12.001e-6))
    short = np.where(shorted, current, 0.0)
    supply = short + 250e-6
    return time, gate, vout, short, supply


def test_short_figures_of_known_record():
    current, drawn, resistance, peak = script("short").figures(*shorted_rail())
    assert current == pytest.approx(0.15, rel=1e-6)
    assert drawn == pytest.approx(0.15025, rel=1e-6)
    assert resistance == pytest.approx(1.1, rel=1e-6)
    assert peak == pytest.approx(1.9, abs=5e-3)


def test_short_figures_follow_the_record():
    current, drawn, resistance, peak = script("short").figures(*shorted_rail(current=0.3, resistance=0.55, peak=1.3))
    assert (current, resistance) == (pytest.approx(0.3, rel=1e-6), pytest.approx(0.55, rel=1e-6))
    assert peak == pytest.approx(1.3, abs=5e-3)


def test_short_with_reversed_switch_edges_fails():
    time, gate, vout, short, supply = shorted_rail()
    with pytest.raises(DataError, match="closing then one release"):
        script("short").figures(time, 1.8 - gate, vout, short, supply)


def test_current_into_the_rail_fails():
    time, gate, vout, short, supply = shorted_rail()
    with pytest.raises(DataError, match="not out of the rail"):
        script("short").figures(time, gate, vout, -short, supply)


def test_garbled_and_missing_records_fail(tmp_path):
    done = subprocess.run([sys.executable, ROOT / "benches" / "short.py", tmp_path], capture_output=True, text=True)
    assert done.returncode != 0 and "no such file" in done.stderr
    (tmp_path / "short.dat").write_text((CASES / "garbled.dat").read_text())
    done = subprocess.run([sys.executable, ROOT / "benches" / "short.py", tmp_path], capture_output=True, text=True)
    assert done.returncode != 0 and "not a number" in done.stderr
