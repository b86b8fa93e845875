import math
from collections.abc import Mapping
from dataclasses import dataclass

import numpy as np
from scipy.linalg import eigh
from scipy.optimize import brentq

from ..checks import start_voltage
from ..errors import HoverBusError
from . import load as loadmod
from . import models as modelmod
from . import reference
from . import wire as wiremod
from .branch import Branch

# The network is linear and its capacitors all go to ground, so C^-1/2 G C^-1/2 is symmetric and its
# eigenvectors give every node's response to the piecewise-linear source in closed form. The samples
# only bracket each threshold crossing, which is then solved on that exact waveform. No integration
# step enters the result, and halving the sample step moves no crossing.
STEP = 1e-12
GROWTH = 0.05

# the window runs this many of the slowest time constants past the ramp's end
WINDOW = 20

ROOT_TOLERANCE = 1e-21


class SolveError(HoverBusError):
    pass


@dataclass(frozen=True)
class Ramp:
    """The driver as a straight ramp from the bus's start to the far rail, whose midpoint lies at `middle`
    (s, from the enable input's delay threshold) and whose whole swing lasts `duration` (s), behind
    `resistance` (ohm). A start off the rail therefore puts the ramp's delay-threshold crossing slightly
    off its midpoint."""
    middle: float
    duration: float
    resistance: float = 0.0

    @property
    def begin(self):
        return self.middle - self.duration / 2

    @property
    def end(self):
        return self.middle + self.duration / 2


@dataclass(frozen=True)
class Arrival:
    """Delay-threshold crossing and transition at one node (s); transition is slew-threshold time over derate."""
    delay: float
    transition: float
    first: float
    last: float


def ramp(delay, transition, header, edge, resistance=0.0):
    """The Thevenin ramp of a table delay and transition (s) for an output edge, its midpoint at the delay."""
    return Ramp(delay, header.full_swing(transition, edge), resistance)


# pins of the net

def net_branches(case, corner, edge, models, network=None):
    """(node, Branch) of every pin on the net but the enabling driver's own Z, whose written value only
    shifts the table's index; load.net_branches, with the case's own network by default."""
    return loadmod.net_branches(case, corner, edge, models, network or wiremod.network(case, corner))


def start_offset(case, corner, edge, models, settle, network=None):
    """Offset (V) of the bus from its starting rail at the edge: the holder's release charge at the settle
    time over the net's quasi-static capacitance, or 0 when an ideal source holds the bus."""
    if case.enable.holder is None:
        return 0.0
    label = f"{case.name}/{corner}/Z {edge}"
    release = start_voltage.holder_release(case, corner, edge, models, label)
    charge = start_voltage.release_at(release.get("curve"), settle, label)
    return charge / start_voltage.net_capacitance(case, corner, edge, models, network)


# checks of the inputs

def _number(value, what, label, least=None, above=False):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise SolveError(f"{label}: {what} is {value!r}, not a number")
    if least is not None and (value < least or (above and value == least)):
        raise SolveError(f"{label}: {what} is {value:g}, must be {'above' if above else 'at least'} {least:g}")
    return float(value)


def _part(model, name):
    return model.get(name) if isinstance(model, Mapping) else getattr(model, name, None)


def _nodes(network, label):
    if not isinstance(network, wiremod.Network):
        raise SolveError(f"{label}: no wire network ({type(network).__name__})")
    nodes = network.nodes
    if not isinstance(nodes, tuple) or not nodes or not all(isinstance(node, str) for node in nodes):
        raise SolveError(f"{label}: the network's nodes are {nodes!r}, not a list of names")
    if len(set(nodes)) != len(nodes):
        raise SolveError(f"{label}: the network names a node twice")
    return {node: index for index, node in enumerate(nodes)}


def _node(index, node, label, what):
    if node not in index:
        raise SolveError(f"{label}: {what} sits on node {node!r}, which the network does not hold")
    return index[node]


# matrices

def matrices(network, branches, label=""):
    """Node names, conductance matrix (S) and node capacitances (F) of the wire with every branch: Ca at the
    pin's node, Cb on a node of its own behind Rb."""
    index = _nodes(network, label)
    names = list(network.nodes)
    links, capacitance = [], [0.0] * len(names)

    for item in network.resistors:
        if not isinstance(item, tuple) or len(item) != 3:
            raise SolveError(f"{label}: resistor {item!r} is not two nodes and a resistance")
        first, second, ohms = item
        ohms = _number(ohms, f"resistor {first}-{second}", label, 0.0, above=True)
        links.append((_node(index, first, label, "a resistor"), _node(index, second, label, "a resistor"), 1 / ohms))
    for item in network.capacitors:
        if not isinstance(item, tuple) or len(item) != 2:
            raise SolveError(f"{label}: capacitor {item!r} is not a node and a capacitance")
        node, farads = item
        capacitance[_node(index, node, label, "a capacitor")] += _number(farads, f"capacitor at {node}", label, 0.0)

    for number, item in enumerate(branches, 1):
        if not isinstance(item, tuple) or len(item) != 2:
            raise SolveError(f"{label}: branch {number} is {item!r}, not a node and a model")
        node, model = item
        where = _node(index, node, label, f"branch {number}")
        ca = _number(_part(model, "ca"), f"Ca of branch {number}", label, 0.0)
        cb = _number(_part(model, "cb"), f"Cb of branch {number}", label, 0.0)
        tau = _number(_part(model, "tau"), f"tau of branch {number}", label, 0.0, above=True)
        capacitance[where] += ca
        if cb > 0:
            names.append(f"{node}.b{number}")
            capacitance.append(cb)
            links.append((where, len(names) - 1, cb / tau))

    conductance = np.zeros((len(names), len(names)))
    for first, second, siemens in links:
        conductance[first, first] += siemens
        conductance[second, second] += siemens
        conductance[first, second] -= siemens
        conductance[second, first] -= siemens
    return names, conductance, np.array(capacitance)


def _reached(conductance, driver):
    seen, todo = {driver}, [driver]
    while todo:
        node = todo.pop()
        for other in np.flatnonzero(conductance[node]):
            if other not in seen:
                seen.add(int(other))
                todo.append(int(other))
    return seen


@dataclass(frozen=True)
class Modes:
    """Each free node's response as a sum of modes: v = start + shapes @ z, dz/dt = -rates z + gains u."""
    rows: dict
    rates: np.ndarray
    gains: np.ndarray
    shapes: np.ndarray


def modes(network, branches, driver_node, resistance=0.0, label=""):
    """Modes of the network driven at `driver_node` by a source behind `resistance` (ohm), zero for an
    ideal source; the driver node is then no unknown of its own."""
    names, conductance, capacitance = matrices(network, branches, label)
    resistance = _number(resistance, "the source resistance", label, 0.0)
    driver = _node({name: index for index, name in enumerate(names)}, driver_node, label, "the driver")
    stranded = sorted(set(range(len(names))) - _reached(conductance, driver))
    if stranded:
        raise SolveError(f"{label}: node {names[stranded[0]]} has no path to the driver at {driver_node}")

    if resistance > 0:
        free = list(range(len(names)))
        conductance[driver, driver] += 1 / resistance
        drive = np.zeros(len(names))
        drive[driver] = 1 / resistance
    else:
        free = [index for index in range(len(names)) if index != driver]
        drive = -conductance[free, driver]
        conductance = conductance[np.ix_(free, free)]
    capacitance = capacitance[free]
    empty = [names[free[index]] for index in np.flatnonzero(capacitance <= 0)]
    if empty:
        raise SolveError(f"{label}: node {empty[0]} has no capacitance")

    scale = 1 / np.sqrt(capacitance)
    rates, vectors = eigh(scale[:, None] * conductance * scale[None, :])
    if not rates[0] > 0:
        raise SolveError(f"{label}: the network has a mode that never settles (rate {rates[0]:g}/s)")
    shapes = scale[:, None] * vectors
    gains = vectors.T @ (scale * drive)
    return Modes({names[index]: row for row, index in enumerate(free)}, rates, gains, shapes)


# response

def _ramped(rates, times):
    """Response of each mode to a unit-slope ramp starting at 0, at times >= 0 or not."""
    x = np.maximum(times, 0.0)
    return (rates * x + np.expm1(-rates * x)) / rates**2


def _stepped(rates, times):
    return -np.expm1(-rates * np.maximum(times, 0.0)) / rates


def _source(source, times):
    """The source's own waveform as a fraction of its swing."""
    if source.duration > 0:
        return np.clip((times - source.begin) / source.duration, 0.0, 1.0)
    return (times >= source.begin).astype(float)


def waveform(found, nodes, source, swing, times):
    """Voltages less the start (V) at `times` (s), one row a node of `nodes`; an ideal source sets its own
    node."""
    times = np.atleast_1d(np.asarray(times, dtype=float))
    rates = found.rates[:, None]
    if source.duration > 0:
        response = (_ramped(rates, times - source.begin) - _ramped(rates, times - source.end)) / source.duration
    else:
        response = _stepped(rates, times - source.begin)
    driven = swing * _source(source, times)
    return np.array([(found.shapes[found.rows[node]] * found.gains) @ (swing * response) if node in found.rows
                     else driven for node in nodes])


def _window(found, source, stop, label):
    if stop is None:
        return source.end + WINDOW / found.rates[0]
    stop = _number(stop, "the end of the solve window", label)
    if not stop > source.begin:
        raise SolveError(f"{label}: the solve window ends at {stop * 1e12:.4g} ps, before the ramp begins at "
                         f"{source.begin * 1e12:.4g} ps")
    return stop


def _samples(source, stop, step):
    """Times from the ramp's start: every `step` along the ramp, then spaced by GROWTH of the time elapsed."""
    along = source.begin + np.arange(0.0, source.duration, step)
    reach = stop - source.begin
    nearest = min(step, reach)
    count = max(2, math.ceil(math.log(reach / nearest) / math.log(1 + GROWTH)) + 1)
    after = source.begin + np.geomspace(nearest, reach, count)
    return np.unique(np.concatenate([along, after, [source.end, stop]]))


def respond(network, branches, driver_node, source, offset, receivers, vdd, edge, header, label="", step=STEP,
            stop=None):
    """Delay and transition (s) at each receiver {name: node} of the bus driven at `driver_node` by `source`,
    every node starting at the rail of `edge` plus `offset` (V) and the source ramping from there to the far
    rail. Times run from the enable input's delay threshold; the window ends at `stop` (s) if given."""
    label = label or "bus response"
    if edge not in modelmod.EDGES:
        raise SolveError(f"{label}: edge {edge!r} must be rise or fall")
    rail = reference.rail(edge)
    vdd = _number(vdd, "the supply", label, 0.0, above=True)
    offset = _number(offset, "the start offset", label)
    step = _number(step, "the sample step", label, 0.0, above=True)
    if not isinstance(source, Ramp):
        raise SolveError(f"{label}: the source is {source!r}, not a Ramp")
    _number(source.middle, "the ramp's midpoint", label)
    _number(source.duration, "the ramp's duration", label, 0.0)
    if not isinstance(receivers, Mapping) or not receivers:
        raise SolveError(f"{label}: no receivers to read ({receivers!r})")

    # start and thresholds
    start = reference.level(vdd, rail) + offset
    swing = reference.level(vdd, 1 - rail) - start
    direction = 1.0 if edge == "rise" else -1.0
    levels = {kind: reference.threshold(header, vdd, edge, kind) for kind in ("delay", "lower", "upper")}
    nearest = min(levels.values()) if edge == "rise" else max(levels.values())
    if not direction * (nearest - start) > 0:
        raise SolveError(f"{label}: the bus starts at {start:.4g} V, past the {nearest:.4g} V threshold of a "
                         f"{edge} edge")

    found = modes(network, branches, driver_node, source.resistance, label)
    stop = _window(found, source, stop, label)
    times = _samples(source, stop, step)

    # read each receiver
    for name, node in receivers.items():
        if node not in found.rows and node != driver_node:
            raise SolveError(f"{label}: receiver {name} sits on node {node!r}, which the network does not hold")

    def crossing(name, node, line, level):
        after = np.flatnonzero(direction * (line - level) >= 0)
        if not after.size:
            raise SolveError(f"{label}: {name} never crosses {level:.4g} V within the {edge} window, which ends "
                             f"{(stop - source.begin) * 1e12:.4g} ps after the ramp begins")
        late = after[0]

        def distance(moment):
            return start + float(waveform(found, [node], source, swing, moment)[0, 0]) - level

        return brentq(distance, times[late - 1], times[late], xtol=ROOT_TOLERANCE, rtol=4 * np.finfo(float).eps)

    result = {}
    lines = start + waveform(found, list(receivers.values()), source, swing, times)
    for (name, node), line in zip(receivers.items(), lines):
        delay = crossing(name, node, line, levels["delay"])
        early = crossing(name, node, line, levels["lower" if edge == "rise" else "upper"])
        late = crossing(name, node, line, levels["upper" if edge == "rise" else "lower"])
        result[name] = Arrival(delay, (late - early) / header.derate, early, late)
    return result
