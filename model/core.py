# ============================================================================
# core.py  --  DTMOST core, loop and trim search equations
# ============================================================================

from dataclasses import dataclass

import numpy as np

BOLTZMANN_Q = 8.617333262e-5
KELVIN = 273.15

# ----------------------------------------------------------------------------
# Design counts and ratios
# ----------------------------------------------------------------------------

DT_RATIO   = 8        # DT2 units against the single DT1 unit
TWIN_RATIO = 8        # replica twins on C against the start-up replica on A
R1_UNITS   = 4
R2_UNITS   = 40       # R2A and R2B each
R3_UNITS   = 18
BITS       = 6
MIDSCALE   = 1 << (BITS - 1)
CODES      = np.arange(1 << BITS)
CENTRING   = 0.5      # codes, the unit on fp while cal is high

MISMATCH = ("dt1", "dt2", "r1", "r2a", "r2b", "r3", "k1", "k3", "vos")


def thermal_voltage(temp):
    return BOLTZMANN_Q * (temp + KELVIN)


def interp(x, xp, fp):
    """Linear interpolation that extends the end segments instead of clamping."""
    x = np.asarray(x, dtype=float)
    y = np.interp(x, xp, fp)
    low = x < xp[0]
    high = x > xp[-1]
    if np.any(low):
        y = np.where(low, fp[0] + (x - xp[0]) * (fp[1] - fp[0]) / (xp[1] - xp[0]), y)
    if np.any(high):
        y = np.where(high, fp[-1] + (x - xp[-1]) * (fp[-1] - fp[-2]) / (xp[-1] - xp[-2]), y)
    return y


def curve(x, xp, fp):
    """Cubic Hermite interpolation on a smooth table, linear past its ends."""
    xp = np.asarray(xp, dtype=float)
    fp = np.asarray(fp, dtype=float)
    x = np.asarray(x, dtype=float)
    slope = np.gradient(fp, xp)
    index = np.clip(np.searchsorted(xp, x) - 1, 0, len(xp) - 2)
    width = xp[index + 1] - xp[index]
    s = np.clip((x - xp[index]) / width, 0.0, 1.0)
    h00 = (1 + 2 * s) * (1 - s) ** 2
    h10 = s * (1 - s) ** 2
    h01 = s ** 2 * (3 - 2 * s)
    h11 = s ** 2 * (s - 1)
    y = (h00 * fp[index] + h10 * width * slope[index] + h01 * fp[index + 1]
         + h11 * width * slope[index + 1])
    y = np.where(x < xp[0], fp[0] + (x - xp[0]) * slope[0], y)
    return np.where(x > xp[-1], fp[-1] + (x - xp[-1]) * slope[-1], y)


# ----------------------------------------------------------------------------
# Fitted blocks at one temperature
# ----------------------------------------------------------------------------

@dataclass
class Blocks:
    temp: float
    volts: np.ndarray        # node voltage grid of the DTMOST tables (V)
    unit_log: np.ndarray     # ln of the DT1 unit current on that grid
    replica: np.ndarray      # start-up replica current on that grid (A)
    r_unit: float            # one res_high_po unit (ohm)
    gate: np.ndarray         # VG grid of the mirror tables (V)
    i1: np.ndarray           # MP1 into A against VG (A)
    i2: np.ndarray           # MP2 into B
    i3: np.ndarray           # MP3 into VREF
    codes: np.ndarray        # trim codes simulated at this temperature
    offsets: np.ndarray      # B - A that the amplifier needs at each of them (V)

    def unit_current(self, volts, shift=0.0):
        # capped at 1 A, past the table the scan only needs the sign
        return np.exp(np.minimum(curve(np.asarray(volts) - shift, self.volts, self.unit_log), 0.0))

    def unit_voltage(self, current):
        return curve(np.log(current), self.unit_log, self.volts)

    def replica_current(self, volts):
        return curve(volts, self.volts, self.replica)

    def gate_voltage(self, current):
        """VG at which MP2 carries current (the table falls with VG)."""
        return curve(np.log(current), np.log(self.i2[::-1]), self.gate[::-1])

    def mirror_ratios(self, gate):
        i1, i2, i3 = (np.exp(curve(gate, self.gate, np.log(table))) for table in (self.i1, self.i2, self.i3))
        return i2 / i1, i3 / i2

    def offset(self, code):
        return interp(code, self.codes, self.offsets)

    @property
    def step(self):
        """Trim step at the input, one code (V)."""
        return (self.offset(CODES[-1]) - self.offset(0)) / CODES[-1]


def mismatch_terms(values=None):
    """Every mismatch term, zero where not given, broadcast to one shape."""
    values = dict(values or {})
    unknown = set(values) - set(MISMATCH)
    if unknown:
        raise KeyError(f"unknown mismatch terms {sorted(unknown)}")
    terms = {name: np.asarray(values.get(name, 0.0), dtype=float) for name in MISMATCH}
    shape = np.broadcast_shapes(*(term.shape for term in terms.values()))
    return {name: np.broadcast_to(term, shape) for name, term in terms.items()}


# ----------------------------------------------------------------------------
# Core equations
# ----------------------------------------------------------------------------

def branches(blocks, vc, vos, k1, mismatch):
    """Node A and B currents for a given C; the loop holds B - A at the offset.

    R1 carries the DT2 group current, IDT2 = (VB - VC) / R1. The branch
    currents are I2 = VB / R2B + IDT2 into B and I1 = IDT1 + VA / R2A into A,
    and the mirror sets I2 = k1 I1.
    """
    r = blocks.r_unit
    r1 = R1_UNITS * r * (1 + mismatch["r1"])
    r2a = R2_UNITS * r * (1 + mismatch["r2a"])
    r2b = R2_UNITS * r * (1 + mismatch["r2b"])

    i_r1 = DT_RATIO * blocks.unit_current(vc, mismatch["dt2"]) + TWIN_RATIO * blocks.replica_current(vc)
    vb = vc + r1 * i_r1
    va = vb - vos
    i_dt1 = blocks.unit_current(va, mismatch["dt1"]) + blocks.replica_current(va)
    i1 = i_dt1 + va / r2a
    i2 = vb / r2b + i_r1
    return {"vc": vc, "vb": vb, "va": va, "i_r1": i_r1, "i_dt1": i_dt1, "i1": i1, "i2": i2,
            "balance": i2 - k1 * i1}


def operating_point(blocks, vos, k1, mismatch, steps=40):
    """C where the balance falls through zero, highest such C on the grid.

    The balance is also zero with the DTMOSTs off. That root lies lower, so the
    scan keeps the last falling crossing.
    """
    shape = np.broadcast(vos, k1, *mismatch.values()).shape
    grid = blocks.volts.reshape((-1,) + (1,) * len(shape))
    scan = branches(blocks, grid, vos, k1, mismatch)
    positive = scan["balance"] > 0
    falling = positive[:-1] & ~positive[1:]
    if not np.all(np.any(falling, axis=0)):
        raise ArithmeticError(f"no operating point of the core at {blocks.temp:g} C")
    last = falling.shape[0] - 1 - np.argmax(falling[::-1], axis=0)
    low = blocks.volts[last]
    high = blocks.volts[last + 1]
    for _ in range(steps):
        middle = 0.5 * (low + high)
        above = branches(blocks, middle, vos, k1, mismatch)["balance"] > 0
        low = np.where(above, middle, low)
        high = np.where(above, high, middle)
    return branches(blocks, 0.5 * (low + high), vos, k1, mismatch)


def solve(blocks, code, mismatch=None, iterations=4):
    """VREF and the node values of the closed loop with a trim code held.

    VREF = R3 I3 with I3 = k3 I2. The mirror ratios depend weakly on VG,
    so VG is found again from I2 and the core solved again.
    """
    terms = mismatch_terms(mismatch)
    vos = blocks.offset(code) + terms["vos"]
    gate = np.full(np.shape(vos), np.median(blocks.gate))
    for _ in range(iterations):
        k1, k3 = blocks.mirror_ratios(gate)
        point = operating_point(blocks, vos, k1 * (1 + terms["k1"]), terms)
        gate = blocks.gate_voltage(point["i2"])
    k1, k3 = blocks.mirror_ratios(gate)
    k3 = k3 * (1 + terms["k3"])
    r3 = R3_UNITS * blocks.r_unit * (1 + terms["r3"])
    point.update(vg=gate, k1=k1 * (1 + terms["k1"]), k3=k3, vos=vos, i3=k3 * point["i2"])
    point["vref"] = r3 * point["i3"]
    return point


def first_order(blocks, point):
    """IDT = n VT ln 8 / R1 and VREF = R3 k3 (IDT + VSG1 / R2), equal currents in DT1 and DT2."""
    n = ptat_slope(blocks, point)
    idt = n * thermal_voltage(blocks.temp) * np.log(DT_RATIO) / (R1_UNITS * blocks.r_unit)
    vref = R3_UNITS * blocks.r_unit * point["k3"] * (idt + point["va"] / (R2_UNITS * blocks.r_unit))
    return idt, vref


def ptat_slope(blocks, point):
    """n of the DT1 unit between the DT2 and DT1 densities, as n VT ln 8 reads it."""
    unit_dt2 = (point["i_r1"] - TWIN_RATIO * blocks.replica_current(point["vc"])) / DT_RATIO
    unit_dt1 = point["i_dt1"] - blocks.replica_current(point["va"])
    drop = blocks.unit_voltage(unit_dt1) - blocks.unit_voltage(unit_dt2)
    return drop / (thermal_voltage(blocks.temp) * np.log(unit_dt1 / unit_dt2))


# ----------------------------------------------------------------------------
# Trim search
# ----------------------------------------------------------------------------

def search(blocks, vos_extra=0.0):
    """Code kept by the successive approximation, bit 5 first.

    The latch reads high when the open amplifier's output rises with its
    inputs shorted, which is when the offset it needs is below zero, and the
    search keeps the last code that it reads high. One DAC unit drawn from fp
    while cal is high is half of the current that a code moves, so every
    decision is taken half a code low and the residue in closed loop lies
    within half a step either side of zero.
    """
    vos_extra = np.asarray(vos_extra, dtype=float)
    code = np.zeros(vos_extra.shape, dtype=int)
    for bit in reversed(range(BITS)):
        trial = code | (1 << bit)
        high = blocks.offset(trial - CENTRING) + vos_extra < 0
        code = np.where(high, trial, code)
    return code
