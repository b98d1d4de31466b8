import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure import post, wrdata
from measure.liveop import check_live
from measure.periods import average

WINDOW = (50e-6, 60e-6)


def main(folder):
    time, (rail, supply) = wrdata.read(folder / "iq.txt", 2)
    if time[-1] < WINDOW[1] * 0.999:
        raise ValueError(f"the run ends at {time[-1] * 1e6:.1f} us, before the averaging window")
    current = average(time, supply, WINDOW[0], min(WINDOW[1], time[-1]))
    check_live(rail[-1], current, "after power-up")
    print(f"iq_ua = {current * 1e6:.2f}")


if __name__ == "__main__":
    post.main(main, "iq")
