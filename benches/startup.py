import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure import post, wrdata
from measure.liveop import check_live, read_print
from measure.settle import settle_time

BAND = 0.020
END_WINDOW = 5e-6


NAMES = ["rail_none", "rail_max", "supply_none", "supply_max"]


def main(folder):
    live = read_print(folder / "live.txt", NAMES)
    time, traces = wrdata.read(folder / "startup.txt", 4)
    end = time >= time[-1] - END_WINDOW
    for index, domain in enumerate(("none", "max")):
        rail, supply = traces[2 * index], traces[2 * index + 1]
        final = live[f"rail_{domain}"]
        check_live(final, live[f"supply_{domain}"], f"operating point, domain capacitance {domain}")
        check_live(rail[-1], float(np.mean(supply[end])), f"end of the ramp run, domain capacitance {domain}")
        settle = settle_time(time, rail, final, BAND, time[0])
        print(f"settle_us = {settle * 1e6:.3f}")


if __name__ == "__main__":
    post.main(main, "startup")
