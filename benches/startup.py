import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure import wrdata  # noqa: E402
from measure.liveop import check_live, read_print  # noqa: E402
from measure.settle import settle_time  # noqa: E402

BAND = 0.020
END_WINDOW = 5e-6


NAMES = ["rail_none", "rail_max", "supply_none", "supply_max"]


def main():
    run = Path(os.environ.get("SIGNOFF_DIR", "."))
    live = read_print(run / "live.txt", NAMES)
    time, traces = wrdata.read(run / "startup.txt", 4)
    end = time >= time[-1] - END_WINDOW
    for index, domain in enumerate(("none", "max")):
        rail, supply = traces[2 * index], traces[2 * index + 1]
        final = live[f"rail_{domain}"]
        check_live(final, live[f"supply_{domain}"], f"operating point, domain capacitance {domain}")
        check_live(rail[-1], float(np.mean(supply[end])), f"end of the ramp run, domain capacitance {domain}")
        settle = settle_time(time, rail, final, BAND, time[0])
        print(f"settle_us = {settle * 1e6:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (ValueError, KeyError) as error:
        sys.exit(f"startup: {error}")
