import math
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from .. import arguments, interrupt, layout, provenance
from .. import cells as cellmod
from .. import extract as extraction
from .. import kit as kitmod
from ..errors import HoverBusError
from ..files import write_json
from ..pool import Job, JobError, Pool
from . import cases as casemod
from . import models as modelmod
from . import reference
from . import wire as wiremod

PICOSECOND = 1e-12
MILLIVOLT = 1e-3
FEMTOCOULOMB = 1e-15
NANOSECOND = 1e-9
CASES_FOLDER = "tests/cases/bus"


class BusCommandError(HoverBusError):
    pass


# case and selection

def case_path(text):
    """A case file named by its path, or by its name under tests/cases/bus."""
    path = Path(text)
    if path.is_file() or path.suffix or len(path.parts) > 1:
        return path
    named = layout.BUS_CASES / f"{text}.toml"
    if not named.is_file():
        known = sorted(item.stem for item in layout.BUS_CASES.glob("*.toml"))
        raise BusCommandError(f"{text} is neither a case file nor a case under {CASES_FOLDER}; "
                              f"cases: {', '.join(known)}")
    return named


def _items(text, option):
    items = [item.strip() for item in text.split(",")]
    if not all(items):
        raise BusCommandError(f"{option}: {text!r} has an empty entry; give a comma-separated list")
    if len(set(items)) != len(items):
        raise BusCommandError(f"{option}: {text!r} names an entry twice")
    return items


def ps(seconds):
    return f"{seconds / PICOSECOND:.7g}"


def pick_corners(case, text):
    """The case's corners that --corners names, in the case's order; all of them without it."""
    if text is None:
        return case.corners
    chosen = _items(text, "--corners")
    for corner in chosen:
        if corner not in case.corners:
            raise BusCommandError(f"--corners: {case.name} names no corner {corner}; "
                                  f"its corners: {', '.join(case.corners)}")
    return tuple(corner for corner in case.corners if corner in chosen)


def pick_slews(case, text):
    """The case's enable slews (s) that --slews names in ps, in the case's order; all of them without it."""
    if text is None:
        return case.enable.slews
    chosen = []
    own = ", ".join(ps(slew) for slew in case.enable.slews)
    for item in _items(text, "--slews"):
        try:
            value = float(item) * PICOSECOND
        except ValueError:
            raise BusCommandError(f"--slews: {item!r} is not a slew in ps") from None
        match = [slew for slew in case.enable.slews if math.isclose(slew, value, rel_tol=1e-9)]
        if not match:
            raise BusCommandError(f"--slews: {item} ps is not a slew of {case.name}; its slews: {own} ps")
        chosen.append(match[0])
    if len(set(chosen)) != len(chosen):
        raise BusCommandError(f"--slews: {text!r} names a slew twice")
    return tuple(slew for slew in case.enable.slews if slew in chosen)


def far_driver(case):
    """The driver farthest along the wire from the enabling one; of two at one distance, the later on the wire."""
    enabling = case.driver(case.enable.driver)
    return max(case.drivers, key=lambda driver: (abs(driver.at - enabling.at), driver.at, driver.name))


def release_states(case, edge):
    """A of the holder while it drives the starting rail of `edge`, and A in its case state."""
    holder = case.driver(case.enable.holder)
    return cellmod.a_for_output(cellmod.cell(case.kit, holder.cell), reference.rail(edge)), holder.a


# runs

@dataclass(frozen=True)
class Planned:
    kind: str
    corner: str
    edge: str
    slew: float | None
    hold: str | None
    job: Job

    @property
    def key(self):
        return (self.kind, self.corner, self.edge, self.slew, self.hold)


@dataclass(frozen=True)
class Failed:
    reason: str


def settles(case, corners, models=None):
    """Settle time (s) at each corner: the larger of the case's settle field and the settle time of its
    net's pin models, read from `models` by corner or else from build/lib/KIT/CORNER.bus.json."""
    found = {}
    for corner in corners:
        data = (models or {}).get(corner)
        if data is None:
            data = modelmod.read_models(layout.bus_models(case.kit, corner), case.kit, corner)
        found[corner] = max(case.settle, modelmod.settle_time(case, corner, data))
    return found


def plan(case, corners, slews, settle):
    """Every full-bus run of the case, with its holder and switch-held, and the holder's release runs;
    `settle` gives the settle time by corner."""
    planned = []
    for corner in corners:
        network = wiremod.network(case, corner)
        for edge in case.enable.edges:
            for slew in slews:
                for hold in reference.HOLDS:
                    job = reference.full_bus_job(case, corner, edge, slew, hold, network, settle=settle[corner])
                    planned.append(Planned("bus", corner, edge, slew, hold, job))
            if case.enable.holder is not None:
                holder = case.driver(case.enable.holder)
                job = reference.release_job(case.kit, holder.cell, corner, edge, *release_states(case, edge))
                planned.append(Planned("release", corner, edge, None, None, job))
    return planned


def failure_line(problem):
    """A pool failure in one line: the run and its reason, ngspice's first message and the kept deck."""
    lines = [line.strip() for line in str(problem).splitlines() if line.strip()]
    quoted = [line for line in lines[1:] if line.startswith("ngspice:")]
    deck = [line for line in lines[1:] if line.startswith("deck:")]
    return "; ".join(lines[:1] + quoted[:1] + deck[:1])


def simulate(pool, jobs, keep_going=False):
    """Values of each job. A failure stops the batch, or with keep_going every job runs again on its own
    (the finished ones from the cache) and a failed one gives a Failed in place of its values."""
    try:
        return pool.run(jobs)
    except JobError as problem:
        if not keep_going:
            raise BusCommandError(failure_line(problem)) from None

    def alone(job):
        try:
            return pool.run([job])[0]
        except JobError as problem:
            return Failed(failure_line(problem))

    with ThreadPoolExecutor(max_workers=len(jobs)) as runner:
        return list(runner.map(alone, jobs))


def combine(case, corner, edge, slew, vdd, held, switched):
    """One row a receiver from the read_full_bus rows of the holder run and the switch-held run."""
    if [row["receiver"] for row in held] != [row["receiver"] for row in switched]:
        raise BusCommandError(f"{case.name}/{corner}/Z {edge}/{ps(slew)} ps: the holder and switch runs "
                              "give different receivers")
    far = far_driver(case)
    rail = reference.level(vdd, reference.rail(edge))
    rows = []
    for mine, other in zip(held, switched):
        rows.append({
            "corner": corner, "edge": edge, "slew": slew, "receiver": mine["receiver"],
            "delay": mine["delay"], "transition": mine["transition"],
            "start_offset": mine["start"] - rail, "drift": mine["drift"],
            "switch_delay": other["delay"], "switch_transition": other["transition"],
            "switch_start_offset": other["start"] - rail, "switch_drift": other["drift"],
            "release_shift": mine["delay"] - other["delay"],
            "far_driver": far.name, "far_transition": mine["drivers"][far.name],
            "switch_far_transition": other["drivers"][far.name],
        })
    return rows


def release_row(case, corner, edge, values, label="", settle=None):
    """The holder's release charge at the first point of its curve at or after the settle time (the case's
    settle field unless `settle` is given), and where read_release's rule finds it settled."""
    holder = case.driver(case.enable.holder)
    a_hold, a_after = release_states(case, edge)
    curve = reference.release_curve(values, label)
    settle = case.settle if settle is None else settle

    # the curve's times come from sums of ns figures, so equality is allowed a rounding
    point = next(((moment, charge) for moment, charge in curve if moment >= settle * (1 - 1e-9)), None)
    if point is None:
        raise BusCommandError(f"{label}: the release run ends {curve[-1][0] / NANOSECOND:.4g} ns after the A move, "
                              f"before the settle time of {settle / NANOSECOND:g} ns")
    settled = reference.settled_release(values, label)
    return {
        "corner": corner, "edge": edge, "holder": holder.name, "cell": holder.cell,
        "a_hold": a_hold, "a_after": a_after, "settle": settle, "time": point[0], "charge": point[1],
        "settled": settled is not None, "settled_time": settled[0] if settled else None,
        "settled_charge": settled[1] if settled else None, "curve": [list(item) for item in curve],
    }


def run_case(pool, case, corners, slews, keep_going=False, models=None):
    """Every full-bus and release run of a case at the chosen corners and slews, in SI units; the pin models
    by corner give the settle time (settles)."""
    settle = settles(case, corners, models)
    planned = plan(case, corners, slews, settle)
    values = dict(zip((item.key for item in planned), simulate(pool, [item.job for item in planned], keep_going)))
    labels = {item.key: item.job.label for item in planned}
    rows, runs, releases, failures = [], [], [], []

    def attempt(key, read):
        found = values[key]
        try:
            if isinstance(found, Failed):
                raise BusCommandError(found.reason)
            return read(found, labels[key])
        except HoverBusError as problem:
            if not keep_going:
                raise
            failures.append({"run": labels[key], "reason": str(problem)})
            return None

    for corner in corners:
        vdd = kitmod.corner(case.kit, corner).vdd
        for edge in case.enable.edges:
            for slew in slews:
                read = {}
                for hold in reference.HOLDS:
                    key = ("bus", corner, edge, slew, hold)
                    found = attempt(key, lambda found, label: reference.read_full_bus(case, found, label))
                    if found is None:
                        continue
                    read[hold] = found
                    runs.append({"corner": corner, "edge": edge, "slew": slew, "hold": hold, "label": labels[key],
                                 "start": found[0]["start"], "drift": found[0]["drift"],
                                 "drivers": found[0]["drivers"],
                                 "receivers": {row["receiver"]: {"delay": row["delay"], "transition": row["transition"]}
                                               for row in found}})
                if len(read) == len(reference.HOLDS):
                    rows += combine(case, corner, edge, slew, vdd, read["case"], read["switch"])
            if case.enable.holder is not None:
                key = ("release", corner, edge, None, None)
                found = attempt(key, lambda found, label: release_row(case, corner, edge, found, label, settle[corner]))
                if found is not None:
                    releases.append(found)

    far = far_driver(case)
    return {
        "case": case.name, "kit": case.kit, "file": _shown(case.path), "corners": list(corners),
        "edges": list(case.enable.edges), "slews": list(slews), "settle": case.settle,
        "settles": {corner: settle[corner] for corner in corners},
        "wire": {"layer": case.wire.layer, "width": case.wire.width, "length": case.wire.length},
        "drivers": [{"name": item.name, "cell": item.cell, "at": item.at, "a": item.a} for item in case.drivers],
        "receivers": [{"name": item.name, "cell": item.cell, "pin": item.pin, "at": item.at, "load": item.load}
                      for item in case.receivers],
        "enabling": case.enable.driver, "holder": case.enable.holder,
        "far_driver": {"name": far.name, "at": far.at},
        "rows": rows, "runs": runs, "releases": releases, "failures": failures,
        "ngspice_runs": pool.stats["ngspice_runs"], "cache_hits": pool.stats["cache_hits"],
        "ngspice_cpu_seconds": pool.stats["ngspice_cpu_seconds"],
    }


def _shown(path):
    path = Path(path).resolve()
    return str(path.relative_to(layout.ROOT)) if path.is_relative_to(layout.ROOT) else str(path)


# printed tables

def columns(heads, lines, left=()):
    """Text columns under their heads, those in `left` aligned left and the rest right."""
    widths = [max(len(text) for text in column) for column in zip(heads, *lines)]

    def one(values):
        return "  ".join(value.ljust(width) if index in left else value.rjust(width)
                         for index, (value, width) in enumerate(zip(values, widths))).rstrip()

    return "\n".join([one(heads), *map(one, lines)])


def table(result):
    heads = ["corner", "edge", "slew ps", "receiver", "delay ps", "transition ps", "start mV", "drift mV",
             "release shift ps", "far driver transition ps"]
    lines = [[row["corner"], row["edge"], ps(row["slew"]), row["receiver"], f"{row['delay'] / PICOSECOND:.2f}",
              f"{row['transition'] / PICOSECOND:.2f}", f"{row['start_offset'] / MILLIVOLT:+.3f}",
              f"{row['drift'] / MILLIVOLT:+.4f}", f"{row['release_shift'] / PICOSECOND:+.2f}",
              f"{row['far_transition'] / PICOSECOND:.2f}"] for row in result["rows"]]
    far = result["far_driver"]
    holder = f"the holder {result['holder']}" if result["holder"] else "an ideal source (no holder)"
    notes = [
        f"start: bus voltage at the start of the enable ramp less the starting rail; drift: its change over the "
        f"last {reference.DRIFT_WINDOW / NANOSECOND:g} ns before it",
        f"release shift: delay with {holder} less delay with the bus held by an ideal switch; "
        f"far driver: {far['name']} at {far['at'] / casemod.MICRON:g} um",
    ]
    return "\n".join([columns(heads, lines, left={0, 1, 3}), *notes])


def release_table(result):
    if not result["holder"]:
        return f"release charge: none, {result['case']} is held by an ideal source"
    heads = ["corner", "edge", "holder", "A", "settle ns", "charge at the settle fC", "at ns", "settled at ns"]
    lines = []
    for row in result["releases"]:
        settled = "not within the run"
        if row["settled"]:
            settled = f"{row['settled_time'] / NANOSECOND:.4g}"
            if row["settled_time"] > row["time"]:
                settled += " (after the settle)"
        lines.append([row["corner"], row["edge"], f"{row['holder']} ({row['cell']})",
                      f"{row['a_hold']} to {row['a_after']}", f"{row['settle'] / NANOSECOND:g}",
                      f"{row['charge'] / FEMTOCOULOMB:+.4f}", f"{row['time'] / NANOSECOND:.4g}", settled])
    return columns(heads, lines, left={0, 1, 2, 3, 7})


def pool_line(result, wall, workers):
    return (f"pool: {result['ngspice_runs']} ngspice runs, {result['cache_hits']} cached, "
            f"{result['ngspice_cpu_seconds']:.1f} ngspice core-s, {wall:.0f} s wall on {workers} workers")


def failure_lines(result):
    return [f"bus run failed: {item['reason']}" for item in result["failures"]]


# command

def announce(case, corners, slews, out=None):
    holder = f"held by {case.enable.holder}" if case.enable.holder else "held by an ideal source"
    print(f"bus {case.name}: full-bus ngspice at {', '.join(corners)}, Z {' and '.join(case.enable.edges)}, "
          f"slews {', '.join(ps(slew) for slew in slews)} ps, {holder}", file=out or sys.stderr, flush=True)


def extract(case):
    shorts = sorted({item.cell for item in (*case.drivers, *case.receivers)})
    extraction.extract(case.kit, [cellmod.cell(case.kit, short).name for short in shorts])


def command(options):
    """hover-bus bus CASE --reference: the full-bus ngspice reference of a case."""
    case = casemod.read_case(case_path(options.case))
    corners = pick_corners(case, options.corners)
    slews = pick_slews(case, options.slews)
    source = {"command": options.line, "commit": provenance.commit(layout.ROOT)}

    arguments.announce(options.jobs)
    announce(case, corners, slews)
    extract(case)
    started = time.time()
    executor = interrupt.processes(options.jobs)
    try:
        pool = Pool(layout.CACHE, layout.RUNS, workers=options.jobs, executor=executor, name=f"bus {case.name}")
        result = run_case(pool, case, corners, slews)
    finally:
        executor.shutdown(wait=True)
    wall = time.time() - started
    result["provenance"] = source
    path = write_json(layout.bus_result(case.kit, case.name), result)

    print(table(result))
    print()
    print(release_table(result))
    print(pool_line(result, wall, options.jobs))
    print(f"bus {case.name}: {len(result['rows'])} rows written to {_shown(path)}", file=sys.stderr)
    return 0
