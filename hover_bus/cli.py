import argparse
import json
import os
import subprocess
import sys
import time
from concurrent.futures import ProcessPoolExecutor, ThreadPoolExecutor
from pathlib import Path

from . import cells as cellmod
from . import characterise
from . import kit as kitmod
from . import liberty
from .checks import unseen
from .pool import Pool

ROOT = kitmod.ROOT
BUILD = ROOT / "build"
GRIDS = ROOT / "tests/cases/grids"


def extract(kit, shorts):
    names = [cellmod.cell(kit, short).name for short in shorts]
    missing = [name for name in names if not (BUILD / "extracted" / f"{name}.spice").is_file()]
    if not missing:
        return
    config = ROOT / "signoff" / f"{kit}.toml"
    command = ["signoff", "extract", str(config.relative_to(ROOT)), *missing]
    print("extract:", " ".join(command), file=sys.stderr)
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    if done.returncode != 0:
        raise SystemExit(f"signoff extract failed ({done.returncode}):\n{done.stdout}{done.stderr}")
    for name in missing:
        if not (BUILD / "extracted" / f"{name}.spice").is_file():
            raise SystemExit(f"signoff extract wrote no netlist for {name}:\n{done.stdout}{done.stderr}")


def grid_path(kit, corner, short):
    return GRIDS / kit / corner / f"{short}.json"


def result_path(kit, corner, short):
    return BUILD / "char" / kit / corner / f"{short}.json"


def library_path(kit, corner, variant):
    return BUILD / "lib" / kit / variant / f"{corner}.lib"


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

    workers = options.jobs or os.cpu_count()
    executor = ProcessPoolExecutor(max_workers=workers)
    pool = Pool(BUILD / "cache", BUILD / "runs", workers=workers, executor=executor)
    started = time.time()
    cpu_start = os.times()
    work = [(corner, short) for corner in corners for short in shorts]

    def one(item):
        corner, short = item
        grid = None if options.refine else characterise.read_grid(grid_path(kit, corner, short))
        before = dict(pool.stats)
        result = characterise.characterise(pool, kit, short, corner, grid=grid)
        result["pool"] = {key: pool.stats[key] - before.get(key, 0) for key in pool.stats}
        characterise.write_json(result_path(kit, corner, short), result)
        if options.refine:
            characterise.write_json(grid_path(kit, corner, short), characterise.grid_of(result))
        unconverged = [entry for entry in result["tables"] if not entry["converged"]]
        for entry in unconverged:
            print(f"not converged: {kit} {short} {corner} {entry['timing_type']} {entry['edge']}: {entry['worst_midpoint']}", file=sys.stderr)
        return result

    with ThreadPoolExecutor(max_workers=len(work)) as runner:
        results = list(runner.map(one, work))

    # write both variants, leaving out tables that did not converge
    omit = {(result["cell"], entry["timing_type"]) for result in results for entry in result["tables"] if not entry["converged"]}
    by_corner = {corner: [result for result in results if result["corner"] == corner] for corner in corners}
    for corner, found in by_corner.items():
        for variant in liberty.VARIANTS:
            liberty.write_library(library_path(kit, corner, variant), kit, corner, found, variant=variant, omit=omit)

    # unseen points against the delivered tables
    rows = []
    for corner, found in by_corner.items():
        written = unseen.read_tables(library_path(kit, corner, "delivered"))
        for result in found:
            if any(cell == result["cell"] for cell, _ in omit):
                continue
            rows += unseen.check_cell(pool, result, written)
    missed = unseen.misses(rows)
    for corner, found in by_corner.items():
        leave_out = omit | {(cell, timing) for cell, row_corner, timing in missed if row_corner == corner}
        if leave_out != omit:
            for variant in liberty.VARIANTS:
                liberty.write_library(library_path(kit, corner, variant), kit, corner, found, variant=variant, omit=leave_out)
    characterise.write_json(BUILD / "char" / kit / "unseen.json", rows)

    cpu_end = os.times()
    summary = {
        "kit": kit, "cells": shorts, "corners": corners, "refine": options.refine,
        "wall_seconds": time.time() - started,
        "process_cpu_seconds": (cpu_end.user - cpu_start.user) + (cpu_end.system - cpu_start.system),
        "children_cpu_seconds": (cpu_end.children_user - cpu_start.children_user) + (cpu_end.children_system - cpu_start.children_system),
        "pool": pool.stats,
        "per_cell_corner": {f"{result['short']}/{result['corner']}": result["pool"] for result in results},
    }
    characterise.write_json(BUILD / "char" / kit / "summary.json", summary)
    print_table(results, rows, omit, missed)
    print(f"pool: {pool.stats['jobs']} jobs, {pool.stats['cache_hits']} cached, {pool.stats['ngspice_runs']} ngspice runs, "
          f"{pool.stats['ngspice_cpu_seconds']:.0f} ngspice core-s, {summary['wall_seconds']:.0f} s wall")
    if omit or missed:
        for cell, corner, timing in sorted(missed):
            row = missed[(cell, corner, timing)]
            print(f"MISS {cell}/{corner}/{timing}: {row['quantity']} {row['edge']} {row['error_pct']:+.2f}% "
                  f"at slew {row['slew_ns']:.4g} ns, load {row['load_ext_pf'] * 1e3:.3g} fF; left out of the library")
        for cell, timing in sorted(omit):
            print(f"MISS {cell} {timing}: grid did not converge at the cap; left out of the library")
        return 1
    return 0


def print_table(results, rows, omit, missed):
    worst = unseen.worst_by_arc(rows) if rows else {}
    print(f"{'cell':28} {'corner':14} {'arc':20} {'points':>6} {'worst unseen':>13} {'at':>24} status")
    for result in results:
        for timing in ("combinational", "three_state_enable", "three_state_disable"):
            entries = [entry for entry in result["tables"] if entry["timing_type"] == timing]
            points = sum(len(entry["slews"]) * len(entry["loads_ext"]) for entry in entries)
            row = worst.get((result["cell"], result["corner"], timing))
            if row is None:
                text, where = "not measured", ""
            else:
                text = f"{row['error_pct']:+.2f}%"
                where = f"{row['quantity']} {row['edge']} {row['ratio']:.2f} of bound"
            status = "written"
            if (result["cell"], timing) in omit or (result["cell"], result["corner"], timing) in missed:
                status = "LEFT OUT"
            print(f"{result['cell']:28} {result['corner']:14} {timing:20} {points:6d} {text:>13} {where:>24} {status}")
    for result in results:
        pins = result["pins"]
        caps = "  ".join(f"{pin} {pins[pin]['rise'] * 1e3:.3f}/{pins[pin]['fall'] * 1e3:.3f} fF" for pin in pins if pin != "Z")
        z = pins["Z"]["max"]
        print(f"{result['cell']:28} {result['corner']:14} rise/fall capacitance: {caps}  Z (max view) {z['rise'] * 1e3:.3f}/{z['fall'] * 1e3:.3f} fF"
              f"  max_capacitance {(result['max_load_ext'] + min(z['rise'], z['fall'])) * 1e3:.2f} fF")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="hover-bus")
    commands = parser.add_subparsers(dest="command", required=True)
    lib = commands.add_parser("lib", help="characterise cells and write Liberty")
    lib.add_argument("--kit", default="hd", choices=sorted(kitmod.KITS))
    lib.add_argument("--cells", help="comma-separated short names (default: %s)" % ",".join(cellmod.DEFAULT_CELLS))
    lib.add_argument("--corners", help="comma-separated corner names (default: the locked corners)")
    lib.add_argument("--refine", action="store_true", help="build grids afresh and commit them to tests/cases/grids")
    lib.add_argument("-j", "--jobs", type=int, default=None, help="ngspice workers (default: cores)")
    options = parser.parse_args(argv)
    try:
        if options.command == "lib":
            return command_lib(options)
    except (kitmod.KitError, cellmod.CellError, characterise.CharacteriseError, liberty.LibertyError, unseen.UnseenError) as problem:
        print(f"hover-bus: {problem}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
