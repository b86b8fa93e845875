import math
import os
import re
import tomllib
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path

from . import layout, tables
from .errors import HoverBusError
from .liberty_text import parse

KITS = {
    "hd": {
        "library": "sky130_fd_sc_hd",
        "liberty": "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__{corner}.lib",
        "signoff": "sky130hd",
    },
    "hdll": {
        "library": "sky130_fd_sc_hdll",
        "liberty": "sky130_fd_sc_hdll/nldm/sky130_fd_sc_hdll__{corner}.lib",
        "signoff": "sky130hdll",
    },
}

# kits with configurations and committed grids
BUILT_KITS = ("hd",)

HEADER_CORNER = "tt_025C_1v80"
MODELS = "sky130A/libs.tech/combined/sky130.lib.spice"

# the only units the kits use, checked against each header
TIME_UNIT = 1e-9
CAPACITANCE_UNIT = 1e-12


class KitError(HoverBusError):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set")
    path = Path(root)
    if not (path / "sky130A").is_dir():
        raise KitError(f"PDK_ROOT={root} holds no sky130A")
    return path


def kit_info(kit):
    if kit not in KITS:
        raise KitError(f"unknown kit {kit!r}; known: {', '.join(KITS)}")
    return KITS[kit]


def _limits(kit, limits_dir=None):
    kit_info(kit)
    path = Path(limits_dir) / f"{kit}.limits.toml" if limits_dir else layout.limits(kit)
    if not path.is_file():
        raise KitError(f"{path} is missing")
    try:
        return path, tomllib.loads(path.read_text())
    except UnicodeDecodeError as problem:
        raise KitError(f"{path} is not UTF-8 text: {problem}") from None
    except tomllib.TOMLDecodeError as problem:
        raise KitError(f"{path} is not TOML: {problem}") from None


def bound(kit, limits_dir=None):
    """The specification's arc error bound (arc_error_pct, arc_error_ps) of the kit's locked limits, in seconds."""
    path, data = _limits(kit, limits_dir)
    limits = data.get("limits")
    if not isinstance(limits, dict):
        raise KitError(f"{path} has no [limits]")
    values = {}
    for name in ("arc_error_pct", "arc_error_ps"):
        value = limits.get(name)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise KitError(f"{path}: [limits] {name} must be a positive number, got {value!r}")
        values[name] = float(value)
    return tables.Bound(values["arc_error_pct"], values["arc_error_ps"] * 1e-12)


def corners(kit, limits_dir=None):
    path, data = _limits(kit, limits_dir)
    found = {}
    for entry in data.get("corner", []):
        try:
            corner = Corner(entry["name"], entry["process"], float(entry["vdd"]), float(entry["temp"]))
        except KeyError as missing:
            raise KitError(f"{path}: corner without {missing}") from None
        found[corner.name] = corner
    if not found:
        raise KitError(f"{path} names no corner")
    return found


def corner(kit, name):
    known = corners(kit)
    if name not in known:
        raise KitError(f"corner {name!r} is not among the locked corners of {kit}: {', '.join(known)}")
    return known[name]


# model section

def model_lines(process):
    """The .param and .include lines of one section of the combined library, paths made absolute."""
    library = pdk_root() / MODELS
    combined = library.parent
    text = library.read_text()
    match = re.search(rf"^\.lib\s+{re.escape(process)}\s*$(.*?)^\.endl\s+{re.escape(process)}\s*$", text, re.M | re.S)
    if not match:
        raise KitError(f"section {process!r} is not in {library}")
    lines = []
    for line in match.group(1).splitlines():
        line = line.strip()
        if line.startswith(".param"):
            lines.append(line)
        elif line.startswith(".include"):
            name = line.split(None, 1)[1].strip().strip('"')
            path = (combined / name).resolve()
            if not path.is_file():
                raise KitError(f"{path} named in section {process} is missing")
            lines.append(f'.include "{path}"')
    return lines


# liberty header

def liberty_path(kit, corner_name):
    return pdk_root() / kit_info(kit)["liberty"].format(corner=corner_name)


def header_text(path):
    text = Path(path).read_text()
    first = re.search(r"^\s*cell\s*\(", text, re.M)
    if not first:
        raise KitError(f"{path} holds no cell")
    return text[: first.start()] + "}\n"


@dataclass(frozen=True)
class Header:
    source: str
    delay_threshold: dict
    slew_lower: dict
    slew_upper: dict
    derate: float
    default_max_transition: float
    time_unit: str
    voltage_unit: str
    capacitive_load_unit: tuple
    current_unit: str
    pulling_resistance_unit: str
    leakage_power_unit: str

    def full_swing(self, slew, edge):
        """Duration of the straight ramp whose index slew is `slew`, in the unit of `slew`."""
        span = (self.slew_upper[edge] - self.slew_lower[edge]) / 100
        return slew * self.derate / span


def _number(group, name, path):
    value = group.get(name)
    if value is None:
        raise KitError(f"{path}: header has no {name}")
    try:
        return float(value)
    except (TypeError, ValueError):
        raise KitError(f"{path}: {name} is not a number: {value!r}") from None


def _string(group, name, path):
    value = group.get(name)
    if value is None:
        raise KitError(f"{path}: header has no {name}")
    return str(value).strip('"')


@lru_cache(maxsize=None)
def header(kit):
    return read_header(liberty_path(kit, HEADER_CORNER))


def read_header(path):
    path = Path(path)
    if not path.is_file():
        raise KitError(f"{path} is missing")
    library = parse(header_text(path), path)
    load_unit = library.get("capacitive_load_unit")
    if not isinstance(load_unit, list) or len(load_unit) != 2:
        raise KitError(f"{path}: capacitive_load_unit is not (number, unit): {load_unit!r}")
    try:
        load_scale = float(load_unit[0])
    except (TypeError, ValueError):
        raise KitError(f"{path}: capacitive_load_unit is not (number, unit): {load_unit!r}") from None
    result = Header(
        source=str(path),
        delay_threshold={edge: _number(library, f"output_threshold_pct_{edge}", path) for edge in ("rise", "fall")},
        slew_lower={edge: _number(library, f"slew_lower_threshold_pct_{edge}", path) for edge in ("rise", "fall")},
        slew_upper={edge: _number(library, f"slew_upper_threshold_pct_{edge}", path) for edge in ("rise", "fall")},
        derate=_number(library, "slew_derate_from_library", path),
        default_max_transition=_number(library, "default_max_transition", path) * TIME_UNIT,
        time_unit=_string(library, "time_unit", path),
        voltage_unit=_string(library, "voltage_unit", path),
        capacitive_load_unit=(load_scale, str(load_unit[1]).strip('"')),
        current_unit=_string(library, "current_unit", path),
        pulling_resistance_unit=_string(library, "pulling_resistance_unit", path),
        leakage_power_unit=_string(library, "leakage_power_unit", path),
    )
    inputs = {edge: _number(library, f"input_threshold_pct_{edge}", path) for edge in ("rise", "fall")}
    if inputs != result.delay_threshold:
        raise KitError(f"{path}: input and output delay thresholds differ ({inputs} and {result.delay_threshold})")
    if result.time_unit != "1ns" or result.capacitive_load_unit != (1.0, "pf") or result.voltage_unit != "1V":
        raise KitError(f"{path}: units are not ns, pF and V")
    return result


def extracted_netlist(cell):
    path = layout.extracted(cell)
    if not path.is_file():
        raise KitError(f"{path} is missing; run signoff extract first (make extract)")
    return path


def subckt_ports(netlist, cell):
    for line in Path(netlist).read_text().splitlines():
        words = line.split()
        if len(words) > 2 and words[0].lower() == ".subckt" and words[1] == cell:
            return words[2:]
    raise KitError(f"{netlist} has no .subckt {cell}")
