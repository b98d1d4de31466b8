import math
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measure.phase import phase_margin
from measure.tone import tone
from measure.wrdata import DataError
from model import bench, sweeps

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
CARD = CASES / "sweeps" / "model.spice"

START = sweeps.SETTLING


def write_domain(folder, toggles=(2.505e-6, 3.505e-6)):
    """A domain.txt of 4 mA with a 5 ns burst at every 5 MHz clock edge, 2 mA high, or 3 mA where q toggles."""
    time = np.arange(4101) * 1e-9
    clock = (np.mod(time - 100e-9, 200e-9) < 100e-9) * 1.0
    q = np.zeros_like(time)
    for toggle in toggles:
        q = np.where(time >= toggle, 1.0 - q, q)
    current = np.full_like(time, 4e-3)
    for edge in np.arange(100e-9, 4.1e-6, 200e-9):
        height = 3e-3 if any(0 < toggle - edge < 10e-9 for toggle in toggles) else 2e-3
        current += height * np.clip(1 - np.abs(time - edge - 5e-9) / 5e-9, 0, None)
    columns = np.column_stack([time, -current, time, clock, time, q])
    np.savetxt(Path(folder) / "domain.txt", columns, fmt="%.10e")


def write_header(folder, *lines):
    """A header as signoff writes it for a run, with the given temperature lines."""
    text = ["* corner", ".option seed=1", *lines, ".param vdd=1.8"]
    (Path(folder) / "header.spice").write_text("\n".join(text) + "\n")


def corner_folder(path, name="tt", temp=27):
    folder = path / name
    folder.mkdir(parents=True)
    shutil.copy(CARD, folder / "model.spice")
    write_domain(folder)
    write_header(folder, f".temp {temp}")
    return folder


# tone bin against the pattern

@pytest.mark.parametrize(
    "frequency, periods, clear",
    [
        (10e3, 2, True),
        (1e3, 2, True),
        (250e3, 2, True),
        (10e3, 1, True),
        (20e3, 2, False),
        (100e3, 2, False),
        (1e6, 2, False),
        (3e3, 2, False),
    ],
)
def test_clear_of_pattern(frequency, periods, clear):
    assert sweeps.clear_of_pattern(frequency, periods) is clear


def pattern(time):
    """Ripple of the 2 us pattern, with a 1 MHz line of 0.5 mV, and sharp bursts at 5 MHz."""
    bursts = 2e-3 * np.clip(1 - np.abs(np.mod(time, 200e-9) - 10e-9) / 5e-9, 0, None)
    return 1e-3 * np.cos(2 * np.pi * 500e3 * time) + 0.5e-3 * np.cos(2 * np.pi * 1e6 * time + 0.3) + bursts


def bins(frequency, supply_amplitude, rail_amplitude):
    end = START + 2 / frequency
    time = np.unique(np.concatenate((np.linspace(0, end, 400001), np.arange(0, end, 1e-9))))
    wave = np.cos(2 * np.pi * frequency * (time - START))
    supply = 1.8 + supply_amplitude * wave + 0.5 * pattern(time)
    rail = 1.0 + rail_amplitude * wave + pattern(time)
    return tuple(tone(time, signal, frequency, START, 2) for signal in (supply, rail))


@pytest.mark.parametrize("frequency", [10e3, 50e3, 250e3, 1e6])
def test_rejection_of_known_tone_beside_the_pattern(frequency):
    toned = bins(frequency, 50e-3, 0.25e-3)
    quiet = bins(frequency, 0.0, 0.0)
    rejection, share = sweeps.rejection(frequency, toned, quiet)
    assert rejection == pytest.approx(20 * math.log10(200), abs=0.01)
    if sweeps.clear_of_pattern(frequency):
        assert share < -60
    else:
        assert share == pytest.approx(20 * math.log10(2), abs=0.05)


def test_pattern_falls_on_the_bin_at_1_mhz():
    toned = bins(1e6, 50e-3, 0.25e-3)
    assert abs(20 * math.log10(abs(toned[0]) / abs(toned[1])) - 20 * math.log10(200)) > 3


def test_rejection_is_supply_over_rail():
    toned = bins(10e3, 0.25e-3, 50e-3)
    assert sweeps.rejection(10e3, toned, bins(10e3, 0.0, 0.0))[0] == pytest.approx(-20 * math.log10(200), abs=0.01)


def test_rejection_without_a_tone_fails():
    quiet = bins(1e6, 0.0, 0.0)
    with pytest.raises(DataError, match="no 1 MHz tone"):
        sweeps.rejection(1e6, quiet, quiet)


# load steps

def rail_step(droop=0.1, kick=0.08, tau=0.4e-6, regulation=0.012):
    """Rail of 1.0 V that droops at a 2 us load edge, settles 12 mV low, and kicks up at 12 us."""
    time = np.linspace(0, 22e-6, 22001)
    step = np.interp(time, [0, 2e-6, 2.001e-6, 12e-6, 12.001e-6, 22e-6], [0, 0, 1.8, 1.8, 0, 0])
    after_up = np.clip(time - 2.001e-6, 0, None)
    after_down = np.clip(time - 12.001e-6, 0, None)
    vout = np.where(time <= 2.001e-6, 1.0, 1.0 - regulation - (droop - regulation) * np.exp(-after_up / tau))
    vout = np.where(time <= 12.001e-6, vout, 1.0 + (kick - regulation) * np.exp(-after_down / tau))
    return time, step, vout


@pytest.mark.parametrize("tau", [0.4e-6, 1.2e-6])
def test_fall_recovery_of_known_rail(tau):
    time, step, vout = rail_step(tau=tau)
    # from 68 mV over the final level to 10 mV, after the edge's mid-point
    assert sweeps.step_figures(time, step, vout)[3] == pytest.approx(0.5e-9 + tau * math.log(6.8), rel=1e-2)


def test_step_figures_with_reversed_edges_fail():
    time, step, vout = rail_step()
    with pytest.raises(DataError, match="rising then one falling"):
        sweeps.step_figures(time, 1.8 - step, vout)


def test_fall_recovery_needs_one_falling_edge():
    time, step, vout = rail_step()
    with pytest.raises(DataError, match="one falling load edge, found 1 and 0"):
        sweeps.step_figures(time, np.where(time > 12e-6, 1.8, step), vout)


def test_step_record_of_known_rail(tmp_path):
    time, step, vout = rail_step()
    # the gate settles 0.1 V up under the load, after passing that level by 50 mV
    gate = 1.2 + 0.1 * step / 1.8 + 0.05 * np.exp(-(((time - 2.3e-6) / 0.1e-6) ** 2))
    np.savetxt(tmp_path / "sweep_step.txt", np.column_stack([time, step, time, vout, time, gate]), fmt="%.10e")
    undershoot, recovery, overshoot, fall, rise = sweeps.step_record(tmp_path / "sweep_step.txt")
    assert undershoot == pytest.approx(0.1, abs=5e-4)
    assert recovery == pytest.approx(0.4e-6 * math.log(8.8), rel=1e-2)
    # the overshoot is taken above the level at the end of the record, as in the step bench
    assert overshoot == pytest.approx(0.068, abs=5e-4)
    assert fall == pytest.approx(0.4e-6 * math.log(6.8), rel=1e-2)
    assert rise == pytest.approx(0.05, abs=1e-3)


def write_steps(folder, rails):
    time, step, _ = rail_step()
    columns = [column for rail in (step, *rails) for column in (time, rail)]
    np.savetxt(Path(folder) / "step.dat", np.column_stack(columns), fmt="%.10e")


def test_transistor_step_takes_the_first_rail(tmp_path):
    time, step, vout = rail_step()
    _, _, deeper = rail_step(droop=0.2, kick=0.15)
    write_steps(tmp_path, (vout,) + (deeper,) * (sweeps.STEP_RAILS - 1))
    assert sweeps.transistor_step(tmp_path)[0] == pytest.approx(0.1, abs=5e-4)
    write_steps(tmp_path, (deeper,) + (vout,) * (sweeps.STEP_RAILS - 1))
    assert sweeps.transistor_step(tmp_path)[0] == pytest.approx(0.2, abs=5e-4)


def test_transistor_step_of_another_bench_fails(tmp_path):
    _, _, vout = rail_step()
    write_steps(tmp_path, (vout, vout))
    with pytest.raises(DataError, match=f"expected {2 * (1 + sweeps.STEP_RAILS)} columns, found 6"):
        sweeps.transistor_step(tmp_path)


# inputs

def test_model_card_is_read():
    path, params = sweeps.read_model(CARD.parent)
    assert path == CARD
    assert params["vdd0"] == 1.8
    assert params["cr"] == pytest.approx(2.0198495e-10)


@pytest.mark.parametrize(
    "edit, message",
    [
        (lambda text: text.replace("gm1=0.000112855857", "gm1=abc"), "not a parameter"),
        (lambda text: text.replace(" cr=2.0198495e-10", ""), "leaves out cr"),
        (lambda text: text.replace("gin=", "gin "), "not a parameter"),
        (lambda text: text.replace(" czero=1.91296177e-11", ""), "leaves out czero"),
        (lambda text: text.replace(" vgate0=0.997570984", ""), "leaves out vgate0"),
        (lambda text: text + text.splitlines()[1] + "\n", "exactly one card"),
        (lambda text: text.replace("khoquietrail_fit", "other"), "exactly one card"),
        (lambda text: "", "exactly one card"),
    ],
)
def test_garbled_model_card_fails(tmp_path, edit, message):
    (tmp_path / "model.spice").write_text(edit(CARD.read_text()))
    with pytest.raises(DataError, match=message):
        sweeps.read_model(tmp_path)


def test_missing_model_card_fails(tmp_path):
    with pytest.raises(DataError, match="no such file"):
        sweeps.read_model(tmp_path)


def test_corner_inputs_of_a_written_run(tmp_path):
    model, vdd, temp, time, current = sweeps.corner_inputs(corner_folder(tmp_path))
    assert model == (tmp_path / "tt" / "model.spice").resolve()
    assert vdd == 1.8
    assert temp == 27.0
    assert time[0] == 0 and time[-1] == pytest.approx(bench.PATTERN)
    # ten bursts of 5 ns in the period, eight of 2 mA and two of 3 mA
    assert bench.mean(time, current) - 4e-3 == pytest.approx((8 * 2e-3 + 2 * 3e-3) * 5e-9 / 2e-6, rel=0.1)


@pytest.mark.parametrize("content", [(CASES / "garbled.dat").read_text(), ""])
def test_garbled_domain_record_fails(tmp_path, content):
    folder = corner_folder(tmp_path)
    (folder / "domain.txt").write_text(content)
    with pytest.raises(DataError):
        sweeps.corner_inputs(folder)


def test_domain_record_with_a_wrong_pattern_fails(tmp_path):
    folder = corner_folder(tmp_path)
    write_domain(folder, toggles=(2.305e-6, 2.905e-6, 3.305e-6, 3.905e-6))
    with pytest.raises(DataError, match="toggled 4 times"):
        sweeps.corner_inputs(folder)


def test_corner_temperatures_are_the_recorded_ones(tmp_path):
    cold = sweeps.corner_inputs(corner_folder(tmp_path, "ss_cold", -10.0))
    hot = sweeps.corner_inputs(corner_folder(tmp_path, "ff_hot", 85.0))
    assert (cold[2], hot[2]) == (-10.0, 85.0)


@pytest.mark.parametrize(
    "lines, message",
    [((), "found 0"), ((".temp 85", ".temp -10"), "found 2"), ((".temp cold",), "not a temperature")],
)
def test_header_without_one_temperature_fails(tmp_path, lines, message):
    folder = corner_folder(tmp_path)
    write_header(folder, *lines)
    with pytest.raises(DataError, match=message):
        sweeps.corner_inputs(folder)


def test_run_without_its_header_fails(tmp_path):
    folder = corner_folder(tmp_path)
    (folder / "header.spice").unlink()
    with pytest.raises(DataError, match="no such header"):
        sweeps.corner_inputs(folder)


def test_corners_found(tmp_path):
    for name in ("ff_hot_high", "tt", "extra", "ss_cold", "ff_hot"):
        (tmp_path / name).mkdir()
    assert sweeps.corner_names(tmp_path) == ["tt", "ss_cold", "ff_hot", "ff_hot_high", "extra"]


def test_missing_corner_fails(tmp_path):
    for name in ("tt", "ss_cold", "ff_hot"):
        corner_folder(tmp_path, name)
    done = subprocess.run(
        [sys.executable, ROOT / "model" / "sweeps.py", "--runs", tmp_path, "--out", tmp_path / "out"],
        capture_output=True,
        text=True,
    )
    assert done.returncode != 0
    assert "no fitted run for ff_hot_high" in done.stderr
    assert not (tmp_path / "out").exists()


def test_missing_runs_folder_fails(tmp_path):
    with pytest.raises(DataError, match="no folder of fitted model runs"):
        sweeps.corner_names(tmp_path / "none")


# the model itself

def test_sweep_agrees_with_the_model_bench_at_10_khz(tmp_path):
    if not bench.OSDI.is_file():
        pytest.fail(f"no compiled model at {bench.OSDI}: run make model")
    model, vdd, temp, time, current = sweeps.corner_inputs(corner_folder(tmp_path))
    load = bench.pwl(time, current)
    toned = sweeps.tone_run(tmp_path / "tone", model, vdd, temp, load, 10e3, sweeps.AMPLITUDE)
    quiet = sweeps.tone_run(tmp_path / "quiet", model, vdd, temp, load, 10e3, 0.0)
    rejection, share = sweeps.rejection(10e3, toned, quiet)
    assert abs(toned[0]) == pytest.approx(sweeps.AMPLITUDE, rel=0.01)
    reference = sweeps.bench_run(tmp_path / "bench", model, vdd, temp, time, current)
    assert rejection == pytest.approx(reference, abs=sweeps.AGREEMENT)
    assert share < -40


@pytest.mark.parametrize("name, temp", [("ss_cold", -10.0), ("ff_hot", 85.0)])
def test_sweep_runs_at_the_recorded_temperature(tmp_path, name, temp):
    if not bench.OSDI.is_file():
        pytest.fail(f"no compiled model at {bench.OSDI}: run make model")
    model, vdd, found, time, current = sweeps.corner_inputs(corner_folder(tmp_path, name, temp))
    sweeps.step_run(tmp_path / "step", model, vdd, found, 0.5e-3, 4e-3)
    sweeps.tone_run(tmp_path / "tone", model, vdd, found, bench.pwl(time, current), 1e6, sweeps.AMPLITUDE)
    for deck in (tmp_path / "step" / "sweep_step.sp", tmp_path / "tone" / "sweep_rejection.sp"):
        assert f".temp {temp:g}" in deck.read_text().splitlines()
        assert f"Doing analysis at TEMP = {temp:.6f}" in deck.with_suffix(".log").read_text()


# against domain capacitance

def test_capacitances_of_the_sweep():
    assert sweeps.DOMAIN_CAPACITANCES == (0.0, 0.2e-9, 0.5e-9, 1e-9, 2e-9, 5e-9, 10e-9, 20e-9)
    assert bench.MARGIN_DOMAIN in sweeps.DOMAIN_CAPACITANCES
    assert sweeps.SPECIFIED_STEP in sweeps.RELEASE_STEPS and (0.0, 4e-3) in sweeps.RELEASE_STEPS


def test_settled_rail():
    time = np.linspace(0, 60e-6, 60001)
    assert sweeps.settled(time, 1.0 + 0.05 * np.exp(-time / 2e-6))
    assert not sweeps.settled(time, 1.0 + 0.05 * np.exp(-time / 40e-6))
    assert not sweeps.settled(time, 1.0 - 2e-3 * (time > 58e-6))


def test_jobs_hold_the_capacitance_sweep(tmp_path):
    inputs = {corner: (tmp_path / "model.spice", 1.8, 27.0, None, None) for corner in ("tt", "ss_cold")}
    plain = sweeps.jobs(["tt", "ss_cold"], {c: (*inputs[c][:3], np.array([0, 2e-6]), np.array([4e-3, 4e-3])) for c in inputs}, tmp_path)
    cores = {corner: tmp_path / f"{corner}.spice" for corner in inputs}
    full = sweeps.jobs(["tt", "ss_cold"], {c: (*inputs[c][:3], np.array([0, 2e-6]), np.array([4e-3, 4e-3])) for c in inputs},
                       tmp_path, cores)
    added = [key for key, _, _ in full if key not in {k for k, _, _ in plain}]
    count = len(sweeps.DOMAIN_CAPACITANCES) * (len(sweeps.MARGIN_LOADS) + len(sweeps.RELEASE_STEPS))
    assert len(added) == 2 * count
    assert ("tt", "margin", 0.0, 1e-9) in added and ("ss_cold", "release", 0.0, 4e-3, 20e-9) in added
    # each run in a folder of its own
    folders = [arguments[0] for key, _, arguments in full if key in added]
    assert len(set(folders)) == len(folders)


def fake_results(corners, margin=lambda capacitance: 60.0 - capacitance * 1e9, undershoot=0.1):
    results = {}
    for corner in corners:
        for capacitance in sweeps.DOMAIN_CAPACITANCES:
            for load in sweeps.MARGIN_LOADS:
                results[corner, "margin", load, capacitance] = (margin(capacitance) + load * 1e3, 0.5e6 / (1 + capacitance * 1e9))
            for low, high in sweeps.RELEASE_STEPS:
                results[corner, "release", low, high, capacitance] = (undershoot - capacitance * 1e6, 0.5e-6, 0.09, 1e-6 + capacitance * 1e3)
    return results


def test_capacitance_report_of_known_figures():
    results = fake_results(["tt", "ff_hot"])
    text = sweeps.capacitance_report(["tt", "ff_hot"], results, {"tt": (59.0, 0.1), "ff_hot": (59.0, 0.1)})
    assert "| 1 nF | 59.0 | 59.0 |" in text
    assert "| 20 nF | 40.0 | 40.0 |" in text
    # unity-gain frequency in MHz, undershoot in mV, settling in us
    assert "| 1 nF | 0.250 | 0.250 |" in text
    assert "| 0 nF | 100.0 | 100.0 |" in text
    assert "| 20 nF | 21.00 | 21.00 |" in text


@pytest.mark.parametrize("reference", [(59.1, 0.1), (59.0, 0.1002), (-59.0, 0.1), (59.0, -0.1)])
def test_capacitance_report_off_the_model_bench_fails(reference):
    results = fake_results(["tt"])
    with pytest.raises(DataError, match="model bench"):
        sweeps.capacitance_report(["tt"], results, {"tt": reference})


def test_release_that_never_settles_fails(tmp_path, monkeypatch):
    def drifting(folder, core, vdd, temp, low, high, capacitance, width, stop):
        time = np.arange(0, stop, 1e-9)
        drive = 1.8 * ((time > 2e-6) & (time < 2e-6 + width))
        return time, drive, 1.0 + time * 1e3

    monkeypatch.setattr(bench, "step_run", drifting)
    with pytest.raises(DataError, match="has not settled"):
        sweeps.release_run(tmp_path, tmp_path / "core.spice", 1.8, 27.0, 0.5e-3, 4e-3, 1e-9)


def test_bench_figures_need_the_model_bench_records(tmp_path):
    with pytest.raises(DataError):
        sweeps.bench_figures(tmp_path)


def test_capacitance_sweep_of_the_model_agrees_with_its_bench(tmp_path):
    if not bench.OSDI.is_file():
        pytest.fail(f"no compiled model at {bench.OSDI}: run make model")
    _, params = sweeps.read_model(CARD.parent)
    core = bench.model_core(tmp_path, params)
    margin, unity = sweeps.margin_run(tmp_path / "margin", core, 1.8, 27.0, bench.MARGIN_DOMAIN, 0.0)
    reference = phase_margin(*bench.loop_gain(tmp_path / "reference", core, 1.8, 27.0, bench.MARGIN_DOMAIN))
    assert (margin, unity) == pytest.approx(reference)
    # more domain capacitance lowers the follower's pole and the margin with it
    assert sweeps.margin_run(tmp_path / "heavy", core, 1.8, 27.0, 10e-9, 0.0)[0] < margin - 10
    undershoot, _, overshoot, settling = sweeps.release_run(tmp_path / "release", core, 1.8, 27.0, 0.5e-3, 4e-3, 0.0)
    step = bench.step_run(tmp_path / "step", core, 1.8, 27.0, 0.5e-3, 4e-3)
    assert undershoot == pytest.approx(bench.undershoot(*step), abs=sweeps.UNDERSHOOT_AGREEMENT)
    assert 0 < settling < 3e-6 and overshoot > 0.05
    for folder in ("margin", "release"):
        deck = next((tmp_path / folder).glob("*.sp"))
        assert ".temp 27" in deck.read_text().splitlines()
