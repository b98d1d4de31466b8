import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measure.pattern import JOHNSON

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "benches" / "domain.py"
RAILS = (0.925, 0.950, 0.975, 1.000, 1.025)


def record(path, megahertz, rail, delay=30e-9, stuck=None, flipped=None):
    """A clock with 1 ns edges from 100 ns on, 42 periods, and a Q that takes
    the counter's next bit `delay` after each rising edge, written as wrdata does."""
    length = 1e-6 / megahertz
    time = np.arange(0.0, 100e-9 + 42 * length, 0.25e-9)
    phase = time - 100e-9
    cycle = np.floor(phase / length)
    within = phase - cycle * length
    clock = rail * np.clip(np.minimum(within / 1e-9, (length / 2 - within) / 1e-9 + 1), 0, 1)
    clock[phase < 0] = 0.0
    count = np.floor((phase - delay) / length).astype(int)
    bits = np.array([JOHNSON[k % len(JOHNSON)] for k in count])
    if flipped is not None:
        bits[count == flipped] ^= 1
    q = rail * (bits if stuck is None else np.full_like(bits, stuck))
    np.savetxt(path, np.column_stack([time, clock, time, q]), fmt="%.10e")


def run_folder(folder, changes=None):
    changes = changes or {}
    for megahertz in (5, 25):
        for rail in RAILS:
            record(folder / f"domain_{megahertz}mhz_{rail:.3f}v.dat", megahertz, rail,
                   **changes.get((megahertz, rail), {}))
    return subprocess.run([sys.executable, SCRIPT, folder], capture_output=True, text=True)


def figures(output):
    return {name.strip(): int(value) for name, value in (line.split("=") for line in output.splitlines())}


def test_counting_domain_has_no_errors(tmp_path):
    done = run_folder(tmp_path)
    assert done.returncode == 0, done.stderr
    lines = figures(done.stdout)
    assert len(lines) == 10
    assert set(lines.values()) == {0}
    assert "errors_5mhz_925mv" in lines and "errors_25mhz_1025mv" in lines


def test_errors_go_to_their_own_case(tmp_path):
    # edges 10 to 41 are read, 32 bits: a stuck Q misses 15 of them, one flipped bit one
    done = run_folder(tmp_path, {(25, 1.000): {"stuck": 1}, (5, 0.950): {"flipped": 20}})
    assert done.returncode == 0, done.stderr
    lines = figures(done.stdout)
    assert lines["errors_25mhz_1000mv"] == 15
    assert lines["errors_5mhz_950mv"] == 1
    assert sum(lines.values()) == 16


def test_missing_case_fails(tmp_path):
    run_folder(tmp_path)
    (tmp_path / "domain_25mhz_0.950v.dat").unlink()
    done = subprocess.run([sys.executable, SCRIPT, tmp_path], capture_output=True, text=True)
    assert done.returncode != 0
    assert "no such file" in done.stderr


def test_garbled_case_fails(tmp_path):
    run_folder(tmp_path)
    (tmp_path / "domain_5mhz_1.000v.dat").write_text((CASES / "garbled.dat").read_text())
    done = subprocess.run([sys.executable, SCRIPT, tmp_path], capture_output=True, text=True)
    assert done.returncode != 0
    assert "not a number" in done.stderr


@pytest.mark.parametrize("name, megahertz, rail, message", [
    ("domain_5mhz_1.000v.dat", 25, 1.000, "MHz"),
    ("domain_25mhz_1.000v.dat", 5, 1.000, "MHz"),
    ("domain_5mhz_0.925v.dat", 5, 1.000, "swings"),
])
def test_record_of_another_case_fails(tmp_path, name, megahertz, rail, message):
    run_folder(tmp_path)
    record(tmp_path / name, megahertz, rail)
    done = subprocess.run([sys.executable, SCRIPT, tmp_path], capture_output=True, text=True)
    assert done.returncode != 0
    assert message in done.stderr


def test_short_record_fails(tmp_path):
    run_folder(tmp_path)
    path = tmp_path / "domain_5mhz_0.975v.dat"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:len(lines) // 3]))
    done = subprocess.run([sys.executable, SCRIPT, tmp_path], capture_output=True, text=True)
    assert done.returncode != 0
    assert "too few" in done.stderr or "fewer" in done.stderr
