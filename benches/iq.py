import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure import wrdata  # noqa: E402
from measure.liveop import check_live  # noqa: E402

WINDOW = (50e-6, 60e-6)


def main():
    run = Path(os.environ.get("SIGNOFF_DIR", "."))
    time, (rail, supply) = wrdata.read(run / "iq.txt", 2)
    if time[-1] < WINDOW[1] * 0.999:
        raise ValueError(f"the run ends at {time[-1] * 1e6:.1f} us, before the averaging window")
    inside = (time >= WINDOW[0]) & (time <= WINDOW[1])
    current = float(np.trapezoid(supply[inside], time[inside]) / (time[inside][-1] - time[inside][0]))
    check_live(rail[-1], current, "after power-up")
    print(f"iq_ua = {current * 1e6:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (ValueError, KeyError) as error:
        sys.exit(f"iq: {error}")
