import importlib.util
from pathlib import Path

import numpy as np
import pytest

from measure.wrdata import DataError

SPEC = importlib.util.spec_from_file_location("plots", Path(__file__).resolve().parent.parent / "doc" / "plots.py")
plots = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(plots)

HEADER = "# frequency (Hz), transistors (dB), model (dB)\n"
ROWS = "1e3 48.0 46.5\n1e4 47.5 45.0\n1e5 37.5 36.0\n"


def write(path, text):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


def model_runs(root, corners=plots.CORNERS, text=HEADER + ROWS):
    for corner in corners:
        write(root / "spec" / "model" / corner / "psrr_compare.txt", text)
    return root


def test_compare_keeps_its_columns_apart(tmp_path):
    frequency, transistors, model = plots.compare(write(tmp_path / "psrr_compare.txt", HEADER + ROWS))
    assert frequency == pytest.approx([1e3, 1e4, 1e5])
    assert transistors == pytest.approx([48.0, 47.5, 37.5])
    assert model == pytest.approx([46.5, 45.0, 36.0])


def test_compare_skips_blank_lines(tmp_path):
    _, _, model = plots.compare(write(tmp_path / "psrr_compare.txt", "\n" + HEADER + ROWS + "\n"))
    assert model.size == 3


@pytest.mark.parametrize(
    "text, message",
    [
        (ROWS, "header"),
        (HEADER + "1e3 48.0\n1e4 47.5\n", "columns"),
        (HEADER + "1e3 48.0 46.5\n1e4 forty 45.0\n", "not a number"),
        (HEADER + "1e3 48.0 46.5\n1e4 nan 45.0\n", "not finite"),
        (HEADER + "1e4 48.0 46.5\n1e3 47.5 45.0\n", "increasing"),
        (HEADER + "1e3 48.0 46.5\n", "fewer than two"),
        ("", "header"),
    ],
)
def test_compare_garbled_fails(tmp_path, text, message):
    with pytest.raises(DataError, match=message):
        plots.compare(write(tmp_path / "psrr_compare.txt", text))


def test_compare_missing_fails(tmp_path):
    with pytest.raises(DataError, match="no such file"):
        plots.compare(tmp_path / "psrr_compare.txt")


def test_no_model_folder_gives_none(tmp_path):
    (tmp_path / "spec" / "psrr" / "tt").mkdir(parents=True)
    assert plots.model_rejection(tmp_path) is None


def test_model_curves_take_the_model_column(tmp_path):
    curves = plots.model_rejection(model_runs(tmp_path))
    assert set(curves) == set(plots.CORNERS)
    frequency, model = curves["ss_cold"]
    assert frequency == pytest.approx([1e3, 1e4, 1e5])
    assert model == pytest.approx([46.5, 45.0, 36.0])


def test_model_run_without_its_file_fails(tmp_path):
    model_runs(tmp_path, corners=plots.CORNERS[:-1])
    (tmp_path / "spec" / "model" / plots.CORNERS[-1]).mkdir()
    with pytest.raises(DataError, match="no such file"):
        plots.model_rejection(tmp_path)


def test_model_run_missing_a_corner_fails(tmp_path):
    model_runs(tmp_path, corners=("tt",))
    with pytest.raises(DataError, match="no run of model at ss_cold"):
        plots.model_rejection(tmp_path)


@pytest.mark.parametrize(
    "name, corner", [("ff_hot_high_ramp_10m", "ff_hot_high"), ("ff_hot_ramp_10m", "ff_hot"), ("tt", "tt")]
)
def test_corner_of_a_run_folder(name, corner):
    assert plots.corner_of(name) == corner


def test_run_folder_of_no_corner_fails():
    with pytest.raises(DataError, match="not a run"):
        plots.corner_of("nokit_ramp_10m")


@pytest.mark.parametrize("text, value", [("10m", 0.01), ("1.8", 1.8), ("400u", 4e-4), ("2meg", 2e6), ("1e-5", 1e-5)])
def test_spice_number(text, value):
    assert plots.spice_number(text) == pytest.approx(value)


def test_spice_number_garbled_fails():
    with pytest.raises(DataError):
        plots.spice_number("ten")


def test_last_parameter_wins(tmp_path):
    deck = write(tmp_path / "run.sp", "title\n.param ramp=10u\n.param vdd=1.8\nV1 a 0 1\n.param ramp=10m\n.end\n")
    assert plots.deck_parameter(deck, "ramp") == pytest.approx(0.01)
    assert plots.deck_parameter(deck, "vdd") == pytest.approx(1.8)


def test_missing_parameter_fails(tmp_path):
    deck = write(tmp_path / "run.sp", "title\n.param vdd=1.8\n.end\n")
    with pytest.raises(DataError, match="no .param ramp"):
        plots.deck_parameter(deck, "ramp")
    with pytest.raises(DataError, match="no such file"):
        plots.deck_parameter(tmp_path / "other.sp", "vdd")


def follower_ramp(bump=0.0):
    """Rail 0.1 V under a 1.8 V, 10 ms supply ramp, clipped at 1.0 V, with an optional bump late in the ramp."""
    time = np.linspace(0, 10.05e-3, 20101)
    supply = 1.8 * np.minimum(time / 10e-3, 1.0)
    rail = np.minimum(supply - 0.1, 1.0) + bump * ((time > 8e-3) & (time < 8.1e-3))
    return time, rail


def test_ramp_enters_the_band_at_the_right_supply():
    supply, overshoot = plots.ramp_figures(*follower_ramp(), 1.0, 10e-3, 1.8)
    assert supply == pytest.approx(1.08, abs=1e-3)
    assert overshoot == 0.0


def test_ramp_overshoot():
    supply, overshoot = plots.ramp_figures(*follower_ramp(bump=0.005), 1.0, 10e-3, 1.8)
    assert supply == pytest.approx(1.08, abs=1e-3)
    assert overshoot == pytest.approx(0.005, rel=1e-6)


def test_ramp_that_never_settles_fails():
    time, rail = follower_ramp()
    with pytest.raises(DataError, match="outside the band"):
        plots.ramp_figures(time, rail - 0.05, 1.0, 10e-3, 1.8)
