import math
import zlib

from liberty.parser import parse_liberty

from .. import characterise
from .. import tables
from ..errors import HoverBusError

PCT = tables.ARC_ERROR_PCT
PS = tables.ARC_ERROR_PS


class UnseenError(HoverBusError):
    pass


def _floats(text):
    return [float(value) for value in str(text).strip('"').replace("\\", "").split(",") if value.strip()]


def read_tables(path):
    """Z tables and Z capacitances of each cell of a written Liberty file."""
    library = parse_liberty(open(path).read())
    found = {}
    for cell in library.get_groups("cell"):
        name = str(cell.args[0]).strip('"')
        pins = {str(pin.args[0]).strip('"'): pin for pin in cell.get_groups("pin")}
        if "Z" not in pins:
            raise UnseenError(f"{path}: {name} has no pin Z")
        z = pins["Z"]
        entry = {"rise_capacitance": float(z["rise_capacitance"]), "fall_capacitance": float(z["fall_capacitance"]), "tables": {}}
        for timing in z.get_groups("timing"):
            key = (str(timing["timing_type"]).strip('"'), str(timing["related_pin"]).strip('"'))
            for group in timing.groups:
                if group.group_name not in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
                    continue
                if str(group.args[0]).strip('"') == "scalar":
                    continue
                rows = [_floats(row) for row in group["values"]]
                entry["tables"][key + (group.group_name,)] = tables.Table(_floats(group["index_1"][0]), _floats(group["index_2"][0]), rows)
        found[name] = entry
    return found


QUANTITY = {("delay", "rise"): "cell_rise", ("delay", "fall"): "cell_fall",
            ("transition", "rise"): "rise_transition", ("transition", "fall"): "fall_transition"}


def check_cell(pool, result, library, skip=()):
    """Direct ngspice at points the grid never saw, against the written delivered tables."""
    setup = characterise.setup_for(result["kit"], result["short"], result["corner"])
    if result["cell"] not in library:
        raise UnseenError(f"{result['cell']} is not in the written library")
    written = library[result["cell"]]
    arcs = {arc.timing_type: arc for arc in characterise.cellmod.arcs(setup.cell)}
    rows = []
    for entry in result["tables"]:
        if entry["timing_type"] in skip:
            continue
        arc = arcs[entry["timing_type"]]
        edge = entry["edge"]
        label = f"{result['cell']}/{result['corner']}/{arc.timing_type}/{edge}"
        points = tables.unseen_points(entry["slews"], entry["loads_ext"], zlib.crc32(label.encode()))
        if arc.timing_type == "three_state_disable":
            run = characterise.disable_measure(pool, setup, arc, edge)
            quantities = ("delay",)
        else:
            run = characterise.table_measure(pool, setup, arc, edge)
            quantities = ("delay", "transition")
        measured = run([(slew, load) for slew, load, _ in points])
        shift = written[f"{edge}_capacitance"]
        for quantity in quantities:
            key = (arc.timing_type, arc.related, QUANTITY[(quantity, edge)])
            if key not in written["tables"]:
                raise UnseenError(f"{label}: the written library has no {key[2]} table")
            table = written["tables"][key]
            for slew, load, tag in points:
                index = load if arc.timing_type == "three_state_disable" else load + shift
                model = table.lookup(slew, index)
                reference = measured[(slew, load)][quantity]
                rows.append({
                    "cell": result["cell"], "corner": result["corner"], "timing_type": arc.timing_type,
                    "edge": edge, "quantity": quantity, "tag": tag, "slew_ns": slew, "load_ext_pf": load,
                    "ngspice_ns": reference, "table_ns": model,
                    "error_pct": 100 * (model - reference) / reference if reference else math.inf,
                    "ratio": tables.error_ratio(reference, model, PCT, PS),
                })
    if not rows:
        raise UnseenError(f"{result['cell']} at {result['corner']}: no unseen point was measured")
    return rows


def worst_by_arc(rows):
    """Worst row of each cell, corner and timing type, over edges and quantities."""
    if not rows:
        raise UnseenError("no unseen point to judge")
    worst = {}
    for row in rows:
        if row["ratio"] is None or not math.isfinite(row["ratio"]):
            raise UnseenError(f"unseen point without an error: {row}")
        key = (row["cell"], row["corner"], row["timing_type"])
        if key not in worst or row["ratio"] > worst[key]["ratio"]:
            worst[key] = row
    return worst


def misses(rows):
    return {key: row for key, row in worst_by_arc(rows).items() if row["ratio"] > 1 + tables.RATIO_SLACK}
