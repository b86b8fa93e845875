import math
import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

from .. import arguments, layout, liberty
from .. import cells as cellmod
from .. import kit as kitmod
from ..checks import pending as pendingmod
from ..errors import HoverBusError
from ..liberty_text import LibertyError
from . import load as loadmod
from . import wire as wiremod

# case files give um, fF and ps
MICRON = 1e-6
FEMTOFARAD = 1e-15
PICOSECOND = 1e-12

EDGES = ("rise", "fall")
MIN_SETTLE_PS = 1000
NAME = re.compile(r"[A-Za-z][A-Za-z0-9_]*")

FIELDS = {
    "case": ("kit", "corners", "settle", "wire", "driver", "receiver", "enable"),
    "wire": ("layer", "width", "length"),
    "driver": ("name", "cell", "at", "a"),
    "receiver": ("name", "cell", "pin", "at", "load"),
    "enable": ("driver", "holder", "edges", "slews"),
}
OPTIONAL = {"case": {"settle"}, "enable": {"holder"}, "driver": {"a"}}


class BusCaseError(HoverBusError):
    pass


@dataclass(frozen=True)
class Wire:
    layer: str
    width: float
    length: float


@dataclass(frozen=True)
class Driver:
    name: str
    cell: str
    at: float
    a: int | None


@dataclass(frozen=True)
class Receiver:
    name: str
    cell: str
    pin: str
    at: float
    load: float


@dataclass(frozen=True)
class Enable:
    driver: str
    holder: str | None
    edges: tuple
    slews: tuple


@dataclass(frozen=True)
class Case:
    name: str
    path: Path
    kit: str
    corners: tuple
    wire: Wire
    drivers: tuple
    receivers: tuple
    enable: Enable
    settle: float

    def driver(self, name):
        return next(item for item in self.drivers if item.name == name)


class _Reader:
    def __init__(self, path):
        self.path = path

    def fail(self, field, problem):
        raise BusCaseError(f"{self.path}: {field}: {problem}")

    def table(self, data, field, kind):
        if not isinstance(data, dict):
            self.fail(field, f"must be a table of {', '.join(FIELDS[kind])}")
        unknown = sorted(set(data) - set(FIELDS[kind]))
        if unknown:
            self.fail(self.join(field, unknown[0]), f"unknown field; known: {', '.join(FIELDS[kind])}")
        for name in FIELDS[kind]:
            if name not in data and name not in OPTIONAL.get(kind, ()):
                self.fail(self.join(field, name), "missing")
        return data

    @staticmethod
    def join(field, name):
        return f"{field}.{name}" if field else name

    def text(self, value, field):
        if not isinstance(value, str) or not value:
            self.fail(field, f"must be a name, got {value!r}")
        return value

    def number(self, value, field, unit, scale, least=0.0, above=True):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            self.fail(field, f"must be a number in {unit}, got {value!r}")
        if value < least or (above and value == least):
            self.fail(field, f"must be {'above' if above else 'at least'} {least:g} {unit}, got {value:g}")
        return value * scale

    def array(self, value, field, kind):
        if not isinstance(value, list) or not value:
            self.fail(field, f"must be a non-empty list of {kind}")
        return value


def parse(path):
    """The fields of a case file, checked against the project's kits, cells, pins and technology LEF."""
    path = Path(path)
    reader = _Reader(path)
    if not path.is_file():
        raise BusCaseError(f"{path} is missing")
    try:
        data = tomllib.loads(path.read_text())
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as problem:
        raise BusCaseError(f"{path} is not TOML: {problem}") from None
    reader.table(data, "", "case")

    # kit and corners
    kit = reader.text(data["kit"], "kit")
    try:
        arguments.built(kit)
    except HoverBusError as problem:
        reader.fail("kit", problem)
    corners = tuple(reader.text(item, "corners") for item in reader.array(data["corners"], "corners", "corner names"))
    try:
        locked = kitmod.corners(kit)
    except HoverBusError as problem:
        reader.fail("corners", problem)
    for corner in corners:
        if corner not in locked:
            reader.fail("corners", f"{corner} is not built; the locked corners of {kit}: {', '.join(locked)}")
    if len(set(corners)) != len(corners):
        reader.fail("corners", "a corner is named twice")
    settle = reader.number(data.get("settle", MIN_SETTLE_PS), "settle", "ps", PICOSECOND, least=MIN_SETTLE_PS,
                           above=False)

    # wire
    fields = reader.table(data["wire"], "wire", "wire")
    layer = reader.text(fields["layer"], "wire.layer")
    if layer not in wiremod.LAYERS:
        reader.fail("wire.layer", f"unknown layer {layer!r}; known: {', '.join(wiremod.LAYERS)}")
    width = reader.number(fields["width"], "wire.width", "um", MICRON)
    try:
        least = wiremod.min_width(kit, corners[0], layer)
    except HoverBusError as problem:
        reader.fail("wire.layer", problem)
    if width < least * (1 - 1e-9):
        reader.fail("wire.width", f"{width / MICRON:g} um is below the {layer} minimum width of {least / MICRON:g} um")
    length = reader.number(fields["length"], "wire.length", "um", MICRON)
    wire = Wire(layer, width, length)

    enable = reader.table(data["enable"], "enable", "enable")
    enabling = reader.text(enable["driver"], "enable.driver")

    def place(value, field):
        at = reader.number(value, field, "um", MICRON, least=-math.inf)
        if at < 0 or at > length * (1 + 1e-12):
            reader.fail(field, f"{at / MICRON:g} um is off the wire of {length / MICRON:g} um")
        return at

    def cell_of(value, field):
        short = reader.text(value, field)
        try:
            arguments.built(kit, [short])
        except HoverBusError as problem:
            reader.fail(field, problem)
        return short

    # drivers
    drivers, states = [], []
    for number, entry in enumerate(reader.array(data["driver"], "driver", "[[driver]] tables"), 1):
        field = f"driver[{number}]"
        entry = reader.table(entry, field, "driver")
        name = reader.text(entry["name"], f"{field}.name")
        drivers.append(Driver(name, cell_of(entry["cell"], f"{field}.cell"), place(entry["at"], f"{field}.at"), None))
        states.append(entry.get("a"))

    # receivers
    receivers = []
    for number, entry in enumerate(reader.array(data["receiver"], "receiver", "[[receiver]] tables"), 1):
        field = f"receiver[{number}]"
        entry = reader.table(entry, field, "receiver")
        name = reader.text(entry["name"], f"{field}.name")
        short = cell_of(entry["cell"], f"{field}.cell")
        pin = reader.text(entry["pin"], f"{field}.pin")
        inputs = cellmod.cell(kit, short).inputs
        if pin not in inputs:
            reader.fail(f"{field}.pin", f"{short} has no input {pin!r}; inputs: {', '.join(inputs)}")
        receivers.append(Receiver(name, short, pin, place(entry["at"], f"{field}.at"),
                                  reader.number(entry["load"], f"{field}.load", "fF", FEMTOFARAD, above=False)))

    # names
    seen = set()
    for kind, items in (("driver", drivers), ("receiver", receivers)):
        for number, item in enumerate(items, 1):
            field = f"{kind}[{number}].name"
            if not NAME.fullmatch(item.name):
                reader.fail(field, f"{item.name!r} must be a letter followed by letters, digits or _")
            if item.name in seen:
                reader.fail(field, f"{item.name} is used twice")
            seen.add(item.name)

    # enable, and A of every disabled driver
    names = [item.name for item in drivers]
    if enabling not in names:
        reader.fail("enable.driver", f"{enabling} is not a driver; drivers: {', '.join(names)}")
    for number, (item, a) in enumerate(zip(drivers, states), 1):
        field = f"driver[{number}].a"
        if item.name == enabling:
            if a is not None:
                reader.fail(field, f"{item.name} enables, so its A follows the edge; give A only for disabled drivers")
            continue
        if a is None:
            reader.fail(field, "missing")
        if isinstance(a, bool) or not isinstance(a, int) or a not in (0, 1):
            reader.fail(field, f"A while disabled must be 0 or 1, got {a!r}")
        drivers[number - 1] = Driver(item.name, item.cell, item.at, a)
    holder = enable.get("holder")
    if holder is not None:
        reader.text(holder, "enable.holder")
        if holder == enabling or holder not in names:
            others = [name for name in names if name != enabling]
            reader.fail("enable.holder", f"{holder} is not another driver; leave it out for an ideal source"
                        + (f", or name one of {', '.join(others)}" if others else ""))
    edges = tuple(reader.text(item, "enable.edges") for item in reader.array(enable["edges"], "enable.edges", "edges"))
    for edge in edges:
        if edge not in EDGES:
            reader.fail("enable.edges", f"{edge!r} is not an edge of Z; edges: {', '.join(EDGES)}")
    if len(set(edges)) != len(edges):
        reader.fail("enable.edges", "an edge is named twice")
    slews = tuple(reader.number(item, "enable.slews", "ps", PICOSECOND)
                  for item in reader.array(enable["slews"], "enable.slews", "slews in ps"))
    if len(set(slews)) != len(slews):
        reader.fail("enable.slews", "a slew is named twice")

    return Case(path.stem, path, kit, corners, wire, tuple(drivers), tuple(receivers),
                Enable(enabling, holder, edges, slews), settle)


def _fF(farads):
    return f"{farads / FEMTOFARAD:.2f} fF"


def check_library(case, library_dir=None, pending=None):
    """Refuse a case that the delivered library cannot time: a cell or corner it lacks, a slew off its enable
    table, or a load past the enabling driver's max_capacitance (an electrical violation, never a delay)."""
    reader = _Reader(case.path)
    library_dir = Path(library_dir) if library_dir else layout.library_dir(case.kit) / "delivered"
    pending = Path(pending) if pending else layout.pending()
    rows = pendingmod.left_out_by(pending, {case.kit, f"ci_{case.kit}"})

    def named(key):
        return f"left out by signoff/pending row {', '.join(rows[key])}"

    pins = [(f"driver[{number}]", "cell", item.cell, "Z") for number, item in enumerate(case.drivers, 1)]
    pins += [(f"receiver[{number}]", "pin", item.cell, item.pin) for number, item in enumerate(case.receivers, 1)]
    enabling = case.driver(case.enable.driver)

    for corner in case.corners:
        path = library_dir / f"{corner}.lib"
        if corner in rows:
            reader.fail("corners", f"{corner} is not delivered for {case.kit}; {named(corner)}")
        if not path.is_file():
            reader.fail("corners", f"{path} is missing; make lib-ci writes it")
        try:
            library = liberty.read_library(path, corner=corner)
        except LibertyError as problem:
            reader.fail("corners", problem)

        # cells and pins
        for field, part, short, pin in pins:
            name = cellmod.cell(case.kit, short).name
            if (name, corner) in rows:
                reader.fail(f"{field}.cell", f"{short} is not delivered at {corner}; {named((name, corner))}")
            if name not in library:
                reader.fail(f"{field}.cell", f"{path} holds no {name}, and no signoff/pending row leaves it out")
            where = f"{field}.{part}"
            if pin not in library[name]:
                reader.fail(where, f"{path}: {name} has no pin {pin}")
            for edge in case.enable.edges:
                if library[name][pin].capacitance[edge] is None:
                    reader.fail(where, f"{path}: {name} pin {pin} has no {edge} capacitance")

        # enable table of each edge
        cell = cellmod.cell(case.kit, enabling.cell)
        z = library[cell.name]["Z"]
        for edge in case.enable.edges:
            table = z.tables.get(("three_state_enable", cell.enable, f"cell_{edge}"))
            if table is None:
                reader.fail("enable.driver", f"{path}: {cell.name} has no three_state_enable cell_{edge} table")
            first, last = table.index_1[0], table.index_1[-1]
            for slew in case.enable.slews:
                if slew < first * (1 - 1e-9) or slew > last * (1 + 1e-9):
                    reader.fail("enable.slews", f"{slew / PICOSECOND:g} ps lies off the {cell.short} enable table "
                                f"at {corner} ({first / PICOSECOND:g} to {last / PICOSECOND:g} ps)")

        # electrical limit of the enabling driver
        if z.max_capacitance is None:
            reader.fail("enable.driver", f"{path}: {cell.name} Z has no max_capacitance")
        for edge in case.enable.edges:
            try:
                total = loadmod.pin_sum(case, corner, edge, library)
            except wiremod.WireError as problem:
                reader.fail("wire.layer", problem)
            if total > z.max_capacitance:
                reader.fail("enable.driver", f"electrical violation at {corner}: {enabling.name} ({cell.short}) drives "
                            f"{_fF(total)} with Z {edge}, past its max_capacitance of {_fF(z.max_capacitance)}; "
                            f"no delay is given for this case")
    return case


def read_case(path, library_dir=None, pending=None):
    """A bus case, refused with one line naming the file and field if the delivered library cannot time it."""
    return check_library(parse(path), library_dir, pending)
