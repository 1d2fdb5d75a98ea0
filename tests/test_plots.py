# ============================================================================
# test_plots.py  --  readers and figures of the datasheet plots
# ============================================================================

import os
import sys

import numpy as np
import pytest

from bench_text import ROOT, run_deck, value
from test_bench_measures import with_stand_in

sys.path.insert(0, os.path.join(ROOT, "scripts"))
import plot_datasheet  # noqa: E402
import plot_ramp  # noqa: E402

CORNERS = ["tt", "ss_cold", "ff_hot"]
CELLS = "\n".join([
    "* The cells of bench psrr",
    "* dt_pair, extracted by Magic", ".subckt dt_pair a c vss", ".ends",
    "* r_ratio, extracted by Magic", ".subckt r_ratio a b c vref vss", ".ends",
    "* sky130_fd_sc_hd__conb_1", ".subckt sky130_fd_sc_hd__conb_1 VGND VNB VPB VPWR HI LO", ".ends",
    "* core_mirror", ".subckt core_mirror vdd vss", ".ends", ""])


def write(path, text):
    os.makedirs(os.path.dirname(path), exist_ok=True)
    with open(path, "w") as handle:
        handle.write(text)


def columns(*arrays):
    return "\n".join(" ".join(f"{x:.9e}" for x in row) for row in zip(*arrays)) + "\n"


# ----------------------------------------------------------------------------
# Sources of a run
# ----------------------------------------------------------------------------

def test_leaf_sources_skip_kit_cells(tmp_path):
    write(str(tmp_path / "cells.spice"), CELLS)
    assert plot_datasheet.leaf_sources(str(tmp_path / "cells.spice")) == {
        "dt_pair": "extracted", "r_ratio": "extracted", "core_mirror": "schematic"}


def test_source_note_names_the_extracted_leaves(tmp_path):
    for corner in CORNERS:
        write(str(tmp_path / corner / "cells.spice"), CELLS)
    note = plot_datasheet.source_note([str(tmp_path / corner) for corner in CORNERS])
    assert note == "extracted core (dt_pair, r_ratio extracted, others schematic)"


def test_source_note_of_schematic_runs(tmp_path):
    write(str(tmp_path / "tt" / "cells.spice"), CELLS.replace(", extracted by Magic", ""))
    assert plot_datasheet.source_note([str(tmp_path / "tt")]) == "schematic"


def test_runs_on_other_netlists_fail(tmp_path):
    write(str(tmp_path / "tt" / "cells.spice"), CELLS)
    write(str(tmp_path / "ff_hot" / "cells.spice"), CELLS.replace("r_ratio, extracted by Magic", "r_ratio"))
    with pytest.raises(ValueError):
        plot_datasheet.source_note([str(tmp_path / "tt"), str(tmp_path / "ff_hot")])


def test_run_conditions_from_the_banner(tmp_path):
    write(str(tmp_path / "run.sp"), "* run at ss_cold, 1.62 V, -20 C\n.temp -20\n")
    assert plot_ramp.run_conditions(str(tmp_path)) == ("ss_cold", 1.62, -20.0)


def test_run_conditions_of_a_garbled_banner_fail(tmp_path):
    write(str(tmp_path / "run.sp"), "* ramp testbench\n")
    with pytest.raises(ValueError):
        plot_ramp.run_conditions(str(tmp_path))
    with pytest.raises(FileNotFoundError):
        plot_ramp.run_conditions(str(tmp_path / "none"))


def test_missing_corner_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        plot_datasheet.run_folder(str(tmp_path), "psrr", "tt")


def test_run_folder_of_an_at_point(tmp_path):
    (tmp_path / "spec" / "ramp" / "tt_tramp_10u").mkdir(parents=True)
    folder = plot_datasheet.run_folder(str(tmp_path), "ramp", "tt", {"tramp": "10u"})
    assert os.path.basename(folder) == "tt_tramp_10u"
    with pytest.raises(FileNotFoundError):
        plot_datasheet.run_folder(str(tmp_path), "ramp", "tt")


# ----------------------------------------------------------------------------
# Rejection curve
# ----------------------------------------------------------------------------

def test_lowest_rejection_and_its_frequency():
    freq = np.logspace(1, 7, 121)
    rejection = 60 - 20 * np.exp(-np.log10(freq / 2e5) ** 2)
    lowest, where = plot_datasheet.lowest_rejection(freq, rejection)
    assert lowest == pytest.approx(40.0, abs=0.05)
    assert where == pytest.approx(2e5, rel=0.06)


def test_rejection_at_interpolates_on_log_frequency():
    freq = np.array([100.0, 10e3])
    assert plot_datasheet.rejection_at(freq, np.array([60.0, 40.0]), 1e3) == pytest.approx(50.0)
    with pytest.raises(ValueError):
        plot_datasheet.rejection_at(freq, np.array([60.0, 40.0]), 1e5)


def test_curve_out_of_order_fails(tmp_path):
    path = str(tmp_path / "psrr_curve.txt")
    write(path, columns([10.0, 100.0, 50.0], [60.0, 60.0, 60.0]))
    with pytest.raises(ValueError):
        plot_datasheet.read_curve(path)


def test_psrr_testbench_writes_its_curve(tmp_path):
    stand_in = "\n".join([
        ".subckt dasrefcal_analog vdd vss vref vg_amp vg cal rz strobe t0 t1 t2 t3 t4 t5 q core_ok",
        "rtop vdd vref 99k", "rbottom vref vss 1k", ".ends"])
    log = run_deck(with_stand_in("psrr.sp", stand_in), str(tmp_path))
    freq, rejection = plot_datasheet.read_curve(str(tmp_path / "psrr_curve.txt"))
    assert freq[0] == pytest.approx(10.0) and freq[-1] == pytest.approx(10e6)
    assert plot_datasheet.rejection_at(freq, rejection, 1e3) == pytest.approx(value(log, "psrr_db"), abs=0.01)


# ----------------------------------------------------------------------------
# Whole plots on made-up runs
# ----------------------------------------------------------------------------

def made_up_runs(out):
    temps = np.arange(-20.0, 85.1, 5.0)
    freq = np.logspace(1, 7, 121)
    time = np.linspace(0, 60e-6, 601)
    for number, corner in enumerate(CORNERS):
        volts = 0.65 + 1e-3 * number + 2e-7 * (temps - 27) ** 2
        tc = plot_datasheet.box_tc_ppm(temps, volts)
        folder = os.path.join(out, "tc", "spec", "tc", corner)
        write(os.path.join(folder, "cells.spice"), CELLS)
        write(os.path.join(folder, "tc_sweep.txt"), columns(temps, volts))
        write(os.path.join(folder, "command.log"), f"code = 31\ntc_ppm = {tc:.3f}\n")

        rejection = 60 + number - 15 * np.exp(-np.log10(freq / 1e5) ** 2)
        folder = os.path.join(out, "psrr", "spec", "psrr", corner)
        write(os.path.join(folder, "cells.spice"), CELLS)
        write(os.path.join(folder, "psrr_curve.txt"), columns(freq, rejection))
        at_1k = plot_datasheet.rejection_at(freq, rejection, 1e3)
        write(os.path.join(folder, "run.log"), f"psrr_db             =  {at_1k:.6e}\n")

        ramp = np.clip(time / 10e-6, 0, 1) * 1.8
        folder = os.path.join(out, "ramp", "spec", "ramp", f"{corner}_tramp_10u")
        write(os.path.join(folder, "cells.spice"), CELLS)
        write(os.path.join(folder, "ramp_wave.txt"),
              columns(time, 0.65 * ramp / 1.8, time, (time > 37e-6) * ramp,
                      time, ((time > 20e-6) & (time < 32e-6)) * ramp, time, ramp))


def test_plots_are_small_and_figures_agree(tmp_path, monkeypatch, capsys):
    made_up_runs(str(tmp_path / "runs"))
    doc = tmp_path / "doc"
    doc.mkdir()
    monkeypatch.setattr(sys, "argv", ["plot_datasheet.py", str(tmp_path / "runs"), "--doc", str(doc)])
    assert plot_datasheet.main() == 0
    for name in ("vref_temp.png", "psrr.png", "ramp_corners.png"):
        assert 0 < os.path.getsize(doc / name) < 60_000
    printed = capsys.readouterr().out
    assert "ss_cold" in printed and "011111" in printed


def test_tc_that_disagrees_with_the_log_fails(tmp_path):
    made_up_runs(str(tmp_path))
    write(str(tmp_path / "tc" / "spec" / "tc" / "tt" / "command.log"), "code = 31\ntc_ppm = 99.000\n")
    with pytest.raises(ValueError):
        plot_datasheet.plot_tc(str(tmp_path / "tc"), CORNERS, str(tmp_path / "vref_temp.png"))
