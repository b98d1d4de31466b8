"""Runs of the model bench: the fit decks on a core, and the model's own runs."""

import math
import os
import re
import subprocess
from pathlib import Path
from string import Template

import numpy as np

from measure import wrdata
from measure.tone import tone
from measure.wrdata import DataError
from model import fit

ROOT = Path(__file__).resolve().parent.parent
DECKS = ROOT / "benches" / "model"
OSDI = ROOT / "build" / "model" / "khoquietrail.osdi"

# fb step of the slew record, well past the pair's linear range
SLEW_STEP = 0.3
SLEW_LEVELS = (0.05, 0.25)
SLEW_START = 0.5e-6
SLEW_ROUNDS = 6
SLEW_AGREEMENT = 0.005

# lines of an ngspice log that void a run
FAILURES = ("error", "fatal", "unrecognized parameter", "out of bounds", "singular", "timestep too small", "source stepping failed")

TEMPERATURE_LINE = re.compile(r"^[ \t]*\.temp[ \t]+(\S+)[ \t]*$", re.IGNORECASE | re.MULTILINE)
DECK_TEMPERATURE = re.compile(r"^\.temp \$\{temp\}$", re.MULTILINE)
ANALYSIS_TEMPERATURE = re.compile(r"Doing analysis at TEMP = (\S+)")


def osdi_line():
    if not OSDI.is_file():
        raise DataError(f"no compiled model at {OSDI}: run make model")
    return f"pre_osdi {OSDI}"


def number(text, source):
    try:
        value = float(text)
    except ValueError:
        value = math.nan
    if not math.isfinite(value):
        raise DataError(f"{source}: {text!r} is not a temperature")
    return value


def header_temperature(path):
    """The temperature in C of the one .temp line in the header at `path`."""
    path = Path(path)
    if not path.is_file():
        raise DataError(f"{path}: no such header")
    found = TEMPERATURE_LINE.findall(path.read_text())
    if len(found) != 1:
        raise DataError(f"{path}: expected one .temp line, found {len(found)}")
    return number(found[0], path)


def corner_temperature(environment=None):
    """The corner's temperature in C, from the .temp line of $SIGNOFF_HEADER, else from $SIGNOFF_TEMP."""
    environment = os.environ if environment is None else environment
    header = environment.get("SIGNOFF_HEADER")
    stated = environment.get("SIGNOFF_TEMP")
    if header:
        temp = header_temperature(header)
        if stated is not None and abs(number(stated, "SIGNOFF_TEMP") - temp) > 1e-6:
            raise DataError(f"{header} holds .temp {temp:g}, while SIGNOFF_TEMP is {stated}")
        return temp
    if stated is None:
        raise DataError("neither SIGNOFF_HEADER nor SIGNOFF_TEMP gives the corner's temperature")
    return number(stated, "SIGNOFF_TEMP")


def write_deck(deck, folder, fields, temp):
    """Write `deck` from its template into `folder` at `temp` C, and return its path."""
    template = (DECKS / deck).read_text()
    # a deck without its own .temp line would run at the simulator's 27 C, or the header's
    if len(DECK_TEMPERATURE.findall(template)) != 1:
        raise DataError(f"{deck}: the template needs exactly one line .temp ${{temp}}")
    text = Template(template).substitute(fields, osdi=osdi_line(), temp=f"{number(temp, deck):.6g}")
    path = Path(folder) / deck
    path.write_text(text)
    return path


def simulate(deck, folder, fields, temp):
    """Write `deck` into `folder`, run ngspice there at `temp` C, and fail on any error or another temperature."""
    path = write_deck(deck, folder, fields, temp)
    log = path.with_suffix(".log")
    with open(log, "w") as stream:
        result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, stdout=stream, stderr=subprocess.STDOUT)
    text = log.read_text()
    errors = [line for line in text.splitlines() if any(sign in line.lower() for sign in FAILURES)]
    if result.returncode != 0 or errors:
        detail = errors[0] if errors else f"exit status {result.returncode}"
        raise DataError(f"{deck}: ngspice failed ({detail}), see {log}")
    ran = sorted({float(value) for value in ANALYSIS_TEMPERATURE.findall(text)})
    if not ran:
        raise DataError(f"{deck}: ngspice ran no analysis, see {log}")
    if any(abs(value - temp) > 1e-6 for value in ran):
        raise DataError(f"{deck}: ran at {', '.join(f'{value:g}' for value in ran)} C, not {temp:g} C, see {log}")


def model_core(folder, params, name="model_core.spice"):
    """A circuit file that defines core and bypass by the model, for the fit decks."""
    card = fit.model_card(dict(params, cr=0.0))
    text = "\n".join(
        [
            "* core and bypass of the macromodel, written by model/bench.py",
            ".subckt core VDD VSS VREF FB VOUT",
            "Nmodel VDD VSS VREF FB VOUT khoquietrail_fit",
            ".ends core",
            ".subckt bypass VOUT VSS",
            f"Cbypass VOUT VSS {params['cr']:.9g}",
            ".ends bypass",
            card,
            "",
        ]
    )
    path = Path(folder) / name
    path.write_text(text)
    return path


def transistor_circuit(folder):
    """A circuit file that includes signoff's header and netlist of the corner."""
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise DataError("SIGNOFF_HEADER and SIGNOFF_NETLIST must name the corner's header and cells")
    path = Path(folder) / "transistors.spice"
    path.write_text(f".include {header}\n.include {netlist}\n")
    return path


def read_points(folder):
    """Closed-loop output and supply current at no load and at 4 mA."""
    load, (vout, supply) = wrdata.read(Path(folder) / "fit_op.txt", 2)
    points = {}
    for key, current in (("0", 0.0), ("4", 4e-3)):
        index = np.nonzero(np.isclose(load, current, atol=1e-9))[0]
        if index.size != 1:
            raise DataError(f"fit_op.txt: no single point at {current * 1e3:g} mA")
        points[key] = (float(vout[index[0]]), current, float(-supply[index[0]]))
    return points


def read_ac(folder):
    freq, columns = wrdata.complex_columns(Path(folder) / "fit_ac.txt", 9)
    freq = freq.real if np.iscomplexobj(freq) else freq
    loop_0, fb_0, supply_loop_0, loop_4, fb_4, supply_loop_4, supply_0, supply_4, forced = columns
    measured = {
        "loop_0": loop_0 / fb_0,
        "drain_0": -supply_loop_0 / fb_0,
        "loop_4": loop_4 / fb_4,
        "drain_4": -supply_loop_4 / fb_4,
        "supply_0": supply_0,
        "supply_4": supply_4,
        "admittance": -forced,
    }
    return freq, measured


def read_bypass(folder):
    freq, (current,) = wrdata.complex_columns(Path(folder) / "fit_bypass.txt", 1)
    capacitance = -current.imag / (2 * np.pi * freq)
    value = float(np.median(capacitance))
    if not value > 0 or np.max(np.abs(capacitance / value - 1)) > 0.05:
        raise DataError(f"fit_bypass.txt: the bypass array is not a capacitance over 10 kHz to 1 MHz ({value:.4g} F)")
    return value


def read_slew(folder):
    """Rise of the output after FB steps down, from its level before the step."""
    time, (signal,) = wrdata.read(Path(folder) / "fit_slew.txt", 1)
    before = signal[time <= SLEW_START]
    if before.size == 0:
        raise DataError("fit_slew.txt: no sample before the step")
    rest = float(before[-1])
    return fit.rise_slope(time, signal, SLEW_START, rest + SLEW_LEVELS[0], rest + SLEW_LEVELS[1])


def characterise(folder, circuit, vdd, temp):
    """Fit every parameter of the model from the fit decks run on `circuit`."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    fields = {"circuit": str(circuit), "vdd": f"{vdd:.6g}"}

    simulate("fit_op.sp", folder, fields, temp)
    points = read_points(folder)
    vout_0, vout_4 = points["0"][0], points["4"][0]
    fields.update(
        vout_4=f"{vout_4:.10f}",
        vfb_0=f"{vout_0:.10f}",
        vfb_4=f"{vout_4:.10f}",
        fb_low=f"{vout_4 - SLEW_STEP:.10f}",
    )
    simulate("fit_follower.sp", folder, fields, temp)
    simulate("fit_ac.sp", folder, fields, temp)
    simulate("fit_bypass.sp", folder, fields, temp)
    simulate("fit_slew.sp", folder, fields, temp)
    simulate("fit_bias.sp", folder, dict(fields, vdd_low=f"{vdd - 0.1:.6g}", vdd_high=f"{vdd + 0.1:.6g}"), temp)
    return fit_records(folder, vdd, temp, fields)


def fit_records(folder, vdd, temp, fields):
    """The model's parameters from the records of the fit decks in `folder`."""
    folder = Path(folder)
    ut = fit.thermal_voltage(temp)
    points = read_points(folder)
    vout_4 = points["4"][0]
    forced, (delivered, _) = wrdata.read(folder / "fit_follower.txt", 2)
    freq, measured = read_ac(folder)
    cr = read_bypass(folder)
    slew = read_slew(folder)

    params = {"vdd0": vdd, "vout0": vout_4, "vt5": 0.0, "lambda5": 0.5, "theta5": 0.0, "cc": fit.GATE_SCALE}
    follower, follower_error = fit.fit_follower(forced, delivered, vdd, ut, params)
    params = fit.initial(measured, freq, dict(params, **follower))
    params["cgs5"] = fit.output_capacitance(freq, measured["admittance"])
    supply, (sunk, _) = wrdata.read(folder / "fit_bias.txt", 2)
    params["kvb"] = fit.bias_coupling(supply, -sunk, params)
    # the small-signal fit first on the follower's own curve, from several slope factors, then both together
    best = None
    for n5 in fit.SLOPE_FACTORS:
        trial = dict(params, n5=n5)
        small, error = fit.fit_small_signal(measured, freq, trial, points, vdd, ut, cr, (forced, delivered), curve=False)
        if best is None or error < best[1]:
            best = (small, error)
    params.update(best[0])
    small, small_error = fit.fit_small_signal(measured, freq, params, points, vdd, ut, cr, (forced, delivered))
    params.update(small)
    record = fit.follower_record(forced, delivered)
    follower_error = float(np.max(np.abs(fit.follower_residual(*record, vdd, ut, params))))

    # the tail: the model's own rise against the core's, scaled until they agree
    params.update(cr=cr, vos=0.0, ibias=0.0)
    model_folder = folder / "slew_model"
    model_folder.mkdir(exist_ok=True)
    for _ in range(SLEW_ROUNDS):
        params["vos"], params["ibias"] = fit.closed_loop(params, points, vdd, ut)
        core = model_core(model_folder, params)
        simulate("fit_slew.sp", model_folder, dict(fields, circuit=str(core)), temp)
        model_slew = read_slew(model_folder)
        if abs(slew / model_slew - 1) < SLEW_AGREEMENT:
            break
        params["itail"] *= slew / model_slew
    else:
        raise DataError(f"tail fit: the model's rise stays {model_slew / slew - 1:+.1%} off the core's after {SLEW_ROUNDS} rounds")

    quality = {
        "follower_error": follower_error,
        "small_signal_error": small_error,
        "slew": slew,
        "model_slew": model_slew,
    }
    return params, quality, points


# pattern period of the domain at 5 MHz, and the settling before the record
PATTERN = 2e-6
PATTERN_START = 2.1e-6

# largest error of the load's straight-line segments
LOAD_TOLERANCE = 20e-6


def model_file(folder, params):
    path = Path(folder) / "model.spice"
    path.write_text("* fitted macromodel of the regulator, written by model/bench.py\n" + fit.model_card(params) + "\n")
    return path


def compare(folder, circuit, model, vdd, temp):
    """Supply rejection in dB of the transistors and of the model, 1 kHz to 10 MHz."""
    fields = {
        "circuit": str(circuit),
        "regulator": str(ROOT / "ip" / "khoquietrail.spice"),
        "model": str(model),
        "vdd": f"{vdd:.6g}",
    }
    simulate("compare.sp", folder, fields, temp)
    freq, (vdd_t, vout_t, vdd_m, vout_m) = wrdata.complex_columns(Path(folder) / "compare.txt", 4)
    transistors = 20 * np.log10(np.abs(vdd_t / vout_t))
    model_db = 20 * np.log10(np.abs(vdd_m / vout_m))
    return freq, transistors, model_db


def at(freq, values, point):
    """`values` at `point` Hz, interpolated on a log frequency axis."""
    if not freq[0] <= point <= freq[-1]:
        raise DataError(f"no record at {point:g} Hz")
    return float(np.interp(math.log10(point), np.log10(freq), values))


def record_domain(folder, circuit, temp):
    """One pattern period of the current that the domain and the load draw from a stiff rail."""
    fields = {
        "circuit": str(circuit),
        "fixture": str(ROOT / "benches" / "fixture.spice"),
        "stop": f"{PATTERN_START + PATTERN:.6g}",
    }
    simulate("domain.sp", folder, fields, temp)
    return read_domain(folder)


def simplify(time, current, tolerance=LOAD_TOLERANCE):
    """Straight-line segments within `tolerance` of the record (Ramer, Douglas and Peucker)."""
    time, current = wrdata.record(time, current, "load")
    keep = np.zeros(time.size, dtype=bool)
    keep[[0, -1]] = True
    stack = [(0, time.size - 1)]
    while stack:
        first, last = stack.pop()
        if last - first < 2:
            continue
        span = slice(first + 1, last)
        line = current[first] + (current[last] - current[first]) * (time[span] - time[first]) / (time[last] - time[first])
        error = np.abs(current[span] - line)
        worst = int(np.argmax(error))
        if error[worst] > tolerance:
            middle = first + 1 + worst
            keep[middle] = True
            stack += [(first, middle), (middle, last)]
    return time[keep], current[keep]


def mean(time, current):
    """Mean of a piecewise-linear record over its span."""
    time, current = wrdata.record(time, current, "mean")
    return float(np.sum(np.diff(time) * (current[1:] + current[:-1]) / 2) / (time[-1] - time[0]))


def pwl(time, current):
    """PWL points of one period, whose end joins its start, for r=0."""
    current = current.copy()
    current[-1] = current[0]
    lines = [f"+ {t:.6e} {i:.6e}" for t, i in zip(time, current)]
    return "\n" + "\n".join(lines) + "\n+"


def rejection(folder, model, vdd, temp, time, current):
    """The model's rejection of a 10 kHz supply tone in dB, under the recorded load."""
    fields = {"model": str(model), "vdd": f"{vdd:.6g}", "load": pwl(time, current)}
    simulate("rejection.sp", folder, fields, temp)
    record, (supply, rail) = wrdata.read(Path(folder) / "rejection.txt", 2)
    supply_tone = abs(tone(record, supply, 10e3, 10e-6, 2))
    rail_tone = abs(tone(record, rail, 10e3, 10e-6, 2))
    if rail_tone == 0:
        raise DataError("rejection.txt: no 10 kHz tone on the rail")
    return 20 * math.log10(supply_tone / rail_tone)


def read_domain(folder):
    """One pattern period of the domain's current from the domain.txt in `folder`."""
    time, (supply, clock, q) = wrdata.read(Path(folder) / "domain.txt", 3)
    window = (time >= PATTERN_START - 1e-15) & (time <= PATTERN_START + PATTERN + 1e-15)
    if window.sum() < 100:
        raise DataError("domain.txt: too few samples in the pattern period")
    if abs(time[window][0] - PATTERN_START) > 1e-12 or abs(time[window][-1] - PATTERN_START - PATTERN) > 1e-12:
        raise DataError("domain.txt: the record does not span the pattern period")
    toggles = np.count_nonzero(np.diff(q[window] > 0.5))
    if toggles != 2:
        raise DataError(f"domain.txt: the domain's output toggled {toggles} times in one pattern period, not twice")
    return time[window] - PATTERN_START, -supply[window]
