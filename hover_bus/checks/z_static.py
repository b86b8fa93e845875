import math
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass

from .. import arguments
from .. import cells as cellmod
from .. import interrupt
from .. import kit as kitmod
from .. import layout
from .. import measure
from ..devices import evaluate
from ..errors import HoverBusError, failed
from ..files import write_json
from ..pool import Job, Pool

OUTPUT = "Z"
EDGES = measure.EDGES
SETTLED = 0.01
DOUBLINGS = 10
SWEEP_STEPS = 100
RAIL_SWITCH = 10e-12

# a quasi-static ramp draws a few nA, and with ngspice's default abstol of 1 pA the charge after a node's
# starting transient came out 18% low on a 640 ns ramp (hd ebufn_1 at tt, A high, Z rising from the other
# rail); these tolerances hold it within 0.1% of a run with five times the steps
TOLERANCES = ".option reltol=1e-5 abstol=1e-16 vntol=1e-9 chgtol=1e-20"

# starts of the floating stack nodes, the stated one first
STATED = "operating_point"
STARTS = {
    STATED: "the operating point",
    "zero": "stack nodes at 0 V",
    "other_rail": "Z at its other rail",
}
SHORT_NAMES = {STATED: "op", "zero": "0 V", "other_rail": "other rail"}


class ZStaticError(HoverBusError):
    pass


# stack nodes

def stack_nodes(netlist, cell):
    """Internal nodes that a device joins to Z by its source or drain, in netlist order."""
    ports = {port.lower() for port in kitmod.subckt_ports(netlist, cell)}
    found = []
    for device in evaluate.transistors(netlist, cell):
        drain, _, source, _ = device.nodes
        for end, other in ((drain, source), (source, drain)):
            if end.lower() == OUTPUT.lower() and other.lower() not in ports and other.lower() not in found:
                found.append(other.lower())
    if not found:
        raise ZStaticError(f"{netlist}: no device of {cell} joins {OUTPUT} to an internal node")
    return tuple(found)


# ramps

def doubling_ramps(header, count=DOUBLINGS):
    """The slowest ramp of the charge table (s) and its doublings."""
    first = measure.ramp_times(header)[-1]
    return tuple(first * 2 ** doubling for doubling in range(count + 1))


def settle(thresholds, where=""):
    """Index of the first ramp from which every doubling up to the last moves the threshold charge by less
    than SETTLED; `thresholds` holds (ramp, threshold charge) pairs of doubling ramps."""

    # a node that lags a ramp far shorter than its time constant adds charge in proportion to the ramp, so
    # doubling 2.5 ns moves the charge by 0.7% and a later doubling by 8% (hd ebufn_1 at tt, A high, Z rising);
    # the rule therefore looks back from the longest ramp
    if len(thresholds) < 2:
        raise ZStaticError(f"{where}: {len(thresholds)} ramp cannot show a settled charge")
    index = len(thresholds)
    while index > 1:
        before, after = thresholds[index - 2][1], thresholds[index - 1][1]
        if not abs(after - before) < SETTLED * abs(before):
            break
        index -= 1
    if index == len(thresholds):
        (first_ramp, before), (last_ramp, after) = thresholds[-2:]
        raise ZStaticError(f"{where}: threshold charge still moves {abs(after - before) / abs(before) * 100:.2f}% after "
                           f"{len(thresholds) - 1} doublings ({before * 1e15:.4g} fF at {first_ramp * 1e9:.4g} ns, "
                           f"{after * 1e15:.4g} fF at {last_ramp * 1e9:.4g} ns)")
    return index


# decks

def _state_text(state):
    return " ".join(f"{name}={value}" for name, value in state.items())


def _pin_fields(setup, pin, load, label):
    """Deck fields of the driven pin: its node, and the Z load that an input pin sees."""
    if pin != OUTPUT and pin not in setup.cell.inputs:
        raise ZStaticError(f"{label}: {setup.cell.name} has no pin {pin!r}")
    if pin == OUTPUT and load is not None:
        raise ZStaticError(f"{label}: Z is the driven pin and takes no load")
    if load is not None and not 0 < load < math.inf:
        raise ZStaticError(f"{label}: load {load!r} F must be positive")
    return {"pin": pin, "node": pin.lower(), "load": f"\ncload z 0 {measure.spice(load)}" if load else ""}


def static_job(setup, state, start, nodes, ramps, pin=OUTPUT, load=None):
    """Charge of `pin` at tenths of the swing on each ramp (s), both edges, the stack nodes `nodes` started at
    `start`; an input pin sees `load` (F) on Z."""
    label = setup.label(pin, "quasi-static", _state_text(state), SHORT_NAMES.get(start, start))
    if start not in STARTS:
        raise ZStaticError(f"{label}: unknown start {start!r}; known: {', '.join(STARTS)}")
    if pin != OUTPUT and start != STATED:
        raise ZStaticError(f"{label}: an input pin starts from {STARTS[STATED]} alone")
    driven = _pin_fields(setup, pin, load, label)
    if not ramps or not all(0 < ramp <= measure.LONGEST_RAMP for ramp in ramps):
        raise ZStaticError(f"{label}: ramps {list(ramps)} s must be positive and at most {measure.LONGEST_RAMP:g} s")
    begin = measure.START
    steps = [measure.charge_step(ramp) for ramp in ramps]
    ends = [begin + ramp for ramp in ramps]
    untils = [begin + ramp * tenth / measure.CURVE_STEPS for ramp in ramps for tenth in range(1, measure.CURVE_STEPS + 1)]

    # Z leaves its other rail for the starting rail before the ramp, as an idle bus that just switched
    ramp_wave = f"{measure.nanoseconds(begin)} $firsts[$&e] $ends[$&k] $lasts[$&e]"
    if start == "other_rail":
        pulled = begin - measure.HOLD_RELEASE
        wave = (f"0 $lasts[$&e] {measure.nanoseconds(pulled - RAIL_SWITCH)} $lasts[$&e] {measure.nanoseconds(pulled)} "
                f"$firsts[$&e] {ramp_wave}")
    else:
        wave = f"0 $firsts[$&e] {ramp_wave}"
    low, high = measure.spice(0.0), measure.spice(setup.vdd)
    source = (wave.replace("$firsts[$&e]", low).replace("$lasts[$&e]", high)
              .replace("$ends[$&k]", measure.nanoseconds(ends[0])))

    # ngspice holds an .ic node at its value for the operating point and lets it go at time 0
    initial = ""
    if start == "zero" and nodes:
        initial = ".ic " + " ".join(f"v(xdut.{node})=0" for node in nodes)
    probes = []
    for number, node in enumerate(nodes, 1):
        probes += [f"meas tran m_node{number} find v(xdut.{node}) at={measure.nanoseconds(begin)}",
                   f'echo "{{$edge}}_r{{$&k}}_node{number} = $&m_node{number}"']

    text = measure.render(
        "z_static.sp", common=setup.common(), cell=setup.cell.name, corner=setup.corner.name, start=STARTS[start],
        pin=driven["pin"], node=driven["node"], tolerances=TOLERANCES,
        sides=measure.side_sources(setup, state) + driven["load"], source=source, initial=initial,
        low=low, high=high, ends=measure.words(map(measure.nanoseconds, ends)),
        steps=measure.words(f"{step * 1e12:.6g}p" for step in steps),
        stops=measure.words(measure.stop_time(end + measure.CHARGE_TAIL, step) for end, step in zip(ends, steps)),
        untils=measure.words(measure.nanoseconds(until, 10) for until in untils),
        wave=wave, probes="\n    ".join(probes), tenths=measure.CURVE_STEPS, begin=measure.nanoseconds(begin),
    )
    expect = tuple(name for edge in EDGES for number in range(1, len(ramps) + 1)
                   for name in [f"{edge}_r{number}_node{index}" for index in range(1, len(nodes) + 1)]
                   + [f"{edge}_r{number}_q{tenth}" for tenth in range(1, measure.CURVE_STEPS + 1)])
    return Job(text, expect, label)


def sweep_job(setup, state, pin=OUTPUT, load=None):
    """DC current of the source on `pin` at SWEEP_STEPS + 1 levels across the swing."""
    label = setup.label(pin, "DC sweep", _state_text(state))
    driven = _pin_fields(setup, pin, load, label)
    text = measure.render(
        "z_sweep.sp", common=setup.common(), cell=setup.cell.name, corner=setup.corner.name,
        pin=driven["pin"], node=driven["node"], tolerances=TOLERANCES,
        sides=measure.side_sources(setup, state) + driven["load"],
        vdd=measure.spice(setup.vdd), increment=measure.spice(setup.vdd / SWEEP_STEPS),
    )
    expect = ("points", *(f"{kind}{index}" for index in range(SWEEP_STEPS + 1) for kind in "iv"))
    return Job(text, expect, label)


# results of the decks

@dataclass(frozen=True)
class Run:
    """One ramp of one edge: charge (C) delivered up to each tenth of the swing, stack node voltages at its start."""
    ramp: float
    charges: tuple
    nodes: dict


def _value(values, name, label):
    value = values.get(name)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ZStaticError(f"{label}: {name} is missing or not a number ({value!r})")
    return float(value)


def read_static(values, nodes, ramps, label=""):
    """Runs of each edge, in the order of `ramps`."""
    found = {}
    for edge in EDGES:
        runs = []
        for number, ramp in enumerate(ramps, 1):
            # current into the source's positive node is positive, so the charge delivered is minus its integral
            charges = tuple(-_value(values, f"{edge}_r{number}_q{tenth}", label)
                            for tenth in range(1, measure.CURVE_STEPS + 1))
            starts = {node: _value(values, f"{edge}_r{number}_node{index}", label) for index, node in enumerate(nodes, 1)}
            runs.append(Run(ramp, charges, starts))
        found[edge] = runs
    return found


def read_sweep(setup, values, label=""):
    """Current (A) that the Z source delivers at each level of the sweep, from 0 V up."""
    points = _value(values, "points", label)
    if points != SWEEP_STEPS + 1:
        raise ZStaticError(f"{label}: the sweep has {points:g} points, not {SWEEP_STEPS + 1}")
    currents = []
    for index in range(SWEEP_STEPS + 1):
        level = _value(values, f"v{index}", label)
        expected = setup.vdd * index / SWEEP_STEPS
        if abs(level - expected) > 1e-5 * setup.vdd:
            raise ZStaticError(f"{label}: sweep point {index} is at {level:g} V, not {expected:g} V")
        currents.append(-_value(values, f"i{index}", label))
    return tuple(currents)


def leakage(setup, edge, ramp, currents):
    """Charge (C) that the DC current carries up to each tenth of the swing of a ramp of `ramp` (s)."""
    if len(currents) != SWEEP_STEPS + 1:
        raise ZStaticError(f"a sweep of {len(currents)} points cannot give the leakage; it needs {SWEEP_STEPS + 1}")
    along = list(currents) if edge == "rise" else list(reversed(currents))
    per_tenth = SWEEP_STEPS // measure.CURVE_STEPS

    # the ramp is straight, so the charge is the ramp time times the current's mean over the levels passed
    found, total = [], 0.0
    for index in range(1, SWEEP_STEPS + 1):
        total += (along[index - 1] + along[index]) / 2 * ramp / SWEEP_STEPS
        if index % per_tenth == 0:
            found.append(total)
    return tuple(found)


@dataclass(frozen=True)
class Static:
    """Quasi-static charge of one edge from one start; leakage in C at each tenth, node starts in V."""
    ramp: float
    charge: measure.Charge
    leakage: tuple
    nodes: dict
    thresholds: tuple


def leakage_free(setup, edge, run, currents, where=""):
    """Charge of one run less the charge that the DC current carries, and that charge (C) at each tenth."""
    carried = leakage(setup, edge, run.ramp, currents)
    charges = [charge - leak for charge, leak in zip(run.charges, carried)]
    return measure.edge_charge(setup, edge, charges, f"{where} at {run.ramp * 1e9:.4g} ns"), carried


def quasi_static(setup, edge, runs, currents, where=""):
    """Leakage-free charge of each run and the first run that doubling no longer moves."""
    corrected = [leakage_free(setup, edge, run, currents, where) for run in runs]
    thresholds = tuple((run.ramp, charge.threshold) for run, (charge, _) in zip(runs, corrected))
    index = settle(thresholds, f"{where} {edge}")
    charge, carried = corrected[index]
    return Static(runs[index].ramp, charge, carried, runs[index].nodes, thresholds)


def spread(values, where=""):
    """Largest minus least of the threshold charges of the starts."""
    if not values:
        raise ZStaticError(f"{where}: no start to take a spread over")
    for value in values:
        if value is None or isinstance(value, bool) or not math.isfinite(value):
            raise ZStaticError(f"{where}: a start has no threshold charge ({value!r})")
    return max(values) - min(values)


# the lib run's quasi-static charge, from the stated start alone

def _nodes_of(setup, pin):
    return stack_nodes(setup.netlist, setup.cell.name) if pin == OUTPUT else ()


def stated_jobs(setup, pin, state, load=None):
    """The quasi-static deck from the stated start and the DC sweep of `pin` in `state`."""
    ramps = doubling_ramps(setup.header)
    return (static_job(setup, state, STATED, _nodes_of(setup, pin), ramps, pin, load),
            sweep_job(setup, state, pin, load))


def static_record(setup, edge, static):
    """Threshold and whole-swing charge per volt, settled ramp, leakage at the threshold and stack node starts."""
    record = _start_record(setup, edge, static)
    kept = {name: record[name] for name in ("threshold", "whole", "ramp", "leakage")}
    if static.nodes:
        kept["node_starts"] = record["node_starts"]
    return kept


def read_stated(setup, pin, jobs, results):
    """Records of each edge from the decks of stated_jobs and their values."""
    (static, sweep), (static_values, sweep_values) = jobs, results
    currents = read_sweep(setup, sweep_values, sweep.label)
    runs = read_static(static_values, _nodes_of(setup, pin), doubling_ramps(setup.header), static.label)
    return {edge: static_record(setup, edge, quasi_static(setup, edge, runs[edge], currents, static.label))
            for edge in EDGES}


# one cell and corner

def measure_cell(pool, setup, ramps=None):
    """Rows of one cell and corner, one per state of A and edge."""
    ramps = tuple(ramps or doubling_ramps(setup.header))
    nodes = stack_nodes(setup.netlist, setup.cell.name)
    states = measure.z_states(setup.cell)
    plan, jobs = [], []
    for state, pins in states.items():
        plan.append((state, "sweep"))
        jobs.append(sweep_job(setup, pins))
        plan.append((state, "written"))
        jobs.append(measure.charge_job(setup, OUTPUT, pins, ramp=measure.REFERENCE_RAMP))
        for start in STARTS:
            plan.append((state, start))
            jobs.append(static_job(setup, pins, start, nodes, ramps))
    results = {key: (job, values) for key, job, values in zip(plan, jobs, pool.run(jobs))}

    rows = []
    for state in states:
        sweep, sweep_values = results[(state, "sweep")]
        currents = read_sweep(setup, sweep_values, sweep.label)
        written_job, written_values = results[(state, "written")]
        written = measure.read_charge(setup, written_values, written_job.label)
        statics = {}
        for start in STARTS:
            job, values = results[(state, start)]
            runs = read_static(values, nodes, ramps, job.label)
            statics[start] = {edge: quasi_static(setup, edge, runs[edge], currents, job.label)
                              for edge in EDGES}
        for edge in EDGES:
            rows.append(edge_row(setup, state, edge, nodes, statics, written[edge].threshold, currents))
    return rows


def _start_record(setup, edge, static):
    steps = measure.curve_steps(setup, edge)
    middle = measure.CURVE_STEPS // 2
    return {
        "ramp": static.ramp, "threshold": static.charge.threshold, "whole": static.charge.whole,
        "curve": [list(point) for point in static.charge.curve],
        "leakage": static.leakage[middle - 1] / steps[middle - 1],
        "leakage_whole": static.leakage[-1] / steps[-1],
        "leakage_curve": [[step, charge] for step, charge in zip(steps, static.leakage)],
        "node_starts": dict(static.nodes),
        "ramps": [{"ramp": ramp, "threshold": threshold} for ramp, threshold in static.thresholds],
    }


def edge_row(setup, state, edge, nodes, statics, written, currents):
    where = f"{setup.label(OUTPUT, 'quasi-static', state)} {edge}"
    starts = {start: _start_record(setup, edge, statics[start][edge]) for start in STARTS}
    return {
        "cell": setup.cell.name, "corner": setup.corner.name, "state": state, "edge": edge,
        "stack_nodes": list(nodes), "stated_start": STATED,
        **starts[STATED],
        "starts": starts,
        "spread": spread([start["threshold"] for start in starts.values()], where),
        "written": written, "reference_ramp": measure.REFERENCE_RAMP,
        "dc_current": [[setup.vdd * index / SWEEP_STEPS, current] for index, current in enumerate(currents)],
    }


# report

def report(rows):
    heads = (f"{'cell':26} {'corner':13} {'A':3} {'edge':4} {'Q fF':>6} {'ramp ns':>7} {'leak fF':>8} "
             f"{'nodes at start V':>17} {'op fF':>6} {'0 V fF':>6} {'other fF':>8} {'spread fF':>9} {'written fF':>10}")
    lines = [heads]
    for item in rows:
        starts = item["starts"]
        nodes = "/".join(f"{item['node_starts'][node]:.3f}" for node in item["stack_nodes"])
        lines.append(
            f"{item['cell']:26} {item['corner']:13} {item['state'][2:]:3} {item['edge']:4} {item['threshold'] * 1e15:6.3f}"
            f" {item['ramp'] * 1e9:7.4g} {item['leakage'] * 1e15:8.4f} {nodes:>17}"
            f" {starts[STATED]['threshold'] * 1e15:6.3f} {starts['zero']['threshold'] * 1e15:6.3f}"
            f" {starts['other_rail']['threshold'] * 1e15:8.3f} {item['spread'] * 1e15:9.3f} {item['written'] * 1e15:10.3f}")
    return "\n".join(lines)


def _split(text):
    return [item for item in (text or "").split(",") if item]


def measure_all(kit, shorts, corners, workers):
    """Rows of every cell and corner, and the ngspice core-seconds of each, through one pool of `workers`."""
    work = [(corner, short) for corner in corners for short in shorts]
    executor = interrupt.processes(workers)
    pools = {item: Pool(layout.CACHE, layout.RUNS / "z_static", executor=executor, workers=workers,
                        name=f"{kit} {item[1]} {item[0]}") for item in work}

    def one(item):
        corner, short = item
        found = measure_cell(pools[item], measure.setup_for(kit, short, corner))
        stats = pools[item].stats
        print(f"z_static: {short} {corner}: {stats['ngspice_runs']} ngspice runs, {stats['cache_hits']} cached, "
              f"{stats['ngspice_cpu_seconds']:.1f} ngspice core-s", file=sys.stderr, flush=True)
        return found

    try:
        with ThreadPoolExecutor(max_workers=len(work)) as runner:
            rows = [line for found in runner.map(one, work) for line in found]
    finally:
        executor.shutdown(wait=True)
    seconds = {f"{short}/{corner}": pools[(corner, short)].stats["ngspice_cpu_seconds"] for corner, short in work}
    return rows, seconds


def selection(options):
    """Kit, cells and corners of a command line, refused in one line when not built."""
    arguments.built(options.kit, _split(options.cells))
    shorts = _split(options.cells) or list(cellmod.DEFAULT_CELLS)
    corners = _split(options.corners) or list(kitmod.corners(options.kit))
    for corner in corners:
        kitmod.corner(options.kit, corner)
    return shorts, corners


def add_selection(parser):
    arguments.add_kit(parser)
    parser.add_argument("--corners", help="comma-separated corner names (default: the locked corners)")
    parser.add_argument("--cells", help="comma-separated short names (default: the built cells)")
    arguments.add_jobs(parser)


@interrupt.guard("z_static")
def main(argv=None):
    parser = arguments.Parser(prog="python -m hover_bus.checks.z_static")
    add_selection(parser)
    parser.add_argument("--json", required=True, metavar="FILE", help="where to write the rows, in SI units")
    options = parser.parse_args(argv)
    try:
        shorts, corners = selection(options)
        arguments.announce(options.jobs)
        rows, seconds = measure_all(options.kit, shorts, corners, options.jobs)
        write_json(options.json, {
            "kit": options.kit, "cells": shorts, "corners": corners, "settled_within": SETTLED, "doublings": DOUBLINGS,
            "stated_start": STATED, "starts": STARTS, "ngspice_cpu_seconds": seconds, "rows": rows,
        })
    except HoverBusError as problem:
        return failed(problem)
    print(report(rows))
    cpu = sum(seconds.values())
    print(f"z_static: {cpu:.1f} ngspice core-s for {len(seconds)} cells and corners, "
          f"{cpu / len(seconds):.1f} a cell and corner", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
