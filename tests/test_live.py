import pytest

from measure.liveop import BudgetError, check_live


def test_live_point_passes():
    check_live(1.004, 200e-6, "op")


@pytest.mark.parametrize("rail", [0.97, 1.03, 0.0, float("nan")])
def test_rail_off_reference_fails(rail):
    with pytest.raises(BudgetError, match="rail"):
        check_live(rail, 200e-6, "op")


@pytest.mark.parametrize("current", [1e-9, 100e-6, 400e-6, -200e-6])
def test_dead_or_wild_bias_fails(current):
    with pytest.raises(BudgetError, match="idle supply current"):
        check_live(1.0, current, "op")
