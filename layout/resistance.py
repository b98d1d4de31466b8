#!/usr/bin/env python3
"""Resistance of the power path in the drawn core, from the VDD and VOUT pins to the follower's diffusion contacts."""

import argparse
import math
import os
import sys
import time
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db
import numpy as np
import scipy.sparse as sparse
from scipy.sparse.csgraph import connected_components
from scipy.sparse.linalg import spsolve

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from layout.drawing import PIN, TEXT, connectivity, read  # noqa: E402

TECH_LEF = Path("sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef")
MAGIC_TECH = Path("sky130A/libs.tech/magic/sky130A.tech")
LEF_NAME = {"li": "li1", "m1": "met1", "m2": "met2", "m3": "met3", "m4": "met4",
            "mcon": "mcon", "via": "via", "via2": "via2", "via3": "via3"}
SHEETS = ["li", "m1", "m2", "m3", "m4"]
METALS = ["m1", "m2", "m3", "m4"]
VIAS = [("via", "m1", "m2"), ("via2", "m2", "m3"), ("via3", "m3", "m4")]

# the follower is a 3.3 V native device, so its diffusion contacts are Magic's mvndc
DIFFUSION_CONTACT = "mvndc"
FOLLOWER = "follower"
PATHS = {"VDD": "drains", "VOUT": "sources"}
STEP = 0.1
TOLERANCE = 0.02

# pixel centres sit this far off the 1 nm grid, so that no drawn edge passes through one
OFFSET = 0.00037


class ResistanceError(Exception):
    pass


def converged(coarse, fine, tolerance=TOLERANCE):
    return abs(coarse - fine) <= tolerance * fine


def metal_and_vias(shares):
    return sum(shares.get(name, 0.0) for name in METALS + [cut for cut, _, _ in VIAS])


@dataclass
class Result:
    net: str
    contacts: int
    licon: float
    fine: tuple
    coarse: tuple

    @property
    def total(self):
        return self.fine[0]

    @property
    def even(self):
        return self.licon / self.contacts

    def pairs(self):
        return [(self.coarse[0], self.fine[0]), (metal_and_vias(self.coarse[1]), metal_and_vias(self.fine[1]))]

    @property
    def change(self):
        return max(abs(coarse - fine) / fine for coarse, fine in self.pairs())

    @property
    def settled(self):
        return all(converged(coarse, fine) for coarse, fine in self.pairs())


# kit figures

def text_of(path):
    path = Path(path)
    if not path.is_file():
        raise ResistanceError(f"{path}: no such file")
    return path.read_text(errors="replace")


def positive(text, path, what):
    try:
        value = float(text)
    except ValueError:
        raise ResistanceError(f"{path}: {what} reads {text!r}, not a number") from None
    if not math.isfinite(value) or value <= 0:
        raise ResistanceError(f"{path}: {what} is {value}, not a positive resistance")
    return value


def lef_figures(path):
    """Ohms a square of li and each metal and ohms a cut of each via, from the LAYER sections of a technology LEF."""
    found = {}
    layer = None
    for line in text_of(path).splitlines():
        words = line.split("#")[0].replace(";", " ").split()
        if not words:
            continue
        if words[0] == "LAYER" and len(words) == 2 and layer is None:
            layer = words[1]
        elif words[0] == "END" and words[1:] == [layer]:
            layer = None
        elif words[0] == "RESISTANCE" and layer is not None:
            if words[1:2] == ["RPERSQ"]:
                found[layer] = ("sheet", " ".join(words[2:]))
            else:
                found[layer] = ("cut", " ".join(words[1:]))

    figures = {}
    for name, lef_name in LEF_NAME.items():
        kind = "sheet" if name in SHEETS else "cut"
        if lef_name not in found:
            raise ResistanceError(f"{path}: no RESISTANCE for layer {lef_name}")
        if found[lef_name][0] != kind:
            raise ResistanceError(f"{path}: layer {lef_name} has a {found[lef_name][0]} resistance, expected a {kind}")
        figures[name] = positive(found[lef_name][1], path, f"RESISTANCE of {lef_name}")
    return figures


def contact_figure(path, contact=DIFFUSION_CONTACT):
    """Ohms a contact of one Magic type, from the extract section's first style in its default variant."""
    inside = False
    styles = 0
    active = True
    for line in text_of(path).splitlines():
        words = line.split("#")[0].split()
        if not words:
            continue
        if not inside:
            inside = words == ["extract"]
            continue
        if words == ["end"]:
            break
        if words[0] == "style":
            styles += 1
            if styles > 1:
                break
            active = True
        elif words[0] == "variants":
            variants = "".join(words[1:]).split(",")
            active = "*" in variants or "()" in variants
        elif words[0] == "contact" and active and len(words) >= 3 and contact in words[1].split(","):
            # magic gives contact resistance in milliohms
            return positive(words[2], path, f"contact {contact}") / 1000
    if not inside:
        raise ResistanceError(f"{path}: no extract section")
    raise ResistanceError(f"{path}: no contact resistance for {contact} in the default extract style")


def kit_figures(pdk_root):
    if not pdk_root:
        raise ResistanceError("PDK_ROOT is not set")
    root = Path(pdk_root)
    figures = lef_figures(root / TECH_LEF)
    figures["licon"] = contact_figure(root / MAGIC_TECH)
    return figures


# drawing

def load(path):
    """The flattened top cell and the box of the one follower placed in it."""
    loaded, problem = read(path, flat=False)
    if problem:
        raise ResistanceError(problem)
    layout, cell = loaded
    boxes = [instance.dbbox() for instance in cell.each_inst() if instance.cell.name == FOLLOWER]
    if len(boxes) != 1:
        raise ResistanceError(f"{path}: {len(boxes)} instances of {FOLLOWER} in {cell.name}, expected one")
    layout.flatten(cell.cell_index(), -1, True)
    return layout, cell, boxes[0]


def find_pin(layout, cell, net):
    """The metal and box of the one pin shape under the net's label."""
    found = set()
    for metal, layer in PIN.items():
        pins = db.Region(cell.begin_shapes_rec(layout.layer(*layer))).merged()
        for text in db.Texts(cell.begin_shapes_rec(layout.layer(*TEXT[metal]))).each():
            if text.string == net:
                for polygon in pins.interacting(db.Texts(text)).each():
                    found.add((metal, polygon))
    if len(found) != 1:
        raise ResistanceError(f"{cell.name}: {len(found)} pins labelled {net}, expected one")
    metal, polygon = found.pop()
    if not polygon.is_box():
        raise ResistanceError(f"{cell.name}: the pin of {net} is not a box")
    return metal, polygon.bbox().to_dtype(layout.dbu)


def cut_boxes(region, dbu):
    found = [polygon.bbox().to_dtype(dbu) for polygon in region.merged().each()]
    return np.array([(box.left, box.bottom, box.right, box.top) for box in found]).reshape(-1, 4)


def boxes(region, dbu, name):
    found = []
    for part in region.merged().decompose_trapezoids_to_region().each():
        if not part.is_box():
            raise ResistanceError(f"{name} at {part.bbox().to_dtype(dbu)} is not Manhattan")
        box = part.bbox().to_dtype(dbu)
        found.append((box.left, box.bottom, box.right, box.top))
    return found


def net_shapes(layout, cell, extracted, follower, net):
    """The net's metal boxes and cuts from its pin down, and its li strips and contacts in the follower."""
    l2n, shapes = extracted
    metal, pin = find_pin(layout, cell, net)
    found = l2n.probe_net(shapes[metal], pin.center())
    if found is None:
        raise ResistanceError(f"{cell.name}: no {metal} under the pin of {net}")

    def of(name):
        return l2n.shapes_of_net(found, shapes[name], True)

    dbu = layout.dbu
    inside = db.Region(follower.to_itype(dbu))
    contacts = of("licon").inside(inside).interacting(of("source_drain").inside(inside))
    strips = of("li").interacting(contacts)
    mcon = of("mcon").inside(inside).interacting(strips)
    if contacts.is_empty() or mcon.is_empty():
        raise ResistanceError(f"{cell.name}: {net} has no contacts on the diffusion of {FOLLOWER}")

    layers = {name: boxes(of(name), dbu, name) for name in METALS}
    layers["li"] = boxes(strips, dbu, "li")
    cut_layer = {"via": "via", "via2": "via2", "via3": "via3_bottom"}
    return {
        "layers": layers,
        "cuts": [(cut, lower, upper, cut_boxes(of(cut_layer[cut]), dbu)) for cut, lower, upper in VIAS],
        "pin": (metal, (pin.left, pin.bottom, pin.right, pin.top)),
        "mcon": cut_boxes(mcon, dbu),
        "contacts": cut_boxes(contacts, dbu),
    }


# mesh

class Grid:
    """Pixels of one layer, numbered from first, on a square lattice common to every layer."""

    def __init__(self, boxes, step, first):
        low = [math.floor((min(box[axis] for box in boxes) - OFFSET) / step) for axis in (0, 1)]
        high = [math.ceil((max(box[axis + 2] for box in boxes) - OFFSET) / step) for axis in (0, 1)]
        self.low, self.step = low, step
        mask = np.zeros((high[0] - low[0] + 1, high[1] - low[1] + 1), bool)
        for box in boxes:
            i0, i1 = self.span(box[0], box[2], 0)
            j0, j1 = self.span(box[1], box[3], 1)
            mask[i0:i1 + 1, j0:j1 + 1] = True
        self.ids = np.full(mask.shape, -1, np.int64)
        self.ids[mask] = np.arange(first, first + int(mask.sum()))
        self.count = int(mask.sum())

    def span(self, start, end, axis):
        return (math.ceil((start - OFFSET) / self.step) - self.low[axis],
                math.floor((end - OFFSET) / self.step) - self.low[axis])

    def covered(self, cuts):
        """Every pixel whose centre lies in a cut, as cut indices and pixel numbers (-1 where the layer has none).

        A cut that holds no pixel centre takes the pixel nearest its centre.
        """
        ranges = []
        for axis in (0, 1):
            start = np.ceil((cuts[:, axis] - OFFSET) / self.step).astype(int)
            end = np.floor((cuts[:, axis + 2] - OFFSET) / self.step).astype(int)
            nearest = np.rint(((cuts[:, axis] + cuts[:, axis + 2]) / 2 - OFFSET) / self.step).astype(int)
            empty = end < start
            start[empty], end[empty] = nearest[empty], nearest[empty]
            ranges.append((start - self.low[axis], end - start + 1))
        (i0, ni), (j0, nj) = ranges
        index, pixels = [], []
        for di in range(int(ni.max(initial=0))):
            for dj in range(int(nj.max(initial=0))):
                chosen = np.flatnonzero((di < ni) & (dj < nj))
                i, j = i0[chosen] + di, j0[chosen] + dj
                ok = (i >= 0) & (i < self.ids.shape[0]) & (j >= 0) & (j < self.ids.shape[1])
                found = np.full(len(chosen), -1, np.int64)
                found[ok] = self.ids[i[ok], j[ok]]
                index.append(chosen)
                pixels.append(found)
        return np.concatenate(index or [np.zeros(0, int)]), np.concatenate(pixels or [np.zeros(0, np.int64)])

    def inside(self, box):
        i0, i1 = self.span(box[0], box[2], 0)
        j0, j1 = self.span(box[1], box[3], 1)
        part = self.ids[max(i0, 0):max(i1 + 1, 0), max(j0, 0):max(j1 + 1, 0)]
        return part[part >= 0]


def solve(layers, cuts, pin, sinks, figures, step):
    """Ohms from the pin, held at 1 V, to ground, and the part of them dissipated in each layer and cut.

    layers maps a layer to boxes (x0, y0, x1, y1) in um, cuts lists (cut, lower, upper, boxes),
    pin is (layer, box) and sinks is (cut, layer, boxes), each sink a cut from its layer to ground.
    A pixel is one square of its layer's sheet. A cut is shared among every pixel under it, because a cut
    joined at one pixel would add a spreading resistance in li that grows as the step shrinks.
    """
    grids = {}
    count = 0
    for name, found in layers.items():
        if found:
            grids[name] = Grid(found, step, count)
            count += grids[name].count
    if not grids:
        raise ResistanceError("no metal on the net")

    def covered(cuts, names, what):
        """Pixel numbers on each layer under the cuts, with the part of one cut that each pixel carries."""
        if any(name not in grids for name in names):
            index, pixels = np.zeros(0, int), [np.zeros(0, np.int64)] * len(names)
        else:
            found = [grids[name].covered(cuts) for name in names]
            index, pixels = found[0][0], [item[1] for item in found]
        ok = np.all([item >= 0 for item in pixels], axis=0) if len(index) else np.zeros(0, bool)
        parts = np.bincount(index[ok], minlength=len(cuts))
        if (parts == 0).any():
            x0, y0, x1, y1 = cuts[np.flatnonzero(parts == 0)[0]]
            raise ResistanceError(f"{what} at ({x0:.3f}, {y0:.3f}; {x1:.3f}, {y1:.3f}) has no "
                                  f"{' and '.join(names)} under it at a step of {step:g} um")
        return [item[ok] for item in pixels], 1 / parts[index[ok]]

    # links of each kind, and the sinks to ground
    groups = []
    for name, grid in grids.items():
        for a, b in ((grid.ids[:-1, :], grid.ids[1:, :]), (grid.ids[:, :-1], grid.ids[:, 1:])):
            both = (a >= 0) & (b >= 0)
            groups.append((name, a[both], b[both], np.full(int(both.sum()), 1 / figures[name])))
    for cut, lower, upper, found in cuts:
        if len(found):
            (a, b), part = covered(found, (lower, upper), cut)
            groups.append((cut, a, b, part / figures[cut]))
    first, second, conductance = (np.concatenate([group[index] for group in groups]) for index in (1, 2, 3))
    links = sparse.coo_matrix((conductance, (first, second)), shape=(count, count)).tocsr()
    links = links + links.T
    sink, layer, found = sinks
    (grounded,), part = covered(found, (layer,), sink)
    ground = np.zeros(count)
    np.add.at(ground, grounded, part / figures[sink])

    layer, box = pin
    held = grids[layer].inside(box) if layer in grids else np.zeros(0, np.int64)
    if held.size == 0:
        raise ResistanceError(f"no {layer} inside the pin at a step of {step:g} um")

    # only the pixels that the pin reaches carry current
    _, label = connected_components(links, directed=False)
    keep = np.isin(label, np.unique(label[held]))
    if not ground[keep].any():
        raise ResistanceError("the pin does not reach the follower's contacts")
    fixed = np.zeros(count, bool)
    fixed[held] = True
    free = np.flatnonzero(keep & ~fixed)

    laplacian = (sparse.diags(np.asarray(links.sum(axis=1)).ravel() + ground) - links).tocsr()
    voltage = np.zeros(count)
    voltage[fixed] = 1.0
    rhs = -(laplacian[free][:, fixed] @ voltage[fixed])
    voltage[free] = spsolve(laplacian[free][:, free].tocsc(), rhs, permc_spec="MMD_AT_PLUS_A")
    current = float(np.sum(ground * voltage))

    shares = {}
    for kind, a, b, g in groups:
        shares[kind] = shares.get(kind, 0.0) + float(np.sum(g * (voltage[a] - voltage[b]) ** 2)) / current ** 2
    shares[sink] = float(np.sum(ground * voltage ** 2)) / current ** 2
    return 1 / current, shares


def path_resistance(found, figures, step):
    cuts = found["cuts"] + [("mcon", "li", "m1", found["mcon"])]
    return solve(found["layers"], cuts, found["pin"], ("licon", "li", found["contacts"]), figures, step)


def measure(path, figures, step=STEP, nets=PATHS):
    """Every path at the step and at half of it, the finer being the result."""
    layout, cell, follower = load(path)
    extracted = connectivity(layout, cell)
    results = {}
    for net in nets:
        found = net_shapes(layout, cell, extracted, follower, net)
        coarse = path_resistance(found, figures, step)
        fine = path_resistance(found, figures, step / 2)
        results[net] = Result(net, len(found["contacts"]), figures["licon"], fine, coarse)
    return results


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("gds")
    parser.add_argument("--pdk-root", default=os.environ.get("PDK_ROOT"))
    parser.add_argument("--step", type=float, default=STEP, help="coarse step in um, the result being at half of it")
    args = parser.parse_args()
    start = time.monotonic()

    try:
        figures = kit_figures(args.pdk_root)
        results = measure(args.gds, figures, args.step)
    except ResistanceError as error:
        sys.exit(f"resistance: {error}")

    print(f"{args.gds}: sheets and cuts from {TECH_LEF.name}, "
          f"{figures['licon']:g} Ohm a licon ({DIFFUSION_CONTACT}) from {MAGIC_TECH.name}")
    print(f"{'path':<20}{'mesh':>8}{'metal and vias':>16}{'mcon and li':>13}{'licon':>7}"
          f"{'licon share':>13}{'total':>13}")
    for net, result in results.items():
        name = f"{net} pin to {PATHS.get(net, 'strips')}"
        for step, (total, shares) in ((args.step / 2, result.fine), (args.step, result.coarse)):
            contact_path = shares.get("mcon", 0.0) + shares.get("li", 0.0)
            print(f"{name:<20}{step:>5g} um{metal_and_vias(shares):>16.4f}{contact_path:>13.4f}"
                  f"{result.contacts:>7}{shares.get('licon', 0.0):>13.4f}{total:>9.4f} Ohm")
            name = ""
    print("licon share if every licon carried the same current: "
          + ", ".join(f"{net} {result.even:.4f} Ohm" for net, result in results.items()))
    worst = max(results.values(), key=lambda result: result.change)
    print(f"largest change between meshes {100 * worst.change:.2f} % ({worst.net}), {time.monotonic() - start:.0f} s")

    unsettled = [net for net, result in results.items() if not result.settled]
    if unsettled:
        sys.exit(f"resistance: {', '.join(unsettled)} changed by more than {100 * TOLERANCE:g} % "
                 f"between the meshes of {args.step:g} and {args.step / 2:g} um")


if __name__ == "__main__":
    main()
