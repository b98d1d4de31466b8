import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure import pattern, post, wrdata
from measure.tone import tone
from measure.wrdata import DataError

RAIL = 1.0
FREQUENCY = 10e3
SETTLE = 10e-6
PERIODS = 2


def main(folder):
    time, (clock, q, vdd, vout) = wrdata.read(folder / "switching_10k.dat", 4)

    supply = abs(tone(time, vdd, FREQUENCY, SETTLE, PERIODS))
    rail = abs(tone(time, vout, FREQUENCY, SETTLE, PERIODS))
    if rail == 0:
        raise DataError("switching_10k: no 10 kHz tone at all on the rail, so the rejection is undefined")

    bits = pattern.strobe(time, clock, q, RAIL)

    print(f"supply_tone_mv = {supply * 1e3:.3f}")
    print(f"rail_tone_uv = {rail * 1e6:.3f}")
    print(f"rejection_10k_db = {20 * math.log10(supply / rail):.2f}")
    print(f"domain_errors = {pattern.errors(bits)}")


if __name__ == "__main__":
    post.main(main, "switching_10k")
