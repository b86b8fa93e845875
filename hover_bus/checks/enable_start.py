import argparse
import json
import math
import sys
from dataclasses import dataclass
from pathlib import Path

from .. import cells as cellmod
from .. import characterise
from .. import kit as kitmod
from .. import measure
from ..pool import Job, Pool
from .. import layout
from ..errors import HoverBusError, message

CORNER = "ss_125C_1v60"
SLEW_NS = 0.01
LOAD_COUNT = 2
PULL_NS = (0.0005, 0.0015)
PULLED_TOLERANCE = 0.01



class EnableStartError(HoverBusError):
    pass


# loads

def first_loads(kit, corner, short, count=LOAD_COUNT, places=None):
    """The first external loads of each enable table, from the run's results or else the committed grid."""
    places = places or (layout.result(kit, corner, short), layout.grid(kit, corner, short))
    for path in map(Path, places):
        if not path.is_file():
            continue
        try:
            entries = [entry for entry in json.loads(path.read_text())["tables"]
                       if entry["timing_type"] == "three_state_enable"]
            loads = {entry["edge"]: [float(load) for load in entry["loads_ext"][:count]] for entry in entries}
        except (json.JSONDecodeError, KeyError, TypeError, ValueError) as problem:
            raise EnableStartError(f"{path} cannot be read as a grid: {problem}") from None
        if set(loads) != {"rise", "fall"} or any(len(row) != count for row in loads.values()):
            raise EnableStartError(f"{path}: the enable tables do not give {count} loads for both edges")
        for edge, row in loads.items():
            if not math.isclose(row[0], measure.FIRST_LOAD_PF, rel_tol=1e-9):
                raise EnableStartError(f"{path}: the {edge} enable grid starts at {row[0]} pF, not {measure.FIRST_LOAD_PF}")
        return loads, path
    raise EnableStartError(f"no results or committed grid for {kit} {short} at {corner}")


# decks

def pull_job(setup, arc, out_edge, loads, slew=SLEW_NS):
    """Enable delays at `loads` with Z floating at the operating point and pulled to its starting rail."""
    cell = setup.cell
    pin = cell.enable
    in_edge = arc.enable_edge
    side_value = cellmod.a_for_output(cell, 1 if out_edge == "rise" else 0)
    start_level, end_level = (0.0, setup.vdd) if in_edge == "rise" else (setup.vdd, 0.0)
    z_start = 0.0 if out_edge == "rise" else setup.vdd
    release = measure.START_NS - measure.HOLD_RELEASE_NS
    ramp = setup.header.full_swing(slew, in_edge)
    spice = measure.spice

    lines, expect = [], []
    for index, load in enumerate(loads):
        if not (slew > 0 and load > 0):
            raise EnableStartError(f"{setup.label(pin, out_edge)}: slew {slew} and load {load} must be positive")
        lines += [
            f"alter @vin[pulse] = [ {spice(start_level)} {spice(end_level)} {measure.START_NS}n {spice(ramp)}n {spice(ramp)}n 1 2 ]",
            f"alter cload = {spice(load * 1e-12)}",
            measure.tran_line(measure.START_NS + ramp + measure.settle_ns(load)),
            *measure.delay_lines(setup, index, pin, in_edge, out_edge),
            "meas tran m_float find v(z) at=0",
            f"meas tran m_pulled find v(z) at={spice(release)}n",
            f'echo "p{index}_float = $&m_float"',
            f'echo "p{index}_pulled = $&m_pulled"',
            "destroy all",
        ]
        expect += [f"p{index}_delay", f"p{index}_transition", f"p{index}_float", f"p{index}_pulled"]
    text = measure.render(
        "enable_pull.sp", common=setup.common(), cell=cell.name, corner=setup.corner.name, pin=pin.lower(),
        side="a", side_level=spice(setup.level(side_value)), start=f"{measure.START_NS}n",
        points="\n".join(lines), z_start=spice(z_start),
        pull=f"{spice(PULL_NS[0])}n", pulled=f"{spice(PULL_NS[1])}n",
        release=f"{spice(release)}n", released=f"{spice(release + 0.001)}n",
        **{"from": spice(start_level), "to": spice(end_level)},
    )
    return Job(text, tuple(expect), setup.label(f"{pin}-Z", "three_state_enable", out_edge, "short pull", f"{len(loads)} points"))


def read_pull(setup, values, out_edge, count, label=""):
    z_start = 0.0 if out_edge == "rise" else setup.vdd
    found = []
    for index in range(count):
        pulled = values[f"p{index}_pulled"]
        if abs(pulled - z_start) > PULLED_TOLERANCE * setup.vdd:
            raise EnableStartError(f"{label}: Z is at {pulled:.4g} V at the release, not at its starting rail {z_start:g} V")
        found.append({"delay": values[f"p{index}_delay"] * 1e9, "transition": values[f"p{index}_transition"] * 1e9,
                      "float": values[f"p{index}_float"]})
    return found


# gap

def gap_ps(steady_ns, pull_ns, where=""):
    """Steady-state start minus short-pull start, in ps."""
    for name, value in (("steady-state", steady_ns), ("short-pull", pull_ns)):
        if value is None or not math.isfinite(value):
            raise EnableStartError(f"{where}: the {name} value is missing or not a number ({value!r})")
    return (steady_ns - pull_ns) * 1e3


def gaps(steady, pull):
    """Gap at each point that both starts measured; a point measured by one start alone fails."""
    if not steady or not pull:
        raise EnableStartError("no point to take a gap at")
    unmatched = set(steady) ^ set(pull)
    if unmatched:
        raise EnableStartError(f"measured from one start only: {sorted(map(str, unmatched))}")
    return {point: gap_ps(steady[point], pull[point], str(point)) for point in steady}


def largest(rows, key="gap_ps"):
    """The row whose gap is largest in magnitude, sign kept."""
    if not rows:
        raise EnableStartError("no gap to pick from")
    for row in rows:
        value = row.get(key)
        if value is None or not math.isfinite(value):
            raise EnableStartError(f"a row has no {key}: {row}")
    return max(rows, key=lambda row: abs(row[key]))


# both starts for one cell

def measure_cell(pool, setup, loads, slew=SLEW_NS):
    arc = next(arc for arc in cellmod.arcs(setup.cell) if arc.timing_type == "three_state_enable")
    plan = [edge for edge in ("rise", "fall") if edge in loads]
    if not plan or set(loads) - set(plan):
        raise EnableStartError(f"loads must be given by edge, rise or fall: {loads}")
    jobs = []
    for edge in plan:
        points = [(slew, load) for load in loads[edge]]
        jobs += [measure.table_job(setup, arc, edge, points), pull_job(setup, arc, edge, loads[edge], slew)]
    results = pool.run(jobs)

    rows = []
    for number, edge in enumerate(plan):
        count = len(loads[edge])
        held = [(delay * 1e9, transition * 1e9) for delay, transition in measure.read_table(results[2 * number], count)]
        pulled = read_pull(setup, results[2 * number + 1], edge, count, jobs[2 * number + 1].label)
        delays = gaps({load: delay for load, (delay, _) in zip(loads[edge], held)},
                      {load: point["delay"] for load, point in zip(loads[edge], pulled)})
        transitions = gaps({load: transition for load, (_, transition) in zip(loads[edge], held)},
                           {load: point["transition"] for load, point in zip(loads[edge], pulled)})
        for load, (delay, transition), point in zip(loads[edge], held, pulled):
            rows.append({
                "cell": setup.cell.name, "corner": setup.corner.name, "edge": edge, "slew_ns": slew, "load_ext_pf": load,
                "steady_ps": delay * 1e3, "pull_ps": point["delay"] * 1e3, "gap_ps": delays[load],
                "steady_transition_ps": transition * 1e3, "pull_transition_ps": point["transition"] * 1e3,
                "transition_gap_ps": transitions[load], "z_float_v": point["float"],
            })
    return rows


def report(rows):
    lines = [f"{'cell':26} {'edge':4} {'load fF':>8} {'steady ps':>10} {'pull ps':>8} {'gap ps':>7}"
             f" {'transition gap ps':>18} {'Z float V':>10}"]
    for row in rows:
        lines.append(f"{row['cell']:26} {row['edge']:4} {row['load_ext_pf'] * 1e3:8.3f} {row['steady_ps']:10.2f}"
                     f" {row['pull_ps']:8.2f} {row['gap_ps']:+7.2f} {row['transition_gap_ps']:+18.2f} {row['z_float_v']:10.4f}")
    for name in dict.fromkeys(row["cell"] for row in rows):
        worst = largest([row for row in rows if row["cell"] == name])
        lines.append(f"largest gap {name}: {worst['gap_ps']:+.2f} ps ({worst['edge']}, {worst['load_ext_pf'] * 1e3:.3f} fF)")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m hover_bus.checks.enable_start")
    parser.add_argument("--kit", default="hd", choices=sorted(kitmod.KITS))
    parser.add_argument("--corner", default=CORNER)
    parser.add_argument("--cells", default=",".join(cellmod.DEFAULT_CELLS), help="comma-separated short names")
    parser.add_argument("--netlist", help="netlist holding the cells (default: build/extracted/CELL.spice)")
    parser.add_argument("-j", "--jobs", type=int, default=2, help="ngspice workers")
    options = parser.parse_args(argv)
    pool = Pool(layout.CACHE, layout.RUNS / "enable_start", workers=options.jobs)
    rows = []
    try:
        for short in [item for item in options.cells.split(",") if item]:
            setup = characterise.setup_for(options.kit, short, options.corner)
            if options.netlist:
                setup = measure.Setup(setup.cell, setup.corner, setup.header, Path(options.netlist).resolve())
            loads, source = first_loads(options.kit, options.corner, short)
            print(f"enable_start: {short} loads from {source.relative_to(layout.ROOT)}", file=sys.stderr)
            rows += measure_cell(pool, setup, loads)
    except HoverBusError as problem:
        print(message(problem), file=sys.stderr)
        return 2
    print(report(rows))
    return 0


if __name__ == "__main__":
    sys.exit(main())


# start as signoff's logged enable decks make it

@dataclass(frozen=True)
class Sequence:
    """Times in ns and pull conductance in S of an enable run that starts from a driven, disabled and pulled Z."""
    disable: float
    disabled: float
    pull: float
    pull_on: float
    release: float
    released: float
    edge: float
    siemens: float


# copied from signoff's logged deck for sky130_fd_sc_hd__einvp_2/ss_125C_1v60 TE to Z falling, slew 466.5 ps, 2.919 fF
EINVP_2_SS_FALL = Sequence(1.9583333, 2.0416667, 2.4312, 2.4624, 3.9288, 3.96, 4.3887723, 0.000176296831)


def reenable_job(setup, arc, out_edge, slew, load_pf, sequence):
    cell = setup.cell
    enabled = cellmod.enabled_state(cell)
    side_value = cellmod.a_for_output(cell, 1 if out_edge == "rise" else 0)
    z_start = 0.0 if out_edge == "rise" else setup.vdd
    ramp = setup.header.full_swing(slew, arc.enable_edge)
    lines = measure.delay_lines(setup, 0, cell.enable, arc.enable_edge, out_edge)
    lines = [line.replace(" rise=1", f" rise=1 td={sequence.released}n", 1).replace(" fall=1", f" fall=1 td={sequence.released}n", 1)
             if line.startswith("meas") else line for line in lines]
    text = measure.render(
        "enable_reenable.sp", common=setup.common(), cell=cell.name, corner=setup.corner.name, pin=cell.enable.lower(),
        on=measure.spice(setup.level(enabled)), off=measure.spice(setup.level(1 - enabled)),
        disable=f"{sequence.disable}n", disabled=f"{sequence.disabled}n", edge=f"{sequence.edge}n",
        edge_end=f"{measure.spice(sequence.edge + ramp)}n", side="a", side_level=measure.spice(setup.level(side_value)),
        load=measure.spice(load_pf * 1e-12), pull=f"{sequence.pull}n", pull_on=f"{sequence.pull_on}n",
        release=f"{sequence.release}n", released=f"{sequence.released}n", siemens=measure.spice(sequence.siemens),
        z_start=measure.spice(z_start), stop=measure.stop_time(sequence.edge + ramp + 3.0),
        measure="\n".join(lines),
    )
    return Job(text, ("p0_delay", "p0_transition"), setup.label(f"{cell.enable}-Z", "signoff start", out_edge, slew, load_pf))
