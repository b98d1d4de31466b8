import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure import post
from measure.liveop import check_live, read_print


def main(folder):
    live = read_print(folder / "live.txt", ["rail", "supply"])
    check_live(live["rail"], live["supply"], "operating point at 4 mA")


if __name__ == "__main__":
    post.main(main, "psrr")
