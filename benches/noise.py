import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure import post, wrdata
from measure.liveop import check_live, read_print
from measure.noise import density_at, integrated, thermal_density
from measure.wrdata import DataError

BAND = (10.0, 100e3)
SPOTS = (1e3, 10e3, 100e3)
# the bench's own sum against the simulator's total over the whole sweep
TOTAL_TOLERANCE = 0.02
# a poly stripe must make at least this share of its thermal noise to count as noisy
POLY_SHARE = 0.9


def main(folder):
    live = read_print(folder / "live.txt", ["rail", "supply", "poly_ohm"])
    check_live(live["rail"], live["supply"], "operating point at 4 mA")
    if "SIGNOFF_TEMP" not in os.environ:
        raise DataError("SIGNOFF_TEMP is not set, so the poly stripe's thermal noise can't be computed")
    temperature = float(os.environ["SIGNOFF_TEMP"])

    frequency, (density,) = wrdata.read(folder / "noise_rail.txt", 1)
    total = read_print(folder / "noise_total.txt", ["total_10meg"])["total_10meg"]
    summed = integrated(frequency, density, frequency[0], frequency[-1], "rail noise")
    if abs(summed / total - 1) > TOTAL_TOLERANCE:
        raise DataError(f"noise: the bench sums {summed:.4g} V over the sweep and the simulator {total:.4g} V")

    for spot in SPOTS:
        print(f"noise_{spot / 1e3:g}k_nv = {density_at(frequency, density, spot) * 1e9:.2f}")
    print(f"noise_10_100k_uv = {integrated(frequency, density, *BAND) * 1e6:.3f}")
    frequency, (density,) = wrdata.read(folder / "noise_rail_ideal_reference.txt", 1)
    print(f"noise_ideal_reference_10k_nv = {density_at(frequency, density, 10e3) * 1e9:.2f}")
    print(f"noise_ideal_reference_10_100k_uv = {integrated(frequency, density, *BAND) * 1e6:.3f}")

    frequency, (density,) = wrdata.read(folder / "noise_poly.txt", 1)
    share = density_at(frequency, density, 1e3) / thermal_density(live["poly_ohm"], temperature)
    print(f"poly_noise_share = {share:.3f}")
    if share < POLY_SHARE:
        raise DataError(f"noise: the poly stripe makes {share:.2f} of its thermal noise, so the kit's resistors are not noisy here")


if __name__ == "__main__":
    post.main(main, "noise")
