import re
from pathlib import Path

import pytest

from measure import liveop

DECK = Path(__file__).resolve().parent.parent / "benches" / "core_psrr.sp"


def live_check(text):
    match = re.search(
        r"^if \(abs\(rail - ([\d.]+)\) > ([\d.]+)\) \| \(idle < ([\d.]+)\) \| \(idle > ([\d.]+)\)\s*\n\s*echo .*\n\s*quit 1\s*$",
        text,
        re.MULTILINE,
    )
    assert match, f"{DECK.name}: no live check that quits with a failure"
    return [float(value) for value in match.groups()]


def test_live_check_holds_the_regulator_benches_window():
    # the deck has no post script, so its control block repeats the window of measure/liveop.py
    vref, band, low, high = live_check(DECK.read_text())
    assert vref == liveop.VREF
    assert band == liveop.RAIL_BAND
    assert (low * 1e-6, high * 1e-6) == pytest.approx(liveop.SUPPLY_WINDOW)


def test_live_check_comes_before_the_ac_run():
    text = DECK.read_text()
    assert text.index("quit 1") < text.index("\nac ")


def test_feedback_is_tied_to_the_output():
    line = next(line for line in DECK.read_text().splitlines() if line.startswith("Xdut "))
    assert line.split() == ["Xdut", "vdd", "0", "vref", "vout", "vout", "core"]
