#!/usr/bin/env python3
# ============================================================================
# latch_offset.py  --  latch offset figures from the strobe table
# ============================================================================

import argparse
import math
import os
import sys

COLUMNS = ["index", "direction", "drive_na", "dv_mv", "q", "kick_out_mv",
           "kick_vth_mv", "decide_ns"]

# out integrates the drive from the end of rz to the strobe
INTEGRATE_US = 1.0

# A decision against the sign of out - vth counts as wrong only beyond this.
WRONG_MARGIN_MV = 10.0

# Kickback and the settling of the latch's inn gate are taken near balance,
# because out couples a fraction of its swing into the gate through the
# latch tail. Decision time is taken away from the threshold itself, where
# the latch may hang for as long as it likes.
KICK_WINDOW_MV = 10.0
DECIDE_MARGIN_MV = 1.0


class TableError(Exception):
    pass


def read_table(path):
    """Rows of the strobe table as dictionaries, in strobe order."""
    if not os.path.isfile(path):
        raise TableError(f"{path}: no strobe table")
    with open(path) as handle:
        lines = [line.split() for line in handle if line.startswith("strobe")]
    if not lines:
        raise TableError(f"{path}: empty strobe table")

    header = lines[0][1:]
    missing = [name for name in COLUMNS if name not in header]
    if missing:
        raise TableError(f"{path}: columns {' '.join(missing)} missing")

    rows = []
    for fields in lines[1:]:
        if len(fields) - 1 != len(header):
            raise TableError(f"{path}: line '{' '.join(fields)}' has {len(fields) - 1} fields, not {len(header)}")
        try:
            row = {name: float(text) for name, text in zip(header, fields[1:])}
        except ValueError:
            row = {}
        if len(row) != len(header) or not all(math.isfinite(value) for value in row.values()):
            raise TableError(f"{path}: line '{' '.join(fields)}' is not numeric")
        rows.append(row)
    if not rows:
        raise TableError(f"{path}: no strobes")
    return rows


def crossing(rows, rising):
    """Interpolated out - vth where q first changes in the sweep, and the step there."""
    want_before, want_after = (0, 1) if rising else (1, 0)
    for before, after in zip(rows, rows[1:]):
        if before["q"] == want_before and after["q"] == want_after:
            share = (0.5 - before["q"]) / (after["q"] - before["q"])
            threshold = before["dv_mv"] + share * (after["dv_mv"] - before["dv_mv"])
            return threshold, abs(after["dv_mv"] - before["dv_mv"])
    direction = "up" if rising else "down"
    raise TableError(f"q never changes from {want_before} to {want_after} in the {direction} sweep")


def capacitance_ff(rows):
    """out's capacitance from the slope of out - vth against the drive."""
    drives = [row["drive_na"] for row in rows]
    volts = [row["dv_mv"] for row in rows]
    mean_drive = sum(drives) / len(drives)
    mean_volts = sum(volts) / len(volts)
    spread = sum((drive - mean_drive) ** 2 for drive in drives)
    if spread == 0:
        raise TableError("the drive never changes")
    slope = sum((drive - mean_drive) * (volt - mean_volts) for drive, volt in zip(drives, volts)) / spread
    if slope <= 0:
        raise TableError("out - vth does not rise with the drive")
    # nA times us over mV is pF
    return 1000 * INTEGRATE_US / slope


def flips(rows):
    return sum(1 for before, after in zip(rows, rows[1:]) if before["q"] != after["q"])


def figures(rows):
    """Offset, hysteresis, decision and kickback figures of one run."""
    hung = [row for row in rows if row["decide_ns"] <= 0]
    if hung:
        raise TableError(f"no decision at strobe {hung[0]['index']:g}")

    up = [row for row in rows if row["direction"] > 0]
    down = [row for row in rows if row["direction"] < 0]
    if len(up) < 2 or len(down) < 2:
        raise TableError("the table needs an up and a down sweep")

    offset_up, step_up = crossing(up, rising=True)
    offset_down, step_down = crossing(down, rising=False)
    offset = (offset_up + offset_down) / 2

    # the strobes that bracket a threshold are near however coarse the steps
    window = max(KICK_WINDOW_MV, step_up, step_down)
    near = [row for row in rows if abs(row["dv_mv"] - offset) <= window]
    clear = [row for row in rows if abs(row["dv_mv"] - offset) >= DECIDE_MARGIN_MV]
    wrong = [row for row in rows
             if abs(row["dv_mv"]) > WRONG_MARGIN_MV and row["q"] != (row["dv_mv"] > 0)]

    result = {
        "latch_offset_mv": offset,
        "offset_up_mv":    offset_up,
        "offset_down_mv":  offset_down,
        "hysteresis_mv":   offset_up - offset_down,
        "bracket_mv":      max(step_up, step_down),
        "cout_ff":         capacitance_ff(up),
        "wrong_decisions": len(wrong),
        "extra_flips":     flips(up) + flips(down) - 2,
        "kick_out_mv":     max(row["kick_out_mv"] for row in near),
        "kick_vth_mv":     max(row["kick_vth_mv"] for row in near),
        "decide_ns":       max(row["decide_ns"] for row in clear),
    }
    if "settle_mv" in rows[0]:
        result["settle_mv"] = max(abs(row["settle_mv"]) for row in near)
    return result


def main():
    parser = argparse.ArgumentParser(description="latch offset figures from the strobe table")
    parser.add_argument("table", nargs="?",
                        default=os.path.join(os.environ.get("SIGNOFF_DIR", "."), "strobes.txt"))
    args = parser.parse_args()
    try:
        result = figures(read_table(args.table))
    except TableError as error:
        print(f"latch_offset: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
