import math
import zlib

from .. import characterise
from .. import kit as kitmod
from .. import liberty
from .. import tables
from ..errors import HoverBusError


class UnseenError(HoverBusError):
    pass


QUANTITY = {("delay", "rise"): "cell_rise", ("delay", "fall"): "cell_fall",
            ("transition", "rise"): "rise_transition", ("transition", "fall"): "fall_transition"}


def points_of(result, entry):
    label = f"{result['cell']}/{result['corner']}/{entry['timing_type']}/{entry['edge']}"
    return label, tables.unseen_points(entry["slews"], entry["loads_ext"], zlib.crc32(label.encode()))


def check_cell(pool, result, library, skip=(), bound=None):
    """Direct ngspice at points the grid never saw, against the written delivered tables."""
    setup = characterise.setup_for(result["kit"], result["short"], result["corner"])
    bound = bound or kitmod.bound(result["kit"])
    if result["cell"] not in library:
        raise UnseenError(f"{result['cell']} is not in the written library")
    z = liberty.output(library[result["cell"]], result["cell"], "the written library")
    arcs = {arc.timing_type: arc for arc in characterise.cellmod.arcs(setup.cell)}
    rows = []
    for entry in result["tables"]:
        if entry["timing_type"] in skip:
            continue
        arc = arcs[entry["timing_type"]]
        edge = entry["edge"]
        label, points = points_of(result, entry)
        if arc.timing_type == "three_state_disable":
            run = characterise.disable_measure(pool, setup, arc, edge)
            quantities = ("delay",)
        else:
            run = characterise.table_measure(pool, setup, arc, edge)
            quantities = ("delay", "transition")
        measured = run([(slew, load) for slew, load, _ in points])
        shift = z.capacitance[edge]
        for quantity in quantities:
            key = (arc.timing_type, arc.related, QUANTITY[(quantity, edge)])
            if key not in z.tables:
                raise UnseenError(f"{label}: the written library has no {key[2]} table")
            table = z.tables[key]
            for slew, load, tag in points:
                index = load if arc.timing_type == "three_state_disable" else load + shift
                rows.append(point_row(result, arc.timing_type, edge, quantity, tag, slew, load,
                                      measured[(slew, load)][quantity], table.lookup(slew, index), bound))
    if not rows:
        raise UnseenError(f"{result['cell']} at {result['corner']}: no unseen point was measured")
    return rows


def point_row(result, timing_type, edge, quantity, tag, slew, load, reference, model, bound):
    """One unseen point; its error in % takes the sign of model minus ngspice, also where a delay is negative."""
    return {
        "cell": result["cell"], "corner": result["corner"], "timing_type": timing_type,
        "edge": edge, "quantity": quantity, "tag": tag, "slew": slew, "load_ext": load,
        "ngspice": reference, "table": model, "allowed": bound.allowed(reference),
        "error_pct": 100 * (model - reference) / abs(reference) if reference else math.inf,
        "ratio": bound.ratio(reference, model),
    }


def worst_by_arc(rows):
    """Worst row of each cell, corner and timing type, over edges and quantities."""
    return tables.worst_by(rows, lambda row: (row["cell"], row["corner"], row["timing_type"]), "unseen point", UnseenError)


def counts(rows):
    found = {}
    for row in rows:
        key = (row["cell"], row["corner"], row["timing_type"])
        found[key] = found.get(key, 0) + 1
    return found


def misses(rows):
    return tables.past_bound(worst_by_arc(rows))
