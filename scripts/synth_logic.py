#!/usr/bin/env python3
# ============================================================================
# synth_logic.py  --  cal_sar synthesis to a sky130 SPICE netlist
# ============================================================================

import argparse
import json
import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
LIBRARY = os.path.join(PDK_ROOT, "sky130A", "libs.ref", "sky130_fd_sc_hd")
LIBERTY = os.path.join(LIBRARY, "lib", "sky130_fd_sc_hd__tt_025C_1v80.lib")
CELL_SPICE = os.path.join(LIBRARY, "spice", "sky130_fd_sc_hd.spice")

TOP = "cal_sar"
SUBCKT_PORTS = ["vdd", "vss", "clk", "rst_n", "core_ok", "q", "cal", "rz",
                "strobe", "t0", "t1", "t2", "t3", "t4", "t5", "done"]
SUPPLY_PINS = {"VPWR": "vdd", "VPB": "vdd", "VGND": "vss", "VNB": "vss"}

# Cells kept out of the mapping: probes, low-power and delay cells are not
# logic that this block wants, and the minimum-drive _0 cells are weak.
DONT_USE = ["*probe*", "*lpflow*", "*clkdly*", "*dlygate*", "*dlymetal*",
            "*clkinv*", "*clkbuf*", "*_0"]


# ----------------------------------------------------------------------------
# Yosys
# ----------------------------------------------------------------------------
def run_yosys(rtl, out_dir):
    dont_use = " ".join(f"-dont_use {pattern}" for pattern in DONT_USE)
    json_path = os.path.join(out_dir, f"{TOP}.json")
    script = "; ".join([
        f"read_liberty -lib {LIBERTY}",
        f"read_slang {rtl}",
        f"synth -flatten -top {TOP}",
        f"dfflibmap -liberty {LIBERTY} {dont_use}",
        f"abc -liberty {LIBERTY} {dont_use}",
        "opt_clean -purge",
        "hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI"
        " -locell sky130_fd_sc_hd__conb_1 LO",
        "insbuf -buf sky130_fd_sc_hd__buf_2 A X",
        "opt_clean -purge",
        "check -assert",
        f"tee -o {os.path.join(out_dir, TOP + '_stat.txt')} stat -liberty {LIBERTY}",
        f"write_json {json_path}",
        f"write_verilog -noattr {os.path.join(out_dir, TOP + '.v')}",
    ])
    env = dict(os.environ, TMPDIR="/tmp")
    log_path = os.path.join(out_dir, "yosys.log")
    with open(log_path, "w") as log:
        result = subprocess.run(["yosys", "-q", "-p", script], cwd=ROOT, env=env,
                                stdout=log, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        sys.exit(f"yosys failed, see {log_path}")
    return json_path


# ----------------------------------------------------------------------------
# Kit cell pin order
# ----------------------------------------------------------------------------
def read_cell_pins(path):
    pins = {}
    lines = open(path).read().replace("\n+", " ").splitlines()
    for line in lines:
        fields = line.split()
        if len(fields) > 1 and fields[0].lower() == ".subckt":
            pins[fields[1]] = fields[2:]
    return pins


# ----------------------------------------------------------------------------
# JSON netlist to SPICE
# ----------------------------------------------------------------------------
def port_net_name(name, index, width):
    split = re.fullmatch(r"code\[(\d)\]", name)
    if split:
        return f"t{split.group(1)}"
    if name == "code":
        return f"t{index}"
    return name if width == 1 else f"{name}{index}"


def to_spice(json_path, cell_pins):
    module = json.load(open(json_path))["modules"][TOP]

    # port bits
    names = {}
    for port, info in module["ports"].items():
        for index, bit in enumerate(info["bits"]):
            if not isinstance(bit, int):
                sys.exit(f"port {port}[{index}] is tied to a constant")
            if bit in names:
                sys.exit(f"port {port}[{index}] shares a net with {names[bit]}")
            names[bit] = port_net_name(port, index, len(info["bits"]))
    missing = set(SUBCKT_PORTS) - set(names.values()) - {"vdd", "vss"}
    if missing:
        sys.exit(f"ports missing from the netlist: {sorted(missing)}")

    # readable internal names where Yosys kept one
    for net, info in sorted(module["netnames"].items()):
        if info.get("hide_name"):
            continue
        for index, bit in enumerate(info["bits"]):
            if isinstance(bit, int) and bit not in names:
                label = re.sub(r"[^A-Za-z0-9_]", "_", net)
                names[bit] = label if len(info["bits"]) == 1 else f"{label}_{index}"

    def net_of(bit):
        if not isinstance(bit, int):
            sys.exit(f"constant {bit} left on a cell pin")
        return names.setdefault(bit, f"n{bit}")

    lines = []
    counts = {}
    for number, (cell_name, cell) in enumerate(sorted(module["cells"].items())):
        kind = cell["type"]
        if kind not in cell_pins:
            sys.exit(f"cell {kind} has no SPICE subcircuit in the kit")
        connections = cell["connections"]
        nodes = []
        for pin in cell_pins[kind]:
            if pin in SUPPLY_PINS:
                nodes.append(SUPPLY_PINS[pin])
            elif pin in connections:
                nodes.append(net_of(connections[pin][0]))
            else:
                nodes.append(f"open_{number}_{pin.lower()}")
        extra = set(connections) - set(cell_pins[kind])
        if extra:
            sys.exit(f"cell {kind} has pins {sorted(extra)} not in its SPICE")
        lines.append(f"x{number} {' '.join(nodes)} {kind}")
        counts[kind] = counts.get(kind, 0) + 1
    return lines, counts


def write_spice(path, lines, counts):
    with open(path, "w") as out:
        out.write(f"* {TOP}.spice  --  generated by scripts/synth_logic.py from "
                  f"rtl/{TOP}.sv, do not edit\n")
        out.write(f"* {sum(counts.values())} kit cells: "
                  + ", ".join(f"{n} {k.replace('sky130_fd_sc_hd__', '')}"
                              for k, n in sorted(counts.items())) + "\n\n")
        out.write(f".subckt {TOP} {' '.join(SUBCKT_PORTS)}\n")
        out.write("\n".join(lines) + "\n")
        out.write(f".ends {TOP}\n")


def main():
    parser = argparse.ArgumentParser(description="Synthesise cal_sar and write its SPICE netlist")
    parser.add_argument("--rtl", default=os.path.join("rtl", f"{TOP}.sv"))
    parser.add_argument("--out", default=os.path.join(ROOT, "build", "logic"))
    args = parser.parse_args()

    os.makedirs(args.out, exist_ok=True)
    json_path = run_yosys(args.rtl, args.out)
    lines, counts = to_spice(json_path, read_cell_pins(CELL_SPICE))
    spice_path = os.path.join(args.out, f"{TOP}.spice")
    write_spice(spice_path, lines, counts)
    print(f"{spice_path}: {sum(counts.values())} cells")


if __name__ == "__main__":
    main()
