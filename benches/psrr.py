import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure.liveop import check_live, read_print  # noqa: E402


def main():
    run = Path(os.environ.get("SIGNOFF_DIR", "."))
    live = read_print(run / "live.txt", ["rail", "supply"])
    check_live(live["rail"], live["supply"], "operating point at 4 mA")


if __name__ == "__main__":
    try:
        main()
    except ValueError as error:
        sys.exit(f"psrr: {error}")
