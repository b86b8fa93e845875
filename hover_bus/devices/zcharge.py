import math
import sys
from dataclasses import dataclass
from pathlib import Path

from .. import arguments
from .. import cells as cellmod
from .. import kit as kitmod
from ..errors import HoverBusError, failed
from . import bsim4, evaluate, expr, models


class ZChargeError(HoverBusError):
    pass


OUTPUT = "Z"
RAILS = {"VPWR": 1, "VPB": 1, "VGND": 0, "VNB": 0}
CURVE_STEPS = 10

# a stated voltage this far outside the rails is a slip, not a node voltage
START_MARGIN = 0.5

# the bound of the computed value against ngspice's threshold charge under a quasi-static ramp
BOUND_RELATIVE = 0.05
BOUND_ABSOLUTE = 0.2e-15

# the hand check's bound on the code's own junction and overlap terms
HAND_BOUND = 0.02


@dataclass(frozen=True)
class Capacitor:
    name: str
    nodes: tuple
    farads: float


def read_capacitors(netlist, cell):
    """The C lines of a cell's subcircuit."""
    found = []
    for number, line in evaluate.subckt_lines(netlist, cell, ZChargeError):
        words = line.split()
        if not words[0].lower().startswith("c"):
            continue
        farads = expr.number(words[3]) if len(words) == 4 else None
        if farads is None or not math.isfinite(farads) or farads < 0:
            raise ZChargeError(f"{netlist}:{number}: cannot read the capacitor line {line!r}")
        found.append(Capacitor(words[0], (words[1], words[2]), farads))
    return found


# DC levels

def conducts(kind, level):
    """Whether an nmos or pmos conducts with its gate at logic `level` (0 or 1)."""
    return level == (1 if kind == "nmos" else 0)


def levels(transistors, kinds, sources):
    """The logic level (0 or 1) of every net that a conducting path joins to a source net.

    `kinds` gives nmos or pmos by instance, and `sources` the levels of the rails and pins. A net that
    no conducting path reaches is left out: these are the floating nets of a disabled driver."""
    found = dict(sources)
    while True:
        groups = {net: {net} for transistor in transistors for net in (transistor.nodes[0], transistor.nodes[2])}
        groups.update({net: {net} for net in sources})
        for transistor in transistors:
            gate = found.get(transistor.nodes[1])
            if gate is None or not conducts(kinds[transistor.name], gate):
                continue
            first, second = groups[transistor.nodes[0]], groups[transistor.nodes[2]]
            if first is not second:
                first |= second
                for net in second:
                    groups[net] = first
        resolved = {}
        for net, group in groups.items():
            values = {sources[member] for member in group if member in sources}
            if len(values) > 1:
                raise ZChargeError(f"{', '.join(sorted(group))} join both rails in this state")
            if values:
                resolved[net] = values.pop()
        if resolved.keys() <= found.keys():
            return found
        found.update(resolved)


# stack nodes

@dataclass(frozen=True)
class Node:
    """A floating net next to Z: its stated start, the voltage at which it stops following Z, and
    whether a conducting device joins it to Z."""
    name: str
    start: float
    end: float
    joins: bool
    devices: tuple


@dataclass(frozen=True)
class Swing:
    """The swing of Z from `first` to `last` (V)."""
    first: float
    last: float

    @property
    def rising(self):
        return self.last > self.first

    def passed(self, vz, level):
        return vz >= level if self.rising else vz <= level

    def follows(self, node, vz):
        """Whether `node` is joined to Z and moving with it when Z is at `vz`, which is never an end."""
        return node.joins and self.passed(vz, node.start) and not self.passed(vz, node.end)

    def volts(self, node, vz):
        """A node sits at its start until Z passes it, then follows Z until its end."""
        if not node.joins or not self.passed(vz, node.start):
            return node.start
        if self.passed(vz, node.end):
            return node.end
        return vz


@dataclass(frozen=True)
class Term:
    """One term of Z's charge: its kind, part, device (or capacitor) and nets, and its charge (C) at each point."""
    kind: str
    part: str
    device: str
    nets: tuple
    charges: tuple

    @property
    def net(self):
        return "+".join(self.nets)


@dataclass(frozen=True)
class Result:
    kit: str
    cell: str
    corner: str
    a: int
    edge: str
    vdd: float
    fraction: float
    threshold: float
    curve: tuple
    terms: tuple
    nodes: tuple
    points: tuple

    def at_threshold(self, term):
        return term.charges[self.points.index(self.fraction)]


def _check_voltages(label, given, floating, vdd):
    unknown = sorted(set(given) - set(floating))
    if unknown:
        raise ZChargeError(f"{label}: {', '.join(unknown)} is not a floating net of this state "
                           f"(floating: {', '.join(sorted(floating)) or 'none'})")
    for name, volts in given.items():
        if not (isinstance(volts, (int, float)) and math.isfinite(volts)
                and -START_MARGIN <= volts <= vdd + START_MARGIN):
            raise ZChargeError(f"{label}: {name} = {volts!r} V lies outside the rails by more than {START_MARGIN} V")


def stack_nodes(transistors, kinds, net_levels, edge, vdd, starts, ends=None):
    """The floating nets beside Z, each with its start, end and joining devices."""
    floating = sorted({net for transistor in transistors for net in (transistor.nodes[0], transistor.nodes[2])
                       if net not in net_levels and net != OUTPUT})
    _check_voltages("start", starts, floating, vdd)
    _check_voltages("end", ends or {}, floating, vdd)
    missing = [net for net in floating if net not in starts]
    if missing:
        raise ZChargeError(f"no start voltage for {', '.join(missing)}")
    last = vdd if edge == "rise" else 0.0
    nodes = {}
    for net in floating:
        beside = [transistor for transistor in transistors
                  if {transistor.nodes[0], transistor.nodes[2]} == {OUTPUT, net}]
        if not beside:
            raise ZChargeError(f"floating net {net} has no device to Z; stacks deeper than one node are not modelled")
        joins = any(net_levels.get(transistor.nodes[1]) is not None
                    and conducts(kinds[transistor.name], net_levels[transistor.nodes[1]]) for transistor in beside)
        start = starts[net]
        if net in (ends or {}):
            end = ends[net]
            if joins and (end < start if edge == "rise" else end > start):
                raise ZChargeError(f"{net} ends at {end:g} V, behind its start {start:g} V on a {edge}")
        else:
            end = max(last, start) if edge == "rise" else min(last, start)
        nodes[net] = Node(net, float(start), float(end), joins, tuple(t.name for t in beside))
    return nodes


# terms

def _device_terms(charges, transistor, volts, moving):
    """Charge functions of one device's terms on moving nets, as (kind, part, net, function of the state)."""
    drain, gate, source, body = transistor.nodes
    terms = []
    for side, net in (("drain", drain), ("source", source)):
        if net not in moving:
            continue
        for part in bsim4.PARTS:
            terms.append(("junction", f"{side} {part}", (net,),
                          lambda state, side=side, net=net, part=part:
                          charges.junction_charge(side, state[net], volts[body])[part]))
        for part in ("overlap", "fringe", "ldd"):
            terms.append(("overlap", f"{side} {part}", (net,),
                          lambda state, side=side, net=net, part=part:
                          charges.overlap_charge(side, volts[gate], state[net])[part]))
    if drain in moving and source in moving:
        terms.append(("channel", "inversion", (drain, source),
                      lambda state: charges.channel_charge(volts[gate], state[drain], volts[body])))
    return terms


def _wiring_terms(capacitor, moving):
    first, second = capacitor.nodes
    terms = []
    for net, other in ((first, second), (second, first)):
        if net in moving:
            terms.append(("wiring", "", (net,),
                          lambda state, net=net, other=other: capacitor.farads * (state[net] - state[other])))
    return terms


def compute(transistors, capacitors, devices, cell, corner, header, a, edge, starts, ends=None):
    """Z's charge on one edge of a disabled cell with A held at `a`, quasi-statically.

    `devices` maps each instance name to its evaluated device. Every floating net sits at its start
    voltage (V) until Z passes it, then follows Z when a conducting device joins it to Z, up to its
    end voltage (default: Z's last rail)."""
    if edge not in ("rise", "fall"):
        raise ZChargeError(f"edge {edge!r} is neither rise nor fall")
    if a not in (0, 1):
        raise ZChargeError(f"A = {a!r} must be 0 or 1")
    vdd = corner.vdd
    nets = {net for transistor in transistors for net in transistor.nodes}
    missing = sorted({OUTPUT, "A", cell.enable, *RAILS} - nets)
    if missing:
        raise ZChargeError(f"{cell.name}: no device touches {', '.join(missing)}")
    kinds = {transistor.name: devices[transistor.name].kind for transistor in transistors}
    sources = dict(RAILS)
    sources["A"] = a
    sources[cell.enable] = 1 - cellmod.enabled_state(cell)
    net_levels = levels(transistors, kinds, sources)
    if OUTPUT in net_levels:
        raise ZChargeError(f"{cell.name}: Z is driven to {net_levels[OUTPUT]} with A={a} and {cell.enable} "
                           f"at {sources[cell.enable]}")
    nodes = stack_nodes(transistors, kinds, net_levels, edge, vdd, starts, ends)
    first, last = (0.0, vdd) if edge == "rise" else (vdd, 0.0)
    swing = Swing(first, last)

    fixed = {net: vdd * level for net, level in net_levels.items()}
    moving = {OUTPUT, *nodes}
    terms = []
    for transistor in transistors:
        drain, gate, source, body = transistor.nodes
        if drain not in moving and source not in moving:
            continue
        if gate not in fixed or body not in fixed:
            raise ZChargeError(f"{transistor.name}: gate {gate} and body {body} must be held by the cell")
        charges = bsim4.Charges(devices[transistor.name], corner.temp)
        for kind, part, nets, function in _device_terms(charges, transistor, fixed, moving):
            terms.append((kind, part, transistor.name, nets, function))
    for capacitor in capacitors:
        loose = [net for net in capacitor.nodes if net not in fixed and net not in moving]
        if loose and set(capacitor.nodes) & moving:
            raise ZChargeError(f"{capacitor.name}: {loose[0]} is held by no device of the cell")
        for kind, part, nets, function in _wiring_terms(capacitor, moving):
            terms.append((kind, part, capacitor.name, nets, function))

    # every voltage at which a node joins or leaves Z, so that each term is summed only where it is joined
    fraction = header.delay_threshold[edge] / 100.0
    tenths = [step / CURVE_STEPS for step in range(1, CURVE_STEPS + 1)]
    fractions = sorted({0.0, fraction, *tenths})
    marks = set(fractions)
    for node in nodes.values():
        for level in (node.start, node.end):
            share = (level - first) / (last - first)
            if 0.0 < share < 1.0:
                marks.add(share)
    marks = sorted(marks)

    def state(vz):
        volts = dict(fixed)
        volts[OUTPUT] = vz
        for node in nodes.values():
            volts[node.name] = swing.volts(node, vz)
        return volts

    def joined(net, vz):
        return net == OUTPUT or swing.follows(nodes[net], vz)

    totals = []
    for kind, part, name, nets, function in terms:
        running, at_marks = 0.0, {0.0: 0.0}
        before = state(first)
        for start, stop in zip(marks, marks[1:]):
            after = state(first + stop * (last - first))
            middle = first + 0.5 * (start + stop) * (last - first)
            if all(joined(net, middle) for net in nets):
                running += function(after) - function(before)
            at_marks[stop] = running
            before = after
        totals.append(Term(kind, part, name, nets, tuple(at_marks[share] for share in fractions)))

    sign = 1.0 if edge == "rise" else -1.0
    curve = tuple((sign * vdd * share, sum(term.charges[fractions.index(share)] for term in totals))
                  for share in tenths)
    at = fractions.index(fraction)
    threshold = sum(term.charges[at] for term in totals) / (sign * vdd * fraction)
    if not threshold > 0.0:
        raise ZChargeError(f"{cell.name} A={a} {edge}: the charge at the threshold is not positive")
    return Result(cell.kit, cell.short, corner.name, a, edge, vdd, fraction, threshold, curve, tuple(totals),
                  tuple(nodes.values()), tuple(fractions))


@dataclass(frozen=True)
class Evaluated:
    """A kit cell at one corner: its netlist's transistors and capacitors, and each device evaluated."""
    cell: cellmod.Cell
    corner: kitmod.Corner
    transistors: list
    capacitors: list
    devices: dict


def load(kit, short, corner_name, netlist=None):
    """A cell from its extracted netlist (or `netlist`) with the corner's models."""
    cell = cellmod.cell(kit, short)
    corner = kitmod.corner(kit, corner_name)
    netlist = Path(netlist) if netlist else kitmod.extracted_netlist(cell.name)
    if not netlist.is_file():
        raise ZChargeError(f"{netlist} is missing")
    transistors = evaluate.transistors(netlist, cell.name)
    section = models.section(corner.process)
    devices = {transistor.name: evaluate.evaluate(section, transistor) for transistor in transistors}
    return Evaluated(cell, corner, transistors, read_capacitors(netlist, cell.name), devices)


def cell_charge(kit, short, corner_name, a, edge, starts, ends=None, netlist=None):
    """compute() for a cell of the kit."""
    loaded = load(kit, short, corner_name, netlist)
    return compute(loaded.transistors, loaded.capacitors, loaded.devices, loaded.cell, loaded.corner,
                   kitmod.header(kit), a, edge, starts, ends)


def against(computed, reference):
    """The error of a computed threshold charge per volt (F) against ngspice's, its bound and whether it passes."""
    if not (math.isfinite(computed) and math.isfinite(reference) and reference > 0.0):
        raise ZChargeError(f"cannot compare {computed!r} F with {reference!r} F")
    error = computed - reference
    bound = max(BOUND_RELATIVE * reference, BOUND_ABSOLUTE)
    return error, bound, abs(error) <= bound


# hand check

@dataclass(frozen=True)
class HandRow:
    term: str
    device: str
    side: str
    code: float
    hand: float

    @property
    def error(self):
        return self.code / self.hand - 1.0 if self.hand else math.inf

    @property
    def passed(self):
        return abs(self.error) <= HAND_BOUND


def hand_check(result, devices, transistors, name=None):
    """The junction area and overlap terms of one nfet on Z, against closed forms from the card alone.

    The junction is cj A pb / (1 - mj) ((1 + Vr / pb)^(1 - mj)) between the reverse voltages at the
    start and at the threshold, with the card's cj, mj and pb at their nominal values and the drawn
    area. The overlap is cgdo (or cgso) times W - 2 dwc times the swing. The default device is the
    first nfet on Z in netlist order."""
    on_z = [transistor for transistor in transistors
            if OUTPUT in (transistor.nodes[0], transistor.nodes[2]) and devices[transistor.name].kind == "nmos"]
    if name is not None:
        on_z = [transistor for transistor in on_z if transistor.name == name]
    if not on_z:
        named = f" {name}" if name else ""
        raise ZChargeError(f"{result.cell}: no nfet{named} on Z for the hand check")
    transistor = on_z[0]
    if transistor.nodes[3] != "VNB":
        raise ZChargeError(f"{transistor.name}: the hand check takes the body at VNB, not {transistor.nodes[3]}")
    device = devices[transistor.name]
    values = device.values
    side, letter = ("drain", "d") if transistor.nodes[0] == OUTPUT else ("source", "s")
    card = lambda key: values.get(key + letter, values.get(key + "s"))
    if card("cj") is None or card("mj") is None or card("pb") is None:
        raise ZChargeError(f"{transistor.name}: the card gives no cj{letter}, mj{letter} and pb{letter}")
    if "a" + letter not in transistor.params:
        raise ZChargeError(f"{transistor.name}: the netlist gives no a{letter}")
    area = transistor.params["a" + letter] * device.scale ** 2
    cj, mj, pb = card("cj"), card("mj"), card("pb")
    first = 0.0 if result.edge == "rise" else result.vdd
    threshold = first + (1.0 if result.edge == "rise" else -1.0) * result.fraction * result.vdd
    depletion = lambda reverse: cj * area * pb / (1.0 - mj) * (1.0 + reverse / pb) ** (1.0 - mj)
    junction = depletion(threshold) - depletion(first)

    overlap_unit = values.get(f"cg{letter}o")
    if overlap_unit is None:
        raise ZChargeError(f"{transistor.name}: the card gives no cg{letter}o")
    width = transistor.params["w"] * device.scale / device.fingers - 2.0 * values.get("dwc", values.get("wint", 0.0))
    overlap = overlap_unit * width * (threshold - first) * device.fingers

    def code(kind, parts):
        return sum(result.at_threshold(term) for term in result.terms
                   if term.kind == kind and term.device == transistor.name and term.net == OUTPUT
                   and term.part in parts)

    return [
        HandRow("junction area", transistor.name, side, code("junction", {f"{side} area"}), junction),
        HandRow("overlap", transistor.name, side,
                code("overlap", {f"{side} overlap", f"{side} fringe", f"{side} ldd"}), overlap),
    ]


# report

def report(result, unit, hand=None):
    """The result as text, capacitances in the library's unit `unit` (farads per unit, name)."""
    scale, name = unit
    per = lambda farads: farads / scale
    volts = result.fraction * result.vdd
    swing = volts if result.edge == "rise" else -volts
    lines = [f"{result.kit} {result.cell} {result.corner} A={result.a} {result.edge}: threshold charge per volt "
             f"{per(result.threshold):.6g} {name} (Z moved {volts:.4g} V of {result.vdd:g} V)", ""]
    lines.append("floating nets")
    lines.append(f"  {'net':12} {'start (V)':>10} {'end (V)':>9} {'joins Z':>8}  devices to Z")
    for node in result.nodes:
        lines.append(f"  {node.name:12} {node.start:10.4f} {node.end:9.4f} {'yes' if node.joins else 'never':>8}  "
                     f"{' '.join(node.devices)}")
    lines += ["", f"terms at the threshold ({name}, charge over the threshold swing)"]
    lines.append(f"  {'kind':9} {'part':20} {'device':8} {'net':22} {'value':>10}")
    sums = {}
    for term in result.terms:
        value = result.at_threshold(term) / swing
        sums[term.kind] = sums.get(term.kind, 0.0) + value
        if term.charges == tuple(0.0 for _ in term.charges):
            continue
        lines.append(f"  {term.kind:9} {term.part:20} {term.device:8} {term.net:22} {per(value):10.6f}")
    lines += ["", f"sum by kind ({name})"]
    for kind, value in sums.items():
        lines.append(f"  {kind:9} {per(value):10.6f}")
    lines.append(f"  {'total':9} {per(result.threshold):10.6f}")
    lines += ["", f"charge curve ({name} V)", f"  {'dV (V)':>8} {'charge':>12} {'per volt':>10}"]
    for step, charge in result.curve:
        lines.append(f"  {step:8.4f} {per(charge):12.6g} {per(charge / step):10.6f}")
    if hand is not None:
        lines += ["", f"hand check (bound {100 * HAND_BOUND:g}%)",
                  f"  {'term':14} {'device':8} {'side':7} {'code':>12} {'hand':>12} {'error':>8}"]
        for row in hand:
            lines.append(f"  {row.term:14} {row.device:8} {row.side:7} {per(row.code / swing):12.6f} "
                         f"{per(row.hand / swing):12.6f} {100 * row.error:7.2f}%{'' if row.passed else '  MISS'}")
    return "\n".join(lines)


def voltages(text):
    """NET=VOLTS pairs, separated by commas."""
    found = {}
    for item in filter(None, (part.strip() for part in text.split(","))):
        name, equals, value = item.partition("=")
        try:
            number = float(value) if equals else None
        except ValueError:
            number = None
        if not name.strip() or number is None or not math.isfinite(number):
            raise ZChargeError(f"cannot read {item!r}; give NET=VOLTS, separated by commas")
        if name.strip() in found:
            raise ZChargeError(f"{name.strip()} is given twice")
        found[name.strip()] = number
    return found


def main(argv=None):
    parser = arguments.Parser(prog="python -m hover_bus.devices.zcharge")
    arguments.add_kit(parser)
    parser.add_argument("--cell", required=True, help=f"short name ({', '.join(cellmod.DEFAULT_CELLS)})")
    parser.add_argument("--corner", required=True, help="a locked corner")
    parser.add_argument("--a", required=True, type=int, choices=(0, 1), help="A while the driver is disabled")
    parser.add_argument("--edge", required=True, choices=("rise", "fall"), help="the edge of Z")
    parser.add_argument("--start", required=True, metavar="NET=V,...",
                        help="start voltage of every floating net, as the charge deck's operating point gives it")
    parser.add_argument("--end", default="", metavar="NET=V,...",
                        help="voltage at which a joined net stops following Z (default: Z's last rail)")
    parser.add_argument("--hand-check", action="store_true", help="add the hand check of one nfet on Z")
    options = parser.parse_args(argv)
    try:
        arguments.built(options.kit, [options.cell])
        starts = voltages(options.start)
        ends = voltages(options.end)
        header = kitmod.header(options.kit)
        loaded = load(options.kit, options.cell, options.corner)
        result = compute(loaded.transistors, loaded.capacitors, loaded.devices, loaded.cell, loaded.corner,
                         header, options.a, options.edge, starts, ends)
        hand = hand_check(result, loaded.devices, loaded.transistors) if options.hand_check else None
    except HoverBusError as problem:
        return failed(problem)
    scale, name = header.capacitive_load_unit
    unit = {"pf": 1e-12, "ff": 1e-15}.get(name.lower())
    if unit is None:
        return failed(f"capacitive_load_unit {name!r} is neither pf nor ff")
    print(report(result, (scale * unit, f"{scale:g} {name}" if scale != 1 else name), hand))
    if hand is not None and not all(row.passed for row in hand):
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
