import dataclasses
import math
import re
import sys
from pathlib import Path

from . import pending as pendingmod
from .. import arguments
from .. import cells as cellmod
from .. import interrupt
from .. import kit as kitmod
from .. import layout
from ..bus import cases as casemod
from ..bus import models as modelmod
from ..bus import reference
from ..bus import wire as wiremod
from ..errors import HoverBusError, failed
from ..pool import Pool

LIMIT = {"fraction": 0.10, "floor": 2e-3}


class StartError(HoverBusError):
    pass


def _number(value, what, label):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise StartError(f"{label}: {what} is {value!r}, not a number")
    return float(value)


def start_check(start, rail, charge, capacitance, label=""):
    """The bus start voltage `start` (V) of a full-bus run against the rail (V) plus the release charge (C)
    over the net's quasi-static capacitance (F); the bound is LIMIT of the measured offset."""
    start = _number(start, "the start voltage", label)
    rail = _number(rail, "the rail", label)
    charge = _number(charge, "the release charge", label)
    capacitance = _number(capacitance, "the net capacitance", label)
    if capacitance <= 0:
        raise StartError(f"{label}: the net capacitance is {capacitance:g} F, not positive")
    predicted = charge / capacitance
    measured = start - rail
    error = predicted - measured
    bound = max(LIMIT["fraction"] * abs(measured), LIMIT["floor"])
    return {"predicted": predicted, "measured": measured, "error": error, "bound": bound,
            "passed": abs(error) <= bound}


def release_at(curve, time, label=""):
    """Release charge (C) at `time` (s) after the A move, straight between the points of the curve."""
    if not isinstance(curve, list) or len(curve) < 2:
        raise StartError(f"{label}: the release curve is {curve!r}, not a list of points")
    points = []
    for point in curve:
        if not isinstance(point, (list, tuple)) or len(point) != 2:
            raise StartError(f"{label}: release curve point {point!r} is not a time and a charge")
        points.append((_number(point[0], "a release curve time", label),
                       _number(point[1], "a release curve charge", label)))
    for (early, _), (late, _) in zip(points, points[1:]):
        if not late > early:
            raise StartError(f"{label}: the release curve's times do not increase ({early:g} then {late:g} s)")
    first, last = points[0][0], points[-1][0]
    if not first <= time <= last:
        raise StartError(f"{label}: the release curve runs from {first * 1e9:.4g} to {last * 1e9:.4g} ns after the "
                         f"A move, so it gives no charge at {time * 1e9:.4g} ns")
    for (early, before), (late, after) in zip(points, points[1:]):
        if time <= late:
            return before + (after - before) * (time - early) / (late - early)


def holder_release(case, corner, edge, models, label=""):
    """The release record of the case's holder for `edge`, from the A that drives the rail to its case A."""
    holder = case.driver(case.enable.holder)
    cell = cellmod.cell(case.kit, holder.cell)
    key = modelmod.release_key(cellmod.a_for_output(cell, reference.rail(edge)), holder.a)
    entry = models["release"]
    for step in (cell.name, edge, key):
        entry = entry.get(step) if isinstance(entry, dict) else None
    if not isinstance(entry, dict):
        raise StartError(f"{label}: the models of {corner} hold no release charge of {holder.cell} for Z {edge}, {key}")
    return entry


def net_capacitance(case, corner, edge, models, network=None):
    """Quasi-static capacitance (F) of the net before `edge`: the wire and the total of every pin's model."""
    network = network or wiremod.network(case, corner)
    label = f"{case.name}/{corner}/Z {edge}"
    total = network.total_capacitance
    for _, name, short, pin, state in modelmod.net_pins(case, edge):
        total += modelmod.pin_model(models, case.kit, short, pin, state, edge, f"{label}/{name}")["total"]
    return total


def plan(case, corner, models, network=None):
    """One full-bus run for each edge of Z, whichever edges the case names, at the case's first slew and the
    settle of its net's pin models over both edges."""
    if case.enable.holder is None:
        raise StartError(f"{case.name}: the case has no driver holder, so no release charge starts its bus")
    case = dataclasses.replace(case, enable=dataclasses.replace(case.enable, edges=modelmod.EDGES))
    network = network or wiremod.network(case, corner)
    settle = max(case.settle, modelmod.settle_time(case, corner, models))
    vdd = kitmod.corner(case.kit, corner).vdd
    found = []
    for edge in case.enable.edges:
        label = f"{case.name}/{corner}/Z {edge}"
        release = holder_release(case, corner, edge, models, label)
        found.append({
            "case": case, "corner": corner, "edge": edge, "settle": settle, "label": label,
            "rail": reference.level(vdd, reference.rail(edge)),
            "charge": release_at(release.get("curve"), settle, label),
            "capacitance": net_capacitance(case, corner, edge, models, network),
            "job": reference.full_bus_job(case, corner, edge, case.enable.slews[0], network=network, settle=settle),
        })
    return found


def run(pool, plans):
    """Rows of the start check, one a planned run."""
    results = pool.run([item["job"] for item in plans])
    rows = []
    for item, values in zip(plans, results):
        bus = reference.read_full_bus(item["case"], values, item["job"].label)[0]
        row = start_check(bus["start"], item["rail"], item["charge"], item["capacitance"], item["label"])
        rows.append({"case": item["case"].name, "corner": item["corner"], "edge": item["edge"],
                     "settle": item["settle"], "charge": item["charge"], "capacitance": item["capacitance"],
                     "start": bus["start"], "drift": bus["drift"], **row})
    return rows


def committed(kit, folder=layout.BUS_CASES, library_dir=None, pending=None):
    """The committed cases of `kit` that name a driver holder."""
    found = []
    for path in sorted(Path(folder).glob("*.toml")):
        case = casemod.read_case(path, library_dir, pending)
        if case.kit == kit and case.enable.holder is not None:
            found.append(case)
    if not found:
        raise StartError(f"{folder} holds no case of {kit} with a driver holder")
    return found


def table(rows):
    lines = [f"{'case':16} {'corner':13} {'edge':4} {'settle':>7} {'release':>8} {'net':>7} {'predicted':>9} "
             f"{'measured':>9} {'error':>7} {'bound':>6} {'ratio':>6} {'drift':>7}  status",
             f"{'':16} {'':13} {'':4} {'ns':>7} {'fC':>8} {'fF':>7} {'mV':>9} {'mV':>9} {'mV':>7} {'mV':>6} "
             f"{'':>6} {'mV':>7}"]
    for row in rows:
        ratio = f"{row['predicted'] / row['measured']:6.3f}" if row["measured"] else f"{'-':>6}"
        lines.append(
            f"{row['case']:16} {row['corner']:13} {row['edge']:4} {row['settle'] * 1e9:7.2f} {row['charge'] * 1e15:8.4f}"
            f" {row['capacitance'] * 1e15:7.2f} {row['predicted'] * 1e3:9.3f} {row['measured'] * 1e3:9.3f}"
            f" {row['error'] * 1e3:+7.3f} {row['bound'] * 1e3:6.3f} {ratio} {row['drift'] * 1e3:+7.3f}"
            f"  {'pass' if row['passed'] else 'MISS'}")
    lines.append(f"bound: {LIMIT['fraction'] * 100:g}% of the measured offset or {LIMIT['floor'] * 1e3:g} mV, "
                 f"whichever is larger; ratio is predicted over measured")
    return "\n".join(lines)


def check_cases(pool, cases, model_dir=None, held=None):
    """Rows of every case at each of its corners and edges, the models read from `model_dir` (by default
    build/lib/KIT). A case and corner whose net holds a pin model that the model file leaves out is not run,
    and goes to `held` as (case, corner, problem) when a list is given."""
    models, plans = {}, []
    for case in cases:
        for corner in case.corners:
            if (case.kit, corner) not in models:
                models[(case.kit, corner)] = modelmod.read_models(layout.bus_models(case.kit, corner, model_dir),
                                                                  case.kit, corner)
            try:
                plans += plan(case, corner, models[(case.kit, corner)])
            except modelmod.ModelLeftOut as problem:
                if held is None:
                    raise
                held.append((case.name, corner, problem))
    return run(pool, plans)


def listed_rows(path):
    """(case, corner, edge) of every row hover-bus:start_voltage:CASE/CORNER/EDGE of the pending list."""
    found = set()
    for key, _, _ in pendingmod.read(path):
        match = re.fullmatch(r"hover-bus:start_voltage:(\w+)/([\w.]+)/(rise|fall)", key)
        if match:
            found.add(match.groups())
    return found


@interrupt.guard("start_voltage")
def main(argv=None):
    parser = arguments.Parser(prog="python -m hover_bus.checks.start_voltage")
    arguments.add_kit(parser)
    parser.add_argument("--cases", help="comma-separated case files (default: every committed case with a driver "
                                        "holder)")
    parser.add_argument("--models", help="folder of the model files (default: build/lib/KIT)")
    arguments.add_jobs(parser)
    options = parser.parse_args(argv)
    try:
        arguments.built(options.kit)
        if options.cases:
            cases = [casemod.read_case(path) for path in options.cases.split(",") if path]
        else:
            cases = committed(options.kit)
        arguments.announce(options.jobs)
        pool = Pool(layout.CACHE, layout.RUNS / "start_voltage", workers=options.jobs)
        held = []
        rows = check_cases(pool, cases, options.models, held)
        listed = listed_rows(layout.pending())
        models_listed = pendingmod.pin_model_rows(layout.pending())
    except HoverBusError as problem:
        return failed(problem)
    print(table(rows))
    unlisted = 0
    for row in rows:
        if row["passed"]:
            continue
        known = (row["case"], row["corner"], row["edge"]) in listed
        unlisted += not known
        print(f"MISS {row['case']}/{row['corner']}/Z {row['edge']}: start offset {row['error'] * 1e3:+.3f} mV off "
              f"the release charge's, past {row['bound'] * 1e3:.3f} mV; "
              + ("listed in signoff/pending" if known else "signoff/pending does not list it"))
    for name, corner, problem in held:
        known = (problem.cell, problem.corner, problem.pin) in models_listed
        unlisted += not known
        print(f"HELD {name}/{corner}: not run, {problem}; "
              + ("listed in signoff/pending" if known else "signoff/pending does not list it"))
    return 1 if unlisted else 0


if __name__ == "__main__":
    sys.exit(main())
