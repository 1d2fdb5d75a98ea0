# ============================================================================
# deck_text.py  --  testbench text reused by the scripted runs
# ============================================================================

import os
import re
import subprocess

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
STD_CELLS = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.ref",
                         "sky130_fd_sc_hd", "spice", "sky130_fd_sc_hd.spice")


def bench_body(name):
    """Lines of benches/NAME.sp less its title, includes, .end and its vdd and tramp defaults."""
    with open(os.path.join(ROOT, "benches", f"{name}.sp")) as handle:
        lines = handle.read().split("\n")[1:]
    return [line for line in lines
            if not re.match(r"(?i)\s*\.(include|end\b)", line)
            and not re.match(r"(?i)\s*\.param\s+(vdd|tramp)\s*=", line)]


# ----------------------------------------------------------------------------
# ngspice runs
# ----------------------------------------------------------------------------

FAILED = re.compile(r"(?mi)^\s*error\b|simulation\(s\) aborted|timestep too small")


class SimulationError(RuntimeError):
    pass


def run_ngspice(text, name, folder):
    """Run one deck as folder/NAME.sp; the log, kept as NAME.log, or SimulationError."""
    path = os.path.join(folder, f"{name}.sp")
    with open(path, "w") as handle:
        handle.write(text)
    result = subprocess.run(["ngspice", "-b", path], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    with open(os.path.join(folder, f"{name}.log"), "w") as handle:
        handle.write(log)
    if result.returncode != 0 or FAILED.search(log):
        raise SimulationError(f"ngspice failed on {name}, see {folder}/{name}.log")
    return log
