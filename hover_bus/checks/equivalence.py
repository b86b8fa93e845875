import math
import zlib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass

from .. import cells as cellmod
from .. import characterise
from .. import kit as kitmod
from .. import measure
from .. import tables
from ..errors import HoverBusError

# disabled drivers beside the enabled one
COUNT = 3
STATES = (0, 1)
EDGES = ("rise", "fall")

# bracket search, PARTS intervals a round in one deck of PARTS - 1 points
ROUNDS = 3
PARTS = 8
# upper end of the bracket, times the largest threshold charge of the ramp table
BRACKET = 2.0

# drawn points of the check set a table, besides one in the last interval of each axis
DRAWN = 7


class EquivalenceError(HoverBusError):
    pass


@dataclass(frozen=True)
class Case:
    """One bus: the enabled driver's Z edge, A of the disabled drivers, input slew (s), external load (F)."""
    edge: str
    a_off: int
    slew: float
    load: float
    tag: str = ""


def enable_arc(cell):
    return next(arc for arc in cellmod.arcs(cell) if arc.timing_type == "three_state_enable")


def grouped_runs(pool, cases, job_of):
    """Delay and transition (s) for each case, run in decks of one edge and A state; `job_of(edge, a_off,
    points)` gives the deck of a row of (slew, load) points."""
    groups = {}
    for case in cases:
        groups.setdefault((case.edge, case.a_off), []).append(case)
    plan = [(key, row) for key, group in groups.items() for row in characterise.chunks(group)]
    jobs = [job_of(edge, a_off, [(case.slew, case.load) for case in row]) for (edge, a_off), row in plan]
    found = {}
    for (_, row), values in zip(plan, pool.run(jobs)):
        for case, measured in zip(row, measure.read_table(values, len(row))):
            found[case] = measured
    return found


def bus_runs(pool, setup, cases):
    """Delay and transition (s) of the bus of one enabled and COUNT disabled drivers, for each case."""
    arc = enable_arc(setup.cell)
    return grouped_runs(pool, cases, lambda edge, a_off, points: measure.bus_job(setup, arc, edge, points, a_off, COUNT))


def lumped_runs(pool, setup, edge, points):
    """Delay and transition (s) of the enabled driver alone at (slew s, load F) points."""
    arc = enable_arc(setup.cell)
    rows = characterise.chunks(list(points))
    jobs = [measure.enable_job(setup, arc, edge, row) for row in rows]
    found = []
    for row, values in zip(rows, pool.run(jobs)):
        found += measure.read_table(values, len(row))
    return found


# lumped equivalent

def equivalent(delay_of, target, high, rounds=ROUNDS, parts=PARTS, label=""):
    """Capacitance in [0, high] whose delay equals `target`, by splitting the bracket `parts` ways a round.

    `delay_of` maps a list of capacitances to their delays. The last bracket is closed by a straight line."""
    if not (math.isfinite(target) and math.isfinite(high) and high > 0):
        raise EquivalenceError(f"{label}: target {target!r} s and upper end {high!r} F must be finite, the end positive")
    if int(rounds) != rounds or rounds < 1 or int(parts) != parts or parts < 2:
        raise EquivalenceError(f"{label}: rounds {rounds!r} and parts {parts!r} must be whole, at least 1 and 2")
    low = 0.0
    d_low, d_high = _delays(delay_of, [low, high], label)
    if not d_low <= target <= d_high:
        raise EquivalenceError(
            f"{label}: no bracket: the lumped delay is {d_low * 1e12:.4g} ps with no capacitance and "
            f"{d_high * 1e12:.4g} ps with {high * 1e15:.4g} fF a driver, the bus delay {target * 1e12:.4g} ps")
    for _ in range(int(rounds)):
        inner = [low + (high - low) * step / parts for step in range(1, int(parts))]
        values = [low, *inner, high]
        delays = [d_low, *_delays(delay_of, inner, label), d_high]
        for first, second in zip(delays, delays[1:]):
            if second < first:
                raise EquivalenceError(f"{label}: the lumped delay falls as the capacitance grows "
                                       f"({first * 1e12:.6g} ps then {second * 1e12:.6g} ps)")
        index = next(index for index in range(int(parts)) if delays[index] <= target <= delays[index + 1])
        low, high, d_low, d_high = values[index], values[index + 1], delays[index], delays[index + 1]
    if d_high == d_low:
        return low
    return low + (target - d_low) * (high - low) / (d_high - d_low)


def _delays(delay_of, values, label):
    delays = list(delay_of(values))
    if len(delays) != len(values) or not all(isinstance(delay, float) and math.isfinite(delay) for delay in delays):
        raise EquivalenceError(f"{label}: {len(values)} capacitances gave the delays {delays!r}")
    return delays


def lumped_equivalent(pool, setup, case, bus_delay, high):
    """Capacitance a disabled driver that gives the bus delay of `case`, each of COUNT lumped on Z."""
    label = setup.label("bus equivalent", case.edge, f"A={case.a_off}", f"{case.slew * 1e12:.4g} ps",
                        f"{case.load * 1e15:.4g} fF")

    def delay_of(values):
        points = [(case.slew, case.load + COUNT * value) for value in values]
        return [delay for delay, _ in lumped_runs(pool, setup, case.edge, points)]

    return equivalent(delay_of, bus_delay, high, label=label)


# threshold charge against the bus

def compare(bus, lumped, bound):
    """Delay and slew of the bus and of the lumped driver; the delay is judged by `bound`."""
    (bus_delay, bus_slew), (lumped_delay, lumped_slew) = bus, lumped
    for name, value in (("bus delay", bus_delay), ("bus slew", bus_slew),
                        ("lumped delay", lumped_delay), ("lumped slew", lumped_slew)):
        if not isinstance(value, float) or not math.isfinite(value):
            raise EquivalenceError(f"{name} is {value!r}, not a number")
    return {
        "bus_delay": bus_delay, "lumped_delay": lumped_delay,
        "bus_slew": bus_slew, "lumped_slew": lumped_slew,
        "error": lumped_delay - bus_delay,
        "error_pct": 100 * (lumped_delay - bus_delay) / abs(bus_delay) if bus_delay else math.inf,
        "slew_error_pct": 100 * (lumped_slew - bus_slew) / abs(bus_slew) if bus_slew else math.inf,
        "allowed": bound.allowed(bus_delay),
        "ratio": bound.ratio(bus_delay, lumped_delay),
    }


def check_set(result):
    """Slew and external load pairs of each edge, drawn with a fixed seed off the enable table's grid."""
    cases = []
    for entry in result["tables"]:
        if entry["timing_type"] != "three_state_enable":
            continue
        label = f"{result['cell']}/{result['corner']}/bus equivalence/{entry['edge']}"
        loads = [load for load in entry["loads_ext"] if load <= result["max_load_ext"] * (1 + 1e-9)]
        points = tables.unseen_points(entry["slews"], loads, zlib.crc32(label.encode()), count=DRAWN)
        cases += [Case(entry["edge"], a_off, slew, load, tag) for a_off in STATES for slew, load, tag in points]
    if len({case.edge for case in cases}) != len(EDGES):
        raise EquivalenceError(f"{result['cell']} at {result['corner']}: the result has no enable table of each edge")
    return cases


def threshold_charge(result, a_off, edge):
    try:
        value = result["charges"]["Z"][f"A={a_off}"][edge]["threshold"]
    except (KeyError, TypeError):
        raise EquivalenceError(f"{result['cell']} at {result['corner']}: no Z threshold charge for A={a_off} {edge}") from None
    if not isinstance(value, float) or not value > 0:
        raise EquivalenceError(f"{result['cell']} at {result['corner']}: Z threshold charge {value!r} for A={a_off} {edge}")
    return value


def check_cell(pool, result, bound=None):
    """The bus-equivalence gate of one cell at one corner, on its check set."""
    setup = characterise.setup_for(result["kit"], result["short"], result["corner"])
    bound = bound or kitmod.bound(result["kit"])
    cases = check_set(result)
    values = {(case.a_off, case.edge): threshold_charge(result, case.a_off, case.edge) for case in cases}
    with ThreadPoolExecutor(max_workers=2) as runner:
        bus_future = runner.submit(bus_runs, pool, setup, cases)
        lumped = {}
        for edge in EDGES:
            here = [case for case in cases if case.edge == edge]
            points = [(case.slew, case.load + COUNT * values[(case.a_off, edge)]) for case in here]
            lumped.update(zip(here, lumped_runs(pool, setup, edge, points)))
        bus = bus_future.result()
    rows = []
    for case in cases:
        row = {"cell": result["cell"], "corner": result["corner"], "edge": case.edge, "a_off": case.a_off,
               "slew": case.slew, "load_ext": case.load, "tag": case.tag,
               "charge": values[(case.a_off, case.edge)]}
        row.update(compare(bus[case], lumped[case], bound))
        rows.append(row)
    return rows


def worst(rows):
    """The row of each cell and corner with the largest delay error against its bound."""
    return tables.worst_by(rows, lambda row: (row["cell"], row["corner"]), "bus-equivalence row", EquivalenceError)


def misses(rows):
    return tables.past_bound(worst(rows))
