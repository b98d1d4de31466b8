#!/usr/bin/env python3
"""Datasheet plots from the bench runs that `signoff run` leaves in build/signoff."""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import wrdata  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot", "ff_hot_high")


def source(runs):
    """'extracted core' or 'schematic', from the core netlist that the run simulated."""
    netlist = runs / "netlists" / "core.spice"
    if not netlist.is_file():
        raise SystemExit(f"plots: no core netlist in {runs}")
    return "extracted core" if "extracted" in netlist.read_text().splitlines()[0] else "schematic"


def run_folder(runs, bench, corner):
    folder = runs / "spec" / bench / corner
    if not folder.is_dir():
        raise SystemExit(f"plots: no run of {bench} at {corner} in {runs}")
    return folder


def psrr(runs, out):
    figure, axes = plt.subplots(figsize=(5, 3.2))
    for corner in CORNERS:
        freq, (supply, rail) = wrdata.complex_columns(run_folder(runs, "psrr", corner) / "psrr.txt", 2)
        axes.semilogx(freq, 20 * np.log10(np.abs(supply / rail)), label=corner)
    axes.axhline(40, color="grey", linestyle=":", linewidth=0.8)
    axes.set(xlabel="frequency (Hz)", ylabel="supply rejection (dB)", title=f"Supply rejection at 4 mA, {source(runs)}")
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend()
    figure.tight_layout()
    figure.savefig(out / "psrr.png", dpi=110)


def loop(runs, out):
    figure, (gain, phase) = plt.subplots(2, 1, figsize=(5, 4.5), sharex=True)
    for load in ("0ma", "4ma"):
        freq, traces = wrdata.complex_columns(run_folder(runs, "loop", "tt") / f"loop_{load}.txt", 8)
        for index, domain in enumerate(("none", "200 pF")):
            injected, sensed = traces[4 * index], traces[4 * index + 1]
            loop_gain = -sensed / injected
            label = f"{load.replace('ma', ' mA')}, domain {domain}"
            gain.semilogx(freq, 20 * np.log10(np.abs(loop_gain)), label=label)
            phase.semilogx(freq, np.degrees(np.unwrap(np.angle(loop_gain))), label=label)
    gain.set(ylabel="loop gain (dB)", title=f"Loop gain at tt, {source(runs)}")
    phase.set(xlabel="frequency (Hz)", ylabel="phase (deg)")
    for axes in (gain, phase):
        axes.grid(True, which="both", linewidth=0.3)
    gain.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(out / "loop.png", dpi=110)


def transient(runs, out, bench, record, columns, title):
    figure, axes = plt.subplots(figsize=(5, 3.2))
    for corner in CORNERS:
        time, traces = wrdata.read(run_folder(runs, bench, corner) / record, columns)
        rail = traces[1] if bench == "step" else traces[0]
        axes.plot(time * 1e6, rail, label=corner, linewidth=0.9)
    axes.set(xlabel="time (us)", ylabel="rail (V)", title=title)
    axes.grid(True, linewidth=0.3)
    axes.legend()
    figure.tight_layout()
    figure.savefig(out / f"{bench}.png", dpi=110)


def step(runs, out):
    transient(runs, out, "step", "step.dat", 3, f"0.5 to 4 mA load step, {source(runs)}")


def startup(runs, out):
    transient(runs, out, "startup", "startup.txt", 4, f"Start-up, 10 us supply ramp, {source(runs)}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--runs", type=Path, default=ROOT / "build" / "signoff" / "khoquietrail")
    parser.add_argument("--out", type=Path, default=ROOT / "doc" / "img")
    args = parser.parse_args()
    args.out.mkdir(parents=True, exist_ok=True)
    for plot in (psrr, loop, step, startup):
        plot(args.runs, args.out)


if __name__ == "__main__":
    main()
