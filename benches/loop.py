import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure import post, wrdata
from measure.liveop import check_live, read_print
from measure.phase import phase_margin, pole_frequency


NAMES = ["rail_none", "rail_max", "supply_none", "supply_max"]


def main(folder):
    for load in ("0ma", "4ma"):
        live = read_print(folder / f"live_{load}.txt", NAMES)
        freq, traces = wrdata.complex_columns(folder / f"loop_{load}.txt", 8)
        for index, domain in enumerate(("none", "max")):
            check_live(live[f"rail_{domain}"], live[f"supply_{domain}"], f"{load}, domain capacitance {domain}")
            injected, sensed, rail, gate = traces[4 * index: 4 * index + 4]
            loop_gain = -sensed / injected
            margin, unity = phase_margin(freq, loop_gain)
            pole = pole_frequency(freq, rail / gate)
            print(f"pm_deg = {margin:.2f}")
            print(f"loop_gain_{load}_{domain}_db = {20 * np.log10(abs(loop_gain[0])):.2f}")
            print(f"unity_{load}_{domain}_mhz = {unity / 1e6:.4f}")
            print(f"follower_pole_{load}_{domain}_mhz = {pole / 1e6:.4f}")


if __name__ == "__main__":
    post.main(main, "loop")
