import math
import re
from dataclasses import dataclass
from pathlib import Path

from . import cells as cellmod
from . import kit as kitmod
from .pool import Job
from .errors import HoverBusError

DECKS = Path(__file__).resolve().parent / "decks"
FIELD = re.compile(r"@[a-z_]+@")

START_NS = 0.2
HOLD_RELEASE_NS = 0.1
CHARGE_RAMP_NS = 10.0
CURVE_STEPS = 10
FIRST_LOAD_PF = 0.0005


class MeasureError(HoverBusError):
    pass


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


def _ramp(setup, slew_ns, edge):
    return setup.header.full_swing(slew_ns, edge)


def settle_ns(load_pf):
    # generous: a run that ends before the output crosses fails its meas, never reads short
    return 3.0 + 120.0 * load_pf


def _edge_levels(setup, edge):
    return (0.0, setup.vdd) if edge == "rise" else (setup.vdd, 0.0)


def delay_lines(setup, index, pin, in_edge, out_edge):
    lower = setup.threshold(out_edge, "lower")
    upper = setup.threshold(out_edge, "upper")
    first, last = (lower, upper) if out_edge == "rise" else (upper, lower)
    return [
        f"meas tran m_delay trig v({pin.lower()}) val={spice(setup.threshold(in_edge, 'delay'))} {in_edge}=1"
        f" targ v(z) val={spice(setup.threshold(out_edge, 'delay'))} {out_edge}=1",
        f"meas tran m_first when v(z)={spice(first)} {out_edge}=1",
        f"meas tran m_last when v(z)={spice(last)} {out_edge}=1",
        f"let m_transition = (m_last - m_first) / {spice(setup.header.derate)}",
        f'echo "p{index}_delay = $&m_delay"',
        f'echo "p{index}_transition = $&m_transition"',
    ]


def stop_time(stop_ns):
    # a stop time off the 5 ps step leaves a last step that ngspice rejects as too small
    return f"{math.ceil(stop_ns * 10 - 1e-9) / 10:.1f}n"


def tran_line(stop_ns):
    return f"tran 5p {stop_time(stop_ns)} 0 5p"


# output edges through A and through the enable pin

def _arc_setup(setup, arc, out_edge):
    cell = setup.cell
    if arc.timing_type == "combinational":
        in_edge = out_edge if arc.timing_sense == "positive_unate" else ("fall" if out_edge == "rise" else "rise")
        side, side_value = cell.enable, cellmod.enabled_state(cell)
        return "arc.sp", "A", in_edge, side, side_value
    if arc.timing_type == "three_state_enable":
        side_value = cellmod.a_for_output(cell, 1 if out_edge == "rise" else 0)
        return "enable.sp", cell.enable, arc.enable_edge, "A", side_value
    raise MeasureError(f"{arc.timing_type} has no load table")


def table_job(setup, arc, out_edge, points):
    """One deck for a row of (slew ns, external load pF) points of a delay arc."""
    deck, pin, in_edge, side, side_value = _arc_setup(setup, arc, out_edge)
    start_level, end_level = _edge_levels(setup, in_edge)
    lines = []
    expect = []
    for index, (slew, load) in enumerate(points):
        if not (slew > 0 and load > 0):
            raise MeasureError(f"{setup.label(arc.related, out_edge)}: slew {slew} and load {load} must be positive")
        ramp = _ramp(setup, slew, in_edge)
        lines += [
            f"alter @vin[pulse] = [ {spice(start_level)} {spice(end_level)} {START_NS}n {spice(ramp)}n {spice(ramp)}n 1 2 ]",
            f"alter cload = {spice(load * 1e-12)}",
            tran_line(START_NS + ramp + settle_ns(load)),
            *delay_lines(setup, index, pin, in_edge, out_edge),
            "destroy all",
        ]
        expect += [f"p{index}_delay", f"p{index}_transition"]
    fields = dict(
        common=setup.common(), cell=setup.cell.name, corner=setup.corner.name, pin=pin.lower(),
        side=side.lower(), side_level=spice(setup.level(side_value)),
        start=f"{START_NS}n", points="\n".join(lines),
        **{"from": spice(start_level), "to": spice(end_level)},
    )
    if deck == "enable.sp":
        z_start = 0.0 if out_edge == "rise" else setup.vdd
        release = START_NS - HOLD_RELEASE_NS
        fields.update(z_start=spice(z_start), release=f"{spice(release)}n", released=f"{spice(release + 0.001)}n")
    text = render(deck, **fields)
    label = setup.label(f"{pin}-Z", arc.timing_type, out_edge, f"{len(points)} points")
    return Job(text, tuple(expect), label)


def read_table(values, count):
    return [(values[f"p{index}_delay"], values[f"p{index}_transition"]) for index in range(count)]


def disable_job(setup, arc, out_edge, slews):
    """Disable delays at a row of slews; `out_edge` rise is 0 to Z, fall is 1 to Z."""
    cell = setup.cell
    held = 0 if out_edge == "rise" else 1
    side_value = cellmod.a_for_output(cell, held)
    in_edge = arc.enable_edge
    start_level, end_level = _edge_levels(setup, in_edge)
    force = 0.1 * setup.vdd if held == 0 else 0.9 * setup.vdd
    lines, expect = [], []
    for index, slew in enumerate(slews):
        ramp = _ramp(setup, slew, in_edge)
        lines += [
            f"alter @vin[pulse] = [ {spice(start_level)} {spice(end_level)} {START_NS}n {spice(ramp)}n {spice(ramp)}n 1 2 ]",
            tran_line(START_NS + ramp + 3.0),
            f"meas tran m_input when v({cell.enable.lower()})={spice(setup.threshold(in_edge, 'delay'))} {in_edge}=1",
            f"meas tran m_before find i(vforce) at={START_NS}n",
            "let m_tenth = 0.1 * m_before",
            f"meas tran m_released when i(vforce)=$&m_tenth td={START_NS}n cross=1",
            "let m_delay = m_released - m_input",
            f'echo "p{index}_delay = $&m_delay"',
            f'echo "p{index}_before = $&m_before"',
            "destroy all",
        ]
        expect += [f"p{index}_delay", f"p{index}_before"]
    text = render(
        "disable.sp", common=setup.common(), cell=cell.name, corner=setup.corner.name, pin=cell.enable.lower(),
        side="a", side_level=spice(setup.level(side_value)), z_force=spice(force),
        start=f"{START_NS}n", points="\n".join(lines), **{"from": spice(start_level), "to": spice(end_level)},
    )
    return Job(text, tuple(expect), setup.label(f"{cell.enable}-Z", "three_state_disable", out_edge, f"{len(slews)} points"))


def read_disable(values, count, label=""):
    delays = []
    for index in range(count):
        if values[f"p{index}_before"] == 0:
            raise MeasureError(f"{label}: the hold source carries no current before the disable event")
        delays.append(values[f"p{index}_delay"])
    return delays


# threshold charge

def charge_job(setup, pin, state, load_pf=None):
    """Charge drawn by `pin` on a slow ramp in both directions, other pins held at `state`."""
    cell = setup.cell
    end = START_NS + CHARGE_RAMP_NS
    sides = [f"vside_{name.lower()} {name.lower()} 0 {spice(setup.level(value))}" for name, value in state.items()]
    load = f"cload z 0 {spice(load_pf * 1e-12)}" if load_pf else ""
    lines, expect = [], []
    for edge in ("rise", "fall"):
        start_level, end_level = _edge_levels(setup, edge)
        lines += [
            f"alter @vin[pwl] = [ 0 {spice(start_level)} {START_NS}n {spice(start_level)} {spice(end)}n {spice(end_level)} ]",
            tran_line(end + 0.2),
        ]
        for step in range(1, CURVE_STEPS + 1):
            until = START_NS + CHARGE_RAMP_NS * step / CURVE_STEPS
            lines += [
                f"meas tran m_q{step} integ i(vin) from={START_NS}n to={spice(until)}n",
                f'echo "{edge}_q{step} = $&m_q{step}"',
            ]
            expect.append(f"{edge}_q{step}")
        lines.append("destroy all")
    start_level, end_level = _edge_levels(setup, "rise")
    text = render(
        "charge.sp", common=setup.common(), cell=cell.name, corner=setup.corner.name, pin=pin.lower(),
        sides="\n".join(sides), load=load, start=f"{START_NS}n", end=f"{spice(end)}n", points="\n".join(lines),
        **{"from": spice(start_level), "to": spice(end_level)},
    )
    state_text = " ".join(f"{name}={value}" for name, value in state.items())
    return Job(text, tuple(expect), setup.label(pin, "charge", state_text))


@dataclass(frozen=True)
class Charge:
    """Charge a pin takes on a slow ramp; capacitances in pF, charge in pC."""
    edge: str
    threshold: float
    whole: float
    curve: tuple


def read_charge(setup, values, label=""):
    result = {}
    for edge in ("rise", "fall"):
        sign = 1.0 if edge == "rise" else -1.0
        # current into the source's positive node is positive, so delivered charge is minus its integral
        charges = [-values[f"{edge}_q{step}"] * 1e12 for step in range(1, CURVE_STEPS + 1)]
        steps = [sign * setup.vdd * step / CURVE_STEPS for step in range(1, CURVE_STEPS + 1)]
        middle = CURVE_STEPS // 2
        threshold = charges[middle - 1] / steps[middle - 1]
        whole = charges[-1] / steps[-1]
        if not (threshold > 0 and whole > 0) or not all(map(math.isfinite, charges)):
            raise MeasureError(f"{label}: {edge} charge is not positive ({charges[middle - 1]:.4g} pC at half swing)")
        if setup.header.delay_threshold[edge] != 50.0:
            raise MeasureError(f"{label}: the charge curve is read at 50%, the kit's threshold is {setup.header.delay_threshold[edge]}%")
        result[edge] = Charge(edge, threshold, whole, tuple(zip(steps, charges)))
    return result
