#!/usr/bin/env python3
# ============================================================================
# plot_datasheet.py  --  datasheet plots from signoff sim runs
# ============================================================================

import argparse
import os
import re
import sys
import tomllib

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from plot_ramp import leaf_sources, read_wave, source_note  # noqa: E402
from tc_bench import T_CAL, box_tc_ppm, read_sweep, read_values  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CONFIG = "signoff/dasrefcal.toml"
LIMITS = os.path.join(ROOT, "signoff", "dasrefcal.limits.toml")
CORNERS = "tt,ss_cold,ff_hot"
TRAMP_US = 10
DPI = 80


# ----------------------------------------------------------------------------
# Run folders
# ----------------------------------------------------------------------------

def run_folder(out, bench, corner, at=None):
    """The folder of one corner of a signoff sim run without mismatch, at one --at point."""
    name = corner + "".join(f"_{key}_{value}" for key, value in (at or {}).items())
    folder = os.path.join(out, "spec", bench, name)
    if not os.path.isdir(folder):
        raise FileNotFoundError(f"no {bench} run at {corner} under {out}")
    return folder


def read_log(folder, name):
    with open(os.path.join(folder, name)) as handle:
        return handle.read()


def corner_labels():
    """Supply and temperature of each locked corner."""
    with open(LIMITS, "rb") as handle:
        limits = tomllib.load(handle)
    return {corner["name"]: (corner["vdd"], corner["temp"])
            for corner in limits.get("corner", [])}


def caption(figure, note, command):
    figure.text(0.01, 0.01, f"{note[0].upper()}{note[1:]}.\nRun: {command}",
                fontsize=7, ha="left", va="bottom")


def sim_command(bench, corners, extra=""):
    return f"signoff sim {CONFIG} {bench} --corner {','.join(corners)} --samples 0{extra}"


# ----------------------------------------------------------------------------
# Curves
# ----------------------------------------------------------------------------

def read_curve(path):
    """Frequency and rejection columns of the psrr testbench's wrdata file."""
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] < 2 or len(data) < 3:
        raise ValueError(f"garbled curve {path}")
    freq, rejection = data[:, 0], data[:, 1]
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(rejection))):
        raise ValueError(f"{path} holds non-finite values")
    if np.any(np.diff(freq) <= 0):
        raise ValueError(f"{path} is not in rising frequency")
    return freq, rejection


def lowest_rejection(freq, rejection):
    """Lowest rejection over the sweep and its frequency."""
    index = int(np.argmin(rejection))
    return rejection[index], freq[index]


def rejection_at(freq, rejection, at):
    """Rejection at one frequency, interpolated on a log axis."""
    if not freq[0] <= at <= freq[-1]:
        raise ValueError(f"{at:g} Hz lies outside the sweep")
    return float(np.interp(np.log10(at), np.log10(freq), rejection))


# ----------------------------------------------------------------------------
# Plots
# ----------------------------------------------------------------------------

def plot_tc(out, corners, png):
    folders = [run_folder(out, "tc", corner) for corner in corners]
    labels = corner_labels()
    rows = []
    figure, axis = plt.subplots(figsize=(7, 4.4))
    for corner, folder in zip(corners, folders):
        temps, volts = read_sweep(os.path.join(folder, "tc_sweep.txt"))
        values = read_values(read_log(folder, "command.log"), ["code", "tc_ppm"])
        code = int(values["code"])
        tc = box_tc_ppm(temps, volts)
        if abs(tc - values["tc_ppm"]) > 0.01:
            raise ValueError(f"tc at {corner}: the sweep gives {tc:.3f} ppm/C, the log {values['tc_ppm']:.3f}")
        vdd, _ = labels[corner]
        axis.plot(temps, volts, marker="o", markersize=3,
                  label=f"{corner}, {vdd:g} V, code {code:06b}: {tc:.1f} ppm/C")
        rows.append((corner, code, tc, volts.min(), volts.max()))
    axis.axvline(T_CAL, color="grey", linestyle=":", linewidth=1)
    axis.set_xlabel("temperature (C)")
    axis.set_ylabel("VREF (V)")
    axis.set_title(f"VREF over temperature, code found at {T_CAL:g} C held")
    axis.grid(True)

    # Headroom above the curves keeps the legend off them
    low = min(row[3] for row in rows)
    high = max(row[4] for row in rows)
    axis.set_ylim(low - 0.1 * (high - low), high + 0.6 * (high - low))
    axis.legend(fontsize=8, loc="upper center")
    caption(figure, source_note(folders),
            sim_command("tc", corners))
    figure.tight_layout(rect=(0, 0.06, 1, 1))
    figure.savefig(png, dpi=DPI)
    plt.close(figure)
    return rows


def plot_psrr(out, corners, png):
    folders = [run_folder(out, "psrr", corner) for corner in corners]
    labels = corner_labels()
    rows = []
    figure, axis = plt.subplots(figsize=(7, 4.4))
    for corner, folder in zip(corners, folders):
        freq, rejection = read_curve(os.path.join(folder, "psrr_curve.txt"))
        printed = read_values(read_log(folder, "run.log"), ["psrr_db"])["psrr_db"]
        lowest, where = lowest_rejection(freq, rejection)
        vdd, temp = labels[corner]
        axis.semilogx(freq, rejection,
                      label=f"{corner}, {vdd:g} V, {temp:g} C: {printed:.1f} dB at 1 kHz")
        rows.append((corner, printed, rejection_at(freq, rejection, 1e3), lowest, where))
    axis.axvline(1e3, color="grey", linestyle=":", linewidth=1)
    axis.plot([1e3], [40], marker="^", color="black", linestyle="none", label="limit, 40 dB at 1 kHz")
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("PSRR (dB)")
    axis.set_title("Supply rejection, VDD to VREF, code 100000 held")
    axis.grid(True, which="both", linewidth=0.5)
    axis.legend(fontsize=8, loc="lower left")
    caption(figure, source_note(folders), sim_command("psrr", corners))
    figure.tight_layout(rect=(0, 0.06, 1, 1))
    figure.savefig(png, dpi=DPI)
    plt.close(figure)
    return rows


def plot_ramp_corners(out, corners, png):
    folders = [run_folder(out, "ramp", corner, {"tramp": f"{TRAMP_US}u"}) for corner in corners]
    labels = corner_labels()
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(7, 5.2))
    for corner, folder in zip(corners, folders):
        time_us, vref, done, cal, vdd = read_wave(os.path.join(folder, "ramp_wave.txt"))
        supply, temp = labels[corner]
        line, = top.plot(time_us, vref, label=f"{corner}, {supply:g} V, {temp:g} C")
        bottom.plot(time_us, cal, color=line.get_color(), label=f"cal, {corner}")
        bottom.plot(time_us, done, color=line.get_color(), linestyle="--", label=f"done, {corner}")
    top.set_ylabel("VREF (V)")
    top.set_ylim(0, 1.3)
    top.grid(True)
    top.legend(fontsize=8, loc="upper right")
    top.set_title(f"Power-up and calibration, {TRAMP_US} us supply ramp")
    bottom.set_ylabel("V")
    bottom.set_xlabel("time (us)")
    bottom.set_ylim(-0.1, 2.9)
    bottom.grid(True)
    bottom.legend(fontsize=7, loc="upper center", ncol=len(corners))
    caption(figure, source_note(folders), sim_command("ramp", corners, f" --at tramp={TRAMP_US}u"))
    figure.tight_layout(rect=(0, 0.06, 1, 1))
    figure.savefig(png, dpi=DPI)
    plt.close(figure)


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(description="datasheet plots from signoff sim run folders")
    parser.add_argument("out", help="folder holding the tc, psrr and ramp runs (--out of each signoff sim)")
    parser.add_argument("--corners", default=CORNERS)
    parser.add_argument("--doc", default=os.path.join(ROOT, "doc"))
    args = parser.parse_args()
    corners = args.corners.split(",")

    tc_rows = plot_tc(os.path.join(args.out, "tc"), corners, os.path.join(args.doc, "vref_temp.png"))
    psrr_rows = plot_psrr(os.path.join(args.out, "psrr"), corners, os.path.join(args.doc, "psrr.png"))
    plot_ramp_corners(os.path.join(args.out, "ramp"), corners, os.path.join(args.doc, "ramp_corners.png"))

    print(f"{'corner':10} {'code':>6} {'tc ppm/C':>9} {'VREF min':>9} {'VREF max':>9}")
    for corner, code, tc, low, high in tc_rows:
        print(f"{corner:10} {code:06b} {tc:9.2f} {low:9.5f} {high:9.5f}")
    print(f"{'corner':10} {'psrr_db':>8} {'1 kHz':>8} {'lowest':>8} {'at Hz':>10}")
    for corner, printed, at_1k, lowest, where in psrr_rows:
        print(f"{corner:10} {printed:8.2f} {at_1k:8.2f} {lowest:8.2f} {where:10.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
