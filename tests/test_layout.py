import os
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from layout.drawing import LAYER, PIN, TEXT, connectivity, read, region

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
PORTS = ("VDD", "VSS", "VREF", "FB", "VOUT")
EDGE = 2.0
MAX_AREA = 60000.0

def boundary(layout, cell):
    shapes = region(layout, cell, "boundary").merged()
    if shapes.count() != 1 or not shapes.is_box():
        return None, f"boundary: {shapes.count()} shapes on 235/4, expected one box"
    return shapes, None


def margin_problems(layout, cell, edge=EDGE):
    outline, problem = boundary(layout, cell)
    if problem:
        return [problem]
    inner = outline.sized(-round(edge / layout.dbu))
    plates = region(layout, cell, "capm")
    guarded = {
        "nwell": region(layout, cell, "nwell"),
        "tap": region(layout, cell, "tap"),
        "diff": region(layout, cell, "diff"),
        "capm": plates,
        "mim bottom plate": region(layout, cell, "m3").merged().interacting(plates),
    }
    problems = []
    for name, shapes in guarded.items():
        for polygon in (shapes - inner).each():
            box = polygon.bbox().to_dtype(layout.dbu)
            problems.append(f"{name} within {edge} um of the boundary at {box}")
    return problems


def tie_problems(layout, cell, ports=PORTS):
    """Every tap region and n-well must reach a port's label through the drawn layers."""
    l2n, shapes = connectivity(layout, cell)

    problems = []
    circuit = l2n.netlist().circuit_by_name(cell.name)
    if circuit is None:
        return [f"no netlist for {cell.name}"]
    for net in circuit.each_net():
        names = set(net.name.split(",")) if net.name else set()
        if names & set(ports):
            continue
        for name in ("tap", "nwell"):
            for polygon in l2n.shapes_of_net(net, shapes[name], True).merged().each():
                box = polygon.bbox().to_dtype(layout.dbu)
                problems.append(f"{name} at {box} reaches no port (net {net.name or 'unnamed'})")
    return problems


def layout_problems(path, ports=PORTS):
    loaded, problem = read(path)
    if problem:
        return [problem]
    layout, cell = loaded
    return margin_problems(layout, cell) + tie_problems(layout, cell, ports)


def draw(path, shapes, labels=()):
    """A small GDS: shapes are (layer, x0, y0, x1, y1) in um, labels (metal, net, x, y)."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("tile")
    for name, x0, y0, x1, y1 in shapes:
        cell.shapes(layout.layer(*LAYER[name])).insert(db.DBox(x0, y0, x1, y1))
    for metal, net, x, y in labels:
        cell.shapes(layout.layer(*TEXT[metal])).insert(db.DText(net, db.DTrans(db.DVector(x, y))))
    layout.write(str(path))
    return path


def tap(x, y, tied=True, well=False):
    """A 1 um tap at (x, y) with its contacts, strapped on met1 to (x + 10, y) when tied."""
    shapes = [("tap", x, y, x + 1, y + 1), ("licon", x + 0.4, y + 0.4, x + 0.57, y + 0.57),
              ("li", x + 0.3, y + 0.3, x + 0.7, y + 0.7)]
    if well:
        shapes.append(("nwell", x - 0.5, y - 0.5, x + 1.5, y + 1.5))
    if tied:
        shapes += [("mcon", x + 0.4, y + 0.4, x + 0.57, y + 0.57), ("m1", x + 0.3, y + 0.3, x + 10, y + 0.7)]
    return shapes


def tile(tmp_path, shapes, labels=()):
    outline = [("boundary", 0, 0, 40, 20)]
    return draw(tmp_path / "tile.gds", outline + shapes, labels)


def build(script, out):
    subprocess.run([sys.executable, str(script), "--out", str(out)], check=True, cwd=ROOT)
    return out


def planted(tmp_path, patch):
    """layout/core.py with a case's patch applied, built into tmp_path."""
    (tmp_path / "layout").mkdir()
    (tmp_path / "layout" / "core.py").write_text((ROOT / "layout" / "core.py").read_text())
    environment = dict(os.environ, GIT_CEILING_DIRECTORIES=str(tmp_path.parent))
    subprocess.run(["git", "apply", str(CASES / patch)], check=True, cwd=tmp_path, env=environment)
    return build(tmp_path / "layout" / "core.py", tmp_path / "core.gds")


@pytest.fixture(scope="module")
def core(tmp_path_factory):
    return build(ROOT / "layout" / "core.py", tmp_path_factory.mktemp("core") / "core.gds")


# the drawn core

def test_core_is_clean(core):
    assert layout_problems(core) == []


def test_core_has_every_checked_layer(core):
    (layout, cell), _ = read(core)
    plates = region(layout, cell, "capm")
    assert not plates.is_empty()
    assert not region(layout, cell, "m3").interacting(plates).is_empty()
    for name in ("nwell", "tap", "diff"):
        assert not region(layout, cell, name).is_empty()


def test_core_area(core):
    (layout, cell), _ = read(core)
    outline, problem = boundary(layout, cell)
    assert problem is None
    assert 0 < outline.area() * layout.dbu ** 2 <= MAX_AREA


def test_core_ports_are_pins_at_the_top_edge(core):
    (layout, cell), _ = read(core)
    outline, _ = boundary(layout, cell)
    pins = db.Region(cell.begin_shapes_rec(layout.layer(*PIN["m3"])))
    top = outline.bbox().top
    placed = {}
    for text in db.Texts(cell.begin_shapes_rec(layout.layer(*TEXT["m3"]))).each():
        under = pins.interacting(db.Texts(text))
        if not under.is_empty():
            placed[text.string] = under.bbox().top == top
    assert placed == {port: True for port in PORTS}


def test_untied_ring_is_caught(tmp_path):
    problems = layout_problems(planted(tmp_path, "ring_untied.patch"))
    assert problems
    assert all("reaches no port" in problem for problem in problems)


def test_narrow_margin_is_caught(tmp_path):
    problems = layout_problems(planted(tmp_path, "margin_narrow.patch"))
    assert problems
    assert all("within 2.0 um of the boundary" in problem for problem in problems)


# known answers on small tiles

def test_tied_tap_passes(tmp_path):
    path = tile(tmp_path, tap(5, 5), [("m1", "VSS", 14, 5.5)])
    assert layout_problems(path) == []


def test_floating_tap_fails(tmp_path):
    path = tile(tmp_path, tap(5, 5, tied=False) + tap(5, 12), [("m1", "VSS", 14, 12.5)])
    problems = layout_problems(path)
    assert len(problems) == 1
    assert "tap at (5,5;6,6)" in problems[0]


def test_tap_on_a_labelled_inner_net_fails(tmp_path):
    path = tile(tmp_path, tap(5, 5), [("m1", "GATE", 14, 5.5)])
    assert len(layout_problems(path)) == 1


def test_tied_well_passes_and_floating_well_fails(tmp_path):
    path = tile(tmp_path, tap(5, 5, well=True) + tap(20, 5, tied=False, well=True), [("m1", "VDD", 14, 5.5)])
    problems = layout_problems(path)
    assert len(problems) == 2
    assert all("(20,5;21,6)" in problem or "(19.5,4.5;21.5,6.5)" in problem for problem in problems)


def test_well_without_tap_fails(tmp_path):
    path = tile(tmp_path, [("nwell", 5, 5, 10, 10)])
    assert len(layout_problems(path)) == 1


def test_tie_through_a_mim_is_no_tie(tmp_path):
    # the tap's met3 lies under capm, and its via3 lands on the plate, so only the top plate is on VSS
    shapes = tap(5, 5) + [("via", 12, 5.4, 12.15, 5.55), ("m2", 11.9, 5.3, 20, 5.7), ("via2", 19, 5.4, 19.2, 5.6),
                          ("m3", 18, 3, 30, 14), ("capm", 20, 4, 28, 12), ("via3", 24, 8, 24.2, 8.2),
                          ("m4", 23, 7, 32, 9)]
    path = tile(tmp_path, shapes, [("m4", "VSS", 31, 8)])
    assert len(layout_problems(path)) == 1


@pytest.mark.parametrize("name", ["nwell", "tap", "diff", "capm"])
@pytest.mark.parametrize("left, right, fails", [(1.9, 2.1, True), (2.1, 1.9, True), (2.1, 2.1, False)])
def test_margin(tmp_path, name, left, right, fails):
    shapes = [(name, left, 5, 10, 10), (name, 30, 5, 40 - right, 10)]
    loaded, _ = read(tile(tmp_path, shapes))
    assert bool(margin_problems(*loaded)) == fails


@pytest.mark.parametrize("gap, fails", [(1.9, True), (2.1, False)])
def test_mim_bottom_plate_margin(tmp_path, gap, fails):
    shapes = [("m3", gap, 5, 15, 15), ("capm", 4, 7, 13, 13)]
    loaded, _ = read(tile(tmp_path, shapes))
    assert bool(margin_problems(*loaded)) == fails


def test_wires_may_reach_the_edge(tmp_path):
    shapes = [("m3", 10, 0, 12, 20), ("m1", 0, 8, 40, 9)]
    loaded, _ = read(tile(tmp_path, shapes))
    assert margin_problems(*loaded) == []


def test_missing_boundary_fails(tmp_path):
    path = draw(tmp_path / "tile.gds", tap(5, 5), [("m1", "VSS", 14, 5.5)])
    assert any("boundary" in problem for problem in layout_problems(path))


def test_two_boundaries_fail(tmp_path):
    path = draw(tmp_path / "tile.gds", [("boundary", 0, 0, 10, 10), ("boundary", 20, 0, 30, 10)])
    assert any("boundary" in problem for problem in layout_problems(path))


def test_missing_file_fails(tmp_path):
    assert layout_problems(tmp_path / "nothing.gds") == [f"{tmp_path / 'nothing.gds'}: no such file"]


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58 not a stream")
    problems = layout_problems(path)
    assert len(problems) == 1 and "garbled.gds" in problems[0]
