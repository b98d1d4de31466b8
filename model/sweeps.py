"""Long records of the fitted model at every corner: rejection against frequency under the domain, load steps,
and phase margin, unity-gain frequency, undershoot and settling against domain capacitance."""

import argparse
import importlib.util
import math
import re
import sys
from concurrent.futures import ProcessPoolExecutor
from fractions import Fraction
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import wrdata  # noqa: E402
from measure.edges import crossings  # noqa: E402
from measure.periods import average  # noqa: E402
from measure.phase import phase_margin  # noqa: E402
from measure.settle import LEVEL_WINDOW  # noqa: E402
from measure.tone import POINTS, tone  # noqa: E402
from measure.wrdata import DataError  # noqa: E402
from model import bench  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot", "ff_hot_high")
SIGNOFF_RUN = ROOT / "build" / "signoff" / "khoquietrail" / "spec"
VERILOG_A = ROOT / "model" / "khoquietrail.va"

# supply tone
FREQUENCIES = (1e3, 2e3, 5e3, 10e3, 20e3, 25e3, 50e3, 100e3, 125e3, 200e3, 250e3, 500e3, 1e6)
AMPLITUDE = 0.05
SETTLING = 10e-6
PERIODS = 2
# the run goes a little past the window, since the 5 ns grid of the written record need not end on it
OVERRUN = 20e-9
AGREEMENT = 0.1

# load steps, low and high current
LOAD_STEPS = ((0.5e-3, 4e-3), (0.0, 4e-3), (0.0, 1e-3), (2e-3, 4e-3))
SPECIFIED_STEP = (0.5e-3, 4e-3)

# domain capacitance, ideal, on the rail beside the bypass array
DOMAIN_CAPACITANCES = (0.0, 0.2e-9, 0.5e-9, 1e-9, 2e-9, 5e-9, 10e-9, 20e-9)
# loop gain with no load and at 4 mA
MARGIN_LOADS = (0.0, 4e-3)
# steps whose release is judged: to 0.5 mA (the specification's step) and to none
RELEASE_STEPS = ((0.5e-3, 4e-3), (0.0, 4e-3))
# the load stays high this long, and the record runs on after the release by the first of these that settles
RELEASE_WIDTH = 20e-6
RELEASE_AFTER = (40e-6, 160e-6, 640e-6)
# settled: the rail moves less than this over the record's last SETTLED_WINDOW
SETTLED = 1e-3
SETTLED_WINDOW = 5e-6
# agreement with the model bench's own runs of the same card: degrees and volts
MARGIN_AGREEMENT = 0.01
UNDERSHOOT_AGREEMENT = 0.1e-3


def load_bench(name):
    spec = importlib.util.spec_from_file_location(f"{name}_bench", ROOT / "benches" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


STEP = load_bench("step")


def corner_names(runs):
    """Every corner folder under `runs`, the four of the sign-off first."""
    runs = Path(runs)
    if not runs.is_dir():
        raise DataError(f"{runs}: no folder of fitted model runs (run signoff first, or give --runs)")
    found = sorted(path.name for path in runs.iterdir() if path.is_dir())
    missing = [name for name in CORNERS if name not in found]
    if missing:
        needed = ", ".join(CORNERS)
        raise DataError(f"{runs}: no fitted run for {', '.join(missing)}, and every one of {needed} is needed")
    return list(CORNERS) + [name for name in found if name not in CORNERS]


def read_model(folder):
    """Path and parameters of the one fitted card in a corner's model.spice."""
    path = Path(folder).resolve() / "model.spice"
    if not path.is_file():
        raise DataError(f"{path}: no such file")
    cards = [line.split() for line in path.read_text().splitlines() if line.strip().lower().startswith(".model")]
    if len(cards) != 1 or [word.lower() for word in cards[0][1:3]] != ["khoquietrail_fit", "khoquietrail"]:
        raise DataError(f"{path}: expected exactly one card .model khoquietrail_fit khoquietrail")
    params = {}
    for field in cards[0][3:]:
        name, equals, value = field.partition("=")
        try:
            number = float(value)
        except ValueError:
            number = math.nan
        if not equals or not math.isfinite(number):
            raise DataError(f"{path}: {field!r} is not a parameter with a number")
        params[name.lower()] = number
    missing = [name for name in re.findall(r"parameter\s+real\s+(\w+)", VERILOG_A.read_text()) if name not in params]
    if missing:
        raise DataError(f"{path}: the card leaves out {', '.join(missing)}")
    return path, params


def corner_inputs(folder):
    """Model card, supply, temperature and the simplified load of one fitted run.

    The temperature is the .temp line of the header that signoff wrote for the
    run, since the card holds none and the model takes its thermal voltage
    from the simulator.
    """
    model, params = read_model(folder)
    temp = bench.header_temperature(Path(folder).resolve() / "header.spice")
    time, current = bench.simplify(*bench.read_domain(folder))
    return model, params["vdd0"], temp, time, current


def clear_of_pattern(frequency, periods=PERIODS, pattern=bench.PATTERN, points=POINTS):
    """Whether every harmonic of the load pattern misses the tone's bin in measure.tone.tone.

    The window must hold a whole number of pattern periods, and that number
    must hold more factors of two than `periods` does.
    """
    count = Fraction(periods) / (Fraction(repr(float(frequency))) * Fraction(repr(float(pattern))))
    if count.denominator != 1:
        return False
    return periods % math.gcd(count.numerator, points) != 0


def frequency_label(frequency):
    return f"{frequency / 1e6:g} MHz" if frequency >= 1e6 else f"{frequency / 1e3:g} kHz"


def step_label(low, high):
    return f"{low * 1e3:g} to {high * 1e3:g} mA"


def capacitance_label(capacitance):
    return f"{capacitance * 1e9:g} nF"


# runs, each in its own folder and process

def tone_run(folder, model, vdd, temp, load, frequency, amplitude):
    """Complex tone bins of supply and rail of the model under the load, with a supply tone of `amplitude`."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    fields = {
        "model": str(model),
        "vdd": f"{vdd:.6g}",
        "load": load,
        "frequency": f"{frequency:.9g}",
        "amplitude": f"{amplitude:.6g}",
        "stop": f"{SETTLING + PERIODS / frequency + OVERRUN:.9g}",
    }
    bench.simulate("sweep_rejection.sp", folder, fields, temp)
    record = folder / "sweep_rejection.txt"
    time, (supply, rail) = wrdata.read(record, 2)
    # remove the record once measured, since the 1 kHz one alone is some 40 MB
    record.unlink()
    return tone(time, supply, frequency, SETTLING, PERIODS), tone(time, rail, frequency, SETTLING, PERIODS)


def bench_run(folder, model, vdd, temp, time, current):
    """The model bench's own rejection at 10 kHz, on the same card and load."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    value = bench.rejection(folder, model, vdd, temp, time, current)
    (folder / "rejection.txt").unlink()
    return value


def step_run(folder, model, vdd, temp, low, high):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    fields = {
        "model": str(model),
        "vdd": f"{vdd:.6g}",
        "low": f"{low:.9g}",
        "slope": f"{(high - low) / STEP.STEP_HIGH:.9g}",
    }
    bench.simulate("sweep_step.sp", folder, fields, temp)
    return step_record(folder / "sweep_step.txt")


def margin_run(folder, core, vdd, temp, capacitance, load):
    """Phase margin in degrees and unity-gain frequency in Hz of the model in the regulator's wiring."""
    return phase_margin(*bench.loop_gain(folder, core, vdd, temp, capacitance, load))


def settled(time, rail):
    """Whether the rail moves by less than SETTLED over the record's last SETTLED_WINDOW."""
    end = time >= time[-1] - SETTLED_WINDOW
    return float(np.ptp(rail[end])) < SETTLED


def release_run(folder, core, vdd, temp, low, high, capacitance):
    """Undershoot, recovery, overshoot and settling after the release, of a step from `low` to `high` and back.

    The record runs on after the release until the rail has settled, by the
    first of RELEASE_AFTER that suffices, so that the settling is measured to
    the rail's final level.
    """
    for after in RELEASE_AFTER:
        stop = 2e-6 + RELEASE_WIDTH + after
        time, drive, rail = bench.step_run(folder, core, vdd, temp, low, high, capacitance, RELEASE_WIDTH, stop)
        if settled(time, rail):
            return STEP.figures(time, drive, rail)
    raise DataError(f"{folder}: the rail has not settled {after * 1e6:g} us after the release")


# measurements

def rejection(frequency, toned, quiet):
    """Rejection in dB, and the pattern's part of the rail's tone bin in dB under the tone.

    `toned` and `quiet` are the (supply, rail) bins of runs with and without
    the tone.  Where the pattern can reach the tone's bin, the quiet run's bins
    are taken off first.
    """
    supply, rail = toned
    if not clear_of_pattern(frequency):
        supply, rail = supply - quiet[0], rail - quiet[1]
    if abs(supply) == 0 or abs(rail) == 0:
        raise DataError(f"no {frequency_label(frequency)} tone on the supply or the rail")
    share = abs(quiet[1]) / abs(rail)
    return 20 * math.log10(abs(supply) / abs(rail)), 20 * math.log10(share) if share > 0 else -math.inf


def step_figures(time, step, vout):
    """Undershoot, recovery, overshoot and the settling after the release, as the step bench gives them."""
    return STEP.figures(time, step, vout)


def step_record(path):
    """Figures of a model step record, and how far the model's gate passes its settled level under the high load."""
    time, (step, vout, gate) = wrdata.read(path, 3)
    figures = step_figures(time, step, vout)
    up = crossings(time, step, STEP.STEP_HIGH / 2, rising=True)[0]
    down = crossings(time, step, STEP.STEP_HIGH / 2, rising=False)[0]
    settled = average(time, gate, down - LEVEL_WINDOW, down)
    return (*figures, float(gate[(time >= up) & (time <= down)].max() - settled))


# rails of the transistor step bench's step.dat, the first from 0.5 mA with the domain alone
STEP_RAILS = len(STEP.LABELS)


def transistor_step(folder):
    """Figures of the transistor step bench's rail from 0.5 mA with the domain alone, its first."""
    time, (step, vout, *_) = wrdata.read(Path(folder) / "step.dat", 1 + STEP_RAILS)
    return step_figures(time, step, vout)


def bench_figures(folder):
    """The model bench's own phase margin at MARGIN_DOMAIN, no load, and undershoot of its step, on the same card."""
    folder = Path(folder)
    margin = phase_margin(*bench.read_margin(folder / "margin_model"))[0]
    undershoot = bench.undershoot(*bench.read_step(folder / "step_model"))
    return margin, undershoot


# the sweep

def jobs(corners, inputs, out, cores=None):
    """Every run as (key, function, arguments), longest first.

    `cores` maps each corner to the model's circuit file for the regulator's
    wiring (bench.model_core); without it the capacitance sweep is left out.
    """
    listed = []
    loads = {corner: bench.pwl(*inputs[corner][3:]) for corner in corners}
    for frequency in FREQUENCIES:
        for corner in corners:
            model, vdd, temp, _, _ = inputs[corner]
            load = loads[corner]
            for kind, amplitude in (("tone", AMPLITUDE), ("quiet", 0.0)):
                folder = out / corner / f"{kind}_{frequency:.0f}"
                listed.append(((corner, kind, frequency), tone_run, (folder, model, vdd, temp, load, frequency, amplitude)))
        if frequency == 10e3:
            for corner in corners:
                model, vdd, temp, time, current = inputs[corner]
                listed.append(((corner, "bench"), bench_run, (out / corner / "bench", model, vdd, temp, time, current)))
    for low, high in LOAD_STEPS:
        for corner in corners:
            model, vdd, temp, _, _ = inputs[corner]
            folder = out / corner / f"step_{low * 1e3:g}_{high * 1e3:g}ma"
            listed.append(((corner, "step", low, high), step_run, (folder, model, vdd, temp, low, high)))
    for capacitance in reversed(DOMAIN_CAPACITANCES) if cores else ():
        for corner in corners:
            _, vdd, temp, _, _ = inputs[corner]
            folder = out / corner / f"domain_{capacitance * 1e9:g}nf"
            for low, high in RELEASE_STEPS:
                key = (corner, "release", low, high, capacitance)
                arguments = (folder / f"release_{low * 1e3:g}_{high * 1e3:g}ma", cores[corner], vdd, temp, low, high, capacitance)
                listed.append((key, release_run, arguments))
            for load in MARGIN_LOADS:
                arguments = (folder / f"margin_{load * 1e3:g}ma", cores[corner], vdd, temp, capacitance, load)
                listed.append(((corner, "margin", load, capacitance), margin_run, arguments))
    return listed


def run_all(listed, workers):
    results = {}
    pool = ProcessPoolExecutor(max_workers=workers)
    try:
        futures = [(key, pool.submit(function, *arguments)) for key, function, arguments in listed]
        for key, future in futures:
            results[key] = future.result()
    finally:
        pool.shutdown(cancel_futures=True)
    return results


def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "|".join("---" for _ in header) + "|"]
    lines += ["| " + " | ".join(row) + " |" for row in rows]
    return "\n".join(lines)


def capacitance_report(corners, results, references):
    """The tables of the capacitance sweep, after checking it against the model bench's own figures."""
    low, high = SPECIFIED_STEP
    rows = []
    for corner in corners:
        margin = results[corner, "margin", 0.0, bench.MARGIN_DOMAIN][0]
        undershoot = results[corner, "release", low, high, 0.0][0]
        reference_margin, reference_undershoot = references[corner]
        if abs(margin - reference_margin) > MARGIN_AGREEMENT:
            raise DataError(f"{corner}: the sweep's margin at 1 nF is {margin - reference_margin:+.3f} deg from the model bench's")
        if abs(undershoot - reference_undershoot) > UNDERSHOOT_AGREEMENT:
            raise DataError(f"{corner}: the sweep's undershoot is {(undershoot - reference_undershoot) * 1e3:+.3f} mV from the model bench's")
        rows.append([corner, f"{margin:.2f}", f"{reference_margin:.2f}", f"{undershoot * 1e3:.2f}", f"{reference_undershoot * 1e3:.2f}"])
    text = [
        "## Against domain capacitance",
        "",
        "### Agreement with the model bench (phase margin at 1 nF and no load, deg; undershoot with no domain capacitance, mV)",
        "",
        table(["corner", "margin, sweep", "margin, model bench", "undershoot, sweep", "undershoot, model bench"], rows),
    ]
    figures = [
        ("Phase margin, no load (deg)", lambda c, x: f"{results[c, 'margin', 0.0, x][0]:.1f}"),
        ("Phase margin, 4 mA (deg)", lambda c, x: f"{results[c, 'margin', 4e-3, x][0]:.1f}"),
        ("Unity-gain frequency, no load (MHz)", lambda c, x: f"{results[c, 'margin', 0.0, x][1] / 1e6:.3f}"),
        ("Unity-gain frequency, 4 mA (MHz)", lambda c, x: f"{results[c, 'margin', 4e-3, x][1] / 1e6:.3f}"),
        (f"Undershoot, {step_label(low, high)} in 1 ns (mV)", lambda c, x: f"{results[c, 'release', low, high, x][0] * 1e3:.1f}"),
        ("Settling to within 10 mV after the release from 4 to 0.5 mA (us)",
         lambda c, x: f"{results[c, 'release', 0.5e-3, 4e-3, x][3] * 1e6:.2f}"),
        ("Overshoot after the release from 4 to 0.5 mA (mV)", lambda c, x: f"{results[c, 'release', 0.5e-3, 4e-3, x][2] * 1e3:.1f}"),
        ("Settling to within 10 mV after the release from 4 mA to none (us)",
         lambda c, x: f"{results[c, 'release', 0.0, 4e-3, x][3] * 1e6:.2f}"),
        ("Overshoot after the release from 4 mA to none (mV)", lambda c, x: f"{results[c, 'release', 0.0, 4e-3, x][2] * 1e3:.1f}"),
    ]
    for title, cell in figures:
        text += ["", f"### {title}", "", table(["domain capacitance"] + corners,
                                                 [[capacitance_label(x)] + [cell(c, x) for c in corners] for x in DOMAIN_CAPACITANCES])]
    return "\n".join(text) + "\n"


def report(corners, results, transistors, runs, steps, temperatures):
    rejections = {}
    for corner in corners:
        for frequency in FREQUENCIES:
            rejections[corner, frequency] = rejection(
                frequency, results[corner, "tone", frequency], results[corner, "quiet", frequency]
            )
    gaps = {corner: rejections[corner, 10e3][0] - results[corner, "bench"] for corner in corners}
    for corner, gap in gaps.items():
        if abs(gap) > AGREEMENT:
            raise DataError(f"{corner}: the sweep's 10 kHz rejection is {gap:+.3f} dB from the model bench's")

    def method(frequency):
        return "clear" if clear_of_pattern(frequency) else "quiet run subtracted"

    text = [
        "# Model sweeps",
        "",
        f"Fitted runs from {Path(runs).resolve()}, transistor steps from {Path(steps).resolve()}.",
        "Every model run is made at its corner's temperature: "
        + ", ".join(f"{corner} {temperatures[corner]:g} C" for corner in corners) + ".",
        "",
        "## Supply rejection under the clocked domain (dB)",
        "",
        table(
            ["frequency", "tone bin"] + corners,
            [[frequency_label(f), method(f)] + [f"{rejections[c, f][0]:.2f}" for c in corners] for f in FREQUENCIES],
        ),
        "",
        "## Pattern in the rail's tone bin (dB under the tone)",
        "",
        table(
            ["frequency"] + corners,
            [[frequency_label(f)] + [f"{rejections[c, f][1]:.1f}" for c in corners] for f in FREQUENCIES],
        ),
        "",
        "## Rejection at 10 kHz, sweep and model bench (dB)",
        "",
        table(
            ["corner", "sweep", "model bench", "difference"],
            [[c, f"{rejections[c, 10e3][0]:.2f}", f"{results[c, 'bench']:.2f}", f"{gaps[c]:+.3f}"] for c in corners],
        ),
        "",
        "## Load steps on the model",
        "",
    ]
    rows = []
    for corner in corners:
        for low, high in LOAD_STEPS:
            undershoot, recovery, overshoot, fall, rise = results[corner, "step", low, high]
            rows.append([
                corner,
                step_label(low, high),
                f"{undershoot * 1e3:.1f}",
                f"{recovery * 1e6:.3f}",
                f"{overshoot * 1e3:.1f}",
                f"{fall * 1e6:.3f}",
                f"{rise * 1e3:.1f}",
            ])
    header = ["corner", "step", "undershoot (mV)", "recovery (us)", "overshoot (mV)", "recovery after the fall (us)"]
    text.append(table(header + ["gate past settled (mV)"], rows))
    low, high = SPECIFIED_STEP
    rows = []
    for corner in corners:
        modelled = results[corner, "step", low, high]
        measured = transistors[corner]
        rows.append([corner] + [
            f"{modelled[index] * scale:{form}} / {measured[index] * scale:{form}}"
            for index, scale, form in ((0, 1e3, ".1f"), (1, 1e6, ".3f"), (2, 1e3, ".1f"), (3, 1e6, ".3f"))
        ])
    text += [
        "",
        f"## {step_label(low, high)}, model / transistors",
        "",
        table(["corner"] + header[2:], rows),
        "",
    ]
    return "\n".join(text)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--runs", type=Path, default=SIGNOFF_RUN / "model", help="the model bench's corner folders")
    parser.add_argument("--steps", type=Path, default=SIGNOFF_RUN / "step", help="the transistor step bench's corner folders")
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "sweeps")
    parser.add_argument("--jobs", type=int, choices=range(1, 9), default=2, metavar="1..8")
    args = parser.parse_args(argv)

    corners = corner_names(args.runs)
    inputs = {corner: corner_inputs(args.runs / corner) for corner in corners}
    transistors = {}
    for corner in corners:
        if not (args.steps / corner / "step.dat").is_file():
            raise DataError(f"{args.steps / corner}: no transistor step record (step.dat) for {corner}")
        transistors[corner] = transistor_step(args.steps / corner)
    references = {corner: bench_figures(args.runs / corner) for corner in corners}
    if not bench.OSDI.is_file():
        raise DataError(f"no compiled model at {bench.OSDI}: run make model")

    args.out.mkdir(parents=True, exist_ok=True)
    out = args.out.resolve()
    # the model in the regulator's wiring, as the model bench runs it for its margin and step
    cores = {}
    for corner in corners:
        (out / corner).mkdir(parents=True, exist_ok=True)
        cores[corner] = bench.model_core(out / corner, read_model(args.runs / corner)[1])
    results = run_all(jobs(corners, inputs, out, cores), args.jobs)
    temperatures = {corner: inputs[corner][2] for corner in corners}
    text = report(corners, results, transistors, args.runs, args.steps, temperatures)
    text += "\n" + capacitance_report(corners, results, references)
    (args.out / "sweeps.md").write_text(text)
    print(text, end="")


if __name__ == "__main__":
    try:
        main()
    except ValueError as error:
        sys.exit(f"sweeps: {error}")
