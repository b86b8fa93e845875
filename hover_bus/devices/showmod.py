import math
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from .. import arguments
from .. import cells as cellmod
from .. import interrupt
from .. import kit as kitmod
from .. import layout
from .. import measure
from ..pool import Job
from ..errors import HoverBusError, failed
from ..files import write_json
from ..measure import render
from ..pool import FAILURE, SPICEINIT
from . import evaluate, models


class ShowmodError(HoverBusError):
    pass


LIMITS = evaluate.BIN_LIMITS
OVERLAP = ("cgso", "cgdo", "cgbo")
NO_BIN = "could not find a valid modelname"
MARKER = re.compile(r"showmod (\d+|end)")
NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")
HEADER = re.compile(r"BSIM\w* models \(.*\)")

# the wrappers and their cards come from one models_fet.spice shared by every section
EDGE_CORNER = "tt_025C_1v80"
EDGE_WRAPPERS = ("sky130_fd_pr__pfet_01v8_hvt", "sky130_fd_pr__nfet_01v8")

# offsets from an edge: relative steps reach into single-precision rounding, 2 nm passes the 1 nm tolerance
RELATIVE_STEPS = (1e-9, 3e-8, 1e-7, 3e-7, 1e-6, 1e-4)
ABSOLUTE_STEP = 2e-9

# interior sizes (um) held while the other side moves across an edge
INTERIOR_LENGTH = 0.3
INTERIOR_WIDTH = 2.0

# fingers and corners of two edges, as (l, w, nf) in um
FINGERS = ((0.15, 0.42, 1.0), (0.18, 1.0, 1.0), (0.15, 0.84, 2.0), (0.15, 0.42, 2.0), (0.15, 1.1, 2.0),
           (0.15, 2.0, 2.0), (0.15, 15.0, 5.0), (0.15, 2.1, 5.0))

# instance size of the plain overlap cards, which carry no bin limits
CARD_LENGTH = 1e-6
CARD_WIDTH = 1e-6


# printed precision

def half_unit(printed):
    """Half a unit in the sixth significant digit of a value that showmod printed."""
    if printed == 0:
        return 0.0
    return 0.5 * 10.0 ** (math.floor(math.log10(abs(printed))) - 5)


def matches(value, printed):
    return abs(value - printed) <= half_unit(printed)


# showmod output

def parse(lines, devices, names, label):
    """The values of `names` that showmod printed for each device, in order, from the lines between markers."""
    starts = {}
    for index, line in enumerate(lines):
        match = MARKER.fullmatch(line.strip())
        if match:
            if match[1] in starts:
                raise ShowmodError(f"{label}: marker 'showmod {match[1]}' printed twice")
            starts[match[1]] = index
    if "end" not in starts or any(index > starts["end"] for index in starts.values()):
        raise ShowmodError(f"{label}: the showmod output does not end with its end marker")
    extra = sorted(set(starts) - {"end"} - {str(number) for number in range(len(devices))})
    if extra:
        raise ShowmodError(f"{label}: showmod output for {', '.join(extra)} of {len(devices)} devices")
    order = sorted(starts.values())
    found = []
    for number, device in enumerate(devices):
        key = str(number)
        if key not in starts:
            raise ShowmodError(f"{label}: no showmod output for {device}")
        start = starts[key]
        stop = order[order.index(start) + 1]
        found.append(_block(lines[start + 1:stop], device, names, label))
    return found


def _block(lines, device, names, label):
    values = {}
    model = None
    for line in lines:
        words = line.split()
        if not words or HEADER.fullmatch(line.strip()):
            continue
        if words[0] == "model" and len(words) == 2 and model is None:
            model = words[1]
            continue
        if words[0] in names and len(words) == 2 and words[0] not in values and NUMBER.fullmatch(words[1]):
            values[words[0]] = float(words[1])
            continue
        raise ShowmodError(f"{label}: cannot read the showmod line {line.strip()!r} of {device}")
    if model is None:
        raise ShowmodError(f"{label}: showmod printed no model line for {device}")
    missing = [name for name in names if name not in values]
    if missing:
        raise ShowmodError(f"{label}: showmod printed no {', '.join(missing)} for {device}")
    return values


def missing_bin(lines):
    """The device that ngspice found no bin for, from the error that ends the deck, or None."""
    for index, line in enumerate(lines):
        if NO_BIN in line:
            if index == 0 or not lines[index - 1].split():
                return None
            return lines[index - 1].split()[0].lower()
    return None


# ngspice runs

@dataclass
class Group:
    """Cases shown in one deck. A netlist that holds every device (`fixed`) cannot lose one of them."""
    label: str
    includes: list
    temp: float
    cases: list
    names: tuple
    fixed: list = field(default_factory=list)

    @property
    def devices(self):
        return [case.device for case in self.cases]

    def text(self):
        queries = []
        for number, case in enumerate(self.cases):
            queries += [f'echo "showmod {number}"', f"showmod {case.device} : {' '.join(self.names)}"]
        return render("showmod.sp", label=self.label, models="\n".join(self.includes), temp=f"{self.temp:g}",
                      instances="\n".join(self.fixed + [case.line for case in self.cases if case.line]),
                      queries="\n".join(queries))


def _simulate(run_dir, label, text):
    folder = Path(run_dir) / re.sub(r"[^\w.-]+", "_", label)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / "deck.sp").write_text(text)
    try:
        with open(folder / "deck.out", "wb") as output:
            status, _ = interrupt.ngspice("deck.sp", folder, output)
    except FileNotFoundError:
        raise ShowmodError("ngspice not found on PATH") from None
    return status, (folder / "deck.out").read_text(errors="replace").splitlines(), folder


def outcome(group, status, lines, where=None):
    """The printed values of each case of a deck, [None] for a lone case that ngspice finds no bin for,
    or the device that ended a deck of several cases."""
    place = f"\n  deck: {where}/deck.sp\n  output: {where}/deck.out" if where else ""
    devices = group.devices
    if status == 0:
        failure = next((line.strip() for line in lines if FAILURE.search(line)), None)
        if failure:
            raise ShowmodError(f"{group.label}: ngspice reported {failure!r}{place}")
        return parse(lines, devices, group.names, group.label)
    device = missing_bin(lines)
    if device is None or device not in devices:
        quote = next((line.strip() for line in lines if FAILURE.search(line)), "no error line")
        raise ShowmodError(f"{group.label}: ngspice exited with status {status} ({quote}){place}")
    if len(devices) == 1:
        return [None]
    if group.fixed:
        raise ShowmodError(f"{group.label}: ngspice found no bin for {device}, which ends the deck{place}")
    return device


def run(groups, run_dir, jobs):
    """Show every case of every group. A case that ngspice finds no bin for ends its deck, so it is
    taken out and the rest of its group is run again."""
    pending = [group for group in groups if group.cases]
    with ThreadPoolExecutor(max_workers=jobs) as executor:
        while pending:
            futures = [(group, executor.submit(_simulate, run_dir, group.label, group.text())) for group in pending]
            pending = []
            for group, future in futures:
                status, lines, folder = future.result()
                result = outcome(group, status, lines, folder)
                if isinstance(result, str):
                    case = group.cases[group.devices.index(result)]
                    case.printed, case.shown = None, True
                    group.cases.remove(case)
                    pending.append(group)
                    continue
                for case, values in zip(group.cases, result):
                    case.printed, case.shown = values, True


# bin choice

@dataclass
class Case:
    label: str
    device: str
    line: str = ""
    corner: str = ""
    wrapper: str = ""
    params: dict = field(default_factory=dict)
    limits: list = field(default_factory=list)
    evaluator: int | None = None
    printed: dict | None = None
    shown: bool = False

    @property
    def ngspice(self):
        """The index of the card whose limits showmod printed, or None when ngspice found no bin."""
        if not self.shown:
            raise ShowmodError(f"{self.label}: never shown")
        if self.printed is None:
            return None
        found = [index for index, limits in enumerate(self.limits)
                 if all(matches(value, self.printed[name]) for name, value in zip(LIMITS, limits))]
        if len(found) != 1:
            text = ", ".join(f"{name} {self.printed[name]:g}" for name in LIMITS)
            raise ShowmodError(f"{self.label}: {len(found)} bins of {self.wrapper} have {text}")
        return found[0]

    def row(self):
        ngspice = self.ngspice
        return {
            "case": self.label, "corner": self.corner, "wrapper": self.wrapper,
            "l": self.params["l"], "w": self.params["w"], "nf": self.params.get("nf", 1.0),
            "evaluator": None if self.evaluator is None else list(self.limits[self.evaluator]),
            "ngspice": None if self.printed is None else [self.printed[name] for name in LIMITS],
            "agree": self.evaluator == ngspice,
        }


def evaluator_bin(section, transistor):
    """The bin limits of every card of the transistor's wrapper, and the index of the one that the
    evaluator chooses, or None when it finds none."""
    wrapper = section.wrapper(transistor.model)
    scope = wrapper.scope(section, transistor.params)
    limits = [tuple(scope.evaluate(card.params[name]) for name in LIMITS) for card in wrapper.cards]
    try:
        device = evaluate.evaluate(section, transistor)
    except evaluate.EvaluationError as problem:
        size = {name: scope.evaluate(wrapper.instance[name]) for name in ("l", "w")}
        fingers = scope.evaluate(wrapper.instance["nf"]) if "nf" in wrapper.instance else 1.0
        if evaluate.choose_bin(limits, size["l"], size["w"], fingers, section.scale) is None:
            return limits, None
        raise ShowmodError(str(problem)) from None
    return limits, [card.name for card in wrapper.cards].index(device.card)


def _case(section, corner, label, transistor, device, line=""):
    limits, index = evaluator_bin(section, transistor)
    return Case(label, device, line, corner.name, transistor.model, dict(transistor.params), limits, index)


def cell_group(kit, cell, corner):
    """Every transistor of an extracted cell at one corner, in one deck."""
    netlist = kitmod.extracted_netlist(cell.name)
    section = models.section(corner.process)
    cases = []
    for transistor in evaluate.transistors(netlist, cell.name):
        element = section.wrapper(transistor.model).element.lower()
        device = f"m.xdut.{transistor.name.lower()}.{element}"
        cases.append(_case(section, corner, f"{cell.short} {transistor.name}", transistor, device))
    ports = kitmod.subckt_ports(netlist, cell.name)
    includes = kitmod.model_lines(corner.process) + [f'.include "{netlist}"']
    return Group(f"{kit} {cell.short} {corner.name}", includes, corner.temp, cases, LIMITS,
                 [f"xdut {' '.join(['tie'] * len(ports))} {cell.name}"])


def _steps(edge, scale):
    yield "on", edge
    for step in RELATIVE_STEPS:
        yield f"-{step:g} rel", edge * (1 - step)
        yield f"+{step:g} rel", edge * (1 + step)
    yield f"-{ABSOLUTE_STEP * 1e9:g} nm", edge - ABSOLUTE_STEP / scale
    yield f"+{ABSOLUTE_STEP * 1e9:g} nm", edge + ABSOLUTE_STEP / scale


def edge_sizes(limits, scale):
    """(label, l, w, nf) of the edge cases of one wrapper, sizes in instance units."""
    unit = lambda value: float(f"{value / scale:.12g}")
    sizes = []
    for axis, first in (("l", 0), ("w", 2)):
        lows = {unit(bounds[first]) for bounds in limits}
        highs = {unit(bounds[first + 1]) for bounds in limits}
        edges = [("lowest", min(lows)), ("top", max(highs))] + [("inner", edge) for edge in sorted(lows & highs)]
        for kind, edge in edges:
            for step, value in _steps(edge, scale):
                size = (value, INTERIOR_WIDTH) if axis == "l" else (INTERIOR_LENGTH, value)
                sizes.append((f"{axis} {kind} {edge:g} {step}", *size, 1.0))
    for length, width, fingers in FINGERS:
        sizes.append((f"l={length:g} w={width:g} nf={fingers:g}", length, width, fingers))
    return sizes


def edge_groups(kit, wrappers=EDGE_WRAPPERS, sizes=None):
    """Edge cases of each wrapper: the cases that the evaluator finds a bin for share a deck, and each
    case that it finds none for has a deck of its own."""
    corner = kitmod.corner(kit, EDGE_CORNER)
    section = models.section(corner.process)
    includes = kitmod.model_lines(corner.process)
    groups = []
    for name in wrappers:
        wrapper = section.wrapper(name)
        short = name.removeprefix("sky130_fd_pr__")
        element = wrapper.element.lower()
        probe = evaluate.Transistor("x0", ("tie",) * 4, name, {"l": INTERIOR_LENGTH, "w": INTERIOR_WIDTH}, 0)
        limits, _ = evaluator_bin(section, probe)
        shared = Group(f"{kit} edges {short}", includes, corner.temp, [], LIMITS)
        groups.append(shared)
        for number, (label, length, width, fingers) in enumerate(sizes or edge_sizes(limits, section.scale)):
            params = {"l": length, "w": width, "nf": fingers}
            transistor = evaluate.Transistor(f"x{number}", ("tie",) * 4, name, params, 0)
            line = f"x{number} tie tie tie tie {name} l={length!r} w={width!r} nf={fingers!r}"
            case = _case(section, corner, f"{short} {label}", transistor, f"m.x{number}.{element}", line)
            if case.evaluator is None:
                groups.append(Group(f"{kit} edges {short} x{number}", includes, corner.temp, [case], LIMITS))
            else:
                shared.cases.append(case)
    return groups


def check_bins(kit, jobs, run_dir=None):
    """Rows of the bin check: every device of the extracted cells at each locked corner, then the edge cases."""
    groups = []
    for corner in kitmod.corners(kit).values():
        for short in cellmod.DEFAULT_CELLS:
            groups.append(cell_group(kit, cellmod.cell(kit, short), corner))
    groups += edge_groups(kit)
    cases = [case for group in groups for case in group.cases]
    run(groups, run_dir or layout.RUNS / "showmod", jobs)
    return [case.row() for case in cases]


def _span(limits):
    if limits is None:
        return "none"
    lmin, lmax, wmin, wmax = (value * 1e6 for value in limits)
    return f"[{lmin:.6g}, {lmax:.6g}) x [{wmin:.6g}, {wmax:.6g})"


def bin_table(rows):
    lines = [f"{'case':42} {'corner':13} {'l':>20} {'w':>20} {'nf':>3}  {'evaluator (um)':30} {'ngspice (um)':30} agree"]
    for row in rows:
        lines.append(f"{row['case']:42} {row['corner']:13} {row['l']!r:>20} {row['w']!r:>20} {row['nf']:>3g}"
                     f"  {_span(row['evaluator']):30} {_span(row['ngspice']):30} {'yes' if row['agree'] else 'NO'}")
    return "\n".join(lines)


# overlap defaults

def overlap_rows(path, jobs=1, run_dir=None):
    """CGSO, CGDO and CGBO of every plain card of a file, from the evaluator and from showmod."""
    path = Path(path).resolve()
    try:
        cards = models.read_cards(path)
    except models.ModelError as problem:
        raise ShowmodError(str(problem)) from None
    cases = []
    for number, (card, _) in enumerate(cards):
        line = f"m{number} tie tie tie tie {card.name} l={CARD_LENGTH!r} w={CARD_WIDTH!r}"
        cases.append(Case(card.name, f"m{number}", line))
    group = Group(f"overlap {path.stem}", [f'.include "{path}"'], 27.0, cases, OVERLAP)
    run([group], run_dir or layout.RUNS / "showmod", jobs)
    rows = []
    for case, (card, values) in zip(cases, cards):
        if case.printed is None:
            raise ShowmodError(f"{path}: ngspice found no model for {card.name}")
        for name, (value, given) in evaluate.overlap(values).items():
            printed = case.printed[name]
            rows.append({"card": card.name, "parameter": name, "given": given, "evaluator": value,
                         "ngspice": printed, "tolerance": half_unit(printed), "agree": matches(value, printed)})
    return rows


def overlap_table(rows):
    lines = [f"{'card':24} {'':4} {'given':5} {'evaluator (F/m)':>16} {'ngspice (F/m)':>14} {'tolerance':>10} agree"]
    for row in rows:
        lines.append(f"{row['card']:24} {row['parameter']:4} {'yes' if row['given'] else 'no':5}"
                     f" {row['evaluator']:16.9e} {row['ngspice']:14.6g} {row['tolerance']:10.1e}"
                     f" {'yes' if row['agree'] else 'NO'}")
    return "\n".join(lines)


# the vsat example of the BSIM3v3 Manual, Appendix D

VSAT_LENGTH = 0.5e-6
VSAT_WIDTH = 10e-6
VSAT_CARDS = ("microns", "default", "metres")


def vsat_binned(cards):
    """vsat of each card of the example at Leff 0.5 um and Weff 10 um, with the card's binunit."""
    found = {}
    for card, values in models.read_cards(cards):
        leff, weff = evaluate.effective_size(values, VSAT_LENGTH, VSAT_WIDTH)
        unit = evaluate.binunit(values, card.where())
        result, _ = evaluate.binned(values, leff, weff, unit, card.where())
        found[card.name] = {"binunit": unit, "leff": leff, "weff": weff, "vsat": result["vsat"]}
    return found


def vsat_playback(pool, cards):
    """The plain card's drain current (A) and each binned card's relative difference from it."""
    names = ("plain",) + VSAT_CARDS + ("faster",)
    deck = measure.render("vsat_playback.sp", cards=Path(cards).resolve())
    values, = pool.run([Job(deck, names, "vsat playback")])
    return values


@interrupt.guard("showmod")
def main(argv=None):
    parser = arguments.Parser(prog="python -m hover_bus.devices.showmod")
    arguments.add_kit(parser)
    parser.add_argument("--cards", help="compare the overlap defaults of the plain cards of this file instead")
    arguments.add_jobs(parser)
    parser.add_argument("--json", help="write every row here")
    options = parser.parse_args(argv)
    try:
        arguments.built(options.kit)
        arguments.announce(options.jobs)
        if options.cards:
            rows = overlap_rows(options.cards, options.jobs)
            text = overlap_table(rows)
        else:
            rows = check_bins(options.kit, options.jobs)
            text = bin_table(rows)
    except HoverBusError as problem:
        return failed(problem)
    print(text)
    if options.json:
        write_json(options.json, rows)
    misses = sum(not row["agree"] for row in rows)
    print(f"showmod: {len(rows) - misses} of {len(rows)} rows agree", file=sys.stderr)
    return 1 if misses else 0


if __name__ == "__main__":
    sys.exit(main())
