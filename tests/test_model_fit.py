import math
import shutil
from string import Template

import numpy as np
import pytest

from measure.wrdata import DataError
from model import bench, fit

# a core with known parameters near those of the regulator at typical
KNOWN = {
    "vdd0": 1.8,
    "vout0": 1.0,
    "gm1": 210e-6,
    "itail": 24e-6,
    "vos": 1.5e-3,
    "go": 40e-9,
    "gin": 700e-9,
    "cc": fit.GATE_SCALE,
    "is5": 400e-6,
    "n5": 1.2,
    "vt5": 0.0,
    "lambda5": 0.9,
    "theta5": 1.1,
    "cgs5": 0.8e-12,
    "cgd5": 1.5e-12,
    "ib": 180e-6,
    "gb": 5e-6,
    "ibias": 21e-6,
    "kvb": 0.04,
    "cr": 200e-12,
}

# the typical corner's temperature and the specified extremes
TEMPERATURES = (27, -10, 85)


@pytest.fixture(scope="module", params=TEMPERATURES, ids=lambda temp: f"{temp}C")
def synthetic(request, tmp_path_factory):
    if not bench.OSDI.is_file():
        pytest.fail(f"no compiled model at {bench.OSDI}: run make model")
    folder = tmp_path_factory.mktemp("synthetic")
    circuit = bench.model_core(folder, KNOWN, name="synthetic.spice")
    params, quality, points = bench.characterise(folder / "fit", circuit, 1.8, request.param)
    return params, quality, points


@pytest.mark.parametrize(
    "name, tolerance",
    [
        ("gm1", 0.03),
        ("itail", 0.03),
        ("gin", 0.03),
        ("n5", 0.03),
        ("lambda5", 0.05),
        ("theta5", 0.05),
        ("is5", 0.05),
        ("cgd5", 0.05),
        ("cgs5", 0.05),
        ("ib", 0.01),
        ("gb", 0.05),
        ("ibias", 0.03),
        ("kvb", 0.03),
        ("cr", 0.01),
    ],
)
def test_synthetic_core_recovered(synthetic, name, tolerance):
    params, _, _ = synthetic
    assert params[name] == pytest.approx(KNOWN[name], rel=tolerance)


def test_synthetic_offset_and_output_conductance(synthetic):
    params, _, _ = synthetic
    assert params["vos"] == pytest.approx(KNOWN["vos"], abs=0.1e-3)
    assert params["go"] == pytest.approx(KNOWN["go"], abs=0.05 * KNOWN["gin"])


def test_synthetic_fit_is_tight(synthetic):
    _, quality, _ = synthetic
    assert quality["small_signal_error"] < 0.01
    assert quality["model_slew"] == pytest.approx(quality["slew"], rel=0.01)


def test_rise_slope_of_a_ramp():
    time = np.linspace(0, 2e-6, 2001)
    signal = 1.0 + np.clip(time - 0.5e-6, 0, None) * 0.5e6
    assert fit.rise_slope(time, signal, 0.5e-6, 1.05, 1.25) == pytest.approx(0.5e6, rel=1e-3)
    with pytest.raises(DataError):
        fit.rise_slope(time, 2.0 - signal, 0.5e-6, 1.05, 1.25)
    with pytest.raises(DataError):
        fit.rise_slope(time, signal, 0.5e-6, 1.25, 1.05)


def test_bias_coupling_known_slope():
    supply = np.linspace(1.7, 1.9, 41)
    sunk = 180e-6 * (1 + 0.05 * (supply - 1.8))
    assert fit.bias_coupling(supply, sunk, {"ib": 180e-6}) == pytest.approx(0.05, rel=1e-6)
    assert fit.bias_coupling(supply, sunk[::-1], {"ib": 180e-6}) == pytest.approx(-0.05, rel=1e-6)
    with pytest.raises(DataError):
        fit.bias_coupling(supply[:3], sunk[:3], {"ib": 180e-6})


def test_output_capacitance_known():
    freq = np.logspace(1, 7.5, 131)
    admittance = 0.05 + 2j * np.pi * freq * 0.8e-12
    assert fit.output_capacitance(freq, admittance) == pytest.approx(0.8e-12, rel=1e-6)
    with pytest.raises(DataError):
        fit.output_capacitance(freq, np.conj(admittance))


def test_follower_fit_needs_the_bleeder_alone():
    vout = np.linspace(0.85, 1.3, 100)
    delivered = np.linspace(5e-3, -180e-6, 100)
    with pytest.raises(DataError):
        fit.fit_follower(vout, delivered, 1.8, fit.thermal_voltage(27), {"vout0": 1.0, "lambda5": 0.5})


def test_follower_fit_recovers_its_curve():
    params = dict(KNOWN)
    ut = fit.thermal_voltage(27)
    params["vp"] = 1.13
    vout = np.arange(0.85, 1.6, 2.5e-3)
    delivered = fit.follower_current(vout, 1.8, params, ut) - fit.bleed_current(vout, params)
    fitted, error = fit.fit_follower(vout, delivered, 1.8, ut, dict(params, theta5=0.0))
    assert error < 0.05
    for name in ("is5", "theta5", "ib"):
        assert fitted[name] == pytest.approx(params[name], rel=0.01)
    assert fitted["vp"] == pytest.approx(1.13, abs=1e-4)


@pytest.mark.parametrize("temp", [27, 85])
def test_follower_fit_takes_the_hot_follower_off_the_bleeder(temp):
    # at 85 C the follower still delivers tens of nA above BLEEDER_ALONE, enough to move gb by 4 %
    params = dict(KNOWN, vp=1.16)
    ut = fit.thermal_voltage(temp)
    vout = np.arange(0.85, 1.6, 2.5e-3)
    delivered = fit.follower_current(vout, 1.8, params, ut) - fit.bleed_current(vout, params)
    fitted, _ = fit.fit_follower(vout, delivered, 1.8, ut, dict(params, theta5=0.0))
    assert fitted["gb"] == pytest.approx(KNOWN["gb"], rel=0.005)
    assert fitted["ib"] == pytest.approx(KNOWN["ib"], rel=1e-4)


def test_mean_and_simplify_keep_the_charge():
    time = np.linspace(0, 2e-6, 4001)
    current = 0.5e-3 + 7e-3 * (np.sin(2 * np.pi * time / 2e-7) > 0)
    assert bench.mean(time, current) == pytest.approx(4.0e-3, rel=0.01)
    kept_time, kept = bench.simplify(time, current, tolerance=20e-6)
    assert kept_time.size < time.size / 4
    assert bench.mean(kept_time, kept) == pytest.approx(bench.mean(time, current), rel=1e-3)
    assert np.max(np.abs(np.interp(time, kept_time, kept) - current)) <= 20e-6 + 1e-12


def test_at_interpolates_on_log_frequency():
    freq = np.array([1e3, 1e4, 1e5])
    values = np.array([60.0, 40.0, 20.0])
    assert bench.at(freq, values, math.sqrt(1e4 * 1e5)) == pytest.approx(30.0)
    with pytest.raises(DataError):
        bench.at(freq, values, 1e6)


def test_records_missing_or_garbled_fail(tmp_path):
    with pytest.raises(DataError):
        bench.read_ac(tmp_path)
    (tmp_path / "fit_ac.txt").write_text("1 2 3\n4 5 6\n")
    with pytest.raises(DataError):
        bench.read_ac(tmp_path)
    (tmp_path / "fit_op.txt").write_text("0 1.0 0 -2e-4\n0.5e-3 0.9999 0.5e-3 -7e-4\n")
    with pytest.raises(DataError, match="4 mA"):
        bench.read_points(tmp_path)
    (tmp_path / "fit_bypass.txt").write_text("1e4 0 1e-6\n1e5 0 -1e-5\n")
    with pytest.raises(DataError):
        bench.read_bypass(tmp_path)


def test_bypass_capacitance_known(tmp_path):
    freq = np.logspace(4, 6, 21)
    current = -2j * np.pi * freq * 200e-12
    rows = [f"{f:.6e} {c.real:.9e} {c.imag:.9e}" for f, c in zip(freq, current)]
    (tmp_path / "fit_bypass.txt").write_text("\n".join(rows) + "\n")
    assert bench.read_bypass(tmp_path) == pytest.approx(200e-12, rel=1e-6)


def test_failed_simulation_stops_the_fit(tmp_path):
    assert shutil.which("ngspice"), "ngspice is not installed"
    missing = tmp_path / "nowhere.spice"
    with pytest.raises(DataError, match="ngspice failed"):
        bench.simulate("fit_op.sp", tmp_path, {"circuit": str(missing), "vdd": "1.8"}, 27)


# temperature of the decks

def placeholders(deck):
    """Every field of a deck's template but osdi and temp, filled with a number."""
    names = Template((bench.DECKS / deck).read_text()).get_identifiers()
    return {name: "1.0" for name in names if name not in ("osdi", "temp")}


DECKS = sorted(path.name for path in bench.DECKS.glob("*.sp"))


def test_model_decks_are_found():
    assert {"rejection.sp", "fit_slew.sp", "sweep_rejection.sp", "sweep_step.sp", "compare.sp"} <= set(DECKS)


@pytest.mark.parametrize("deck", DECKS)
def test_deck_carries_the_corner_temperature(tmp_path, deck):
    for temp, line in ((-10, ".temp -10"), (85, ".temp 85"), (27, ".temp 27")):
        text = bench.write_deck(deck, tmp_path, placeholders(deck), temp).read_text()
        assert [row for row in text.splitlines() if row.startswith(".temp")] == [line]


def fake_decks(tmp_path, monkeypatch, text):
    monkeypatch.setattr(bench, "DECKS", tmp_path)
    (tmp_path / "probe.sp").write_text(text)
    folder = tmp_path / "run"
    folder.mkdir()
    return folder


PROBE = """temperature probe
.temp ${temp}
R1 a 0 1k
V1 a 0 1
.control
op
.endc
.end
"""


@pytest.mark.parametrize("temp", [-10, 85])
def test_simulation_runs_at_the_corner_temperature(tmp_path, monkeypatch, temp):
    folder = fake_decks(tmp_path, monkeypatch, PROBE)
    bench.simulate("probe.sp", folder, {}, temp)
    assert f"Doing analysis at TEMP = {temp:.6f}" in (folder / "probe.log").read_text()


def test_simulation_at_another_temperature_fails(tmp_path, monkeypatch):
    # a later .temp wins in ngspice, as the header's would if it came after the deck's
    folder = fake_decks(tmp_path, monkeypatch, PROBE.replace(".temp ${temp}", ".temp ${temp}\n.temp 27"))
    bench.simulate("probe.sp", folder, {}, 27)
    with pytest.raises(DataError, match="ran at 27 C, not 85 C"):
        bench.simulate("probe.sp", folder, {}, 85)


@pytest.mark.parametrize("text", [PROBE.replace(".temp ${temp}\n", ""), PROBE.replace(".temp ${temp}", ".temp 85")])
def test_deck_without_its_temperature_fails(tmp_path, monkeypatch, text):
    folder = fake_decks(tmp_path, monkeypatch, text)
    with pytest.raises(DataError, match=r"\.temp \$\{temp\}"):
        bench.simulate("probe.sp", folder, {}, 85)


def header(tmp_path, *lines):
    path = tmp_path / "header.spice"
    path.write_text("\n".join(["* ff_hot", ".option seed=1", *lines, ".param vdd=1.95"]) + "\n")
    return str(path)


@pytest.mark.parametrize("temp", [-10.0, 85.0])
def test_corner_temperature_from_the_header(tmp_path, temp):
    path = header(tmp_path, f".temp {temp}")
    assert bench.corner_temperature({"SIGNOFF_HEADER": path}) == temp
    assert bench.corner_temperature({"SIGNOFF_HEADER": path, "SIGNOFF_TEMP": f"{temp:g}"}) == temp


def test_corner_temperature_from_the_environment():
    assert bench.corner_temperature({"SIGNOFF_TEMP": "-10"}) == -10.0
    assert bench.corner_temperature({"SIGNOFF_TEMP": "85"}) == 85.0


@pytest.mark.parametrize(
    "lines, stated, message",
    [
        ((".temp 85",), "-10", "SIGNOFF_TEMP is -10"),
        ((".temp -10",), "85", "SIGNOFF_TEMP is 85"),
        ((), "85", "found 0"),
        ((".temp 85", ".temp -10"), None, "found 2"),
        ((".temp hot",), None, "not a temperature"),
        ((".temp nan",), None, "not a temperature"),
    ],
)
def test_wrong_header_temperature_fails(tmp_path, lines, stated, message):
    environment = {"SIGNOFF_HEADER": header(tmp_path, *lines)}
    if stated is not None:
        environment["SIGNOFF_TEMP"] = stated
    with pytest.raises(DataError, match=message):
        bench.corner_temperature(environment)


@pytest.mark.parametrize("environment", [{}, {"SIGNOFF_TEMP": ""}, {"SIGNOFF_TEMP": "warm"}])
def test_missing_temperature_fails(environment):
    with pytest.raises(DataError):
        bench.corner_temperature(environment)


def test_missing_header_fails(tmp_path):
    with pytest.raises(DataError, match="no such header"):
        bench.corner_temperature({"SIGNOFF_HEADER": str(tmp_path / "none.spice"), "SIGNOFF_TEMP": "27"})
