import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor

from . import arguments
from . import cells as cellmod
from . import characterise
from . import extract as extraction
from . import interrupt
from . import kit as kitmod
from . import liberty
from . import layout
from .bus import command as bus_command
from .bus import gate as bus_gate
from .bus import models as bus_models
from .devices import report as device_report
from .checks import equivalence, pending, second, shift, sta, unseen
from .errors import HoverBusError, failed
from .pool import Pool
from .provenance import Provenance, command_line, commit

class CommandError(HoverBusError):
    pass


def extract(kit, shorts):
    extraction.extract(kit, [cellmod.cell(kit, short).name for short in shorts])


def shown(path):
    return path.relative_to(layout.ROOT) if path.is_relative_to(layout.ROOT) else path


def _split(text):
    return [item for item in (text or "").split(",") if item]


def _selection(options):
    kit = options.kit
    shorts = _split(options.cells) or list(cellmod.DEFAULT_CELLS)
    arguments.built(kit, shorts)
    corners = _split(options.corners) or list(kitmod.corners(kit))
    for corner in corners:
        kitmod.corner(kit, corner)
    return kit, shorts, corners


def command_lib(options):
    kit, shorts, corners = _selection(options)

    # the tree is described before the run, because --refine rewrites committed grids
    source = {"command": options.line, "commit": commit()}

    # committed grids are read whole before any run, so a bad one stops the command with nothing cached
    grids = {}
    if not options.refine:
        for corner in corners:
            for short in shorts:
                grids[(corner, short)] = characterise.read_grid(
                    layout.grid(kit, corner, short), cell=cellmod.cell(kit, short).name, corner=corner)

    workers = options.jobs
    arguments.announce(workers)
    extract(kit, shorts)

    bound = kitmod.bound(kit)
    started = time.time()
    cpu_start = os.times()
    executor = interrupt.processes(workers)
    try:
        run = _characterise_all(kit, shorts, corners, grids, options.refine, bound, executor, workers, source)
        delivered = {(entry["cell"], entry["corner"]) for entry in run["cells"] if entry["library"] == "delivered"}
        models = bus_models.write_models(kit, corners, run["results"], delivered, pools=run["pools"],
                                         provenance=run["provenance"],
                                         withheld=pending.pin_playback_rows(layout.pending()))
    finally:
        # the workers and their ngspice runs count in cpu time once they are reaped
        executor.shutdown(wait=True)
    cpu_end = os.times()

    pools = run["pools"]
    ngspice = sum(pool.stats["ngspice_cpu_seconds"] for pool in pools.values())
    total = sum(getattr(cpu_end, name) - getattr(cpu_start, name) for name in ("user", "system", "children_user", "children_system"))
    summary = {
        "kit": kit, "shorts": shorts, "corners": corners, "refine": options.refine, "workers": workers,
        "bound": {"pct": bound.pct, "floor": bound.floor},
        "wall_seconds": time.time() - started,
        "total_cpu_seconds": total,
        "ngspice_cpu_seconds": ngspice,
        "pool_overhead": total / ngspice if ngspice else None,
        "per_cell_corner": {f"{short}/{corner}": pool.stats for (corner, short), pool in pools.items()},
        "provenance": run["provenance"],
        "libraries": run["libraries"],
        "bus_models": [str(shown(path)) for path in models],
        "cells": run["cells"],
        "arcs": run["arcs"],
        "bus_equivalence": {f"{cell}/{corner}": {"ratio": row["ratio"], "error_pct": row["error_pct"],
                                                 "missed": (cell, corner) in run["bus_missed"]}
                            for (cell, corner), row in equivalence.worst(run["bus_rows"]).items()},
    }
    characterise.write_json(layout.summary(kit), summary)
    print_cells(run["cells"], kit)
    print_table(run["arcs"], run["rows"], bound, kit)
    print_capacitances(run["results"])
    runs = sum(pool.stats["ngspice_runs"] for pool in pools.values())
    cached = sum(pool.stats["cache_hits"] for pool in pools.values())
    overhead = f"{summary['pool_overhead']:.2f}" if ngspice else "n/a"
    print(f"pool: {runs} ngspice runs, {cached} cached, {ngspice:.0f} ngspice core-s, {total:.0f} core-s in all "
          f"(overhead {overhead}), {summary['wall_seconds']:.0f} s wall on {workers} workers")
    print_equivalence(run["bus_rows"], bound, kit)
    print_models(models)
    model_missed = model_misses(models, layout.pending())
    failed = [arc for arc in run["arcs"] if arc["status"] in (NOT_CONVERGED, UNSEEN_MISS)]
    for arc in failed:
        print(f"MISS {arc['cell']}/{arc['corner']}/{arc['timing_type']}: {arc['status']}; left out of the library")
    for (cell, corner), row in sorted(run["bus_missed"].items()):
        listed = (cell, corner) not in run["bus_unlisted"]
        print(f"MISS {cell}/{corner}: bus equivalence {row['error_pct']:+.2f}% ({row['error'] * 1e12:+.2f} ps) at "
              f"{row['slew'] * 1e12:.1f} ps and {row['load_ext'] * 1e15:.3f} fF, Z {row['edge']}, A={row['a_off']}; "
              + ("left out and listed in signoff/pending" if listed else "left out, and signoff/pending does not list it"))
    for cell, corner, pin, reason, listed in model_missed:
        print(f"MISS {cell}/{corner}/{pin}: pin model {reason}; left out of the model file"
              + (" and listed in signoff/pending" if listed else ", and signoff/pending does not list it"))
    return 1 if failed or run["bus_unlisted"] or any(not listed for *_, listed in model_missed) else 0


def model_misses(paths, pending_path):
    """(cell, corner, pin, reason, listed) of every pin that a model file leaves out for a fit that missed."""
    found = []
    for path in paths:
        data = bus_models.read_models(path)
        for cell, pins in sorted(data["left_out"].items()):
            for pin, reason in sorted(pins.items()):
                found.append((cell, data["corner"], pin, reason,
                              pending.pin_model_listed(pending_path, cell, data["corner"], pin)))
    return found


WRITTEN = "written"
PENDING = "left out (signoff/pending)"
NOT_CONVERGED = "left out (grid did not converge at the cap)"
UNSEEN_MISS = "left out (unseen point past the bound)"
BUS_MISS = "left out (bus equivalence of the Z capacitance past the bound)"
LEFT_OUT_NOTE = "Left out of the delivered libraries; see signoff/pending."


def ngspice_version(pools):
    """The one ngspice version line that every pool read for its cache key."""
    versions = {pool.version for pool in pools.values()}
    if None in versions:
        raise CommandError("a pool ran no ngspice job, so the written libraries cannot name the ngspice version")
    if len(versions) != 1:
        raise CommandError(f"pools read different ngspice versions: {', '.join(sorted(versions))}")
    return versions.pop()


def _characterise_all(kit, shorts, corners, grids, refine, bound, executor, workers, source):
    work = [(corner, short) for corner in corners for short in shorts]
    pools = {item: Pool(layout.CACHE, layout.RUNS, workers=workers, executor=executor, name=f"{kit} {item[1]} {item[0]}")
             for item in work}
    done = []

    def one(item):
        corner, short = item
        result = characterise.characterise(pools[item], kit, short, corner, grid=grids.get(item))
        characterise.write_json(layout.result(kit, corner, short), result)
        if refine:
            characterise.write_json(layout.grid(kit, corner, short), characterise.grid_of(result))
        rows = equivalence.check_cell(pools[item], result, bound)
        done.append(item)
        print(f"characterised {len(done)}/{len(work)}: {kit} {short} {corner}", file=sys.stderr, flush=True)
        return result, rows

    with ThreadPoolExecutor(max_workers=len(work)) as runner:
        finished = list(runner.map(one, work))
    results = [result for result, _ in finished]
    written_by = Provenance(source["command"], source["commit"], ngspice_version(pools))
    bus_rows = [row for _, rows in finished for row in rows]
    characterise.write_json(layout.equivalence(kit), bus_rows)
    bus_missed = equivalence.misses(bus_rows)

    # tables not converged at the cap
    omit = {(result["cell"], result["corner"], entry["timing_type"])
            for result in results for entry in result["tables"] if not entry["converged"]}
    for result in results:
        for entry in result["tables"]:
            if not entry["converged"]:
                print(f"not converged: {result['cell']} {result['corner']} {entry['timing_type']} {entry['edge']}: "
                      f"{entry['worst_midpoint']}", file=sys.stderr)

    # cells and corners left out by the pending list
    left_cells, left_corners = pending.left_out(layout.pending(), {kit, f"ci_{kit}"})
    groups = {}
    for corner in corners:
        here = [result for result in results if result["corner"] == corner]
        delivered = [result for result in here if corner not in left_corners and (result["cell"], corner) not in left_cells
                     and (result["cell"], corner) not in bus_missed]
        groups[corner] = {"delivered": delivered, "left_out": [result for result in here if result not in delivered]}

    # unseen points on the text that will be written
    rows, texts = [], {}
    for corner in corners:
        for kind, found in groups[corner].items():
            if not found:
                continue
            comment = LEFT_OUT_NOTE if kind == "left_out" else ""
            texts[(corner, kind)] = liberty.render_library(kit, corner, found, omit=omit, comment=comment,
                                                           provenance=written_by)
            library = liberty.read_text(texts[(corner, kind)], f"the {kind} library of {kit} {corner}")
            for result in found:
                skip = {timing for cell, at, timing in omit if cell == result["cell"] and at == corner}
                rows += unseen.check_cell(pools[(corner, result["short"])], result, library, skip=skip, bound=bound)
    missed = set(unseen.misses(rows)) if rows else set()
    leave_out = omit | missed
    characterise.write_json(layout.unseen(kit), rows)

    libraries = []
    for corner in corners:
        delivered = groups[corner]["delivered"]
        for variant in liberty.VARIANTS:
            path = layout.library(kit, corner, variant)
            if not delivered:
                if path.exists():
                    path.unlink()
                continue
            if variant == "delivered" and not missed:
                liberty.write_text(path, texts[(corner, "delivered")])
            else:
                liberty.write_library(path, kit, corner, delivered, variant=variant, omit=leave_out,
                                      provenance=written_by)
            libraries.append({"corner": corner, "variant": variant, "path": str(shown(path)),
                              "cells": [result["cell"] for result in delivered]})
        path = layout.left_out(kit, corner)
        left = groups[corner]["left_out"]
        if left:
            # the text that the unseen check read still holds the arcs that it missed
            if missed:
                liberty.write_library(path, kit, corner, left, omit=leave_out, comment=LEFT_OUT_NOTE,
                                      provenance=written_by)
            else:
                liberty.write_text(path, texts[(corner, "left_out")])
            libraries.append({"corner": corner, "variant": "left_out", "path": str(shown(path)),
                              "cells": [result["cell"] for result in left]})
        elif path.exists():
            path.unlink()

    arcs = []
    for result in results:
        for timing in characterise.TIMING_TYPES:
            key = (result["cell"], result["corner"], timing)
            if key in omit:
                status = NOT_CONVERGED
            elif key in missed:
                status = UNSEEN_MISS
            elif (result["cell"], result["corner"]) in bus_missed:
                status = BUS_MISS
            elif result in groups[result["corner"]]["delivered"]:
                status = WRITTEN
            else:
                status = PENDING
            shift = {edge: liberty.index_shift(result, "delivered", liberty.VIEW, edge) for edge in characterise.EDGES}
            arcs.append({"cell": result["cell"], "corner": result["corner"], "timing_type": timing, "status": status,
                         "z_index": shift})
    # a miss stands by a row that names its cell and corner, or by the row of a corner left out whole whose reason
    # names the cell and this check, since signoff refuses a cell row at a corner that has no library
    reasons = pending.corner_reasons(layout.pending(), {kit, f"ci_{kit}"})

    def listed(cell, corner):
        return (cell, corner) in left_cells or any(
            cell in reason and "bus equivalence" in reason for reason in reasons.get(corner, []))

    unlisted = {key: row for key, row in bus_missed.items() if not listed(*key)}

    # what became of each cell at each corner
    cells = []
    for result in results:
        key = (result["cell"], result["corner"])
        why = []
        if result["corner"] in left_corners:
            why.append("signoff/pending leaves the corner out")
        if key in left_cells:
            why.append("signoff/pending lists the cell")
        if key in bus_missed:
            why.append("bus equivalence past the bound" + (", not listed in signoff/pending" if key in unlisted else ""))
        why += [f"{arc['timing_type']} {arc['status']}" for arc in arcs
                if (arc["cell"], arc["corner"]) == key and arc["status"] in (NOT_CONVERGED, UNSEEN_MISS)]
        delivered = result in groups[result["corner"]]["delivered"]
        cells.append({"cell": result["cell"], "corner": result["corner"],
                      "library": "delivered" if delivered else "left out", "reasons": why})
    return {"results": results, "rows": rows, "pools": pools, "libraries": libraries, "arcs": arcs, "cells": cells,
            "provenance": vars(written_by), "bus_rows": bus_rows, "bus_missed": bus_missed, "bus_unlisted": unlisted}


def print_cells(cells, kit):
    print(f"{'cell':26} {'corner':13} {'library':9}  reason")
    for entry in cells:
        reason = ", ".join(entry["reasons"]) or "every arc written"
        print(f"{entry['cell']:26} {entry['corner']:13} {entry['library']:9}  {reason}")
    print(f"delivered: {shown(layout.library(kit, 'CORNER', 'delivered'))} and {shown(layout.library(kit, 'CORNER', 'raw'))}; "
          f"left out: {shown(layout.left_out(kit, 'CORNER'))}")


def print_table(arcs, rows, bound, kit):
    worst = unseen.worst_by_arc(rows) if rows else {}
    counts = unseen.counts(rows)
    print(f"{'cell':26} {'corner':13} {'arc':19} {'unseen':>6} {'worst':>7} {'worst':>8} {'bound':>6} "
          f"{'quantity':16} {'slew':>8} {'load':>8} {'Z in index':>13}  status")
    print(f"{'':26} {'':13} {'':19} {'points':>6} {'%':>7} {'ps':>8} {'ps':>6} {'':16} {'ps':>8} {'fF':>8} "
          f"{'fF rise/fall':>13}")
    for arc in arcs:
        key = (arc["cell"], arc["corner"], arc["timing_type"])
        row = worst.get(key)
        if row is None:
            figures = f"{0:6d} {'-':>7} {'-':>8} {'-':>6} {'not checked':16} {'-':>8} {'-':>8}"
        else:
            error = (row["table"] - row["ngspice"]) * 1e12
            figures = (f"{counts[key]:6d} {row['error_pct']:+7.2f} {error:+8.2f} {row['allowed'] * 1e12:6.2f} "
                       f"{row['quantity'] + ' ' + row['edge']:16} {row['slew'] * 1e12:8.1f} {row['load_ext'] * 1e15:8.3f}")
        shift = f"{arc['z_index']['rise'] * 1e15:.3f}/{arc['z_index']['fall'] * 1e15:.3f}"
        print(f"{arc['cell']:26} {arc['corner']:13} {arc['timing_type']:19} {figures} {shift:>13}  {arc['status']}")
    print(f"bound: {bound.pct:g}% or {bound.floor * 1e12:g} ps, whichever is larger ({shown(layout.limits(kit))});"
          f" load is the external capacitor, and the written index adds the Z capacitance of the table's edge;"
          f" every unseen point: {shown(layout.unseen(kit))}")


def print_equivalence(rows, bound, kit):
    worst = equivalence.worst(rows)
    print(f"{'cell':26} {'corner':13} {'bus':>4} {'worst':>7} {'worst':>7} {'edge':5} {'A of':>8} {'slew':>7} {'load':>8} "
          f"{'own A':>7} {'bus':>7} {'lumped':>7}")
    print(f"{'':26} {'':13} {'runs':>4} {'%':>7} {'ps':>7} {'':5} {'disabled':>8} {'ps':>7} {'fF':>8} {'Z fF':>7} "
          f"{'slew ps':>7} {'slew ps':>7}")
    counts = {}
    for row in rows:
        counts[(row["cell"], row["corner"])] = counts.get((row["cell"], row["corner"]), 0) + 1
    for key, row in sorted(worst.items(), key=lambda item: (item[0][1], item[0][0])):
        print(f"{key[0]:26} {key[1]:13} {counts[key]:4d} {row['error_pct']:+7.2f} {row['error'] * 1e12:+7.2f} "
              f"{row['edge']:5} {row['a_off']:8d} {row['slew'] * 1e12:7.1f} {row['load_ext'] * 1e15:8.3f} "
              f"{row['charge'] * 1e15:7.3f} {row['bus_slew'] * 1e12:7.1f} {row['lumped_slew'] * 1e12:7.1f}")
    print(f"bus equivalence: one enabled and {equivalence.COUNT} disabled drivers against {equivalence.COUNT} lumped "
          f"capacitors of the threshold charge of Z for their own state of A (the written value is the larger over A), "
          f"delay bound {bound.pct:g}% or {bound.floor * 1e12:g} ps; every case: {shown(layout.equivalence(kit))}")


def print_models(paths):
    for path in paths:
        data = bus_models.read_models(path)
        worst = data["worst"]
        figure = (f"worst residual {worst['residual'] * 1e15:.3f} fF ({worst['cell']} {worst['pin']} {worst['state']} "
                  f"{worst['edge']})" if worst else "no fit")
        fitted = "; ".join(f"{cell}: {', '.join(pins) or 'none'}" for cell, pins in data["fitted"].items())
        print(f"pin models: {shown(path)}: fitted {fitted}; {figure}")


def print_capacitances(results):
    for result in results:
        pins = result["pins"]
        caps = "  ".join(f"{pin} {pins[pin]['rise'] * 1e15:.3f}/{pins[pin]['fall'] * 1e15:.3f} fF" for pin in pins if pin != "Z")
        z = pins["Z"][liberty.VIEW]
        print(f"{result['cell']:26} {result['corner']:13} rise/fall capacitance: {caps}  Z ({liberty.VIEW} view) "
              f"{z['rise'] * 1e15:.3f}/{z['fall'] * 1e15:.3f} fF  max_capacitance "
              f"{(result['max_load_ext'] + min(z['rise'], z['fall'])) * 1e15:.2f} fF")


def command_check(options):
    kit = options.kit
    arguments.built(kit)
    rows = pending.check(layout.pending())
    print(f"pending: {len(rows)} rows, no accuracy gate among them")

    libraries = sorted(layout.library_dir(kit).glob("*/*.lib"))
    if not libraries:
        raise CommandError(f"no written library under {layout.library_dir(kit)}; run make lib first")
    for read in sta.read_check(libraries):
        print(f"opensta: {read.path} read with no warning, {read.cells} cells")

    corners = sorted(path.stem for path in (layout.library_dir(kit) / "delivered").glob("*.lib"))
    for corner in corners:
        entries = shift.compare(layout.library(kit, corner, "delivered"), layout.library(kit, corner, "raw"))
        print(f"index shift: {corner}: {entries} entries of the raw and delivered libraries differ only by the Z index shift")

    arguments.announce(options.jobs)
    extract(kit, list(cellmod.DEFAULT_CELLS))
    pool = Pool(layout.CACHE, layout.RUNS, workers=options.jobs)
    for row in second.run_all(pool, kit=kit):
        print(f"second simulation: {row.text()}")
    return 0


def command_devices(options):
    arguments.built(options.kit, [options.cell])
    extract(options.kit, [options.cell])
    print(device_report.table(options.kit, options.cell, options.corner))
    return 0


def build_parser():
    parser = arguments.Parser(prog="hover-bus")
    commands = parser.add_subparsers(dest="command", required=True)
    not_built = [short for short in cellmod.KINDS if short not in cellmod.DEFAULT_CELLS]

    lib = commands.add_parser("lib", help="characterise cells and write Liberty")
    arguments.add_kit(lib)
    lib.add_argument("--cells", help=f"comma-separated short names (default: {','.join(cellmod.DEFAULT_CELLS)}; "
                                     f"{', '.join(not_built)} not built yet)")
    lib.add_argument("--corners", help="comma-separated corner names (default: the locked corners)")
    lib.add_argument("--refine", action="store_true", help="build grids afresh and commit them to tests/cases/grids")
    arguments.add_jobs(lib)

    check = commands.add_parser("check", help="own checks on the written libraries")
    arguments.add_kit(check)
    arguments.add_jobs(check)

    devices = commands.add_parser("devices", help="every transistor of a cell as the binned models evaluate it")
    devices.add_argument("cell", help=f"short name ({', '.join(cellmod.DEFAULT_CELLS)})")
    devices.add_argument("--corner", required=True, help="a locked corner")
    arguments.add_kit(devices)

    bus = commands.add_parser("bus", help="a bus case: the delay calculator against full-bus ngspice, or with "
                                          "--reference the full-bus ngspice reference alone")
    bus.add_argument("case", help="a case file, or the name of a case under tests/cases/bus")
    bus.add_argument("--reference", action="store_true", help="run the full-bus ngspice reference of the case alone, "
                                                              "with the switch-held runs and the release charge")
    bus.add_argument("--corners", help="comma-separated corners among the case's own (default: all of them)")
    bus.add_argument("--slews", help="comma-separated enable slews in ps among the case's own (default: all of them)")
    arguments.add_jobs(bus)
    return parser


def main(argv=None):
    argv = sys.argv[1:] if argv is None else list(argv)
    options = build_parser().parse_args(argv)
    options.line = command_line(argv)
    with interrupt.guard(options.command):
        try:
            if options.command == "lib":
                return command_lib(options)
            if options.command == "check":
                return command_check(options)
            if options.command == "devices":
                return command_devices(options)
            if options.command == "bus":
                return (bus_command.command if options.reference else bus_gate.command)(options)
        except HoverBusError as problem:
            return failed(problem)
    return 0


if __name__ == "__main__":
    sys.exit(main())
