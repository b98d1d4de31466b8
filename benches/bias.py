import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure import liveop, post, wrdata
from measure.beta_multiplier import unit_current_window
from measure.wrdata import DataError

BAND = 0.05
RAMPS = (("ramp_10u.txt", 10e-6, "10 us ramp"), ("ramp_1m.txt", 1e-3, "1 ms ramp"))

# each run goes on this long past its ramp, so a generator that never settles prints at least this
AFTER_RAMP = 30e-6


def main(folder):
    live = liveop.read_print(folder / "live.txt", ["unit", "start", "start_vgs"])
    unit = live["unit"]
    print(f"unit_ua = {unit * 1e6:.3f}")

    # a dead or stuck operating point gives no reference to settle to, so both ramps print
    # their whole time past the ramp instead of stopping the script
    try:
        liveop.check_window(unit, *unit_current_window(), "live unit current")
        running = True
    except liveop.BudgetError as error:
        print(f"bias: {error}; settle times are the whole run past each ramp", file=sys.stderr)
        running = False

    if unit > 0:
        print(f"startup_pct = {100 * abs(live['start']) / unit:.3g}")
    print(f"startup_vgs_v = {live['start_vgs']:.3f}")

    for name, ramp_end, what in RAMPS:
        time, (current,) = wrdata.read(folder / name, 1)
        if time[-1] < ramp_end + AFTER_RAMP * 0.999:
            raise DataError(f"{name}: the run ends {(time[-1] - ramp_end) * 1e6:.1f} us after the ramp, short of {AFTER_RAMP * 1e6:.0f} us")
        if running:
            settle = liveop.settle_after_ramp(time, current, unit, BAND, ramp_end, f"unit current, {what}")
        else:
            settle = time[-1] - ramp_end
        print(f"settle_us = {settle * 1e6:.3f}")


if __name__ == "__main__":
    post.main(main, "bias")
