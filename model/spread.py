# ============================================================================
# spread.py  --  mismatch budget, temperature coefficient and their spread
# ============================================================================

import os
import sys

import numpy as np

from . import core, fits, netlist

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "scripts"))
from tc_bench import box_tc_ppm  # noqa: E402

TC_SAMPLES = 200
SEED = 1


# ----------------------------------------------------------------------------
# Sigma of each mismatch term from the kit's matching constants
# ----------------------------------------------------------------------------

def mos_sigma(coefficients, kind, area):
    return netlist.vt_sigma(coefficients, netlist.Instance("", [], kind, {"w": area, "l": 1.0}))


def resistor_sigma(coefficients, area, units):
    """Relative sigma of a chain of equal res_high_po units (body term only)."""
    unit = coefficients["sw_mm_sky130_fd_pr__res_high_po"] * coefficients["mismatch_factor"] / area ** 0.5
    return unit / units ** 0.5


def term_sigmas(fit, blocks, point):
    """Sigma of every mismatch term of core.MISMATCH at an operating point.

    DTMOST terms are VSG shifts (V), resistor and mirror terms relative
    errors, and the offset is in volts at the amplifier input.
    """
    k = fit["corner"]["index"]
    coefficients = fit["coefficients"]
    dt, mirror = fit["dt"], fit["mirror"]

    unit_vt = mos_sigma(coefficients, dt["kind"], dt["gate_area"])
    unit_dt1 = float(point["i_dt1"] - blocks.replica_current(point["va"]))
    unit_dt2 = float(point["i_r1"] - core.TWIN_RATIO * blocks.replica_current(point["vc"])) / core.DT_RATIO
    sigmas = {"dt1": abs(fits.dt_gain(dt, k, unit_dt1)) * unit_vt,
              "dt2": abs(fits.dt_gain(dt, k, unit_dt2)) * unit_vt / core.DT_RATIO ** 0.5}

    area = fit["resistor_area"]
    for name, units in (("r1", core.R1_UNITS), ("r2a", core.R2_UNITS), ("r2b", core.R2_UNITS),
                        ("r3", core.R3_UNITS)):
        sigmas[name] = resistor_sigma(coefficients, area, units)

    per_volt, per_resistor = fits.mirror_sensitivity(mirror, k, float(point["vg"]), fit["corner"]["vdd"])
    source = resistor_sigma(coefficients, mirror["source_unit_area"], mirror["source_units"])
    current = [np.hypot(per_volt * mos_sigma(coefficients, mirror["kind"], area), per_resistor * source)
               for area in mirror["areas"]]
    sigmas["k1"] = float(np.hypot(current[0], current[1]))
    sigmas["k3"] = float(np.hypot(current[2], current[1]))

    pair, rest = offset_sigmas(fit)
    sigmas["vos"] = float(np.hypot(pair, rest))
    return sigmas


def offset_sigmas(fit):
    """Offset sigma of the input pair alone, and of every other amplifier device."""
    coefficients = fit["coefficients"]
    pair = rest = 0.0
    for (path, kind, area), gain in zip(fit["amp"]["devices"], fit["amp"]["sensitivity"]):
        part = (gain * mos_sigma(coefficients, kind, area)) ** 2
        if path.startswith("xamp.xpair."):
            pair += part
        else:
            rest += part

    # source resistors, as threshold shifts of their drop times their error
    for j, units, area, drop in fit["amp"]["sources"]:
        rest += (fit["amp"]["sensitivity"][int(j)] * drop * resistor_sigma(coefficients, area, units)) ** 2
    return pair ** 0.5, rest ** 0.5


# ----------------------------------------------------------------------------
# Sensitivities and budget
# ----------------------------------------------------------------------------

def budget(fit, blocks, code, point):
    """VREF change (V) for one sigma of each term, with the code held."""
    sigmas = term_sigmas(fit, blocks, point)
    names = list(core.MISMATCH)
    size = 2 * len(names)
    terms = {name: np.zeros(size) for name in names}
    for j, name in enumerate(names):
        terms[name][2 * j] = sigmas[name]
        terms[name][2 * j + 1] = -sigmas[name]
    vref = core.solve(blocks, np.full(size, code), terms)["vref"]
    return sigmas, {name: 0.5 * abs(vref[2 * j] - vref[2 * j + 1]) for j, name in enumerate(names)}


def calibrated_sigma(changes, gain, step):
    """Every term but the offset, whose residue after the search spreads evenly over one step."""
    kept = sum(value ** 2 for name, value in changes.items() if name != "vos")
    return float(np.sqrt(kept + (gain * step) ** 2 / 12))


# ----------------------------------------------------------------------------
# Temperature coefficient with the 27 C code held
# ----------------------------------------------------------------------------

def draw(fit, blocks, point, count, seed=SEED):
    """Mismatch samples: threshold, resistor, mirror and offset terms at their sigmas.

    The offset is drawn as an input-pair part, which holds over temperature,
    and a current part, which follows the trim step.
    """
    generator = np.random.default_rng(seed)
    sigmas = term_sigmas(fit, blocks, point)
    pair, rest = offset_sigmas(fit)
    sample = {name: generator.standard_normal(count) * sigmas[name] for name in core.MISMATCH if name != "vos"}
    sample["vos_pair"] = generator.standard_normal(count) * pair
    sample["vos_rest"] = generator.standard_normal(count) * rest
    return sample


def sample_terms(sample, blocks, corner_blocks):
    terms = {name: value for name, value in sample.items() if name in core.MISMATCH}
    terms["vos"] = sample["vos_pair"] + sample["vos_rest"] * blocks.step / corner_blocks.step
    return terms


def temperature_sweep(fit, sample=None):
    """Codes found at 27 C and VREF over the sweep temperatures with them held."""
    temps = fit["temps"]
    calibration = fits.blocks_at(fit, temps.index(fits.T_CAL))
    corner = fits.blocks_at(fit, fit["corner"]["index"])
    terms = sample_terms(sample, calibration, corner) if sample else {}
    code = core.search(calibration, terms.get("vos", 0.0))
    vref = []
    for k in range(len(temps)):
        blocks = fits.blocks_at(fit, k)
        terms = sample_terms(sample, blocks, corner) if sample else {}
        vref.append(core.solve(blocks, code, terms)["vref"])
    return code, np.asarray(temps), np.array(vref)


def box_tc(temps, vref):
    """Box temperature coefficient on the 5 C grid of the tc testbench, between the fitted temperatures."""
    grid = np.arange(fits.T_MIN, fits.T_MAX + 0.1, 5.0)
    vref = np.asarray(vref)
    columns = vref.reshape(len(temps), -1)
    return np.array([box_tc_ppm(grid, core.curve(grid, temps, columns[:, j])) for j in range(columns.shape[1])])


def tc_spread(fit, blocks, point, count=TC_SAMPLES, seed=SEED):
    sample = draw(fit, blocks, point, count, seed)
    _, temps, vref = temperature_sweep(fit, sample)
    return box_tc(temps, vref)


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def figures(fit, blocks, mid, calibrated, code):
    """Model figures at the corner, and the VREF change of each mismatch term."""
    sigmas, changes = budget(fit, blocks, core.MIDSCALE, mid)
    gain = changes["vos"] / sigmas["vos"]
    _, temps, vref = temperature_sweep(fit)
    spread = tc_spread(fit, blocks, mid)
    return changes, {
        "vref_mid_mv_model": 1e3 * float(mid["vref"]),
        "vref_cal_mv_model": 1e3 * float(calibrated["vref"]),
        "code_cal_model": code,
        "offset_mid_mv_model": 1e3 * float(mid["vos"]),
        "step_mv_model": 1e3 * blocks.step,
        "gain_model": gain,
        "n_model": float(core.ptat_slope(blocks, mid)),
        "idt_ua_model": 1e6 * float(mid["i_dt1"]),
        "offset_sigma_mv_model": 1e3 * sigmas["vos"],
        "sigma_precal_mv_model": 1e3 * float(np.sqrt(sum(value ** 2 for value in changes.values()))),
        "sigma_cal_mv_model": 1e3 * calibrated_sigma(changes, gain, blocks.step),
        "tc_ppm_model": float(box_tc(temps, vref)[0]),
        "tc_mean_ppm_model": float(np.mean(spread)),
        "tc_sigma_ppm_model": float(np.std(spread, ddof=1)),
    }


def notes(fit, blocks, point, changes):
    """Comment lines on the fitted parameters."""
    k = fit["corner"]["index"]
    value, first, second = fits.resistor_tempco(fit["resistors"])
    k1, k3 = blocks.mirror_ratios(float(point["vg"]))
    dt = fit["dt"]
    group = float(core.interp(point["vc"], dt["volts"], dt["group"][k]))
    units = core.DT_RATIO * float(blocks.unit_current(point["vc"]) + blocks.replica_current(point["vc"]))
    b_ratio, out_ratio = fit["drawn"]
    idt, vref = core.first_order(blocks, point)
    lines = [f"res_high_po unit {value:.1f} ohm at 27 C, tc1 {first * 1e6:.0f} ppm/K, "
             f"tc2 {second * 1e6:.2f} ppm/K2 (r_ratio block)",
             f"mirror ratios MP2/MP1 {float(k1):.5f} (drawn {b_ratio:.5f}), MP3/MP2 {float(k3):.5f} "
             f"(drawn {out_ratio:.5f}) (core_mirror block)",
             f"DT2 group of dt_pair against {core.DT_RATIO} fitted units at C: {group / units:.4f} "
             f"(the model keeps {core.DT_RATIO})",
             "first order, IDT = n VT ln 8 / R1 = {:.4f} uA and VREF = R3 k3 (IDT + VSG1 / R2) = {:.2f} mV, "
             "against {:.4f} uA and {:.2f} mV solved with the mirror ratio, replica and offset".format(
                 1e6 * float(idt), 1e3 * float(vref), 1e6 * float(point["i_r1"]), 1e3 * float(point["vref"])),
             "VREF sigma at code 100000 by term (mV): "
             + ", ".join(f"{name} {1e3 * value:.2f}" for name, value in changes.items())]
    return lines
