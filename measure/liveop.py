import math
import re
from pathlib import Path

from measure.settle import settle_time
from measure.wrdata import DataError, record

_LINE = re.compile(r"^\s*([A-Za-z_][\w.()\[\]@#-]*)\s*=\s*(\S+)\s*$")


class BudgetError(ValueError):
    """A value that lies outside the window or band that it is held to."""


def read_print(path, names):
    """Values of `names` from the `name = value` lines of an ngspice print file.

    Every name must appear exactly once with a finite number.  Lines of other
    names are ignored.
    """
    path = Path(path)
    if not path.is_file():
        raise DataError(f"{path}: no such file")
    found = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip():
            continue
        match = _LINE.match(line)
        if match is None:
            raise DataError(f"{path}:{number}: not a 'name = value' line: {line.strip()!r}")
        name, text = match.groups()
        if name not in names:
            continue
        if name in found:
            raise DataError(f"{path}:{number}: '{name}' printed twice")
        try:
            value = float(text)
        except ValueError:
            raise DataError(f"{path}:{number}: '{name}' is not a number: {text!r}") from None
        if not math.isfinite(value):
            raise DataError(f"{path}:{number}: '{name}' is not finite")
        found[name] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise DataError(f"{path}: no value for {', '.join(missing)}")
    return {name: found[name] for name in names}


def check_window(value, low, high, what):
    """Raise BudgetError unless low <= value <= high."""
    if not low < high:
        raise ValueError(f"{what}: window {low:g} to {high:g} is empty")
    if not math.isfinite(value) or not low <= value <= high:
        raise BudgetError(f"{what} is {value:.4g}, outside its window {low:.4g} to {high:.4g}")


def settle_after_ramp(time, signal, live, band, ramp_end, what):
    """Settling time after `ramp_end` into a band (a fraction) around a live value.

    A record that ends outside the band has not settled within the run, so it
    gives the whole time from `ramp_end` to the end of the record.  The bench
    must run long enough past the ramp for that to fail its row.
    """
    time, signal = record(time, signal, what)
    if not (math.isfinite(live) and live > 0):
        raise BudgetError(f"{what}: live value {live:.4g} is not a positive number")
    if not time[0] <= ramp_end <= time[-1]:
        raise DataError(f"{what}: the ramp ends at {ramp_end:.4g}, outside the record {time[0]:.4g} to {time[-1]:.4g}")
    if abs(signal[-1] - live) > band * live:
        return float(time[-1] - ramp_end)
    return settle_time(time, signal, live, band * live, ramp_end)


VREF = 1.0
RAIL_BAND = 0.025
SUPPLY_WINDOW = (120e-6, 330e-6)


def check_live(rail, supply_current, what):
    """Raise BudgetError unless the rail sits at VREF and the idle supply current shows live bias."""
    if not (math.isfinite(rail) and abs(rail - VREF) <= RAIL_BAND):
        raise BudgetError(f"{what}: rail at {rail:.4f} V, more than {RAIL_BAND * 1e3:.0f} mV from {VREF} V")
    check_window(supply_current, *SUPPLY_WINDOW, f"{what}: idle supply current, which shows live bias,")
