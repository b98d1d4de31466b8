"""Parameters of model/khoquietrail.va from terminal quantities of the core.

The equations below are those of the Verilog-A model, linearised at its
operating point.  The gate is an inner node, so the terminals give its
admittances only up to one common scale: the fit takes that scale from the
design's Cc and the follower's threshold as zero, and every other parameter
from the records.
"""

import math

import numpy as np
from scipy.optimize import least_squares

from measure.beta_multiplier import thermal_voltage  # noqa: F401
from measure.wrdata import DataError

KNEE = 0.1
GATE_SCALE = 34.5e-12

# follower fit up to twice the largest load, where the rail's transients stay
FOLLOWER_RANGE = 8e-3
BLEEDER_ALONE = 1.45
BLEEDER_ROUNDS = 2

# parameters of the small-signal fit, with their bounds
SMALL_SIGNAL = ("gm1", "go", "gin", "cgd5", "n5", "lambda5")
LOGARITHMIC = ("gm1", "gin", "cgd5", "is5")
CURVE = ("is5", "theta5", "vp")
CURVE_WEIGHT = 0.01

# starting slope factors of the small-signal fit, which can stop in a local minimum
SLOPE_FACTORS = (1.1, 1.3, 1.6)
BOUNDS = {
    "gm1": (math.log(1e-6), math.log(1e-2)),
    "go": (-1e-5, 1e-3),
    "gin": (math.log(1e-10), math.log(1e-3)),
    "cgd5": (math.log(1e-15), math.log(1e-10)),
    "n5": (1.0, 3.0),
    "lambda5": (0.0, 10.0),
    "is5": (math.log(1e-7), math.log(1e-1)),
    "theta5": (0.0, 20.0),
    "vp": (0.0, 3.0),
}

# records of the fit: band in Hz and weight; above 3 MHz lies the mirror's pole, which the model leaves out
RECORDS = {
    "loop_4": (10.0, 3e6, 1.0),
    "supply_4": (10.0, 3e6, 1.0),
    "drain_4": (1e4, 1e6, 1.0),
    "loop_0": (10.0, 3e6, 0.5),
    "supply_0": (10.0, 3e6, 0.5),
}
OUTPUT_BAND = (3e6, 3e7)


def softplus(x):
    return np.logaddexp(0.0, x)


def logistic(x):
    return 0.5 * (1.0 + np.tanh(0.5 * x))


def follower_current(vout, vdd, params, ut):
    """Drain current of the follower at the gate of the fit, source at vout."""
    level = softplus((params["vp"] - vout) / (2 * ut))
    return params["is5"] * level**2 * (1 + params["lambda5"] * (vdd - vout)) / (1 + params["theta5"] * 2 * ut * level)


def bleed_current(vout, params):
    return (params["ib"] + params["gb"] * (vout - params["vout0"])) * np.tanh(vout / KNEE)


def bleeder(vout, delivered, params):
    """ib and gb from the forced sweep above BLEEDER_ALONE, where the follower is off."""
    vout = np.asarray(vout, dtype=float)
    delivered = np.asarray(delivered, dtype=float)
    if vout.shape != delivered.shape:
        raise DataError("follower fit: output voltage and current differ in length")
    alone = vout >= BLEEDER_ALONE
    if alone.sum() < 5:
        raise DataError(f"follower fit: the sweep must reach {BLEEDER_ALONE} V, where the follower is off")
    slope, offset = np.polyfit(vout[alone] - params["vout0"], -delivered[alone], 1)
    if not offset > 0:
        raise DataError("follower fit: the bleeder sinks no current")
    return {"ib": float(offset), "gb": float(max(slope, 0.0))}


def follower_record(vout, delivered):
    """The part of the forced sweep that the follower's curve is fitted to."""
    vout = np.asarray(vout, dtype=float)
    delivered = np.asarray(delivered, dtype=float)
    use = (delivered <= FOLLOWER_RANGE) & (vout < BLEEDER_ALONE)
    vout, delivered = vout[use], delivered[use]
    if vout.size < 20 or not delivered[-1] < 0 < delivered[0]:
        raise DataError("follower fit: the sweep must start with the follower sourcing and end with the bleeder sinking")
    return vout, delivered


def follower_residual(vout, delivered, vdd, ut, params):
    model = follower_current(vout, vdd, params, ut) - bleed_current(vout, params)
    return (model - delivered) / (2e-6 + 0.01 * np.abs(delivered))


def fit_follower(vout, delivered, vdd, ut, params):
    """is5, vp, theta5, ib and gb from the current that the core delivers into a forced VOUT.

    FB is held, so the gate stays where the loop left it.  Above BLEEDER_ALONE
    the bleeder sinks nearly all of the current.  lambda5 and vout0 are taken
    from `params` as they stand.
    """
    sweep = np.asarray(vout, dtype=float), np.asarray(delivered, dtype=float)
    fixed = dict(params, **bleeder(*sweep, params))
    vout, delivered = follower_record(*sweep)

    def unpack(x):
        return dict(fixed, is5=math.exp(x[0]), vp=x[1], theta5=x[2])

    vp = float(np.interp(0.0, -delivered, vout))
    start = np.array([math.log(1e-3), vp, 1.0])
    lower = [-np.inf, -np.inf, 0.0]
    for count in range(BLEEDER_ROUNDS + 1):
        # hot, the follower's weak inversion still reaches past BLEEDER_ALONE, so its fitted current is taken off there
        if count:
            fixed.update(bleeder(sweep[0], sweep[1] - follower_current(sweep[0], vdd, unpack(start), ut), params))
        result = least_squares(
            lambda x: follower_residual(vout, delivered, vdd, ut, unpack(x)),
            start,
            bounds=(lower, np.inf),
            x_scale=[1, 0.01, 1],
            max_nfev=4000,
        )
        if not result.success:
            raise DataError(f"follower fit: {result.message}")
        start = result.x
    fitted = unpack(result.x)
    names = ("is5", "vp", "theta5", "ib", "gb")
    return {name: float(fitted[name]) for name in names}, float(np.max(np.abs(result.fun)))


def bias_coupling(vdd, sunk, params):
    """kvb from the bleeder's current against the supply, the follower off."""
    vdd = np.asarray(vdd, dtype=float)
    sunk = np.asarray(sunk, dtype=float)
    if vdd.shape != sunk.shape or vdd.size < 5:
        raise DataError("bias coupling: too few points of the supply sweep")
    slope = np.polyfit(vdd, sunk, 1)[0]
    return float(slope / params["ib"])


def operating_point(params, vout, iload, vdd, ut):
    """Small-signal coefficients of the model at a closed-loop operating point."""
    current = iload + bleed_current(vout, params)
    drain = 1 + params["lambda5"] * (vdd - vout)
    degrade = params["theta5"] * 2 * ut
    strength = params["is5"] * drain
    level = (current * degrade + math.sqrt((current * degrade) ** 2 + 4 * strength * current)) / (2 * strength)
    u = math.log(math.expm1(level))
    vp = vout + 2 * ut * u
    gate = params["n5"] * vp + params["vt5"]

    slope = strength * level * logistic(u) * (2 + degrade * level) / (1 + degrade * level) ** 2 / (2 * ut)
    forward = params["is5"] * level**2 / (1 + degrade * level)
    gds5 = forward * params["lambda5"]

    # ota output at rest: what go and gin draw from the gate
    tail = params["itail"]
    iout = params["go"] * gate - params["gin"] * (vdd - gate)
    ratio = iout / tail
    if abs(ratio) >= 1:
        raise DataError(f"operating point: the ota would need {iout:.3g} A from a {tail:.3g} A tail")
    x = math.atanh(ratio)
    sech2 = 1 - ratio**2

    bleed_slope = params["gb"] * math.tanh(vout / KNEE) + (params["ib"] + params["gb"] * (vout - params["vout0"])) * (
        1 - math.tanh(vout / KNEE) ** 2
    ) / KNEE
    return {
        "vout": vout,
        "vp": vp,
        "gate": gate,
        "vid": tail * x / params["gm1"],
        "iout": iout,
        "current": current,
        "gm5": slope / params["n5"],
        "gss": slope + gds5,
        "gds5": gds5,
        "gota": params["gm1"] * sech2,
        "kota": tail * params["kvb"] * (ratio - x * sech2),
        "gbl": bleed_slope,
        "kbl": params["ib"] * params["kvb"] * math.tanh(vout / KNEE),
    }


def gate_admittance(params, s):
    return params["gin"] + params["go"] + s * (params["cc"] + params["cgd5"] + params["cgs5"])


def _solve(params, op, s, vfb, vdd, external, series=False):
    """Gate and output voltages for the given inputs; `series` puts vfb in series with VOUT."""
    gate_self = gate_admittance(params, s)
    gate_out = -s * params["cgs5"] + (op["gota"] if series else 0)
    gate_in = -op["gota"] * vfb + (op["kota"] + params["gin"] + s * params["cgd5"]) * vdd
    out_gate = op["gm5"] + s * params["cgs5"]
    out_self = -(op["gss"] + op["gbl"] + s * params["cgs5"] + external)
    out_in = -(op["gds5"] - op["kbl"]) * vdd
    det = gate_self * out_self - gate_out * out_gate
    vg = (gate_in * out_self - gate_out * out_in) / det
    vo = (gate_self * out_in - out_gate * gate_in) / det
    return vg, vo


def supply_current(params, op, s, vfb, vdd, vg, vo):
    share = (params["ibias"] + params["itail"]) * params["kvb"] * vdd
    ota = -op["gota"] * vfb + op["kota"] * vdd + params["gin"] * (vdd - vg) + s * params["cgd5"] * (vdd - vg)
    follower = op["gm5"] * vg - op["gss"] * vo + op["gds5"] * vdd
    return share + ota + follower


def responses(params, ops, freq, cr):
    """The records of the fit bench, from the model's equations.

    loop_L: VOUT over FB with a series source at FB; drain_L: VDD current over FB there.
    supply_L: VOUT over VDD with FB held.  admittance: into a forced VOUT, FB held, at 4 mA.
    """
    s = 2j * np.pi * np.asarray(freq, dtype=float)
    bypass = s * cr
    out = {}
    for load in ("0", "4"):
        op = ops[load]
        vg, vo = _solve(params, op, s, 1.0, 0.0, bypass, series=True)
        vfb = vo + 1.0
        out[f"loop_{load}"] = vo / vfb
        out[f"drain_{load}"] = supply_current(params, op, s, vfb, 0.0, vg, vo) / vfb
        vg, vo = _solve(params, op, s, 0.0, 1.0, bypass)
        out[f"supply_{load}"] = vo
    op = ops["4"]
    vg = s * params["cgs5"] / gate_admittance(params, s)
    out["admittance"] = op["gss"] + op["gbl"] + s * params["cgs5"] - (op["gm5"] + s * params["cgs5"]) * vg
    return out


def closed_loop(params, points, vdd, ut):
    """vos and ibias from the closed-loop output and supply current at 4 mA."""
    vout, iload, idd = points["4"]
    op = operating_point(params, vout, iload, vdd, ut)
    vos = 1.0 - vout - op["vid"]
    ibias = idd - params["itail"] - op["current"] - params["go"] * op["gate"]
    return vos, ibias


def output_capacitance(freq, admittance):
    """cgs5, all of the core's own capacitance on VOUT, from the forced output's admittance."""
    freq = np.asarray(freq, dtype=float)
    band = (freq >= OUTPUT_BAND[0]) & (freq <= OUTPUT_BAND[1])
    if band.sum() < 5:
        raise DataError("output capacitance: fewer than five frequencies in its band")
    value = float(np.median(np.asarray(admittance)[band].imag / (2 * np.pi * freq[band])))
    if not value > 0:
        raise DataError(f"output capacitance: the output admittance is not capacitive ({value:.3g} F)")
    return value


def fit_small_signal(measured, freq, params, points, vdd, ut, cr, forced, curve=True):
    """A least-squares fit of SMALL_SIGNAL, and with `curve` of the follower's curve too.

    The complex records count in log magnitude and phase, the forced sweep
    `forced` (VOUT, delivered current) in shares of its current.
    """
    freq = np.asarray(freq, dtype=float)
    forced_vout, delivered = follower_record(*forced)
    for key in RECORDS:
        if key not in measured or np.asarray(measured[key]).shape != freq.shape:
            raise DataError(f"small-signal fit: record {key} is missing or of another length")
        if not np.all(np.abs(measured[key]) > 0):
            raise DataError(f"small-signal fit: record {key} has zero samples")
    bands = {}
    for key, (low, high, weight) in RECORDS.items():
        band = (freq >= low) & (freq <= high)
        if band.sum() < 10:
            raise DataError(f"small-signal fit: fewer than ten frequencies of {key} in its band")
        bands[key] = (band, weight)

    names = SMALL_SIGNAL + (CURVE if curve else ())
    lower = np.array([BOUNDS[name][0] for name in names])
    upper = np.array([BOUNDS[name][1] for name in names])

    def unpack(x):
        trial = dict(params)
        for index, name in enumerate(names):
            trial[name] = math.exp(x[index]) if name in LOGARITHMIC else x[index]
        return trial

    def pack(values):
        x = [math.log(values[name]) if name in LOGARITHMIC else values[name] for name in names]
        return np.clip(np.array(x), lower + 1e-9, upper - 1e-9)

    def residual(x):
        trial = unpack(x)
        size = 2 * sum(int(band.sum()) for band, _ in bands.values()) + (forced_vout.size if curve else 0)
        try:
            ops = {load: operating_point(trial, *points[load][:2], vdd, ut) for load in ("0", "4")}
        except (DataError, ValueError):
            return np.full(size, 1e3)
        model = responses(trial, ops, freq, cr)
        parts = []
        for key, (band, weight) in bands.items():
            ratio = np.log(model[key][band] / np.asarray(measured[key])[band])
            parts += [weight * ratio.real, weight * ratio.imag]
        if curve:
            parts.append(CURVE_WEIGHT * follower_residual(forced_vout, delivered, vdd, ut, trial))
        return np.concatenate(parts)

    result = least_squares(residual, pack(params), bounds=(lower, upper), x_scale=1.0, max_nfev=4000)
    if not result.success:
        raise DataError(f"small-signal fit: {result.message}")
    fitted = unpack(result.x)
    error = float(np.sqrt(np.mean(result.fun**2)))
    return {name: fitted[name] for name in names}, error


def initial(measured, freq, params):
    """Starting values of the small-signal fit from two readings of the loop gain."""
    freq = np.asarray(freq, dtype=float)
    params = dict(params)
    params.update(lambda5=0.5, kvb=0.0, cgs5=1e-12, cgd5=0.3e-12, itail=25e-6, ibias=0.0)

    mid = int(np.argmin(np.abs(freq - 30e3)))
    low = int(np.argmin(np.abs(freq - 10.0)))
    follower_gain = 0.8
    gm1 = float(np.abs(measured["loop_4"][mid])) * 2 * np.pi * freq[mid] * GATE_SCALE / follower_gain
    gate = gm1 * follower_gain / float(np.abs(measured["loop_4"][low]))
    params.update(gm1=gm1, n5=1 / follower_gain, go=gate / 2, gin=gate / 2)
    return params


def model_card(params, name="khoquietrail_fit"):
    """A .model line for ngspice, in the Verilog-A model's own parameter names."""
    order = ("vdd0", "vout0", "gm1", "itail", "vos", "go", "gin", "cc", "is5", "n5", "vt5", "lambda5", "theta5",
             "cgs5", "cgd5", "ib", "gb", "ibias", "kvb", "cr")
    fields = []
    for key in order:
        value = params[key]
        if value is None or not math.isfinite(value):
            raise DataError(f"model card: parameter {key} has no value")
        fields.append(f"{key}={value:.9g}")
    return f".model {name} khoquietrail " + " ".join(fields)


def rise_slope(time, signal, start, low, high):
    """Mean slope between the first crossings of `low` and `high` after `start`, rising."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if not high > low:
        raise DataError("rise slope: high must lie above low")
    instants = []
    for level in (low, high):
        after = np.nonzero((time >= start) & (signal >= level))[0]
        if after.size == 0:
            raise DataError(f"rise slope: the signal never reaches {level:.4g} after {start:.4g} s")
        index = after[0]
        if index == 0 or time[index - 1] < start and signal[index - 1] < level and index - 1 < 0:
            raise DataError("rise slope: the record starts above the level")
        before = index - 1
        if signal[before] >= level:
            raise DataError(f"rise slope: the signal is already above {level:.4g} at {start:.4g} s")
        fraction = (level - signal[before]) / (signal[index] - signal[before])
        instants.append(time[before] + fraction * (time[index] - time[before]))
    return (high - low) / (instants[1] - instants[0])
