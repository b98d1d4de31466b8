import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def test_bypass_netlist_matches_its_generator(tmp_path):
    out = tmp_path / "bypass.spice"
    subprocess.run([sys.executable, str(ROOT / "design" / "bypass.py"), "--out", str(out)], check=True)
    assert out.read_text() == (ROOT / "ip" / "bypass.spice").read_text()

