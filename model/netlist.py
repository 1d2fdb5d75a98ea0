# ============================================================================
# netlist.py  --  subcircuits, devices and kit mismatch coefficients
# ============================================================================

import re
from dataclasses import dataclass, field

KIT_MOS = ("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__nfet_01v8_lvt", "sky130_fd_pr__pfet_01v8",
           "sky130_fd_pr__pfet_01v8_lvt", "sky130_fd_pr__pfet_01v8_hvt")
KIT_RES = ("sky130_fd_pr__res_high_po",)
MOS_PINS = ("d", "g", "s", "b")

TOKEN = re.compile(r"""\S+?='[^']*'|\S+?="[^"]*"|\S+?=\{[^}]*\}|\S+""")


@dataclass
class Instance:
    name: str
    nodes: list
    cell: str
    params: dict

    def number(self, key, default=None):
        value = self.params.get(key)
        if value is None:
            if default is None:
                raise ValueError(f"{self.name} has no numeric {key}")
            return default
        return float(value)

    @property
    def area(self):
        """Gate (or body) area in um2 as the kit's mismatch formula takes it."""
        return self.number("w") * self.number("l") * self.number("mult", 1.0)


@dataclass
class Subckt:
    name: str
    ports: list
    instances: list = field(default_factory=list)

    def find(self, cells, **pins):
        """Instances of the given cells whose named pins sit on the given nets."""
        found = []
        for inst in self.instances:
            if inst.cell not in cells:
                continue
            names = dict(zip(MOS_PINS, inst.nodes))
            if all(names.get(pin) in (nets if isinstance(nets, (set, tuple, list)) else {nets})
                   for pin, nets in pins.items()):
                found.append(inst)
        return found


# ----------------------------------------------------------------------------
# Reader
# ----------------------------------------------------------------------------

def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+") and lines:
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    return lines


def number_value(text):
    """A plain number with an optional SPICE scale suffix, or None."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*", text.lower())
    if not match:
        return None
    scale = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
             "p": 1e-12, "f": 1e-15}
    return float(match.group(1)) * scale.get(match.group(2), 1.0)


def parse_subckts(text):
    """Every subcircuit of a SPICE text, by lower-case name."""
    subckts = {}
    current = None
    for line in logical_lines(text):
        tokens = TOKEN.findall(line.lower())
        head = tokens[0]
        if head == ".subckt":
            ports = [token for token in tokens[2:] if "=" not in token]
            current = Subckt(tokens[1], ports)
            subckts[current.name] = current
        elif head.startswith(".ends"):
            current = None
        elif current is not None and head[0] == "x":
            nodes = [token for token in tokens[1:] if "=" not in token]
            params = {}
            for token in tokens[1:]:
                if "=" in token:
                    key, value = token.split("=", 1)
                    number = number_value(value)
                    if number is not None:
                        params[key] = number
            current.instances.append(Instance(head, nodes[:-1], nodes[-1], params))
    return subckts


def read_subckts(*paths):
    subckts = {}
    for path in paths:
        with open(path) as handle:
            subckts.update(parse_subckts(handle.read()))
    return subckts


# ----------------------------------------------------------------------------
# Hierarchy
# ----------------------------------------------------------------------------

def kit_devices(subckts, top, prefix, kinds=KIT_MOS):
    """(path, instance) of every kit device below top; path as ngspice names it."""
    found = []
    for inst in subckts[top].instances:
        path = f"{prefix}.{inst.name}"
        if inst.cell in kinds:
            found.append((path, inst))
        elif inst.cell in subckts:
            found += kit_devices(subckts, inst.cell, path, kinds)
    return found


def device_vector(path, inst):
    """The ngspice vector of a kit MOS instance parameter prefix, e.g. @m.xa.x1.msky130...[."""
    return f"@m.{path}.m{inst.cell}"


# ----------------------------------------------------------------------------
# Kit mismatch coefficients
# ----------------------------------------------------------------------------

def kit_files(header_path):
    with open(header_path) as handle:
        return re.findall(r'(?mi)^\s*\.include\s+"?([^"\s]+)"?', handle.read())


def mismatch_coefficients(header_path):
    """sw_mm_* matching constants of the kit and its mismatch_factor (um-based)."""
    coefficients = {}
    for path in kit_files(header_path):
        if not path.endswith("models_global.spice"):
            continue
        with open(path) as handle:
            for name, value in re.findall(r"(?mi)^\+\s*(sw_mm_\w+)\s*=\s*([-+0-9.eE]+)\s*;", handle.read()):
                coefficients[name.lower()] = float(value)
    if not coefficients:
        raise ValueError(f"no matching constants in the kit files of {header_path}")
    with open(header_path) as handle:
        factor = re.findall(r"(?mi)^\.param\s+mismatch_factor\s*=\s*([-+0-9.eE]+)", handle.read())
    coefficients["mismatch_factor"] = float(factor[-1]) if factor else 1.0
    return coefficients


def vt_sigma(coefficients, inst):
    """Threshold sigma (V) of one kit MOS instance from its gate area."""
    key = f"sw_mm_vth0_{inst.cell}"
    if key not in coefficients:
        raise ValueError(f"the kit gives no threshold matching constant for {inst.cell}")
    return coefficients[key] * coefficients["mismatch_factor"] / inst.area ** 0.5
