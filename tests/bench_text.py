# ============================================================================
# bench_text.py  --  run a testbench's measurements on a stand-in circuit
# ============================================================================

import os
import re
import subprocess

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def control_block(bench):
    """The .control section of a testbench, as written."""
    with open(os.path.join(ROOT, "benches", bench)) as handle:
        text = handle.read()
    found = re.search(r"(?ms)^\.control\n.*?^\.endc\n", text)
    if not found:
        raise ValueError(f"{bench} has no .control section")
    return found.group(0)


def bench_lines(bench, prefixes):
    """Element lines of a testbench whose names start with one of prefixes."""
    with open(os.path.join(ROOT, "benches", bench)) as handle:
        lines = handle.read().split("\n")
    return [line for line in lines if line.split()[:1] and line.split()[0].lower().startswith(prefixes)]


def run_deck(text, folder):
    """Run a deck in folder with one thread; return the log."""
    path = os.path.join(folder, "deck.sp")
    with open(path, "w") as handle:
        handle.write(text)
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write("set num_threads=1\n")
    result = subprocess.run(["ngspice", "-b", path], cwd=folder, capture_output=True, text=True, timeout=300)
    return result.stdout + result.stderr


def value(log, name):
    """The last 'name = number' of a log, or None."""
    found = re.findall(rf"(?m)^\s*{name}\s*=\s*([-+0-9.eE]+)", log)
    return float(found[-1]) if found else None
