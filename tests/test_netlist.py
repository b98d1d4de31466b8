from pathlib import Path

import pytest

from measure.netlist import case_clashes
from measure.wrdata import DataError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


def test_finds_a_buffer_shorted_by_case_in_its_own_scope():
    clashes = case_clashes(CASES / "clock_short.spice")
    assert sorted(clashes) == [("", ("Supply", "supply")), ("domain", ("CLK", "clk"))]


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(DataError):
        case_clashes(tmp_path / "none.spice")


@pytest.mark.parametrize("path", sorted((ROOT / "ip").glob("*.spice")) + sorted((ROOT / "benches").glob("*.sp*")),
                         ids=lambda path: path.name)
def test_no_node_names_of_the_project_fold_together(path):
    assert case_clashes(path) == []
