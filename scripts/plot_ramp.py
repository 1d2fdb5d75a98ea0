#!/usr/bin/env python3
# ============================================================================
# plot_ramp.py  --  VREF, code and timing of the last ramp run
# ============================================================================

import glob
import os
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
PLOT = os.path.join(ROOT, "build", "run", "ramp_tt.png")


def read_wave(path):
    """Time in us, then VREF, done, cal and VDD, from the ramp testbench's wrdata file."""
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] < 8 or len(data) < 2:
        raise ValueError(f"garbled waveform file {path}")
    return data[:, 0] * 1e6, data[:, 1], data[:, 3], data[:, 5], data[:, 7]


def main():
    waves = glob.glob(os.path.join(ROOT, "build", "signoff", "**", "ramp_wave.txt"), recursive=True)
    if not waves:
        print("no ramp_wave.txt under build/signoff: run the ramp testbench first", file=sys.stderr)
        return 1
    path = max(waves, key=os.path.getmtime)
    try:
        time_us, vref, done, cal, vdd = read_wave(path)
    except ValueError as error:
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
    top.set_title("Power-up and calibration at tt (schematic)")
    os.makedirs(os.path.dirname(PLOT), exist_ok=True)
    figure.tight_layout()
    figure.savefig(PLOT, dpi=80)
    print(f"waveforms of {os.path.relpath(path, ROOT)} plotted in {os.path.relpath(PLOT, ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
