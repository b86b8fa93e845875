import argparse
import os
import subprocess
import sys
import time
from concurrent.futures import ProcessPoolExecutor, ThreadPoolExecutor

from . import cells as cellmod
from . import characterise
from . import kit as kitmod
from . import liberty
from . import layout
from .checks import pending, second, shift, sta, unseen
from .errors import HoverBusError, message
from .pool import Pool

class CommandError(HoverBusError):
    pass


def extract(kit, shorts):
    names = [cellmod.cell(kit, short).name for short in shorts]
    missing = [name for name in names if not layout.extracted(name).is_file()]
    if not missing:
        return
    config = layout.signoff_config(kit)
    command = ["signoff", "extract", str(config.relative_to(layout.ROOT)), *missing]
    print("extract:", " ".join(command), file=sys.stderr)
    done = subprocess.run(command, cwd=layout.ROOT, capture_output=True, text=True)
    if done.returncode != 0:
        raise CommandError(f"signoff extract failed ({done.returncode}):\n{done.stdout}{done.stderr}")
    for name in missing:
        if not layout.extracted(name).is_file():
            raise CommandError(f"signoff extract wrote no netlist for {name}:\n{done.stdout}{done.stderr}")


def _split(text):
    return [item for item in (text or "").split(",") if item]


def command_lib(options):
    kit = options.kit
    shorts = _split(options.cells) or list(cellmod.DEFAULT_CELLS)
    corners = _split(options.corners) or list(kitmod.corners(kit))
    for short in shorts:
        cellmod.cell(kit, short)
    for corner in corners:
        kitmod.corner(kit, corner)
    extract(kit, shorts)

    workers = options.jobs or len(os.sched_getaffinity(0))
    started = time.time()
    cpu_start = os.times()
    executor = ProcessPoolExecutor(max_workers=workers)
    try:
        results, rows, omit, missed, pools, written = _characterise_all(options, kit, shorts, corners, executor, workers)
    finally:
        # the workers and their ngspice runs count in cpu time once they are reaped
        executor.shutdown(wait=True)
    cpu_end = os.times()

    ngspice = sum(pool.stats["ngspice_cpu_seconds"] for pool in pools.values())
    total = sum(getattr(cpu_end, name) - getattr(cpu_start, name) for name in ("user", "system", "children_user", "children_system"))
    summary = {
        "kit": kit, "cells": shorts, "corners": corners, "refine": options.refine, "workers": workers,
        "wall_seconds": time.time() - started,
        "total_cpu_seconds": total,
        "ngspice_cpu_seconds": ngspice,
        "pool_overhead": total / ngspice if ngspice else None,
        "per_cell_corner": {f"{short}/{corner}": pool.stats for (corner, short), pool in pools.items()},
    }
    characterise.write_json(layout.summary(kit), summary)
    print_table(results, rows, omit, missed, written)
    runs = sum(pool.stats["ngspice_runs"] for pool in pools.values())
    cached = sum(pool.stats["cache_hits"] for pool in pools.values())
    overhead = f"{summary['pool_overhead']:.2f}" if ngspice else "n/a"
    print(f"pool: {runs} ngspice runs, {cached} cached, {ngspice:.0f} ngspice core-s, {total:.0f} core-s in all "
          f"(overhead {overhead}), {summary['wall_seconds']:.0f} s wall on {workers} workers")
    for cell, corner, timing in sorted(omit):
        print(f"MISS {cell}/{corner}/{timing}: grid did not converge at the cap; left out of the library")
    for key in sorted(missed):
        row = missed[key]
        print(f"MISS {'/'.join(key)}: {row['quantity']} {row['edge']} {row['error_pct']:+.2f}% at slew {row['slew_ns']:.4g} ns, "
              f"load {row['load_ext_pf'] * 1e3:.3g} fF; left out of the library")
    return 1 if omit or missed else 0


def _characterise_all(options, kit, shorts, corners, executor, workers):
    work = [(corner, short) for corner in corners for short in shorts]
    pools = {item: Pool(layout.CACHE, layout.RUNS, workers=workers, executor=executor) for item in work}
    done = []

    def one(item):
        corner, short = item
        grid = None if options.refine else characterise.read_grid(layout.grid(kit, corner, short))
        result = characterise.characterise(pools[item], kit, short, corner, grid=grid)
        characterise.write_json(layout.result(kit, corner, short), result)
        if options.refine:
            characterise.write_json(layout.grid(kit, corner, short), characterise.grid_of(result))
        done.append(item)
        print(f"characterised {len(done)}/{len(work)}: {kit} {short} {corner}", file=sys.stderr, flush=True)
        return result

    with ThreadPoolExecutor(max_workers=len(work)) as runner:
        results = list(runner.map(one, work))

    # write both variants, leaving out tables that did not converge
    omit = {(result["cell"], result["corner"], entry["timing_type"])
            for result in results for entry in result["tables"] if not entry["converged"]}
    for result in results:
        for entry in result["tables"]:
            if not entry["converged"]:
                print(f"not converged: {result['cell']} {result['corner']} {entry['timing_type']} {entry['edge']}: "
                      f"{entry['worst_midpoint']}", file=sys.stderr)

    # cells and corners that the pending list leaves out are measured but not written
    left_cells, left_corners = pending.left_out(layout.pending(), {kit, f"ci_{kit}"})
    by_corner, aside = {}, {}
    for corner in corners:
        here = [result for result in results if result["corner"] == corner]
        found = [result for result in here if corner not in left_corners and (result["cell"], corner) not in left_cells]
        by_corner[corner] = found
        aside[corner] = [result for result in here if result not in found]
        for variant in liberty.VARIANTS:
            path = layout.library(kit, corner, variant)
            if found:
                liberty.write_library(path, kit, corner, found, variant=variant, omit=omit)
            elif path.exists():
                path.unlink()

        # left-out cells keep their tables apart, so that their unseen points are still judged
        path = layout.left_out(kit, corner)
        if aside[corner]:
            liberty.write_library(path, kit, corner, aside[corner], omit=omit,
                                  comment="Left out of the delivered libraries; see signoff/pending.")
        elif path.exists():
            path.unlink()

    # unseen points against the written tables, left-out cells included
    rows = []
    for corner in corners:
        for found, path in ((by_corner[corner], layout.library(kit, corner, "delivered")),
                            (aside[corner], layout.left_out(kit, corner))):
            if not found:
                continue
            library = unseen.read_tables(path)
            for result in found:
                skip = {timing for cell, at, timing in omit if cell == result["cell"] and at == corner}
                rows += unseen.check_cell(pools[(corner, result["short"])], result, library, skip=skip)
    missed = unseen.misses(rows)
    if missed:
        leave_out = omit | set(missed)
        for corner, found in by_corner.items():
            if not found:
                continue
            for variant in liberty.VARIANTS:
                liberty.write_library(layout.library(kit, corner, variant), kit, corner, found, variant=variant, omit=leave_out)
    characterise.write_json(layout.unseen(kit), rows)
    written = {(result["cell"], result["corner"]) for found in by_corner.values() for result in found}
    return results, rows, omit, missed, pools, written


def print_table(results, rows, omit, missed, written):
    worst = unseen.worst_by_arc(rows) if rows else {}
    print(f"{'cell':28} {'corner':14} {'arc':20} {'points':>6} {'worst unseen':>13} {'at':>24} status")
    for result in results:
        for timing in ("combinational", "three_state_enable", "three_state_disable"):
            entries = [entry for entry in result["tables"] if entry["timing_type"] == timing]
            points = sum(len(entry["slews"]) * len(entry["loads_ext"]) for entry in entries)
            row = worst.get((result["cell"], result["corner"], timing))
            if row is None:
                text, where = "not checked", "grid did not converge"
            else:
                text = f"{row['error_pct']:+.2f}%"
                where = f"{row['quantity']} {row['edge']} {row['ratio']:.2f} of bound"
            status = "written" if (result["cell"], result["corner"]) in written else "left out (signoff/pending)"
            if (result["cell"], result["corner"], timing) in omit or (result["cell"], result["corner"], timing) in missed:
                status = "LEFT OUT"
            print(f"{result['cell']:28} {result['corner']:14} {timing:20} {points:6d} {text:>13} {where:>24} {status}")
    for result in results:
        pins = result["pins"]
        caps = "  ".join(f"{pin} {pins[pin]['rise'] * 1e3:.3f}/{pins[pin]['fall'] * 1e3:.3f} fF" for pin in pins if pin != "Z")
        z = pins["Z"]["max"]
        print(f"{result['cell']:28} {result['corner']:14} rise/fall capacitance: {caps}  Z (max view) {z['rise'] * 1e3:.3f}/{z['fall'] * 1e3:.3f} fF"
              f"  max_capacitance {(result['max_load_ext'] + min(z['rise'], z['fall'])) * 1e3:.2f} fF")


def command_check(options):
    kit = options.kit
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

    extract(kit, list(cellmod.DEFAULT_CELLS))
    pool = Pool(layout.CACHE, layout.RUNS, workers=options.jobs)
    for row in second.run_all(pool, kit=kit):
        print(f"second simulation: {row.figure}: {row.first:.4g} and {row.second:.4g}, "
              f"error {row.error:+.3g} within {row.allowed:.3g}")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="hover-bus")
    commands = parser.add_subparsers(dest="command", required=True)
    lib = commands.add_parser("lib", help="characterise cells and write Liberty")
    lib.add_argument("--kit", default="hd", choices=sorted(kitmod.KITS))
    lib.add_argument("--cells", help="comma-separated short names (default: %s)" % ",".join(cellmod.DEFAULT_CELLS))
    lib.add_argument("--corners", help="comma-separated corner names (default: the locked corners)")
    lib.add_argument("--refine", action="store_true", help="build grids afresh and commit them to tests/cases/grids")
    lib.add_argument("-j", "--jobs", type=int, default=None, help="ngspice workers (default: the cores this process may use)")
    check = commands.add_parser("check", help="own checks on the written libraries")
    check.add_argument("--kit", default="hd", choices=sorted(kitmod.KITS))
    check.add_argument("-j", "--jobs", type=int, default=None, help="ngspice workers (default: the cores this process may use)")
    options = parser.parse_args(argv)
    try:
        if options.command == "lib":
            return command_lib(options)
        if options.command == "check":
            return command_check(options)
    except HoverBusError as problem:
        print(message(problem), file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
