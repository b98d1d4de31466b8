#!/usr/bin/env python3
"""Builds the gm/ID tables from ngspice DC sweeps of the kit's devices."""

import argparse
import os
import re
import subprocess
import sys
import tempfile
import time
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from design import gmid  # noqa: E402
from measure import wrdata  # noqa: E402

CORNERS = {
    "tt": ("tt", 27.0),
    "ss_cold": ("ss", -10.0),
    "ff_hot": ("ff", 85.0),
}

VSB = (0.0, 0.2, 0.4, 0.6, 0.8, 1.0, 1.2)
VDS_1V8 = (0.05, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.8, 1.0, 1.2, 1.5, 1.8)
VDS_3V3 = (0.05, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 1.0, 1.2, 1.5, 2.0, 2.5, 3.3)

# drain and source diffusion length of a single finger, for ad, as, pd and ps
DIFFUSION = 0.29

# instance values saved from ngspice, per length
RAW = ("id", "gm", "gds", "gmbs", "cgg", "cgs", "cgd", "cdb", "csb", "capbd", "capbs", "cgso", "cgdo", "cgbo")

TIMEOUT = 600


@dataclass(frozen=True)
class Device:
    name: str
    polarity: int
    width: float
    lengths: tuple
    vgs_start: float
    vgs_stop: float
    vds: tuple
    vsb: tuple = VSB
    vgs_step: float = 0.01

    @property
    def model(self):
        return "sky130_fd_pr__" + self.name

    @property
    def vgs(self):
        count = round((self.vgs_stop - self.vgs_start) / self.vgs_step) + 1
        return np.round(self.vgs_start + self.vgs_step * np.arange(count), 9)


# values per micrometre hold for fingers of the reference width. The kit's models are binned in W,
# and a 3.5 um finger of nfet_01v8 carries about 7% less current per micrometre than a 5 um one.
# the native device has models for L of 0.5 to 0.908 um and fingers of 0.42 to 101 um
DEVICES = {
    "nfet_01v8": Device("nfet_01v8", 1, 5.0, (0.15, 0.25, 0.5, 1, 2, 4, 8), 0.0, 1.8, VDS_1V8),
    "pfet_01v8": Device("pfet_01v8", -1, 5.0, (0.15, 0.25, 0.5, 1, 2, 4, 8), 0.0, 1.8, VDS_1V8),
    "pfet_01v8_lvt": Device("pfet_01v8_lvt", -1, 5.0, (0.35, 0.5, 1, 2, 4, 8), 0.0, 1.8, VDS_1V8),
    "nfet_03v3_nvt": Device("nfet_03v3_nvt", 1, 10.0, (0.5, 0.6, 0.7, 0.8, 0.9), -0.8, 3.3, VDS_3V3),
}


class SweepError(RuntimeError):
    pass


def model_library():
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise SweepError("PDK_ROOT is not set, so the kit's model library cannot be found")
    library = Path(pdk_root) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    if not library.is_file():
        raise SweepError(f"{library}: no such model library")
    return library


def deck(device, section, temperature, library):
    sign = device.polarity
    area = device.width * DIFFUSION
    perimeter = 2 * (device.width + DIFFUSION)
    lines = [
        f"gm/ID sweep of {device.model}",
        f".lib {library} {section}",
        f".temp {temperature:g}",
        "vg g 0 0",
        "vd d 0 0",
        "vb b 0 0",
    ]
    for index, length in enumerate(device.lengths):
        lines.append(
            f"xm{index} d g 0 b {device.model} l={length:g} w={device.width:g} "
            f"ad={area:g} as={area:g} pd={perimeter:g} ps={perimeter:g}"
        )

    lines += [".control", "set num_threads=1"]
    for index in range(len(device.lengths)):
        lines.append("save " + " ".join(vector(device, index, name) for name in RAW))

    # one dc sweep of VGS for every (VSB, VDS) pair, one file per length
    run = 0
    for vsb in device.vsb:
        for vds in device.vds:
            lines += [
                f"alter vb dc = {-sign * vsb:g}",
                f"alter vd dc = {sign * vds:g}",
                f"dc vg {sign * device.vgs_start:g} {sign * device.vgs_stop:g} {sign * device.vgs_step:g}",
            ]
            for index in range(len(device.lengths)):
                names = " ".join(vector(device, index, name) for name in RAW)
                lines.append(f"wrdata run{run}_{index}.txt {names}")
            lines.append("destroy all")
            run += 1
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines)


def vector(device, index, name):
    return f"@m.xm{index}.m{device.model}[{name}]"


def sweep(device_name, corner, folder, ngspice, library):
    device = DEVICES[device_name]
    section, temperature = CORNERS[corner]
    label = f"{device_name} at {corner}"
    started = time.monotonic()

    with tempfile.TemporaryDirectory(prefix=f"gmid_{corner}_{device_name}_") as work:
        work = Path(work)
        (work / "sweep.sp").write_text(deck(device, section, temperature, library))
        try:
            result = subprocess.run(
                [ngspice, "-b", "sweep.sp"],
                cwd=work,
                capture_output=True,
                text=True,
                timeout=TIMEOUT,
            )
        except FileNotFoundError:
            raise SweepError(f"{label}: ngspice not found as {ngspice!r}") from None
        except subprocess.TimeoutExpired:
            raise SweepError(f"{label}: ngspice ran past {TIMEOUT} s") from None
        log = result.stdout + result.stderr
        (work / "sweep.log").write_text(log)
        if result.returncode != 0:
            raise SweepError(f"{label}: ngspice exited with {result.returncode}\n{tail(log)}")
        errors = [line for line in log.splitlines() if re.search(r"\berror\b", line, re.IGNORECASE)]
        if errors:
            raise SweepError(f"{label}: ngspice reported errors\n" + "\n".join(errors[:10]))
        if f"TEMP = {temperature:.6f}" not in log:
            raise SweepError(f"{label}: ngspice did not run at {temperature:g} C\n{tail(log)}")

        table = collect(device, work, label)

    gmid.save(
        folder / corner / f"{device_name}.npz",
        device=device_name,
        corner=corner,
        width=device.width,
        grids={"length": device.lengths, "vds": device.vds, "vsb": device.vsb, "vgs": device.vgs},
        quantities=table,
        model=device.model,
        section=section,
        temperature=temperature,
        diffusion=DIFFUSION,
        polarity=device.polarity,
    )
    grid = f"{len(device.lengths)} L x {len(device.vds)} VDS x {len(device.vsb)} VSB x {device.vgs.size} VGS"
    return f"{label}: {grid} in {time.monotonic() - started:.1f} s"


def collect(device, work, label):
    shape = (len(device.lengths), len(device.vds), len(device.vsb), device.vgs.size)
    raw = {name: np.empty(shape) for name in RAW}
    run = 0
    for k in range(len(device.vsb)):
        for j in range(len(device.vds)):
            for i in range(len(device.lengths)):
                path = work / f"run{run}_{i}.txt"
                try:
                    x, traces = wrdata.read(path, len(RAW))
                except wrdata.DataError as error:
                    raise SweepError(f"{label}: ngspice wrote no usable sweep: {error}") from None
                if x.size != device.vgs.size or not np.allclose(device.polarity * x, device.vgs, atol=1e-6):
                    raise SweepError(
                        f"{label}: sweep at VSB = {device.vsb[k]:g} V, VDS = {device.vds[j]:g} V stopped "
                        f"after {x.size} of {device.vgs.size} VGS points"
                    )
                for name, trace in zip(RAW, traces):
                    raw[name][i, j, k] = trace
            run += 1

    # ngspice reports Maxwell coefficients without overlap or junction parts, so add them
    table = {
        "id": np.abs(raw["id"]),
        "gm": raw["gm"],
        "gds": raw["gds"],
        "gmb": raw["gmbs"],
        "cgg": raw["cgg"] + raw["cgso"] + raw["cgdo"] + raw["cgbo"],
        "cgs": raw["cgso"] - raw["cgs"],
        "cgd": raw["cgdo"] - raw["cgd"],
        "cdb": raw["capbd"] - raw["cdb"],
        "csb": raw["capbs"] - raw["csb"],
    }
    if not np.any(table["id"] > 0):
        raise SweepError(f"{label}: no drain current anywhere in the sweep")
    return {name: values / device.width for name, values in table.items()}


def tail(log, count=20):
    return "\n".join(log.strip().splitlines()[-count:])


def main(argv=None):
    parser = argparse.ArgumentParser(description="Build the gm/ID tables from ngspice sweeps.")
    parser.add_argument("--out", type=Path, default=gmid.DEFAULT_FOLDER, help="table folder (default build/gmid)")
    parser.add_argument("--jobs", type=int, default=3, help="parallel ngspice runs (default 3)")
    parser.add_argument("--device", action="append", choices=sorted(DEVICES), help="sweep only these devices")
    parser.add_argument("--corner", action="append", choices=sorted(CORNERS), help="sweep only these corners")
    parser.add_argument("--ngspice", default="ngspice", help="simulator command (default ngspice)")
    arguments = parser.parse_args(argv)
    if arguments.jobs < 1:
        parser.error("--jobs must be at least 1")

    devices = arguments.device or list(DEVICES)
    corners = arguments.corner or list(CORNERS)
    started = time.monotonic()
    failures = []
    try:
        library = model_library()
        with ProcessPoolExecutor(max_workers=arguments.jobs) as pool:
            futures = {
                (device, corner): pool.submit(sweep, device, corner, arguments.out, arguments.ngspice, library)
                for corner in corners
                for device in devices
            }
            for (device, corner), future in futures.items():
                try:
                    print(future.result(), flush=True)
                except (SweepError, ValueError) as error:
                    failures.append(str(error))
    except SweepError as error:
        failures.append(str(error))

    if failures:
        for failure in failures:
            print(f"gmid_sweep: error: {failure}", file=sys.stderr)
        return 1
    print(f"gm/ID tables in {arguments.out}, {time.monotonic() - started:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
