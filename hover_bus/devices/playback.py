import math
import sys
from dataclasses import dataclass

from .. import arguments
from .. import cells as cellmod
from .. import characterise
from .. import interrupt
from .. import kit as kitmod
from .. import layout
from .. import measure
from ..errors import HoverBusError, failed
from ..files import write_json
from ..pool import Job, JobError, Pool
from . import evaluate as evaluator
from . import models


class PlaybackError(HoverBusError):
    pass


# largest relative difference of a flattened card from the kit's binned model, current and delay alike
BOUND = 1e-3

# bias points as gate, drain and body voltage against the source of an nmos; a pmos takes them negated
LINEAR_DRAIN = 0.1
THRESHOLD_GATE = 0.45
BODY_GATE = 0.6

# the delay point, with the enable asserted
SLEW = 100e-12
LOAD = 5e-15
EDGES = ("rise", "fall")

KIT, FLAT = "kit", "flat"


@dataclass(frozen=True)
class Bias:
    name: str
    gate: float
    drain: float
    body: float


def biases(vdd, kind):
    """The four bias points of a device at supply `vdd` (V), signs mirrored for a pmos."""
    sign = -1.0 if kind == "pmos" else 1.0
    points = (
        ("saturation", vdd, vdd, 0.0),
        ("linear", vdd, LINEAR_DRAIN, 0.0),
        ("threshold", THRESHOLD_GATE * vdd, vdd, 0.0),
        ("body", BODY_GATE * vdd, vdd / 2, -vdd / 2),
    )
    return [Bias(name, sign * gate, sign * drain, sign * body) for name, gate, drain, body in points]


# devices of a cell

def devices(setup):
    """Every transistor of the cell's extracted netlist, evaluated at the setup's corner."""
    section = models.section(setup.corner.process)
    return [evaluator.evaluate(section, transistor)
            for transistor in evaluator.transistors(setup.netlist, setup.cell.name)]


def model_name(device):
    return device.flattened_name(FLAT)


def device_name(device):
    """A device by instance, model, size and drain net, as the netlist gives them."""
    transistor = device.transistor
    return (f"{transistor.name} {transistor.model} w={transistor.params.get('w', math.nan):g} "
            f"l={transistor.params.get('l', math.nan):g} drain {transistor.drain}")


def cards(devices):
    return "\n".join(evaluator.card_text(device, model_name(device)) for device in devices)


def _tag(device, bias, side):
    return f"{device.transistor.name.lower()}_{bias.name}_{side}"


def current_name(device, bias, side):
    return f"i_{_tag(device, bias, side)}"


def _label(setup, check, side, devices=None):
    parts = ["playback", check, side]
    if devices is not None:
        parts.append(" ".join(device.transistor.name for device in devices))
    return setup.label(*parts)


# drain current

def current_job(setup, devices, side, label_devices=False):
    """One op of every device at each bias point, as the kit's wrapper or as its flattened card."""
    lines, prints, expect = [], [], []
    for device in devices:
        transistor = device.transistor
        own = " ".join(f"{name}={value!r}" for name, value in transistor.params.items())
        for bias in biases(setup.vdd, device.kind):
            tag = _tag(device, bias, side)
            nodes = [f"{tag}_d", f"{tag}_g", "0", f"{tag}_b"]
            lines += [f"vd_{tag} {tag}_d 0 {measure.spice(bias.drain)}",
                      f"vg_{tag} {tag}_g 0 {measure.spice(bias.gate)}",
                      f"vb_{tag} {tag}_b 0 {measure.spice(bias.body)}"]
            if side == KIT:
                lines.append(f"x{tag} {' '.join(nodes)} {transistor.model} {own}")
            else:
                lines.append(evaluator.element_text(device, f"m{tag}", model_name(device), nodes))
            name = current_name(device, bias, side)

            # current into the drain, so an nmos conducts a positive current and a pmos a negative one
            prints += [f"let {name} = -i(vd_{tag})", f"print {name}"]
            expect.append(name)
    text = measure.render(
        "playback_current.sp", cell=setup.cell.name, corner=setup.corner.name, side=_side_title(side),
        models="\n".join(kitmod.model_lines(setup.corner.process)), temp=measure.spice(setup.corner.temp),
        cards=cards(devices) if side == FLAT else "", devices="\n".join(lines), prints="\n".join(prints),
    )
    return Job(text, tuple(expect), _label(setup, "current", side, devices if label_devices else None))


def _side_title(side):
    return {KIT: "kit models", FLAT: "flattened cards"}[side]


# delay of the cell and of its flattened copy

def flattened_copy(setup, devices, name):
    """The cell's subcircuit renamed to `name`, each X device replaced by its flattened element."""
    by_line = {device.transistor.line: device for device in devices}
    try:
        lines = models.logical_lines(setup.netlist)
    except models.ModelError as problem:
        raise PlaybackError(str(problem)) from None
    copy, inside, replaced = [], False, 0
    for number, text in lines:
        words = text.split()
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1 and words[1] == setup.cell.name:
            inside = True
            copy.append(" ".join([words[0], name, *words[2:]]))
        elif inside and keyword == ".ends":
            copy.append(f".ends {name}")
            break
        elif inside and number in by_line:
            device = by_line[number]
            copy.append(evaluator.element_text(device, f"m{device.transistor.name.lower()}", model_name(device)))
            replaced += 1
        elif inside:
            if keyword.startswith("x"):
                raise PlaybackError(f"{setup.netlist}:{number}: {words[0]} is not among the evaluated devices")
            copy.append(text)
    if not inside or replaced != len(devices):
        raise PlaybackError(f"{setup.netlist}: replaced {replaced} of {len(devices)} devices of {setup.cell.name}")
    return "\n".join(copy)


def delay_name(edge):
    return f"delay_{edge}"


def delay_job(setup, devices, side, slew=SLEW, load=LOAD):
    """A to Z delay of the extracted cell or of its flattened copy, each edge of A once, at one slew (s) and load (F)."""
    cell = setup.cell
    ports = kitmod.subckt_ports(setup.netlist, cell.name)
    if "Z" not in (port.upper() for port in ports):
        raise PlaybackError(f"{setup.netlist}: {cell.name} has no port Z")
    name = cell.name if side == KIT else f"{cell.name}_{FLAT}"
    common = measure.render(
        "common.sp", models="\n".join(kitmod.model_lines(setup.corner.process)), netlist=setup.netlist,
        temp=measure.spice(setup.corner.temp), vdd=measure.spice(setup.vdd),
        ports=" ".join(port.lower() for port in ports), cell=name,
    ).rstrip("\n")

    # A rises from the operating point, settles, then falls
    ramps = {edge: setup.header.full_swing(slew, edge) for edge in EDGES}
    rise_start = measure.START
    fall_start = rise_start + ramps["rise"] + measure.settle(load)
    stop = fall_start + ramps["fall"] + measure.settle(load)
    times = [0.0, rise_start, rise_start + ramps["rise"], fall_start, fall_start + ramps["fall"]]
    levels = [0.0, 0.0, setup.vdd, setup.vdd, 0.0]
    wave = " ".join(f"{measure.nanoseconds(time, 10)} {measure.spice(level)}" for time, level in zip(times, levels))

    meas, prints = [], []
    for edge in EDGES:
        out_edge = edge if cellmod.output(cell, 1) == 1 else {"rise": "fall", "fall": "rise"}[edge]
        meas.append(f"meas tran m_{edge} trig v(a) val={measure.spice(setup.threshold(edge, 'delay'))} {edge}=1"
                    f" targ v(z) val={measure.spice(setup.threshold(out_edge, 'delay'))} {out_edge}=1")
        prints += [f"let {delay_name(edge)} = m_{edge}", f"print {delay_name(edge)}"]
    text = measure.render(
        "playback_delay.sp", cell=cell.name, corner=setup.corner.name, side=_side_title(side), common=common,
        cards=cards(devices) if side == FLAT else "", copy=flattened_copy(setup, devices, name) if side == FLAT else "",
        wave=wave, enable=cell.enable.lower(), enable_level=measure.spice(setup.level(cellmod.enabled_state(cell))),
        load=measure.spice(load), stop=measure.stop_time(stop), meas="\n".join(meas), prints="\n".join(prints),
    )
    return Job(text, tuple(delay_name(edge) for edge in EDGES), _label(setup, "delay", side))


# comparison

def relative_error(reference, value, label):
    """(value - reference) / |reference|; a missing, garbled or zero reference is an error, never a pass."""
    for name, number in (("kit", reference), ("flattened", value)):
        if isinstance(number, bool) or not isinstance(number, (int, float)) or not math.isfinite(number):
            raise PlaybackError(f"{label}: the {name} value {number!r} is not a number")
    if reference == 0:
        raise PlaybackError(f"{label}: the kit's value is zero, so no relative error can be formed")
    return (value - reference) / abs(reference)


def largest(errors):
    """The (key, error) pair of largest magnitude, the first of equal ones."""
    if not errors:
        raise PlaybackError("no error to judge")
    found = None
    for key, error in errors:
        if found is None or abs(error) > abs(found[1]):
            found = (key, error)
    return found


def passed(error, bound=BOUND):
    return abs(error) <= bound


def _value(values, name, label):
    if name not in values:
        raise PlaybackError(f"{label}: no value {name}")
    return values[name]


def _row(setup, check, **fields):
    return {"check": check, "kit": setup.cell.kit, "cell": setup.cell.name, "corner": setup.corner.name, **fields}


def device_rows(setup, devices, reference, flattened, failures=None):
    """Rows of every device of one cell and corner from the values of its kit and flattened current runs.

    `failures` maps an instance name to the reason that its flattened card did not simulate."""
    failures = failures or {}
    rows = []
    for device in devices:
        transistor = device.transistor
        label = f"{setup.cell.name} {device_name(device)} at {setup.corner.name}"
        fields = dict(device=transistor.name, model=transistor.model, w=transistor.params["w"] * device.scale,
                      l=transistor.params["l"] * device.scale, drain=transistor.drain, name=device_name(device))
        bias_points = biases(setup.vdd, device.kind)
        if transistor.name in failures:
            currents = {bias.name: [_value(reference, current_name(device, bias, KIT), label), None]
                        for bias in bias_points}
            rows.append(_row(setup, "current", **fields, bias=None, reference=None, flattened=None, error=None,
                             passed=False, failure=failures[transistor.name], currents=currents))
            continue
        currents, errors = {}, []
        for bias in bias_points:
            kit_value = _value(reference, current_name(device, bias, KIT), label)
            flat_value = _value(flattened, current_name(device, bias, FLAT), label)
            currents[bias.name] = [kit_value, flat_value]
            errors.append((bias.name, relative_error(kit_value, flat_value, f"{label} {bias.name}")))
        bias, error = largest(errors)
        rows.append(_row(setup, "current", **fields, bias=bias, reference=currents[bias][0],
                         flattened=currents[bias][1], error=error, passed=passed(error), failure=None,
                         currents=currents))
    return rows


def delay_rows(setup, reference, flattened, failure=None, slew=SLEW, load=LOAD):
    """Rows of each edge of A of one cell and corner; `flattened` is None when its run failed for `failure`."""
    rows = []
    for edge in EDGES:
        label = f"{setup.cell.name} A {edge} at {setup.corner.name}"
        kit_value = _value(reference, delay_name(edge), label)
        fields = dict(edge=edge, slew=slew, load=load, reference=kit_value)
        if failure is not None:
            rows.append(_row(setup, "delay", **fields, flattened=None, error=None, passed=False, failure=failure))
            continue
        flat_value = _value(flattened, delay_name(edge), label)
        error = relative_error(kit_value, flat_value, label)
        rows.append(_row(setup, "delay", **fields, flattened=flat_value, error=error, passed=passed(error), failure=None))
    return rows


def _failure(problem):
    lines = str(problem).splitlines()
    quoted = [line.strip() for line in lines[1:] if line.strip().startswith("ngspice:")]
    deck = [line.strip() for line in lines[1:] if line.strip().startswith("deck:")]
    return "; ".join(lines[:1] + quoted[:1] + deck[:1])


def _alone(pool, job):
    try:
        return pool.run([job])[0], None
    except JobError as problem:
        return None, _failure(problem)


def _flattened_runs(pool, plan):
    """Values of the flattened decks of each cell and corner, with the failures of those that did not simulate.

    A card that ngspice cannot simulate must fail only its own device, so after a failed batch each deck
    runs again alone, and a failed current deck once more for each of its devices."""
    jobs = [(current_job(setup, found, FLAT), delay_job(setup, found, FLAT)) for setup, found in plan]
    try:
        values = pool.run([job for pair in jobs for job in pair])
        return [({}, values[2 * index], values[2 * index + 1], None) for index in range(len(plan))]
    except JobError:
        pass
    results = []
    for (setup, found), (current, delay) in zip(plan, jobs):
        currents, failure = _alone(pool, current)
        failures = {}
        if currents is None:
            currents = {}
            for device in found:
                values, failure = _alone(pool, current_job(setup, [device], FLAT, label_devices=True))
                if values is None:
                    failures[device.transistor.name] = failure
                else:
                    currents.update(values)
        delays, delay_failure = _alone(pool, delay)
        results.append((failures, currents, delays, delay_failure))
    return results


def playback(pool, kit, shorts=None, corner_names=None):
    """Rows of the playback check of the kit's cells at its corners, the largest error first.

    Every row has check ("current" or "delay"), kit, cell, corner, reference (the kit's binned model),
    flattened, error ((flattened - reference) / |reference|), passed (|error| <= BOUND) and failure.
    When the flattened side did not simulate, flattened and error are None, passed is false and
    failure gives ngspice's reason and the deck; otherwise failure is None. Such rows come first.
    A current row is one device at one corner: device (instance name), model, w and l (m), drain
    (the net of its first terminal), name (instance, model, w and l in microns as the netlist gives
    them, and drain), bias (the bias point of the largest error) and currents (each bias point to
    [reference, flattened]). Currents flow into the drain, in A, so a pmos has negative ones.
    A delay row is A to Z of one cell at one corner with edge (of A), slew (s) and load (F), and its
    reference and flattened are delays in s. A failed run of the kit's models is an error."""
    shorts = list(shorts or cellmod.DEFAULT_CELLS)
    known = kitmod.corners(kit)
    corner_names = list(corner_names or known)
    unknown = [name for name in corner_names if name not in known]
    if unknown:
        raise PlaybackError(f"corner {', '.join(unknown)} is not among the locked corners of {kit}: {', '.join(known)}")
    plan = []
    for corner_name in corner_names:
        for short in shorts:
            setup = characterise.setup_for(kit, short, corner_name)
            plan.append((setup, devices(setup)))

    reference = pool.run([job for setup, found in plan for job in (current_job(setup, found, KIT),
                                                                    delay_job(setup, found, KIT))])
    rows = []
    for index, ((setup, found), flattened) in enumerate(zip(plan, _flattened_runs(pool, plan))):
        failures, currents, delays, delay_failure = flattened
        rows += device_rows(setup, found, reference[2 * index], currents, failures)
        rows += delay_rows(setup, reference[2 * index + 1], delays, delay_failure)
    return ordered(rows)


def ordered(rows):
    """Rows whose flattened side failed first, then by the size of their error."""
    return sorted(rows, key=lambda row: (row["error"] is not None, -abs(row["error"] or 0.0)))


# report

def percent(error):
    return "no value" if error is None else f"{100 * error:+.3g}%"


def miss_line(row):
    if row["check"] == "current":
        head = f"playback miss: {row['cell']} {row['name']} at {row['corner']}"
        if row["failure"]:
            return f"{head}: the flattened card did not simulate: {row['failure']}"
        return (f"{head}, {row['bias']} bias: kit {row['reference']:.6g} A, flattened {row['flattened']:.6g} A, "
                f"{percent(row['error'])} against {100 * BOUND:g}%")
    head = f"playback miss: {row['cell']} A {row['edge']} to Z at {row['corner']}"
    if row["failure"]:
        return f"{head}: the flattened copy did not simulate: {row['failure']}"
    return (f"{head}: kit {row['reference'] * 1e12:.6g} ps, flattened {row['flattened'] * 1e12:.6g} ps, "
            f"{percent(row['error'])} against {100 * BOUND:g}%")


def _number(value, scale):
    return "-" if value is None else f"{value * scale:.7g}"


def report(rows):
    currents = [row for row in rows if row["check"] == "current"]
    delays = [row for row in rows if row["check"] == "delay"]
    width = max((len(row["cell"]) + 1 + len(row["name"]) for row in currents), default=6)
    lines = [f"drain current, largest error first, bound {100 * BOUND:g}%",
             f"  {'device':{width}} {'corner':14} {'bias':10} {'kit (uA)':>14} {'flattened (uA)':>14} {'error':>11}"]
    for row in currents:
        lines.append(f"  {row['cell'] + ' ' + row['name']:{width}} {row['corner']:14} {row['bias'] or '-':10} "
                     f"{_number(row['reference'], 1e6):>14} {_number(row['flattened'], 1e6):>14} "
                     f"{percent(row['error']):>11}")
    lines += [f"A to Z delay at {SLEW * 1e12:g} ps and {LOAD * 1e15:g} fF, largest error first, bound {100 * BOUND:g}%",
              f"  {'cell':32} {'corner':14} {'A edge':6} {'kit (ps)':>12} {'flattened (ps)':>14} {'error':>11}"]
    for row in delays:
        lines.append(f"  {row['cell']:32} {row['corner']:14} {row['edge']:6} {_number(row['reference'], 1e12):>12} "
                     f"{_number(row['flattened'], 1e12):>14} {percent(row['error']):>11}")
    lines += [miss_line(row) for row in rows if not row["passed"]]
    return "\n".join(lines)


@interrupt.guard("playback")
def main(argv=None):
    parser = arguments.Parser(prog="python -m hover_bus.devices.playback")
    arguments.add_kit(parser)
    parser.add_argument("--corner", action="append", help="a locked corner (default: every one); may be repeated")
    parser.add_argument("--cell", action="append", help="a short cell name (default: the default cells); may be repeated")
    arguments.add_jobs(parser)
    parser.add_argument("--json", nargs="?", const="", metavar="FILE",
                        help="write every row here (without FILE: the kit's playback file in the build tree)")
    options = parser.parse_args(argv)
    try:
        arguments.built(options.kit, options.cell or cellmod.DEFAULT_CELLS)
        arguments.announce(options.jobs)
        pool = Pool(layout.CACHE, layout.RUNS, workers=options.jobs, name=f"{options.kit} playback")
        rows = playback(pool, options.kit, options.cell, options.corner)
    except HoverBusError as problem:
        return failed(problem)
    if options.json is not None:
        write_json(layout.playback(options.kit) if options.json == "" else options.json, rows)
    print(report(rows))
    missed = [row for row in rows if not row["passed"]]
    print(f"playback {options.kit}: {len(missed)} of {len(rows)} rows past {100 * BOUND:g}%")
    return 1 if missed else 0


if __name__ == "__main__":
    sys.exit(main())
