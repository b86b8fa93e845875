import math
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from .. import cells as cellmod
from .. import layout
from ..errors import HoverBusError, read_json
from ..files import write_json
from . import branch as branchmod
from . import reference

GENERATOR = "hover-bus lib (hover_bus.bus.models); generated with the libraries, every lib run writes it again"
EDGES = ("rise", "fall")
SETTLE_FACTOR = 5
NO_Z_STATIC = "the characterisation result holds no z_static"
NO_PIN_CHARGES = "the characterisation result holds no pin_ramps and pin_static"
WITHHELD = "played back past the bound, left out by the signoff/pending row hover-bus:pin_playback:{cell}/{corner}: {reason}"


class ModelError(HoverBusError):
    pass


class ModelLeftOut(ModelError):
    """A pin model that the model file leaves out, because its fit missed."""

    def __init__(self, text, cell, corner, pin):
        super().__init__(text)
        self.cell, self.corner, self.pin = cell, corner, pin


def _table(data, what, where):
    if not isinstance(data, dict) or not data:
        raise ModelError(f"{where}: {what} is {data!r}, not a table")
    return data


# fits of one cell

def ramp_table(rows, where):
    """Ramps (s) and threshold charges per volt (F) of a charge table; fit() checks the numbers."""
    if not isinstance(rows, list) or not rows:
        raise ModelError(f"{where}: the ramp table is {rows!r}, not a list of points")
    for row in rows:
        if not isinstance(row, dict) or "ramp" not in row or "threshold" not in row:
            raise ModelError(f"{where}: ramp table point {row!r} has no ramp and threshold")
    return [row["ramp"] for row in rows], [row["threshold"] for row in rows]


def record(fit, ramps, charges):
    found = fit.branch
    return {"ca": found.ca, "cb": found.cb, "tau": found.tau, "rb": found.rb, "total": found.total,
            "worst_residual": fit.worst, "residuals": list(fit.residuals),
            "ramps": [float(ramp) for ramp in ramps], "charges": [float(charge) for charge in charges]}


def pin_fits(ramp_tables, statics, where):
    """Fit of each state and edge of one pin, from its ramp tables {state: {edge: points}} and its
    quasi-static charges {state: {edge: {threshold}}}."""
    ramp_tables = _table(ramp_tables, "the ramp tables", where)
    statics = _table(statics, "the quasi-static charges", where)
    if set(ramp_tables) != set(statics):
        raise ModelError(f"{where}: ramp tables of states {', '.join(sorted(ramp_tables))} but quasi-static "
                         f"charges of {', '.join(sorted(statics))}")
    found = {}
    for state in ramp_tables:
        for edge in EDGES:
            here = f"{where}/{state}/{edge}"
            rows = ramp_tables[state].get(edge) if isinstance(ramp_tables[state], dict) else None
            static = statics[state].get(edge) if isinstance(statics[state], dict) else None
            if rows is None:
                raise ModelError(f"{here}: no ramp table")
            if not isinstance(static, dict) or "threshold" not in static:
                raise ModelError(f"{here}: no quasi-static threshold charge ({static!r})")
            ramps, charges = ramp_table(rows, here)
            fit = branchmod.fit(ramps, charges, static["threshold"], here)
            found.setdefault(state, {})[edge] = record(fit, ramps, charges)
    return found


def cell_fits(result):
    """Fits of a characterisation result's pins, the reason for each pin left without one, and the miss of
    each pin whose fit leaves its range or passes its residual limit, which stays out of the model file."""
    where = f"{result['kit']}/{result['short']}/{result['corner']}"
    cell = cellmod.cell(result["kit"], result["short"])
    pins, skipped, misses = {}, {}, {}

    def fitted(pin, ramp_tables, statics):
        try:
            pins[pin] = pin_fits(ramp_tables, statics, f"{where}/{pin}")
        except branchmod.FitMiss as problem:
            misses[pin] = str(problem)

    if "z_static" in result:
        fitted("Z", result.get("z_ramps"), result["z_static"])
    else:
        skipped["Z"] = NO_Z_STATIC

    has_ramps, has_static = "pin_ramps" in result, "pin_static" in result
    if has_ramps != has_static:
        held, lacking = ("pin_ramps", "pin_static") if has_ramps else ("pin_static", "pin_ramps")
        raise ModelError(f"{where}: the characterisation result holds {held} but no {lacking}")
    if not has_ramps:
        skipped.update({pin: NO_PIN_CHARGES for pin in cell.inputs})
        return pins, skipped, misses
    ramp_tables = _table(result["pin_ramps"], "pin_ramps", where)
    statics = _table(result["pin_static"], "pin_static", where)
    for pin in cell.inputs:
        if pin not in ramp_tables or pin not in statics:
            raise ModelError(f"{where}: pin_ramps and pin_static must both hold input {pin}")
        fitted(pin, ramp_tables[pin], statics[pin])
    return pins, skipped, misses


# release charge of a cell as holder

def release_key(a_hold, a_after):
    return f"A {a_hold}->{a_after}"


def release_plan(cell):
    """(edge, a_hold, a_after) of every release run of a holder: its A drives the starting rail, then moves."""
    return [(edge, cellmod.a_for_output(cell, reference.rail(edge)), a_after) for edge in EDGES for a_after in (0, 1)]


def release_record(values, label=""):
    """The whole release curve, and the charge and time at which read_release's rule settles (None if not)."""
    curve = reference.release_curve(values, label)
    settled = reference.settled_release(values, label)
    time, charge = settled if settled else (None, None)
    return {"charge": charge, "settled": settled is not None, "time": time, "curve": [list(point) for point in curve]}


def releases(pool, kit, short, corner):
    cell = cellmod.cell(kit, short)
    plan = release_plan(cell)
    jobs = [reference.release_job(kit, short, corner, edge, a_hold, a_after) for edge, a_hold, a_after in plan]
    found = {}
    for (edge, a_hold, a_after), job, values in zip(plan, jobs, pool.run(jobs)):
        found.setdefault(edge, {})[release_key(a_hold, a_after)] = release_record(values, job.label)
    return found


# model file of one kit and corner

def build(kit, corner, results, release, provenance=None, withheld=None):
    """The model file's contents from the delivered results of a corner and their release charges by cell.

    `withheld` gives the reason of each cell whose models played back past the bound; such a cell is left out
    whole, every pin of it listed under left_out."""
    withheld = withheld or {}
    cells, fitted, skipped, missed = {}, {}, {}, {}
    worst = None
    for result in results:
        if result["kit"] != kit or result["corner"] != corner:
            raise ModelError(f"{result['cell']} was characterised for {result['kit']} {result['corner']}, "
                             f"not {kit} {corner}")
        if result["cell"] in withheld:
            reason = WITHHELD.format(cell=result["cell"], corner=corner, reason=withheld[result["cell"]])
            pins = ("Z", *cellmod.cell(kit, result["short"]).inputs)
            missed[result["cell"]] = {pin: reason for pin in pins}
            continue
        pins, left, misses = cell_fits(result)
        if misses:
            missed[result["cell"]] = misses
        cells[result["cell"]] = pins
        fitted[result["cell"]] = sorted(pins)
        if left:
            skipped[result["cell"]] = left
        for pin, states in pins.items():
            for state, edges in states.items():
                for edge, entry in edges.items():
                    if worst is None or entry["worst_residual"] > worst["residual"]:
                        worst = {"residual": entry["worst_residual"], "cell": result["cell"], "pin": pin,
                                 "state": state, "edge": edge}
        if result["cell"] not in release:
            raise ModelError(f"{kit} {corner}: no release charge of {result['cell']}")
    return {
        "generator": GENERATOR, "kit": kit, "corner": corner, "units": "F, s, C and ohm",
        **({"provenance": provenance} if provenance else {}),
        "ranges": {"ca": {"least": branchmod.RANGES["ca"][0], "most": "total"},
                   "tau": {"least": branchmod.RANGES["tau"][0], "most": branchmod.RANGES["tau"][1]}},
        "residual_limit": dict(branchmod.RESIDUAL_LIMIT),
        "fitted": fitted, "not_fitted": skipped, "left_out": missed, "worst": worst,
        "cells": cells,
        "release": {result["cell"]: release[result["cell"]] for result in results if result["cell"] in cells},
    }


def write_models(kit, corners, results, delivered, pools, provenance=None, withheld=None):
    """Write build/lib/KIT/CORNER.bus.json for every corner with a delivered cell, and remove a stale one
    elsewhere; `delivered` holds (cell, corner) pairs, `pools` a pool by (corner, short), and `withheld` the
    reason of each (cell, corner) whose models stay out of the file (pending.pin_playback_rows)."""
    withheld = withheld or {}
    chosen = {corner: [result for result in results if result["corner"] == corner
                       and (result["cell"], corner) in delivered] for corner in corners}
    work = [(corner, result["short"]) for corner, found in chosen.items() for result in found
            if (result["cell"], corner) not in withheld]

    def one(item):
        corner, short = item
        return item, releases(pools[item], kit, short, corner)

    measured = {}
    if work:
        with ThreadPoolExecutor(max_workers=len(work)) as runner:
            measured = dict(runner.map(one, work))
    written = []
    for corner, found in chosen.items():
        path = layout.bus_models(kit, corner)
        if not found:
            if path.exists():
                path.unlink()
            continue
        release = {result["cell"]: measured[(corner, result["short"])] for result in found
                   if (corner, result["short"]) in measured}
        held = {cell: reason for (cell, at), reason in withheld.items() if at == corner}
        write_json(path, build(kit, corner, found, release, provenance, held))
        written.append(path)
    return written


def read_models(path, kit=None, corner=None):
    """A model file, checked for its generator, kit, corner and tables."""
    path = Path(path)
    data = read_json(path, ModelError, "; hover-bus lib writes it")
    if not isinstance(data, dict) or data.get("generator") != GENERATOR:
        raise ModelError(f"{path} is not a model file of hover_bus.bus.models")
    for name, wanted in (("kit", kit), ("corner", corner)):
        if wanted is not None and data.get(name) != wanted:
            raise ModelError(f"{path}: models of {name} {data.get(name)!r}, expected {wanted!r}")
    for name in ("cells", "release", "not_fitted", "left_out"):
        if not isinstance(data.get(name), dict):
            raise ModelError(f"{path}: {name} is {data.get(name)!r}, not a table")
    return data


# pins of a case's net

def receiver_state(cell, pin):
    """State of a receiver's other inputs in the full-bus deck: the enable at its enabled level for A,
    A tied low for the enable pin."""
    if pin == "A":
        return f"{cell.enable}={cellmod.enabled_state(cell)}"
    if pin == cell.enable:
        return "A=0"
    raise ModelError(f"{cell.short} has no input {pin}")


def net_pins(case, edge):
    """(role, name, short, pin, state) of every pin on the case's net during the settle before `edge`."""
    z_start = reference.rail(edge)
    found = []
    for driver in case.drivers:
        cell = cellmod.cell(case.kit, driver.cell)
        if driver.name == case.enable.driver:
            role, a_value = "enabling", cellmod.a_for_output(cell, 1 - z_start)
        else:
            role, a_value = ("holder" if driver.name == case.enable.holder else "disabled"), driver.a
        found.append((role, driver.name, driver.cell, "Z", f"A={a_value}"))
    for receiver in case.receivers:
        cell = cellmod.cell(case.kit, receiver.cell)
        found.append(("receiver", receiver.name, receiver.cell, receiver.pin, receiver_state(cell, receiver.pin)))
    return found


def _matches(models, kit, corner, label):
    if models.get("kit") != kit or models.get("corner") != corner:
        raise ModelError(f"{label}: the models are of {models.get('kit')} {models.get('corner')}, not {kit} {corner}")


def pin_model(models, kit, short, pin, state, edge, label=""):
    """The fit of one pin, state and edge, its tau and total checked."""
    name = cellmod.cell(kit, short).name
    pins = models["cells"].get(name)
    missed = models["left_out"].get(name, {})
    if pins is None and isinstance(missed, dict) and pin in missed:
        raise ModelLeftOut(f"{label}: the models of {models.get('corner')} leave {short} out: {missed[pin]}",
                           name, models.get("corner"), pin)
    if not isinstance(pins, dict):
        raise ModelError(f"{label}: the models of {models.get('corner')} hold no {short}")
    entry = pins
    for key in (pin, state, edge):
        entry = entry.get(key) if isinstance(entry, dict) else None
    if entry is None and pin in missed:
        raise ModelLeftOut(f"{label}: the models of {models.get('corner')} leave {short} pin {pin} out, because its "
                           f"fit missed: {missed[pin]}", name, models.get("corner"), pin)
    if entry is None:
        reason = models["not_fitted"].get(name)
        reason = reason.get(pin) if isinstance(reason, dict) else None
        raise ModelError(f"{label}: the models of {models.get('corner')} hold no fit of {short} pin {pin} at "
                         f"{state}, Z {edge}" + (f"; {reason}" if reason else ""))
    for key in ("tau", "total"):
        value = entry.get(key) if isinstance(entry, dict) else None
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise ModelError(f"{label}: {short} pin {pin} at {state}, Z {edge} has {key} {value!r}")
    return entry


def settle_time(case, corner, models):
    """Five time constants of the slowest pin model on the case's net over its edges, at least 1 ns (s).

    Every driver's Z counts at the A it holds during the settle (disabled drivers and the holder at their
    case A, the enabling driver at the A of its coming edge), and every receiver pin at its deck state."""
    label = f"{case.name}/{corner}"
    _matches(models, case.kit, corner, label)
    slowest = 0.0
    for edge in case.enable.edges:
        for _, name, short, pin, state in net_pins(case, edge):
            entry = pin_model(models, case.kit, short, pin, state, edge, f"{label}/{name}")
            slowest = max(slowest, entry["tau"])
    return max(SETTLE_FACTOR * slowest, reference.SHORTEST_SETTLE)
