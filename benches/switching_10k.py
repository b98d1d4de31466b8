import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure import pattern, post, wrdata
from measure.edges import crossings
from measure.tone import tone
from measure.wrdata import DataError

RAIL = 1.0
FREQUENCY = 10e3
SETTLE = 10e-6
PERIODS = 2
# same strobe as the 25 MHz switching bench
SAMPLE_DELAY = 36e-9
# the counter corrects any state within ten clocks
FIRST_CHECKED_EDGE = 10


def main(folder):
    time, (clock, q, vdd, vout) = wrdata.read(folder / "switching_10k.dat", 4)

    supply = abs(tone(time, vdd, FREQUENCY, SETTLE, PERIODS))
    rail = abs(tone(time, vout, FREQUENCY, SETTLE, PERIODS))
    if rail == 0:
        raise DataError("switching_10k: no 10 kHz tone at all on the rail, so the rejection is undefined")

    edges = crossings(time, clock, RAIL / 2)
    if edges.size < FIRST_CHECKED_EDGE + 20:
        raise DataError(f"switching_10k: {edges.size} clock edges, too few to check the pattern")
    instants = edges[FIRST_CHECKED_EDGE:] + SAMPLE_DELAY
    bits = pattern.sample(time, q, instants[instants <= time[-1]], 0.3 * RAIL, 0.7 * RAIL)

    print(f"supply_tone_mv = {supply * 1e3:.3f}")
    print(f"rail_tone_uv = {rail * 1e6:.3f}")
    print(f"rejection_10k_db = {20 * math.log10(supply / rail):.2f}")
    print(f"domain_errors = {pattern.errors(bits)}")


if __name__ == "__main__":
    post.main(main, "switching_10k")
