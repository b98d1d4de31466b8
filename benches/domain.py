import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure import pattern, post, wrdata
from measure.edges import crossings
from measure.wrdata import DataError

CLOCKS_MHZ = (5, 25)
RAILS = (0.925, 0.950, 0.975, 1.000, 1.025)


def errors(folder, megahertz, rail):
    """Pattern errors of one case, after checking that the record is that case's."""
    path = folder / f"domain_{megahertz}mhz_{rail:.3f}v.dat"
    time, (clock, q) = wrdata.read(path, 2)

    frequency = 1 / pattern.period(crossings(time, clock, rail / 2))
    if abs(frequency / (megahertz * 1e6) - 1) > 0.01:
        raise DataError(f"{path.name}: the clock runs at {frequency / 1e6:.4g} MHz")
    if abs(clock.max() / rail - 1) > 0.01:
        raise DataError(f"{path.name}: the clock swings to {clock.max():.4g} V, not to the rail")

    return pattern.errors(pattern.strobe(time, clock, q, rail))


def main(folder):
    for megahertz in CLOCKS_MHZ:
        for rail in RAILS:
            print(f"errors_{megahertz}mhz_{round(rail * 1e3)}mv = {errors(folder, megahertz, rail)}")


if __name__ == "__main__":
    post.main(main, "domain")
