# ============================================================================
# test_model.py  --  equations, search, fits and readers of the model
# ============================================================================

import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from model import bench, core, fits, netlist, noise, runs, spread  # noqa: E402

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases", "model")
TEMP = 27.0
SLOPE = 1.4
SATURATION = 1e-14
UNIT = 9000.0


def ideal_blocks(b_ratio=1.0, out_ratio=1.0, offsets=None):
    """Exponential DTMOST unit of slope n = 1.4, no replica, an exponential mirror."""
    volts = np.arange(0.25, 1.0001, 0.005)
    gate = np.arange(0.3, 1.6, 0.005)
    i2 = 4e-6 * np.exp(-(gate - 1.0) / 0.05)
    unit_log = np.log(SATURATION) + volts / (SLOPE * core.thermal_voltage(TEMP))
    return core.Blocks(temp=TEMP, volts=volts, unit_log=unit_log, replica=np.zeros_like(volts),
                       r_unit=UNIT, gate=gate, i1=i2 / b_ratio, i2=i2, i3=i2 * out_ratio,
                       codes=core.CODES, offsets=np.zeros(len(core.CODES)) if offsets is None else offsets)


# ----------------------------------------------------------------------------
# Core equations
# ----------------------------------------------------------------------------

def test_ptat_current_is_n_vt_ln8_over_r1():
    point = core.solve(ideal_blocks(), core.MIDSCALE)
    expected = SLOPE * core.thermal_voltage(TEMP) * np.log(8) / (core.R1_UNITS * UNIT)
    assert expected == pytest.approx(2.0917e-6, rel=1e-4)
    assert float(point["i_r1"]) == pytest.approx(expected, rel=1e-5)
    assert float(point["va"] - point["vc"]) == pytest.approx(SLOPE * core.thermal_voltage(TEMP) * np.log(8), rel=1e-5)


def test_reference_sums_ptat_and_ctat_currents_in_r3():
    point = core.solve(ideal_blocks(out_ratio=1.034), core.MIDSCALE)
    r2 = core.R2_UNITS * UNIT
    expected = core.R3_UNITS * UNIT * 1.034 * (float(point["i_r1"]) + float(point["va"]) / r2)
    assert float(point["vref"]) == pytest.approx(expected, rel=1e-6)
    assert float(point["vref"]) == pytest.approx(0.671, abs=0.005)


def test_mirror_ratio_is_kept():
    point = core.solve(ideal_blocks(b_ratio=1.05), core.MIDSCALE)
    assert float(point["i2"] / point["i1"]) == pytest.approx(1.05, rel=1e-6)


def test_positive_offset_raises_vref_by_about_r3_over_r1():
    base = core.solve(ideal_blocks(), core.MIDSCALE)
    raised = core.solve(ideal_blocks(offsets=np.full(len(core.CODES), 1e-3)), core.MIDSCALE)
    gain = float(raised["vref"] - base["vref"]) / 1e-3
    assert float(raised["vb"] - raised["va"]) == pytest.approx(1e-3, rel=1e-9)
    assert 4.5 < gain < 5.5


def test_mismatch_terms_broadcast_and_reject_unknown_names():
    terms = core.mismatch_terms({"dt1": np.array([0.0, 1e-3])})
    assert terms["r1"].shape == (2,)
    with pytest.raises(KeyError):
        core.mismatch_terms({"dt3": 0.0})


def test_vector_solve_matches_scalar_solves():
    blocks = ideal_blocks()
    shifts = np.array([-1e-3, 0.0, 2e-3])
    together = core.solve(blocks, np.full(3, core.MIDSCALE), {"dt1": shifts})["vref"]
    alone = [float(core.solve(blocks, core.MIDSCALE, {"dt1": shift})["vref"]) for shift in shifts]
    assert together == pytest.approx(alone, rel=1e-9)


# ----------------------------------------------------------------------------
# Trim search
# ----------------------------------------------------------------------------

# Decisions are taken half a code low, so the code kept leaves its residue
# within half a step of zero, on either side.
@pytest.mark.parametrize("zero, code", [(31.6, 32), (40.2, 40), (40.8, 41)])
def test_search_centres_the_residue(zero, code):
    step = 0.6e-3
    blocks = ideal_blocks(offsets=step * (core.CODES - zero))
    assert int(core.search(blocks)) == code
    assert abs(float(blocks.offset(code))) <= step / 2


def test_search_follows_each_part_offset():
    step = 0.6e-3
    blocks = ideal_blocks(offsets=step * (core.CODES - 31.6))
    codes = core.search(blocks, np.array([0.0, 5 * step, -5 * step]))
    assert list(codes) == [32, 27, 37]


def test_search_saturates_at_both_ends():
    blocks = ideal_blocks(offsets=np.full(len(core.CODES), 1e-3))
    assert int(core.search(blocks)) == 0
    blocks = ideal_blocks(offsets=np.full(len(core.CODES), -1e-3))
    assert int(core.search(blocks)) == 63


# ----------------------------------------------------------------------------
# Worst error
# ----------------------------------------------------------------------------

def test_worst_error_in_either_order():
    assert bench.worst_error([0.5e-3, -1.5e-3]) == pytest.approx(1.5e-3)
    assert bench.worst_error([-1.5e-3, 0.5e-3]) == pytest.approx(1.5e-3)
    assert bench.worst_error([1.5e-3, -0.5e-3]) == pytest.approx(1.5e-3)
    assert bench.worst_error([-0.5e-3, 1.5e-3]) == pytest.approx(1.5e-3)


def test_worst_error_needs_finite_values():
    with pytest.raises(ValueError):
        bench.worst_error([0.1, np.nan])
    with pytest.raises(ValueError):
        bench.worst_error([])


# ----------------------------------------------------------------------------
# Fits
# ----------------------------------------------------------------------------

def test_code_offsets_pass_through_the_simulated_codes():
    moved = [1e-9 * (2 * core.CODES - 63.0)]
    amp = {"codes": [0, 31, 32, 63], "offsets": [np.array([-15.9e-3, -0.26e-3, 0.30e-3, 16.2e-3])]}
    offsets = fits.code_offsets(amp, moved, 0)
    assert offsets[[0, 31, 32, 63]] == pytest.approx(amp["offsets"][0], abs=1e-9)
    assert np.all(np.diff(offsets) > 0)


def test_code_offsets_refuse_a_trim_that_turns_back():
    moved = [1e-9 * (2 * core.CODES - 63.0)]
    amp = {"codes": [0, 31, 32, 63], "offsets": [np.array([-15.9e-3, 0.4e-3, 0.30e-3, 16.2e-3])]}
    with pytest.raises(ValueError):
        fits.code_offsets(amp, moved, 0)


def test_resistor_tempco_known_answer():
    temps = np.arange(-20.0, 86.0)
    unit = 9000.0 * (1 + 500e-6 * (temps - 27) + 1.2e-6 * (temps - 27) ** 2)
    value, first, second = fits.resistor_tempco({"temps": temps, "unit": unit})
    assert value == pytest.approx(9000.0, rel=1e-9)
    assert first == pytest.approx(500e-6, rel=1e-6)
    assert second == pytest.approx(1.2e-6, rel=1e-6)


def test_temperatures_hold_the_corner_and_27_c():
    temps = fits.temperatures(-20)
    assert temps[0] == -20 and temps[-1] == 85 and 27 in temps
    assert 62 in fits.temperatures(62)


# ----------------------------------------------------------------------------
# Readers
# ----------------------------------------------------------------------------

def test_sweep_is_read():
    table = runs.read_table(os.path.join(CASES, "sweep.txt"), 4, 3)
    assert table.shape == (3, 4)
    assert table[1, 1] == pytest.approx(1.1e-6)


@pytest.mark.parametrize("name", ["sweep_garbled.txt", "sweep_short_row.txt"])
def test_garbled_sweep_fails(name):
    with pytest.raises(ValueError):
        runs.read_table(os.path.join(CASES, name), 4, 3)


def test_sweep_with_too_few_rows_fails():
    with pytest.raises(ValueError):
        runs.read_table(os.path.join(CASES, "sweep.txt"), 4, 10)


def test_missing_sweep_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        runs.read_table(str(tmp_path / "dt_0.txt"), 4, 3)


def test_printed_values_are_read_and_missing_ones_fail():
    with open(os.path.join(CASES, "amp.log")) as handle:
        printed = runs.read_printed(handle.read(), r"(?:vos|fp|fn|sens)_[\d_]+")
    assert runs.need(printed, ["vos_0_31", "vos_0_32"]) == pytest.approx([-2.5778325180e-04, 3.0409208216e-04])
    with pytest.raises(ValueError):
        runs.need(printed, ["vos_0_63"])


def test_garbled_printed_value_fails():
    with open(os.path.join(CASES, "amp_garbled.log")) as handle:
        text = handle.read()
    with pytest.raises(ValueError):
        runs.read_printed(text, r"vos_[\d_]+")


def test_deck_with_an_unfilled_field_fails():
    with pytest.raises(KeyError):
        runs.fill("analog", {"header": "h.spice"})


# ----------------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------------

def test_netlist_devices_and_areas():
    subckts = netlist.read_subckts(os.path.join(CASES, "leaves.spice"))
    assert set(subckts) == {"pair", "stage", "amp"}
    pair = subckts["pair"]
    assert [inst.name for inst in pair.find(netlist.KIT_MOS, g="inp")] == ["x1"]
    assert pair.instances[1].params["as"] == pytest.approx(1187.6)
    assert pair.instances[1].area == pytest.approx(50.0)
    devices = netlist.kit_devices(subckts, "amp", "xamp")
    assert [path for path, _ in devices] == ["xamp.xpair.x0", "xamp.xpair.x1", "xamp.xstage.xmpf1"]
    assert devices[2][1].area == pytest.approx(14 * 11.2)


def test_amp_devices_leave_out_the_dac_and_tied_off_dummies():
    subckts = netlist.parse_subckts("\n".join([
        ".subckt in_pair inp inn fp fn tail vss",
        "x0 fp inp tail vss sky130_fd_pr__nfet_01v8 w=10 l=5",
        "xmd[1] vss vss vss vss sky130_fd_pr__nfet_01v8 w=10 l=1",
        "x1 fn inn tail vss sky130_fd_pr__nfet_01v8 w=10 l=5",
        ".ends",
        ".subckt trim_dac ib fp fn vss",
        "xmu fn ib vss vss sky130_fd_pr__nfet_01v8 w=2 l=20",
        ".ends",
        ".subckt error_amp inp inn fp fn tail ib vss",
        "xpair inp inn fp fn tail vss in_pair",
        "xdac ib fp fn vss trim_dac",
        ".ends"]))
    assert [path for path, _ in fits.amp_devices(subckts)] == ["xamp.xpair.x0", "xamp.xpair.x1"]


def test_threshold_sigma_from_gate_area():
    subckts = netlist.read_subckts(os.path.join(CASES, "leaves.spice"))
    coefficients = {"sw_mm_vth0_sky130_fd_pr__nfet_01v8": 3.356e-3, "mismatch_factor": 1.0}
    sigma = netlist.vt_sigma(coefficients, subckts["pair"].instances[0])
    assert sigma == pytest.approx(3.356e-3 / 50 ** 0.5)
    with pytest.raises(ValueError):
        netlist.vt_sigma(coefficients, subckts["stage"].instances[0])


def test_source_resistors_give_chain_and_node():
    subckts = netlist.parse_subckts("\n".join([
        ".subckt fc_stage vdd vss pb mir fp xa",
        "xmpf1 fp pb sf1 vdd sky130_fd_pr__pfet_01v8 w=14 l=11.2",
        "xrf1 sf1 vdd vss sky130_fd_pr__res_high_po w=0.69 l=126.3",
        "xmnm1 xa mir sm1 vss sky130_fd_pr__nfet_01v8 w=8 l=16",
        "xrm1[2] rm1[1] sm1 vss sky130_fd_pr__res_high_po w=0.69 l=157.9",
        "xrm1[1] vss rm1[1] vss sky130_fd_pr__res_high_po w=0.69 l=157.9",
        "xmnb pb pb vss vss sky130_fd_pr__nfet_01v8 w=2 l=2",
        ".ends",
        ".subckt error_amp vdd vss pb mir fp xa",
        "xstage vdd vss pb mir fp xa fc_stage",
        ".ends"]))
    devices = netlist.kit_devices(subckts, "error_amp", "xamp")
    found = fits.source_resistors(subckts, devices)
    assert [(j, node, rail, units) for j, node, rail, units, _ in found] == [
        (0, "xamp.xstage.sf1", "vdd", 1), (1, "xamp.xstage.sm1", "vss", 2)]
    assert found[1][4] == pytest.approx(0.69 * 157.9)


def test_source_resistor_adds_drop_times_its_sigma_to_the_offset():
    coefficients = {"sw_mm_vth0_sky130_fd_pr__pfet_01v8": 5.856e-3,
                    "sw_mm_sky130_fd_pr__res_high_po": 2.06e-2, "mismatch_factor": 1.0}
    amp = {"devices": [("xamp.xstage.xmpf1", "sky130_fd_pr__pfet_01v8", 100.0)], "sensitivity": [0.5],
           "sources": []}
    fit = {"coefficients": coefficients, "amp": amp}
    _, alone = spread.offset_sigmas(fit)
    amp["sources"] = [(0, 4, 100.0, 0.2)]
    _, both = spread.offset_sigmas(fit)
    resistor = 0.5 * 0.2 * 2.06e-2 / 100 ** 0.5 / 2
    assert alone == pytest.approx(0.5 * 5.856e-4)
    assert both == pytest.approx(np.hypot(alone, resistor))


# ----------------------------------------------------------------------------
# Noise breakdown
# ----------------------------------------------------------------------------

# The case holds MPF1 with white id noise of 20 nV/rtHz and flicker of
# 100 nV/rtHz at 1 Hz, and two units of RS3 at 30 nV/rtHz, from 1 to 100 Hz.
MPF_THERMAL = 4e-16 * 99
MPF_FLICKER = 1e-14 * np.log(100)
RS3_THERMAL = 2 * 9e-16 * 99


def read_case(name="noise_plot.txt"):
    return noise.read_ascii_raw(os.path.join(CASES, name))


def test_power_law_integration_known_answers():
    freq = np.array([1.0, 10.0, 100.0])
    assert noise.integrate_power(freq, np.full(3, 2e-8)) == pytest.approx(MPF_THERMAL, rel=1e-9)
    assert noise.integrate_power(freq, 1e-7 / np.sqrt(freq)) == pytest.approx(MPF_FLICKER, rel=1e-9)
    assert noise.integrate_power(freq, 1e-6 / freq) == pytest.approx(1e-12 * 0.99, rel=1e-9)


def test_breakdown_by_device_known_answer():
    names, values = read_case()
    total = np.sqrt(MPF_THERMAL + MPF_FLICKER + RS3_THERMAL)
    result = noise.breakdown(names, values, total)
    assert result["rms"] == pytest.approx(total, rel=1e-9)
    assert [row["name"] for row in result["devices"]] == ["xdut.xcore.xmirror.xrs3", "xdut.xamp.xstage.xmpf1"]
    rs3, mpf = result["devices"]
    assert rs3["rms"] == pytest.approx(np.sqrt(RS3_THERMAL), rel=1e-9)
    assert rs3["flicker"] == 0.0
    assert mpf["thermal"] == pytest.approx(np.sqrt(MPF_THERMAL), rel=1e-9)
    assert mpf["flicker"] == pytest.approx(np.sqrt(MPF_FLICKER), rel=1e-9)
    assert result["flicker"] == pytest.approx(np.sqrt(MPF_FLICKER), rel=1e-9)


@pytest.mark.parametrize("scale", [0.5, 2.0])
def test_breakdown_fails_when_the_sum_misses_onoise_total(scale):
    names, values = read_case()
    with pytest.raises(ValueError):
        noise.breakdown(names, values, scale * np.sqrt(MPF_THERMAL + MPF_FLICKER + RS3_THERMAL))


def test_spot_density_and_noise_lines():
    total = np.sqrt(MPF_THERMAL + MPF_FLICKER + RS3_THERMAL)
    result = noise.read_noise(os.path.join(CASES, "noise_plot.txt"), total, (10.0,))
    assert result["spot"][10.0] == pytest.approx(np.sqrt(4e-16 + 1e-15 + 2 * 9e-16), rel=1e-9)
    lines = bench.noise_lines(result, count=1)
    assert len(lines) == 2 and "xcore.xmirror.xrs3" in lines[1] and "xmpf1" not in lines[1]


@pytest.mark.parametrize("name", ["noise_plot_garbled.txt", "noise_plot_short.txt"])
def test_garbled_noise_file_fails(name):
    with pytest.raises(ValueError):
        read_case(name)


def test_missing_noise_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        noise.read_noise(str(tmp_path / "noise_plot.txt"), 1e-6)


def test_breakdown_ranks_the_larger_device_first_in_either_order():
    names, values = read_case()
    louder = values.copy()
    mpf = [k for k, name in enumerate(names) if ".xmpf1." in name]
    louder[:, mpf] *= 3
    louder[:, names.index("onoise_spectrum")] = 0.0
    total = np.sqrt(9 * (MPF_THERMAL + MPF_FLICKER) + RS3_THERMAL)
    result = noise.breakdown(names, louder, total)
    assert [row["name"] for row in result["devices"]] == ["xdut.xamp.xstage.xmpf1", "xdut.xcore.xmirror.xrs3"]

# Devices of an extracted leaf carry the extractor's names x0, x1 and so on.
@pytest.mark.parametrize("name, device", [
    ("onoise.m.xdut.xamp.xpair.x12.msky130_fd_pr__nfet_01v8", "xdut.xamp.xpair"),
    ("onoise_r.xdut.xcore.xratio.x48.rbody", "xdut.xcore.xratio"),
    ("onoise.m.xdut.xamp.xstage.xmpf1.msky130_fd_pr__pfet_01v8", "xdut.xamp.xstage.xmpf1"),
    ("onoise_r.xdut.xcore.xmirror.xrs3[2].rbody", "xdut.xcore.xmirror.xrs3"),
])
def test_device_names_group_extracted_leaves_and_vectors(name, device):
    assert noise.device_name(name) == device
