# ============================================================================
# test_bench_measures.py  --  ramp, startup and psrr figures on stand-ins
# ============================================================================

import os
import re

import pytest

from bench_text import ROOT, run_deck, value

PDK = os.environ.get("PDK_ROOT", "/opt/pdk")
KIT = [f".lib {PDK}/sky130A/libs.tech/combined/sky130.lib.spice tt",
       f".include {PDK}/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"]


def with_stand_in(bench, stand_in):
    """The testbench with its top cell replaced by a stand-in circuit."""
    with open(os.path.join(ROOT, "benches", bench)) as handle:
        text = handle.read()
    text, count = re.subn(r"(?m)^\.include \.\./spice/dasrefcal\.spice$", "\n".join(KIT + [stand_in]), text)
    assert count == 1
    return text


def ramp_stand_in(done_at=45, late_step=False, load_ua=20, offset_mv=0.3, branches=True, creep_mv=0):
    """VREF, cal, done, code and the branch nodes as sources; a fixed load on the supply."""
    vref = "0 0 15u 0.7 40u 0.7 41u 0.652"
    if late_step:
        vref = "0 0 15u 0.7 40u 0.7 41u 0.66 48u 0.66 48.1u 0.652"
    if creep_mv:
        vref += f" 55u 0.652 60u {0.652 + creep_mv * 1e-3}"
    done = f"pwl(0 0 {done_at}u 0 {done_at + 0.01}u 1.8)" if done_at else "dc 0"
    return "\n".join([
        ".subckt dasrefcal vdd vss vref clk rst_n done",
        f"vout vref vss pwl({vref})",
        f"vdone done vss {done}",
        "vcal cal vss pwl(0 0 30u 0 30.01u 1.8 42u 1.8 42.01u 0)",
        "vt0 t0 vss 1.8", "vt1 t1 vss 0", "vt2 t2 vss 0",
        "vt3 t3 vss 0", "vt4 t4 vss 0", "vt5 t5 vss 1.8",
        f"iload vdd vss {load_ua}u",
        "xanalog vss branches" if branches else "",
        ".ends",
        ".subckt branches vss",
        "va a vss 0.65",
        f"vb b vss {0.65 + offset_mv * 1e-3}",
        ".ends"])


def startup_stand_in(vref_pwl):
    return "\n".join([
        ".subckt dasrefcal vdd vss vref clk rst_n done",
        f"vout vref vss pwl({vref_pwl})",
        "vdone done vss 0", "vok core_ok vss 1.8",
        "xanalog vdd vss analog_stand_in",
        ".ends",
        ".subckt analog_stand_in vdd vss",
        "rg vg vss 1meg",
        ".ends"])


@pytest.fixture(scope="module")
def ramp_log(tmp_path_factory):
    folder = tmp_path_factory.mktemp("ramp")
    return run_deck(with_stand_in("ramp.sp", ramp_stand_in()), str(folder))


def test_ramp_reference_and_code(ramp_log):
    assert value(ramp_log, "vref_mv") == pytest.approx(652.0, abs=0.1)
    assert value(ramp_log, "vref_precal") == pytest.approx(0.7, abs=1e-3)
    assert value(ramp_log, "code") == 33


def test_ramp_ready_follows_done(ramp_log):
    assert value(ramp_log, "ready_us") == pytest.approx(35.0, abs=0.1)


def test_ramp_supply_current(ramp_log):
    assert value(ramp_log, "idd_ua") == pytest.approx(20.0, abs=0.5)


def test_ramp_ready_follows_a_late_step(tmp_path):
    log = run_deck(with_stand_in("ramp.sp", ramp_stand_in(late_step=True)), str(tmp_path))
    assert value(log, "ready_us") == pytest.approx(38.0, abs=0.2)


def test_ramp_without_done_is_never_ready(tmp_path):
    log = run_deck(with_stand_in("ramp.sp", ramp_stand_in(done_at=None)), str(tmp_path))
    assert value(log, "ready_us") > 1e5
    assert value(log, "done_err_pct") == 100


def test_ramp_error_after_done(ramp_log):
    assert value(ramp_log, "done_err_pct") == pytest.approx(0.0, abs=1e-3)


def test_ramp_error_at_an_early_done(tmp_path):
    log = run_deck(with_stand_in("ramp.sp", ramp_stand_in(done_at=40.5)), str(tmp_path))
    assert value(log, "done_err_pct") == pytest.approx(100 * 0.024 / 0.652, abs=0.05)


def test_ramp_error_at_a_late_step(tmp_path):
    log = run_deck(with_stand_in("ramp.sp", ramp_stand_in(late_step=True)), str(tmp_path))
    assert value(log, "done_err_pct") == pytest.approx(100 * 0.008 / 0.652, abs=0.02)


def test_ramp_settled_final_value_has_no_drift(ramp_log):
    assert value(ramp_log, "late_drift_pct") == pytest.approx(0.0, abs=1e-4)


# The final value is the mean of the last 0.5 us of the creep.
@pytest.mark.parametrize("creep_mv, drift_pct", [(1.3, 100 * 1.3 / 653.235), (-0.9, 100 * 0.9 / 651.145)])
def test_ramp_drift_over_the_last_5_us(tmp_path, creep_mv, drift_pct):
    log = run_deck(with_stand_in("ramp.sp", ramp_stand_in(creep_mv=creep_mv)), str(tmp_path))
    assert value(log, "late_drift_pct") == pytest.approx(drift_pct, abs=2e-3)


@pytest.mark.parametrize("offset_mv", [0.3, -0.45])
def test_ramp_residual_offset_keeps_its_sign(tmp_path, offset_mv):
    log = run_deck(with_stand_in("ramp.sp", ramp_stand_in(offset_mv=offset_mv)), str(tmp_path))
    assert value(log, "offset_res_mv") == pytest.approx(offset_mv, abs=1e-3)


def test_ramp_without_branch_nodes_gives_no_offset(tmp_path):
    log = run_deck(with_stand_in("ramp.sp", ramp_stand_in(branches=False)), str(tmp_path))
    assert value(log, "offset_res_mv") is None


def test_startup_time(tmp_path):
    log = run_deck(with_stand_in("startup.sp", startup_stand_in("0 0 10u 0.3 13u 0.64")), str(tmp_path))
    assert value(log, "up_us") == pytest.approx(2.94, abs=0.1)


def test_startup_in_the_off_state_is_never_up(tmp_path):
    log = run_deck(with_stand_in("startup.sp", startup_stand_in("0 0 10u 0.02")), str(tmp_path))
    assert value(log, "up_us") == 1000


def test_startup_latched_high_is_never_up(tmp_path):
    log = run_deck(with_stand_in("startup.sp", startup_stand_in("0 0 10u 1.4")), str(tmp_path))
    assert value(log, "up_us") == 1000


# A divider and a falling source both reject the supply by 40 dB; their
# line regulation differs in sign and their output resistance by 20 times.
@pytest.mark.parametrize("circuit, rout_kohm, line_reg", [
    (["rtop vdd vref 99k", "rbottom vref vss 1k"], 0.990, 10.0),
    (["eout ideal vss vol='0.668 - 0.01*v(vdd, vss)'", "rout ideal vref 20k"], 20.0, -10.0),
])
def test_psrr_line_regulation_and_output_resistance(tmp_path, circuit, rout_kohm, line_reg):
    stand_in = "\n".join([
        ".subckt dasrefcal_analog vdd vss vref vg_amp vg cal rz strobe t0 t1 t2 t3 t4 t5 q core_ok",
        *circuit, ".ends"])
    log = run_deck(with_stand_in("psrr.sp", stand_in), str(tmp_path))
    assert value(log, "psrr_db") == pytest.approx(40.0, abs=0.1)
    assert value(log, "rout_kohm") == pytest.approx(rout_kohm, rel=0.01)
    assert value(log, "line_reg_mv_v") == pytest.approx(line_reg, rel=0.01)
    assert value(log, "line_dev_mv") == pytest.approx(3.6, rel=0.01)
