#!/usr/bin/env python3
# ============================================================================
# trim.py  --  model trim characteristic over all 64 codes
# ============================================================================

import argparse
import os
import sys

import numpy as np

if __package__ in (None, ""):
    sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
    __package__ = "model"

from model import core, fits  # noqa: E402


def characteristic(fit):
    """Input offset and VREF at every code, at the corner's temperature."""
    blocks = fits.blocks_at(fit, fit["corner"]["index"])
    point = core.solve(blocks, core.CODES)
    return blocks, point["vos"], point["vref"]


def main():
    parser = argparse.ArgumentParser(description="Model trim characteristic over all codes")
    parser.add_argument("fits", nargs="+", help="model_fit.json of model testbench runs")
    parser.add_argument("--plot", help="PNG of VREF against code")
    args = parser.parse_args()

    curves = []
    for path in args.fits:
        fit = fits.load(path)
        blocks, offset, vref = characteristic(fit)
        corner = fit["corner"]
        steps = np.diff(offset)
        code = int(core.search(blocks))
        curves.append((corner["name"], vref))
        print(f"{corner['name']} ({corner['temp']:g} C, {corner['vdd']:g} V): offset at the input "
              f"{1e3 * offset[0]:.2f} to {1e3 * offset[-1]:.2f} mV, step {1e3 * steps.mean():.3f} mV "
              f"(min {1e3 * steps.min():.3f}, max {1e3 * steps.max():.3f}), VREF {1e3 * vref[0]:.1f} to "
              f"{1e3 * vref[-1]:.1f} mV, {1e3 * np.mean(np.diff(vref)):.3f} mV per code, code found {code:06b}")
        print("  code  offset_mv  vref_mv")
        for value in (0, 1, 15, 16, 30, 31, 32, 33, 47, 48, 62, 63):
            print(f"  {value:4d}  {1e3 * offset[value]:9.3f}  {1e3 * vref[value]:8.3f}")

    if args.plot:
        import matplotlib
        matplotlib.use("Agg")
        import matplotlib.pyplot as plt

        figure, axis = plt.subplots(figsize=(5.0, 3.0))
        for name, vref in curves:
            axis.plot(core.CODES, 1e3 * vref, marker=".", markersize=3, linewidth=0.8, label=name)
        axis.set_xlabel("trim code", fontsize=9)
        axis.set_ylabel("VREF (mV)", fontsize=9)
        axis.set_title("Model trim characteristic, cal low, code held", fontsize=9)
        axis.tick_params(labelsize=8)
        axis.legend(fontsize=8)
        figure.tight_layout()
        figure.savefig(args.plot, dpi=90)
        print(f"plot written to {args.plot}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
