"""Parameters of model/khoquietrail.va from terminal and GATE records of the core.

The equations below are those of the Verilog-A model, linearised at its
operating point.  GATE is probed as well as the terminals, so the gate's
voltage is measured, not inferred: its level over load gives the follower's
slope factor n5 and threshold vt5, its response to FB and VDD gives the gate's
admittance over the OTA's transconductance, and the VDD current's share from
the OTA gives the transconductance itself, so that no parameter rests on a
start value or a convention.

The band PREDICTED is left out of every record, so that the model's supply
rejection there (100 kHz, model_agreement) is a prediction.
"""

import math

import numpy as np
from scipy.optimize import least_squares

from measure.beta_multiplier import thermal_voltage  # noqa: F401
from measure.wrdata import DataError

KNEE = 0.1

# follower fit up to twice the largest load, where the rail's transients stay
FOLLOWER_RANGE = 5.5e-3
BLEEDER_ALONE = 1.45
BLEEDER_ROUNDS = 2

# the band that no record of the fit sees, in Hz
PREDICTED = (30e3, 300e3)

# records of the fit: band in Hz and weight
# the OTA's records end where its pair's own dynamics (above the second pole) take over
OTA_TOP = 3e6
TOP = 10e6
RECORDS = {
    "loop_4": (10.0, OTA_TOP, 1.0),
    "loop_0": (10.0, OTA_TOP, 1.0),
    "gate_loop_4": (10.0, OTA_TOP, 1.0),
    "gate_loop_0": (10.0, OTA_TOP, 1.0),
    "drain_4": (1e3, OTA_TOP, 1.0),
    "drain_0": (1e3, OTA_TOP, 1.0),
    "supply_4": (10.0, TOP, 1.0),
    "supply_0": (10.0, TOP, 1.0),
    "gate_supply_4": (10.0, TOP, 1.0),
    "gate_supply_0": (10.0, TOP, 1.0),
    "gate_injected_4": (10.0, TOP, 1.0),
    "gate_injected_0": (10.0, TOP, 1.0),
    "out_injected_4": (10.0, TOP, 1.0),
    "out_injected_0": (10.0, TOP, 1.0),
    "admittance_4": (1e3, 30e6, 1.0),
    "gate_output_4": (1e3, 30e6, 1.0),
    "admittance_0": (1e3, 30e6, 1.0),
    "gate_output_0": (1e3, 30e6, 1.0),
    "reference_4": (1e4, OTA_TOP, 1.0),
    "reference_0": (1e4, OTA_TOP, 1.0),
}
# the mirror's pole is fitted above this frequency
MIRROR_LOW = 1e6

# parameters of the small-signal fit, with their bounds; the logarithmic ones are fitted as their logarithm
SMALL_SIGNAL = ("gm1", "cin", "go", "gin", "cc", "czero", "rz", "fm", "cgd5", "cgs5", "cout", "n5", "lambda5")
LOGARITHMIC = ("gm1", "cin", "gin", "cc", "czero", "rz", "fm", "cgd5", "cgs5", "cout", "is5")
CURVE = ("is5", "theta5", "vp")
CURVE_WEIGHT = 0.01
# the gate's level over load counts in steps of this many volts
GATE_STEP = 10e-3
BOUNDS = {
    "gm1": (math.log(1e-7), math.log(1e-2)),
    "go": (0.0, 1e-3),
    "gin": (math.log(1e-11), math.log(1e-3)),
    "cin": (math.log(1e-16), math.log(1e-10)),
    "cc": (math.log(1e-14), math.log(1e-9)),
    "czero": (math.log(1e-14), math.log(1e-9)),
    "rz": (math.log(1.0), math.log(1e8)),
    "fm": (math.log(MIRROR_LOW), math.log(1e9)),
    "cgd5": (math.log(1e-16), math.log(1e-10)),
    "cgs5": (math.log(1e-16), math.log(1e-10)),
    "cout": (math.log(1e-16), math.log(1e-9)),
    "n5": (1.0, 3.0),
    "lambda5": (0.0, 10.0),
    "is5": (math.log(1e-7), math.log(1e-1)),
    "theta5": (0.0, 20.0),
    "vp": (0.0, 3.0),
}

# starts of the split of the gate's capacitance between cc and czero, and of the zero's frequency in Hz
SPLITS = (0.25, 0.5, 0.75)
ZEROS = (0.2e6, 1e6, 5e6)


def softplus(x):
    return np.logaddexp(0.0, x)


def logistic(x):
    return 0.5 * (1.0 + np.tanh(0.5 * x))


def follower_current(vout, vdd, params, ut):
    """Drain current of the follower at the gate of the fit, source at vout."""
    level = softplus((params["vp"] - vout) / (2 * ut))
    return params["is5"] * level**2 * drain_factor(params, vdd, vout) / (1 + params["theta5"] * 2 * ut * level)


def drain_factor(params, vdd, vout):
    """The follower's current against its drain-source voltage, one at the fit's operating point."""
    return np.exp(params["lambda5"] * (vdd - vout - (params["vdd0"] - params["vout0"])))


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


def follower_level(params, vout, iload, vdd, ut):
    """vp of the follower that carries `iload` and the bleeder's current at `vout`, and its level F."""
    current = iload + bleed_current(vout, params)
    if not current > 0:
        raise DataError(f"operating point: the follower would carry {current:.3g} A")
    degrade = params["theta5"] * 2 * ut
    strength = params["is5"] * drain_factor(params, vdd, vout)
    level = (current * degrade + math.sqrt((current * degrade) ** 2 + 4 * strength * current)) / (2 * strength)
    u = math.log(math.expm1(level))
    return vout + 2 * ut * u, level, u, current


def operating_point(params, vout, iload, vdd, ut):
    """Small-signal coefficients of the model at a closed-loop operating point."""
    vp, level, u, current = follower_level(params, vout, iload, vdd, ut)
    gate = params["n5"] * vp + params["vt5"]
    degrade = params["theta5"] * 2 * ut
    strength = params["is5"] * drain_factor(params, vdd, vout)

    slope = strength * level * logistic(u) * (2 + degrade * level) / (1 + degrade * level) ** 2 / (2 * ut)
    gds5 = current * params["lambda5"]

    # ota output at rest: what go and gin draw from the gate, about the fit's operating point
    tail = params["itail"]
    iout = params["go"] * (gate - params["vgate0"]) - params["gin"] * (params["vgate0"] - gate + vdd - params["vdd0"])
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


def mirror(params, s):
    """The OTA's output over its transconductance, through its second pole (the mirror's) at fm."""
    return 1 / (1 + s / (2 * math.pi * params["fm"]))


def gate_admittance(params, s):
    """Admittance from GATE to AC ground with VOUT held, the OTA's transconductance left out."""
    zero = s * params["czero"] / (1 + s * params["czero"] * params["rz"])
    return params["gin"] + params["go"] + s * (params["cc"] + params["cgd5"] + params["cgs5"]) + zero


def _solve(params, op, s, vfb, vdd, external, inject=0.0, series=False):
    """GATE and VOUT for FB, VDD and a current `inject` into GATE, with `external` the admittance from VOUT to ground.

    With `series` FB is driven from VOUT through a series source, which
    carries FB's input current, through cin to VREF, out of VOUT.
    """
    drive = mirror(params, s)
    gate_self = gate_admittance(params, s)
    gate_out = -s * params["cgs5"]
    gate_in = drive * (-op["gota"] * vfb + op["kota"] * vdd) + (params["gin"] + s * params["cgd5"]) * vdd + inject
    out_gate = -(op["gm5"] + s * params["cgs5"])
    out_self = op["gss"] + op["gbl"] + s * (params["cgs5"] + params["cout"]) + external
    out_in = (op["gds5"] - op["kbl"]) * vdd - (s * params["cin"] * vfb if series else 0)
    det = gate_self * out_self - gate_out * out_gate
    vg = (gate_in * out_self - gate_out * out_in) / det
    vo = (gate_self * out_in - out_gate * gate_in) / det
    return vg, vo


def supply_current(params, op, s, vfb, vdd, vg, vo):
    """Current that VDD delivers into the core."""
    share = (params["ibias"] + params["itail"]) * params["kvb"] * vdd
    ota = mirror(params, s) * (-op["gota"] * vfb + op["kota"] * vdd)
    gate = (params["gin"] + s * params["cgd5"]) * (vdd - vg)
    follower = op["gm5"] * vg - op["gss"] * vo + op["gds5"] * vdd
    return share + ota + gate + follower


def responses(params, ops, freq, cr):
    """The records of the fit bench, from the model's equations.

    loop_L: VOUT over FB; gate_loop_L: GATE over FB; drain_L: VDD current over FB, with VDD held;
    reference_L: current into VREF over FB.
    supply_L, gate_supply_L: VOUT and GATE over VDD with FB held.
    gate_injected_L, out_injected_L: GATE and VOUT over a current into GATE, FB held.
    admittance_L, gate_output_L: current into a forced VOUT, and GATE, over VOUT, FB held.
    """
    s = 2j * np.pi * np.asarray(freq, dtype=float)
    bypass = s * cr
    out = {}
    for load in ("0", "4"):
        op = ops[load]
        vg, vo = _solve(params, op, s, 1.0, 0.0, bypass, series=True)
        out[f"loop_{load}"] = vo
        out[f"reference_{load}"] = -s * params["cin"] * np.ones_like(vo)
        out[f"gate_loop_{load}"] = vg
        out[f"drain_{load}"] = supply_current(params, op, s, 1.0, 0.0, vg, vo)
        vg, vo = _solve(params, op, s, 0.0, 1.0, bypass)
        out[f"supply_{load}"] = vo
        out[f"gate_supply_{load}"] = vg
        vg, vo = _solve(params, op, s, 0.0, 0.0, bypass, inject=1.0)
        out[f"gate_injected_{load}"] = vg
        out[f"out_injected_{load}"] = vo
        vg = s * params["cgs5"] / gate_admittance(params, s)
        out[f"gate_output_{load}"] = vg
        out[f"admittance_{load}"] = op["gss"] + op["gbl"] + s * (params["cgs5"] + params["cout"]) - (op["gm5"] + s * params["cgs5"]) * vg
    return out


def closed_loop(params, points, vdd, ut):
    """vos and ibias from the closed-loop output and supply current at 4 mA."""
    vout, iload, idd = points["4"][:3]
    op = operating_point(params, vout, iload, vdd, ut)
    vos = 1.0 - vout - op["vid"]
    ibias = idd - params["itail"] - op["current"]
    return vos, ibias


def gate_line(params, gates, vdd, ut):
    """n5 and vt5 from the gate's measured level against the follower's vp, by a straight line.

    `gates` holds (vout, iload, gate) of closed-loop points and, with iload
    None, the point of the forced sweep, whose vp is params["vp"].
    """
    vp, gate = gate_levels(params, gates, vdd, ut)
    if vp.size < 3 or np.ptp(vp) < 10e-3:
        raise DataError("gate fit: the gate's level is known at too few loads")
    n5, vt5 = np.polyfit(vp, gate, 1)
    return float(n5), float(vt5)


def gate_levels(params, gates, vdd, ut):
    vp, gate = [], []
    for vout, iload, level in gates:
        vp.append(params["vp"] if iload is None else follower_level(params, vout, iload, vdd, ut)[0])
        gate.append(level)
    return np.array(vp), np.array(gate)


def check_records(measured, freq):
    freq = np.asarray(freq, dtype=float)
    for key in RECORDS:
        if key not in measured or np.asarray(measured[key]).shape != freq.shape:
            raise DataError(f"small-signal fit: record {key} is missing or of another length")
        values = np.asarray(measured[key])
        if not np.all(np.isfinite(values)) or not np.all(np.abs(values) > 0):
            raise DataError(f"small-signal fit: record {key} has zero or unfinished samples")


def fit_bands(freq):
    """The samples of each record that the fit sees, outside PREDICTED."""
    freq = np.asarray(freq, dtype=float)
    kept = (freq < PREDICTED[0]) | (freq > PREDICTED[1])
    bands = {}
    for key, (low, high, weight) in RECORDS.items():
        band = (freq >= low) & (freq <= high) & kept
        if band.sum() < 10:
            raise DataError(f"small-signal fit: fewer than ten frequencies of {key} in its band")
        bands[key] = (band, weight)
    if not np.any(bands["loop_4"][0] & (freq > MIRROR_LOW)):
        raise DataError(f"small-signal fit: no record above {MIRROR_LOW:g} Hz for the mirror's pole")
    return bands


def fit_small_signal(measured, freq, params, points, gates, vdd, ut, cr, forced, curve=True):
    """A least-squares fit of SMALL_SIGNAL, and with `curve` of the follower's curve too.

    The complex records count in log magnitude and phase, the gate's level
    over load in GATE_STEP, and the forced sweep `forced` (VOUT, delivered
    current) in shares of its current.  vt5 follows n5 by the gate's line.
    """
    freq = np.asarray(freq, dtype=float)
    forced_vout, delivered = follower_record(*forced)
    check_records(measured, freq)
    bands = fit_bands(freq)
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

    size = 2 * sum(int(band.sum()) for band, _ in bands.values()) + len(gates) + (forced_vout.size if curve else 0)

    def residual(x):
        trial = unpack(x)
        try:
            vp, gate = gate_levels(trial, gates, vdd, ut)
            trial["vt5"] = float(np.mean(gate - trial["n5"] * vp))
            trial["vgate0"] = trial["n5"] * follower_level(trial, *points["4"][:2], vdd, ut)[0] + trial["vt5"]
            ops = {load: operating_point(trial, *points[load][:2], vdd, ut) for load in ("0", "4")}
        except (DataError, ValueError, OverflowError, ZeroDivisionError):
            return np.full(size, 1e3)
        model = responses(trial, ops, freq, cr)
        parts = []
        for key, (band, weight) in bands.items():
            ratio = np.log(model[key][band] / np.asarray(measured[key])[band])
            parts += [weight * ratio.real, weight * ratio.imag]
        parts.append((gate - trial["n5"] * vp - trial["vt5"]) / GATE_STEP)
        if curve:
            parts.append(CURVE_WEIGHT * follower_residual(forced_vout, delivered, vdd, ut, trial))
        result = np.concatenate(parts)
        return result if np.all(np.isfinite(result)) else np.full(size, 1e3)

    result = least_squares(residual, pack(params), bounds=(lower, upper), x_scale=1.0, max_nfev=6000)
    if not result.success:
        raise DataError(f"small-signal fit: {result.message}")
    fitted = unpack(result.x)
    vp, gate = gate_levels(fitted, gates, vdd, ut)
    fitted["vt5"] = float(np.mean(gate - fitted["n5"] * vp))
    fitted["vgate0"] = fitted["n5"] * follower_level(fitted, *points["4"][:2], vdd, ut)[0] + fitted["vt5"]
    error = float(np.sqrt(np.mean(result.fun**2)))
    return {name: fitted[name] for name in names + ("vt5", "vgate0")}, error


def record_error(params, measured, freq, points, vdd, ut, cr, band=None):
    """Largest error of each record in dB and degrees over `band` (Hz), the fit's bands if None."""
    freq = np.asarray(freq, dtype=float)
    ops = {load: operating_point(params, *points[load][:2], vdd, ut) for load in ("0", "4")}
    model = responses(params, ops, freq, cr)
    errors = {}
    for key, (low, high, _) in RECORDS.items():
        if band is None:
            use = fit_bands(freq)[key][0]
        else:
            use = (freq >= max(low, band[0])) & (freq <= min(high, band[1]))
        if not use.any():
            continue
        ratio = np.log(model[key][use] / np.asarray(measured[key])[use])
        errors[key] = (float(np.max(np.abs(ratio.real))) * 20 / math.log(10), float(np.degrees(np.max(np.abs(ratio.imag)))))
    return errors


def initial(measured, freq, params, cr):
    """Starting values of the small-signal fit from readings of the records at 10 Hz and 10 kHz.

    The VDD current over FB is the OTA's transconductance plus the current
    into VOUT's node, which the bypass array and the bleeder's slope gb draw
    from the VOUT record; GATE over FB is that transconductance over the
    gate's admittance, and GATE over VDD splits its conductance into gin and go.
    """
    freq = np.asarray(freq, dtype=float)
    params = dict(params)
    point = int(np.argmin(np.abs(freq - 10e3)))
    omega = 2 * math.pi * freq[point]
    node = (1j * omega * cr + params["gb"]) * measured["loop_4"][point]
    gm1 = abs(measured["drain_4"][point] - node)
    gate = gm1 / (omega * abs(measured["gate_loop_4"][point]))
    low = int(np.argmin(np.abs(freq - 10.0)))
    conductance = gm1 / abs(measured["gate_loop_4"][low])
    share = min(abs(measured["gate_supply_4"][low]), 0.99)
    params.update(
        gm1=gm1,
        cin=abs(measured["reference_4"][point].imag) / omega,
        cc=gate / 2,
        czero=gate / 2,
        rz=1 / (2 * math.pi * 1e6 * gate / 2),
        go=conductance * (1 - share),
        gin=conductance * share,
        fm=5e6,
        lambda5=0.5,
        cgs5=1e-12,
        cgd5=0.3e-12,
        cout=1e-12,
    )
    return params


def starts(params):
    """Starts of the small-signal fit: the gate's capacitance split and the zero placed in several ways."""
    total = params["cc"] + params["czero"]
    for split in SPLITS:
        for zero in ZEROS:
            czero = total * split
            yield dict(params, cc=total - czero, czero=czero, rz=1 / (2 * math.pi * zero * czero))


CARD = ("vdd0", "vout0", "vgate0", "gm1", "itail", "vos", "fm", "cin", "go", "gin", "cc", "czero", "rz", "is5", "n5", "vt5",
        "lambda5", "theta5", "cgs5", "cgd5", "cout", "ib", "gb", "ibias", "kvb", "cr")


def model_card(params, name="khoquietrail_fit"):
    """A .model line for ngspice, in the Verilog-A model's own parameter names."""
    fields = []
    for key in CARD:
        value = params.get(key)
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
        if index == 0:
            raise DataError("rise slope: the record starts above the level")
        before = index - 1
        if signal[before] >= level:
            raise DataError(f"rise slope: the signal is already above {level:.4g} at {start:.4g} s")
        fraction = (level - signal[before]) / (signal[index] - signal[before])
        instants.append(time[before] + fraction * (time[index] - time[before]))
    return (high - low) / (instants[1] - instants[0])
