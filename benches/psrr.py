import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure import post, wrdata
from measure.liveop import check_live, read_print
from measure.rejection import lowest


def main(folder):
    live = read_print(folder / "live.txt", ["rail", "supply"])
    check_live(live["rail"], live["supply"], "operating point at 4 mA")

    freq, (supply, rail) = wrdata.complex_columns(folder / "psrr.txt", 2)
    value, where = lowest(freq, supply, rail, 1e6, 30e6)
    print(f"psrr_hf_min_db = {value:.2f}")
    print(f"psrr_hf_min_mhz = {where / 1e6:.3f}")


if __name__ == "__main__":
    post.main(main, "psrr")
