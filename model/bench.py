#!/usr/bin/env python3
# ============================================================================
# bench.py  --  model testbench: block fits, model, whole analog circuit
# ============================================================================

import os
import sys

import numpy as np

if __package__ in (None, ""):
    sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
    __package__ = "model"

from model import core, fits, netlist, noise, runs, spread  # noqa: E402

RESISTOR_NODES = {"va": 0.7, "vb": 0.7, "vc": 0.63, "vref": 0.65}
NOISE_BAND = (0.1, 1e6)
NOISE_SPOTS = {"noise_1hz_uv": 1.0, "noise_1khz_uv": 1e3, "noise_100khz_uv": 1e5}
NOISE_LISTED = 5


# ----------------------------------------------------------------------------
# Whole analog circuit
# ----------------------------------------------------------------------------

def analog_deck(header, cells, code, point, noise_file=None):
    """The whole-circuit deck; noise_file, when given, gets the noise1 plot."""
    bits = " ".join("hi" if (code >> bit) & 1 else "lo" for bit in range(core.BITS))
    nodeset = (f"v(vg)={float(point['vg']):.6f} v(xdut.a)={float(point['va']):.6f} "
               f"v(xdut.b)={float(point['vb']):.6f} v(xdut.xcore.c)={float(point['vc']):.6f} "
               f"v(vref)={float(point['vref']):.6f}")
    lines = ""
    if noise_file:
        low, high = NOISE_BAND
        lines = "\n".join([f"noise v(vref) vsup dec 20 {low:g} {high:g} 1",
                           "let onoise_total_uv = 1e6 * onoise_total", "print onoise_total_uv",
                           "setplot noise1", "set filetype=ascii", f"write {noise_file} all"])
    return runs.fill("analog", {"header": header, "netlist": cells, "std_cells": runs.STD_CELLS,
                                "top": runs.TOP, "bits": bits, "nodeset": nodeset, "noise": lines})


def transistor_run(folder, header, cells, code, point, noise_file=None):
    name = f"analog_{code}"
    log = runs.run_ngspice(analog_deck(header, cells, code, point, noise_file), name, folder)
    names = ["vref_op", "vg_op", "a_op", "b_op", "c_op", "ok_op"] + (["onoise_total_uv"] if noise_file else [])
    values = dict(zip(names, runs.need(runs.read_printed(log, "|".join(names)), names)))
    if values["ok_op"] < 0.5 * float(os.environ.get("SIGNOFF_VDD", 1.8)):
        raise runs.SimulationError(f"{name}: core_ok is low, the operating point is not the working one")
    if noise_file:
        values["noise"] = noise.read_noise(os.path.join(folder, noise_file), 1e-6 * values["onoise_total_uv"],
                                           tuple(NOISE_SPOTS.values()))
    return values


def noise_lines(result, count=NOISE_LISTED):
    """Comment lines naming the largest contributors of a noise breakdown."""
    lines = [f"largest noise contributors, uV rms (thermal / flicker), of {1e6 * result['rms']:.1f} in all:"]
    for row in result["devices"][:count]:
        name = row["name"][len("xdut."):] if row["name"].startswith("xdut.") else row["name"]
        lines.append(f"  {name:<28} {1e6 * row['rms']:6.1f} ({1e6 * row['thermal']:.1f} / "
                     f"{1e6 * row['flicker']:.1f})")
    return lines


def worst_error(errors):
    """Largest error magnitude of a set of signed errors."""
    errors = np.asarray(errors, dtype=float)
    if errors.size == 0 or not np.all(np.isfinite(errors)):
        raise ValueError("model errors must be finite and at least one")
    return float(np.max(np.abs(errors)))


# ----------------------------------------------------------------------------
# Model
# ----------------------------------------------------------------------------

def fit_blocks(folder, header, cells, corner_temp, vdd):
    temps = fits.temperatures(corner_temp)
    corner = temps.index(float(corner_temp))
    subckts = netlist.read_subckts(cells, runs.ERROR_AMP)
    fit = {"temps": temps, "corner": {"index": corner, "temp": float(corner_temp), "vdd": vdd,
                                      "name": os.environ.get("SIGNOFF_CORNER", "")}}

    fit["drawn"] = fits.drawn_ratios(subckts)
    fit["dt"] = fits.simulate_dt(folder, header, cells, subckts, temps, corner)
    fit["resistors"] = fits.simulate_resistors(folder, header, cells, RESISTOR_NODES, temps)

    # drawn mirror ratios and no offset place the mirror drains
    nodes = []
    for k in range(len(temps)):
        point = core.solve(fits.design_blocks(fit, k), core.MIDSCALE)
        nodes.append({name: float(point[name]) for name in ("va", "vb", "vref")})
    fit["mirror"] = fits.simulate_mirror(folder, header, cells, subckts, temps, nodes, corner, vdd)

    # fitted mirror and no offset place the amplifier
    points = []
    for k in range(len(temps)):
        point = core.solve(fits.blocks_at(fit, k), core.MIDSCALE)
        gate = float(point["vg"])
        mirror = fit["mirror"]
        points.append({"va": float(point["va"]), "vg": gate,
                       "amp": float(core.interp(gate, mirror["gate"], mirror["amp"][k])),
                       "dac": float(core.interp(gate, mirror["gate"], mirror["dac"][k]))})
    fit["amp"] = fits.simulate_amp(folder, header, cells, subckts, temps, points, corner)
    fit["trim"] = fits.simulate_trim(folder, header, cells, temps, points, fit["amp"])
    fit["coefficients"] = netlist.mismatch_coefficients(header)
    fit["resistor_area"] = float(np.median([inst.area for inst in subckts["r_ratio"].instances
                                            if inst.cell in netlist.KIT_RES]))
    return fit


def print_figures(figures):
    width = max(len(name) for name in figures)
    for name, value in figures.items():
        print(f"{name:<{width}} = {value:.6g}")


def main():
    header = os.environ["SIGNOFF_HEADER"]
    cells = os.environ["SIGNOFF_NETLIST"]
    folder = os.environ.get("SIGNOFF_DIR", os.getcwd())
    corner_temp = float(os.environ.get("SIGNOFF_TEMP", fits.T_CAL))
    vdd = float(os.environ.get("SIGNOFF_VDD", 1.8))

    fit = fit_blocks(folder, header, cells, corner_temp, vdd)
    fits.save(fit, os.path.join(folder, "model_fit.json"))
    k = fit["corner"]["index"]
    blocks = fits.blocks_at(fit, k)

    # model at the corner, code 100000 and the code the search finds
    code = int(core.search(blocks))
    mid = core.solve(blocks, core.MIDSCALE)
    calibrated = core.solve(blocks, code)

    # transistors with the same codes
    sim_mid = transistor_run(folder, header, cells, core.MIDSCALE, mid, noise_file="noise_mid.raw")
    sim_cal = sim_mid if code == core.MIDSCALE else transistor_run(folder, header, cells, code, calibrated)
    errors = [float(mid["vref"]) - sim_mid["vref_op"], float(calibrated["vref"]) - sim_cal["vref_op"]]

    changes, figures = spread.figures(fit, blocks, mid, calibrated, code)

    print(f"* model against transistors at {fit['corner']['name'] or 'this corner'}, "
          f"{corner_temp:g} C, {vdd:g} V, cal low")
    for label, model, sim, value in (("100000", mid, sim_mid, core.MIDSCALE),
                                     (f"{code:06b}", calibrated, sim_cal, code)):
        print(f"* code {label}: VREF {1e3 * float(model['vref']):.3f} mV model, "
              f"{1e3 * sim['vref_op']:.3f} mV transistors; A {1e3 * float(model['va']):.2f} / "
              f"{1e3 * sim['a_op']:.2f} mV, B - A {1e3 * float(model['vb'] - model['va']):.3f} / "
              f"{1e3 * (sim['b_op'] - sim['a_op']):.3f} mV, C {1e3 * float(model['vc']):.2f} / "
              f"{1e3 * sim['c_op']:.2f} mV, VG {1e3 * float(model['vg']):.1f} / {1e3 * sim['vg_op']:.1f} mV")
    for line in spread.notes(fit, blocks, mid, changes):
        print(f"* {line}")
    print(f"* noise_uv_rms: transistors in .noise, closed loop, code 100000, {NOISE_BAND[0]:g} Hz to "
          f"{NOISE_BAND[1] / 1e6:g} MHz, an estimate because ngspice has no periodic noise analysis")
    for line in noise_lines(sim_mid["noise"]):
        print(f"* {line}")

    figures["noise_uv_rms"] = 1e6 * sim_mid["noise"]["rms"]
    for name, point in NOISE_SPOTS.items():
        figures[name] = 1e6 * sim_mid["noise"]["spot"][point]
    figures["vref_err_mid_mv"] = 1e3 * errors[0]
    figures["vref_err_cal_mv"] = 1e3 * errors[1]
    used = os.times()
    figures["cpu_s"] = used.user + used.system + used.children_user + used.children_system
    print_figures(figures)
    print(f"vref_err_mv = {1e3 * worst_error(errors):.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (runs.SimulationError, ValueError, FileNotFoundError, KeyError, ArithmeticError) as error:
        print(f"model testbench failed: {error}", file=sys.stderr)
        sys.exit(1)
