#!/usr/bin/env python3
"""gm/ID tables of the kit's devices, and lookups in them."""

import argparse
import math
import sys
import zipfile
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
DEFAULT_FOLDER = ROOT / "build" / "gmid"

DEVICES = ("nfet_01v8", "pfet_01v8", "pfet_01v8_lvt", "nfet_03v3_nvt")
CORNERS = ("tt", "ss_cold", "ff_hot")
GRIDS = ("length", "vds", "vsb", "vgs")
QUANTITIES = ("id", "gm", "gds", "gmb", "cgg", "cgs", "cgd", "cdb", "csb")
FORMAT = 1

# grid tolerance in volts and micrometres
TOLERANCE = 1e-9


class TableError(ValueError):
    """A gm/ID table that is missing, unreadable or malformed."""


class RangeError(ValueError):
    """A lookup outside the grid of a table, or a gm/ID the device cannot reach."""


@dataclass
class Point:
    """One operating point, per micrometre of width where it scales with width."""

    vgs: float
    gm_id: float
    id: float
    gm: float
    gds: float
    gmb: float
    gm_gds: float
    ft: float
    cgg: float
    cgs: float
    cgd: float
    cdb: float
    csb: float


def save(path, device, corner, width, grids, quantities, **metadata):
    """Write a table. Quantities are per micrometre of width, each of shape (length, vds, vsb, vgs)."""
    path = Path(path)
    arrays = {
        "format": np.array(FORMAT),
        "device": np.array(device),
        "corner": np.array(corner),
        "width": np.array(float(width)),
    }
    for name in GRIDS:
        arrays[name] = np.asarray(grids[name], dtype=float)
    for name in QUANTITIES:
        arrays[name] = np.asarray(quantities[name], dtype=float)
    for name, value in metadata.items():
        arrays["meta_" + name] = np.array(value)
    _check(path, arrays)

    path.parent.mkdir(parents=True, exist_ok=True)
    partial = path.with_name(path.name + ".part")
    with open(partial, "wb") as handle:
        np.savez_compressed(handle, **arrays)
    partial.replace(path)


def load(path):
    path = Path(path)
    if not path.is_file():
        raise TableError(f"{path}: no such gm/ID table (build it with design/gmid_sweep.py)")
    try:
        with np.load(path, allow_pickle=False) as archive:
            arrays = {name: archive[name] for name in archive.files}
    except (OSError, ValueError, EOFError, zipfile.BadZipFile, KeyError) as error:
        raise TableError(f"{path}: not a readable gm/ID table ({error})") from None
    _check(path, arrays)
    return Table(path, arrays)


def table(device, corner, folder=None):
    device = device.removeprefix("sky130_fd_pr__")
    folder = Path(folder) if folder is not None else DEFAULT_FOLDER
    return load(folder / corner / f"{device}.npz")


def _check(path, arrays):
    for name in ("format", "device", "corner", "width", *GRIDS, *QUANTITIES):
        if name not in arrays:
            raise TableError(f"{path}: no '{name}' array")
    if arrays["format"].shape != () or arrays["format"].dtype.kind not in "iu" or int(arrays["format"]) != FORMAT:
        raise TableError(f"{path}: format {arrays['format']!r}, expected {FORMAT}")
    if arrays["device"].dtype.kind != "U" or arrays["corner"].dtype.kind != "U":
        raise TableError(f"{path}: device and corner must be text")

    width = arrays["width"]
    if width.shape != () or width.dtype.kind != "f" or not np.isfinite(width) or width <= 0:
        raise TableError(f"{path}: reference width {width!r} is not a positive number")

    for name in GRIDS:
        grid = arrays[name]
        if grid.ndim != 1 or grid.size < 1:
            raise TableError(f"{path}: grid '{name}' is not a list of values")
        if grid.dtype.kind != "f" or not np.all(np.isfinite(grid)):
            raise TableError(f"{path}: grid '{name}' holds values that are not finite numbers")
        if np.any(np.diff(grid) <= 0):
            raise TableError(f"{path}: grid '{name}' is not strictly increasing")
    if arrays["vgs"].size < 3:
        raise TableError(f"{path}: fewer than three VGS points")
    if arrays["length"][0] <= 0:
        raise TableError(f"{path}: lengths must be positive")

    shape = tuple(arrays[name].size for name in GRIDS)
    for name in QUANTITIES:
        values = arrays[name]
        if values.shape != shape:
            raise TableError(f"{path}: '{name}' has shape {values.shape}, the grid needs {shape}")
        if values.dtype.kind != "f" or not np.all(np.isfinite(values)):
            raise TableError(f"{path}: '{name}' holds values that are not finite numbers")


def _bracket(grid, value, name, logarithmic=False):
    """Grid indices and weights around value, linear in log(value) when logarithmic."""
    if not math.isfinite(value) or value < grid[0] - TOLERANCE or value > grid[-1] + TOLERANCE:
        raise RangeError(f"{name} = {value:g} is outside the table's {grid[0]:g} to {grid[-1]:g}")
    index = int(np.searchsorted(grid, value))
    for near in (index - 1, index):
        if 0 <= near < grid.size and abs(grid[near] - value) <= TOLERANCE:
            return [(near, 1.0)]
    low, high = index - 1, index
    if logarithmic:
        fraction = math.log(value / grid[low]) / math.log(grid[high] / grid[low])
    else:
        fraction = (value - grid[low]) / (grid[high] - grid[low])
    return [(low, 1 - fraction), (high, fraction)]


def _between(values, index, fraction):
    """Value a fraction of the way from values[index] to values[index + 1]."""
    if fraction == 0:
        return float(values[index])
    first, second = float(values[index]), float(values[index + 1])
    # positive quantities follow exponentials in weak inversion, so interpolate their log
    if first > 0 and second > 0:
        return first * (second / first) ** fraction
    return first + (second - first) * fraction


class Table:
    def __init__(self, path, arrays):
        self.path = Path(path)
        self.device = str(arrays["device"])
        self.corner = str(arrays["corner"])
        self.width = float(arrays["width"])
        self.length = arrays["length"]
        self.vds = arrays["vds"]
        self.vsb = arrays["vsb"]
        self.vgs = arrays["vgs"]
        self.data = {name: arrays[name] for name in QUANTITIES}
        self.metadata = {name[5:]: arrays[name].tolist() for name in arrays if name.startswith("meta_")}

    def lookup(self, gm_id, length, vds, vsb):
        """Operating point at a gm/ID on the branch from weak to strong inversion."""
        if not math.isfinite(gm_id) or gm_id <= 0:
            raise RangeError(f"gm/ID = {gm_id:g} must be a positive number")
        return self._solve("gm_id", gm_id, length, vds, vsb)

    def at_density(self, id_per_width, length, vds, vsb):
        """Operating point at a drain current per micrometre of width."""
        if not math.isfinite(id_per_width) or id_per_width <= 0:
            raise RangeError(f"ID/W = {id_per_width:g} A/um must be a positive number")
        return self._solve("id", id_per_width, length, vds, vsb)

    def width_for(self, drain_current, gm_id, length, vds, vsb):
        """Width in micrometres that carries drain_current at gm_id."""
        if not math.isfinite(drain_current) or drain_current <= 0:
            raise RangeError(f"ID = {drain_current:g} A must be a positive number")
        point = self.lookup(gm_id, length, vds, vsb)
        return drain_current / point.id, point

    def _solve(self, key, target, length, vds, vsb):
        axes = (
            _bracket(self.length, length, "L", logarithmic=True),
            _bracket(self.vds, vds, "VDS"),
            _bracket(self.vsb, vsb, "VSB"),
        )
        weights, points = [], []
        for i, weight_l in axes[0]:
            for j, weight_d in axes[1]:
                for k, weight_b in axes[2]:
                    where = f"L = {self.length[i]:g} um, VDS = {self.vds[j]:g} V, VSB = {self.vsb[k]:g} V"
                    points.append(self._solve_curve(key, target, (i, j, k), where))
                    weights.append(weight_l * weight_d * weight_b)

        # current density, gm/gds and capacitance follow powers of L, so mix positive values in log
        total = {}
        for name in Point.__dataclass_fields__:
            values = [point[name] for point in points]
            if name != "vgs" and all(0 < value < math.inf for value in values):
                total[name] = math.exp(sum(w * math.log(value) for w, value in zip(weights, values)))
            else:
                total[name] = sum(w * value for w, value in zip(weights, values))
        if key == "gm_id":
            total["gm_id"] = target
        return Point(**total)

    def _solve_curve(self, key, target, index, where):
        curves = {name: self.data[name][index] for name in QUANTITIES}
        current = curves["id"]
        with np.errstate(divide="ignore", invalid="ignore"):
            gm_id = np.where(current > 0, curves["gm"] / current, np.nan)
        if np.all(np.isnan(gm_id)):
            raise RangeError(f"{self._name()}: no positive drain current at {where}")

        # the branch runs from the gm/ID peak in weak inversion up to the top of the sweep
        peak = int(np.nanargmax(gm_id))
        branch = np.arange(peak, self.vgs.size)
        if key == "gm_id":
            curve = 1 / gm_id[branch]
            goal = 1 / target
            label = f"gm/ID = {target:g} 1/V"
            reach = f"{gm_id[branch[-1]]:.4g} to {gm_id[peak]:.4g} 1/V"
        else:
            curve = current[branch]
            goal = target
            label = f"ID/W = {target:g} A/um"
            reach = f"{current[peak]:.4g} to {current[-1]:.4g} A/um"
        if np.any(np.isnan(curve)) or not curve[0] <= goal <= curve[-1]:
            raise RangeError(f"{self._name()}: {label} is out of reach at {where} (the table covers {reach})")

        # first crossing, so a wiggle deep in strong inversion cannot move the answer
        after = int(np.argmax(curve >= goal))
        if curve[after] == goal:
            position, fraction = branch[after], 0.0
        else:
            # gm, ID and gm/ID are interpolated in log, so solve for the fraction in log too
            position = branch[after - 1]
            fraction = math.log(goal / curve[after - 1]) / math.log(curve[after] / curve[after - 1])

        point = {name: _between(curves[name], position, fraction) for name in QUANTITIES}
        following = min(position + 1, self.vgs.size - 1)
        point["vgs"] = float(self.vgs[position] + (self.vgs[following] - self.vgs[position]) * fraction)
        point["gm_id"] = point["gm"] / point["id"]
        point["gm_gds"] = point["gm"] / point["gds"] if point["gds"] > 0 else math.inf
        point["ft"] = point["gm"] / (2 * math.pi * point["cgg"]) if point["cgg"] > 0 else math.inf
        return point

    def _name(self):
        return f"{self.device} at {self.corner} ({self.path})"


def _report(table_, point, drain_current, width):
    rows = [
        ("vgs", point.vgs, "V"),
        ("gm_id", point.gm_id, "1/V"),
        ("id_per_um", point.id, "A/um"),
        ("gm_gds", point.gm_gds, ""),
        ("ft", point.ft, "Hz"),
        ("cgg_per_um", point.cgg, "F/um"),
        ("cgs_per_um", point.cgs, "F/um"),
        ("cgd_per_um", point.cgd, "F/um"),
        ("cdb_per_um", point.cdb, "F/um"),
        ("csb_per_um", point.csb, "F/um"),
    ]
    if drain_current is not None:
        width = drain_current / point.id if width is None else width
        rows += [
            ("w", width, "um"),
            ("fingers", width / table_.width, f"of {table_.width:g} um"),
            ("id", point.id * width, "A"),
            ("gm", point.gm * width, "S"),
            ("gds", point.gds * width, "S"),
            ("gmb", point.gmb * width, "S"),
            ("cgg", point.cgg * width, "F"),
        ]
    print(f"{table_.device} {table_.corner}")
    for name, value, unit in rows:
        print(f"{name} = {value:.5g} {unit}".rstrip())


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Look up one operating point in a gm/ID table.",
        epilog="With --width, give GM_ID as '-' and ID: the point is then found from ID/W. "
        "PMOS voltages are source-referred magnitudes.",
    )
    parser.add_argument("device", metavar="DEVICE", help="for example nfet_01v8, pfet_01v8, nfet_03v3_nvt")
    parser.add_argument("corner", metavar="CORNER", help="tt, ss_cold or ff_hot")
    parser.add_argument("gm_id", metavar="GM_ID", help="gm/ID in 1/V, or '-' with --width")
    parser.add_argument("length", metavar="L", type=float, help="channel length in um")
    parser.add_argument("vds", metavar="VDS", type=float, help="V")
    parser.add_argument("vsb", metavar="VSB", type=float, help="V")
    parser.add_argument("current", metavar="ID", type=float, nargs="?", help="drain current in A, gives W")
    parser.add_argument("--width", type=float, help="total width in um, the point then follows from ID/W")
    parser.add_argument("--tables", type=Path, default=DEFAULT_FOLDER, help="table folder (default build/gmid)")
    arguments = parser.parse_args(argv)

    try:
        table_ = table(arguments.device, arguments.corner, arguments.tables)
        if arguments.width is not None:
            if arguments.gm_id != "-" or arguments.current is None:
                parser.error("--width needs GM_ID given as '-' and a drain current ID")
            point = table_.at_density(arguments.current / arguments.width, arguments.length, arguments.vds, arguments.vsb)
        else:
            try:
                gm_id = float(arguments.gm_id)
            except ValueError:
                parser.error(f"GM_ID {arguments.gm_id!r} is not a number")
            point = table_.lookup(gm_id, arguments.length, arguments.vds, arguments.vsb)
    except ValueError as error:
        print(f"gmid: error: {error}", file=sys.stderr)
        return 1
    _report(table_, point, arguments.current, arguments.width)
    return 0


if __name__ == "__main__":
    sys.exit(main())
