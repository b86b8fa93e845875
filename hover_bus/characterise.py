import math
import zlib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from . import cells as cellmod
from . import kit as kitmod
from . import measure
from . import tables
from .checks import z_static
from .errors import HoverBusError, read_json
from .files import write_json
from .measure import EDGES, REFERENCE_RAMP, ramp_times, setup_for, z_states

ROW_POINTS = 8
AXIS_POINTS = 7
FIRST_SLEW = 10e-12
MAX_CAP_TOLERANCE = 0.005
MAX_CAP_STEPS = 12
TIMING_TYPES = ("combinational", "three_state_enable", "three_state_disable")

GENERATOR = "hover_bus.characterise (make lib)"


class CharacteriseError(HoverBusError):
    pass


def chunks(items):
    """Items in decks of at most ROW_POINTS."""
    return [items[start:start + ROW_POINTS] for start in range(0, len(items), ROW_POINTS)]


def _rows(points):
    """Group points into decks of one slew each, at most ROW_POINTS loads a deck."""
    by_slew = {}
    for point in points:
        by_slew.setdefault(point[0], []).append(point)
    return [row for group in by_slew.values() for row in chunks(group)]


def table_measure(pool, setup, arc, edge):
    def run(points):
        rows = _rows(sorted(set(points)))
        jobs = [measure.table_job(setup, arc, edge, row) for row in rows]
        results = pool.run(jobs)
        found = {}
        for row, values in zip(rows, results):
            for point, (delay, transition) in zip(row, measure.read_table(values, len(row))):
                found[point] = {"delay": delay, "transition": transition}
        return found
    return run


def disable_measure(pool, setup, arc, edge):
    def run(points):
        slews = sorted({slew for slew, _ in points})
        rows = chunks(slews)
        jobs = [measure.disable_job(setup, arc, edge, row) for row in rows]
        results = pool.run(jobs)
        by_slew = {}
        for row, job, values in zip(rows, jobs, results):
            for slew, delay in zip(row, measure.read_disable(values, len(row), job.label)):
                by_slew[slew] = delay
        return {point: {"delay": by_slew[point[0]]} for point in points}
    return run


# pin charges

def input_states(cell):
    """States that let each input switch Z: A with the driver enabled, the enable pin with A low and high."""
    enabled = cellmod.enabled_state(cell)
    return {"A": {f"{cell.enable}={enabled}": {cell.enable: enabled}},
            cell.enable: {f"A={a_value}": {"A": a_value} for a_value in (0, 1)}}


def _record(charge, curve=True):
    found = {"threshold": charge.threshold, "whole": charge.whole}
    if curve:
        found["curve"] = charge.curve
    return found


def ramp_charges(pool, setup, ramps):
    """Threshold and whole-swing charge of Z at each ramp time (s), per state of A and edge, from the steady state."""
    plan = [(state, ramp) for state in z_states(setup.cell) for ramp in ramps]
    jobs = [measure.charge_job(setup, "Z", z_states(setup.cell)[state], ramp=ramp) for state, ramp in plan]
    found = {}
    for (state, ramp), job, values in zip(plan, jobs, pool.run(jobs)):
        measured = measure.read_charge(setup, values, job.label)
        for edge, charge in measured.items():
            found.setdefault(state, {}).setdefault(edge, []).append({"ramp": ramp, **_record(charge)})
    return found


def pin_charges(pool, setup, ramps):
    """Charges of every pin and state in one batch: at the reference ramp (charges), the inputs at 10 ns
    (slow_charges), at each ramp time (z_ramps, pin_ramps) and quasi-static (z_static, pin_static)."""
    cell = setup.cell
    drives = [(pin, state, pins, measure.FIRST_LOAD) for pin, states in input_states(cell).items()
              for state, pins in states.items()]
    drives += [("Z", state, pins, None) for state, pins in z_states(cell).items()]

    # the quasi-static decks run longest, so they go first
    plan = []
    for pin, state, pins, load in drives:
        plan.append(("static", pin, state, None, z_static.stated_jobs(setup, pin, pins, load)))
    for pin, state, pins, load in drives:
        plan.append(("charges", pin, state, None, (measure.charge_job(setup, pin, pins, load, REFERENCE_RAMP),)))
        if pin != "Z":
            plan.append(("slow_charges", pin, state, None, (measure.charge_job(setup, pin, pins, load),)))
        for ramp in ramps:
            plan.append(("ramps", pin, state, ramp, (measure.charge_job(setup, pin, pins, load, ramp),)))
    jobs = [job for *_, group in plan for job in group]
    results = iter(pool.run(jobs))

    found = {name: {} for name in ("charges", "slow_charges", "z_ramps", "pin_ramps", "z_static", "pin_static")}
    for kind, pin, state, ramp, group in plan:
        values = [next(results) for _ in group]
        if kind == "static":
            place = found["z_static"] if pin == "Z" else found["pin_static"].setdefault(pin, {})
            place[state] = z_static.read_stated(setup, pin, group, values)
            continue
        measured = measure.read_charge(setup, values[0], group[0].label)
        if kind == "ramps":
            place = found["z_ramps"] if pin == "Z" else found["pin_ramps"].setdefault(pin, {})
            for edge, charge in measured.items():
                place.setdefault(state, {}).setdefault(edge, []).append({"ramp": ramp, **_record(charge)})
        else:
            found[kind].setdefault(pin, {})[state] = {edge: _record(charge, kind == "charges")
                                                      for edge, charge in measured.items()}
    return found


def checked_number(value, where, positive=True):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) \
            or (positive and not value > 0):
        raise CharacteriseError(f"{where} is {value!r}, not a {'positive ' if positive else ''}number")
    return float(value)


def _entry(data, name, keys, where):
    found = data
    for depth, key in enumerate(keys):
        if not isinstance(found, dict) or key not in found:
            raise CharacteriseError(f"{where}: {name} has no {'/'.join(keys[:depth + 1])}")
        found = found[key]
    return found


def charge_tables(result, where):
    """Reference-ramp, 10 ns, ramp-table and quasi-static charge per volt of every pin, state and edge of a result,
    in F and s; a table or value that is missing or not a number is refused."""
    cell = cellmod.cell(result["kit"], result["short"])
    ramps = None
    found = {}
    for pin, states in {**input_states(cell), "Z": z_states(cell)}.items():
        table, static = ("z_ramps", "z_static") if pin == "Z" else ("pin_ramps", "pin_static")
        for state in states:
            for edge in EDGES:
                keys = (pin, state, edge)
                name = "/".join(keys)
                inside = keys[1:] if pin == "Z" else keys

                rows = _entry(result.get(table), table, inside, where)
                if not isinstance(rows, list) or not rows or not all(isinstance(row, dict) for row in rows):
                    raise CharacteriseError(f"{where}: {table} of {name} is not a list of ramps")
                here = f"{where}: {table} of {name}"
                points = [(checked_number(row.get("ramp"), f"{here}: ramp"), checked_number(row.get("threshold"), f"{here}: threshold"),
                           checked_number(row.get("whole"), f"{here}: whole-swing charge")) for row in rows]
                times = [ramp for ramp, _, _ in points]
                ramps = ramps or times
                if times != ramps:
                    raise CharacteriseError(f"{here}: ramps {times} differ from {ramps}")

                quasi = _entry(result.get(static), static, inside, where)
                here = f"{where}: {static} of {name}"
                entry = {
                    "ramps": times,
                    "thresholds": [threshold for _, threshold, _ in points],
                    "wholes": [whole for _, _, whole in points],
                    "reference": checked_number(_entry(result.get("charges"), "charges", keys + ("threshold",), where),
                                         f"{where}: charges of {name}"),
                    "static": checked_number(_entry(quasi, static, ("threshold",), here), f"{here}: threshold"),
                    "static_ramp": checked_number(_entry(quasi, static, ("ramp",), here), f"{here}: ramp"),
                    "leakage": checked_number(_entry(quasi, static, ("leakage",), here), f"{here}: leakage", positive=False),
                }
                if pin != "Z":
                    entry["slow"] = checked_number(_entry(result.get("slow_charges"), "slow_charges", keys + ("threshold",), where),
                                            f"{where}: slow_charges of {name}")
                found.setdefault(pin, {}).setdefault(state, {})[edge] = entry
    return found


def pin_capacitance(per_state, pick=max):
    """Rise, fall and capacitance of a pin from its threshold charge in each state."""
    rise = pick(state["rise"]["threshold"] for state in per_state.values())
    fall = pick(state["fall"]["threshold"] for state in per_state.values())
    return {"rise": rise, "fall": fall, "capacitance": max(rise, fall)}


def written_pins(cell, charges):
    """Written capacitances from the reference-ramp charges: each input largest over its states, Z largest in the
    max view and least in the min view."""
    return {**{pin: pin_capacitance(charges[pin]) for pin in cell.inputs},
            "Z": {"max": pin_capacitance(charges["Z"], max), "min": pin_capacitance(charges["Z"], min)}}


def pin_results(pool, setup):
    """The pin keys of a result: the ramps, every charge and the written capacitances."""
    charged = pin_charges(pool, setup, ramp_times(setup.header))
    return {"z_reference_ramp": REFERENCE_RAMP, "slow_ramp": measure.CHARGE_RAMP, **charged,
            "pins": written_pins(setup.cell, charged["charges"])}


# max_capacitance

def max_load(pool, setup, edge, first_guess=20e-15):
    """External load at which the A to Z transition at the smallest slew reaches default_max_transition."""
    arc = cellmod.arcs(setup.cell)[0]
    target = setup.header.default_max_transition
    run = table_measure(pool, setup, arc, edge)
    seen = {}

    def transition(load):
        if load not in seen:
            seen[load] = run([(FIRST_SLEW, load)])[(FIRST_SLEW, load)]["transition"]
        return seen[load]

    low, high = first_guess, 4 * first_guess
    for _ in range(MAX_CAP_STEPS):
        t_low, t_high = transition(low), transition(high)
        if not t_high > t_low:
            raise CharacteriseError(f"{setup.label('A-Z', edge)}: transition does not grow with load "
                                    f"({t_low * 1e12:.4g} ps, {t_high * 1e12:.4g} ps)")
        guess = low + (target - t_low) * (high - low) / (t_high - t_low)
        guess = max(guess, 1e-17)
        if abs(transition(guess) - target) <= MAX_CAP_TOLERANCE * target:
            return guess
        low, high = sorted((low, high), key=lambda load: abs(transition(load) - target))[0], guess
        if low == high:
            high = low * 1.01
    raise CharacteriseError(f"{setup.label('A-Z', edge)}: no load within {MAX_CAP_STEPS} steps gives "
                            f"{target * 1e12:.4g} ps")


# one cell at one corner

def table_seed(label):
    return zlib.crc32(label.encode())


def characterise(pool, kit, short, corner_name, grid=None, executor=None):
    """Measure every table of a cell at a corner; refine afresh unless a committed grid is given."""
    setup = setup_for(kit, short, corner_name)
    half = kitmod.bound(kit).half()
    cell = setup.cell
    header = setup.header
    arcs = cellmod.arcs(cell)
    pinned = pin_results(pool, setup)

    if grid is None:
        ext_max = min(max_load(pool, setup, edge) for edge in ("rise", "fall"))
        slews = tables.log_axis(FIRST_SLEW, header.default_max_transition, AXIS_POINTS)
        loads = tables.log_axis(measure.FIRST_LOAD, ext_max, AXIS_POINTS)
        plan = [(arc, edge, slews, loads) for arc in arcs[:2] for edge in EDGES]
        plan += [(arcs[2], edge, slews, [measure.FIRST_LOAD]) for edge in EDGES]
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
            result = tables.refine_grid(slews, loads, run, quantities, half, along=along)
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
        **pinned,
        "max_load_ext": float(ext_max),
        "tables": found,
    }


# committed grids, in the Liberty units ns and pF

def _in(value, unit):
    # twelve digits drop the round-off of the unit change, so a grid refined again is written as committed
    return float(f"{value / unit:.12g}")


def grid_of(result):
    """The converged grid of a characterisation, as committed under tests/cases/grids."""
    time, capacitance = kitmod.TIME_UNIT, kitmod.CAPACITANCE_UNIT
    return {
        "generator": GENERATOR,
        "kit": result["kit"], "cell": result["cell"], "corner": result["corner"],
        "max_load_ext": _in(result["max_load_ext"], capacitance),
        "tables": [
            {"timing_type": entry["timing_type"], "edge": entry["edge"],
             "slews": [_in(slew, time) for slew in entry["slews"]],
             "loads_ext": [_in(load, capacitance) for load in entry["loads_ext"]]}
            for entry in result["tables"]
        ],
    }


def _grid_axis(path, where, name, values):
    if not isinstance(values, list) or not values:
        raise CharacteriseError(f"{path}: {where}: axis {name} is not a list of numbers")
    numbers = []
    for value in values:
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise CharacteriseError(f"{path}: {where}: axis {name} holds {value!r}, not a number")
        numbers.append(float(value))
    if numbers[0] <= 0:
        raise CharacteriseError(f"{path}: {where}: axis {name} starts at {numbers[0]:g}, not above 0")
    for low, high in zip(numbers, numbers[1:]):
        if not high > low:
            raise CharacteriseError(f"{path}: {where}: axis {name} does not increase ({low:g} then {high:g})")
    return numbers


def read_grid(path, cell=None, corner=None):
    """A committed grid, checked whole and converted to seconds and farads."""
    path = Path(path)
    data = read_json(path, CharacteriseError)
    if not isinstance(data, dict) or not isinstance(data.get("tables"), list):
        raise CharacteriseError(f"{path} is not a grid file: it has no list of tables")
    for name, wanted in (("cell", cell), ("corner", corner)):
        if wanted is not None and data.get(name) != wanted:
            raise CharacteriseError(f"{path}: grid of {name} {data.get(name)!r}, expected {wanted!r}")
    maximum = data.get("max_load_ext")
    if isinstance(maximum, bool) or not isinstance(maximum, (int, float)) or not math.isfinite(maximum) or maximum <= 0:
        raise CharacteriseError(f"{path}: max_load_ext must be a positive number, got {maximum!r}")

    time, capacitance = kitmod.TIME_UNIT, kitmod.CAPACITANCE_UNIT
    found, seen = [], set()
    for number, entry in enumerate(data["tables"]):
        if not isinstance(entry, dict):
            raise CharacteriseError(f"{path}: table {number} is not an object")
        timing, edge = entry.get("timing_type"), entry.get("edge")
        where = f"table {timing}/{edge}"
        if timing not in TIMING_TYPES or edge not in EDGES:
            raise CharacteriseError(f"{path}: table {number} has timing_type {timing!r} and edge {edge!r}")
        if (timing, edge) in seen:
            raise CharacteriseError(f"{path}: {where} is given twice")
        seen.add((timing, edge))
        slews = _grid_axis(path, where, "slews", entry.get("slews"))
        loads = _grid_axis(path, where, "loads_ext", entry.get("loads_ext"))
        if loads[-1] > maximum * (1 + 1e-9):
            raise CharacteriseError(f"{path}: {where}: axis loads_ext reaches {loads[-1]:g} pF, past max_load_ext {maximum:g} pF")
        found.append({"timing_type": timing, "edge": edge,
                      "slews": [slew * time for slew in slews], "loads_ext": [load * capacitance for load in loads]})
    missing = {(timing, edge) for timing in TIMING_TYPES for edge in EDGES} - seen
    if missing:
        raise CharacteriseError(f"{path}: no table for {', '.join('/'.join(item) for item in sorted(missing))}")
    return {**data, "max_load_ext": maximum * capacitance, "tables": found}
