#!/usr/bin/env python3
# ============================================================================
# tc_bench.py  --  box temperature coefficient with the 27 C code held
# ============================================================================

import os
import re
import sys

import numpy as np

from deck_text import ROOT, STD_CELLS, bench_body, run_ngspice

TOP = os.path.join(ROOT, "spice", "dasrefcal.spice")

T_CAL = 27.0
T_MIN = -20.0
T_MAX = 85.0
T_STEP = 5.0
TRAMP = "10u"

NODES = {"vg": "xdut.vg", "a": "xdut.xanalog.a", "b": "xdut.xanalog.b",
         "vref": "vref"}


# ----------------------------------------------------------------------------
# Box method
# ----------------------------------------------------------------------------

def box_tc_ppm(temps, volts, t_min=T_MIN, t_max=T_MAX):
    """(Vmax - Vmin) / (Vmean (Tmax - Tmin)) over the range, in ppm/C."""
    temps = np.asarray(temps, dtype=float)
    volts = np.asarray(volts, dtype=float)
    if temps.ndim != 1 or temps.shape != volts.shape or len(temps) < 3:
        raise ValueError("temperature sweep needs matching 1-D arrays of 3 or more points")
    if not (np.all(np.isfinite(temps)) and np.all(np.isfinite(volts))):
        raise ValueError("temperature sweep holds non-finite values")
    if temps.min() > t_min + 0.01 or temps.max() < t_max - 0.01:
        raise ValueError(f"sweep covers {temps.min():g} to {temps.max():g} C, "
                         f"not {t_min:g} to {t_max:g} C")
    inside = (temps >= t_min - 0.01) & (temps <= t_max + 0.01)
    span = volts[inside]
    mean = span.mean()
    if mean <= 0:
        raise ValueError("reference is not positive over the sweep")
    return (span.max() - span.min()) / (mean * (t_max - t_min)) * 1e6


def read_sweep(path):
    """Temperature and VREF columns of an ngspice wrdata file."""
    if not os.path.isfile(path):
        raise FileNotFoundError(f"no sweep result {path}")
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] < 2 or len(data) < 3:
        raise ValueError(f"garbled sweep result {path}")
    return data[:, 0], data[:, 1]


def read_values(text, names):
    """Values printed as 'name = number' in an ngspice log."""
    values = {}
    for name in names:
        found = re.findall(rf"(?m)^\s*{name}\s*=\s*([-+0-9.eE]+)\s*$", text)
        if not found:
            raise ValueError(f"the log has no value for {name}")
        values[name] = float(found[-1])
    return values


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

def common_lines(header, netlist):
    return [f'.include "{header}"', f'.include "{netlist}"',
            f'.include "{STD_CELLS}"', f'.include "{TOP}"']


def calibration_deck(header, netlist):
    """The ramp testbench at 27 C, printing the code and the settled nodes."""
    ramp = bench_body("ramp")
    circuit = ramp[:ramp.index(".control")]
    control = [".control", "tran 10n $&tstop 0 100n",
               "let tend = tstop - 0.5u", "let vh = vsupply/2"]
    for bit in range(6):
        control.append(f"meas tran c{bit} find v(xdut.t{bit}) at=$&tend")
    control.append("let code = " + " + ".join(
        f"{2**bit}*(c{bit} gt vh)" for bit in range(6)))
    control.append("print code")
    for name, node in NODES.items():
        control.append(f"meas tran n_{name} find v({node}) at=$&tend")
    control += [".endc"]
    return "\n".join(["* tc calibration at 27 C"] + common_lines(header, netlist)
                     + [f".param tramp={TRAMP}"] + circuit
                     + [f".temp {T_CAL:g}"] + control + [".end", ""])


def sweep_deck(header, netlist, code, nodes):
    """The analog part with the code held by tie cells, swept in temperature."""
    bits = ["hi" if (code >> bit) & 1 else "lo" for bit in range(6)]
    lines = ["* tc sweep with the code held"] + common_lines(header, netlist)
    # A mismatch sample is drawn in the order of the netlist. The two kit
    # buffers of the ramp testbench therefore stay ahead of the core and the
    # tie cell follows it, so that the part swept is the part calibrated.
    lines += ["vsup sup 0 {vdd}", "rsup sup vdd 2", "vgnd vss 0 0",
              "xbclk vss vss vss vdd vdd nc_clk sky130_fd_sc_hd__buf_2",
              "xbrst vss vss vss vdd vdd nc_rst sky130_fd_sc_hd__buf_2",
              "xdut vdd vss vref vg vg lo lo lo " + " ".join(bits)
              + " q core_ok dasrefcal_analog",
              "xtie vss vss vdd vdd hi lo sky130_fd_sc_hd__conb_1",
              "xcload vref vss sky130_fd_pr__cap_mim_m3_1 w=32 l=31 mf=1 m=1",
              f".nodeset v(vg)={nodes['vg']:.6f} v(xdut.a)={nodes['a']:.6f} "
              f"v(xdut.b)={nodes['b']:.6f} v(vref)={nodes['vref']:.6f}",
              # At the default tolerances a point that needs gmin stepping
              # lands up to 0.5 mV off the curve.
              ".options reltol=1e-6 vntol=1e-8 abstol=1e-14",
              f".dc temp {T_MIN:g} {T_MAX:g} {T_STEP:g}",
              ".control", "run", "wrdata tc_sweep.txt v(vref)", ".endc", ".end", ""]
    return "\n".join(lines)


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------

def main():
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    folder = os.environ.get("SIGNOFF_DIR", os.getcwd())

    log = run_ngspice(calibration_deck(header, netlist), "calibrate", folder)
    values = read_values(log, ["code"] + [f"n_{name}" for name in NODES])
    code = int(round(values["code"]))
    nodes = {name: values[f"n_{name}"] for name in NODES}

    run_ngspice(sweep_deck(header, netlist, code, nodes), "sweep", folder)
    temps, volts = read_sweep(os.path.join(folder, "tc_sweep.txt"))
    tc = box_tc_ppm(temps, volts)

    print(f"code = {code}")
    print(f"vref_cold = {volts[0]:.6f}")
    print(f"vref_hot = {volts[-1]:.6f}")
    print(f"tc_ppm = {tc:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
