import dataclasses
import sys
import time
from concurrent.futures import ThreadPoolExecutor

from .. import arguments, interrupt, layout, provenance
from ..checks import pending
from .. import kit as kitmod
from ..errors import HoverBusError, failed
from ..files import write_json, write_text
from ..pool import Pool
from . import cases as casemod
from . import command as busmod
from . import gate
from . import reference
from .models import ModelLeftOut
from .command import FEMTOCOULOMB, MILLIVOLT, NANOSECOND, PICOSECOND, ps

# time-step check: one slew of the default case at tt, both edges
STEP_CASE = "default"
STEP_CORNER = "tt_025C_1v80"

# At a settle of 1 ns the breakpoints of the holder's sequence run on into the edge's, so the coarse step is
# tried again at a settle as long as the slowest pins will need (time constants up to 12 ns).
LONG_SETTLE = 60e-9

PROGRAM = "python -m hover_bus.bus.check"


class BusCheckError(HoverBusError):
    pass


def step_slew(case):
    return case.enable.slews[len(case.enable.slews) // 2]


def run_cases(paths, workers, progress=None):
    """Every case at every corner and slew it names, through one process pool; a case the reader refuses
    or a run that fails is kept as a failure and the rest go on."""
    read, refused = [], []
    for path in paths:
        try:
            read.append(casemod.read_case(path))
        except HoverBusError as problem:
            refused.append({"case": path.stem, "stage": "refused by the reader", "reason": str(problem)})
    for case in read:
        busmod.extract(case)
    results = []
    executor = interrupt.processes(workers)
    try:
        done = []

        def one(case):
            busmod.announce(case, case.corners, case.enable.slews, progress)
            pool = Pool(layout.CACHE, layout.RUNS, workers=workers, executor=executor, name=f"bus {case.name}")
            started = time.time()
            try:
                result = busmod.run_case(pool, case, case.corners, case.enable.slews, keep_going=True)
            except ModelLeftOut as problem:
                listed = pending.pin_model_listed(layout.pending(), problem.cell, problem.corner, problem.pin)
                refused.append({"case": case.name, "stage": "held back by a pin model left out", "reason": str(problem),
                                "listed": listed})
                return None
            except HoverBusError as problem:
                refused.append({"case": case.name, "stage": "stopped before its runs", "reason": str(problem)})
                return None
            result["wall_seconds"] = time.time() - started
            done.append(case.name)
            print(f"bus check: {len(done)}/{len(read)} cases done ({case.name})", file=progress or sys.stderr, flush=True)
            return result

        with ThreadPoolExecutor(max_workers=max(1, len(read))) as runner:
            results = [result for result in runner.map(one, read) if result is not None]
    finally:
        executor.shutdown(wait=True)
    return results, refused


def settle_step(pool, case, corner, edge, slew):
    """Shift of the start voltage when a settle of LONG_SETTLE runs at the fine step instead of the coarse one."""
    stretched = dataclasses.replace(case, settle=LONG_SETTLE)
    jobs = [reference.full_bus_job(stretched, corner, edge, slew, "case", None, reference.STEP, coarse)
            for coarse in (reference.COARSE, reference.STEP)]
    coarse, fine = (reference.read_full_bus(stretched, values, job.label)[0] for job, values in zip(jobs, pool.run(jobs)))
    shift = abs(fine["start"] - coarse["start"])
    rail = reference.level(kitmod.corner(case.kit, corner).vdd, reference.rail(edge))
    return {"edge": edge, "settle": LONG_SETTLE, "rail": rail, "start_coarse": coarse["start"],
            "start_fine": fine["start"], "drift": coarse["drift"], "start_shift": shift,
            "start_passed": shift <= reference.START_STEP_LIMIT}


def time_steps(workers, progress=None):
    """reference.time_steps on the default case at tt, both edges, its middle slew, and the settle step at
    LONG_SETTLE."""
    case = casemod.read_case(layout.BUS_CASES / f"{STEP_CASE}.toml")
    if STEP_CORNER not in case.corners:
        raise BusCheckError(f"{case.path}: the time-step check needs corner {STEP_CORNER}")
    busmod.extract(case)
    slew = step_slew(case)
    print(f"bus check: time steps of {case.name} at {STEP_CORNER}, {ps(slew)} ps", file=progress or sys.stderr, flush=True)
    executor = interrupt.processes(workers)
    try:
        pool = Pool(layout.CACHE, layout.RUNS, workers=workers, executor=executor, name=f"bus {case.name} steps")

        def one(edge):
            return {"edge": edge, **reference.time_steps(pool, case, STEP_CORNER, edge, slew)}

        with ThreadPoolExecutor(max_workers=2 * len(case.enable.edges)) as runner:
            found = runner.map(one, case.enable.edges)
            settled = runner.map(lambda edge: settle_step(pool, case, STEP_CORNER, edge, slew), case.enable.edges)
            found, settled = list(found), list(settled)
    finally:
        executor.shutdown(wait=True)
    return {"case": case.name, "corner": STEP_CORNER, "slew": slew, "step": reference.STEP,
            "coarse": reference.COARSE, "delay_limit": reference.DELAY_STEP_LIMIT,
            "start_limit": reference.START_STEP_LIMIT, "settle": case.settle, "edges": found, "long_settle": settled,
            "cache_hits": pool.stats["cache_hits"], "ngspice_cpu_seconds": pool.stats["ngspice_cpu_seconds"]}


def worst(results, field):
    """The row of largest magnitude of `field` over every case, with its case's name."""
    found = [(row, result["case"]) for result in results for row in result["rows"]]
    if not found:
        return None
    row, name = max(found, key=lambda item: abs(item[0][field]))
    return {"case": name, **row}


def _where(row):
    return f"{row['case']}, {row['corner']}, Z {row['edge']}, {ps(row['slew'])} ps, {row['receiver']}"


def describe(result):
    cells = sorted({item["cell"] for item in result["drivers"]})
    wire = result["wire"]
    enabling = next(item for item in result["drivers"] if item["name"] == result["enabling"])
    holder = (f"held by {result['holder']}" if result["holder"] else "held by an ideal source")
    return (f"{len(result['drivers'])} drivers ({', '.join(cells)}) on {wire['length'] * 1e6:g} um of "
            f"{wire['layer']} {wire['width'] * 1e6:g} um wide, enabled at {enabling['name']} "
            f"({enabling['at'] * 1e6:g} um), {holder}, far driver {result['far_driver']['name']} "
            f"({result['far_driver']['at'] * 1e6:g} um), settle "
            f"{', '.join(f'{value / NANOSECOND:.4g} ns at {corner}' for corner, value in result['settles'].items())}, "
            f"from `{result['file']}`.")


def page(data, command, commit):
    results, refused, steps = data["results"], data["refused"], data["steps"]
    kit = data["kit"]
    lines = [
        f"# Full-bus reference of {kit}", "",
        f"Written by `{command}` at commit {commit}, from the project's own ngspice runs of every committed case "
        "under `tests/cases/bus/`. Each case runs at every corner, edge and enable slew that it names, twice: once "
        "with the case's holder and once with the bus held at its starting rail by an ideal switch until just "
        "before the enable ramp, every disabled driver at its case A throughout (the switch run). The delay runs "
        "from the enable input's 50% crossing to the receiver pin's 50% crossing, and each transition is taken "
        "from 20% to 80%. The start is the bus voltage at the start of the enable ramp less the starting rail, and "
        f"the drift is its change over the last {reference.DRIFT_WINDOW / NANOSECOND:g} ns before it. The release "
        "shift is the holder run's delay less the switch run's. The far driver is the one farthest along the wire "
        "from the enabling driver, and its transition is that of its own Z. A case with an ideal-source holder "
        "runs one deck for both, so its release shift is zero.", "",
        f"The holder's sequence and the edge run with breakpoints every {reference.STEP / PICOSECOND:g} ps, and the "
        f"settle between them at a largest step of {reference.COARSE / PICOSECOND:g} ps.", "",
        "## Summary", "",
        "| case | corners | runs | worst drift (mV) | worst switch-run drift (mV) | worst release shift (ps) "
        "| worst release shift (%) | failed runs |",
        "|---|---|---|---|---|---|---|---|",
    ]
    for result in results:
        rows = result["rows"]
        if rows:
            drift = max((row["drift"] for row in rows), key=abs)
            switch = max((row["switch_drift"] for row in rows), key=abs)
            shift = max(rows, key=lambda row: abs(row["release_shift"]))
            figures = (f"{drift / MILLIVOLT:+.4f} | {switch / MILLIVOLT:+.4f} | "
                       f"{shift['release_shift'] / PICOSECOND:+.2f} | "
                       f"{100 * shift['release_shift'] / shift['switch_delay']:+.2f}")
        else:
            figures = "- | - | - | -"
        lines.append(f"| {result['case']} | {', '.join(result['corners'])} | {len(result['runs'])} | {figures} "
                     f"| {len(result['failures'])} |")
    for item in refused:
        lines.append(f"| {item['case']} | {item['stage']} | 0 | - | - | - | - | - |")

    drift, shift = worst(results, "drift"), worst(results, "release_shift")
    if drift and shift:
        lines += ["", f"The largest drift of a holder run is {drift['drift'] / MILLIVOLT:+.4f} mV ({_where(drift)}), "
                  f"and the largest release shift {shift['release_shift'] / PICOSECOND:+.2f} ps, "
                  f"{100 * shift['release_shift'] / shift['switch_delay']:+.2f}% of the switch run's delay "
                  f"({_where(shift)})."]

    # time steps
    if steps:
        lines += ["", "## Time steps", "",
                  f"The {steps['case']} case at {steps['corner']} and {ps(steps['slew'])} ps, with its holder, run "
                  f"three ways: as above, with the fine step halved to {steps['step'] / 2 / PICOSECOND:g} ps, and with "
                  f"the settle at the fine step of {steps['step'] / PICOSECOND:g} ps instead of "
                  f"{steps['coarse'] / PICOSECOND:g} ps. Halving the step must move no delay by more than "
                  f"{steps['delay_limit'] / PICOSECOND:g} ps, and the fine settle must move the start voltage by no more "
                  f"than {steps['start_limit'] / MILLIVOLT:g} mV.", "",
                  "| edge | delay shift, step halved (ps) | transition shift, step halved (ps) "
                  "| start shift, settle at the fine step (mV) | delay within the limit | start within the limit |",
                  "|---|---|---|---|---|---|"]
        for row in steps["edges"]:
            lines.append(f"| {row['edge']} | {row['delay_shift'] / PICOSECOND:.4f} "
                         f"| {row['transition_shift'] / PICOSECOND:.4f} | {row['start_shift'] / MILLIVOLT:.4f} "
                         f"| {'yes' if row['delay_passed'] else 'no'} | {'yes' if row['start_passed'] else 'no'} |")
        long = steps["long_settle"]
        lines += ["", f"At the case's own settle of {steps['settle'] / NANOSECOND:g} ns the breakpoints of the "
                  "holder's sequence run on into those of the edge, so the whole settle already runs at the fine "
                  "step and the start shift above says nothing of the coarse step. The coarse step is therefore tried on "
                  f"the same runs with a settle of {long[0]['settle'] / NANOSECOND:g} ns, as long as the slowest "
                  "pins are expected to need. ngspice prints the start to 6 significant digits, so the shift is "
                  "resolved to 10 uV or better.", "",
                  "| edge | settle (ns) | start, coarse settle (mV from the rail) | start, fine settle (mV from the rail) "
                  "| start shift (mV) "
                  "| drift over the last ns (mV) | within the limit |", "|---|---|---|---|---|---|---|"]
        for row in long:
            lines.append(f"| {row['edge']} | {row['settle'] / NANOSECOND:g} "
                         f"| {(row['start_coarse'] - row['rail']) / MILLIVOLT:+.2f} "
                         f"| {(row['start_fine'] - row['rail']) / MILLIVOLT:+.2f} | {row['start_shift'] / MILLIVOLT:.4f} "
                         f"| {row['drift'] / MILLIVOLT:+.4f} | {'yes' if row['start_passed'] else 'no'} |")

    # release charge
    end = reference.RELEASE_FIRST * 2 ** (reference.RELEASE_POINTS - 1) / NANOSECOND
    lines += ["", "## Release charge", "",
              "The holder's release charge from the release deck (Z held at the starting rail by an ideal source "
              "through the holder's disable and A move), taken at the first point of its curve at or after the "
              "case's settle time. A positive charge raises the bus. The curve has points at 1 ns after the A move "
              f"and at each doubling of that up to {end:g} ns, and the charge is settled at the first point from "
              f"which every later one stays within {100 * reference.RELEASE_TOLERANCE:g}% of it "
              f"(or {reference.RELEASE_FLOOR / FEMTOCOULOMB:g} fC).", "",
              "| case | corner | edge | holder | A | settle (ns) | charge at the settle (fC) | taken at (ns) "
              f"| settled at (ns) | charge at {end:g} ns (fC) |",
              "|---|---|---|---|---|---|---|---|---|---|"]
    for result in results:
        for row in result["releases"]:
            settled = f"{row['settled_time'] / NANOSECOND:.4g}" if row["settled"] else "not within the run"
            lines.append(f"| {result['case']} | {row['corner']} | {row['edge']} | {row['holder']} ({row['cell']}) "
                         f"| {row['a_hold']} to {row['a_after']} | {row['settle'] / NANOSECOND:g} "
                         f"| {row['charge'] / FEMTOCOULOMB:+.4f} | {row['time'] / NANOSECOND:.4g} | {settled} "
                         f"| {row['curve'][-1][1] / FEMTOCOULOMB:+.4f} |")
    held = [result["case"] for result in results if not result["holder"]]
    if held:
        lines += ["", f"Held by an ideal source, so without a release run: {', '.join(held)}."]

    # cases
    lines += ["", "## Cases"]
    for result in results:
        lines += ["", f"### {result['case']}", "", describe(result), "",
                  "| corner | edge | slew (ps) | receiver | delay (ps) | transition (ps) | start (mV) | drift (mV) "
                  "| switch delay (ps) | switch start (mV) | switch drift (mV) | release shift (ps) "
                  "| far driver transition (ps) | same, switch run (ps) |",
                  "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
        for row in result["rows"]:
            lines.append(
                f"| {row['corner']} | {row['edge']} | {ps(row['slew'])} | {row['receiver']} "
                f"| {row['delay'] / PICOSECOND:.2f} | {row['transition'] / PICOSECOND:.2f} "
                f"| {row['start_offset'] / MILLIVOLT:+.3f} | {row['drift'] / MILLIVOLT:+.4f} "
                f"| {row['switch_delay'] / PICOSECOND:.2f} | {row['switch_start_offset'] / MILLIVOLT:+.3f} "
                f"| {row['switch_drift'] / MILLIVOLT:+.4f} | {row['release_shift'] / PICOSECOND:+.2f} "
                f"| {row['far_transition'] / PICOSECOND:.2f} | {row['switch_far_transition'] / PICOSECOND:.2f} |")
        for item in result["failures"]:
            lines += ["", f"Failed: {item['reason']}"]

    failures = [(result["case"], item["reason"]) for result in results for item in result["failures"]]
    failures += [(item["case"], item["reason"]) for item in refused if not item.get("listed")]
    if failures:
        lines += ["", "## Failed runs", "", "| case | reason |", "|---|---|"]
        lines += [f"| {name} | {reason} |" for name, reason in failures]
    held = [item for item in refused if item.get("listed")]
    if held:
        lines += ["", "## Cases held back", "",
                  "A case whose net holds a pin model that the model file leaves out, because its fit missed, has no "
                  "settle time and is not run. Each stands in `signoff/pending` by the row of that pin model.", "",
                  "| case | reason |", "|---|---|"]
        lines += [f"| {item['case']} | {item['reason']} |" for item in held]

    lines += ["", "## Runs", "",
              "A job that the cache holds counts no ngspice core-s in this run, and a job repeated within a case "
              "(the two runs of an ideal-source holder) runs once.", "",
              "| case | jobs | from the cache | ngspice core-s in this run |", "|---|---|---|---|"]
    for result in results:
        lines.append(f"| {result['case']} | {result['ngspice_runs'] + result['cache_hits']} | {result['cache_hits']} "
                     f"| {result['ngspice_cpu_seconds']:.1f} |")
    if steps:
        count = 3 * len(steps["edges"]) + 2 * len(steps["long_settle"])
        lines.append(f"| time steps | {count} | {steps['cache_hits']} | {steps['ngspice_cpu_seconds']:.1f} |")
    lines.append("")
    return "\n".join(lines)


def misses(results, refused, steps):
    lines = [f"bus case {item['stage']}: {item['reason']}" for item in refused if not item.get("listed")]
    lines += [f"bus run failed: {item['reason']}" for result in results for item in result["failures"]]
    for row in (steps or {}).get("long_settle", []):
        if not row["start_passed"]:
            lines.append(f"bus time step miss: Z {row['edge']}: a {row['settle'] / NANOSECOND:g} ns settle at the "
                         f"fine step moves the start voltage by {row['start_shift'] / MILLIVOLT:.4f} mV, past "
                         f"{steps['start_limit'] / MILLIVOLT:g} mV")
    for row in (steps or {}).get("edges", []):
        if not row["delay_passed"]:
            lines.append(f"bus time step miss: Z {row['edge']}: halving the step moves a delay by "
                         f"{row['delay_shift'] / PICOSECOND:.4f} ps, past {steps['delay_limit'] / PICOSECOND:g} ps")
        if not row["start_passed"]:
            lines.append(f"bus time step miss: Z {row['edge']}: the fine settle moves the start voltage by "
                         f"{row['start_shift'] / MILLIVOLT:.4f} mV, past {steps['start_limit'] / MILLIVOLT:g} mV")
    return lines


@interrupt.guard("bus check")
def main(argv=None):
    parser = arguments.Parser(prog=PROGRAM)
    parser.add_argument("cases", nargs="*", help="case files or names under tests/cases/bus (default: every one)")
    parser.add_argument("--page", metavar="FILE", help="also run the time-step check and write the results page here")
    parser.add_argument("--gate-page", metavar="FILE", help="also write the calculator's page here")
    parser.add_argument("--command", help="the command that the page names (default: make bus-page, or "
                                          "make bus-calc-page for --gate-page)")
    arguments.add_jobs(parser)
    options = parser.parse_args(argv)
    try:
        paths = [busmod.case_path(text) for text in options.cases] or sorted(layout.BUS_CASES.glob("*.toml"))
        if not paths:
            raise BusCheckError(f"no case under {busmod.CASES_FOLDER}")
        commit = provenance.commit(layout.ROOT)
        line = provenance.command_line(argv if argv is not None else sys.argv[1:], program=PROGRAM)
        arguments.announce(options.jobs)
        listed = gate.listed_keys(layout.pending())
        results, refused = run_cases(paths, options.jobs)
        steps = time_steps(options.jobs) if options.page else None
        kits = sorted({result["kit"] for result in results}) or ["hd"]
        if len(kits) != 1:
            raise BusCheckError(f"the cases name more than one kit: {', '.join(kits)}")
        rows, problems = gate.check_results(results)
        for result in results:
            result["provenance"] = {"command": line, "commit": commit}
            write_json(layout.bus_result(result["kit"], result["case"]), result)
        if steps:
            write_json(layout.bus_dir(kits[0]) / "time_steps.json", steps)
        if options.page:
            data = {"kit": kits[0], "results": results, "refused": refused, "steps": steps}
            write_text(options.page, page(data, options.command or "make bus-page", commit))
        if options.gate_page:
            held = [item for item in refused if item.get("listed")]
            stopped = [{"case": item["case"], "reason": f"{item['stage']}: {item['reason']}"}
                       for item in refused if not item.get("listed")]
            data = {"kit": kits[0], "rows": rows, "problems": stopped + problems, "results": results, "held": held,
                    "bound": kitmod.bound(kits[0]), "listed": listed}
            write_text(options.gate_page, gate.page(data, options.command or "make bus-calc-page", commit))
    except HoverBusError as problem:
        return failed(problem)

    for result in results:
        print(f"== {result['case']}")
        print(busmod.table(result))
        print(busmod.release_table(result))
        mine = [row for row in rows if row["case"] == result["case"]]
        if mine:
            print(gate.table(mine, listed))
        print(busmod.pool_line(result, result["wall_seconds"], options.jobs))
        print()
    if rows:
        print(gate.notes(kits[0], kitmod.bound(kits[0]), "each case's holder"))
    verdict, gate_failed = gate.check_lines(rows, problems, listed)
    missed = misses(results, refused, steps)
    held = [f"bus case held back, listed in signoff/pending: {item['reason']}" for item in refused if item.get("listed")]
    for text in verdict + held + missed:
        print(text)
    return 1 if missed or gate_failed else 0


if __name__ == "__main__":
    sys.exit(main())
