# ============================================================================
# noise.py  --  per-device noise from an ngspice noise1 plot
# ============================================================================

import os
import re

import numpy as np

FLICKER = "1overf"
PREFIXES = ("onoise.", "onoise_")
SUM_TOLERANCE = 0.03


# ----------------------------------------------------------------------------
# Reader
# ----------------------------------------------------------------------------

def read_ascii_raw(path):
    """Names and values of an ASCII raw file holding one real plot."""
    if not os.path.isfile(path):
        raise FileNotFoundError(f"no noise result {path}")
    with open(path) as handle:
        text = handle.read()
    head, found, body = text.partition("\nValues:\n")
    if not found:
        raise ValueError(f"{path} has no Values section")
    match = re.search(r"(?m)^No\. Variables:\s*(\d+)\s*$", head)
    points = re.search(r"(?m)^No\. Points:\s*(\d+)\s*$", head)
    listing = head.partition("\nVariables:\n")[2]
    if not (match and points and listing):
        raise ValueError(f"{path} has a garbled header")
    count = int(match.group(1))
    names = [line.split()[1] for line in listing.splitlines() if line.strip()]
    if len(names) != count:
        raise ValueError(f"{path} lists {len(names)} variables, its header says {count}")

    tokens = body.split()
    width = count + 1
    if len(tokens) != int(points.group(1)) * width:
        raise ValueError(f"{path} holds {len(tokens)} values, not {points.group(1)} points of {count}")
    try:
        table = np.array(tokens, dtype=float).reshape(-1, width)
    except ValueError as error:
        raise ValueError(f"garbled noise result {path}: {error}") from None
    if not np.array_equal(table[:, 0], np.arange(len(table))):
        raise ValueError(f"{path} has points out of order")
    values = table[:, 1:]
    if not np.all(np.isfinite(values)):
        raise ValueError(f"{path} holds values that are not finite")
    return names, values


# ----------------------------------------------------------------------------
# Integration
# ----------------------------------------------------------------------------

def integrate_power(freq, density):
    """Integral of density squared (V/rtHz) over freq, a power law between points."""
    freq = np.asarray(freq, dtype=float)
    power = np.asarray(density, dtype=float) ** 2
    if freq.ndim != 1 or freq.size < 2 or np.any(np.diff(freq) <= 0) or freq[0] <= 0:
        raise ValueError("frequencies must be positive, rising and at least two")
    if power.shape[0] != freq.size:
        raise ValueError("density and frequency lengths differ")
    if power.ndim == 1:
        return float(integrate_power(freq, np.asarray(density, dtype=float)[:, None])[0])

    low, high = freq[:-1, None], freq[1:, None]
    first, second = power[:-1], power[1:]
    trapezoid = 0.5 * (first + second) * (high - low)
    positive = (first > 0) & (second > 0)
    with np.errstate(divide="ignore", invalid="ignore"):
        ratio = np.log(high / low)
        slope = np.where(positive, np.log(second / first), 0.0) / ratio
        lift = slope + 1.0
        curve = np.where(np.abs(lift) < 1e-9, first * low * ratio,
                         first * low * ((high / low) ** lift - 1.0) / lift)
    return np.sum(np.where(positive, curve, trapezoid), axis=0)


# ----------------------------------------------------------------------------
# Devices
# ----------------------------------------------------------------------------

def device_name(name):
    """Instance path of the kit device behind a total, vector index dropped.

    The extractor names the devices of a drawn leaf x0, x1 and so on, so those
    of one extracted leaf count as one contributor under the leaf's path.
    """
    for prefix in ("onoise.m.", "onoise_r.", "onoise."):
        if name.startswith(prefix):
            path = name[len(prefix):]
            break
    else:
        path = name[len("onoise_"):]
    if "." in path:
        path = path.rsplit(".", 1)[0]
    path = re.sub(r"\[\d+\]$", "", path)
    return re.sub(r"\.x\d+$", "", path)


def breakdown(names, values, onoise_total):
    """Total and per-device rms noise (V) with their thermal and flicker parts.

    A source with parts (.id, .1overf, _thermal and the like) is integrated
    part by part, as ngspice does for onoise_total, because their sum is no
    power law between points. onoise_total is the rms that ngspice gave.
    """
    if len(names) != values.shape[1] or "frequency" not in names:
        raise ValueError("the noise plot has no frequency")
    if not np.isfinite(onoise_total) or onoise_total <= 0:
        raise ValueError(f"onoise_total of {onoise_total} is not a noise")
    freq = values[:, names.index("frequency")]
    known = set(names)

    # a source is a density whose name extends no other one
    sources, parts = [], {}
    for column, name in enumerate(names):
        if not name.startswith(PREFIXES) or name == "onoise_spectrum":
            continue
        parent = next((name.rsplit(mark, 1)[0] for mark in "._"
                       if mark in name and name.rsplit(mark, 1)[0] in known), None)
        if parent is None:
            sources.append((name, column))
        else:
            parts.setdefault(parent, []).append((name, column))
    if not sources:
        raise ValueError("the noise plot holds no device densities")

    power = integrate_power(freq, values)
    devices = {}
    for name, column in sources:
        own = parts.get(name, [])
        slow = sum(power[part] for part_name, part in own if part_name.endswith(FLICKER))
        total = sum(power[part] for _, part in own) if own else power[column]
        device = devices.setdefault(device_name(name), [0.0, 0.0])
        device[0] += total
        device[1] += slow

    summed = sum(total for total, _ in devices.values())
    if not np.isclose(np.sqrt(summed), onoise_total, rtol=SUM_TOLERANCE, atol=0):
        raise ValueError(f"the device densities integrate to {np.sqrt(summed):.4g} V rms, "
                         f"onoise_total is {onoise_total:.4g} V rms")

    rows = [{"name": name, "rms": float(np.sqrt(total)),
             "thermal": float(np.sqrt(max(total - slow, 0.0))), "flicker": float(np.sqrt(slow))}
            for name, (total, slow) in devices.items()]
    rows.sort(key=lambda row: row["rms"], reverse=True)
    return {"rms": float(np.sqrt(summed)), "flicker": float(np.sqrt(sum(slow for _, slow in devices.values()))),
            "devices": rows}


def density_at(freq, density, point):
    """Spectral density (V/rtHz) at one frequency, log-log between points."""
    freq = np.asarray(freq, dtype=float)
    density = np.asarray(density, dtype=float)
    if not freq[0] <= point <= freq[-1]:
        raise ValueError(f"{point:g} Hz lies outside the noise sweep")
    if np.any(density <= 0):
        raise ValueError("the output noise density is not positive")
    return float(np.exp(np.interp(np.log(point), np.log(freq), np.log(density))))


def read_noise(path, onoise_total, spot=(1.0, 1e3, 1e5)):
    """Breakdown and spot densities of one written noise1 plot."""
    names, values = read_ascii_raw(path)
    if "onoise_spectrum" not in names:
        raise ValueError(f"{path} has no onoise_spectrum")
    result = breakdown(names, values, onoise_total)
    freq = values[:, names.index("frequency")]
    output = values[:, names.index("onoise_spectrum")]
    result["spot"] = {point: density_at(freq, output, point) for point in spot}
    return result
