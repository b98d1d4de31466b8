from pathlib import Path

DECK = Path(__file__).resolve().parent.parent / "benches" / "core_psrr.sp"


def test_feedback_is_tied_to_the_output():
    line = next(line for line in DECK.read_text().splitlines() if line.startswith("Xdut "))
    assert line.split() == ["Xdut", "vdd", "0", "vref", "vout", "vout", "core"]
