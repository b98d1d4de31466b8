import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import numpy as np

from measure import post, wrdata
from measure.edges import crossings
from measure.periods import average
from measure.wrdata import DataError

GATE_HIGH = 1.8
# the last microsecond of the short, when the loop has settled into it
WINDOW = 1e-6


def figures(time, gate, vout, short, supply):
    """Short current and supply current in the short, the short's resistance, and the rail's peak after release."""
    close = crossings(time, gate, GATE_HIGH / 2, rising=True)
    release = crossings(time, gate, GATE_HIGH / 2, rising=False)
    if close.size != 1 or release.size != 1 or not close[0] + WINDOW < release[0] < time[-1]:
        raise DataError(f"short: expected one closing then one release edge of the switch, found {close.size} and {release.size}")
    begin, end = release[0] - WINDOW, release[0]
    current = average(time, short, begin, end)
    if not current > 0:
        raise DataError(f"short: {current:.4g} A flows into the short, not out of the rail")
    resistance = average(time, vout, begin, end) / current
    peak = vout[time >= release[0]].max()
    return current, average(time, supply, begin, end), resistance, peak


def main(folder):
    time, (gate, vout, short, supply) = wrdata.read(folder / "short.dat", 4)
    current, drawn, resistance, peak = figures(time, gate, vout, short, supply)
    print(f"short_ma = {current * 1e3:.2f}")
    print(f"short_supply_ma = {drawn * 1e3:.2f}")
    print(f"short_ohm = {resistance:.3f}")
    print(f"release_peak_v = {peak:.4f}")


if __name__ == "__main__":
    post.main(main, "short")
