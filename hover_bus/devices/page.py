import sys
from collections import defaultdict

from .. import arguments, interrupt, layout
from ..errors import HoverBusError, failed, read_json
from ..files import write_text
from ..pool import Pool
from . import playback, showmod

CARDS = layout.MODEL_CASES


class PageError(HoverBusError):
    pass


def _rows(path, what):
    rows = read_json(path, PageError, f"; make devices writes the {what}")
    if not isinstance(rows, list) or not rows:
        raise PageError(f"{path} holds no rows")
    return rows


def _microns(value):
    return f"{value * 1e6:.6g}"


def _span(limits):
    if limits is None:
        return "none"
    lmin, lmax, wmin, wmax = limits
    return f"[{_microns(lmin)}, {_microns(lmax)}) x [{_microns(wmin)}, {_microns(wmax)})"


def bins_section(rows):
    agree = sum(row["agree"] for row in rows)
    # cell rows are named "SHORT DEVICE", edge cases after their wrapper
    edges = [row for row in rows if row["case"].split()[0] in {wrapper.split("__")[-1] for wrapper in showmod.EDGE_WRAPPERS}]
    cells = [row for row in rows if row not in edges]
    lines = ["## Bin choice", "",
             f"{agree} of {len(rows)} cases take the bin that ngspice's `showmod` prints ({len(cells)} cell "
             f"transistors at the three corners, {len(edges)} edge cases at tt_025C_1v80). A bin is named by "
             "its L and W ranges in microns.", "",
             "| transistor | corners | l (um) | w (um) | evaluator | ngspice | agree |", "|---|---|---|---|---|---|---|"]
    grouped = defaultdict(list)
    for row in cells:
        grouped[(row["case"], row["l"], row["w"], _span(row["evaluator"]), _span(row["ngspice"]), row["agree"])].append(
            row["corner"])
    for (case, length, width, mine, theirs, same), corners in grouped.items():
        lines.append(f"| {case} | {len(corners)} | {length:g} | {width:g} | {mine} | {theirs} | "
                     f"{'yes' if same else 'NO'} |")
    lines += ["", "Edge cases, grouped by edge and by the bin taken. A step is the size's offset from the edge, "
              "relative, or in nm; the finger cases give l, w and nf in microns.", "",
              "| wrapper | edge | bin | steps | cases | agree |", "|---|---|---|---|---|---|"]
    grouped = defaultdict(list)
    for row in edges:
        wrapper, *words = row["case"].split()
        if words and words[-1] == "rel":
            edge, step = " ".join(words[:-2]), words[-2]
        elif words and words[-1] == "nm":
            edge, step = " ".join(words[:-2]), f"{words[-2]} nm"
        elif words and words[-1] == "on":
            edge, step = " ".join(words[:-1]), "on"
        else:
            edge, step = "fingers", " ".join(words)
        grouped[(wrapper, edge, _span(row["ngspice"]))].append((step, row["agree"]))
    for (wrapper, edge, span), steps in grouped.items():
        agree = sum(same for _, same in steps)
        lines.append(f"| {wrapper} | {edge} | {span} | {', '.join(step for step, _ in steps)} | {len(steps)} | "
                     f"{agree} of {len(steps)} |")
    return lines


def overlap_section(rows):
    agree = sum(row["agree"] for row in rows)
    lines = ["## Overlap capacitance defaults", "",
             f"{agree} of {len(rows)} values agree with `showmod` within half a unit of its sixth printed digit. "
             "The cards are in `tests/cases/models/overlap.sp`.", "",
             "| card | parameter | given | evaluator (F/m) | ngspice (F/m) | agree |", "|---|---|---|---|---|---|"]
    for row in rows:
        lines.append(f"| {row['card']} | {row['parameter']} | {'yes' if row['given'] else 'no'} | "
                     f"{row['evaluator']:.6g} | {row['ngspice']:.6g} | {'yes' if row['agree'] else 'NO'} |")
    return lines


def vsat_section(binned, played):
    lines = ["## vsat example of the binning appendix", "",
             "The example of the BSIM3v3 Manual, Appendix D, at Leff 0.5 um and Weff 10 um. The binned cards "
             "are played back against a plain card with vsat 1.28e5 at vgs = vds = 1.8 V, and the last column is "
             "the relative difference of the drain current. A card with vsat 0.1% higher is given for scale.", "",
             "| card | binunit | evaluated vsat (m/s) | current against the plain card |", "|---|---|---|---|"]
    for name in showmod.VSAT_CARDS:
        entry = binned[f"vsat_{name}"]
        lines.append(f"| vsat_{name} | {entry['binunit']} | {entry['vsat']:.9g} | {played[name]:.3g} |")
    lines.append(f"| vsat_faster | | {binned['vsat_faster']['vsat']:.9g} | {played['faster']:.3g} |")
    lines += ["", f"The plain card draws {played['plain'] * 1e3:.6g} mA."]
    return lines


def _compared(row, scale):
    """The kit's and the flattened value in the page's unit, and the error; a flattened run that failed says so."""
    if row["flattened"] is None:
        return f"{row['reference'] * scale:.7g} | failed | failed"
    return f"{row['reference'] * scale:.7g} | {row['flattened'] * scale:.7g} | {100 * row['error']:.2e}%"


def playback_section(rows):
    currents = [row for row in rows if row["check"] == "current"]
    delays = [row for row in rows if row["check"] == "delay"]
    misses = sum(not row["passed"] for row in rows)
    lines = ["## Flattened-card playback", "",
             f"{len(rows) - misses} of {len(rows)} rows lie within {100 * playback.BOUND:g}%. Each current row is "
             "one transistor at one corner, with the largest error over its four bias points; the error is the "
             "flattened card's current less the kit's binned model's, over the latter.", "",
             "| cell | device | corner | worst bias | kit (uA) | flattened (uA) | error |", "|---|---|---|---|---|---|---|"]
    for row in currents:
        lines.append(f"| {row['cell']} | {row['name']} | {row['corner']} | {row['bias'] if row['error'] else '-'} | "
                     f"{_compared(row, 1e6)} |")
    slew = delays[0]["slew"] if delays else playback.SLEW
    load = delays[0]["load"] if delays else playback.LOAD
    lines += ["", f"A to Z delay of each cell at {slew * 1e12:g} ps and {load * 1e15:g} fF, enable asserted:", "",
              "| cell | corner | A edge | kit (ps) | flattened (ps) | error |", "|---|---|---|---|---|---|"]
    for row in delays:
        lines.append(f"| {row['cell']} | {row['corner']} | {row['edge']} | {_compared(row, 1e12)} |")
    return lines


def page(kit, command, pool):
    bins = _rows(layout.showmod(kit), "bin-choice rows")
    overlap = _rows(layout.overlap(kit), "overlap rows")
    played = _rows(layout.playback(kit), "playback rows")
    binned = showmod.vsat_binned(CARDS / "vsat.sp")
    vsat = showmod.vsat_playback(pool, CARDS / "vsat.sp")
    lines = [f"# Device evaluation of {kit}", "",
             f"Written by `python -m hover_bus.devices.page` from the rows of `{command}`. The evaluator "
             "(Method manual, section Device evaluator) is compared with ngspice 45 on the extracted hd ebufn_1 "
             "and einvp_2 at the three locked corners.", ""]
    for section in (bins_section(bins), overlap_section(overlap), vsat_section(binned, vsat), playback_section(played)):
        lines += section + [""]
    return "\n".join(lines).rstrip() + "\n"


@interrupt.guard("device page")
def main(argv=None):
    parser = arguments.Parser(prog="python -m hover_bus.devices.page")
    arguments.add_kit(parser)
    parser.add_argument("--command", default="make devices")
    parser.add_argument("--page", required=True, help="the markdown file to write")
    options = parser.parse_args(argv)
    try:
        arguments.built(options.kit)
        write_text(options.page, page(options.kit, options.command, Pool(layout.CACHE, layout.RUNS, workers=1)))
    except HoverBusError as problem:
        return failed(problem)
    print(f"wrote {options.page}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
