# ============================================================================
# runs.py  --  deck filling and result readers
# ============================================================================

import os
import re
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "scripts"))
from deck_text import ROOT, STD_CELLS, SimulationError, run_ngspice  # noqa: E402, F401

DECKS = os.path.join(ROOT, "benches", "model")
TOP = os.path.join(ROOT, "spice", "dasrefcal.spice")
ERROR_AMP = os.path.join(ROOT, "spice", "error_amp.spice")


def fill(name, values):
    """benches/model/NAME.sp with every {{key}} replaced; a key left over is an error."""
    with open(os.path.join(DECKS, f"{name}.sp")) as handle:
        text = handle.read()
    for key, value in values.items():
        text = text.replace("{{" + key + "}}", str(value))
    left = re.findall(r"\{\{(\w+)\}\}", text)
    if left:
        raise KeyError(f"deck {name} still needs {', '.join(sorted(set(left)))}")
    return text


# ----------------------------------------------------------------------------
# Readers
# ----------------------------------------------------------------------------

def read_table(path, columns, rows=2):
    """A wrdata file written with wr_singlescale and wr_vecnames, as a 2-D array."""
    if not os.path.isfile(path):
        raise FileNotFoundError(f"no simulation result {path}")
    with open(path) as handle:
        lines = [line for line in handle.read().splitlines() if line.strip()]
    if len(lines) < rows + 1:
        raise ValueError(f"{path} holds {len(lines) - 1} rows, fewer than {rows}")
    rows = [line.split() for line in lines[1:]]
    if any(len(row) != columns for row in rows):
        raise ValueError(f"{path} has rows of other than {columns} columns")
    try:
        data = np.array([[float(item) for item in row] for row in rows])
    except ValueError as error:
        raise ValueError(f"garbled simulation result {path}: {error}") from None
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path} holds values that are not finite")
    return data


def read_printed(log, pattern):
    """Every 'name = number' of a log whose name matches pattern, by name."""
    values = {}
    for name, text in re.findall(rf"(?m)^\s*({pattern})\s*=\s*(\S+)\s*$", log):
        try:
            value = float(text)
        except ValueError:
            raise ValueError(f"garbled value {name} = {text}") from None
        if not np.isfinite(value):
            raise ValueError(f"{name} is not finite")
        values[name] = value
    return values


def need(values, names):
    missing = [name for name in names if name not in values]
    if missing:
        raise ValueError(f"the log has no value for {', '.join(missing[:5])}")
    return [values[name] for name in names]
