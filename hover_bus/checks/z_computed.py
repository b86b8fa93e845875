import math
import sys

from .. import arguments
from .. import cells as cellmod
from .. import interrupt
from .. import layout
from .. import provenance
from .. import tables
from ..devices import zcharge
from ..errors import HoverBusError, failed
from ..files import write_json, write_text
from . import z_static


class ZComputedError(HoverBusError):
    pass


# one point a cell for the term-at-a-time check, on the nfet that the hand check takes
HAND_CORNER = "tt_025C_1v80"
HAND_POINTS = {"ebufn_1": (0, "rise"), "einvp_2": (1, "fall")}


def _a_of(state):
    if state not in ("A=0", "A=1"):
        raise ZComputedError(f"state {state!r} is not A=0 or A=1")
    return int(state[2:])


def _positive(value, what, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise ZComputedError(f"{where}: {what} is not a positive number ({value!r})")
    return float(value)


def compare_row(row, computed):
    """One comparison: the computed threshold charge per volt against ngspice's quasi-static one (F)."""
    where = f"{row.get('cell')} {row.get('corner')} {row.get('state')} {row.get('edge')}"
    reference = _positive(row.get("threshold"), "the quasi-static threshold charge", where)
    written = _positive(row.get("written"), "the written value", where)
    error, bound, _ = zcharge.against(computed, reference)
    starts = row.get("starts") or {}
    if set(starts) != set(z_static.STARTS):
        raise ZComputedError(f"{where}: the start study holds {sorted(starts)}, not {sorted(z_static.STARTS)}")
    return {
        "cell": row["cell"], "corner": row["corner"], "state": row["state"], "edge": row["edge"],
        "computed": computed, "ngspice": reference, "error": error, "error_pct": 100.0 * error / reference,
        "allowed": bound, "ratio": abs(error) / bound, "written": written,
        "ramp": row.get("ramp"), "leakage": row.get("leakage"), "node_starts": row.get("node_starts"),
        "starts": {start: _positive(starts[start].get("threshold"), f"the {start} start", where)
                   for start in z_static.STARTS},
        "spread": row.get("spread"),
    }


def computed_rows(kit, rows, charge=None):
    """Each quasi-static row compared with the computation from its stated start."""
    charge = charge or zcharge.cell_charge
    shorts = {}
    found = []
    for row in rows:
        cell = row.get("cell")
        if cell not in shorts:
            shorts[cell] = _short(kit, cell)
        starts = row.get("node_starts")
        if not isinstance(starts, dict) or not starts:
            raise ZComputedError(f"{cell} {row.get('corner')} {row.get('state')} {row.get('edge')}: no stated start")
        result = charge(kit, shorts[cell], row["corner"], _a_of(row["state"]), row["edge"], starts)
        found.append(compare_row(row, result.threshold))
    return found


def _short(kit, cell):
    for short in cellmod.DEFAULT_CELLS:
        if cellmod.cell(kit, short).name == cell:
            return short
    raise ZComputedError(f"{cell} is not a built cell of {kit}")


def worst(rows):
    return tables.worst_by(rows, lambda row: (row["cell"], row["corner"]), "computed Z charge", ZComputedError)


def misses(rows):
    """Every row past its bound, in the order given."""
    if not rows:
        raise ZComputedError("no computed Z charge to judge")
    worst(rows)
    return [row for row in rows if row["ratio"] > 1 + tables.RATIO_SLACK]


def hand_rows(kit, rows, charge=None):
    """The junction and overlap terms by hand at one point a cell."""
    charge = charge or zcharge.cell_charge
    found = []
    for row in rows:
        short = _short(kit, row["cell"])
        point = HAND_POINTS.get(short)
        if row["corner"] != HAND_CORNER or point is None or (_a_of(row["state"]), row["edge"]) != point:
            continue
        result = charge(kit, short, row["corner"], point[0], point[1], row["node_starts"])
        loaded = zcharge.load(kit, short, row["corner"])
        found += zcharge.hand_check(result, loaded.devices, loaded.transistors)
    return found


def miss_line(row):
    return (f"z charge miss: {row['cell']} {row['corner']} {row['state']} {row['edge']}: computed "
            f"{row['computed'] * 1e15:.3f} fF, ngspice {row['ngspice'] * 1e15:.3f} fF, "
            f"{row['error'] * 1e15:+.3f} fF past {row['allowed'] * 1e15:.3f} fF")


def table(rows):
    heads = [f"{'cell':26} {'corner':13} {'A':>1} {'edge':4} {'ngspice':>7} {'computed':>8} {'error':>7} {'error':>7} "
             f"{'bound':>6} {'written':>7} {'op':>6} {'0 V':>6} {'other':>6} {'spread':>6}",
             f"{'':26} {'':13} {'':>1} {'':4} {'fF':>7} {'fF':>8} {'%':>7} {'fF':>7} {'fF':>6} {'fF':>7} "
             f"{'fF':>6} {'fF':>6} {'fF':>6} {'fF':>6}"]
    lines = list(heads)
    for row in rows:
        starts = row["starts"]
        lines.append(
            f"{row['cell']:26} {row['corner']:13} {row['state'][2:]:>1} {row['edge']:4} {row['ngspice'] * 1e15:7.3f} "
            f"{row['computed'] * 1e15:8.3f} {row['error_pct']:+7.2f} {row['error'] * 1e15:+7.3f} "
            f"{row['allowed'] * 1e15:6.3f} {row['written'] * 1e15:7.3f} {starts['operating_point'] * 1e15:6.3f} "
            f"{starts['zero'] * 1e15:6.3f} {starts['other_rail'] * 1e15:6.3f} {row['spread'] * 1e15:6.3f}")
    return "\n".join(lines)


def hand_table(rows):
    lines = [f"{'term':14} {'device':8} {'side':7} {'code fC':>10} {'hand fC':>10} {'error':>8}"]
    for row in rows:
        lines.append(f"{row.term:14} {row.device:8} {row.side:7} {row.code * 1e15:10.5f} {row.hand * 1e15:10.5f} "
                     f"{100 * row.error:+7.2f}%{'' if row.passed else '  MISS'}")
    return "\n".join(lines)


# results page

def page(data, command, commit):
    rows, hand = data["rows"], data["hand"]
    bound = data["bound"]
    lines = [
        f"# Computed driver-off Z charge of {data['kit']}", "",
        f"Written by `{command}` at commit {commit}, from the project's own ngspice runs. Each row compares the "
        "threshold charge per volt of Z that `hover_bus.devices.zcharge` computes from the evaluated devices with "
        "ngspice's quasi-static threshold charge, the ramp lengthened until no further doubling moves it by 1% and "
        "the charge of the DC current at the same Z voltage subtracted. The stack nodes start at the operating point "
        "with Z at its starting rail in both. The bound is "
        f"{100 * bound['relative']:g}% or {bound['absolute'] * 1e15:g} fF, whichever is larger. The written value is "
        "the threshold charge under the 140 ps reference ramp that the library carries, so the gap between it and "
        "the quasi-static value is the charge that lags a bus edge.", "",
        "| cell | corner | A | edge | ngspice (fF) | computed (fF) | error (%) | error (fF) | bound (fF) "
        "| written (fF) | settled ramp (ns) | leakage (fF) |",
        "|---|---|---|---|---|---|---|---|---|---|---|---|",
    ]
    for row in rows:
        lines.append(
            f"| {row['cell']} | {row['corner']} | {row['state'][2:]} | {row['edge']} | {row['ngspice'] * 1e15:.3f} "
            f"| {row['computed'] * 1e15:.3f} | {row['error_pct']:+.2f} | {row['error'] * 1e15:+.3f} "
            f"| {row['allowed'] * 1e15:.3f} | {row['written'] * 1e15:.3f} | {row['ramp'] * 1e9:.4g} "
            f"| {row['leakage'] * 1e15:+.4f} |")
    worst_rows = worst(rows)
    missed = misses(rows)
    lines += ["", f"{len(rows)} rows, {len(missed)} past the bound. Worst row of each cell and corner:", "",
              "| cell | corner | A | edge | error (%) | error (fF) | share of the bound |", "|---|---|---|---|---|---|---|"]
    for (cell, corner), row in sorted(worst_rows.items(), key=lambda item: (item[0][1], item[0][0])):
        lines.append(f"| {cell} | {corner} | {row['state'][2:]} | {row['edge']} | {row['error_pct']:+.2f} "
                     f"| {row['error'] * 1e15:+.3f} | {row['ratio']:.2f} |")
    lines += ["", "## Start of the stack nodes", "",
              "The quasi-static threshold charge in ngspice with the stack nodes started three ways: at the "
              "operating point (the stated start, used above), at 0 V through `.ic`, and where Z's other rail "
              "leaves them (Z held at the other rail, then switched to its starting rail 0.1 ns before the ramp). "
              "The spread is the largest less the least. Nothing is chosen among them.", "",
              "| cell | corner | A | edge | stack nodes at the stated start (V) | operating point (fF) | 0 V (fF) "
              "| other rail (fF) | spread (fF) |", "|---|---|---|---|---|---|---|---|---|"]
    for row in rows:
        starts = row["starts"]
        nodes = ", ".join(f"{name} {volts:.3f}" for name, volts in row["node_starts"].items())
        lines.append(f"| {row['cell']} | {row['corner']} | {row['state'][2:]} | {row['edge']} | {nodes} "
                     f"| {starts['operating_point'] * 1e15:.3f} | {starts['zero'] * 1e15:.3f} "
                     f"| {starts['other_rail'] * 1e15:.3f} | {row['spread'] * 1e15:.3f} |")
    lines += ["", "## Term at a time", "",
              f"The junction area term of one nfet on Z, from the card's cj, mj and pb and the drawn area alone, and "
              f"its overlap term, cgdo or cgso times the width less twice dwc, against the computation's own terms at "
              f"one point a cell ({HAND_CORNER}). Bound {100 * data['hand_bound']:g}%.", "",
              "| term | device | side | computed (fC) | by hand (fC) | error (%) |", "|---|---|---|---|---|---|"]
    for row in hand:
        lines.append(f"| {row['term']} | {row['device']} | {row['side']} | {row['code'] * 1e15:.5f} "
                     f"| {row['hand'] * 1e15:.5f} | {100 * row['error']:+.2f} |")
    seconds = data["ngspice_cpu_seconds"]
    lines += ["", "## Runs", "",
              f"{sum(seconds.values()):.1f} ngspice core-s over {len(seconds)} cells and corners in this run "
              "(a run from the cache counts none).", ""]
    return "\n".join(lines)


@interrupt.guard("z_computed")
def main(argv=None):
    parser = arguments.Parser(prog="python -m hover_bus.checks.z_computed")
    z_static.add_selection(parser)
    parser.add_argument("--json", metavar="FILE", help="where to write the rows (default: build/char/KIT/z_computed.json)")
    parser.add_argument("--page", metavar="FILE", help="also write the results page here")
    parser.add_argument("--command", default="make zcharge-page", help="the command that the page names")
    options = parser.parse_args(argv)
    try:
        shorts, corners = z_static.selection(options)
        arguments.announce(options.jobs)
        static, seconds = z_static.measure_all(options.kit, shorts, corners, options.jobs)
        rows = computed_rows(options.kit, static)
        hand = hand_rows(options.kit, static)
        missed = misses(rows)
        hand_missed = [row for row in hand if not row.passed]
        data = {
            "kit": options.kit, "cells": shorts, "corners": corners, "stated_start": z_static.STATED,
            "bound": {"relative": zcharge.BOUND_RELATIVE, "absolute": zcharge.BOUND_ABSOLUTE},
            "hand_bound": zcharge.HAND_BOUND, "ngspice_cpu_seconds": seconds, "rows": rows,
            "hand": [{"term": row.term, "device": row.device, "side": row.side, "code": row.code, "hand": row.hand,
                      "error": row.error, "passed": row.passed} for row in hand],
            "static": static,
        }
        write_json(options.json or layout.z_computed(options.kit), data)
        if options.page:
            write_text(options.page, page(data, options.command, provenance.commit(layout.ROOT)))
    except HoverBusError as problem:
        return failed(problem)
    print(table(rows))
    print(f"bound: {100 * zcharge.BOUND_RELATIVE:g}% or {zcharge.BOUND_ABSOLUTE * 1e15:g} fF, whichever is larger; "
          f"ngspice: quasi-static ramp with the DC current subtracted, stack nodes from the operating point")
    if hand:
        print(hand_table(hand))
    for row in missed:
        print(miss_line(row))
    for row in hand_missed:
        print(f"z charge hand check miss: {row.device} {row.side} {row.term}: {100 * row.error:+.2f}%")
    if not hand and any(corner == HAND_CORNER for corner in corners):
        print(f"z charge hand check: no point of {', '.join(shorts)} at {HAND_CORNER}", file=sys.stderr)
        return 1
    return 1 if missed or hand_missed else 0


if __name__ == "__main__":
    sys.exit(main())
