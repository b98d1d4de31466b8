import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from design import gmid

ROOT = Path(__file__).resolve().parent.parent

# EKV-style law with channel-length modulation and body effect
SLOPE = 1.3
THERMAL = 0.025852
VT0 = 0.4
GAMMA = 0.5
PHI = 0.7
SPECIFIC = 1e-6
COX = 8e-15
OVERLAP = 0.3e-15
JUNCTION = 0.9e-15

LENGTHS = (0.5, 1.0, 2.0, 4.0)
VDS = (0.1, 0.2, 0.4, 0.8, 1.2)
VSB = (0.0, 0.2, 0.4, 0.8)
VGS = np.round(np.arange(0.0, 1.8001, 0.01), 9)
WIDTH = 5.0


def threshold(vsb):
    return VT0 + GAMMA * (np.sqrt(PHI + vsb) - math.sqrt(PHI))


def law(length, vds, vsb, vgs):
    v = (vgs - threshold(vsb)) / (2 * SLOPE * THERMAL)
    f = np.logaddexp(0, v)
    sigma = 1 / (1 + np.exp(-v))
    lam = 0.1 / length
    current = SPECIFIC / length * f**2 * (1 + lam * vds)
    gm = current * sigma / (f * SLOPE * THERMAL)
    return {
        "id": current,
        "gm": gm,
        "gds": SPECIFIC / length * f**2 * lam,
        "gmb": gm * GAMMA / (2 * np.sqrt(PHI + vsb)),
        "cgg": COX * length * (2 / 3 + (1 - sigma) / 3) + 2 * OVERLAP + 0 * vgs,
        "cgs": COX * length * 2 / 3 * sigma + OVERLAP,
        "cgd": OVERLAP + 0 * vgs,
        "cdb": JUNCTION + 0 * vgs,
        "csb": JUNCTION + 0 * vgs,
    }


def expected(gm_id, length, vds, vsb):
    """Exact answer of the law at a gm/ID, by bisection on the normalized overdrive."""
    low, high = -40.0, 80.0
    for _ in range(200):
        v = (low + high) / 2
        f = float(np.logaddexp(0, v))
        ratio = 1 / (1 + math.exp(-v)) / (f * SLOPE * THERMAL)
        low, high = (v, high) if ratio > gm_id else (low, v)
    vgs = float(threshold(vsb)) + 2 * SLOPE * THERMAL * v
    exact = {name: float(value) for name, value in law(length, vds, vsb, np.array(vgs)).items()}
    return {
        "vgs": vgs,
        "id": exact["id"],
        "gm_gds": exact["gm"] / exact["gds"],
        "ft": exact["gm"] / (2 * math.pi * exact["cgg"]),
    }


def quantities():
    grid = np.meshgrid(LENGTHS, VDS, VSB, VGS, indexing="ij")
    return law(*grid)


def write_table(folder, corner="tt", device="nfet_01v8", **changes):
    grids = {"length": LENGTHS, "vds": VDS, "vsb": VSB, "vgs": VGS}
    values = quantities()
    values.update(changes)
    path = Path(folder) / corner / f"{device}.npz"
    gmid.save(path, device, corner, WIDTH, grids, values)
    return path


@pytest.fixture
def table(tmp_path):
    return gmid.load(write_table(tmp_path))


@pytest.mark.parametrize(
    "gm_id, length, vds, vsb",
    [
        (12.0, 1.0, 0.4, 0.0),
        (20.0, 2.0, 0.8, 0.2),
        (5.0, 0.5, 1.2, 0.8),
        (12.0, 1.0, 0.6, 0.3),
        (12.0, 3.0, 0.6, 0.35),
    ],
)
def test_lookup_matches_the_law(table, gm_id, length, vds, vsb):
    point = table.lookup(gm_id, length, vds, vsb)
    answer = expected(gm_id, length, vds, vsb)
    assert point.vgs == pytest.approx(answer["vgs"], abs=2e-3)
    assert point.id == pytest.approx(answer["id"], rel=0.01)
    assert point.gm_gds == pytest.approx(answer["gm_gds"], rel=0.01)
    assert point.ft == pytest.approx(answer["ft"], rel=0.01)
    assert point.gm_id == gm_id


def test_width_for_a_drain_current(table):
    width, point = table.width_for(20e-6, 12.0, 2.0, 0.6, 0.35)
    assert width == pytest.approx(20e-6 / expected(12.0, 2.0, 0.6, 0.35)["id"], rel=0.01)
    assert point.gm * width == pytest.approx(12.0 * 20e-6, rel=0.01)


def test_density_is_the_inverse_of_gm_id(table):
    answer = expected(15.0, 1.0, 0.8, 0.4)
    point = table.at_density(answer["id"], 1.0, 0.8, 0.4)
    assert point.gm_id == pytest.approx(15.0, rel=0.01)
    assert point.vgs == pytest.approx(answer["vgs"], abs=2e-3)


def test_strong_inversion_branch_is_picked(tmp_path):
    # a leakage floor makes gm/ID fall again deep below threshold, as in the kit's devices
    values = quantities()
    leakage = 1e-10
    values["id"] = values["id"] + leakage
    table = gmid.load(write_table(tmp_path, id=values["id"]))
    point = table.lookup(10.0, 1.0, 0.4, 0.0)
    assert point.vgs == pytest.approx(expected(10.0, 1.0, 0.4, 0.0)["vgs"], abs=2e-3)


@pytest.mark.parametrize(
    "arguments, message",
    [
        ((12.0, 0.4, 0.4, 0.0), "L = 0.4"),
        ((12.0, 5.0, 0.4, 0.0), "L = 5"),
        ((12.0, 1.0, 0.05, 0.0), "VDS = 0.05"),
        ((12.0, 1.0, 1.5, 0.0), "VDS = 1.5"),
        ((12.0, 1.0, 0.4, -0.1), "VSB = -0.1"),
        ((12.0, 1.0, 0.4, 1.0), "VSB = 1"),
        ((35.0, 1.0, 0.4, 0.0), "gm/ID = 35"),
        ((0.3, 1.0, 0.4, 0.0), "gm/ID = 0.3"),
        ((-5.0, 1.0, 0.4, 0.0), "gm/ID = -5"),
    ],
)
def test_outside_the_table_raises(table, arguments, message):
    with pytest.raises(gmid.RangeError, match=message.replace(".", r"\.")):
        table.lookup(*arguments)


def test_density_outside_the_table_raises(table):
    with pytest.raises(gmid.RangeError, match="out of reach"):
        table.at_density(1.0, 1.0, 0.4, 0.0)


def test_missing_table(tmp_path):
    with pytest.raises(gmid.TableError, match="pfet_01v8.npz: no such gm/ID table"):
        gmid.table("pfet_01v8", "tt", tmp_path)


def test_truncated_table(tmp_path):
    path = write_table(tmp_path)
    data = path.read_bytes()
    path.write_bytes(data[: len(data) // 2])
    with pytest.raises(gmid.TableError, match=f"{path.name}: not a readable gm/ID table"):
        gmid.load(path)


def test_text_instead_of_a_table(tmp_path):
    path = tmp_path / "nfet_01v8.npz"
    path.write_text("vgs id gm\n0.1 1e-9 2e-8\n")
    with pytest.raises(gmid.TableError, match="not a readable gm/ID table"):
        gmid.load(path)


def test_wrong_shape(tmp_path):
    path = write_table(tmp_path)
    with np.load(path) as archive:
        arrays = {name: archive[name] for name in archive.files}
    arrays["gds"] = arrays["gds"][:, :, :, :-1]
    np.savez(path, **arrays)
    with pytest.raises(gmid.TableError, match="'gds' has shape"):
        gmid.load(path)


def test_missing_quantity(tmp_path):
    path = write_table(tmp_path)
    with np.load(path) as archive:
        arrays = {name: archive[name] for name in archive.files if name != "cgg"}
    np.savez(path, **arrays)
    with pytest.raises(gmid.TableError, match="no 'cgg' array"):
        gmid.load(path)


def test_value_that_is_not_finite(tmp_path):
    values = quantities()["gm"].copy()
    values[1, 2, 0, 50] = np.nan
    with pytest.raises(gmid.TableError, match="'gm' holds values that are not finite"):
        write_table(tmp_path, gm=values)


def test_errors_are_value_errors():
    assert issubclass(gmid.TableError, ValueError)
    assert issubclass(gmid.RangeError, ValueError)


def test_command_line(tmp_path, capsys):
    write_table(tmp_path)
    assert gmid.main(["nfet_01v8", "tt", "12", "2", "0.6", "0.35", "20e-6", "--tables", str(tmp_path)]) == 0
    lines = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines()[1:])
    width = float(lines["w"].split()[0])
    assert width == pytest.approx(20e-6 / expected(12.0, 2.0, 0.6, 0.35)["id"], rel=0.01)

    assert gmid.main(["nfet_01v8", "tt", "12", "9", "0.6", "0.35", "--tables", str(tmp_path)]) == 1
    assert "L = 9 is outside" in capsys.readouterr().err


def sweep(tmp_path, ngspice):
    library = tmp_path / "pdk" / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    library.parent.mkdir(parents=True)
    library.write_text("* stand-in library\n")
    environment = dict(os.environ, PDK_ROOT=str(tmp_path / "pdk"))
    command = [
        sys.executable, str(ROOT / "design" / "gmid_sweep.py"), "--out", str(tmp_path / "out"),
        "--device", "nfet_01v8", "--corner", "tt", "--jobs", "1", "--ngspice", ngspice,
    ]
    return subprocess.run(command, capture_output=True, text=True, env=environment, timeout=60)


def test_sweep_fails_when_ngspice_fails(tmp_path):
    result = sweep(tmp_path, "false")
    assert result.returncode != 0
    assert "nfet_01v8 at tt: ngspice exited with 1" in result.stderr
    assert not (tmp_path / "out" / "tt" / "nfet_01v8.npz").exists()


def test_sweep_fails_when_ngspice_writes_a_short_sweep(tmp_path):
    # stand-in simulator that claims the right temperature but stops every sweep early
    fake = tmp_path / "fake_ngspice"
    fake.write_text(
        "#!/bin/sh\n"
        "echo 'Doing analysis at TEMP = 27.000000 and TNOM = 27.000000'\n"
        "for name in $(sed -n 's/^wrdata \\([^ ]*\\).*/\\1/p' sweep.sp); do\n"
        "  printf '0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1\\n"
        "0.01 1 0.01 1 0.01 1 0.01 1 0.01 1 0.01 1 0.01 1 0.01 1 0.01 1 0.01 1 0.01 1 0.01 1 0.01 1 0.01 1\\n'"
        " > \"$name\"\n"
        "done\n"
    )
    fake.chmod(0o755)
    result = sweep(tmp_path, str(fake))
    assert result.returncode != 0
    assert "stopped after 2 of 181 VGS points" in result.stderr


def test_sweep_fails_when_ngspice_writes_nothing(tmp_path):
    fake = tmp_path / "fake_ngspice"
    fake.write_text("#!/bin/sh\necho 'Doing analysis at TEMP = 27.000000 and TNOM = 27.000000'\n")
    fake.chmod(0o755)
    result = sweep(tmp_path, str(fake))
    assert result.returncode != 0
    assert "ngspice wrote no usable sweep" in result.stderr and "no such file" in result.stderr
