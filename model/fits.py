# ============================================================================
# fits.py  --  block simulations and the parameters taken from them
# ============================================================================

import json
import os

import numpy as np

from . import core, netlist, runs

T_MIN = -20.0
T_MAX = 85.0
T_STEP = 15.0
T_CAL = 27.0
DELTA_VT = 1e-3

DT_VOLTS = (0.25, 1.0, 0.005)
GATE_STEP = 0.005
AMP_CODES = (0, 31, 32, 63)


def temperatures(corner_temp):
    grid = set(np.round(np.arange(T_MIN, T_MAX + 0.5 * T_STEP, T_STEP), 6))
    return sorted(grid | {T_CAL, float(corner_temp)})


def delvto_lines(devices, name):
    """Read every device's delvto once, before any analysis, into vectors NAME_k."""
    return [f"let {name}_{k} = {netlist.device_vector(path, inst)}[delvto]"
            for k, (path, inst) in enumerate(devices)]


def shift_lines(devices, name, delta, first=0):
    """Set every device's delvto to its own NAME_k plus delta."""
    return [f"alter {netlist.device_vector(path, inst)}[delvto] = {name}_{k} + {delta!r}"
            for k, (path, inst) in enumerate(devices, start=first)]


def with_shift(devices, name, lines, first=0):
    """lines run with every device's delvto raised by DELTA_VT, then restored."""
    return (shift_lines(devices, name, DELTA_VT, first) + lines
            + shift_lines(devices, name, 0.0, first))


# ----------------------------------------------------------------------------
# DTMOST unit and replica
# ----------------------------------------------------------------------------

def dt_unit_devices(subckts):
    """The DT1 devices of dt_pair: every kit MOS with a diffusion on node a."""
    pair = subckts["dt_pair"]
    devices = [(f"xdt.{inst.name}", inst) for inst in pair.instances
               if inst.cell in netlist.KIT_MOS and "a" in (inst.nodes[0], inst.nodes[2])]
    if not devices:
        raise ValueError("dt_pair has no device on node a")
    return devices


def simulate_dt(folder, header, cells, subckts, temps, corner_index):
    devices = dt_unit_devices(subckts)
    sweep = "dc vsweep {:g} {:g} {:g}".format(*DT_VOLTS)
    steps = delvto_lines(devices, "dvt")
    for k, temp in enumerate(temps):
        steps += [f"option temp={temp:g}", sweep, f"wrdata dt_{k}.txt i(vdt1) i(vdt2) i(vrep)", "destroy all"]
        if k == corner_index:
            steps += with_shift(devices, "dvt", [sweep, "wrdata dt_shift.txt i(vdt1)", "destroy all"])
    runs.run_ngspice(runs.fill("dt_unit", {"header": header, "netlist": cells, "steps": "\n".join(steps)}),
             "dt_unit", folder)

    count = int(round((DT_VOLTS[1] - DT_VOLTS[0]) / DT_VOLTS[2]))
    data = {"volts": None, "unit": [], "group": [], "replica": []}
    for k in range(len(temps)):
        table = runs.read_table(os.path.join(folder, f"dt_{k}.txt"), 4, count)
        if data["volts"] is not None and len(table) != len(data["volts"]):
            raise ValueError(f"DTMOST sweep {k} does not match the others")
        if np.any(table[:, 1] <= 0) or np.any(table[:, 2] <= 0):
            raise ValueError(f"DTMOST sweep {k} has currents that are not positive")
        data["volts"] = table[:, 0]
        data["unit"].append(table[:, 1])
        data["group"].append(table[:, 2])
        data["replica"].append(table[:, 3])
    shifted = runs.read_table(os.path.join(folder, "dt_shift.txt"), 2, count)
    if len(shifted) != len(data["volts"]) or np.any(shifted[:, 1] <= 0):
        raise ValueError("the shifted DTMOST sweep does not match the others")
    data["unit_shift"] = shifted[:, 1]
    data["gate_area"] = sum(inst.area for _, inst in devices)
    data["kind"] = devices[0][1].cell
    return data


def dt_gain(data, k, current):
    """VSG shift of the DT1 unit per volt of threshold shift, at a current (corner only)."""
    log = np.log(current)
    volts = data["volts"]
    plain = core.curve(log, np.log(data["unit"][k]), volts)
    shifted = core.curve(log, np.log(data["unit_shift"]), volts)
    return float((shifted - plain) / DELTA_VT)


# ----------------------------------------------------------------------------
# Resistor unit
# ----------------------------------------------------------------------------

def simulate_resistors(folder, header, cells, nodes, temps):
    low, high = np.floor(min(temps)), np.ceil(max(temps))
    values = {"header": header, "netlist": cells, "t_min": f"{low:g}", "t_max": f"{high:g}", "t_step": 1}
    values.update({name: f"{nodes[name]:.6f}" for name in ("va", "vb", "vc", "vref")})
    runs.run_ngspice(runs.fill("r_unit", values), "r_unit", folder)
    count = int(high - low) + 1
    table = runs.read_table(os.path.join(folder, "r_unit.txt"), 5, count)
    temps, i_a, i_b, i_c, i_ref = table.T
    i_a, i_b, i_ref = -i_a, -i_b, -i_ref
    i_r1 = i_c
    chains = {"r1": (nodes["vb"] - nodes["vc"]) / i_r1,
              "r2a": nodes["va"] / i_a,
              "r2b": nodes["vb"] / (i_b - i_r1),
              "r3": nodes["vref"] / i_ref}
    units = {"r1": core.R1_UNITS, "r2a": core.R2_UNITS, "r2b": core.R2_UNITS, "r3": core.R3_UNITS}
    for name, value in chains.items():
        if np.any(value <= 0):
            raise ValueError(f"resistor chain {name} reads a value that is not positive")

    # one unit from the whole array: total resistance over the design's unit count
    unit = sum(chains.values()) / sum(units.values())
    return {"temps": temps, "unit": unit, "chains": {name: value for name, value in chains.items()}}


def resistor_unit(data, temp):
    return float(np.interp(temp, data["temps"], data["unit"]))


def resistor_tempco(data):
    """Unit value at 27 C and its first- and second-order coefficients (1/K, 1/K2)."""
    offset = data["temps"] - T_CAL
    second, first, value = np.polyfit(offset, data["unit"], 2)
    return value, first / value, second / value


# ----------------------------------------------------------------------------
# Core mirror
# ----------------------------------------------------------------------------

def mirror_devices(subckts):
    """MP1, MP2 and MP3: the copies on VG whose drains are A, B and the cascode."""
    mirror = subckts["core_mirror"]
    on_gate = mirror.find(netlist.KIT_MOS, g="vg")
    mp1 = [inst for inst in on_gate if inst.nodes[0] == "a"]
    mp2 = [inst for inst in on_gate if inst.nodes[0] == "b"]
    cascode = [inst for inst in mirror.instances if inst.cell in netlist.KIT_MOS and inst.nodes[0] == "vref"]
    mp3 = [inst for inst in on_gate if cascode and inst.nodes[0] == cascode[0].nodes[2]]
    if len(mp1) != 1 or len(mp2) != 1 or len(mp3) != 1:
        raise ValueError("core_mirror: MP1, MP2 and MP3 not found by their drains")
    return mp1[0], mp2[0], mp3[0]


def drawn_ratios(subckts):
    """MP2/MP1 and MP3/MP2 as drawn, from gate widths at equal length."""
    mp1, mp2, mp3 = mirror_devices(subckts)
    width = lambda inst: inst.number("w") * inst.number("mult", 1.0)  # noqa: E731
    return width(mp2) / width(mp1), width(mp3) / width(mp2)


def source_chain(subckt, start, end):
    """Resistor units in series from net start to net end."""
    chain = []
    net = start
    while net != end:
        step = [inst for inst in subckt.instances
                if inst.cell in netlist.KIT_RES and net in inst.nodes[:2] and inst not in chain]
        if len(step) != 1:
            raise ValueError(f"{subckt.name}: no single resistor chain from {start} to {end}")
        chain.append(step[0])
        net = step[0].nodes[1] if step[0].nodes[0] == net else step[0].nodes[0]
    return chain


def simulate_mirror(folder, header, cells, subckts, temps, nodes, corner_index, vdd):
    mp1, mp2, mp3 = mirror_devices(subckts)
    sweep = f"dc vgate 0.2 {vdd - 0.3:.3f} {GATE_STEP}"
    probe = f"v(xm.{mp2.nodes[2]})"
    device = [(f"xm.{mp2.name}", mp2)]
    steps = delvto_lines(device, "dvt")
    for k, temp in enumerate(temps):
        steps += [f"option temp={temp:g}", f"alter va dc = {nodes[k]['va']:.6f}",
                  f"alter vb dc = {nodes[k]['vb']:.6f}", f"alter vr dc = {nodes[k]['vref']:.6f}", sweep,
                  f"wrdata mirror_{k}.txt i(va) i(vb) i(vr) i(vamp) i(vdac) {probe}", "destroy all"]
        if k == corner_index:
            steps += with_shift(device, "dvt", [sweep, f"wrdata mirror_shift_{k}.txt i(vb)", "destroy all"])
    runs.run_ngspice(runs.fill("mirror", {"header": header, "netlist": cells, "steps": "\n".join(steps)}),
             "mirror", folder)

    count = int(round((vdd - 0.5) / GATE_STEP))
    data = {"gate": None, "i1": [], "i2": [], "i3": [], "amp": [], "dac": [], "source": []}
    for k in range(len(temps)):
        table = runs.read_table(os.path.join(folder, f"mirror_{k}.txt"), 7, count)
        data["gate"] = table[:, 0]
        for column, name in enumerate(("i1", "i2", "i3", "amp", "dac", "source"), start=1):
            data[name].append(table[:, column])
        if np.any(table[:, 1:6] <= 0):
            raise ValueError(f"mirror sweep {k} has currents that are not positive")
    shifted = runs.read_table(os.path.join(folder, f"mirror_shift_{corner_index}.txt"), 2, count)
    data["i2_shift"] = shifted[:, 1]
    data["areas"] = [mp1.area, mp2.area, mp3.area]
    data["kind"] = mp2.cell
    chain = source_chain(subckts["core_mirror"], mp2.nodes[2], "vdd")
    data["source_units"] = len(chain)
    data["source_unit_area"] = chain[0].area
    return data


def mirror_sensitivity(data, k, gate, vdd):
    """d ln I2 / d VT and d ln I2 / d ln RS of MP2 at a VG."""
    gates = data["gate"]
    i2 = float(np.exp(core.curve(gate, gates, np.log(data["i2"][k]))))
    shifted = float(np.exp(core.curve(gate, gates, np.log(data["i2_shift"]))))
    per_volt = (shifted - i2) / i2 / DELTA_VT
    slope = float(core.curve(gate, gates, np.gradient(data["i2"][k], gates)))
    drop = vdd - float(core.curve(gate, gates, data["source"][k]))
    return per_volt, slope / i2 * drop


# ----------------------------------------------------------------------------
# Error amplifier
# ----------------------------------------------------------------------------

def amp_devices(subckts):
    """Kit MOS devices of the input pair and folded-cascode stage, by ngspice path.

    The trim DAC is left out: at code 100000 its mismatch moves the offset by
    a share of one unit current. So are tied-off dummies, which carry none.
    """
    devices = netlist.kit_devices(subckts, "error_amp", "xamp")
    return [(path, inst) for path, inst in devices
            if not path.startswith("xamp.xdac.") and len(set(inst.nodes[:3])) > 1]


def parent_cell(subckts, top, path):
    """The subcircuit that holds the instance at path (prefix.x1.x2.device) below top."""
    cell = top
    for name in path.split(".")[1:-1]:
        found = [inst.cell for inst in subckts[cell].instances if inst.name == name]
        if len(found) != 1 or found[0] not in subckts:
            raise ValueError(f"{path}: {name} not found in {cell}")
        cell = found[0]
    return subckts[cell]


def source_resistors(subckts, devices):
    """(index, source node path, rail, units, unit area) of every device degenerated by resistors.

    A chain whose drop is D moves the current as a threshold shift of D times
    its relative error does, so the threshold sensitivity serves for both.
    """
    found = []
    for j, (path, inst) in enumerate(devices):
        subckt = parent_cell(subckts, "error_amp", path)
        source = inst.nodes[2]
        rail = "vdd" if "pfet" in inst.cell else "vss"
        if source == rail or not any(other.cell in netlist.KIT_RES and source in other.nodes[:2]
                                     for other in subckt.instances):
            continue
        chain = source_chain(subckt, source, rail)
        node = f"{path.rsplit('.', 1)[0]}.{source}"
        found.append((j, node, rail, len(chain), chain[0].area))
    return found


def bias_lines(point, temp):
    return [f"option temp={temp:g}", f"alter vcm dc = {point['va']:.6f}", f"alter vtgt dc = {point['vg']:.6f}",
            f"alter iamp dc = {point['amp']:.6e}", f"alter idac dc = {point['dac']:.6e}"]


def simulate_amp(folder, header, cells, subckts, temps, points, corner_index):
    """Offset of the closed amplifier at a few codes, with its folding nodes.

    At the corner the offset at code 100000 is also taken with each device's
    threshold raised by 1 mV, for the offset sigma.
    """
    devices = amp_devices(subckts)
    steps = delvto_lines(devices, "dvt")
    for k, temp in enumerate(temps):
        steps += bias_lines(points[k], temp)
        for code in AMP_CODES:
            steps += [f"alter vcode dc = {code}", "op", f"let vos_{k}_{code} = v(inp) - v(inn)",
                      f"let fp_{k}_{code} = v(xamp.fp)", f"let fn_{k}_{code} = v(xamp.fn)",
                      f"print vos_{k}_{code} fp_{k}_{code} fn_{k}_{code}", "destroy all"]
    steps += bias_lines(points[corner_index], temps[corner_index]) + [f"alter vcode dc = {core.MIDSCALE}"]
    degenerated = source_resistors(subckts, devices)
    if degenerated:
        drops = [f"let drop_{j} = abs(v({rail}) - v({node}))" for j, node, rail, _, _ in degenerated]
        steps += ["op"] + drops + ["print " + " ".join(f"drop_{j}" for j, *_ in degenerated), "destroy all"]
    for j, device in enumerate(devices):
        steps += with_shift([device], "dvt", ["op", f"let sens_{j} = v(inp) - v(inn)", f"print sens_{j}", "destroy all"],
                           first=j)
    values = {"header": header, "netlist": cells, "error_amp": runs.ERROR_AMP, "steps": "\n".join(steps)}
    printed = runs.read_printed(runs.run_ngspice(runs.fill("amp", values), "amp", folder), r"(?:vos|fp|fn|sens|drop)_[\d_]+")

    data = {"codes": list(AMP_CODES), "offsets": [], "folds": []}
    for k in range(len(temps)):
        data["offsets"].append(np.array(runs.need(printed, [f"vos_{k}_{code}" for code in AMP_CODES])))
        data["folds"].append(runs.need(printed, [f"fp_{k}_{core.MIDSCALE}", f"fn_{k}_{core.MIDSCALE}"]))
    base = data["offsets"][corner_index][AMP_CODES.index(core.MIDSCALE)]
    shifted = np.array(runs.need(printed, [f"sens_{j}" for j in range(len(devices))]))
    data["sensitivity"] = (shifted - base) / DELTA_VT
    data["devices"] = [(path, inst.cell, inst.area) for path, inst in devices]
    data["sources"] = [(j, units, area, runs.need(printed, [f"drop_{j}"])[0])
                       for j, _, _, units, area in degenerated]
    return data


def simulate_trim(folder, header, cells, temps, points, amp):
    """Current that the trim DAC moves from fp to fn, every code, at the amplifier's folding nodes."""
    last = core.CODES[-1]
    steps = []
    for k, temp in enumerate(temps):
        fp, fn = amp["folds"][k]
        steps += [f"option temp={temp:g}", f"alter idac dc = {points[k]['dac']:.6e}",
                  f"alter vfp dc = {fp:.6f}", f"alter vfn dc = {fn:.6f}", f"dc vcode 0 {last} 1",
                  "let moved = i(vfp) - i(vfn)", f"wrdata trim_{k}.txt moved", "destroy all"]
    runs.run_ngspice(runs.fill("trim", {"header": header, "netlist": cells, "steps": "\n".join(steps)}), "trim", folder)
    moved = []
    for k in range(len(temps)):
        table = runs.read_table(os.path.join(folder, f"trim_{k}.txt"), 2, len(core.CODES))
        if len(table) != len(core.CODES) or not np.allclose(table[:, 0], core.CODES):
            raise ValueError(f"trim DAC sweep {k} does not cover every code once")
        moved.append(table[:, 1])
    return moved


def code_offsets(amp, moved, k):
    """Offset at every code: a cubic in the DAC current through the simulated codes.

    The amplifier turns the current that the DAC moves between the folding
    nodes into input offset through the input pair, whose gain bends a
    little over the full range.
    """
    current = np.asarray(moved[k])
    known = current[list(amp["codes"])]
    if np.any(np.diff(known) <= 0) or np.any(np.diff(amp["offsets"][k]) <= 0):
        raise ValueError(f"trim at temperature {k} is not monotonic")
    scale = np.max(np.abs(known))
    polynomial = np.polyfit(known / scale, amp["offsets"][k], len(known) - 1)
    return np.polyval(polynomial, current / scale)


# ----------------------------------------------------------------------------
# Blocks at one temperature
# ----------------------------------------------------------------------------

def blocks_at(fit, k):
    """Fitted blocks at temperature k; zero offset until the amplifier has run."""
    dt, mirror = fit["dt"], fit["mirror"]
    temp = fit["temps"][k]
    offsets = code_offsets(fit["amp"], fit["trim"], k) if "trim" in fit else np.zeros(len(core.CODES))
    return core.Blocks(
        temp=temp, volts=np.asarray(dt["volts"]), unit_log=np.log(dt["unit"][k]),
        replica=np.asarray(dt["replica"][k]), r_unit=resistor_unit(fit["resistors"], temp),
        gate=np.asarray(mirror["gate"]), i1=np.asarray(mirror["i1"][k]), i2=np.asarray(mirror["i2"][k]),
        i3=np.asarray(mirror["i3"][k]), codes=core.CODES, offsets=offsets)


def design_blocks(fit, k):
    """Blocks before the mirror and amplifier runs: drawn ratios, no offset."""
    dt = fit["dt"]
    temp = fit["temps"][k]
    b_ratio, out_ratio = fit["drawn"]
    gate = np.linspace(0.2, 1.6, 8)
    current = 1e-4 * np.exp(-5 * gate)
    return core.Blocks(
        temp=temp, volts=np.asarray(dt["volts"]), unit_log=np.log(dt["unit"][k]),
        replica=np.asarray(dt["replica"][k]), r_unit=resistor_unit(fit["resistors"], temp),
        gate=gate, i1=current / b_ratio, i2=current, i3=current * out_ratio,
        codes=core.CODES, offsets=np.zeros(len(core.CODES)))


# ----------------------------------------------------------------------------
# Record
# ----------------------------------------------------------------------------

def to_json(value):
    if isinstance(value, dict):
        return {key: to_json(item) for key, item in value.items()}
    if isinstance(value, (list, tuple)):
        return [to_json(item) for item in value]
    if isinstance(value, np.ndarray):
        return value.tolist()
    if isinstance(value, np.generic):
        return value.item()
    return value


def save(fit, path):
    with open(path, "w") as handle:
        json.dump(to_json(fit), handle)


def load(path):
    if not os.path.isfile(path):
        raise FileNotFoundError(f"no model record {path}: run the model testbench first")
    with open(path) as handle:
        fit = json.load(handle)
    for key in ("temps", "dt", "resistors", "mirror", "amp", "trim", "corner"):
        if key not in fit:
            raise ValueError(f"model record {path} has no {key}")
    fit["resistors"]["temps"] = np.asarray(fit["resistors"]["temps"])
    fit["resistors"]["unit"] = np.asarray(fit["resistors"]["unit"])
    return fit
