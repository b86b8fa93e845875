import json
import math
import sys
from pathlib import Path

from .. import arguments
from .. import cells as cellmod
from .. import characterise
from .. import interrupt
from .. import kit as kitmod
from .. import measure
from ..pool import Pool
from .. import layout
from ..errors import HoverBusError, failed

CORNER = "ss_125C_1v60"
SLEW = 0.01e-9
LOAD_COUNT = 2
PULL = measure.Pull(0.0005e-9, 0.0015e-9)
PULLED_TOLERANCE = 0.01

# copied from signoff's logged deck for sky130_fd_sc_hd__einvp_2/ss_125C_1v60, TE to Z falling at 466.5 ps and 2.919 fF
EINVP_2_SS_FALL = measure.Sequence(1.9583333e-9, 2.0416667e-9, 2.4312e-9, 2.4624e-9, 3.9288e-9, 3.96e-9, 4.3887723e-9,
                                   0.000176296831)

# a run's results hold farads, a committed grid pF
RESULT = "result"
GRID = "grid"


class EnableStartError(HoverBusError):
    pass


# loads

def first_loads(kit, corner, short, count=LOAD_COUNT, places=None):
    """The first external loads of each enable table, from the run's results or else the committed grid."""
    places = places or ((layout.result(kit, corner, short), RESULT), (layout.grid(kit, corner, short), GRID))
    for path, kind in places:
        path = Path(path)
        if not path.is_file():
            continue
        if kind not in (RESULT, GRID):
            raise EnableStartError(f"{path}: unknown kind of file {kind!r}")
        scale = 1.0 if kind == RESULT else kitmod.CAPACITANCE_UNIT
        try:
            entries = [entry for entry in json.loads(path.read_text())["tables"]
                       if entry["timing_type"] == "three_state_enable"]
            loads = {entry["edge"]: [float(load) * scale for load in entry["loads_ext"][:count]] for entry in entries}
        except (json.JSONDecodeError, KeyError, TypeError, ValueError) as problem:
            raise EnableStartError(f"{path} cannot be read as a grid: {problem}") from None
        if set(loads) != {"rise", "fall"} or any(len(row) != count for row in loads.values()):
            raise EnableStartError(f"{path}: the enable tables do not give {count} loads for both edges")
        for edge, row in loads.items():
            if not math.isclose(row[0], measure.FIRST_LOAD, rel_tol=1e-9):
                raise EnableStartError(f"{path}: the {edge} enable grid starts at {row[0] * 1e15:.6g} fF, "
                                       f"not {measure.FIRST_LOAD * 1e15:g} fF")
        return loads, path
    raise EnableStartError(f"no results or committed grid for {kit} {short} at {corner}")


# short pull

def read_pull(setup, values, out_edge, count, label=""):
    z_start = 0.0 if out_edge == "rise" else setup.vdd
    found = []
    for index in range(1, count + 1):
        pulled = values[f"p{index}_release"]
        if abs(pulled - z_start) > PULLED_TOLERANCE * setup.vdd:
            raise EnableStartError(f"{label}: Z is at {pulled:.4g} V at the release, not at its starting rail {z_start:g} V")
        found.append({"delay": values[f"p{index}_delay"], "transition": values[f"p{index}_transition"],
                      "float": values[f"p{index}_initial"]})
    return found


# gap

def gap(steady, pull, where=""):
    """Steady-state start minus short-pull start."""
    for name, value in (("steady-state", steady), ("short-pull", pull)):
        if value is None or not math.isfinite(value):
            raise EnableStartError(f"{where}: the {name} value is missing or not a number ({value!r})")
    return steady - pull


def gaps(steady, pull):
    """Gap at each point that both starts measured; a point measured by one start alone fails."""
    if not steady or not pull:
        raise EnableStartError("no point to take a gap at")
    unmatched = set(steady) ^ set(pull)
    if unmatched:
        raise EnableStartError(f"measured from one start only: {sorted(map(str, unmatched))}")
    return {point: gap(steady[point], pull[point], str(point)) for point in steady}


def largest(rows, key="gap"):
    """The row whose gap is largest in magnitude, sign kept."""
    if not rows:
        raise EnableStartError("no gap to pick from")
    for row in rows:
        value = row.get(key)
        if value is None or not math.isfinite(value):
            raise EnableStartError(f"a row has no {key}: {row}")
    return max(rows, key=lambda row: abs(row[key]))


# both starts for one cell

def measure_cell(pool, setup, loads, slew=SLEW):
    arc = next(arc for arc in cellmod.arcs(setup.cell) if arc.timing_type == "three_state_enable")
    plan = [edge for edge in ("rise", "fall") if edge in loads]
    if not plan or set(loads) - set(plan):
        raise EnableStartError(f"loads must be given by edge, rise or fall: {loads}")
    jobs = []
    for edge in plan:
        points = [(slew, load) for load in loads[edge]]
        jobs += [measure.enable_job(setup, arc, edge, points), measure.enable_job(setup, arc, edge, points, PULL)]
    results = pool.run(jobs)

    rows = []
    for number, edge in enumerate(plan):
        count = len(loads[edge])
        held = measure.read_table(results[2 * number], count)
        pulled = read_pull(setup, results[2 * number + 1], edge, count, jobs[2 * number + 1].label)
        delays = gaps({load: delay for load, (delay, _) in zip(loads[edge], held)},
                      {load: point["delay"] for load, point in zip(loads[edge], pulled)})
        transitions = gaps({load: transition for load, (_, transition) in zip(loads[edge], held)},
                           {load: point["transition"] for load, point in zip(loads[edge], pulled)})
        for load, (delay, transition), point in zip(loads[edge], held, pulled):
            rows.append({
                "cell": setup.cell.name, "corner": setup.corner.name, "edge": edge, "slew": slew, "load": load,
                "steady": delay, "pull": point["delay"], "gap": delays[load],
                "steady_transition": transition, "pull_transition": point["transition"],
                "transition_gap": transitions[load], "z_float": point["float"],
            })
    return rows


def report(rows):
    lines = [f"{'cell':26} {'edge':4} {'load fF':>8} {'steady ps':>10} {'pull ps':>8} {'gap ps':>7}"
             f" {'transition gap ps':>18} {'Z float V':>10}"]
    for row in rows:
        lines.append(f"{row['cell']:26} {row['edge']:4} {row['load'] * 1e15:8.3f} {row['steady'] * 1e12:10.2f}"
                     f" {row['pull'] * 1e12:8.2f} {row['gap'] * 1e12:+7.2f} {row['transition_gap'] * 1e12:+18.2f}"
                     f" {row['z_float']:10.4f}")
    for name in dict.fromkeys(row["cell"] for row in rows):
        worst = largest([row for row in rows if row["cell"] == name])
        lines.append(f"largest gap {name}: {worst['gap'] * 1e12:+.2f} ps ({worst['edge']}, {worst['load'] * 1e15:.3f} fF)")
    return "\n".join(lines)


@interrupt.guard("enable_start")
def main(argv=None):
    parser = arguments.Parser(prog="python -m hover_bus.checks.enable_start")
    arguments.add_kit(parser)
    parser.add_argument("--corner", default=CORNER)
    parser.add_argument("--cells", default=",".join(cellmod.DEFAULT_CELLS), help="comma-separated short names")
    parser.add_argument("--netlist", help="netlist holding the cells (default: build/extracted/CELL.spice)")
    arguments.add_jobs(parser)
    options = parser.parse_args(argv)
    shorts = [item for item in options.cells.split(",") if item]
    pool = Pool(layout.CACHE, layout.RUNS / "enable_start", workers=options.jobs)
    rows = []
    try:
        arguments.built(options.kit, shorts)
        arguments.announce(options.jobs)
        for short in shorts:
            setup = characterise.setup_for(options.kit, short, options.corner)
            if options.netlist:
                setup = measure.Setup(setup.cell, setup.corner, setup.header, Path(options.netlist).resolve())
            loads, source = first_loads(options.kit, options.corner, short)
            print(f"enable_start: {short} loads from {source.relative_to(layout.ROOT)}", file=sys.stderr)
            rows += measure_cell(pool, setup, loads)
    except HoverBusError as problem:
        return failed(problem)
    print(report(rows))
    return 0


if __name__ == "__main__":
    sys.exit(main())

