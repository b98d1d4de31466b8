import math
import re
from pathlib import Path

from measure.settle import settle_time
from measure.wrdata import DataError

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


def check_near(value, reference, band, what):
    """Raise BudgetError unless value lies within a fraction `band` of a positive reference."""
    if not (math.isfinite(reference) and reference > 0):
        raise BudgetError(f"{what}: reference {reference:.4g} is not a positive number")
    if not math.isfinite(value) or abs(value - reference) > band * reference:
        raise BudgetError(
            f"{what} is {value:.4g}, more than {band:.0%} from the live value {reference:.4g}"
        )


def settle_after_ramp(time, signal, live, band, ramp_end, what):
    """Settling time after `ramp_end` into a band (a fraction) around a live value.

    The signal must end inside the band, so a record that rests away from the
    live operating point fails here rather than being timed.
    """
    if len(signal) == 0:
        raise DataError(f"{what}: empty record")
    check_near(float(signal[-1]), live, band, f"{what} at the end of the run")
    return settle_time(time, signal, live, band * live, ramp_end)


VREF = 1.0
RAIL_BAND = 0.025
SUPPLY_WINDOW = (120e-6, 330e-6)


def check_live(rail, supply_current, what):
    """Raise BudgetError unless the rail sits at VREF and the idle supply current shows live bias."""
    if not (math.isfinite(rail) and abs(rail - VREF) <= RAIL_BAND):
        raise BudgetError(f"{what}: rail at {rail:.4f} V, more than {RAIL_BAND * 1e3:.0f} mV from {VREF} V")
    check_window(supply_current, *SUPPLY_WINDOW, f"{what}: idle supply current, which shows live bias,")
