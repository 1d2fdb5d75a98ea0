#!/usr/bin/env python3
# ============================================================================
# latch_offset.py  --  latch offset figures from the strobe table
# ============================================================================

import argparse
import math
import os
import sys

COLUMNS = ["index", "direction", "drive_na", "dv_mv", "q", "kick_out_mv",
           "kick_inn_mv", "decide_ns", "start_mv", "drift_mv"]

# out integrates the drive from the end of rz to the strobe
INTEGRATE_US = 1.0

# A decision against the sign of the drive counts as wrong only beyond this,
# in mV of out.
WRONG_MARGIN_MV = 10.0

# Kickback, the start of out against the threshold and the drift of the
# threshold are taken near balance, because out couples a fraction of its
# swing into the other input through the latch tail. Decision time is taken
# away from the threshold itself, where the latch may hang for as long as it
# likes.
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


def slope_mv_per_na(rows):
    """Least-squares slope of out - vth_s at the strobe against the drive."""
    drives = [row["drive_na"] for row in rows]
    volts = [row["dv_mv"] for row in rows]
    mean_drive = sum(drives) / len(drives)
    mean_volts = sum(volts) / len(volts)
    spread = sum((drive - mean_drive) ** 2 for drive in drives)
    if spread == 0:
        raise TableError("the drive never changes")
    slope = sum((drive - mean_drive) * (volt - mean_volts) for drive, volt in zip(drives, volts)) / spread
    if slope <= 0:
        raise TableError("out - vth_s does not rise with the drive")
    return slope


def crossing(rows, rising, key):
    """Interpolated value of key where q first changes in the sweep, and the step there."""
    want_before, want_after = (0, 1) if rising else (1, 0)
    for before, after in zip(rows, rows[1:]):
        if before["q"] == want_before and after["q"] == want_after:
            share = (0.5 - before["q"]) / (after["q"] - before["q"])
            threshold = before[key] + share * (after[key] - before[key])
            return threshold, abs(after[key] - before[key])
    direction = "up" if rising else "down"
    raise TableError(f"q never changes from {want_before} to {want_after} in the {direction} sweep")


def worst(values):
    """The value farthest from zero, with its sign."""
    return max(values, key=abs)


def flips(rows):
    return sum(1 for before, after in zip(rows, rows[1:]) if before["q"] != after["q"])


def sweep(rows, rising):
    """Threshold of one sweep in mV of out, referred to the drive, and its figures."""
    slope = slope_mv_per_na(rows)
    drive, drive_step = crossing(rows, rising, "drive_na")
    seen, _ = crossing(rows, rising, "dv_mv")
    for row in rows:
        row["swing_mv"] = slope * row["drive_na"]
    return {"offset": slope * drive, "step": slope * drive_step, "seen": seen, "slope": slope}


def figures(rows):
    """Offset, hysteresis, decision and kickback figures of one run."""
    hung = [row for row in rows if row["decide_ns"] <= 0]
    if hung:
        raise TableError(f"no decision at strobe {hung[0]['index']:g}")

    rows = [dict(row) for row in rows]
    up = [row for row in rows if row["direction"] > 0]
    down = [row for row in rows if row["direction"] < 0]
    if len(up) < 2 or len(down) < 2:
        raise TableError("the table needs an up and a down sweep")
    rising = sweep(up, rising=True)
    falling = sweep(down, rising=False)

    # the strobes that bracket a threshold are near however coarse the steps
    window = max(KICK_WINDOW_MV, rising["step"], falling["step"])
    near = [row for part, rows_of in ((rising, up), (falling, down)) for row in rows_of
            if abs(row["swing_mv"] - part["offset"]) <= window]
    clear = [row for part, rows_of in ((rising, up), (falling, down)) for row in rows_of
             if abs(row["swing_mv"] - part["offset"]) >= DECIDE_MARGIN_MV]
    wrong = [row for row in rows
             if abs(row["swing_mv"]) > WRONG_MARGIN_MV and row["q"] != (row["drive_na"] > 0)]

    # The search meets both kinds of step before it, so the worse sweep counts.
    return {
        "latch_offset_mv":  worst([rising["offset"], falling["offset"]]),
        "offset_up_mv":     rising["offset"],
        "offset_down_mv":   falling["offset"],
        "hysteresis_mv":    rising["offset"] - falling["offset"],
        "comparator_mv":    (rising["seen"] + falling["seen"]) / 2,
        "bracket_mv":       max(rising["step"], falling["step"]),
        # nA times us over mV is pF
        "cout_ff":          1000 * INTEGRATE_US / rising["slope"],
        "wrong_decisions":  len(wrong),
        "extra_flips":      flips(up) + flips(down) - 2,
        "start_mv":         worst([row["start_mv"] for row in near]),
        "drift_mv":         worst([row["drift_mv"] for row in near]),
        "kick_out_mv":      max(row["kick_out_mv"] for row in near),
        "kick_inn_mv":      max(row["kick_inn_mv"] for row in near),
        "decide_ns":        max(row["decide_ns"] for row in clear),
    }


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
