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
    {"name": "L0.5", "w": 500.0, "l": 0.5,  "nf": 20},
    {"name": "L1",   "w": 250.0, "l": 1.0,  "nf": 10},
    {"name": "L2",   "w": 128.0, "l": 2.0,  "nf": 8},
    {"name": "L4",   "w": 64.0,  "l": 4.0,  "nf": 4},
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

# Selection limits
MIN_AREA_UM2 = 250.0
IDT_RANGE    = (2.0e-6, 3.0e-6)
BRANCH_RANGE = (4.0e-6, 5.5e-6)
IDT_STEP     = 0.05e-6

# Kit threshold mismatch of pfet_01v8, mV um (vth0 term of the model)
AVT_PFET_MV_UM = 5.856

# res_high_po body of the kit: temperature coefficients (reference 30 C) and
# sheet resistance of each process corner against typical
RES_TC1   = 0.514e-3
RES_TC2   = 0.122e-5
RES_TNOM  = 30.0
RES_SHEET = {"tt": 1.0, "ss": 370.0 / 325.0, "ff": 277.0 / 325.0}


# ----------------------------------------------------------------------------
# Simulation
# ----------------------------------------------------------------------------

def run_bench(corner):
    """Run the sweep deck at one process corner with one thread."""
    run_dir = os.path.join(RUN_DIR, corner)
    os.makedirs(run_dir, exist_ok=True)
    for name in os.listdir(run_dir):
        if name.startswith("dt_char_") and name.endswith(".dat"):
            os.remove(os.path.join(run_dir, name))

    with open(BENCH) as handle:
        deck = handle.read()
    lib_line = "sky130.lib.spice tt\n"
    if lib_line not in deck:
        raise ValueError(f"{BENCH} has no typical .lib line")
    with open(os.path.join(run_dir, "dt_char.sp"), "w") as handle:
        handle.write(deck.replace(lib_line, f"sky130.lib.spice {corner}\n"))
    with open(os.path.join(run_dir, ".spiceinit"), "w") as handle:
        handle.write("set num_threads=1\n")

    with open(os.path.join(run_dir, "ngspice.log"), "w") as log:
        result = subprocess.run(["ngspice", "-b", "dt_char.sp"], cwd=run_dir,
                                stdout=log, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise RuntimeError(f"ngspice exited with {result.returncode}, "
                           f"see {run_dir}/ngspice.log")


def load_sweeps(corner):
    """Return {temp_C: (log10 density, VSG array [points, geometries])}."""
    sweeps = {}
    for temp in TEMPS_C:
        path = os.path.join(RUN_DIR, corner, f"dt_char_{temp:g}.dat")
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


def resistor_scale(temp_c):
    """R(T) / R(27 C) of the res_high_po body."""
    def relative(t):
        return 1 + RES_TC1 * (t - RES_TNOM) + RES_TC2 * (t - RES_TNOM) ** 2
    return relative(temp_c) / relative(T_NOM)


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


def core_curves(sweeps, index, density_nom, r1_density=None):
    """VSG1 and dVSG (1 unit against 8 units) at A = B.

    The DTMOST current is dVSG / R1 at every temperature, R1 carrying the
    kit's temperature coefficient; it is found by fixed-point iteration from a
    PTAT start. R1 (ohm um) is set at 27 C unless given.
    """
    if r1_density is None:
        r1_density = (vsg(sweeps, T_NOM, index, density_nom)
                      - vsg(sweeps, T_NOM, index, density_nom / RATIO)) / density_nom
    temps = np.array(TEMPS_C, dtype=float)
    vsg1, dvsg = [], []
    for temp in TEMPS_C:
        density = density_nom * (temp + KELVIN) / (T_NOM + KELVIN)
        for _ in range(6):
            one = vsg(sweeps, temp, index, density)
            eight = vsg(sweeps, temp, index, density / RATIO)
            density = (one - eight) / (r1_density * resistor_scale(temp))
        vsg1.append(one)
        dvsg.append(one - eight)
    return temps, np.array(vsg1), np.array(dvsg)


def best_ratio(temps, vsg1, dvsg):
    """R1/R2 that minimises the box TC of dVSG/R1 + VSG1/R2 (per unit R1)."""
    def tc_of(k):
        return box_tc_ppm(dvsg + k * vsg1, temps)

    grid = np.linspace(0.0, 0.5, 2001)
    centre = grid[int(np.argmin([tc_of(k) for k in grid]))]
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


def evaluate(corners, index, density_na_um):
    """Size the core at typical; box TC at every corner with those resistors."""
    geometry = GEOMETRIES[index]
    density = density_na_um * 1e-9
    temps, vsg1, dvsg = core_curves(corners["tt"], index, density)
    k, tc = best_ratio(temps, vsg1, dvsg)
    nominal = TEMPS_C.index(T_NOM)
    idt = density * geometry["w"]
    r1 = dvsg[nominal] / idt
    r2 = r1 / k
    branch = idt + vsg1[nominal] / r2
    r3 = VREF_TARGET / branch

    tc_corner = {"tt": tc}
    for corner, sweeps in corners.items():
        if corner != "tt":
            r1_density = r1 * RES_SHEET[corner] * geometry["w"]
            _, one, delta = core_curves(sweeps, index, density / RES_SHEET[corner],
                                        r1_density)
            tc_corner[corner] = box_tc_ppm(delta + k * one, temps)

    n_ideality = dvsg[nominal] / (thermal_voltage(T_NOM) * math.log(RATIO))
    area = geometry["w"] * geometry["l"]
    sigma_pair = AVT_PFET_MV_UM / math.sqrt(area) * math.sqrt(1 + 1 / RATIO)
    return {
        "geometry": geometry["name"], "w": geometry["w"], "l": geometry["l"],
        "nf": geometry["nf"], "area": area, "density": density_na_um,
        "idt": idt, "vsg1": vsg1[nominal], "dvsg": dvsg[nominal],
        "n": n_ideality, "r2_r1": 1 / k, "tc": tc, "r1": r1, "r2": r2,
        "r3": r3, "branch": branch, "sigma_pair_mv": sigma_pair,
        "tc_corner": tc_corner, "tc_worst": max(tc_corner.values()),
        "temps": temps, "vsg1_curve": vsg1, "dvsg_curve": dvsg, "k": k,
    }


def choose(corners):
    """Lowest worst-corner box TC inside the selection limits."""
    best = None
    for index, geometry in enumerate(GEOMETRIES):
        if geometry["w"] * geometry["l"] < MIN_AREA_UM2:
            continue
        for idt in np.arange(IDT_RANGE[0], IDT_RANGE[1] + IDT_STEP / 2, IDT_STEP):
            r = evaluate(corners, index, 1e9 * idt / geometry["w"])
            if not BRANCH_RANGE[0] <= r["branch"] <= BRANCH_RANGE[1]:
                continue
            if best is None or r["tc_worst"] < best["tc_worst"]:
                best = r
    if best is None:
        raise RuntimeError("no unit meets the selection limits")
    return best


# ----------------------------------------------------------------------------
# Report and plot
# ----------------------------------------------------------------------------

def print_table(results):
    print(f"{'unit':6} {'W':>6} {'L':>5} {'nf':>3} {'nA/um':>6} {'IDT uA':>7} "
          f"{'VSG1':>6} {'dVSG mV':>8} {'n':>5} {'R2/R1':>6} {'TC tt':>6} "
          f"{'TC ss':>6} {'TC ff':>6} {'sig mV':>6}")
    for r in results:
        print(f"{r['geometry']:6} {r['w']:6.0f} {r['l']:5.1f} {r['nf']:3d} "
              f"{r['density']:6.2f} {r['idt'] * 1e6:7.2f} {r['vsg1']:6.3f} "
              f"{r['dvsg'] * 1e3:8.2f} {r['n']:5.2f} {r['r2_r1']:6.2f} "
              f"{r['tc_corner']['tt']:6.1f} {r['tc_corner']['ss']:6.1f} "
              f"{r['tc_corner']['ff']:6.1f} {r['sigma_pair_mv']:6.3f}")


def print_choice(choice):
    print()
    print(f"chosen unit {choice['geometry']}: W {choice['w']:g} um, "
          f"L {choice['l']:g} um, nf {choice['nf']}, "
          f"{choice['density']:.2f} nA/um")
    print(f"IDT        = {choice['idt'] * 1e6:.3f} uA")
    print(f"VSG1       = {choice['vsg1']:.4f} V")
    print(f"dVSG       = {choice['dvsg'] * 1e3:.3f} mV")
    print(f"n          = {choice['n']:.3f}")
    print(f"R1         = {choice['r1'] / 1e3:.2f} kohm")
    print(f"R2         = {choice['r2'] / 1e3:.2f} kohm")
    print(f"R3         = {choice['r3'] / 1e3:.2f} kohm")
    print(f"R2/R1      = {choice['r2_r1']:.3f}")
    print(f"branch     = {choice['branch'] * 1e6:.3f} uA")
    for corner, tc in choice["tc_corner"].items():
        print(f"box TC {corner} = {tc:.1f} ppm/C")
    print(f"sigma dVSG = {choice['sigma_pair_mv']:.3f} mV")


def plot(corners, choice, densities, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    index = [g["name"] for g in GEOMETRIES].index(choice["geometry"])
    nominal = TEMPS_C.index(T_NOM)
    figure, (left, right) = plt.subplots(1, 2, figsize=(8, 3.2), dpi=80)
    for density in densities:
        r = evaluate(corners, index, density)
        vref = r["dvsg_curve"] + r["k"] * r["vsg1_curve"]
        label = f"{density:.1f} nA/um"
        left.plot(r["temps"], r["vsg1_curve"], marker=".", label=label)
        right.plot(r["temps"], 1e6 * (vref / vref[nominal] - 1), marker=".",
                   label=f"{label}, {r['tc']:.0f} ppm/C")

    left.set_xlabel("T (C)")
    left.set_ylabel("VSG (V)")
    left.set_title(f"{choice['geometry']} unit, IDT = dVSG / R1", fontsize=9)
    left.legend(fontsize=7)
    left.grid(alpha=0.3)
    right.set_xlabel("T (C)")
    right.set_ylabel("VREF / VREF(27 C) - 1 (ppm)")
    right.set_title("best R2/R1 at each density, typical", fontsize=9)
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
    parser = argparse.ArgumentParser(
        description="DTMOST unit characterization and core sizing")
    parser.add_argument("--no-run", action="store_true",
                        help="analyse the existing sweep results")
    parser.add_argument("--no-plot", action="store_true")
    args = parser.parse_args()

    if not args.no_run:
        for corner in RES_SHEET:
            run_bench(corner)
    corners = {corner: load_sweeps(corner) for corner in RES_SHEET}

    results = [evaluate(corners, i, d) for i in range(len(GEOMETRIES))
               for d in DENSITIES_NA_UM]
    print_table(results)

    choice = choose(corners)
    print_choice(choice)

    if not args.no_plot:
        density = choice["density"]
        plot(corners, choice, [density / 2, density, density * 2], PLOT)
    return 0


if __name__ == "__main__":
    sys.exit(main())
