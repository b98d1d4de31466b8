import math

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19

# specified temperature range, C
TEMPERATURE = (-10.0, 85.0)

# current density of the pmos diode over that of the eight ratio devices, that is 8 times the
# n mirror's current over the n diode's (0.89 to 1.03 in simulation, taken as 0.85 to 1.1)
RATIO = (8 * 0.85, 8 * 1.1)

# r_set from the kit's res_high_po model, res low at -10 C to res high at 85 C (7.38 to 10.30 kohm)
RESISTANCE = (7.3e3, 10.4e3)

# mu cox / n of pfet_01v8 at l = 2 um, from the slope of sqrt(id) over process and temperature
# (53 to 75 ua/v2), and the diode's w / l of 60 / 2
MU_COX = (40e-6, 85e-6)
WIDTH_OVER_LENGTH = 30


def thermal_voltage(celsius):
    return BOLTZMANN * (celsius + 273.15) / CHARGE


def weak_inversion_current(ut, ratio, resistance):
    """I = UT ln(K) / R.

    The ratio devices have their bulk on the supply, not on their source, so
    the slope factor drops out.
    """
    return ut * math.log(ratio) / resistance


def strong_inversion_current(beta, ratio, resistance):
    """I = 2 / (beta R^2) (1 - 1/sqrt(K))^2."""
    return 2 / (beta * resistance**2) * (1 - 1 / math.sqrt(ratio)) ** 2


def moderate_inversion_ceiling(ut, beta, ratio, resistance):
    """Largest current for which I R = UT ln(K) + sqrt(2 I / beta) (1 - 1/sqrt(K)).

    Between the two limits the source voltage difference of the pair never
    exceeds the sum of its weak- and strong-inversion values, so this bounds
    the current from above.  It falls to either limit when the other term vanishes.
    """
    weak = ut * math.log(ratio)
    strong = math.sqrt(2 / beta) * (1 - 1 / math.sqrt(ratio))
    root = (strong + math.sqrt(strong**2 + 4 * resistance * weak)) / (2 * resistance)
    return root**2


def unit_current_window():
    """Lowest and highest unit current over temperature, process and res_high_po spread.

    The supply does not enter the equation, and the unit sink copies the
    current through r_set one to one.
    """
    cold, hot = (thermal_voltage(celsius) for celsius in TEMPERATURE)
    low = weak_inversion_current(cold, RATIO[0], RESISTANCE[1])
    high = moderate_inversion_ceiling(hot, MU_COX[0] * WIDTH_OVER_LENGTH, RATIO[1], RESISTANCE[0])
    return low, high
