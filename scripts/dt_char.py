#!/usr/bin/env python3
# ============================================================================
# dt_char.py  --  DTMOST unit characterization and core sizing
# ============================================================================

import argparse
import math
import os
import subprocess
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BENCH = os.path.join(ROOT, "benches", "blocks", "dt_char.sp")
RUN_DIR = os.path.join(ROOT, "build", "work", "core", "dt_char")
PLOT = os.path.join(ROOT, "doc", "dt_unit.png")

# Geometries in the order of the bench's units s1 to s5
GEOMETRIES = [
    {"name": "L0.5", "w": 500.0, "l": 0.5, "nf": 20},
    {"name": "L1",   "w": 250.0, "l": 1.0, "nf": 10},
    {"name": "L2",   "w": 128.0, "l": 2.0, "nf": 8},
    {"name": "L4",   "w": 64.0,  "l": 4.0, "nf": 4},
    {"name": "L10",  "w": 20.0,  "l": 10.0, "nf": 4},
]

TEMPS_C = [-20, -12.5, -5, 2.5, 10, 17.5, 25, 27, 32.5, 40, 47.5, 55, 62.5, 70,
           77.5, 85]
T_NOM = 27.0
KELVIN = 273.15
K_BOLTZMANN = 1.380649e-23
Q_ELECTRON = 1.602176634e-19

VREF_TARGET = 0.65
RATIO = 8
DENSITIES_NA_UM = [2.5, 5.0, 7.5, 10.0, 12.5, 15.0, 20.0, 30.0, 50.0]

# Kit threshold mismatch of pfet_01v8, mV um (vth0 term of the model)
AVT_PFET_MV_UM = 5.856


# ----------------------------------------------------------------------------
# Simulation
# ----------------------------------------------------------------------------

def run_bench(bench, run_dir):
    """Run the sweep deck in run_dir with one thread; fail on any error."""
    os.makedirs(run_dir, exist_ok=True)
    for name in os.listdir(run_dir):
        if name.startswith("dt_char_") and name.endswith(".dat"):
            os.remove(os.path.join(run_dir, name))
    with open(os.path.join(run_dir, ".spiceinit"), "w") as handle:
        handle.write("set num_threads=1\n")
    with open(os.path.join(run_dir, "ngspice.log"), "w") as log:
        result = subprocess.run(["ngspice", "-b", bench], cwd=run_dir,
                                stdout=log, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise RuntimeError(f"ngspice exited with {result.returncode}, "
                           f"see {run_dir}/ngspice.log")


def load_sweeps(run_dir):
    """Return {temp_C: (log10 density, VSG array [points, geometries])}."""
    sweeps = {}
    for temp in TEMPS_C:
        path = os.path.join(run_dir, f"dt_char_{temp:g}.dat")
        if not os.path.isfile(path):
            raise FileNotFoundError(f"missing sweep result {path}")
        data = np.loadtxt(path, skiprows=1)
        if data.ndim != 2 or data.shape[1] != 1 + len(GEOMETRIES) or len(data) < 20:
            raise ValueError(f"garbled sweep result {path}")
        if not np.all(np.isfinite(data)):
            raise ValueError(f"non-finite values in {path}")
        sweeps[temp] = (data[:, 0], data[:, 1:])
    return sweeps


# ----------------------------------------------------------------------------
# Analysis
# ----------------------------------------------------------------------------

def thermal_voltage(temp_c):
    return K_BOLTZMANN * (temp_c + KELVIN) / Q_ELECTRON


def vsg(sweeps, temp, index, density):
    """VSG of geometry index at temp and density (A/um), log interpolation."""
    log_density, values = sweeps[temp]
    x = math.log10(density)
    if x < log_density[0] or x > log_density[-1]:
        raise ValueError(f"density {density:.3g} A/um outside the sweep")
    return float(np.interp(x, log_density, values[:, index]))


def box_tc_ppm(values, temps):
    values = np.asarray(values)
    span = max(temps) - min(temps)
    return 1e6 * (values.max() - values.min()) / (values.mean() * span)


def core_curves(sweeps, index, density_nom):
    """VSG1 and dVSG (1 unit against 8 units) with a PTAT DTMOST current."""
    width = GEOMETRIES[index]["w"]
    temps = np.array(TEMPS_C, dtype=float)
    vsg1, dvsg = [], []
    for temp in TEMPS_C:
        density = density_nom * (temp + KELVIN) / (T_NOM + KELVIN)
        one = vsg(sweeps, temp, index, density)
        eight = vsg(sweeps, temp, index, density / RATIO)
        vsg1.append(one)
        dvsg.append(one - eight)
    del width
    return temps, np.array(vsg1), np.array(dvsg)


def best_ratio(temps, vsg1, dvsg):
    """R1/R2 that minimises the box TC of dVSG/R1 + VSG1/R2 (per unit R1)."""
    def tc_of(k):
        return box_tc_ppm(dvsg + k * vsg1, temps)

    grid = np.linspace(0.0, 0.5, 2001)
    tcs = [tc_of(k) for k in grid]
    centre = grid[int(np.argmin(tcs))]
    low, high = max(0.0, centre - 0.001), centre + 0.001
    for _ in range(60):
        a = low + (high - low) / 3
        b = high - (high - low) / 3
        if tc_of(a) < tc_of(b):
            high = b
        else:
            low = a
    k = 0.5 * (low + high)
    return k, tc_of(k)


def evaluate(sweeps, index, density_na_um):
    geometry = GEOMETRIES[index]
    density = density_na_um * 1e-9
    temps, vsg1, dvsg = core_curves(sweeps, index, density)
    k, tc = best_ratio(temps, vsg1, dvsg)
    nominal = TEMPS_C.index(T_NOM)
    idt = density * geometry["w"]
    r1 = dvsg[nominal] / idt
    r2 = r1 / k
    branch = idt + vsg1[nominal] / r2
    r3 = VREF_TARGET / branch
    n_ideality = dvsg[nominal] / (thermal_voltage(T_NOM) * math.log(RATIO))
    area = geometry["w"] * geometry["l"]
    sigma_pair = AVT_PFET_MV_UM / math.sqrt(area) * math.sqrt(1 + 1 / RATIO)
    return {
        "geometry": geometry["name"], "w": geometry["w"], "l": geometry["l"],
        "nf": geometry["nf"], "area": area, "density": density_na_um,
        "idt": idt, "vsg1": vsg1[nominal], "dvsg": dvsg[nominal],
        "n": n_ideality, "r2_r1": 1 / k, "tc": tc, "r1": r1, "r2": r2,
        "r3": r3, "branch": branch, "sigma_pair_mv": sigma_pair,
        "temps": temps, "vsg1_curve": vsg1, "dvsg_curve": dvsg, "k": k,
    }


# ----------------------------------------------------------------------------
# Report and plot
# ----------------------------------------------------------------------------

def print_table(results):
    header = (f"{'unit':6} {'W':>6} {'L':>5} {'nf':>3} {'nA/um':>6} {'IDT uA':>7} "
              f"{'VSG1':>6} {'dVSG mV':>8} {'n':>5} {'R2/R1':>6} {'boxTC':>6} "
              f"{'sig mV':>6}")
    print(header)
    for r in results:
        print(f"{r['geometry']:6} {r['w']:6.0f} {r['l']:5.1f} {r['nf']:3d} "
              f"{r['density']:6.1f} {r['idt'] * 1e6:7.2f} {r['vsg1']:6.3f} "
              f"{r['dvsg'] * 1e3:8.2f} {r['n']:5.2f} {r['r2_r1']:6.2f} "
              f"{r['tc']:6.1f} {r['sigma_pair_mv']:6.3f}")


def print_choice(choice):
    print()
    print(f"chosen unit {choice['geometry']}: W {choice['w']:g} um, "
          f"L {choice['l']:g} um, nf {choice['nf']}, {choice['density']:g} nA/um")
    print(f"IDT       = {choice['idt'] * 1e6:.3f} uA")
    print(f"VSG1      = {choice['vsg1']:.4f} V")
    print(f"dVSG      = {choice['dvsg'] * 1e3:.3f} mV")
    print(f"R1        = {choice['r1'] / 1e3:.2f} kohm")
    print(f"R2        = {choice['r2'] / 1e3:.2f} kohm")
    print(f"R3        = {choice['r3'] / 1e3:.2f} kohm")
    print(f"branch    = {choice['branch'] * 1e6:.3f} uA")
    print(f"box TC    = {choice['tc']:.1f} ppm/C")


def plot(sweeps, choice, densities, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    index = [g["name"] for g in GEOMETRIES].index(choice["geometry"])
    figure, (left, right) = plt.subplots(1, 2, figsize=(8, 3.2), dpi=80)
    for density in densities:
        temps, vsg1, _ = core_curves(sweeps, index, density * 1e-9)
        left.plot(temps, vsg1, marker=".", label=f"{density:g} nA/um")
    left.set_xlabel("T (C)")
    left.set_ylabel("VSG (V)")
    left.set_title(f"{choice['geometry']} unit, PTAT current", fontsize=9)
    left.legend(fontsize=7)
    left.grid(alpha=0.3)

    for density in densities:
        r = evaluate(sweeps, index, density)
        vref = r["dvsg_curve"] + r["k"] * r["vsg1_curve"]
        nominal = TEMPS_C.index(T_NOM)
        right.plot(r["temps"], 1e6 * (vref / vref[nominal] - 1), marker=".",
                   label=f"{density:g} nA/um, {r['tc']:.0f} ppm/C")
    right.set_xlabel("T (C)")
    right.set_ylabel("VREF / VREF(27 C) - 1 (ppm)")
    right.set_title("best R2/R1 at each density", fontsize=9)
    right.legend(fontsize=7)
    right.grid(alpha=0.3)
    figure.tight_layout()
    os.makedirs(os.path.dirname(path), exist_ok=True)
    figure.savefig(path)
    plt.close(figure)


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--unit", default="L1", help="chosen geometry name")
    parser.add_argument("--density", type=float, default=10.0,
                        help="chosen density in nA per um of width at 27 C")
    parser.add_argument("--no-run", action="store_true",
                        help="analyse the existing sweep results")
    parser.add_argument("--no-plot", action="store_true")
    args = parser.parse_args()

    if not args.no_run:
        run_bench(BENCH, RUN_DIR)
    sweeps = load_sweeps(RUN_DIR)

    results = [evaluate(sweeps, i, d) for i in range(len(GEOMETRIES))
               for d in DENSITIES_NA_UM]
    print_table(results)

    names = [g["name"] for g in GEOMETRIES]
    if args.unit not in names:
        raise SystemExit(f"unknown unit {args.unit}")
    choice = evaluate(sweeps, names.index(args.unit), args.density)
    print_choice(choice)

    if not args.no_plot:
        plot(sweeps, choice, [args.density / 2, args.density, args.density * 2],
             PLOT)
    return 0


if __name__ == "__main__":
    sys.exit(main())
