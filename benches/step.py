import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import numpy as np

from measure import post, wrdata
from measure.edges import crossings
from measure.periods import average
from measure.settle import LEVEL_WINDOW, dip, settle_time
from measure.wrdata import DataError

STEP_HIGH = 1.8
BAND = 0.01

# rails of the deck, in the order of step.dat
LABELS = ("from 0.5 mA, domain alone", "from 0.5 mA, 200 pF of domain capacitance",
          "from 0.5 mA, 1 nF of domain capacitance", "from no load, domain alone",
          "from no load, 200 pF of domain capacitance", "from no load, 1 nF of domain capacitance")


def figures(time, step, vout):
    """Undershoot and recovery after the load edge, overshoot and settling after its release.

    Volts and seconds, for one rail.  The undershoot is taken below the level
    before the edge and the overshoot above the level at the end of the
    record, which is also the final value that the settling after release
    is measured to.
    """
    up = crossings(time, step, STEP_HIGH / 2, rising=True)
    down = crossings(time, step, STEP_HIGH / 2, rising=False)
    if up.size != 1 or down.size != 1 or not up[0] < down[0]:
        raise DataError(f"step: expected one rising then one falling load edge, found {up.size} and {down.size}")
    up, down = up[0], down[0]
    if time[-1] - down < 2 * LEVEL_WINDOW:
        raise DataError(f"step: the record ends {(time[-1] - down) * 1e6:.3g} us after the release, too soon to settle")

    # each window starts at the sample before its edge, so that settle_time sees the edge inside
    undershoot = dip(time, vout, up, down, LEVEL_WINDOW)
    first = np.searchsorted(time, up, side="right") - 1
    plateau = (np.arange(time.size) >= first) & (time <= down)
    loaded = average(time, vout, down - LEVEL_WINDOW, down)
    recovery = settle_time(time[plateau], vout[plateau], loaded, BAND, up)

    released = np.arange(time.size) >= np.searchsorted(time, down, side="right") - 1
    final = average(time, vout, time[-1] - LEVEL_WINDOW, time[-1])
    overshoot = vout[released].max() - final
    settling = settle_time(time[released], vout[released], final, BAND, down)
    return undershoot, recovery, max(overshoot, 0.0), settling


def main(folder):
    time, (step, *rails) = wrdata.read(folder / "step.dat", 1 + len(LABELS))
    for index, (label, rail) in enumerate(zip(LABELS, rails)):
        undershoot, recovery, overshoot, settling = figures(time, step, rail)
        # the specification's step is the one from 0.5 mA, so the step from no load has names of its own
        suffix = "" if index < 3 else "_noload"
        print(f"rail {label}")
        print(f"undershoot{suffix}_mv = {undershoot * 1e3:.2f}")
        print(f"recovery{suffix}_us = {recovery * 1e6:.3f}")
        print(f"release_overshoot{suffix}_mv = {overshoot * 1e3:.2f}")
        print(f"release_settle_us = {settling * 1e6:.3f}")


if __name__ == "__main__":
    post.main(main, "step")
