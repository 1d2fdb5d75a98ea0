# ============================================================================
# test_tc_bench.py  --  box method and sweep reader of the tc testbench
# ============================================================================

import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(__file__)), "scripts"))
import tc_bench  # noqa: E402

TEMPS = np.arange(-20.0, 85.1, 5.0)


def test_linear_reference_gives_its_slope():
    volts = 0.65 * (1 + 50e-6 * (TEMPS - 27))
    assert tc_bench.box_tc_ppm(TEMPS, volts) == pytest.approx(50.0, abs=0.2)


def test_falling_slope_gives_the_same_positive_figure():
    volts = 0.65 * (1 - 50e-6 * (TEMPS - 27))
    assert tc_bench.box_tc_ppm(TEMPS, volts) == pytest.approx(50.0, abs=0.2)


def test_extremes_in_either_order():
    # bowl with its top at the cold end, then the mirror image
    bowl = 0.65 + 4e-6 * (TEMPS - 50) ** 2
    flipped = bowl[::-1]
    expected = (bowl.max() - bowl.min()) / (bowl.mean() * 105) * 1e6
    assert tc_bench.box_tc_ppm(TEMPS, bowl) == pytest.approx(expected, rel=1e-9)
    assert tc_bench.box_tc_ppm(TEMPS, flipped) == pytest.approx(expected, rel=1e-9)
    assert expected == pytest.approx(284.9, abs=0.5)


def test_short_sweep_fails():
    with pytest.raises(ValueError):
        tc_bench.box_tc_ppm(TEMPS[2:], np.full(len(TEMPS) - 2, 0.65))


def test_nan_fails():
    volts = np.full(len(TEMPS), 0.65)
    volts[4] = np.nan
    with pytest.raises(ValueError):
        tc_bench.box_tc_ppm(TEMPS, volts)


def test_missing_sweep_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        tc_bench.read_sweep(str(tmp_path / "tc_sweep.txt"))


def test_garbled_sweep_file_fails(tmp_path):
    path = tmp_path / "tc_sweep.txt"
    path.write_text("-20 0.65\n-15 0.651\nthis is not a number\n")
    with pytest.raises(ValueError):
        tc_bench.read_sweep(str(path))


def test_log_without_code_fails():
    with pytest.raises(ValueError):
        tc_bench.read_values("code = \n", ["code"])
    assert tc_bench.read_values("x\ncode = 3.200000e+01\n", ["code"]) == {"code": 32.0}
