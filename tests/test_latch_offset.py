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

HEADER = "strobe index direction drive_na dv_mv q kick_out_mv kick_vth_mv decide_ns settle_mv"


def sweep_rows(up_threshold, down_threshold, levels=range(-20, 21, 2), kick=None, decide=None):
    """An up and a down sweep of an ideal latch with the given thresholds."""
    kick = kick or (lambda dv: 90.0)
    decide = decide or (lambda dv: 6.0)
    rows = []
    for direction, values, threshold in ((1, list(levels), up_threshold),
                                         (-1, list(levels)[::-1], down_threshold)):
        for dv in values:
            rows.append({"index": len(rows), "direction": direction, "drive_na": dv / 3.0,
                         "dv_mv": float(dv), "q": 1.0 if dv > threshold else 0.0,
                         "kick_out_mv": kick(dv), "kick_vth_mv": kick(dv) / 10,
                         "decide_ns": decide(dv), "settle_mv": 0.1})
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
    assert result["latch_offset_mv"] == pytest.approx(2.0)
    assert result["hysteresis_mv"] == pytest.approx(6.0)
    assert result["bracket_mv"] == pytest.approx(2.0)
    # 1 nA for 1 us moves out by 3 mV
    assert result["cout_ff"] == pytest.approx(333.33, rel=1e-3)
    assert result["extra_flips"] == 0
    assert result["wrong_decisions"] == 0


def test_negative_offset_keeps_its_sign():
    result = latch_offset.figures(sweep_rows(-7.0, -7.0))
    assert result["latch_offset_mv"] == pytest.approx(-7.0)
    assert result["hysteresis_mv"] == pytest.approx(0.0)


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
    assert rising["kick_vth_mv"] == pytest.approx(9.0)
    assert rising["decide_ns"] == pytest.approx(8.0)
    assert falling["decide_ns"] == pytest.approx(8.0)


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
    assert latch_offset.figures(latch_offset.read_table(str(path)))["latch_offset_mv"] == pytest.approx(2.0)
    done = subprocess.run([sys.executable, os.path.join(SCRIPTS, "latch_offset.py"), str(path)],
                          capture_output=True, text=True)
    assert done.returncode == 0
    assert "latch_offset_mv = 2\n" in done.stdout


def test_missing_table_fails(tmp_path):
    done = subprocess.run([sys.executable, os.path.join(SCRIPTS, "latch_offset.py"), str(tmp_path / "strobes.txt")],
                          capture_output=True, text=True)
    assert done.returncode != 0
    assert "latch_offset_mv" not in done.stdout


def test_garbled_line_fails(tmp_path):
    path = tmp_path / "strobes.txt"
    write_table(path, sweep_rows(5.0, -1.0))
    with open(path, "a") as handle:
        handle.write("strobe 99 1 0.1 nan 1 90 9 6 0.1\n")
    with pytest.raises(latch_offset.TableError):
        latch_offset.read_table(str(path))


def test_missing_column_fails(tmp_path):
    path = tmp_path / "strobes.txt"
    path.write_text("strobe index direction dv_mv q\nstrobe 0 1 -3 0\nstrobe 1 1 3 1\n")
    with pytest.raises(latch_offset.TableError):
        latch_offset.read_table(str(path))
