#!/usr/bin/env python3
# ============================================================================
# plot_ramp.py  --  VREF, code and timing of the last ramp run
# ============================================================================

import glob
import os
import re
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
PLOTS = os.path.join(ROOT, "build", "run")


def read_wave(path):
    """Time in us, then VREF, done, cal and VDD, from the ramp testbench's wrdata file."""
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] < 8 or len(data) < 2:
        raise ValueError(f"garbled waveform file {path}")
    return data[:, 0] * 1e6, data[:, 1], data[:, 3], data[:, 5], data[:, 7]


def leaf_sources(cells_path):
    """Leaf name and 'extracted' or 'schematic', from the banners of a run's cells.spice."""
    with open(cells_path) as handle:
        text = handle.read()
    sources = {}
    for name, extracted in re.findall(r"(?m)^\* (\w+)(, extracted by Magic)?\s*$", text):
        if name.startswith("sky130_"):
            continue
        sources[name] = "extracted" if extracted else "schematic"
    if not sources:
        raise ValueError(f"{cells_path} names no cells")
    return sources


def source_note(folders):
    """Which leaves a set of runs simulated from their layout, for a caption."""
    found = [leaf_sources(os.path.join(folder, "cells.spice")) for folder in folders]
    if any(sources != found[0] for sources in found[1:]):
        raise ValueError("the runs do not simulate the same netlists")
    extracted = [name for name, kind in found[0].items() if kind == "extracted"]
    if not extracted:
        return "schematic"
    if len(extracted) == len(found[0]):
        return "extracted layout"
    return f"extracted core ({', '.join(extracted)} extracted, others schematic)"


def run_conditions(folder):
    """Corner, supply and temperature from the banner of a run's run.sp."""
    with open(os.path.join(folder, "run.sp")) as handle:
        banner = handle.readline()
    match = re.fullmatch(r"\* run at (\w+), ([\d.]+) V, (-?[\d.]+) C\s*", banner)
    if not match:
        raise ValueError(f"{folder}/run.sp does not start with the run banner")
    return match.group(1), float(match.group(2)), float(match.group(3))


def main():
    waves = glob.glob(os.path.join(ROOT, "build", "signoff", "**", "ramp_wave.txt"), recursive=True)
    if not waves:
        print("no ramp_wave.txt under build/signoff: run the ramp testbench first", file=sys.stderr)
        return 1
    path = max(waves, key=os.path.getmtime)
    folder = os.path.dirname(path)
    try:
        time_us, vref, done, cal, vdd = read_wave(path)
        corner, supply, temp = run_conditions(folder)
        note = source_note([folder])
    except (OSError, ValueError) as error:
        print(error, file=sys.stderr)
        return 1

    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(7, 5))
    top.plot(time_us, vref, label="VREF")
    top.set_ylabel("VREF (V)")
    top.set_ylim(0, 1.3)
    top.grid(True)
    bottom.plot(time_us, vdd, label="VDD")
    bottom.plot(time_us, cal, label="cal")
    bottom.plot(time_us, done, label="done")
    bottom.set_ylabel("V")
    bottom.set_xlabel("time (us)")
    bottom.legend(loc="center right")
    bottom.grid(True)
    top.set_title(f"Power-up and calibration at {corner}, {supply:g} V, {temp:g} C ({note})", fontsize=9)
    plot = os.path.join(PLOTS, f"ramp_{corner}.png")
    os.makedirs(PLOTS, exist_ok=True)
    figure.tight_layout()
    figure.savefig(plot, dpi=80)
    print(f"waveforms of {os.path.relpath(path, ROOT)} plotted in {os.path.relpath(plot, ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
