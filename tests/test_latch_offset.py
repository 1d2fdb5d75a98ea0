# ============================================================================
# test_latch_offset.py  --  latch offset figures on made-up strobe tables
# ============================================================================

import os
import subprocess
import sys

import pytest

SCRIPTS = os.path.join(os.path.dirname(os.path.dirname(__file__)), "scripts")
sys.path.insert(0, SCRIPTS)
import latch_offset  # noqa: E402

HEADER = ("strobe index direction drive_na dv_mv q kick_out_mv kick_inn_mv decide_ns "
          "start_mv drift_mv")

# 1 nA for 1 us moves out by 3 mV
SLOPE = 3.0


def sweep_rows(up_threshold, down_threshold, levels=range(-20, 21, 2), kick=None, decide=None,
               start=None, drift=None, pedestal=0.0):
    """An up and a down sweep of a latch that flips at the given drives, in mV of out.

    pedestal is where out starts against the threshold, so that it shows in
    out - vth_s at the strobe and not in the drive.
    """
    kick = kick or (lambda swing: 90.0)
    decide = decide or (lambda swing: 6.0)
    start = start or (lambda swing: 0.2)
    drift = drift or (lambda swing: 0.1)
    rows = []
    for direction, values, threshold in ((1, list(levels), up_threshold),
                                         (-1, list(levels)[::-1], down_threshold)):
        for swing in values:
            rows.append({"index": 2 * len(rows) + 1, "direction": direction, "drive_na": swing / SLOPE,
                         "dv_mv": float(swing) + pedestal, "q": 1.0 if swing > threshold else 0.0,
                         "kick_out_mv": kick(swing), "kick_inn_mv": kick(swing) / 10,
                         "decide_ns": decide(swing), "start_mv": start(swing), "drift_mv": drift(swing)})
    return rows


def write_table(path, rows):
    names = HEADER.split()[1:]
    with open(path, "w") as handle:
        handle.write(HEADER + "\n")
        for row in rows:
            handle.write("strobe " + " ".join(f"{row[name]:g}" for name in names) + "\n")


def test_offset_and_hysteresis_known_answer():
    # up sweep flips between 4 and 6 mV, down sweep between 0 and -2 mV
    result = latch_offset.figures(sweep_rows(5.0, -1.0))
    assert result["offset_up_mv"] == pytest.approx(5.0)
    assert result["offset_down_mv"] == pytest.approx(-1.0)
    assert result["latch_offset_mv"] == pytest.approx(5.0, rel=1e-4)
    assert result["hysteresis_mv"] == pytest.approx(6.0)
    assert result["comparator_mv"] == pytest.approx(2.0)
    assert result["bracket_mv"] == pytest.approx(2.0)
    assert result["cout_ff"] == pytest.approx(333.33, rel=1e-3)
    assert result["extra_flips"] == 0
    assert result["wrong_decisions"] == 0


def test_start_above_the_threshold_is_offset():
    # out starts 7 mV above the threshold, so the latch flips at -7 mV of drive
    # while out - vth_s at the strobe reads zero
    result = latch_offset.figures(sweep_rows(-7.0, -7.0, pedestal=7.0))
    assert result["latch_offset_mv"] == pytest.approx(-7.0)
    assert result["comparator_mv"] == pytest.approx(0.0)
    assert result["cout_ff"] == pytest.approx(333.33, rel=1e-3)


def test_negative_offset_keeps_its_sign():
    result = latch_offset.figures(sweep_rows(-7.0, -7.0))
    assert result["latch_offset_mv"] == pytest.approx(-7.0)
    assert result["hysteresis_mv"] == pytest.approx(0.0)


def test_worst_sweep_in_either_order():
    assert latch_offset.figures(sweep_rows(5.0, -7.0))["latch_offset_mv"] == pytest.approx(-7.0)
    assert latch_offset.figures(sweep_rows(-7.0, 5.0))["latch_offset_mv"] == pytest.approx(-7.0)
    assert latch_offset.figures(sweep_rows(7.0, -5.0))["latch_offset_mv"] == pytest.approx(7.0)
    assert latch_offset.figures(sweep_rows(-5.0, 7.0))["latch_offset_mv"] == pytest.approx(7.0)


def test_lean_beyond_the_margin_counts_wrong_decisions():
    # q stays low up to 15 mV: the strobes at 12 and 14 mV, both ways, are wrong
    result = latch_offset.figures(sweep_rows(15.0, 15.0))
    assert result["latch_offset_mv"] == pytest.approx(15.0)
    assert result["wrong_decisions"] == 4


def test_worst_kick_and_decision_in_either_order():
    rising = latch_offset.figures(sweep_rows(0.5, 0.5, kick=lambda dv: 80 + dv, decide=lambda dv: 6 + dv / 10))
    falling = latch_offset.figures(sweep_rows(0.5, 0.5, kick=lambda dv: 80 - dv, decide=lambda dv: 6 - dv / 10))
    # kickback within 10 mV of the offset (-8 to 10 mV), decisions 1 mV or more away
    assert rising["kick_out_mv"] == pytest.approx(90.0)
    assert falling["kick_out_mv"] == pytest.approx(88.0)
    assert rising["kick_inn_mv"] == pytest.approx(9.0)
    assert rising["decide_ns"] == pytest.approx(8.0)
    assert falling["decide_ns"] == pytest.approx(8.0)


def test_worst_start_and_drift_keep_their_sign_in_either_order():
    # both near the threshold only, from -8 to 10 mV
    rising = latch_offset.figures(sweep_rows(0.5, 0.5, start=lambda dv: dv / 4, drift=lambda dv: dv / 5))
    falling = latch_offset.figures(sweep_rows(0.5, 0.5, start=lambda dv: -dv / 4, drift=lambda dv: -dv / 5))
    assert rising["start_mv"] == pytest.approx(2.5)
    assert falling["start_mv"] == pytest.approx(-2.5)
    assert rising["drift_mv"] == pytest.approx(2.0)
    assert falling["drift_mv"] == pytest.approx(-2.0)


def test_coarse_steps_still_give_kickback():
    # 30 mV steps leave no strobe within 10 mV of the threshold at 15 mV
    result = latch_offset.figures(sweep_rows(15.0, 15.0, levels=range(-60, 61, 30), kick=lambda dv: 80 + dv))
    assert result["latch_offset_mv"] == pytest.approx(15.0)
    assert result["bracket_mv"] == pytest.approx(30.0)
    assert result["kick_out_mv"] == pytest.approx(110.0)


def test_extra_flip_is_counted():
    rows = sweep_rows(3.0, 3.0)
    rows[2]["q"] = 1.0
    result = latch_offset.figures(rows)
    assert result["extra_flips"] == 2


def test_drive_of_the_wrong_sign_fails():
    rows = sweep_rows(3.0, 3.0)
    for row in rows:
        row["drive_na"] = -row["drive_na"]
    with pytest.raises(latch_offset.TableError):
        latch_offset.figures(rows)


def test_strobe_without_a_decision_fails():
    rows = sweep_rows(3.0, 3.0)
    rows[5]["decide_ns"] = -1500.0
    with pytest.raises(latch_offset.TableError):
        latch_offset.figures(rows)


def test_sweep_without_a_transition_fails():
    with pytest.raises(latch_offset.TableError):
        latch_offset.figures(sweep_rows(50.0, 50.0))


def test_table_round_trip_and_command(tmp_path):
    path = tmp_path / "strobes.txt"
    write_table(path, sweep_rows(5.0, -1.0))
    assert latch_offset.figures(latch_offset.read_table(str(path)))["latch_offset_mv"] == pytest.approx(5.0, rel=1e-4)
    done = subprocess.run([sys.executable, os.path.join(SCRIPTS, "latch_offset.py"), str(path)],
                          capture_output=True, text=True)
    assert done.returncode == 0
    assert "latch_offset_mv = 5\n" in done.stdout


def test_missing_table_fails(tmp_path):
    done = subprocess.run([sys.executable, os.path.join(SCRIPTS, "latch_offset.py"), str(tmp_path / "strobes.txt")],
                          capture_output=True, text=True)
    assert done.returncode != 0
    assert "latch_offset_mv" not in done.stdout


def test_garbled_line_fails(tmp_path):
    path = tmp_path / "strobes.txt"
    write_table(path, sweep_rows(5.0, -1.0))
    with open(path, "a") as handle:
        handle.write("strobe 99 1 0.1 nan 1 90 9 6 0.2 0.1\n")
    with pytest.raises(latch_offset.TableError):
        latch_offset.read_table(str(path))


def test_missing_column_fails(tmp_path):
    path = tmp_path / "strobes.txt"
    path.write_text("strobe index direction dv_mv q\nstrobe 0 1 -3 0\nstrobe 1 1 3 1\n")
    with pytest.raises(latch_offset.TableError):
        latch_offset.read_table(str(path))
