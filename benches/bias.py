import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure import liveop, post, wrdata

# tail (2) and bleeder (16) replicas on VBN
UNITS = 18

# unit current of the live operating point, A, averaged over the replicas
WINDOWS = {
    "tt": (9.8e-6, 12.0e-6),
    "ss_cold": (7.2e-6, 10.0e-6),
    "ff_hot": (10.0e-6, 16.5e-6),
}

BAND = 0.05
RAMPS = (("ramp_10u.txt", 10e-6, "10 us ramp"), ("ramp_1m.txt", 1e-3, "1 ms ramp"))


def main(folder):
    corner = os.environ.get("SIGNOFF_CORNER")
    if corner not in WINDOWS:
        raise liveop.BudgetError(f"no unit-current window for corner {corner!r}")

    live = liveop.read_print(folder / "live.txt", ["replicas"])["replicas"]
    unit = live / UNITS
    liveop.check_window(unit, *WINDOWS[corner], f"live unit current at {corner}")
    print(f"unit_ua = {unit * 1e6:.3f}")

    for name, ramp_end, what in RAMPS:
        time, (replicas, generator) = wrdata.read(folder / name, 2)
        settle = liveop.settle_after_ramp(time, replicas, live, BAND, ramp_end, f"replica current, {what}")
        print(f"settle_us = {settle * 1e6:.3f}")
        print(f"generator_ua = {generator[-1] * 1e6:.3f}")


if __name__ == "__main__":
    post.main(main, "bias")
