#!/usr/bin/env python3
# ============================================================================
# offset_runs.py  --  start-up and calibration with a forced amplifier offset
# ============================================================================

import argparse
import concurrent.futures
import glob
import os
import re
import subprocess
import sys

from deck_text import ROOT, STD_CELLS, bench_body

COMBINED = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.tech", "combined")
RUN_DIR = os.path.join(ROOT, "build", "work", "offset")
NETLISTS = os.path.join(ROOT, "build", "xschem")

# name: process, supply, temperature, resistor and capacitor corner
CORNERS = {
    "tt":      ("tt", 1.80,  27, "typical", "typical"),
    "ss_cold": ("ss", 1.62, -20, "high",    "high"),
    "ff_hot":  ("ff", 1.98,  85, "low",     "low"),
}

# The offset is a series source at the amplifier's IN+ in a copy of the top
# cell. It stands for mismatch of the input pair and is not part of the IP.
TOP = """
.subckt dasrefcal_offset vdd vss vref clk rst_n done
xcore  vdd vss vg a b vref ib_amp ib_dac ib_cal ib_su    dtmost_core
vos    inp_offset inp {vos}
xamp   vdd vss inp_offset a out ib_amp ib_dac t0 t1 t2 t3 t4 t5 cal error_amp
xsw    vdd vss a b inp out vg vth vth_s cal rz ib_cal    cal_switch
xlatch vdd vss out vth_s strobe q                        sa_latch
xsu    vdd vss vg a b ib_su cal core_ok                  startup
xlogic vdd vss clk rst_n core_ok q cal rz strobe t0 t1 t2 t3 t4 t5 done cal_sar
.ends dasrefcal_offset
"""


def header(corner):
    process, vdd, temp, res, cap = CORNERS[corner]
    res_word = {"typical": "nom"}.get(res, res)
    cap_word = {"typical": "nom"}.get(cap, cap)
    rescap = f"res_{res}__cap_{cap}"
    files = [f"continuous/parameters_fet_{process}.spice", f"continuous/parameters_res_{res_word}.spice",
             f"continuous/parameters_cap_{cap_word}.spice", "continuous/models_global.spice",
             "continuous/models_fet.spice", "continuous/models_bjt.spice", "continuous/models_diodes.spice",
             "continuous/models_resistors.spice", "continuous/models_capacitors.spice",
             f"corners/{process}.spice", f"corners/{process}/specialized_cells.spice",
             f"rescap/{rescap}.spice", f"rescap/{rescap}__lin.spice"]
    lines = [".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
             ".param process_mc_factor=1", ".param mismatch_factor=1"]
    lines += [f".include {os.path.join(COMBINED, name)}" for name in files]
    return lines + [f".temp {temp}", f".param vdd={vdd}"]


def deck(bench, corner, vos_mv, tramp, netlists):
    body = [re.sub(r"\bdasrefcal$", "dasrefcal_offset", line) if line.startswith("xdut") else line
            for line in bench_body(bench)]
    lines = header(corner)
    lines += [f".include {STD_CELLS}"]
    lines += [f".include {path}" for path in sorted(glob.glob(os.path.join(netlists, "*.spice")))]
    lines += [f".include {os.path.join(ROOT, 'spice', name)}" for name in ("dtmost_core.spice", "error_amp.spice")]
    lines += [f".include {os.path.join(ROOT, 'build', 'logic', 'cal_sar.spice')}"]
    lines += [f".param vos={vos_mv * 1e-3:g}", f".param tramp={tramp}", TOP]
    return "\n".join([f"* {bench} at {corner}, forced offset {vos_mv:+g} mV"] + lines + body + [".end", ""])


def run(bench, corner, vos_mv, tramp, netlists, run_dir):
    name = f"{bench}_{corner}_{vos_mv:+g}mV_{tramp}".replace("+", "p").replace("-", "m")
    folder = os.path.join(run_dir, name)
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write("set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n")
    path = os.path.join(folder, "deck.sp")
    with open(path, "w") as handle:
        handle.write(deck(bench, corner, vos_mv, tramp, netlists))
    result = subprocess.run(["ngspice", "-b", path], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    with open(os.path.join(folder, "run.log"), "w") as handle:
        handle.write(log)
    figures = {}
    for key in ("vref", "vref_mv", "ready_us", "code", "up_us", "vref_up", "vref_precal"):
        found = re.findall(rf"(?m)^\s*{key}\s*=\s*([-+0-9.eE]+)", log)
        if found:
            figures[key] = float(found[-1])
    if result.returncode != 0 or not figures:
        figures["error"] = f"ngspice failed, see {folder}/run.log"
    return name, figures


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("bench", choices=["startup", "ramp"])
    parser.add_argument("--corners", default="ss_cold,ff_hot")
    parser.add_argument("--offsets", default="-2,2", help="mV at IN+")
    parser.add_argument("--tramp", default="10u")
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("--netlists", default=NETLISTS, help="folder of the leaf netlists")
    parser.add_argument("--tag", default="", help="suffix of the run folders")
    args = parser.parse_args()

    cases = [(args.bench, corner, float(vos), args.tramp, os.path.abspath(args.netlists), RUN_DIR + args.tag)
             for corner in args.corners.split(",") for vos in args.offsets.split(",")]
    failed = False
    with concurrent.futures.ThreadPoolExecutor(args.jobs) as pool:
        for name, figures in pool.map(lambda case: run(*case), cases):
            failed |= "error" in figures
            print(name, " ".join(f"{key}={value:.6g}" if isinstance(value, float) else f"{key}={value}"
                                 for key, value in figures.items()))
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
