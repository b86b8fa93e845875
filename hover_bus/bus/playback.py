import math
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from .. import arguments, characterise, interrupt, layout, measure, provenance, tables
from .. import cells as cellmod
from .. import kit as kitmod
from ..checks import equivalence, pending
from ..checks import start_voltage
from ..errors import HoverBusError, failed, read_json
from ..files import write_json, write_text
from ..pool import Pool
from . import branch as branchmod
from . import cases as casemod
from . import command as busmod
from . import models as modelmod
from . import reference
from . import wire as wiremod
from .branch import Branch
from .command import FEMTOCOULOMB, MILLIVOLT, NANOSECOND, PICOSECOND, ps

PROGRAM = "python -m hover_bus.bus.playback"
FEMTOFARAD = 1e-15
BRANCHES = "branches"
LUMPED = "lumped capacitors"
CASE_HOLD = "switch"


class PlaybackError(HoverBusError):
    pass


def shown(path):
    path = Path(path).resolve()
    return str(path.relative_to(layout.ROOT)) if path.is_relative_to(layout.ROOT) else str(path)


# pin models as deck elements

def _number(value, what, label):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise PlaybackError(f"{label}: {what} is {value!r}, not a number")
    return float(value)


def branch_of(entry, label=""):
    """The Branch of a model file's fit, its Ca, Cb and tau checked."""
    if not isinstance(entry, dict):
        raise PlaybackError(f"{label}: the fit is {entry!r}, not a table")
    ca, cb = (_number(entry.get(key), key, label) for key in ("ca", "cb"))
    for key, value in (("ca", ca), ("cb", cb)):
        if value < 0:
            raise PlaybackError(f"{label}: {key} is {value:g} F, below 0")
    tau = _number(entry.get("tau"), "tau", label)
    if not tau > 0 or not ca + cb > 0:
        raise PlaybackError(f"{label}: the fit has tau {tau:g} s and Ca + Cb {ca + cb:g} F; both must be positive")
    return Branch(ca, cb, tau)


def lumped(value, label=""):
    """A lumped capacitor (F) as a branch with no Cb."""
    value = _number(value, "the lumped value", label)
    if not value > 0:
        raise PlaybackError(f"{label}: the lumped value is {value:g} F, not positive")
    return Branch(value, 0.0, 1e-12)


def threshold_charge(result, pin, state, edge, label=""):
    """Threshold charge per volt (F) of a pin at the reference ramp, for its state and edge."""
    entry = result.get("charges") if isinstance(result, dict) else None
    for key in (pin, state, edge, "threshold"):
        entry = entry.get(key) if isinstance(entry, dict) else None
    if entry is None:
        raise PlaybackError(f"{label}: the characterisation result holds no threshold charge of {pin} at {state}, "
                            f"Z {edge}")
    return _number(entry, f"the threshold charge of {pin} at {state}, Z {edge}", label)


# comparison

def compare(bus, played, lumped_run, bound, label=""):
    """Delay and slew (s) of the transistor run, the playback with branches and the run with lumped capacitors,
    each a (delay, slew) pair; the playback delay is judged by `bound` against the transistor delay."""
    figures = {}
    for kind, pair in (("bus", bus), ("branch", played), ("lumped", lumped_run)):
        if not isinstance(pair, (tuple, list)) or len(pair) != 2:
            raise PlaybackError(f"{label}: the {kind} run gave {pair!r}, not a delay and a slew")
        for name, value in zip(("delay", "slew"), pair):
            value = _number(value, f"the {kind} {name}", label)
            if not value > 0:
                raise PlaybackError(f"{label}: the {kind} {name} is {value:g} s, not positive")
            figures[f"{kind}_{name}"] = value
    delay, branch = figures["bus_delay"], figures["branch_delay"]
    return {
        **figures,
        "error": branch - delay,
        "error_pct": 100 * (branch - delay) / delay,
        "lumped_error_pct": 100 * (figures["lumped_delay"] - delay) / delay,
        "allowed": bound.allowed(delay),
        "ratio": bound.ratio(delay, branch),
    }


def worst_cells(rows):
    """The check-set row of each cell and corner with the largest playback error against its bound."""
    return tables.worst_by(rows, lambda row: (row["cell"], row["corner"]), "check-set playback row", PlaybackError)


def worst_cases(rows):
    """The case row of each case with the largest playback error against its bound."""
    return tables.worst_by(rows, lambda row: row["case"], "case playback row", PlaybackError)


# bus-equivalence check set

def branch_runs(pool, setup, cases, branches):
    """Delay and transition (s) of the enabled driver with COUNT branches on Z, for each check-set case;
    `branches` gives the branch by (A of the disabled drivers, edge)."""
    arc = equivalence.enable_arc(setup.cell)
    return equivalence.grouped_runs(pool, cases, lambda edge, a_off, points: measure.branch_bus_job(
        setup, arc, edge, points, branches[(a_off, edge)], equivalence.COUNT, f"{BRANCHES} of Z at A={a_off}"))


def _point(row):
    return (row["edge"], row["a_off"], row["slew"], row["load_ext"])


def check_set(pool, reference_pool, result, models, bound):
    """The bus-equivalence check set of one cell and corner with the fitted branches in place of the disabled
    drivers, against the transistor bus and the lumped run of the same points."""
    kit, short, corner = result["kit"], result["short"], result["corner"]
    label = f"{kit}/{short}/{corner}/check-set playback"
    setup = characterise.setup_for(kit, short, corner)
    cases = equivalence.check_set(result)
    branches = {}
    for case in cases:
        key = (case.a_off, case.edge)
        if key not in branches:
            state = f"A={case.a_off}"
            entry = modelmod.pin_model(models, kit, short, "Z", state, case.edge, label)
            branches[key] = branch_of(entry, f"{label}/Z/{state}/{case.edge}")
    bus = {_point(row): row for row in equivalence.check_cell(reference_pool, result, bound)}
    played = branch_runs(pool, setup, cases, branches)
    rows = []
    for case in cases:
        known = bus.get((case.edge, case.a_off, case.slew, case.load))
        if known is None:
            raise PlaybackError(f"{label}: the bus-equivalence rows lack Z {case.edge}, A={case.a_off}, "
                                f"{ps(case.slew)} ps, {case.load / FEMTOFARAD:.4g} fF")
        where = f"{label}/Z {case.edge}/A={case.a_off}/{ps(case.slew)} ps/{case.load / FEMTOFARAD:.4g} fF"
        figures = compare((known["bus_delay"], known["bus_slew"]), played[case],
                          (known["lumped_delay"], known["lumped_slew"]), bound, where)
        branch = branches[(case.a_off, case.edge)]
        rows.append({"cell": result["cell"], "corner": corner, "edge": case.edge, "a_off": case.a_off,
                     "slew": case.slew, "load_ext": case.load, "tag": case.tag, "charge": known["charge"],
                     "ca": branch.ca, "cb": branch.cb, "tau": branch.tau, **figures})
    return rows


def delivered(kit):
    """(short, corner) of every delivered cell and corner of the last lib run, from its summary."""
    path = layout.summary(kit)
    data = read_json(path, PlaybackError, "; hover-bus lib writes it")
    entries = data.get("cells") if isinstance(data, dict) else None
    if not isinstance(entries, list):
        raise PlaybackError(f"{path}: cells is {entries!r}, not a list")
    names = {cellmod.cell(kit, short).name: short for short in cellmod.DEFAULT_CELLS}
    found = []
    for entry in entries:
        if not isinstance(entry, dict) or entry.get("cell") not in names or "corner" not in entry:
            raise PlaybackError(f"{path}: cannot read the cell entry {entry!r}")
        if entry.get("library") == "delivered":
            found.append((names[entry["cell"]], entry["corner"]))
    if not found:
        raise PlaybackError(f"{path}: the last lib run delivered no cell")
    return found


# committed cases

def case_branches(case, edge, models, results):
    """The pin model and the lumped capacitor of every disabled driver and receiver pin of the case for `edge`,
    by name; the enabling driver keeps its netlist."""
    played, lumps = {}, {}
    for role, name, short, pin, state in modelmod.net_pins(case, edge):
        if role == "enabling":
            continue
        label = f"{case.name}/{models['corner']}/Z {edge}/{name}"
        entry = modelmod.pin_model(models, case.kit, short, pin, state, edge, label)
        played[name] = branch_of(entry, f"{label}/{pin}/{state}")
        lumps[name] = lumped(threshold_charge(results[short], pin, state, edge, label), label)
    return played, lumps


def char_results(kit, corner, shorts):
    found = {}
    for short in shorts:
        found[short] = read_json(layout.result(kit, corner, short), PlaybackError, "; hover-bus lib writes it")
    return found


def case_plan(case, corners, slews, models):
    """Every run of a case's playback: the transistor run held by a switch, the same with branches, and with
    lumped capacitors, at every corner, edge and slew. A pin model left out raises models.ModelLeftOut."""
    settle = busmod.settles(case, corners, models)
    shorts = sorted({item.cell for item in (*case.drivers, *case.receivers)})
    planned = []
    for corner in corners:
        network = wiremod.network(case, corner)
        results = char_results(case.kit, corner, shorts)
        for edge in case.enable.edges:
            played, lumps = case_branches(case, edge, models[corner], results)
            for slew in slews:
                jobs = tuple(reference.full_bus_job(case, corner, edge, slew, CASE_HOLD, network, settle=settle[corner],
                                                    branches=branches, note=note)
                             for branches, note in ((None, BRANCHES), (played, BRANCHES), (lumps, LUMPED)))
                planned.append({"corner": corner, "edge": edge, "slew": slew, "jobs": jobs})
    return planned


def case_rows(case, planned, values, bound):
    """One row a receiver and run point, from the values of each planned point's three runs."""
    rows, failures = [], []
    for item, found in zip(planned, values):
        read = []
        for job, run in zip(item["jobs"], found):
            try:
                if isinstance(run, busmod.Failed):
                    raise PlaybackError(run.reason)
                read.append(reference.read_full_bus(case, run, job.label))
            except HoverBusError as problem:
                failures.append({"run": job.label, "reason": str(problem)})
                break
        if len(read) != len(item["jobs"]):
            continue
        bus, played, lumps = read
        for mine, branch, lump in zip(bus, played, lumps):
            where = f"{case.name}/{item['corner']}/Z {item['edge']}/{ps(item['slew'])} ps/{mine['receiver']}"
            if not mine["receiver"] == branch["receiver"] == lump["receiver"]:
                raise PlaybackError(f"{where}: the three runs give different receivers")
            figures = compare((mine["delay"], mine["transition"]), (branch["delay"], branch["transition"]),
                              (lump["delay"], lump["transition"]), bound, where)
            rows.append({"case": case.name, "corner": item["corner"], "edge": item["edge"], "slew": item["slew"],
                         "receiver": mine["receiver"], **figures})
    return rows, failures


def run_case(pool, reference_pool, case, slews, models, bound):
    planned = case_plan(case, case.corners, slews, models)
    references = busmod.simulate(reference_pool, [item["jobs"][0] for item in planned], keep_going=True)
    stand_ins = busmod.simulate(pool, [job for item in planned for job in item["jobs"][1:]], keep_going=True)
    values = [(first, *stand_ins[2 * index:2 * index + 2]) for index, first in enumerate(references)]
    rows, failures = case_rows(case, planned, values, bound)
    return {"case": case.name, "file": shown(case.path), "corners": list(case.corners),
            "slews": list(slews), "rows": rows, "failures": failures}


# judging

def judge(check_rows, bus_rows, pending_path):
    """Every miss, the worst row of a cell and corner or of a case past the bound, with whether signoff/pending
    names it (hover-bus:pin_playback:CELL/CORNER, hover-bus:bus_cases:CASE)."""
    cells = pending.pin_playback_rows(pending_path)
    cases = pending.bus_case_rows(pending_path)
    found = []
    if check_rows:
        for (cell, corner), row in sorted(tables.past_bound(worst_cells(check_rows)).items()):
            found.append({"kind": "check set", "name": f"{cell}/{corner}", "row": row,
                          "listed": (cell, corner) in cells,
                          "key": f"hover-bus:pin_playback:{cell}/{corner}"})
    if bus_rows:
        for name, row in sorted(tables.past_bound(worst_cases(bus_rows)).items()):
            found.append({"kind": "case", "name": name, "row": row, "listed": name in cases,
                          "key": f"hover-bus:bus_cases:{name}"})
    return found


def _figure(row):
    return (f"{row['error_pct']:+.2f}% ({row['error'] / PICOSECOND:+.2f} ps against {row['allowed'] / PICOSECOND:.2f} ps "
            f"allowed; transistor {row['bus_delay'] / PICOSECOND:.2f} ps, branches {row['branch_delay'] / PICOSECOND:.2f} ps)")


def miss_line(miss):
    row = miss["row"]
    if miss["kind"] == "check set":
        where = (f"{miss['name']}: check-set playback {_figure(row)} at {ps(row['slew'])} ps and "
                 f"{row['load_ext'] / FEMTOFARAD:.4g} fF, Z {row['edge']}, A={row['a_off']}")
    else:
        where = (f"{miss['name']}: case playback {_figure(row)} at {row['corner']}, Z {row['edge']}, "
                 f"{ps(row['slew'])} ps, receiver {row['receiver']}")
    status = "listed in signoff/pending" if miss["listed"] else f"signoff/pending has no row {miss['key']}"
    return f"MISS {where}; {status}"


# runs

def _held(problem, stage, name):
    listed = pending.pin_model_listed(layout.pending(), problem.cell, problem.corner, problem.pin)
    return {"name": name, "stage": stage, "reason": str(problem), "listed": listed}


def run_all(kit, paths, slew_text, workers, progress=None):
    """Check sets of every delivered cell and corner and the case playback of every case file in `paths`."""
    out = progress or sys.stderr
    bound = kitmod.bound(kit)
    pairs = delivered(kit)
    models = {corner: modelmod.read_models(layout.bus_models(kit, corner), kit, corner)
              for corner in sorted({corner for _, corner in pairs})}
    read, held, refused = [], [], []
    for path in paths:
        try:
            case = casemod.read_case(path)
        except HoverBusError as problem:
            refused.append({"name": path.stem, "stage": "refused by the reader", "reason": str(problem)})
            continue
        if case.kit != kit:
            raise PlaybackError(f"{case.path}: a case of {case.kit}, not {kit}")
        read.append((case, busmod.pick_slews(case, slew_text)))
    for case, _ in read:
        busmod.extract(case)
    for corner in {corner for case, _ in read for corner in case.corners} - set(models):
        models[corner] = modelmod.read_models(layout.bus_models(kit, corner), kit, corner)

    executor = interrupt.processes(workers)
    try:
        pool = Pool(layout.CACHE, layout.RUNS, workers=workers, executor=executor, name="playback")
        references = Pool(layout.CACHE, layout.RUNS, workers=workers, executor=executor, name="playback references")

        def one_cell(pair):
            short, corner = pair
            result = read_json(layout.result(kit, corner, short), PlaybackError, "; hover-bus lib writes it")
            try:
                rows = check_set(pool, references, result, models[corner], bound)
            except modelmod.ModelLeftOut as problem:
                held.append(_held(problem, "check set held back by a pin model left out", f"{short}/{corner}"))
                return []
            print(f"playback: check set of {short} at {corner} done", file=out, flush=True)
            return rows

        def one_case(item):
            case, slews = item
            try:
                result = run_case(pool, references, case, slews, models, bound)
            except modelmod.ModelLeftOut as problem:
                held.append(_held(problem, "case held back by a pin model left out", case.name))
                return None
            print(f"playback: case {case.name} done", file=out, flush=True)
            return result

        with ThreadPoolExecutor(max_workers=max(1, len(pairs) + len(read))) as runner:
            cell_work = [runner.submit(one_cell, pair) for pair in pairs]
            case_work = [runner.submit(one_case, item) for item in read]
            check_rows = [row for work in cell_work for row in work.result()]
            results = [result for result in (work.result() for work in case_work) if result is not None]
    finally:
        executor.shutdown(wait=True)
    return {"kit": kit, "bound": {"pct": bound.pct, "floor": bound.floor}, "delivered": [list(pair) for pair in pairs],
            "check_rows": check_rows, "cases": results, "held": sorted(held, key=lambda item: item["name"]),
            "refused": refused,
            "stats": {"playback": dict(pool.stats), "references": dict(references.stats)}}


def failures(data):
    """Lines of everything besides a miss that fails the command: a refused case, a failed run, a pin model
    left out that signoff/pending does not list."""
    lines = [f"playback: case {item['name']} {item['stage']}: {item['reason']}" for item in data["refused"]]
    lines += [f"playback: {item['stage']}, not listed in signoff/pending: {item['reason']}"
              for item in data["held"] if not item["listed"]]
    lines += [f"playback run failed: {item['reason']}" for result in data["cases"] for item in result["failures"]]
    return lines


# printed tables

def check_table(rows, kit):
    heads = ["cell", "corner", "points", "worst %", "worst ps", "allowed ps", "edge", "A", "slew ps", "load fF",
             "bus ps", "branches ps", "lumped ps", "bus slew ps", "branch slew ps", "lumped slew ps"]
    counts = {}
    for row in rows:
        counts[(row["cell"], row["corner"])] = counts.get((row["cell"], row["corner"]), 0) + 1
    lines = []
    rank = corner_order(kit)
    for (cell, corner), row in sorted(worst_cells(rows).items(), key=lambda item: (rank(item[0][1]), item[0][0])):
        lines.append([cell, corner, str(counts[(cell, corner)]), f"{row['error_pct']:+.2f}",
                      f"{row['error'] / PICOSECOND:+.2f}", f"{row['allowed'] / PICOSECOND:.2f}", row["edge"],
                      str(row["a_off"]), f"{row['slew'] / PICOSECOND:.1f}", f"{row['load_ext'] / FEMTOFARAD:.3f}",
                      f"{row['bus_delay'] / PICOSECOND:.2f}", f"{row['branch_delay'] / PICOSECOND:.2f}",
                      f"{row['lumped_delay'] / PICOSECOND:.2f}", f"{row['bus_slew'] / PICOSECOND:.1f}",
                      f"{row['branch_slew'] / PICOSECOND:.1f}", f"{row['lumped_slew'] / PICOSECOND:.1f}"])
    return busmod.columns(heads, lines, left={0, 1, 6})


def case_table(results):
    heads = ["case", "rows", "worst %", "worst ps", "allowed ps", "corner", "edge", "slew ps", "receiver",
             "bus ps", "branches ps", "lumped ps", "bus slew ps", "branch slew ps", "lumped slew ps"]
    rows = [row for result in results for row in result["rows"]]
    lines = []
    if rows:
        counts = {}
        for row in rows:
            counts[row["case"]] = counts.get(row["case"], 0) + 1
        for name, row in sorted(worst_cases(rows).items()):
            lines.append([name, str(counts[name]), f"{row['error_pct']:+.2f}", f"{row['error'] / PICOSECOND:+.2f}",
                          f"{row['allowed'] / PICOSECOND:.2f}", row["corner"], row["edge"], ps(row["slew"]),
                          row["receiver"], f"{row['bus_delay'] / PICOSECOND:.2f}",
                          f"{row['branch_delay'] / PICOSECOND:.2f}", f"{row['lumped_delay'] / PICOSECOND:.2f}",
                          f"{row['bus_slew'] / PICOSECOND:.1f}", f"{row['branch_slew'] / PICOSECOND:.1f}",
                          f"{row['lumped_slew'] / PICOSECOND:.1f}"])
    return busmod.columns(heads, lines, left={0, 5, 6, 8})


def pool_lines(data, wall, workers):
    found = []
    for name, stats in (("playback", data["stats"]["playback"]), ("transistor references", data["stats"]["references"])):
        found.append(f"pool, {name}: {stats['ngspice_runs']} ngspice runs, {stats['cache_hits']} cached, "
                     f"{stats['ngspice_cpu_seconds']:.1f} ngspice core-s")
    found.append(f"{wall:.0f} s wall on {workers} workers")
    return found


# results page

def _ff(value):
    return f"{value / FEMTOFARAD:.4f}"


def _limits(data, path):
    try:
        least, most = (float(data["ranges"]["tau"][key]) for key in ("least", "most"))
        fraction, floor = (float(data["residual_limit"][key]) for key in ("fraction", "floor"))
    except (KeyError, TypeError, ValueError):
        raise PlaybackError(f"{path}: cannot read the ranges and residual limit") from None
    return (f"Ca lies from 0 to Ca + Cb and tau from {least / PICOSECOND:g} ps to {most / 1e-6:g} us, and the "
            f"residual at every ramp is at most {100 * fraction:g}% of the measured charge or "
            f"{floor / FEMTOFARAD:g} fF, whichever is larger.")


def fit_tables(kit, corners):
    """Lines of the fit tables of every model file, with the stated ranges and residual limit."""
    lines = []
    for corner in corners:
        path = layout.bus_models(kit, corner)
        data = modelmod.read_models(path, kit, corner)
        lines += ["", f"### {corner}", "",
                  f"From `{shown(path)}`. {_limits(data, path)} The worst residual is the largest of the "
                  "fit's residuals over the ramps of the charge table, and its share of the limit is the largest "
                  "over the same ramps.", "",
                  "| cell | pin | state | edge | Ca (fF) | Cb (fF) | tau (ns) | Rb (kohm) | Ca + Cb (fF) "
                  "| worst residual (fF) | of the limit |", "|---|---|---|---|---|---|---|---|---|---|---|"]
        for cell, pins in sorted(data["cells"].items()):
            for pin, states in sorted(pins.items()):
                for state, edges in sorted(states.items()):
                    for edge in modelmod.EDGES:
                        entry = edges.get(edge)
                        if not isinstance(entry, dict):
                            raise PlaybackError(f"{path}: {cell} {pin} {state} has no fit for Z {edge}")
                        share = max(abs(residual) / branchmod.residual_limit(charge)
                                    for residual, charge in zip(entry["residuals"], entry["charges"]))
                        rb = f"{entry['rb'] / 1e3:.4g}" if entry["cb"] > 0 else "-"
                        lines.append(f"| {cell} | {pin} | {state} | {edge} | {_ff(entry['ca'])} | {_ff(entry['cb'])} "
                                     f"| {entry['tau'] / NANOSECOND:.4g} | {rb} | {_ff(entry['total'])} "
                                     f"| {_ff(entry['worst_residual'])} | {100 * share:.0f}% |")
        left = [(cell, pin, reason) for cell, pins in sorted(data["left_out"].items())
                for pin, reason in sorted(pins.items())]
        if left:
            lines += ["", "Left out of the model file:", "", "| cell | pin | reason |", "|---|---|---|"]
            lines += [f"| {cell} | {pin} | {reason} |" for cell, pin, reason in left]
        skipped = [(cell, pin, reason) for cell, pins in sorted(data["not_fitted"].items())
                   for pin, reason in sorted(pins.items())]
        if skipped:
            lines += ["", "Not fitted:", "", "| cell | pin | reason |", "|---|---|---|"]
            lines += [f"| {cell} | {pin} | {reason} |" for cell, pin, reason in skipped]
    return lines


def pin_charge_tables(kit, pairs):
    """Lines of the input pins' threshold charge against ramp time, with the quasi-static charge."""
    lines = []
    for short, corner in pairs:
        path = layout.result(kit, corner, short)
        result = read_json(path, PlaybackError, "; hover-bus lib writes it")
        ramps_of, statics = result.get("pin_ramps"), result.get("pin_static")
        if not isinstance(ramps_of, dict) or not isinstance(statics, dict):
            raise PlaybackError(f"{path}: no pin_ramps and pin_static")
        rows, ramps = [], None
        for pin, states in sorted(ramps_of.items()):
            for state, edges in sorted(states.items()):
                for edge in modelmod.EDGES:
                    where = f"{path}: {pin} {state} {edge}"
                    points = edges.get(edge) if isinstance(edges, dict) else None
                    these, charges = modelmod.ramp_table(points, where)
                    if ramps is None:
                        ramps = these
                    elif these != ramps:
                        raise PlaybackError(f"{where}: ramps differ from the other pins' tables")
                    static = statics.get(pin, {}).get(state, {}).get(edge)
                    if not isinstance(static, dict) or "threshold" not in static:
                        raise PlaybackError(f"{where}: no quasi-static threshold charge")
                    rows.append((pin, state, edge, charges, static["threshold"]))
        lines += ["", f"### {short} at {corner}", "",
                  "| pin | state | edge | " + " | ".join(f"{ramp / PICOSECOND:.4g} ps" for ramp in ramps)
                  + " | quasi-static |", "|---|---|---|" + "---|" * (len(ramps) + 1)]
        for pin, state, edge, charges, static in rows:
            lines.append(f"| {pin} | {state} | {edge} | " + " | ".join(_ff(charge) for charge in charges)
                         + f" | {_ff(static)} |")
    return lines


def start_rows(kit, workers):
    """Rows of the start-voltage check on every committed case with a driver holder, and the cases held back."""
    cases = start_voltage.committed(kit)
    models, plans, held = {}, [], []
    for case in cases:
        try:
            for corner in case.corners:
                if corner not in models:
                    models[corner] = modelmod.read_models(layout.bus_models(kit, corner), kit, corner)
                plans += start_voltage.plan(case, corner, models[corner])
        except modelmod.ModelLeftOut as problem:
            held.append(_held(problem, "start-voltage check held back by a pin model left out", case.name))
    pool = Pool(layout.CACHE, layout.RUNS / "start_voltage", workers=workers, name="start voltage")
    return start_voltage.run(pool, plans), held, pool.stats


def _row_figures(row):
    return (f"{row['bus_delay'] / PICOSECOND:.2f} | {row['branch_delay'] / PICOSECOND:.2f} "
            f"| {row['lumped_delay'] / PICOSECOND:.2f} | {row['error_pct']:+.2f} | {row['error'] / PICOSECOND:+.2f} "
            f"| {row['allowed'] / PICOSECOND:.2f} | {row['lumped_error_pct']:+.2f} | {row['bus_slew'] / PICOSECOND:.1f} "
            f"| {row['branch_slew'] / PICOSECOND:.1f} | {row['lumped_slew'] / PICOSECOND:.1f}")


FIGURE_HEADS = ("transistor delay (ps) | branch delay (ps) | lumped delay (ps) | branch error (%) | branch error (ps) "
                "| allowed (ps) | lumped error (%) | transistor slew (ps) | branch slew (ps) | lumped slew (ps)")


def corner_order(kit):
    order = list(kitmod.corners(kit))
    return lambda corner: order.index(corner) if corner in order else len(order)


def page(data, start, command, commit):
    kit = data["kit"]
    bound = data["bound"]
    pairs = [tuple(pair) for pair in data["delivered"]]
    rank = corner_order(kit)
    corners = sorted({corner for _, corner in pairs}, key=rank)
    lines = [
        f"# Pin models of {kit}: branch fits and playback", "",
        f"Written by `{command}` at commit {commit}, from the model files `build/lib/{kit}/CORNER.bus.json` and the "
        "characterisation results of the last `hover-bus lib` run, and from the project's own ngspice runs.", "",
        "Each disabled driver's Z, for its state of A and the edge of the bus, and each receiver's input pin, for "
        "the edge, is modelled as a capacitance Ca and a second capacitance Cb behind a resistance Rb "
        "(Method manual, section Disabled-driver model). Ca + Cb is the quasi-static threshold charge, and Ca and "
        "tau = Rb Cb are fitted to the threshold charge against ramp time. Neither OpenSTA nor Yosys reads these "
        "models, so they are played back in ngspice against the transistor netlists. The playback delay must agree "
        f"with the transistor delay within {bound['pct']:g}% or {bound['floor'] / PICOSECOND:g} ps, whichever is "
        "larger. The slews are reported, and so are the delay and slew with each pin as one lumped capacitor of its "
        "threshold charge at the reference ramp, for its state and edge.", "",
    ]

    # summary
    miss_rows = judge(data["check_rows"], [row for result in data["cases"] for row in result["rows"]],
                      layout.pending())
    lines += ["## Summary", "",
              "| playback | worst error (%) | worst error (ps) | allowed there (ps) | where |", "|---|---|---|---|---|"]
    if data["check_rows"]:
        for (cell, corner), row in sorted(worst_cells(data["check_rows"]).items(), key=lambda item: (rank(item[0][1]), item[0][0])):
            lines.append(f"| check set of {cell} at {corner} | {row['error_pct']:+.2f} | {row['error'] / PICOSECOND:+.2f} "
                         f"| {row['allowed'] / PICOSECOND:.2f} | Z {row['edge']}, A={row['a_off']}, {ps(row['slew'])} ps, "
                         f"{row['load_ext'] / FEMTOFARAD:.4g} fF |")
    case_found = [row for result in data["cases"] for row in result["rows"]]
    if case_found:
        for name, row in sorted(worst_cases(case_found).items()):
            lines.append(f"| case {name} | {row['error_pct']:+.2f} | {row['error'] / PICOSECOND:+.2f} "
                         f"| {row['allowed'] / PICOSECOND:.2f} | {row['corner']}, Z {row['edge']}, {ps(row['slew'])} ps, "
                         f"{row['receiver']} |")
    if miss_rows:
        lines += ["", "Misses:", ""] + [f"- {miss_line(miss)}" for miss in miss_rows]
    else:
        lines += ["", "No playback misses its bound."]
    held = data["held"] + start["held"]
    if held:
        lines += ["", "Held back, because a pin model on the net is left out of the model file:", "",
                  "| what | stage | listed in signoff/pending | reason |", "|---|---|---|---|"]
        lines += [f"| {item['name']} | {item['stage']} | {'yes' if item['listed'] else 'no'} | {item['reason']} |"
                  for item in held]
    broken = failures(data)
    if broken:
        lines += ["", "Failed:", ""] + [f"- {text}" for text in broken]

    # fits
    lines += ["", "## Branch fits", "",
              "One fit for each delivered cell, pin, state and edge. A pin without lag is written with Cb of 0, "
              "so it has no Rb."]
    lines += fit_tables(kit, corners)

    # input pins
    lines += ["", "## Input pins against ramp time", "",
              "Threshold charge per volt (fF) of every input pin under the ramps of the Z charge table (full-swing "
              "time), with Z loaded by the first external load, and the quasi-static threshold charge that pins "
              "Ca + Cb, in each state that lets the pin switch Z."]
    lines += pin_charge_tables(kit, pairs)

    # start voltage
    limit = start_voltage.LIMIT
    lines += ["", "## Start voltage", "",
              "Every committed case with a driver holder, at each of its corners and both edges at its first slew: "
              "the bus voltage at the start of the enable ramp less the rail, against the holder's release charge "
              "at the settle time over the net's quasi-static capacitance (the wire and the Ca + Cb of every pin). "
              f"The bound is {100 * limit['fraction']:g}% of the measured offset or {limit['floor'] / MILLIVOLT:g} mV, "
              "whichever is larger.", "",
              "| case | corner | edge | settle (ns) | release (fC) | net (fF) | predicted (mV) | measured (mV) "
              "| error (mV) | bound (mV) | drift (mV) | within the bound |", "|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for row in start["rows"]:
        lines.append(f"| {row['case']} | {row['corner']} | {row['edge']} | {row['settle'] / NANOSECOND:.4g} "
                     f"| {row['charge'] / FEMTOCOULOMB:+.4f} | {row['capacitance'] / FEMTOFARAD:.2f} "
                     f"| {row['predicted'] / MILLIVOLT:+.3f} | {row['measured'] / MILLIVOLT:+.3f} "
                     f"| {row['error'] / MILLIVOLT:+.3f} | {row['bound'] / MILLIVOLT:.3f} | {row['drift'] / MILLIVOLT:+.4f} "
                     f"| {'yes' if row['passed'] else 'no'} |")

    # check sets
    lines += ["", "## Bus-equivalence check set", "",
              f"One enabled driver and {equivalence.COUNT} disabled drivers of a cell on one node with an external "
              "capacitor, at the check set's slew and load pairs (Method manual, section Bus equivalence). The "
              "transistor delay and slew are those of the bus-equivalence check. The branch run puts the fitted "
              "branch of the disabled drivers' state of A and the edge in place of each of them, and the lumped run "
              "a capacitor of that state's threshold charge at the reference ramp."]
    by_cell = {}
    for row in data["check_rows"]:
        by_cell.setdefault((row["cell"], row["corner"]), []).append(row)
    for (cell, corner), rows in sorted(by_cell.items(), key=lambda item: (rank(item[0][1]), item[0][0])):
        lines += ["", f"### {cell} at {corner}", "",
                  f"| edge | A | slew (ps) | load (fF) | {FIGURE_HEADS} |", "|---|---|---|---|" + "---|" * 10]
        for row in rows:
            lines.append(f"| {row['edge']} | {row['a_off']} | {ps(row['slew'])} | {row['load_ext'] / FEMTOFARAD:.4g} "
                         f"| {_row_figures(row)} |")

    # cases
    lines += ["", "## Bus cases", "",
              "Every committed case at every corner, edge and enable slew that it names, held at its starting rail "
              "by an ideal switch until just before the enable ramp, every disabled driver at its case A throughout, "
              "so that the holder's release is out of the comparison. The transistor run is that of the full-bus "
              "reference. The branch run puts the pin model of its state and the edge in place of every disabled "
              "driver and every receiver pin, a receiver's own output load going with it, and the lumped run a "
              "capacitor of its threshold charge at the reference ramp. The enabling driver keeps its netlist."]
    for result in data["cases"]:
        lines += ["", f"### {result['case']}", "", f"From `{result['file']}`.", "",
                  f"| corner | edge | slew (ps) | receiver | {FIGURE_HEADS} |", "|---|---|---|---|" + "---|" * 10]
        for row in result["rows"]:
            lines.append(f"| {row['corner']} | {row['edge']} | {ps(row['slew'])} | {row['receiver']} | {_row_figures(row)} |")

    # runs
    stats = data["stats"]
    lines += ["", "## Runs", "",
              "A job that the cache holds counts no ngspice core-s in this run.", "",
              "| runs | jobs | from the cache | ngspice core-s in this run |", "|---|---|---|---|"]
    for name, found in (("playback with branches and lumped capacitors", stats["playback"]),
                        ("transistor references", stats["references"]), ("start voltage", start["stats"])):
        lines.append(f"| {name} | {found['ngspice_runs'] + found['cache_hits']} | {found['cache_hits']} "
                     f"| {found['ngspice_cpu_seconds']:.1f} |")
    lines.append("")
    return "\n".join(lines)


@interrupt.guard("playback")
def main(argv=None):
    parser = arguments.Parser(prog=PROGRAM)
    arguments.add_kit(parser)
    parser.add_argument("--cases", help="comma-separated case files or names under tests/cases/bus "
                                        "(default: every committed case)")
    parser.add_argument("--slews", help="comma-separated enable slews in ps, each a slew of every case named "
                                        "(default: each case's own)")
    parser.add_argument("--page", metavar="FILE", help="also run the start-voltage check and write the results page here")
    parser.add_argument("--command", default="make bus-model-page", help="the command that the page names")
    arguments.add_jobs(parser)
    options = parser.parse_args(argv)
    started = time.time()
    try:
        arguments.built(options.kit)
        if options.cases:
            paths = [busmod.case_path(text) for text in options.cases.split(",") if text.strip()]
        else:
            paths = sorted(layout.BUS_CASES.glob("*.toml"))
        if not paths:
            raise PlaybackError(f"no case under {busmod.CASES_FOLDER}")
        commit = provenance.commit(layout.ROOT)
        line = provenance.command_line(argv if argv is not None else sys.argv[1:], program=PROGRAM)
        arguments.announce(options.jobs)
        data = run_all(options.kit, paths, options.slews, options.jobs)
        data["provenance"] = {"command": line, "commit": commit}
        write_json(layout.bus_dir(options.kit) / "playback.json", data)
        start = None
        if options.page:
            rows, held, stats = start_rows(options.kit, options.jobs)
            start = {"rows": rows, "held": held, "stats": stats}
            write_text(options.page, page(data, start, options.command, commit))
        bus_rows = [row for result in data["cases"] for row in result["rows"]]
        missed = judge(data["check_rows"], bus_rows, layout.pending())
    except HoverBusError as problem:
        return failed(problem)

    if data["check_rows"]:
        print(check_table(data["check_rows"], options.kit))
        print()
    if bus_rows:
        print(case_table(data["cases"]))
        print()
    print(f"bound: {data['bound']['pct']:g}% or {data['bound']['floor'] / PICOSECOND:g} ps, whichever is larger; "
          f"error is the branch run's delay less the transistor run's; every row: "
          f"{shown(layout.bus_dir(options.kit) / 'playback.json')}")
    for text in pool_lines(data, time.time() - started, options.jobs):
        print(text)
    for item in data["held"]:
        if item["listed"]:
            print(f"held back: {item['name']}: {item['reason']}")
    lines = [miss_line(miss) for miss in missed] + failures(data)
    if start:
        lines += [f"playback: start-voltage check held back, not listed in signoff/pending: {item['reason']}"
                  for item in start["held"] if not item["listed"]]
        lines += [f"MISS {row['case']}/{row['corner']}/Z {row['edge']}: start offset {row['error'] / MILLIVOLT:+.3f} mV "
                  f"off the release charge's, past {row['bound'] / MILLIVOLT:.3f} mV" for row in start["rows"]
                  if not row["passed"]]
    for text in lines:
        print(text)
    unlisted = [miss for miss in missed if not miss["listed"]]
    others = len(lines) - len(missed)
    return 1 if unlisted or others else 0


if __name__ == "__main__":
    sys.exit(main())
