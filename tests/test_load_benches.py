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


def load_step(droop=0.1, kick=0.08, tau=0.4e-6, regulation=0.012, release_tau=None):
    """Rail of 1.0 V that droops by `droop` at a 2 us load edge, settles 12 mV low, and kicks `kick` above 1.0 V at 12 us."""
    release_tau = tau if release_tau is None else release_tau
    time = np.linspace(0, 22e-6, 22001)
    step = np.interp(time, [0, 2e-6, 2.001e-6, 12e-6, 12.001e-6, 22e-6], [0, 0, 1.8, 1.8, 0, 0])
    low = 1.0 - regulation
    after_up = np.clip(time - 2.001e-6, 0, None)
    after_down = np.clip(time - 12.001e-6, 0, None)
    vout = np.where(time <= 2.001e-6, 1.0, low - (droop - regulation) * np.exp(-after_up / tau))
    vout = np.where(time <= 12.001e-6, vout, 1.0 + kick * np.exp(-after_down / release_tau))
    return time, step, vout


def test_step_figures_of_known_rail():
    time, step, vout = load_step()
    undershoot, recovery, overshoot, settling = script("step").figures(time, step, vout)
    assert undershoot == pytest.approx(0.1, abs=5e-4)
    # from 88 mV under the plateau to 10 mV: tau ln(8.8)
    assert recovery == pytest.approx(0.4e-6 * np.log(8.8), rel=1e-2)
    assert overshoot == pytest.approx(0.08, abs=5e-4)
    # from 80 mV above the final level to 10 mV: tau ln(8)
    assert settling == pytest.approx(0.4e-6 * np.log(8), rel=1e-2)


def test_step_with_reversed_load_edges_fails():
    time, step, vout = load_step()
    with pytest.raises(DataError, match="rising then one falling"):
        script("step").figures(time, 1.8 - step, vout)


def test_step_recovery_grows_with_the_loop_time_constant():
    time, step, vout = load_step(tau=1.2e-6, release_tau=0.4e-6)
    undershoot, recovery, overshoot, settling = script("step").figures(time, step, vout)
    assert recovery == pytest.approx(1.2e-6 * np.log(8.8), rel=1e-2)
    assert settling == pytest.approx(0.4e-6 * np.log(8), rel=1e-2)


def test_step_settling_after_release_has_its_own_time_constant():
    time, step, vout = load_step(tau=0.4e-6, release_tau=1.5e-6)
    undershoot, recovery, overshoot, settling = script("step").figures(time, step, vout)
    assert recovery == pytest.approx(0.4e-6 * np.log(8.8), rel=1e-2)
    assert settling == pytest.approx(1.5e-6 * np.log(8), rel=1e-2)


def test_release_that_dips_gives_no_overshoot_and_still_settles():
    time, step, vout = load_step(kick=-0.05)
    undershoot, recovery, overshoot, settling = script("step").figures(time, step, vout)
    assert overshoot == pytest.approx(0.0, abs=1e-9)
    # from 50 mV below the final level to 10 mV: tau ln(5)
    assert settling == pytest.approx(0.4e-6 * np.log(5), rel=1e-2)


def test_release_still_moving_at_the_end_fails():
    time, step, vout = load_step()
    with pytest.raises(DataError, match="outside the band"):
        script("step").figures(time, step, vout + 0.05 * (time > 21.9e-6))


def test_release_too_near_the_end_fails():
    time, step, vout = load_step()
    keep = time <= 12.5e-6
    with pytest.raises(DataError, match="too soon to settle"):
        script("step").figures(time[keep], step[keep], vout[keep])


@pytest.mark.parametrize("bench, data", [("step", "step.dat"), ("switching", "switching.dat"), ("switching_10k", "switching_10k.dat"), ("short", "short.dat")])
def test_garbled_record_fails_clearly(tmp_path, bench, data):
    (tmp_path / data).write_text((CASES / "garbled.dat").read_text())
    done = subprocess.run([sys.executable, ROOT / "benches" / f"{bench}.py", tmp_path], capture_output=True, text=True)
    assert done.returncode != 0
    assert "not a number" in done.stderr


@pytest.mark.parametrize("bench", ["step", "switching", "switching_10k", "short", "noise"])
def test_missing_record_fails_clearly(tmp_path, bench):
    done = subprocess.run([sys.executable, ROOT / "benches" / f"{bench}.py", tmp_path], capture_output=True, text=True)
    assert done.returncode != 0
    assert "no such file" in done.stderr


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
