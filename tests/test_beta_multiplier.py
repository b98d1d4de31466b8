import math

import pytest

from measure import beta_multiplier as generator


def test_thermal_voltage_at_room_temperature():
    assert generator.thermal_voltage(27.0) == pytest.approx(25.865e-3, rel=1e-4)


def test_weak_inversion_current():
    # 25 mV ln(8) over 10 kohm
    assert generator.weak_inversion_current(0.025, 8, 10e3) == pytest.approx(5.1986e-6, rel=1e-4)


def test_strong_inversion_current():
    # 2 / (1 mA/V2 (10 kohm)^2) (1 - 1/2)^2
    assert generator.strong_inversion_current(1e-3, 4, 10e3) == pytest.approx(5e-6, rel=1e-9)


def test_ceiling_solves_its_equation():
    ut, beta, ratio, resistance = 0.026, 1.95e-3, 8, 8.8e3
    current = generator.moderate_inversion_ceiling(ut, beta, ratio, resistance)
    drop = ut * math.log(ratio) + math.sqrt(2 * current / beta) * (1 - 1 / math.sqrt(ratio))
    assert current * resistance == pytest.approx(drop, rel=1e-9)
    assert current > generator.weak_inversion_current(ut, ratio, resistance)
    assert current > generator.strong_inversion_current(beta, ratio, resistance)


def test_ceiling_falls_to_either_limit():
    weak = generator.weak_inversion_current(0.026, 8, 10e3)
    strong = generator.strong_inversion_current(1e-3, 8, 10e3)
    assert generator.moderate_inversion_ceiling(0.026, 1e9, 8, 10e3) == pytest.approx(weak, rel=1e-3)
    assert generator.moderate_inversion_ceiling(1e-12, 1e-3, 8, 10e3) == pytest.approx(strong, rel=1e-3)


def test_window_over_the_specified_range():
    low, high = generator.unit_current_window()
    assert low == pytest.approx(4.18e-6, rel=1e-2)
    assert high == pytest.approx(29.2e-6, rel=1e-2)


# unit currents of the schematic at ss_cold, tt and ff_hot, a dead one and one stuck high
@pytest.mark.parametrize("current, inside", [
    (9.32e-6, True), (11.34e-6, True), (14.32e-6, True), (1e-9, False), (35e-6, False),
])
def test_window_holds_live_and_refuses_dead(current, inside):
    low, high = generator.unit_current_window()
    assert (low <= current <= high) is inside
