import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import numpy as np

from measure import post, wrdata
from measure.edges import crossings
from measure.periods import average
from measure.settle import settle_time
from measure.wrdata import DataError

STEP_HIGH = 1.8
BAND = 0.01
LEVEL_WINDOW = 0.5e-6


def figures(time, step, vout):
    """Undershoot and overshoot in volts and recovery in seconds, for one rail."""
    up = crossings(time, step, STEP_HIGH / 2, rising=True)
    down = crossings(time, step, STEP_HIGH / 2, rising=False)
    if up.size != 1 or down.size != 1 or not up[0] < down[0]:
        raise DataError(f"step: expected one rising then one falling load edge, found {up.size} and {down.size}")
    up, down = up[0], down[0]

    before = average(time, vout, up - LEVEL_WINDOW, up)
    # the plateau starts at the sample before the edge, so that settle_time sees the edge inside
    first = np.searchsorted(time, up, side="right") - 1
    plateau = (np.arange(time.size) >= first) & (time <= down)
    final = average(time, vout, down - LEVEL_WINDOW, down)
    undershoot = before - vout[plateau].min()
    recovery = settle_time(time[plateau], vout[plateau], final, BAND, up)
    overshoot = vout[time >= down].max() - final
    return max(undershoot, 0.0), recovery, max(overshoot, 0.0)


def main(folder):
    time, (step, vout, voutcap) = wrdata.read(folder / "step.dat", 3)
    for label, rail in (("domain alone", vout), ("with domain capacitance", voutcap)):
        undershoot, recovery, overshoot = figures(time, step, rail)
        print(f"rail {label}")
        print(f"undershoot_mv = {undershoot * 1e3:.2f}")
        print(f"recovery_us = {recovery * 1e6:.3f}")
        print(f"overshoot_mv = {overshoot * 1e3:.2f}")


if __name__ == "__main__":
    post.main(main, "step")
