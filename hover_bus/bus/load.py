import math
from collections import defaultdict
from dataclasses import dataclass

from .. import cells as cellmod
from .. import kit as kitmod
from ..errors import HoverBusError
from . import branch as branchmod
from . import models as modelmod
from . import wire as wiremod

EDGES = ("rise", "fall")
FEMTOFARAD = 1e-15
PICOSECOND = 1e-12

# the fixed point moves by well under 1e-9 of the load within a few steps on every committed case
TOLERANCE = 1e-9
MOST_STEPS = 200

# a load or slew within this fraction of a grid end counts as on the grid, as the case reader allows
GRID_SLACK = 1e-9

# a lumped load comes out of the moments with a near capacitance a few ulps below zero
ROUNDING = 1e-9


class LoadError(HoverBusError):
    pass


@dataclass(frozen=True)
class Pi:
    """Near capacitance, resistance and far capacitance in F, ohm and F."""
    near: float
    resistance: float
    far: float

    @property
    def total(self):
        return self.near + self.far

    @property
    def tau(self):
        return self.resistance * self.far


@dataclass(frozen=True)
class Effective:
    """The driver at its effective capacitance: the table's index, delay and transition there, and the
    full-swing ramp that the transition stands for."""
    capacitance: float
    index: float
    delay: float
    transition: float
    ramp: float
    steps: int


@dataclass(frozen=True)
class DriverModel:
    edge: str
    slew: float
    pin_sum: float
    own: float
    moments: tuple
    pi: Pi
    effective: Effective

    @property
    def capacitance(self):
        return self.effective.capacitance

    @property
    def delay(self):
        return self.effective.delay

    @property
    def transition(self):
        return self.effective.transition


def _fF(farads):
    return f"{farads / FEMTOFARAD:.4f} fF"


def _edge(edge):
    if edge not in EDGES:
        raise LoadError(f"edge {edge!r} must be rise or fall")
    return edge


# pin sum

def written(library, kit, short, pin, edge, label=""):
    """The capacitance (F) that the library writes for a pin and edge."""
    name = cellmod.cell(kit, short).name
    pins = library.get(name)
    if pins is None:
        raise LoadError(f"{label}: the library holds no {name}")
    if pin not in pins:
        raise LoadError(f"{label}: {name} has no pin {pin} in the library")
    value = pins[pin].capacitance.get(_edge(edge))
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value < 0:
        raise LoadError(f"{label}: {name} pin {pin} has {edge} capacitance {value!r}")
    return float(value)


def pin_sum(case, corner, edge, library, network=None):
    """The load on the enabling driver's Z as OpenSTA forms it (F): the wire, every receiver pin and every
    driver's Z, the enabling driver's own included, each at the library's written value for the edge."""
    network = wiremod.network(case, corner) if network is None else network
    label = f"{case.name}/{corner}/Z {edge}"
    total = network.total_capacitance
    for receiver in case.receivers:
        total += written(library, case.kit, receiver.cell, receiver.pin, edge, f"{label}/{receiver.name}")
    for driver in case.drivers:
        total += written(library, case.kit, driver.cell, "Z", edge, f"{label}/{driver.name}")
    return total


# admittance moments

def pin_branch(entry, label=""):
    """The branch of one model file entry, its numbers checked."""
    values = {}
    for key in ("ca", "cb", "tau"):
        value = entry.get(key) if isinstance(entry, dict) else None
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value < 0:
            raise LoadError(f"{label}: the pin model has {key} {value!r}, not a number of at least 0")
        values[key] = float(value)
    return branchmod.Branch(values["ca"], values["cb"], values["tau"])


def net_branches(case, corner, edge, models, network):
    """(node, branch) of every receiver pin and every driver but the enabling one, for the edge: each disabled
    driver at its case A, each receiver at its deck state."""
    label = f"{case.name}/{corner}/Z {edge}"
    modelmod._matches(models, case.kit, corner, label)
    found = []
    for role, name, short, pin, state in modelmod.net_pins(case, edge):
        if role == "enabling":
            continue
        entry = modelmod.pin_model(models, case.kit, short, pin, state, edge, f"{label}/{name}")
        found.append((network.pins[name], pin_branch(entry, f"{label}/{name}")))
    return found


def branch_moments(branch):
    """Y(s) = s Ca + s Cb / (1 + s tau) to the third power of s."""
    return (branch.ca + branch.cb, -branch.tau * branch.cb, branch.tau ** 2 * branch.cb)


def through(resistance, moments):
    """Moments seen through a series resistance: Y / (1 + R Y) to the third power of s."""
    y1, y2, y3 = moments
    return (y1, y2 - resistance * y1 ** 2, y3 - 2 * resistance * y1 * y2 + resistance ** 2 * y1 ** 3)


def admittance_moments(network, branches, driver_node):
    """(y1, y2, y3) of the load at the driver node, Y(s) = y1 s + y2 s^2 + y3 s^3 + ..., in F, F s and F s^2.

    The wire must be a tree. Each capacitor goes to ground at its node, and each branch joins its node."""
    nodes = set(network.nodes)
    if driver_node not in nodes:
        raise LoadError(f"the driver's node {driver_node} is not on the wire")
    shunt = {node: [0.0, 0.0, 0.0] for node in network.nodes}
    for node, farads in network.capacitors:
        if node not in nodes or not math.isfinite(farads) or farads < 0:
            raise LoadError(f"wire capacitor {farads!r} F at {node} is not a capacitance on the wire")
        shunt[node][0] += farads
    for node, branch in branches:
        if node not in nodes:
            raise LoadError(f"a pin model sits at {node}, which is not on the wire")
        for order, value in enumerate(branch_moments(branch)):
            shunt[node][order] += value

    neighbours = defaultdict(list)
    for first, second, ohms in network.resistors:
        if first not in nodes or second not in nodes or first == second:
            raise LoadError(f"wire resistor {first}-{second} does not join two nodes of the wire")
        if not math.isfinite(ohms) or ohms <= 0:
            raise LoadError(f"wire resistor {first}-{second} is {ohms!r} ohm, not a positive resistance")
        neighbours[first].append((second, ohms))
        neighbours[second].append((first, ohms))

    # nodes in the order found from the driver, each with the resistor to its parent
    parent = {driver_node: (None, 0.0)}
    order = [driver_node]
    for node in order:
        for other, ohms in neighbours[node]:
            if other == parent[node][0]:
                continue
            if other in parent:
                raise LoadError(f"the wire closes a loop at {other}, so it is not a tree")
            parent[other] = (node, ohms)
            order.append(other)
    if len(order) != len(nodes):
        lost = sorted(nodes - set(parent))
        raise LoadError(f"{len(lost)} nodes of the wire ({lost[0]} first) are not joined to the driver")

    # leaves first, each subtree folded through its resistor into its parent
    for node in reversed(order[1:]):
        above, ohms = parent[node]
        for index, value in enumerate(through(ohms, shunt[node])):
            shunt[above][index] += value
    return tuple(shunt[driver_node])


# pi model

def pi_model(y1, y2, y3):
    """The pi model of O'Brien and Savarino with the same three moments."""
    for name, value in (("y1", y1), ("y2", y2), ("y3", y3)):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise LoadError(f"moment {name} is {value!r}, not a number")
    if not y1 > 0 or y2 > 0 or y3 < 0:
        raise LoadError(f"moments {y1:.6g}, {y2:.6g}, {y3:.6g} are not those of an RC load "
                        f"(y1 > 0, y2 <= 0 and y3 >= 0)")
    if y2 == 0 and y3 == 0:
        return Pi(y1, 0.0, 0.0)
    if y2 == 0 or y3 == 0:
        raise LoadError(f"moments {y1:.6g}, {y2:.6g}, {y3:.6g} are not those of an RC load (y2 and y3 are zero together)")
    far = y2 ** 2 / y3
    resistance = -y3 ** 2 / y2 ** 3
    near = y1 - far
    if near < 0:
        if near < -ROUNDING * y1:
            raise LoadError(f"moments {y1:.6g}, {y2:.6g}, {y3:.6g} give a near capacitance of {_fF(near)}")
        near, far = 0.0, y1
    return Pi(near, resistance, far)


# effective capacitance

def charged(pi, time):
    """Charge that the pi model has taken at `time` into a ramp from zero, over the ramp's voltage then (F):
    C1 + C2 (1 - (tau / t)(1 - exp(-t / tau)))."""
    if pi.far == 0 or pi.tau == 0:
        return pi.total
    return pi.near + pi.far * branchmod.lag(2 * time / pi.tau).item()


def lookup(table, slew, index, what, clamp=False):
    """A table value at (slew, index); a slew off the grid refuses, and an index off it refuses unless
    clamp, which an iteration's steps before the last one use."""
    first, last = table.index_1[0], table.index_1[-1]
    if not first * (1 - GRID_SLACK) <= slew <= last * (1 + GRID_SLACK):
        raise LoadError(f"{what}: slew {slew / PICOSECOND:.6g} ps lies off the table "
                        f"({first / PICOSECOND:.6g} to {last / PICOSECOND:.6g} ps)")
    first, last = table.index_2[0], table.index_2[-1]
    if clamp:
        index = min(max(index, first), last)
    elif index > last * (1 + GRID_SLACK):
        raise LoadError(f"{what}: load {_fF(index)} lies past the table's last load of {_fF(last)}; "
                        f"an electrical violation, so no delay is given")
    elif index < first * (1 - GRID_SLACK):
        raise LoadError(f"{what}: load {_fF(index)} lies below the table's first load of {_fF(first)}")
    return table.lookup(slew, index)


def effective_capacitance(pi, slew, delay_table, transition_table, own, threshold, full_swing, label=""):
    """The capacitance that takes the charge the pi model takes up to the delay threshold of the driver's ramp,
    the charge match of Qian, Pullela and Pillage with the driver as one ramp.

    The ramp runs from zero with the full swing that `full_swing` gives for the table's transition at
    C + own (own being the driver's written Z, the index shift), and `threshold` is the fraction of the swing
    at the delay threshold."""
    if not 0 < threshold < 1:
        raise LoadError(f"{label}: the delay threshold must lie inside the swing, got {threshold!r}")
    if isinstance(own, bool) or not isinstance(own, (int, float)) or not math.isfinite(own) or own < 0:
        raise LoadError(f"{label}: the driver's own Z capacitance is {own!r}")
    what = f"{label}: enable table at C + own Z {_fF(own)}"

    # the steps start at the total and clamp to the grid, because only the last one must lie on it
    capacitance = pi.total
    for step in range(1, MOST_STEPS + 1):
        transition = lookup(transition_table, slew, capacitance + own, what, clamp=True)
        if not transition > 0:
            raise LoadError(f"{what}: transition {transition / PICOSECOND:.6g} ps is not positive")
        found = charged(pi, threshold * full_swing(transition))
        moved = abs(found - capacitance)
        capacitance = found
        if moved <= TOLERANCE * pi.total:
            break
    else:
        raise LoadError(f"{label}: the effective capacitance still moves by {_fF(moved)} after {MOST_STEPS} steps")

    index = capacitance + own
    delay = lookup(delay_table, slew, index, what)
    transition = lookup(transition_table, slew, index, what)
    return Effective(capacitance, index, delay, transition, full_swing(transition), step)


# the enabling driver

def enable_tables(pins, cell, edge, label=""):
    """Delay and transition tables of the enable arc for an edge of Z."""
    found = []
    for group in (f"cell_{edge}", f"{edge}_transition"):
        table = pins["Z"].tables.get(("three_state_enable", cell.enable, group))
        if table is None:
            raise LoadError(f"{label}: {cell.name} has no three_state_enable {group} table from {cell.enable}")
        found.append(table)
    return found


def driver_model(case, corner, edge, slew, library, models, network=None, branches=None):
    """The enabling driver of a case at a corner, for an edge of Z and an enable slew (s).

    `library` is the delivered library of the corner as liberty.read_library gives it, and `models` its model
    file as models.read_models gives it. `branches`, (node, Branch) pairs, replace the pins' models when given."""
    _edge(edge)
    label = f"{case.name}/{corner}/Z {edge}"
    network = wiremod.network(case, corner) if network is None else network
    enabling = case.driver(case.enable.driver)
    cell = cellmod.cell(case.kit, enabling.cell)
    own = written(library, case.kit, enabling.cell, "Z", edge, f"{label}/{enabling.name}")
    total = pin_sum(case, corner, edge, library, network)

    # electrical limit
    limit = library[cell.name]["Z"].max_capacitance
    if limit is None:
        raise LoadError(f"{label}: {cell.name} Z has no max_capacitance")
    if total > limit * (1 + GRID_SLACK):
        raise LoadError(f"{label}: {enabling.name} ({cell.short}) drives {_fF(total)}, past its max_capacitance of "
                        f"{_fF(limit)}; an electrical violation, so no delay is given")

    if branches is None:
        branches = net_branches(case, corner, edge, models, network)
    moments = admittance_moments(network, branches, network.pins[enabling.name])
    pi = pi_model(*moments)

    header = kitmod.header(case.kit)
    percent = header.delay_threshold[edge] / 100
    threshold = percent if edge == "rise" else 1 - percent
    delay_table, transition_table = enable_tables(library[cell.name], cell, edge, f"{label}/{enabling.name}")
    effective = effective_capacitance(pi, slew, delay_table, transition_table, own, threshold,
                                      lambda transition: header.full_swing(transition, edge),
                                      f"{label}/{enabling.name}")
    return DriverModel(edge, slew, total, own, moments, pi, effective)
