import math
import re
from dataclasses import dataclass
from pathlib import Path

from . import cells as cellmod
from . import kit as kitmod
from . import tables
from .pool import Job
from .errors import HoverBusError

DECKS = Path(__file__).resolve().parent / "decks"
FIELD = re.compile(r"@[a-z_]+@")

START = 0.2e-9
HOLD_RELEASE = 0.1e-9
SWITCH_RAMP = 1e-12
CHARGE_RAMP = 10e-9
CHARGE_TAIL = 0.2e-9
CURVE_STEPS = 10
CHARGE_STEPS = 200
LONG_CHARGE_STEPS = 400
STOP_UNIT = 0.1e-9
FIRST_LOAD = 0.5e-15
EDGES = ("rise", "fall")

# generous, so a run that ends before the output crosses fails its meas and never reads short
SETTLE = 3e-9
SETTLE_PER_FARAD = 120e-9 / 1e-12
DISABLE_SETTLE = 3e-9


class MeasureError(HoverBusError):
    pass


# deck text

def render(name, **fields):
    text = (DECKS / name).read_text()
    for key, value in fields.items():
        text = text.replace(f"@{key}@", str(value))
    unfilled = FIELD.search(text)
    if unfilled:
        raise MeasureError(f"deck {name} has an unfilled field {unfilled.group(0)}")
    return text


def spice(value):
    return f"{value:.6g}"


def nanoseconds(time, digits=6):
    return f"{time * 1e9:.{digits}g}n"


def stop_time(stop, step=0.0):
    # a stop time off the step leaves a last step that ngspice rejects as too small
    if step <= STOP_UNIT:
        return f"{math.ceil(stop * 1e10 - 1e-9) / 10:.1f}n"
    return nanoseconds(math.ceil(stop / step - 1e-9) * step, 10)


def settle(load):
    return SETTLE + SETTLE_PER_FARAD * load


# points reach ngspice as list variables, because a vector of one value cannot be indexed,
# and ngspice substitutes them with six digits, as spice() writes them
def words(values):
    return " ".join(values)


@dataclass(frozen=True)
class Setup:
    cell: cellmod.Cell
    corner: kitmod.Corner
    header: kitmod.Header
    netlist: Path

    @property
    def vdd(self):
        return self.corner.vdd

    def level(self, value):
        return self.vdd if value else 0.0

    def common(self):
        ports = kitmod.subckt_ports(self.netlist, self.cell.name)
        return render(
            "common.sp",
            models="\n".join(kitmod.model_lines(self.corner.process)),
            netlist=self.netlist,
            temp=spice(self.corner.temp),
            vdd=spice(self.vdd),
            ports=" ".join(port.lower() for port in ports),
            cell=self.cell.name,
        ).rstrip("\n")

    def label(self, *parts):
        return "/".join([self.cell.kit, self.cell.short, self.corner.name, *map(str, parts)])

    def threshold(self, edge, kind):
        percent = {
            "delay": self.header.delay_threshold,
            "lower": self.header.slew_lower,
            "upper": self.header.slew_upper,
        }[kind][edge]
        return percent / 100 * self.vdd


def setup_for(kit, short, corner_name):
    cell = cellmod.cell(kit, short)
    corner = kitmod.corner(kit, corner_name)
    return Setup(cell, corner, kitmod.header(kit), kitmod.extracted_netlist(cell.name))


def z_states(cell):
    return {f"A={a_value}": {"A": a_value, cell.enable: 1 - cellmod.enabled_state(cell)} for a_value in (0, 1)}


def _edge_levels(setup, edge):
    return (0.0, setup.vdd) if edge == "rise" else (setup.vdd, 0.0)


# a slew or load past these is a slip of units, and would run for minutes of simulated time
LARGEST = {"slew": 1e-6, "load": 1e-9}
LONGEST_RAMP = 100e-6


def _check_points(label, points, names=("slew", "load"), units=("s", "F")):
    if not points:
        raise MeasureError(f"{label}: no point to measure")
    for index, point in enumerate(points, 1):
        text = " and ".join(f"{name} {value:g} {unit}" for name, value, unit in zip(names, point, units))
        if not all(0 < value < math.inf for value in point):
            raise MeasureError(f"{label}: point {index} has {text}, which must be positive")
        if any(value > LARGEST[name] for name, value in zip(names, point)):
            limits = " and ".join(f"{name} {LARGEST[name]:g} {unit}" for name, unit in zip(names, units))
            raise MeasureError(f"{label}: point {index} has {text}, past {limits}; are the units seconds and farads?")


def _names(count, *quantities):
    return tuple(f"p{index}_{quantity}" for index in range(1, count + 1) for quantity in quantities)


def delay_lines(setup, pin, in_edge, out_edge, start):
    """Meas lines of the delay and transition, counting edges from `start` (s) on."""
    lower = setup.threshold(out_edge, "lower")
    upper = setup.threshold(out_edge, "upper")
    first, last = (lower, upper) if out_edge == "rise" else (upper, lower)
    after = f"td={nanoseconds(start, 10)}"
    return [
        f"meas tran m_delay trig v({pin.lower()}) val={spice(setup.threshold(in_edge, 'delay'))} {in_edge}=1 {after}"
        f" targ v(z) val={spice(setup.threshold(out_edge, 'delay'))} {out_edge}=1 {after}",
        f"meas tran m_first when v(z)={spice(first)} {out_edge}=1 {after}",
        f"meas tran m_last when v(z)={spice(last)} {out_edge}=1 {after}",
        f"let m_transition = (m_last - m_first) / {spice(setup.header.derate)}",
    ]


def _indented(lines):
    return "\n  ".join(lines)


# starts of an enable run

@dataclass(frozen=True)
class Hold:
    """Z held at its starting rail from the operating point, let go before the enable moves."""


@dataclass(frozen=True)
class Pull:
    """Z floating at the operating point, pulled to its starting rail from `begin` to `end` (s)."""
    begin: float
    end: float


@dataclass(frozen=True)
class Sequence:
    """Z driven, disabled and pulled to its starting rail by a conductance; times in s, conductance in S."""
    disable: float
    disabled: float
    pull: float
    pull_on: float
    release: float
    released: float
    edge: float
    siemens: float


HOLD = Hold()


def _start_fields(setup, start, in_edge, z_start):
    """Deck fields of one start of Z, with the times of its input edge, its release and its first counted edge."""
    start_level, end_level = _edge_levels(setup, in_edge)
    if isinstance(start, (Hold, Pull)):
        release = START - HOLD_RELEASE
        fields = dict(
            source=f"pulse({spice(start_level)} {spice(end_level)} {nanoseconds(START)} 10p 10p 1 2)",
            shape="pulse", wave=f"{spice(start_level)} {spice(end_level)} {nanoseconds(START)} $ramps[$&k] $ramps[$&k] 1 2",
            edge=START, release=release, after=0.0,
        )
        times = dict(z_start=spice(z_start), release=nanoseconds(release), released=nanoseconds(release + SWITCH_RAMP))
        if isinstance(start, Hold):
            return dict(fields, title="a held Z", tag=None, circuit=render("start_hold.sp", **times))
        circuit = render("start_pull.sp", pull=nanoseconds(start.begin), pulled=nanoseconds(start.end), **times)
        return dict(fields, title="a short pull", tag="short pull", circuit=circuit)

    # signoff's times are kept to every digit it logged
    if isinstance(start, Sequence):
        on, off = spice(end_level), spice(start_level)
        disable, disabled, edge = (nanoseconds(time, 10) for time in (start.disable, start.disabled, start.edge))
        circuit = render(
            "start_sequence.sp", z_start=spice(z_start), siemens=spice(start.siemens),
            **{name: nanoseconds(getattr(start, name), 10) for name in ("pull", "pull_on", "release", "released")},
        )
        return dict(
            title="a driven, disabled and pulled Z", tag="signoff start", circuit=circuit,
            source=f"pwl(0 {on} {disable} {on} {disabled} {off} {edge} {off} {nanoseconds(start.edge + 10e-12, 10)} {on})",
            shape="pwl", wave=f"0 {on} {disable} {on} {disabled} {off} {edge} {off} $ramp_ends[$&k] {on}",
            edge=start.edge, release=start.release, after=start.released,
        )
    raise MeasureError(f"unknown start of an enable run: {start!r}")


# delays through A and through the enable pin

def table_job(setup, arc, out_edge, points):
    """One deck for a row of (slew s, external load F) points of a delay arc."""
    if arc.timing_type == "three_state_enable":
        return enable_job(setup, arc, out_edge, points)
    if arc.timing_type != "combinational":
        raise MeasureError(f"{arc.timing_type} has no load table")
    cell = setup.cell
    in_edge = out_edge if arc.timing_sense == "positive_unate" else ("fall" if out_edge == "rise" else "rise")
    label = setup.label("A-Z", arc.timing_type, out_edge, f"{len(points)} points")
    _check_points(label, points)
    start_level, end_level = _edge_levels(setup, in_edge)
    ramps = [setup.header.full_swing(slew, in_edge) for slew, _ in points]
    text = render(
        "arc.sp", common=setup.common(), cell=cell.name, corner=setup.corner.name, pin="a",
        side=cell.enable.lower(), side_level=spice(setup.level(cellmod.enabled_state(cell))),
        start=nanoseconds(START), ramps=words(map(nanoseconds, ramps)),
        loads=words(spice(load) for _, load in points),
        stops=words(stop_time(START + ramp + settle(load)) for ramp, (_, load) in zip(ramps, points)),
        delay=_indented(delay_lines(setup, "A", in_edge, out_edge, 0.0)),
        **{"from": spice(start_level), "to": spice(end_level)},
    )
    return Job(text, _names(len(points), "delay", "transition"), label)


def _enable_fields(setup, arc, out_edge, points, start, label_parts, settled):
    if arc.timing_type != "three_state_enable":
        raise MeasureError(f"{arc.timing_type} is not an enable arc")
    cell = setup.cell
    pin = cell.enable
    in_edge = arc.enable_edge
    fields = _start_fields(setup, start, in_edge, 0.0 if out_edge == "rise" else setup.vdd)
    tags = [fields["tag"]] if fields["tag"] else []
    label = setup.label(f"{pin}-Z", arc.timing_type, out_edge, *label_parts, *tags, f"{len(points)} points")
    _check_points(label, points)
    ramps = [setup.header.full_swing(slew, in_edge) for slew, _ in points]
    text = dict(
        common=setup.common(), cell=cell.name, corner=setup.corner.name, pin=pin.lower(),
        start=fields["title"], source=fields["source"], circuit=fields["circuit"].rstrip("\n"),
        side_level=spice(setup.level(cellmod.a_for_output(cell, 1 if out_edge == "rise" else 0))),
        ramps=words(map(nanoseconds, ramps)),
        ramp_ends=words(nanoseconds(fields["edge"] + ramp) for ramp in ramps),
        loads=words(spice(load) for _, load in points),
        stops=words(stop_time(fields["edge"] + ramp + settle(settled(load))) for ramp, (_, load) in zip(ramps, points)),
        shape=fields["shape"], wave=fields["wave"],
        delay=_indented(delay_lines(setup, pin, in_edge, out_edge, fields["after"])),
        release=nanoseconds(fields["release"], 10),
    )
    return label, text


ENABLE_VALUES = ("delay", "transition", "initial", "release")


def enable_job(setup, arc, out_edge, points, start=HOLD):
    """Enable delays at (slew s, external load F) points, from one of the starts of Z."""
    label, fields = _enable_fields(setup, arc, out_edge, points, start, (), lambda load: load)
    return Job(render("enable.sp", **fields), _names(len(points), *ENABLE_VALUES), label)


# a generous Z capacitance of one disabled driver, for the length of a bus run only
BUS_PIN_GUESS = 30e-15


def bus_job(setup, arc, out_edge, points, a_off, count=3):
    """Enable delays of one driver with `count` disabled drivers of the same cell on Z, their A held at `a_off`."""
    if a_off not in (0, 1) or count < 1:
        raise MeasureError(f"{setup.label('bus')}: A of the disabled drivers must be 0 or 1 and their count positive")
    cell = setup.cell
    label, fields = _enable_fields(setup, arc, out_edge, points, HOLD, (f"bus of {count + 1}", f"A={a_off}"),
                                   lambda load: load + count * BUS_PIN_GUESS)
    ports = kitmod.subckt_ports(setup.netlist, cell.name)
    nodes = {"A": "a_off", cell.enable: "enable_off"}
    others = [f"xoff{number} {' '.join(nodes.get(port, port.lower()) for port in ports)} {cell.name}"
              for number in range(1, count + 1)]
    text = render(
        "bus_enable.sp", count=count, others="\n".join(others),
        off_level=spice(setup.level(a_off)), off_enable=spice(setup.level(1 - cellmod.enabled_state(cell))), **fields,
    )
    return Job(text, _names(len(points), *ENABLE_VALUES), label)


# a Cb this small moves no delay, and its Rb would run to 1e15 ohm
NEGLIGIBLE_CB = 1e-21


def branch_lines(name, node, branch):
    """Deck lines of a pin model on `node`: Ca to ground, and Cb behind Rb to ground (F, F and ohm)."""
    for key in ("ca", "cb"):
        value = getattr(branch, key)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not 0 <= value < math.inf:
            raise MeasureError(f"{name}: branch {key} {value!r} F must be a number of at least 0")
    lines = [f"ca_{name} {node} 0 {spice(branch.ca)}"] if branch.ca > 0 else []
    if branch.cb > NEGLIGIBLE_CB:
        rb = branch.rb
        if not 0 < rb < math.inf:
            raise MeasureError(f"{name}: branch Rb {rb!r} ohm must be positive and finite")
        lines += [f"rb_{name} {node} b_{name} {spice(rb)}", f"cb_{name} b_{name} 0 {spice(branch.cb)}"]
    if not lines:
        raise MeasureError(f"{name}: the branch holds no capacitance")
    return lines


def branch_bus_job(setup, arc, out_edge, points, branch, count=3, note="branches"):
    """Enable delays of one driver with `count` copies of a pin model `branch` on Z in place of disabled
    drivers; `note` names the stand-ins in the label and the title."""
    if count < 1:
        raise MeasureError(f"{setup.label('bus')}: the count of branches must be positive")
    label, fields = _enable_fields(setup, arc, out_edge, points, HOLD, (f"bus of 1 and {count} {note}",),
                                   lambda load: load + count * BUS_PIN_GUESS)
    lines = []
    for number in range(1, count + 1):
        lines += branch_lines(f"off{number}", "z", branch)
    text = render("bus_branch.sp", count=count, note=note, branches="\n".join(lines), **fields)
    return Job(text, _names(len(points), *ENABLE_VALUES), label)


def read_table(values, count):
    return [(values[f"p{index}_delay"], values[f"p{index}_transition"]) for index in range(1, count + 1)]


def disable_job(setup, arc, out_edge, slews):
    """Disable delays at a row of slews (s); `out_edge` rise is 0 to Z, fall is 1 to Z."""
    cell = setup.cell
    held = 0 if out_edge == "rise" else 1
    in_edge = arc.enable_edge
    label = setup.label(f"{cell.enable}-Z", "three_state_disable", out_edge, f"{len(slews)} points")
    _check_points(label, [(slew,) for slew in slews], ("slew",), ("s",))
    start_level, end_level = _edge_levels(setup, in_edge)
    ramps = [setup.header.full_swing(slew, in_edge) for slew in slews]
    text = render(
        "disable.sp", common=setup.common(), cell=cell.name, corner=setup.corner.name, pin=cell.enable.lower(),
        side_level=spice(setup.level(cellmod.a_for_output(cell, held))),
        z_force=spice(0.1 * setup.vdd if held == 0 else 0.9 * setup.vdd),
        start=nanoseconds(START), ramps=words(map(nanoseconds, ramps)),
        stops=words(stop_time(START + ramp + DISABLE_SETTLE) for ramp in ramps),
        threshold=spice(setup.threshold(in_edge, "delay")), edge=in_edge,
        **{"from": spice(start_level), "to": spice(end_level)},
    )
    return Job(text, _names(len(slews), "delay", "before"), label)


def read_disable(values, count, label=""):
    delays = []
    for index in range(1, count + 1):
        if values[f"p{index}_before"] == 0:
            raise MeasureError(f"{label}: the hold source carries no current before the disable event")
        delays.append(values[f"p{index}_delay"])
    return delays


# threshold charge

FASTEST_RAMP = 30e-12
RAMP_COUNT = 7

# full swing of the ramp of every written pin capacitance, the same for every cell, kit and corner. The study in
# Reference ramp of the Z capacitance chose it, as the candidate with the least worst bus-delay error.
REFERENCE_RAMP = 140e-12


def ramp_times(header):
    """Full-swing times of the charge table, log-spaced up to default_max_transition / (upper - lower)."""
    span = (header.slew_upper["rise"] - header.slew_lower["rise"]) / 100
    return [float(ramp) for ramp in tables.log_axis(FASTEST_RAMP, header.default_max_transition / span, RAMP_COUNT)]


# steps that divide the 0.1 ns of a stop time, so no last step is too small for ngspice
STEPS = (5e-12, 2e-12, 1e-12, 0.5e-12, 0.2e-12, 0.1e-12, 0.05e-12, 0.02e-12, 0.01e-12)


def charge_step(ramp):
    """Largest time step of a charge run: at least CHARGE_STEPS steps along a ramp up to CHARGE_RAMP, else
    LONG_CHARGE_STEPS, on the 1, 2, 5 series so that it divides the 0.1 ns of a stop time or is a multiple of it."""
    if ramp > CHARGE_RAMP * (1 + 1e-9):
        most = ramp / LONG_CHARGE_STEPS
        decade = math.floor(math.log10(most))
        return max(float(f"{mantissa}e{decade}") for mantissa in (1, 2, 5)
                   if float(f"{mantissa}e{decade}") <= most * (1 + 1e-9))
    for step in STEPS:
        if step <= ramp / CHARGE_STEPS * (1 + 1e-9):
            return step
    raise MeasureError(f"a ramp of {ramp:g} s is too short to integrate")


def side_sources(setup, state):
    """Ideal sources holding the other pins at `state`, a level of 0 or 1 by pin name."""
    return "\n".join(f"vside_{name.lower()} {name.lower()} 0 {spice(setup.level(value))}" for name, value in state.items())


def charge_job(setup, pin, state, load=None, ramp=CHARGE_RAMP):
    """Charge drawn by `pin` on a ramp of `ramp` (s) in both directions, other pins held at `state`, Z loaded by `load` (F)."""
    cell = setup.cell
    if not 0 < ramp <= LONGEST_RAMP:
        raise MeasureError(f"{setup.label(pin, 'charge')}: ramp {ramp!r} s must be positive and at most {LONGEST_RAMP:g} s")
    end = START + ramp
    if load is not None and not 0 < load < math.inf:
        raise MeasureError(f"{setup.label(pin, 'charge')}: load {load!r} F must be positive")
    low, high = _edge_levels(setup, "rise")
    untils = [START + ramp * step / CURVE_STEPS for step in range(1, CURVE_STEPS + 1)]
    text = render(
        "charge.sp", common=setup.common(), cell=cell.name, corner=setup.corner.name, pin=pin.lower(),
        sides=side_sources(setup, state), load=f"cload z 0 {spice(load)}" if load else "",
        start=nanoseconds(START), end=nanoseconds(end), stop=stop_time(end + CHARGE_TAIL, charge_step(ramp)),
        step=f"{charge_step(ramp) * 1e12:.6g}p",
        untils=words(map(nanoseconds, untils)), low=spice(low), high=spice(high),
    )
    expect = tuple(f"{edge}_q{step}" for edge in ("rise", "fall") for step in range(1, CURVE_STEPS + 1))
    state_text = " ".join(f"{name}={value}" for name, value in state.items())
    tags = [] if ramp == CHARGE_RAMP else [f"{ramp * 1e12:.4g} ps ramp"]
    return Job(text, expect, setup.label(pin, "charge", state_text, *tags))


@dataclass(frozen=True)
class Charge:
    """Charge a pin takes on a slow ramp; capacitances in F, the curve as (volts, coulombs) pairs."""
    edge: str
    threshold: float
    whole: float
    curve: tuple


def curve_steps(setup, edge):
    """Voltage step (V) from the starting rail to each tenth of the swing, negative on a falling edge."""
    sign = 1.0 if edge == "rise" else -1.0
    return [sign * setup.vdd * step / CURVE_STEPS for step in range(1, CURVE_STEPS + 1)]


def edge_charge(setup, edge, charges, label=""):
    """Threshold and whole-swing charge of one edge from the charge (C) delivered up to each tenth of the swing."""
    steps = curve_steps(setup, edge)
    middle = CURVE_STEPS // 2
    threshold = charges[middle - 1] / steps[middle - 1]
    whole = charges[-1] / steps[-1]
    if not (threshold > 0 and whole > 0) or not all(map(math.isfinite, charges)):
        raise MeasureError(f"{label}: {edge} charge is not positive ({charges[middle - 1] * 1e15:.4g} fC at half swing)")
    if setup.header.delay_threshold[edge] != 50.0:
        raise MeasureError(f"{label}: the charge curve is read at 50%, the kit's threshold is {setup.header.delay_threshold[edge]}%")
    return Charge(edge, threshold, whole, tuple(zip(steps, charges)))


def read_charge(setup, values, label=""):
    result = {}
    for edge in ("rise", "fall"):
        # current into the source's positive node is positive, so the charge delivered is minus its integral
        charges = [-values[f"{edge}_q{step}"] for step in range(1, CURVE_STEPS + 1)]
        result[edge] = edge_charge(setup, edge, charges, label)
    return result
