import math
import re
from dataclasses import dataclass
from pathlib import Path

from .. import kit as kitmod
from ..errors import HoverBusError

LAYERS = ("li1", "met1", "met2", "met3", "met4", "met5")

# hdll ships no technology LEF, and both libraries sit on the same metal stack
TECHLEF = "sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__{spread}.tlef"
SPREAD = {"tt": "nom", "ss": "max", "ff": "min"}

SEGMENT = 10e-6

# LEF units are um, pF and ohm
MICRON = 1e-6
PICOFARAD = 1e-12


class WireError(HoverBusError):
    pass


def lef_path(kit, corner):
    kitmod.kit_info(kit)
    process = kitmod.corner(kit, corner).process
    if process not in SPREAD:
        raise WireError(f"no technology LEF for process {process!r} of {corner}")
    return kitmod.pdk_root() / TECHLEF.format(spread=SPREAD[process])


def _statements(text):
    without = re.sub(r"#[^\n]*", "", text)
    return [statement.split() for statement in without.split(";") if statement.strip()]


def _units(text, path):
    match = re.search(r"^\s*UNITS\b(.*?)^\s*END\s+UNITS\b", text, re.M | re.S)
    if not match:
        raise WireError(f"{path} has no UNITS")
    found = {words[0]: words[1:] for words in _statements(match.group(1))}
    for name, unit in (("CAPACITANCE", "PICOFARADS"), ("RESISTANCE", "OHMS")):
        given = found.get(name, [])
        try:
            scale = float(given[1]) if len(given) == 2 and given[0] == unit else None
        except ValueError:
            scale = None
        if scale != 1:
            raise WireError(f"{path}: UNITS {name} is {' '.join(given) or 'missing'!r}, not '{unit} 1'")


def read_layer(path, layer):
    """WIDTH, RPERSQ, CPERSQDIST and EDGECAPACITANCE of one routing layer, in um, ohm, pF/um2 and pF/um."""
    path = Path(path)
    if layer not in LAYERS:
        raise WireError(f"unknown layer {layer!r}; known: {', '.join(LAYERS)}")
    if not path.is_file():
        raise WireError(f"{path} is missing")
    text = path.read_text()
    _units(text, path)
    blocks = re.findall(rf"^\s*LAYER\s+{layer}\s*$(.*?)^\s*END\s+{layer}\s*$", text, re.M | re.S)
    if len(blocks) != 1:
        raise WireError(f"{path} has {len(blocks)} LAYER {layer} blocks, not 1")

    wanted = {("WIDTH",): "width", ("RESISTANCE", "RPERSQ"): "rpersq",
              ("CAPACITANCE", "CPERSQDIST"): "cpersqdist", ("EDGECAPACITANCE",): "edge"}
    found = {}
    kind = None
    for words in _statements(blocks[0]):
        if words[0] == "TYPE":
            kind = words[1:]
        for lead, name in wanted.items():
            if tuple(words[:len(lead)]) != lead:
                continue
            if name in found:
                raise WireError(f"{path}: LAYER {layer} gives {' '.join(lead)} twice")
            rest = words[len(lead):]
            try:
                value = float(rest[0]) if len(rest) == 1 else None
            except ValueError:
                value = None
            if value is None or not math.isfinite(value) or value <= 0:
                raise WireError(f"{path}: LAYER {layer} {' '.join(lead)} is not a positive number: {' '.join(rest)!r}")
            found[name] = value
    if kind != ["ROUTING"]:
        raise WireError(f"{path}: LAYER {layer} is not TYPE ROUTING")
    missing = [" ".join(lead) for lead, name in wanted.items() if name not in found]
    if missing:
        raise WireError(f"{path}: LAYER {layer} has no {', '.join(missing)}")
    return found


def layer_rc(kit, corner, layer, lef=None):
    """Sheet resistance (ohm), area capacitance (F/m2) and capacitance of each edge (F/m) of a layer at a corner."""
    values = read_layer(lef or lef_path(kit, corner), layer)
    return (values["rpersq"], values["cpersqdist"] * PICOFARAD / MICRON**2,
            values["edge"] * PICOFARAD / MICRON)


def min_width(kit, corner, layer, lef=None):
    return read_layer(lef or lef_path(kit, corner), layer)["width"] * MICRON


@dataclass(frozen=True)
class Network:
    nodes: tuple
    resistors: tuple
    capacitors: tuple
    pins: dict

    @property
    def total_resistance(self):
        return sum(ohms for _, _, ohms in self.resistors)

    @property
    def total_capacitance(self):
        return sum(farads for _, farads in self.capacitors)


def _key(position):
    # positions in m from um in the file; a picometre grid merges pins that sit at one point
    return round(position, 12)


def network(case, corner, lef=None):
    """The wire of a case at a corner as pi segments of at most 10 um, with a node at every pin."""
    ohms_per_square, area, edge = layer_rc(case.kit, corner, case.wire.layer, lef)
    width, length = case.wire.width, case.wire.length
    per_length_r = ohms_per_square / width
    per_length_c = area * width + 2 * edge

    pins = {item.name: item.at for item in (*case.drivers, *case.receivers)}
    stops = sorted({_key(0.0), _key(length), *(_key(at) for at in pins.values())})
    if stops[0] < 0 or stops[-1] > _key(length):
        raise WireError(f"{case.name}: a pin lies off the wire of {length / MICRON:g} um")

    # positions of every node, pins on their own node
    positions = [stops[0]]
    for start, end in zip(stops, stops[1:]):
        count = max(1, math.ceil(round((end - start) / SEGMENT, 9)))
        positions += [start + (end - start) * step / count for step in range(1, count)] + [end]

    names = tuple(f"w{index}" for index in range(len(positions)))
    charge = [0.0] * len(positions)
    resistors = []
    for index, (start, end) in enumerate(zip(positions, positions[1:])):
        span = end - start
        resistors.append((names[index], names[index + 1], per_length_r * span))
        charge[index] += per_length_c * span / 2
        charge[index + 1] += per_length_c * span / 2
    at_node = {_key(position): name for position, name in zip(positions, names)}
    return Network(names, tuple(resistors), tuple(zip(names, charge)),
                   {name: at_node[_key(at)] for name, at in pins.items()})
