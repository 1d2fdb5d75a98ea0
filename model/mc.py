#!/usr/bin/env python3
# ============================================================================
# mc.py  --  model Monte Carlo of VREF and tc over mismatch
# ============================================================================

import argparse
import os
import sys

import numpy as np

if __package__ in (None, ""):
    sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
    __package__ = "model"

from model import core, fits, spread  # noqa: E402


def parts(fit, count, seed):
    """VREF at code 100000 and after the 27 C search, and tc, for count parts."""
    k = fit["corner"]["index"]
    blocks = fits.blocks_at(fit, k)
    nominal = core.solve(blocks, core.MIDSCALE)
    sample = spread.draw(fit, blocks, nominal, count, seed)
    terms = spread.sample_terms(sample, blocks, blocks)
    before = core.solve(blocks, np.full(count, core.MIDSCALE), terms)["vref"]
    code = core.search(blocks, terms["vos"])
    after = core.solve(blocks, code, terms)["vref"]
    _, temps, vref = spread.temperature_sweep(fit, sample)
    return before, after, code, spread.box_tc(temps, vref)


def summary(name, values, unit):
    return (f"{name:<28} mean {np.mean(values):9.3f}  sigma {np.std(values, ddof=1):7.3f}  "
            f"min {np.min(values):9.3f}  max {np.max(values):9.3f}  {unit}")


def plot(before, after, path, title):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(1, 2, figsize=(7.0, 2.6), sharey=True)
    for axis, values, label in ((axes[0], before, "code 100000"), (axes[1], after, "after calibration")):
        axis.hist(values, bins=50, color="0.35")
        axis.set_title(f"{label}: sigma {np.std(values, ddof=1):.2f} mV", fontsize=9)
        axis.set_xlabel("VREF (mV)", fontsize=9)
        axis.tick_params(labelsize=8)
    axes[0].set_ylabel("parts", fontsize=9)
    figure.suptitle(title, fontsize=9)
    figure.tight_layout()
    figure.savefig(path, dpi=90)


def main():
    parser = argparse.ArgumentParser(description="Model Monte Carlo of VREF and tc")
    parser.add_argument("fit", help="model_fit.json of a model testbench run")
    parser.add_argument("--parts", type=int, default=5000)
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--plot", help="histogram PNG")
    args = parser.parse_args()

    fit = fits.load(args.fit)
    before, after, code, tc = parts(fit, args.parts, args.seed)
    before, after = 1e3 * before, 1e3 * after
    corner = fit["corner"]
    print(f"model Monte Carlo, {args.parts} parts, seed {args.seed}, corner {corner['name']} "
          f"({corner['temp']:g} C, {corner['vdd']:g} V), fitted from {args.fit}")
    print(summary("VREF at code 100000", before, "mV"))
    print(summary("VREF after calibration", after, "mV"))
    print(summary("code found", code, ""))
    print(summary("tc, 27 C code held", tc, "ppm/C"))
    print(f"parts with tc above 80 ppm/C: {np.count_nonzero(tc > 80)}, above 40 ppm/C: {np.count_nonzero(tc > 40)}")
    if args.plot:
        plot(before, after, args.plot, f"Model, {args.parts} parts, {corner['name']}, {corner['temp']:g} C")
        print(f"histogram written to {args.plot}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
