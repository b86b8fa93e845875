import re
import sys
from pathlib import Path

import pandas as pd

from .. import arguments
from .. import cells as cellmod
from .. import kit as kitmod
from .. import liberty
from ..errors import HoverBusError, failed

LOADED = ("combinational", "three_state_enable")
DISABLE = "three_state_disable"
TABLES = {"cell_rise": "rise", "cell_fall": "fall", "rise_transition": "rise", "fall_transition": "fall"}
DISABLE_TABLES = ("cell_rise", "cell_fall")


class ReferenceCheckError(HoverBusError):
    pass


# liberty reading

def read_library(path, names, corner=None):
    """Z of each cell named, as the one reader gives it, with exactly one table of each kind and timing type."""
    try:
        cells = liberty.read_library(path, names, corner)
    except liberty.LibertyError as problem:
        raise ReferenceCheckError(str(problem)) from None
    found = {}
    for name in names:
        try:
            z = liberty.output(cells[name], name, path)
        except liberty.LibertyError as problem:
            raise ReferenceCheckError(str(problem)) from None
        for edge, value in z.capacitance.items():
            if value is None:
                raise ReferenceCheckError(f"{path} cell {name}: Z has neither {edge}_capacitance nor capacitance")
        by_kind = {}
        for (timing_type, related, group), table in z.tables.items():
            if (timing_type, group) in by_kind:
                raise ReferenceCheckError(f"{path} cell {name}: two {timing_type} {group} tables on Z")
            by_kind[(timing_type, group)] = (related, table)
        found[name] = {"capacitance": dict(z.capacitance), "tables": by_kind}
    return found


# comparison

def _median(values, what):
    values = pd.Series(values, dtype=float)
    if values.empty:
        raise ReferenceCheckError(f"no entry to take the median of for {what}")
    if values.isna().any():
        raise ReferenceCheckError(f"{what}: an error is not a number")
    return float(values.median())


def _error_pct(ours, theirs, where):
    if theirs == 0:
        raise ReferenceCheckError(f"{where}: the kit's value is 0, so no relative error can be formed")
    return 100 * (ours - theirs) / theirs


def _inside(axis, value):
    margin = 1e-9 * max(abs(axis[0]), abs(axis[-1]))
    return axis[0] - margin <= value <= axis[-1] + margin


def _sample(base, sampled, other, grid, shift, own_on_grid):
    """Rows at every point of `sampled`, with `other` looked up there and `shift` farads along the load axis."""
    rows = []
    for i, slew in enumerate(sampled.index_1):
        for j, index in enumerate(sampled.index_2):
            entry = float(sampled.values[i, j])
            at_index = other.lookup(slew, index)
            at_load = other.lookup(slew, index + shift)
            own = (entry, entry) if own_on_grid else (at_index, at_load)
            kit = (at_index, at_load) if own_on_grid else (entry, entry)
            where = f"{base['cell']} {base['timing_type']} {base['table']} at {slew * 1e12:.4g} ps, {index * 1e15:.4g} fF"
            rows.append({
                **base, "grid": grid, "i": i, "j": j, "slew": float(slew), "index": float(index),
                "inside": not own_on_grid or (_inside(other.index_1, slew) and _inside(other.index_2, index)),
                "shifted_index": float(index + shift),
                "ours_equal_index": own[0], "kit_equal_index": kit[0],
                "ours_equal_load": own[1], "kit_equal_load": kit[1],
                "equal_index_pct": _error_pct(own[0], kit[0], where),
                "equal_load_pct": _error_pct(own[1], kit[1], where),
            })
    return rows


def compare_cell(name, ours, kit):
    """Rows at every kit grid point and at every one of ours, for each delay and slew table of Z."""
    rows = []
    wanted = [(timing, table) for timing in LOADED for table in TABLES] + [(DISABLE, table) for table in DISABLE_TABLES]
    for timing, table in wanted:
        for side, source in (("kit", kit), ("written", ours)):
            if (timing, table) not in source["tables"]:
                raise ReferenceCheckError(f"{name}: the {side} library has no {timing} {table} table on Z")
        related, reference = kit["tables"][(timing, table)]
        our_related, own = ours["tables"][(timing, table)]
        if related != our_related:
            raise ReferenceCheckError(f"{name} {timing}: related pin is {our_related} here and {related} in the kit")
        edge = TABLES[table]
        cz_kit = kit["capacitance"][edge]
        cz_ours = ours["capacitance"][edge]
        base = {"cell": name, "timing_type": timing, "related_pin": related, "table": table, "edge": edge,
                "group": "disable" if timing == DISABLE else "loaded", "cz_kit": cz_kit, "cz_ours": cz_ours}
        rows += _sample(base, reference, own, "kit", cz_ours - cz_kit, own_on_grid=False)

        # signoff's reference check samples our grid, looks the kit's table up there and leaves out
        # points beyond the kit's axes, so those rows are kept but not counted
        rows += _sample(base, own, reference, "ours", cz_kit - cz_ours, own_on_grid=True)
    return rows


def _figures(frame, what):
    equal_index = _median(frame["equal_index_pct"].abs(), what)
    equal_load = _median(frame["equal_load_pct"].abs(), what)
    return {"entries": int(len(frame)), "equal_index_pct": equal_index, "equal_load_pct": equal_load,
            "offset_pct": equal_index - equal_load}


def summarise(frame):
    """Medians of |error| at equal index and at equal external load, with their offset, on one grid."""
    if frame.empty:
        raise ReferenceCheckError("no entry was compared")
    frame = frame[frame["inside"]]
    loaded = frame[frame["group"] == "loaded"]
    disable = frame[frame["group"] == "disable"]
    summary = {
        "all": _figures(loaded, "all loaded tables"),
        "cells": {}, "tables": {},
        "disable": {"all": _figures(disable, "disable tables"), "cells": {}, "tables": {}},
    }
    for name, part in loaded.groupby("cell", sort=False):
        summary["cells"][name] = _figures(part, name)
    for (name, timing, table), part in loaded.groupby(["cell", "timing_type", "table"], sort=False):
        summary["tables"][f"{name}/{timing}/{table}"] = _figures(part, f"{name} {timing} {table}")
    for name, part in disable.groupby("cell", sort=False):
        summary["disable"]["cells"][name] = _figures(part, f"{name} disable")
    for (name, table), part in disable.groupby(["cell", "table"], sort=False):
        summary["disable"]["tables"][f"{name}/{DISABLE}/{table}"] = _figures(part, f"{name} disable {table}")
    return summary


def medians(our_library_path, kit, corner, cells, kit_library=None):
    """Our delivered tables against the kit's, as a frame of entries and a summary for each grid."""
    names = [cellmod.cell(kit, short).name for short in cells]
    if not names:
        raise ReferenceCheckError("no cell to compare")
    reference_path = Path(kit_library) if kit_library else kitmod.liberty_path(kit, corner)
    ours = read_library(our_library_path, names, corner)
    theirs = read_library(reference_path, names)
    rows = []
    for name in names:
        rows += compare_cell(name, ours[name], theirs[name])
    frame = pd.DataFrame(rows)
    summary = {
        "kit": kit, "corner": corner, "ours": str(our_library_path), "reference": str(reference_path),
        "kit_grid": summarise(frame[frame["grid"] == "kit"]),
        "our_grid": summarise(frame[frame["grid"] == "ours"]),
        "z_capacitance": {
            name: {"kit": theirs[name]["capacitance"], "ours": ours[name]["capacitance"]} for name in names
        },
    }
    return frame, summary


# report

def report(summary):
    lines = [f"reference {summary['kit']} {summary['corner']}: {summary['ours']} against {summary['reference']}"]

    def line(scope, figures):
        lines.append(f"  {scope:60} {figures['entries']:7d} {figures['equal_index_pct']:11.2f}% "
                     f"{figures['equal_load_pct']:10.2f}% {figures['offset_pct']:+7.2f}%")

    for grid, title in (("kit_grid", "at the kit's grid points"), ("our_grid", "at our grid points, as signoff samples")):
        part = summary[grid]
        lines += [title, f"  {'scope':60} {'entries':>7} {'equal index':>12} {'equal load':>11} {'offset':>8}"]
        line("all delay and slew tables", part["all"])
        for scope, figures in (*part["cells"].items(), *part["tables"].items()):
            line(scope, figures)
        line("three_state_disable, all cells", part["disable"]["all"])
        for scope, figures in part["disable"]["tables"].items():
            line(scope, figures)
    for name, caps in summary["z_capacitance"].items():
        lines.append(f"{name} Z capacitance rise/fall: kit {caps['kit']['rise'] * 1e15:.3f}/{caps['kit']['fall'] * 1e15:.3f} fF, "
                     f"ours {caps['ours']['rise'] * 1e15:.3f}/{caps['ours']['fall'] * 1e15:.3f} fF")
    return "\n".join(lines)


def written(path, kit):
    """The corner that a written library states and the short names of the built cells it holds."""
    try:
        text = Path(path).read_text()
    except FileNotFoundError:
        raise ReferenceCheckError(f"{path} is missing") from None
    except UnicodeDecodeError as problem:
        raise ReferenceCheckError(f"{path} is not UTF-8 text: {problem}") from None
    conditions = re.search(r'^\s*default_operating_conditions\s*:\s*"?([\w.]+)"?\s*;', text, re.M)
    if not conditions:
        raise ReferenceCheckError(f"{path} states no default_operating_conditions; give --corner")
    held = set(re.findall(r'^\s*cell\s*\(\s*"?([\w.]+)"?\s*\)', text, re.M))
    shorts = [short for short in cellmod.DEFAULT_CELLS if cellmod.cell(kit, short).name in held]
    if not shorts:
        raise ReferenceCheckError(f"{path} holds none of the built cells ({', '.join(cellmod.DEFAULT_CELLS)})")
    return conditions.group(1), shorts


def main(argv=None):
    parser = arguments.Parser(prog="python -m hover_bus.checks.reference")
    parser.add_argument("library", help="our delivered Liberty")
    arguments.add_kit(parser)
    parser.add_argument("--corner", help="the library's corner (default: its default_operating_conditions)")
    parser.add_argument("--cells", help="comma-separated short names (default: the built cells that the library holds)")
    parser.add_argument("--kit-library", help="reference Liberty (default: the kit's own for the corner)")
    parser.add_argument("--csv", help="write every entry here")
    options = parser.parse_args(argv)
    try:
        cells = [short for short in (options.cells or "").split(",") if short]
        arguments.built(options.kit, cells)
        corner, held = (options.corner, cells) if options.corner and cells else written(options.library, options.kit)
        corner, cells = options.corner or corner, cells or held
        frame, summary = medians(options.library, options.kit, corner, cells, options.kit_library)
    except HoverBusError as problem:
        return failed(problem)
    if options.csv:
        frame.to_csv(options.csv, index=False)
    print(report(summary))
    return 0


if __name__ == "__main__":
    sys.exit(main())
