import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure import pattern, post, wrdata
from measure.edges import crossings
from measure.periods import average, burst_charge
from measure.wrdata import DataError

RAIL = 1.0
SWITCH = 1.8
SETTLE = 5e-6


def main(folder):
    time, (clock, *traces) = wrdata.read(folder / "switching.dat", 7)
    switch_time, (step,) = wrdata.read(folder / "bursts.dat", 1)
    if not np.array_equal(switch_time, time):
        raise DataError("switching: bursts.dat and switching.dat have different time axes")

    bursts = crossings(time, step, SWITCH / 2)
    settled = bursts[bursts >= SETTLE]
    if settled.size < 10:
        raise DataError(f"switching: {settled.size} burst edges after {SETTLE * 1e6:g} us, too few to average over")

    # the heavy burst first, then the light one
    for q, vout, load in (traces[0:3], traces[3:6]):
        rail = average(time, vout, settled[0], settled[-1])
        bits = pattern.strobe(time, clock, q, RAIL)
        print(f"rail_error_mv = {abs(rail - RAIL) * 1e3:.3f}")
        print(f"domain_errors = {pattern.errors(bits)}")
        print(f"rail_min_v = {vout[time >= bursts[0]].min():.4f}")
        print(f"load_ma = {average(time, load, settled[0], settled[-1]) * 1e3:.3f}")
        print(f"burst_charge_pc = {burst_charge(time, load, settled) * 1e12:.2f}")


if __name__ == "__main__":
    post.main(main, "switching")
