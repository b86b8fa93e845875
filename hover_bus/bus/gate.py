import math
import re
import sys
import time
from pathlib import Path

from .. import arguments, interrupt, layout, provenance
from .. import kit as kitmod
from ..checks import pending as pendingmod
from ..errors import HoverBusError
from ..files import write_json
from ..pool import Pool
from ..tables import worst_by
from . import calculator
from . import cases as casemod
from . import command as busmod
from .command import MILLIVOLT, PICOSECOND, ps

FEMTOFARAD = 1e-15
MILLISECOND = 1e-3

# a listed miss of the gate in signoff/pending; the case stays in and the gate still runs and prints it
KEY = "hover-bus:bus_cases"
KEY_FORM = f"{KEY}:CASE/CORNER/EDGE/SLEWps/RECEIVER"
LISTED = re.compile(rf"{KEY}:(\w+)/([\w.]+)/(rise|fall)/([0-9]+(?:\.[0-9]+)?)ps/(\w+)")

HEADS = ["driver", "edge", "slew ps", "corner", "receiver", "calculator delay ps", "calculator transition ps",
         "ngspice delay ps", "ngspice transition ps", "error %", "error ps", "bound ps", "status"]


class GateError(HoverBusError):
    pass


# judging

def _positive(value, what, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise GateError(f"{where}: the full-bus ngspice {what} is {value!r}, not a positive time")
    return float(value)


def judge(delay, reference, bound):
    """The calculator's delay (s) against the ngspice delay: error in s and %, the bound there, its share of it."""
    error = delay - reference
    allowed = bound.allowed(reference)
    return {"error": error, "error_pct": 100 * error / reference, "allowed": allowed, "ratio": abs(error) / allowed,
            "passed": bound.within(reference, delay)}


def reference_row(rows, corner, edge, slew, receiver, where):
    """The one full-bus row (the case's holder) of a corner, edge, slew and receiver, its figures checked."""
    found = [row for row in rows if isinstance(row, dict) and row.get("corner") == corner and row.get("edge") == edge
             and row.get("receiver") == receiver and isinstance(row.get("slew"), (int, float))
             and not isinstance(row.get("slew"), bool) and math.isclose(row["slew"], slew, rel_tol=1e-9)]
    if not found:
        raise GateError(f"{where}: no full-bus ngspice row to judge the calculator against")
    if len(found) > 1:
        raise GateError(f"{where}: {len(found)} full-bus ngspice rows where one is expected")
    row = found[0]
    start = row.get("start_offset")
    if isinstance(start, bool) or not isinstance(start, (int, float)) or not math.isfinite(start):
        raise GateError(f"{where}: the full-bus ngspice start offset is {start!r}, not a number")
    return _positive(row.get("delay"), "delay", where), _positive(row.get("transition"), "transition", where), start


def case_rows(case, rows, estimates, bound, problems=None):
    """One gate row a receiver of every estimate, against the full-bus rows of run_case. A configuration without
    a good reference row raises, or with `problems` is added there and left out."""
    enabling = case.driver(case.enable.driver)
    found = []
    for (corner, edge, slew), estimate in estimates.items():
        for receiver in case.receivers:
            where = f"{calculator.label(case, corner, edge, slew)}/{receiver.name}"
            try:
                delay, transition, start = reference_row(rows, corner, edge, slew, receiver.name, where)
            except GateError as problem:
                if problems is None:
                    raise
                problems.append({"case": case.name, "reason": str(problem)})
                continue
            mine = estimate.branch.arrivals[receiver.name]
            lumped = estimate.lumped.arrivals[receiver.name]
            receivers = estimate.receivers_written.arrivals[receiver.name]
            driver = estimate.branch.driver
            found.append({
                "case": case.name, "cell": enabling.cell, "driver": enabling.name, "corner": corner, "edge": edge,
                "slew": slew, "receiver": receiver.name,
                "delay": mine.delay, "transition": mine.transition,
                "ngspice_delay": delay, "ngspice_transition": transition,
                **judge(mine.delay, delay, bound),
                "transition_error_pct": 100 * (mine.transition - transition) / transition,
                "lumped_delay": lumped.delay, "lumped_transition": lumped.transition,
                "lumped_error_pct": 100 * (lumped.delay - delay) / delay,
                "lumped_ratio": abs(lumped.delay - delay) / bound.allowed(delay),
                "receivers_written_delay": receivers.delay,
                "receivers_written_error_pct": 100 * (receivers.delay - delay) / delay,
                "offset": estimate.offset, "ngspice_offset": start, "settle": estimate.settle,
                "pin_sum": driver.pin_sum, "own": driver.own, "effective": driver.capacitance,
                "table_delay": driver.delay, "table_transition": driver.transition,
                "lumped_effective": estimate.lumped.driver.capacitance,
            })
    return found


def worst(rows):
    """The row of largest share of the bound for each (cell, corner), the cell being the enabling driver's."""
    return worst_by(rows, lambda row: (row["cell"], row["corner"]), "calculator rows", GateError)


# listed misses

def row_key(row):
    return f"{KEY}:{row['case']}/{row['corner']}/{row['edge']}/{ps(row['slew'])}ps/{row['receiver']}"


def listed_keys(path):
    """Keys of the gate's misses that signoff/pending lists, their slews written as row_key writes them."""
    found = set()
    for key, _, number in pendingmod.read(path):
        if not key.startswith(f"{KEY}:"):
            continue
        match = LISTED.fullmatch(key)
        if not match:
            raise GateError(f"{path}:{number}: cannot read the listed bus miss {key!r}; the form is {KEY_FORM}")
        name, corner, edge, slew, receiver = match.groups()
        found.add(f"{KEY}:{name}/{corner}/{edge}/{ps(float(slew) * PICOSECOND)}ps/{receiver}")
    return found


def misses(rows, listed):
    """(row, key, listed) of every row past the bound."""
    return [(row, row_key(row), row_key(row) in listed) for row in rows if not row["passed"]]


def miss_line(row, key, known):
    return (f"MISS {row['case']}/{row['corner']}/Z {row['edge']}/{ps(row['slew'])} ps/{row['receiver']}: calculator "
            f"{row['delay'] / PICOSECOND:.2f} ps against ngspice {row['ngspice_delay'] / PICOSECOND:.2f} ps, "
            f"{row['error_pct']:+.2f}% ({row['error'] / PICOSECOND:+.2f} ps) past {row['allowed'] / PICOSECOND:.2f} ps; "
            + (f"listed in signoff/pending as {key}" if known else f"signoff/pending does not list {key}"))


def stale(rows, listed):
    """Listed keys of rows that now pass."""
    return sorted(row_key(row) for row in rows if row["passed"] and row_key(row) in listed)


# printed table

def _ps(seconds, sign=""):
    return f"{seconds / PICOSECOND:{sign}.2f}"


def table(rows, listed=frozenset()):
    lines = []
    for row in rows:
        status = "pass" if row["passed"] else ("MISS, listed" if row_key(row) in listed else "MISS")
        lines.append([f"{row['driver']} ({row['cell']})", row["edge"], ps(row["slew"]), row["corner"], row["receiver"],
                      _ps(row["delay"]), _ps(row["transition"]), _ps(row["ngspice_delay"]),
                      _ps(row["ngspice_transition"]), f"{row['error_pct']:+.2f}", _ps(row["error"], "+"),
                      _ps(row["allowed"]), status])
    return busmod.columns(HEADS, lines, left={0, 1, 3, 4, 12})


def notes(kit, bound, held):
    """What the table's figures are; `held` says what holds the bus in the ngspice runs."""
    header = kitmod.header(kit)
    return "\n".join([
        f"delay: from the enable input's {header.delay_threshold['rise']:g}% to the receiver pin's "
        f"{header.delay_threshold['rise']:g}%; transition: {header.slew_lower['rise']:g}% to "
        f"{header.slew_upper['rise']:g}% at the receiver pin over the derate of {header.derate:g}",
        f"ngspice: the full bus with {held}; error: calculator delay less ngspice delay; bound: {bound.pct:g}% of "
        f"the ngspice delay or {bound.floor / PICOSECOND:g} ps, whichever is larger",
    ])


def worst_lines(rows):
    lines = []
    for (cell, corner), row in sorted(worst(rows).items()):
        lines.append(f"worst for {cell} at {corner}: {row['error_pct']:+.2f}% ({_ps(row['error'], '+')} ps) against "
                     f"{_ps(row['allowed'])} ps allowed, at {row['case']}, Z {row['edge']}, {ps(row['slew'])} ps, "
                     f"{row['receiver']}")
    return lines


# the command

def announce(case, corners, slews, out=None):
    holder = f"held by {case.enable.holder}" if case.enable.holder else "held by an ideal source"
    print(f"bus {case.name}: calculator against full-bus ngspice at {', '.join(corners)}, Z "
          f"{' and '.join(case.enable.edges)}, slews {', '.join(ps(slew) for slew in slews)} ps, {holder}",
          file=out or sys.stderr, flush=True)


def record(rows, bound, estimates):
    seconds = sum(item.seconds for item in estimates.values())
    return {"bound": {"pct": bound.pct, "floor": bound.floor}, "rows": rows,
            "configurations": len(estimates), "calculator_seconds": seconds}


def command(options):
    """hover-bus bus CASE: every receiver's delay and transition from the calculator against full-bus ngspice
    with the case's holder, which the pool runs where the cache lacks it."""
    case = casemod.read_case(busmod.case_path(options.case))
    corners = busmod.pick_corners(case, options.corners)
    slews = busmod.pick_slews(case, options.slews)
    source = {"command": options.line, "commit": provenance.commit(layout.ROOT)}
    bound = kitmod.bound(case.kit)
    listed = listed_keys(layout.pending())
    announce(case, corners, slews)

    # calculator first, so that a case it refuses costs no run
    loaded = {corner: calculator.inputs(case.kit, corner) for corner in corners}
    models = {corner: found[1] for corner, found in loaded.items()}
    estimates = calculator.estimates(case, corners, slews, busmod.settles(case, corners, models), loaded)

    arguments.announce(options.jobs)
    busmod.extract(case)
    started = time.time()
    executor = interrupt.processes(options.jobs)
    try:
        pool = Pool(layout.CACHE, layout.RUNS, workers=options.jobs, executor=executor, name=f"bus {case.name}")
        result = busmod.run_case(pool, case, corners, slews, models=models)
    finally:
        executor.shutdown(wait=True)
    wall = time.time() - started
    rows = case_rows(case, result["rows"], estimates, bound)
    result["gate"] = record(rows, bound, estimates)
    result["provenance"] = source
    path = write_json(layout.bus_result(case.kit, case.name), result)

    print(table(rows, listed))
    print(notes(case.kit, bound, f"the holder {case.enable.holder}" if case.enable.holder else "an ideal source"))
    for line in worst_lines(rows):
        print(line)
    found = misses(rows, listed)
    for row, key, known in found:
        print(miss_line(row, key, known))
    for key in stale(rows, listed):
        print(f"signoff/pending lists {key}, which is now within the bound")
    print(f"calculator: {len(estimates)} configurations in {result['gate']['calculator_seconds'] / MILLISECOND:.0f} ms")
    print(busmod.pool_line(result, wall, options.jobs))
    print(f"bus {case.name}: {len(rows)} rows written to {busmod._shown(path)}", file=sys.stderr)
    return 1 if any(not known for *_, known in found) else 0


# every case, for bus-check

def _case_file(text):
    path = Path(text)
    return path if path.is_absolute() else layout.ROOT / path


def check_results(results):
    """The gate on run_case results of several cases: rows, and each case or configuration it could not judge."""
    rows, problems, loaded = [], [], {}
    for result in results:
        try:
            case = casemod.read_case(_case_file(result["file"]))
        except HoverBusError as problem:
            problems.append({"case": result["case"], "reason": str(problem)})
            continue
        estimates = {}
        for corner in result["corners"]:
            for edge in result["edges"]:
                for slew in result["slews"]:
                    try:
                        if (case.kit, corner) not in loaded:
                            loaded[(case.kit, corner)] = calculator.inputs(case.kit, corner)
                        library, models = loaded[(case.kit, corner)]
                        estimates[(corner, edge, slew)] = calculator.estimate(
                            case, corner, edge, slew, library, models, result["settles"][corner])
                    except HoverBusError as problem:
                        problems.append({"case": case.name, "reason": str(problem)})
        found = case_rows(case, result["rows"], estimates, kitmod.bound(case.kit), problems)
        result["gate"] = record(found, kitmod.bound(case.kit), estimates)
        rows += found
    return rows, problems


def check_lines(rows, problems, listed):
    """The gate's verdict lines, and whether it fails: an unlisted miss or a configuration it could not judge."""
    lines = worst_lines(rows) if rows else ["bus gate: no row judged"]
    found = misses(rows, listed)
    lines += [miss_line(*item) for item in found]
    lines += [f"signoff/pending lists {key}, which is now within the bound" for key in stale(rows, listed)]
    lines += [f"bus gate could not judge: {item['reason']}" for item in problems]
    return lines, bool(problems) or not rows or any(not known for *_, known in found)


# the calculator page

def _fF(farads):
    return f"{farads / FEMTOFARAD:.3f}"


def page(data, command, commit):
    rows, problems, results, held = data["rows"], data["problems"], data["results"], data["held"]
    kit, bound, listed = data["kit"], data["bound"], data["listed"]
    header = kitmod.header(kit)
    lines = [
        f"# Bus delay calculator of {kit}", "",
        f"Written by `{command}` at commit {commit}, from the calculator and the project's own full-bus ngspice runs "
        "of every committed case under `tests/cases/bus/`, at every corner, edge of Z, enable slew and receiver "
        "that each case names. The calculator reduces the load at the enabling driver (the wire, and every "
        "disabled driver and receiver pin by its branch model) to a π model, finds the effective capacitance by "
        "charge matching, looks the enable table up at that capacitance plus the driver's own written Z, and "
        "drives the whole RC network with the resulting ramp from the holder's release offset. ngspice runs the "
        "full bus with the case's holder. The delay runs from the enable input's "
        f"{header.delay_threshold['rise']:g}% crossing to the receiver pin's, and the transition is taken from "
        f"{header.slew_lower['rise']:g}% to {header.slew_upper['rise']:g}% over the derate of {header.derate:g}. The "
        "error is the calculator's delay less ngspice's, and the gate's bound is "
        f"{bound.pct:g}% of the ngspice delay or {bound.floor / PICOSECOND:g} ps, whichever is larger.", "",
        "The lumped delay is the same calculator with every disabled driver, the holder included, as a capacitor of "
        "its written Z value for the edge (delivered library, max view) and every receiver pin at its written "
        "capacitance, from the same start offset. It shows what the branch models gain over the written values. "
        "The delay with written receivers keeps the disabled drivers' branches and puts only the receiver pins at "
        "their written capacitance, which gives the receivers' share.",
        "", "## Worst error per cell and corner", "",
        "The cell is the enabling driver's. The worst row is the one of largest share of the bound.", "",
        "| cell | corner | rows | worst error (%) | worst error (ps) | bound there (ps) | where | worst lumped error (%) |",
        "|---|---|---|---|---|---|---|---|",
    ]
    for (cell, corner), row in sorted(worst(rows).items()) if rows else []:
        group = [item for item in rows if (item["cell"], item["corner"]) == (cell, corner)]
        lumped = max(group, key=lambda item: item["lumped_ratio"])
        lines.append(f"| {cell} | {corner} | {len(group)} | {row['error_pct']:+.2f} | {_ps(row['error'], '+')} "
                     f"| {_ps(row['allowed'])} | {row['case']}, Z {row['edge']}, {ps(row['slew'])} ps, "
                     f"{row['receiver']} | {lumped['lumped_error_pct']:+.2f} |")

    # misses
    found = misses(rows, listed)
    lines += ["", "## Misses", ""]
    if found:
        lines += ["| case | corner | edge | slew (ps) | receiver | calculator (ps) | ngspice (ps) | error (%) "
                  "| error (ps) | bound (ps) | signoff/pending |", "|---|---|---|---|---|---|---|---|---|---|---|"]
        for row, key, known in found:
            lines.append(f"| {row['case']} | {row['corner']} | {row['edge']} | {ps(row['slew'])} | {row['receiver']} "
                         f"| {_ps(row['delay'])} | {_ps(row['ngspice_delay'])} | {row['error_pct']:+.2f} "
                         f"| {_ps(row['error'], '+')} | {_ps(row['allowed'])} | {'`' + key + '`' if known else 'not listed'} |")
    else:
        lines.append(f"Every one of the {len(rows)} rows lies within the bound.")
    if problems:
        lines += ["", "Configurations that the gate could not judge, each a failure of the gate:", ""]
        lines += [f"- {item['reason']}" for item in problems]

    # branch against lumped
    lines += ["", "## Branch models against written values", "",
              "The range of the delay error over each case's rows: with the pins' branch models, with the receiver "
              "pins alone at their written capacitance, and with every pin at its written value (lumped).", "",
              "| case | rows | calculator error (%) | written receivers error (%) | lumped error (%) "
              "| lumped rows past the bound |",
              "|---|---|---|---|---|---|"]
    for result in results:
        group = [row for row in rows if row["case"] == result["case"]]
        if not group:
            continue
        spans = [[row[name] for row in group] for name in ("error_pct", "receivers_written_error_pct",
                                                            "lumped_error_pct")]
        past = sum(row["lumped_ratio"] > 1 for row in group)
        lines.append(f"| {result['case']} | {len(group)} | "
                     + " | ".join(f"{min(span):+.2f} to {max(span):+.2f}" for span in spans) + f" | {past} |")

    if held:
        lines += ["", "## Cases held back", "",
                  "A case whose net holds a pin model that the model file leaves out has neither a settle time nor "
                  "a branch, so neither ngspice nor the calculator runs it. Each stands in `signoff/pending` by the "
                  "row of that pin model.", "", "| case | reason |", "|---|---|"]
        lines += [f"| {item['case']} | {item['reason']} |" for item in held]

    # cases
    lines += ["", "## Cases"]
    for result in results:
        group = [row for row in rows if row["case"] == result["case"]]
        if not group:
            continue
        lines += ["", f"### {result['case']}", "", _describe(result), "",
                  "| corner | edge | slew (ps) | pin sum (fF) | own Z (fF) | effective C (fF) | table delay (ps) "
                  "| table transition (ps) | start offset (mV) | ngspice start (mV) | lumped effective C (fF) |",
                  "|---|---|---|---|---|---|---|---|---|---|---|"]
        for row in group:
            if row["receiver"] != group[0]["receiver"]:
                continue
            lines.append(f"| {row['corner']} | {row['edge']} | {ps(row['slew'])} | {_fF(row['pin_sum'])} "
                         f"| {_fF(row['own'])} | {_fF(row['effective'])} | {_ps(row['table_delay'])} "
                         f"| {_ps(row['table_transition'])} | {row['offset'] / MILLIVOLT:+.3f} "
                         f"| {row['ngspice_offset'] / MILLIVOLT:+.3f} | {_fF(row['lumped_effective'])} |")
        lines += ["", "| corner | edge | slew (ps) | receiver | calculator delay (ps) | calculator transition (ps) "
                  "| ngspice delay (ps) | ngspice transition (ps) | error (%) | error (ps) | bound (ps) "
                  "| transition error (%) | written receivers error (%) | lumped delay (ps) | lumped error (%) |",
                  "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
        for row in group:
            lines.append(f"| {row['corner']} | {row['edge']} | {ps(row['slew'])} | {row['receiver']} "
                         f"| {_ps(row['delay'])} | {_ps(row['transition'])} | {_ps(row['ngspice_delay'])} "
                         f"| {_ps(row['ngspice_transition'])} | {row['error_pct']:+.2f} | {_ps(row['error'], '+')} "
                         f"| {_ps(row['allowed'])} | {row['transition_error_pct']:+.2f} "
                         f"| {row['receivers_written_error_pct']:+.2f} | {_ps(row['lumped_delay'])} "
                         f"| {row['lumped_error_pct']:+.2f} |")

    lines += ["", "## Runs", "",
              "The calculator's time is its own, three solutions a configuration (branch models, written receivers "
              "and lumped values). "
              "A full-bus job that the cache holds counts no ngspice core-s in this run.", "",
              "| case | configurations | calculator (ms) | ngspice jobs | from the cache | ngspice core-s in this run |",
              "|---|---|---|---|---|---|"]
    for result in results:
        if "gate" not in result:
            continue
        lines.append(f"| {result['case']} | {result['gate']['configurations']} "
                     f"| {result['gate']['calculator_seconds'] / MILLISECOND:.0f} "
                     f"| {result['ngspice_runs'] + result['cache_hits']} | {result['cache_hits']} "
                     f"| {result['ngspice_cpu_seconds']:.1f} |")
    lines.append("")
    return "\n".join(lines)


def _describe(result):
    cells = sorted({item["cell"] for item in result["drivers"]})
    wire = result["wire"]
    enabling = next(item for item in result["drivers"] if item["name"] == result["enabling"])
    holder = f"held by {result['holder']}" if result["holder"] else "held by an ideal source"
    states = ", ".join(f"{item['name']} {item['a']}" for item in result["drivers"] if item["a"] is not None)
    return (f"{len(result['drivers'])} drivers ({', '.join(cells)}) on {wire['length'] * 1e6:g} um of {wire['layer']} "
            f"{wire['width'] * 1e6:g} um wide, enabled at {enabling['name']} ({enabling['at'] * 1e6:g} um), {holder}"
            + (f", A while disabled: {states}" if states else "") + f", from `{result['file']}`.")
