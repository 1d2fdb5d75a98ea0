# ============================================================================
# test_loop_probe.py  --  Tian probe of the loop testbench on known loops
# ============================================================================

import numpy as np
import pytest

from bench_text import bench_lines, control_block, run_deck, value

GM0, R1, C1 = 1e-3, 10e3, 6e-12
GM1, RO, CL = 1e-3, 1e6, 1e-9


def toy_loop(gm1=GM1, invert=False):
    """Two-stage loop around the probe. invert gives positive feedback."""
    polarity = "vg_amp 0" if invert else "0 vg_amp"
    return "\n".join([
        "* toy loop",
        f"g0 x 0 vg 0 {GM0}", f"rx x 0 {R1}", f"cx x 0 {C1}",
        f"g1 {polarity} x 0 {gm1}", f"ro vg_amp 0 {RO}",
        f"cl vg 0 {CL}", "rl vg 0 1e12",
        *bench_lines("loop.sp", ("vtian", "itian")),
        control_block("loop.sp"), ".end", ""])


def expected_margin(gm1=GM1):
    freq = np.logspace(1, 8, 200001)
    s = 2j * np.pi * freq
    gain = GM0 * R1 / (1 + s * R1 * C1) * gm1 * RO / (1 + s * RO * CL)
    cross = np.argmin(np.abs(np.abs(gain) - 1))
    return 180 + np.degrees(np.angle(gain[cross])), freq[cross]


def test_known_loop_margin(tmp_path):
    log = run_deck(toy_loop(), str(tmp_path))
    margin, crossing = expected_margin()
    assert value(log, "pm_deg") == pytest.approx(margin, abs=1.0)
    assert value(log, "ugf_khz") == pytest.approx(crossing / 1e3, rel=0.03)
    assert value(log, "dc_gain_db") == pytest.approx(80.0, abs=0.2)


def test_lower_gain_gives_more_margin(tmp_path):
    log = run_deck(toy_loop(gm1=GM1 / 4), str(tmp_path))
    margin, _ = expected_margin(GM1 / 4)
    assert margin > 60
    assert value(log, "pm_deg") == pytest.approx(margin, abs=1.0)


def test_positive_feedback_shows_no_margin(tmp_path):
    log = run_deck(toy_loop(invert=True), str(tmp_path))
    found = value(log, "pm_deg")
    assert found is None or found < 45


def test_loop_without_crossing_fails(tmp_path):
    log = run_deck(toy_loop(gm1=1e-9), str(tmp_path))
    assert "ugf" in log.lower() and ("failed" in log.lower() or "error" in log.lower())
