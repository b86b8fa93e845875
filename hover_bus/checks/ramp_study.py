import sys
from concurrent.futures import ThreadPoolExecutor

from .. import arguments
from .. import characterise
from .. import interrupt
from .. import kit as kitmod
from .. import layout
from .. import measure
from ..errors import HoverBusError, failed
from ..files import write_text
from ..pool import Pool
from . import equivalence

KIT = "hd"
CORNER = "tt_025C_1v80"
CELLS = ("ebufn_1", "einvp_2")
OLD_RAMP = measure.CHARGE_RAMP


class StudyError(HoverBusError):
    pass


def study_set(grid):
    """Slews and external loads at the first, middle and last index of each enable table."""
    cases = []
    for entry in grid["tables"]:
        if entry["timing_type"] != "three_state_enable":
            continue
        slews, loads = entry["slews"], entry["loads_ext"]
        picks = lambda axis: [axis[0], axis[len(axis) // 2], axis[-1]]
        cases += [equivalence.Case(entry["edge"], a_off, slew, load, "study")
                  for a_off in equivalence.STATES for slew in picks(slews) for load in picks(loads)]
    return cases


# candidate rules of the cell's own edge: (name, slew index, load index) of the enable table
OWN_EDGES = (
    ("enable transition at the grid's middle", "middle", "middle"),
    ("enable transition at the middle slew and first load", "middle", "first"),
    ("enable transition at the first slew and middle load", "first", "middle"),
)
EXTRA_RAMPS = (100e-12, 120e-12, 140e-12, 160e-12, 200e-12)


def _at(axis, where):
    return axis[0] if where == "first" else axis[len(axis) // 2]


def own_transitions(pool, setup, grid):
    """Transition (s) of the enable arc at the grid points of OWN_EDGES, per rule and edge."""
    found = {}
    for entry in grid["tables"]:
        if entry["timing_type"] != "three_state_enable":
            continue
        for name, slew, load in OWN_EDGES:
            point = (_at(entry["slews"], slew), _at(entry["loads_ext"], load))
            (_, transition), = equivalence.lumped_runs(pool, setup, entry["edge"], [point])
            found.setdefault(name, {})[entry["edge"]] = transition
    return found


def candidates(setup, ramps, transitions):
    """Full-swing time of each candidate rule, per edge."""
    fixed = sorted(set(ramps) | set(EXTRA_RAMPS) | {OLD_RAMP})
    found = {f"fixed {ramp * 1e12:.0f} ps": {edge: ramp for edge in equivalence.EDGES} for ramp in fixed}
    for name, edges in transitions.items():
        found[name] = {edge: setup.header.full_swing(transition, edge) for edge, transition in edges.items()}
    return found


def charges_at(pool, setup, times):
    """Threshold charge of Z per state and edge at the full-swing time each edge is given."""
    plan = sorted({ramp for ramp in times.values()})
    measured = characterise.ramp_charges(pool, setup, plan)
    found = {}
    for state, edges in measured.items():
        for edge, rows in edges.items():
            found[(state, edge)] = next(row["threshold"] for row in rows if row["ramp"] == times[edge])
    return found


def study_cell(pool, short, bound):
    setup = characterise.setup_for(KIT, short, CORNER)
    grid = characterise.read_grid(layout.grid(KIT, CORNER, short), cell=setup.cell.name, corner=CORNER)
    ramps = characterise.ramp_times(setup.header)
    table = characterise.ramp_charges(pool, setup, ramps + [OLD_RAMP])
    rules = candidates(setup, ramps, own_transitions(pool, setup, grid))
    values = {name: charges_at(pool, setup, times) for name, times in rules.items()}
    cases = study_set(grid)
    bus = equivalence.bus_runs(pool, setup, cases)

    def one(case):
        state = f"A={case.a_off}"
        high = equivalence.BRACKET * max(row["threshold"] for row in table[state][case.edge])
        lumped = equivalence.lumped_equivalent(pool, setup, case, bus[case][0], high)
        errors = {}
        for name in rules:
            value = values[name][(state, case.edge)]
            (result,) = equivalence.lumped_runs(pool, setup, case.edge, [(case.slew, case.load + equivalence.COUNT * value)])
            errors[name] = {"value": value, **equivalence.compare(bus[case], result, bound)}
        return {"cell": setup.cell.name, "corner": CORNER, "edge": case.edge, "a_off": case.a_off,
                "slew": case.slew, "load_ext": case.load, "bus_delay": bus[case][0], "bus_slew": bus[case][1],
                "equivalent": lumped, "rules": errors}

    with ThreadPoolExecutor(max_workers=len(cases)) as runner:
        rows = list(runner.map(one, cases))
    return {"cell": setup.cell.name, "ramps": ramps, "table": table,
            "rules": {name: times for name, times in rules.items()}, "rows": rows}


# the cases of design review R16, with the project's own decks
REPRODUCED = (("einvp_2", 1, "fall"), ("einvp_2", 0, "fall"), ("ebufn_1", 1, "fall"), ("ebufn_1", 0, "rise"),
              ("einvp_2", 0, "rise"))
REPRODUCED_SLEWS = (10e-12, 200e-12)
REPRODUCED_LOADS = (2e-15, 20e-15)
REPRODUCED_RAMPS = (10e-9, 1e-9, 100e-12)


def reproduce(pool, bound):
    rows = []
    for short in sorted({short for short, _, _ in REPRODUCED}):
        setup = characterise.setup_for(KIT, short, CORNER)
        table = characterise.ramp_charges(pool, setup, list(REPRODUCED_RAMPS))
        cases = [equivalence.Case(edge, a_off, slew, load, "R16")
                 for name, a_off, edge in REPRODUCED if name == short
                 for slew in REPRODUCED_SLEWS for load in REPRODUCED_LOADS]
        bus = equivalence.bus_runs(pool, setup, cases)

        def one(case):
            rows_of_state = table[f"A={case.a_off}"][case.edge]
            charges = {row["ramp"]: row["threshold"] for row in rows_of_state}
            high = equivalence.BRACKET * max(charges.values())
            lumped = equivalence.lumped_equivalent(pool, setup, case, bus[case][0], high)
            (at_lumped,) = equivalence.lumped_runs(pool, setup, case.edge, [(case.slew, case.load + equivalence.COUNT * lumped)])
            (slowest,) = equivalence.lumped_runs(
                pool, setup, case.edge, [(case.slew, case.load + equivalence.COUNT * charges[REPRODUCED_RAMPS[0]])])
            return {"cell": setup.cell.name, "edge": case.edge, "a_off": case.a_off, "slew": case.slew,
                    "load_ext": case.load, "bus_delay": bus[case][0], "bus_slew": bus[case][1],
                    "equivalent": lumped, "delay_at_equivalent": at_lumped[0], "slew_at_equivalent": at_lumped[1],
                    "charges": charges, "slowest": equivalence.compare(bus[case], slowest, bound)}

        with ThreadPoolExecutor(max_workers=len(cases)) as runner:
            rows += list(runner.map(one, cases))
    return rows


def choose(studies):
    """Worst delay error of each rule over every study row, and the rule with the least."""
    worst = {}
    for study in studies:
        for row in study["rows"]:
            for name, figure in row["rules"].items():
                if name not in worst or figure["ratio"] > worst[name]["ratio"]:
                    worst[name] = {**figure, "row": row}
    if not worst:
        raise StudyError("no study row to choose a rule on")
    best = min(worst, key=lambda name: worst[name]["ratio"])
    return best, worst


def _ps(value):
    return f"{value * 1e12:.1f}"


def _ff(value):
    return f"{value * 1e15:.3f}"


def page(data, command):
    chosen = data["chosen"]
    worst = data["worst"]
    lines = [
        "# Reference ramp of the Z capacitance",
        "",
        f"Generated by `python -m hover_bus.checks.ramp_study` from the run `{command}`. Do not edit.",
        "",
        "The written `rise_capacitance` and `fall_capacitance` of Z are the threshold charge under a ramp of one"
        " full-swing time, the reference ramp, which one rule sets for every cell, kit and corner. The rule was chosen"
        f" on the study set below: the two hd cells at {CORNER}, the slews and external loads at the first, middle and"
        " last index of each enable table, both edges of Z and both states of A of the disabled drivers. Each case is"
        f" one enabled driver and {equivalence.COUNT} disabled drivers of the same cell on one node in ngspice, and the"
        f" lumped equivalent is the capacitance that, put {equivalence.COUNT} times on the enabled driver alone, gives"
        " the bus's enable delay. It is found by splitting the bracket from 0 to twice the largest threshold charge"
        f" of the ramp table into {equivalence.PARTS} parts a round for {equivalence.ROUNDS} rounds, and closing the last"
        " interval by a straight line.",
        "",
        f"The rule chosen is **{chosen}** (worst delay error {worst[chosen]['error_pct']:+.2f}%,"
        f" {worst[chosen]['error'] * 1e12:+.2f} ps, {worst[chosen]['ratio']:.2f} of the bound on the study set)."
        " The bus-equivalence gate runs on a check set drawn off the grid, which this choice never used.",
        "",
        "The candidates were tried in two rounds. The first held the ramp times of the charge table, the 10 ns ramp of"
        " the earlier libraries and the rule of the cell's enable transition at the grid's middle, and none of them held"
        " the bound on every case. The fixed times from 100 to 200 ps and the two other rules of the cell's own edge were"
        " added in the second round.",
        "",
        "## Candidates",
        "",
        "| rule | full swing, rise / fall, per cell (ps) | worst delay error | worst error (ps) | share of bound | at |",
        "|---|---|---|---|---|---|",
    ]
    for name, figure in sorted(worst.items(), key=lambda item: item[1]["ratio"]):
        swings = "; ".join(f"{study['cell'].split('__')[1]} {_ps(study['rules'][name]['rise'])} / {_ps(study['rules'][name]['fall'])}"
                           for study in data["studies"])
        row = figure["row"]
        at = f"{row['cell'].split('__')[1]} Z {row['edge']} A={row['a_off']} {_ps(row['slew'])} ps {_ff(row['load_ext'])} fF"
        lines.append(f"| {name} | {swings} | {figure['error_pct']:+.2f}% | {figure['error'] * 1e12:+.2f} | {figure['ratio']:.2f} | {at} |")
    lines += [
        "",
        "## Study set",
        "",
        f"The written value and error columns are those of the chosen rule, {chosen}.",
        "",
        "| cell | Z edge | A | slew (ps) | external load (fF) | bus delay (ps) | bus slew (ps) | lumped equivalent (fF)"
        " | written value (fF) | delay error | lumped slew (ps) |",
        "|---|---|---|---|---|---|---|---|---|---|---|",
    ]
    for study in data["studies"]:
        for row in study["rows"]:
            figure = row["rules"][chosen]
            lines.append(
                f"| {row['cell'].split('__')[1]} | {row['edge']} | {row['a_off']} | {_ps(row['slew'])} | {_ff(row['load_ext'])}"
                f" | {_ps(row['bus_delay'])} | {_ps(row['bus_slew'])} | {_ff(row['equivalent'])} | {_ff(figure['value'])}"
                f" | {figure['error_pct']:+.2f}% | {_ps(figure['lumped_slew'])} |")
    lines += [
        "",
        "## Cases of design review R16",
        "",
        "The cases of the review's scratch run, measured again with the project's decks. The threshold charge is under"
        " ramps of 10 ns, 1 ns and 100 ps full swing, and the error is that of the bus delay with three lumped"
        " capacitors of the 10 ns value. The last two columns give the bus slew and the slew of the lumped driver at the"
        " lumped equivalent, 20% to 80%.",
        "",
        "| cell | A | Z edge | slew (ps) | external load (fF) | bus delay (ps) | lumped equivalent (fF)"
        " | threshold charge, 10 ns / 1 ns / 100 ps (fF) | error with the 10 ns value | bus slew (ps) | lumped slew (ps) |",
        "|---|---|---|---|---|---|---|---|---|---|---|",
    ]
    for row in data["reproduced"]:
        charges = row["charges"]
        ramps = sorted(charges, key=float, reverse=True)
        lines.append(
            f"| {row['cell'].split('__')[1]} | {row['a_off']} | {row['edge']} | {_ps(row['slew'])} | {row['load_ext'] * 1e15:.0f}"
            f" | {_ps(row['bus_delay'])} | {_ff(row['equivalent'])} | {' / '.join(f'{charges[ramp] * 1e15:.2f}' for ramp in ramps)}"
            f" | {row['slowest']['error_pct']:+.1f}% | {_ps(row['bus_slew'])} | {_ps(row['slew_at_equivalent'])} |")
    lines.append("")
    return "\n".join(lines)


@interrupt.guard("ramp_study")
def main(argv=None):
    parser = arguments.Parser(prog="python -m hover_bus.checks.ramp_study")
    arguments.add_jobs(parser)
    parser.add_argument("--page", help="write the results page here")
    parser.add_argument("--command", default="make study", help="the run that made the figures, as the page names it")
    options = parser.parse_args(argv)
    try:
        arguments.announce(options.jobs)
        bound = kitmod.bound(KIT)

        # the cases run in threads, so their ngspice runs must share the -j workers of one executor
        with interrupt.processes(options.jobs) as executor:
            pool = Pool(layout.CACHE, layout.RUNS, workers=options.jobs, executor=executor, name=f"{KIT} ramp study")
            reproduced = reproduce(pool, bound)
            studies = [study_cell(pool, short, bound) for short in CELLS]
        best, worst = choose(studies)
        characterise.write_json(layout.char_dir(KIT) / "ramp_study.json",
                                {"reproduced": reproduced, "studies": studies, "chosen": best, "worst": worst})
        for name, figure in sorted(worst.items(), key=lambda item: item[1]["ratio"]):
            print(f"{name:40} worst {figure['error_pct']:+7.2f}% {figure['error'] * 1e12:+7.2f} ps  ratio {figure['ratio']:.3f}")
        print(f"chosen: {best}")
        written = f"fixed {characterise.REFERENCE_RAMP * 1e12:.0f} ps"
        if best != written:
            raise StudyError(f"the study chooses {best}, the libraries are written with {written}")
        if options.page:
            data = {"reproduced": reproduced, "studies": studies, "chosen": best, "worst": worst}
            write_text(options.page, page(data, options.command))
    except HoverBusError as problem:
        return failed(problem)
    return 0


if __name__ == "__main__":
    sys.exit(main())
