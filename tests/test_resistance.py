import os
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from layout.drawing import LAYER, PIN, TEXT
from layout.resistance import (MAGIC_TECH, TECH_LEF, ResistanceError, contact_figure, converged, kit_figures,
                               lef_figures, measure)

ROOT = Path(__file__).resolve().parent.parent
FIGURES = {"li": 12.8, "m1": 0.125, "m2": 0.125, "m3": 0.047, "m4": 0.047,
           "mcon": 9.3, "via": 4.5, "via2": 3.41, "via3": 3.41, "licon": 185.0}
WIDTH = 2.0

LEF = """LAYER li1
  TYPE ROUTING ;
  RESISTANCE RPERSQ 12.8 ;
END li1
LAYER mcon
  TYPE CUT ;
  RESISTANCE 9.3 ;
END mcon
""" + "".join(f"""LAYER met{n}
  TYPE ROUTING ;
  RESISTANCE RPERSQ {sheet} ;
END met{n}
""" for n, sheet in ((1, 0.125), (2, 0.125), (3, 0.047), (4, 0.047))) + "".join(f"""LAYER {cut}
  TYPE CUT ;
  RESISTANCE {value} ;
END {cut}
""" for cut, value in (("via", 4.5), ("via2", 3.41), ("via3", 3.41))) + """VIA L1M1_PR DEFAULT
  LAYER mcon ;
    RECT -0.085 -0.085 0.085 0.085 ;
END L1M1_PR
"""

TECH = """extract
 style ngspice variants (),(hrhc)
variants ()
 contact ndc,nsc 185000
 contact mvndc,mvnsc 185000
variants (hrhc)
 contact mvndc,mvnsc 280000
variants *
end
"""


def cuts(name, x0, x1, y, size, rows):
    """Cuts of one size, five across the bar's width and rows along x0..x1."""
    found = []
    for row in range(rows):
        x = x0 + (row + 0.5) * (x1 - x0) / rows
        for k in range(5):
            middle = y + 0.2 + 0.4 * k
            found.append((name, x - size / 2, middle - size / 2, x + size / 2, middle + size / 2))
    return found


def bar(length, y=0.0, via2_rows=1, licon_rows=2):
    """A met3 bar from x = 0 to length, with a contact stack down to diffusion in its last micrometre.

    Returns the top cell's shapes and the follower's.
    """
    x = length - 1
    top = [("m3", 0, y, length, y + WIDTH), ("m2", x, y, length, y + WIDTH), ("m1", x, y, length, y + WIDTH)]
    top += cuts("via2", x + 0.1, x + 0.9, y, 0.2, via2_rows)
    top += cuts("via", x, length, y, 0.15, 2)
    follower = [("diff", x, y, length, y + WIDTH), ("li", x, y, length, y + WIDTH)]
    follower += cuts("mcon", x, length, y, 0.17, 3)
    follower += cuts("licon", x, length, y, 0.17, licon_rows)
    return top, follower


def pin(net, y0, y1):
    return [("m3", 0, y0, 0.5, y1), ("m3 pin", 0, y0, 0.5, y1)], [(net, 0.25, (y0 + y1) / 2)]


def write(path, parts, labels, follower=True):
    layout = db.Layout()
    layout.dbu = 0.001
    core = layout.create_cell("core")
    cells = {"core": core}
    if follower:
        cells["follower"] = layout.create_cell("follower")
        core.insert(db.CellInstArray(cells["follower"].cell_index(), db.Trans()))
    for cell, shapes in parts:
        for name, x0, y0, x1, y1 in shapes:
            layer = PIN[name.split()[0]] if name.endswith(" pin") else LAYER[name]
            cells.get(cell, core).shapes(layout.layer(*layer)).insert(db.DBox(x0, y0, x1, y1))
    for net, x, y in labels:
        core.shapes(layout.layer(*TEXT["m3"])).insert(db.DText(net, db.DTrans(db.DVector(x, y))))
    layout.write(str(path))
    return path


def drawing(tmp_path, bars, net="VOUT", name="bars.gds", spine=None):
    """Bars (length, y, options) from one pin; the pin spans them all when a spine (y0, y1) is given."""
    top, inner = [], []
    for length, y, options in bars:
        shapes, contacts = bar(length, y, **options)
        top += shapes
        inner += contacts
    y0, y1 = spine or (bars[0][1], bars[0][1] + WIDTH)
    shapes, labels = pin(net, y0, y1)
    return write(tmp_path / name, [("core", top + shapes), ("follower", inner)], labels)


def total(path, net="VOUT"):
    return measure(path, FIGURES, nets=(net,))[net].total


def shares(path, net="VOUT"):
    return measure(path, FIGURES, nets=(net,))[net].fine[1]


# known answers

def test_met3_bar_of_known_squares(tmp_path):
    long = total(drawing(tmp_path, [(20, 0, {})], name="long.gds"))
    short = total(drawing(tmp_path, [(10, 0, {})], name="short.gds"))
    assert long - short == pytest.approx(FIGURES["m3"] * 10 / WIDTH, rel=0.01)


def test_met3_share_of_a_bar(tmp_path):
    # from the pin's edge at 0.5 um to the via2 row at 19.5 um
    found = shares(drawing(tmp_path, [(20, 0, {})]))
    assert found["m3"] == pytest.approx(FIGURES["m3"] * 19 / WIDTH, rel=0.02)


def test_shares_add_up_to_the_total(tmp_path):
    result = measure(drawing(tmp_path, [(20, 0, {})]), FIGURES, nets=("VOUT",))["VOUT"]
    assert sum(result.fine[1].values()) == pytest.approx(result.total, rel=1e-6)
    assert set(result.fine[1]) == {"li", "m1", "m2", "m3", "mcon", "via", "via2", "licon"}


def test_two_equal_bars_in_parallel_give_half(tmp_path):
    one = total(drawing(tmp_path, [(20, 0, {})], name="one.gds", spine=(0, 12)))
    two = total(drawing(tmp_path, [(20, 0, {}), (20, 10, {})], name="two.gds", spine=(0, 12)))
    assert two == pytest.approx(one / 2, rel=0.005)


@pytest.mark.parametrize("lengths", [(10, 30), (30, 10)])
def test_unequal_bars_in_parallel(tmp_path, lengths):
    low, high = lengths
    alone = [total(drawing(tmp_path, [(length, y, {})], name=f"alone{y}.gds", spine=(0, 12)))
             for length, y in ((low, 0), (high, 10))]
    both = total(drawing(tmp_path, [(low, 0, {}), (high, 10, {})], spine=(0, 12)))
    assert both == pytest.approx(1 / (1 / alone[0] + 1 / alone[1]), rel=0.005)


def test_doubled_via_count_halves_the_via_share(tmp_path):
    single = shares(drawing(tmp_path, [(20, 0, {"via2_rows": 1})], name="single.gds"))
    double = shares(drawing(tmp_path, [(20, 0, {"via2_rows": 2})], name="double.gds"))
    assert single["via2"] == pytest.approx(FIGURES["via2"] / 5, rel=0.02)
    assert double["via2"] == pytest.approx(single["via2"] / 2, rel=0.02)


def test_doubled_contact_count_halves_the_contact_share(tmp_path):
    path = drawing(tmp_path, [(20, 0, {"licon_rows": 1})], name="single.gds")
    single = measure(path, FIGURES, nets=("VOUT",))["VOUT"]
    path = drawing(tmp_path, [(20, 0, {"licon_rows": 2})], name="double.gds")
    double = measure(path, FIGURES, nets=("VOUT",))["VOUT"]
    assert (single.contacts, double.contacts) == (5, 10)
    assert single.even == pytest.approx(FIGURES["licon"] / 5)
    assert double.even == pytest.approx(single.even / 2)
    assert single.fine[1]["licon"] == pytest.approx(single.even, rel=0.02)
    assert double.fine[1]["licon"] == pytest.approx(double.even, rel=0.02)


@pytest.mark.parametrize("lengths", [(10, 30), (30, 10)])
def test_each_pin_gets_its_own_path(tmp_path, lengths):
    alone = {length: total(drawing(tmp_path, [(length, 0, {})], name=f"alone{length}.gds")) for length in lengths}
    top, inner, labels = [], [], []
    for net, length, y in (("VDD", lengths[0], 0), ("VOUT", lengths[1], 10)):
        shapes, contacts = bar(length, y)
        pin_shapes, pin_labels = pin(net, y, y + WIDTH)
        top += shapes + pin_shapes
        inner += contacts
        labels += pin_labels
    results = measure(write(tmp_path / "both.gds", [("core", top), ("follower", inner)], labels), FIGURES)
    assert results["VDD"].total == pytest.approx(alone[lengths[0]], rel=0.005)
    assert results["VOUT"].total == pytest.approx(alone[lengths[1]], rel=0.005)


def test_result_is_the_finer_mesh(tmp_path):
    path = drawing(tmp_path, [(20, 0, {})])
    wide = measure(path, FIGURES, step=0.2, nets=("VOUT",))["VOUT"]
    narrow = measure(path, FIGURES, step=0.1, nets=("VOUT",))["VOUT"]
    assert wide.fine[0] == pytest.approx(narrow.coarse[0], rel=1e-9)
    assert wide.total == wide.fine[0] != wide.coarse[0]


@pytest.mark.parametrize("coarse, fine, settled", [(1.0, 1.03, False), (1.03, 1.0, False),
                                                   (1.0, 1.015, True), (1.015, 1.0, True)])
def test_convergence_check(coarse, fine, settled):
    assert converged(coarse, fine) == settled


# missing and garbled inputs

def test_missing_file_fails(tmp_path):
    with pytest.raises(ResistanceError, match="no such file"):
        measure(tmp_path / "nothing.gds", FIGURES)


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58 not a stream")
    with pytest.raises(ResistanceError, match="unreadable"):
        measure(path, FIGURES)


def test_missing_pin_fails(tmp_path):
    path = drawing(tmp_path, [(20, 0, {})], net="VDD")
    with pytest.raises(ResistanceError, match="0 pins labelled VOUT"):
        measure(path, FIGURES)


def test_missing_follower_fails(tmp_path):
    top, inner = bar(20)
    shapes, labels = pin("VOUT", 0, WIDTH)
    path = write(tmp_path / "flat.gds", [("core", top + inner + shapes)], labels, follower=False)
    with pytest.raises(ResistanceError, match="0 instances of follower"):
        measure(path, FIGURES, nets=("VOUT",))


def test_pin_off_the_follower_fails(tmp_path):
    top, _ = bar(20)
    shapes, labels = pin("VOUT", 0, WIDTH)
    path = write(tmp_path / "open.gds", [("core", top + shapes), ("follower", [("diff", 40, 0, 41, 1)])], labels)
    with pytest.raises(ResistanceError, match="no contacts"):
        measure(path, FIGURES, nets=("VOUT",))


def test_kit_figures():
    pdk_root = os.environ.get("PDK_ROOT")
    assert pdk_root, "PDK_ROOT is not set"
    assert kit_figures(pdk_root) == FIGURES


def test_figures_from_a_small_kit(tmp_path):
    (tmp_path / "tech.lef").write_text(LEF)
    (tmp_path / "magic.tech").write_text(TECH)
    assert lef_figures(tmp_path / "tech.lef") | {"licon": contact_figure(tmp_path / "magic.tech")} == FIGURES


@pytest.mark.parametrize("old, new, problem", [
    ("  RESISTANCE 3.41 ;\nEND via2", "END via2", "no RESISTANCE for layer via2"),
    ("RESISTANCE RPERSQ 0.047 ;\nEND met3", "RESISTANCE RPERSQ fast ;\nEND met3", "not a number"),
    ("RESISTANCE RPERSQ 0.125 ;\nEND met1", "RESISTANCE 0.125 ;\nEND met1", "expected a sheet"),
    ("RESISTANCE 4.5 ;", "RESISTANCE -4.5 ;", "not a positive resistance"),
])
def test_missing_or_garbled_lef_figure_fails(tmp_path, old, new, problem):
    assert old in LEF
    (tmp_path / "tech.lef").write_text(LEF.replace(old, new))
    with pytest.raises(ResistanceError, match=problem):
        lef_figures(tmp_path / "tech.lef")


@pytest.mark.parametrize("old, new, problem", [
    (" contact mvndc,mvnsc 185000\n", "", "no contact resistance for mvndc"),
    ("extract\n", "", "no extract section"),
    ("mvndc,mvnsc 185000", "mvndc,mvnsc none", "not a number"),
])
def test_missing_or_garbled_contact_figure_fails(tmp_path, old, new, problem):
    assert old in TECH
    (tmp_path / "magic.tech").write_text(TECH.replace(old, new, 1))
    with pytest.raises(ResistanceError, match=problem):
        contact_figure(tmp_path / "magic.tech")


def test_missing_kit_fails(tmp_path):
    with pytest.raises(ResistanceError, match="PDK_ROOT is not set"):
        kit_figures(None)
    with pytest.raises(ResistanceError, match=f"{TECH_LEF}: no such file"):
        kit_figures(tmp_path)
    (tmp_path / TECH_LEF).parent.mkdir(parents=True)
    (tmp_path / TECH_LEF).write_text(LEF)
    with pytest.raises(ResistanceError, match=f"{MAGIC_TECH}: no such file"):
        kit_figures(tmp_path)


def test_command_fails_on_a_missing_file(tmp_path):
    command = [sys.executable, str(ROOT / "layout" / "resistance.py"), str(tmp_path / "nothing.gds")]
    run = subprocess.run(command, capture_output=True, text=True, cwd=ROOT)
    assert run.returncode != 0
    assert "no such file" in run.stderr
