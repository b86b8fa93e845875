import json
import math
import zlib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from . import cells as cellmod
from . import kit as kitmod
from . import measure
from . import tables
from .errors import HoverBusError

ROW_POINTS = 8
AXIS_POINTS = 7
FIRST_SLEW_NS = 0.01
MAX_CAP_TOLERANCE = 0.005
MAX_CAP_STEPS = 12

GENERATOR = "hover_bus.characterise (make lib)"


class CharacteriseError(HoverBusError):
    pass


def setup_for(kit, short, corner_name):
    cell = cellmod.cell(kit, short)
    corner = kitmod.corner(kit, corner_name)
    return measure.Setup(cell, corner, kitmod.header(kit), kitmod.extracted_netlist(cell.name))


def _rows(points):
    """Group points into decks of one slew each, at most ROW_POINTS loads a deck."""
    by_slew = {}
    for point in points:
        by_slew.setdefault(point[0], []).append(point)
    rows = []
    for group in by_slew.values():
        for start in range(0, len(group), ROW_POINTS):
            rows.append(group[start:start + ROW_POINTS])
    return rows


def table_measure(pool, setup, arc, edge):
    def run(points):
        rows = _rows(sorted(set(points)))
        jobs = [measure.table_job(setup, arc, edge, row) for row in rows]
        results = pool.run(jobs)
        found = {}
        for row, values in zip(rows, results):
            for point, (delay, transition) in zip(row, measure.read_table(values, len(row))):
                found[point] = {"delay": delay * 1e9, "transition": transition * 1e9}
        return found
    return run


def disable_measure(pool, setup, arc, edge):
    def run(points):
        slews = sorted({slew for slew, _ in points})
        rows = [slews[start:start + ROW_POINTS] for start in range(0, len(slews), ROW_POINTS)]
        jobs = [measure.disable_job(setup, arc, edge, row) for row in rows]
        results = pool.run(jobs)
        by_slew = {}
        for row, job, values in zip(rows, jobs, results):
            for slew, delay in zip(row, measure.read_disable(values, len(row), job.label)):
                by_slew[slew] = delay * 1e9
        return {point: {"delay": by_slew[point[0]]} for point in points}
    return run


# pin charges

def charges(pool, setup):
    cell = setup.cell
    enabled = cellmod.enabled_state(cell)
    jobs, keys = [], []
    jobs.append(measure.charge_job(setup, "A", {cell.enable: enabled}, load_pf=measure.FIRST_LOAD_PF))
    keys.append(("A", f"{cell.enable}={enabled}"))
    for a_value in (0, 1):
        jobs.append(measure.charge_job(setup, cell.enable, {"A": a_value}, load_pf=measure.FIRST_LOAD_PF))
        keys.append((cell.enable, f"A={a_value}"))
    for a_value in (0, 1):
        jobs.append(measure.charge_job(setup, "Z", {"A": a_value, cell.enable: 1 - enabled}))
        keys.append(("Z", f"A={a_value}"))
    results = pool.run(jobs)
    found = {}
    for (pin, state), job, values in zip(keys, jobs, results):
        measured = measure.read_charge(setup, values, job.label)
        found.setdefault(pin, {})[state] = {
            edge: {"threshold": charge.threshold, "whole": charge.whole, "curve": charge.curve}
            for edge, charge in measured.items()
        }
    return found


def pin_capacitance(per_state, pick=max):
    """Rise, fall and capacitance of a pin from its threshold charge in each state."""
    rise = pick(state["rise"]["threshold"] for state in per_state.values())
    fall = pick(state["fall"]["threshold"] for state in per_state.values())
    return {"rise": rise, "fall": fall, "capacitance": max(rise, fall)}


# max_capacitance

def max_load(pool, setup, edge, first_guess_pf=0.02):
    """External load at which the A to Z transition at the smallest slew reaches default_max_transition."""
    arc = cellmod.arcs(setup.cell)[0]
    target = setup.header.default_max_transition
    run = table_measure(pool, setup, arc, edge)
    seen = {}

    def transition(load):
        if load not in seen:
            seen[load] = run([(FIRST_SLEW_NS, load)])[(FIRST_SLEW_NS, load)]["transition"]
        return seen[load]

    low, high = first_guess_pf, 4 * first_guess_pf
    for _ in range(MAX_CAP_STEPS):
        t_low, t_high = transition(low), transition(high)
        if not t_high > t_low:
            raise CharacteriseError(f"{setup.label('A-Z', edge)}: transition does not grow with load ({t_low} ns, {t_high} ns)")
        guess = low + (target - t_low) * (high - low) / (t_high - t_low)
        guess = max(guess, 1e-5)
        if abs(transition(guess) - target) <= MAX_CAP_TOLERANCE * target:
            return guess
        low, high = sorted((low, high), key=lambda load: abs(transition(load) - target))[0], guess
        if low == high:
            high = low * 1.01
    raise CharacteriseError(f"{setup.label('A-Z', edge)}: no load within {MAX_CAP_STEPS} steps gives {target} ns")


# one cell at one corner

def table_seed(label):
    return zlib.crc32(label.encode())


def characterise(pool, kit, short, corner_name, grid=None, executor=None):
    """Measure every table of a cell at a corner; refine afresh unless a committed grid is given."""
    setup = setup_for(kit, short, corner_name)
    cell = setup.cell
    header = setup.header
    arcs = cellmod.arcs(cell)
    measured = charges(pool, setup)
    z_max = pin_capacitance(measured["Z"], max)
    z_min = pin_capacitance(measured["Z"], min)

    if grid is None:
        ext_max = min(max_load(pool, setup, edge) for edge in ("rise", "fall"))
        slews = tables.log_axis(FIRST_SLEW_NS, header.default_max_transition, AXIS_POINTS)
        loads = tables.log_axis(measure.FIRST_LOAD_PF, ext_max, AXIS_POINTS)
        plan = [(arc, edge, slews, loads) for arc in arcs[:2] for edge in ("rise", "fall")]
        plan += [(arcs[2], edge, slews, [measure.FIRST_LOAD_PF]) for edge in ("rise", "fall")]
    else:
        ext_max = grid["max_load_ext"]
        plan = []
        for entry in grid["tables"]:
            arc = next(arc for arc in arcs if arc.timing_type == entry["timing_type"])
            plan.append((arc, entry["edge"], entry["slews"], entry["loads_ext"]))

    def build(item):
        arc, edge, slews, loads = item
        if arc.timing_type == "three_state_disable":
            run, quantities, along = disable_measure(pool, setup, arc, edge), ("delay",), ("slew",)
        else:
            run, quantities, along = table_measure(pool, setup, arc, edge), ("delay", "transition"), ("slew", "load")
        if grid is None:
            result = tables.refine_grid(slews, loads, run, quantities, along=along)
        else:
            result = tables.measure_grid(slews, loads, run, quantities)
        return arc, edge, result

    runner = executor or ThreadPoolExecutor(max_workers=len(plan))
    try:
        built = list(runner.map(build, plan))
    finally:
        if executor is None:
            runner.shutdown()

    found = []
    for arc, edge, result in built:
        entry = {
            "related": arc.related, "timing_type": arc.timing_type, "timing_sense": arc.timing_sense, "edge": edge,
            "slews": list(map(float, result.slews)), "loads_ext": list(map(float, result.loads)),
            "values": {name: np.asarray(values).tolist() for name, values in result.values.items()},
            "converged": bool(result.converged), "simulated": int(result.simulated), "rounds": int(result.rounds),
        }
        if not result.converged:
            entry["worst_midpoint"] = result.worst
        found.append(entry)
    return {
        "kit": kit, "cell": cell.name, "short": short, "corner": corner_name,
        "vdd": setup.corner.vdd, "temp": setup.corner.temp,
        "charges": measured,
        "pins": {
            "A": pin_capacitance(measured["A"]),
            cell.enable: pin_capacitance(measured[cell.enable]),
            "Z": {"max": z_max, "min": z_min},
        },
        "max_load_ext": float(ext_max),
        "tables": found,
    }


def grid_of(result):
    """The converged grid of a characterisation, as committed under tests/cases/grids."""
    return {
        "generator": GENERATOR,
        "kit": result["kit"], "cell": result["cell"], "corner": result["corner"],
        "max_load_ext": result["max_load_ext"],
        "tables": [
            {"timing_type": entry["timing_type"], "edge": entry["edge"], "slews": entry["slews"], "loads_ext": entry["loads_ext"]}
            for entry in result["tables"]
        ],
    }


def write_json(path, data):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    temporary = path.with_suffix(path.suffix + ".tmp")
    temporary.write_text(json.dumps(data, indent=1, sort_keys=False) + "\n")
    temporary.replace(path)


def read_grid(path):
    path = Path(path)
    if not path.is_file():
        raise CharacteriseError(f"{path} is missing")
    try:
        data = json.loads(path.read_text())
        for entry in data["tables"]:
            for key in ("timing_type", "edge", "slews", "loads_ext"):
                entry[key]
        data["max_load_ext"] = float(data["max_load_ext"])
    except (json.JSONDecodeError, KeyError, TypeError, ValueError) as problem:
        raise CharacteriseError(f"{path} is not a grid file: {problem}") from None
    if not math.isfinite(data["max_load_ext"]) or data["max_load_ext"] <= 0:
        raise CharacteriseError(f"{path}: max_load_ext must be a positive number")
    return data
