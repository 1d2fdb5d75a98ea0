# ============================================================================
# deck_text.py  --  testbench text reused by the scripted runs
# ============================================================================

import os
import re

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
