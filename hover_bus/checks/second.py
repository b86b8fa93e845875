import math
from dataclasses import dataclass

from .. import cells as cellmod
from .. import characterise
from .. import measure
from ..measure import nanoseconds, spice, words
from ..pool import Job
from ..tables import RATIO_SLACK
from ..errors import HoverBusError

KIT = "hd"
CORNER = "tt_025C_1v80"
EDGES = ("rise", "fall")

# charge by a constant current
DRIVE = 1e-6
CHARGE_START = 0.2e-9
CHARGE_STOP = 100e-9
CHARGE_STEP = 0.01e-9
CHARGE_FLOOR = 0.02e-15

# the bound is 3% because rising A and enable edges, and Z of einvp_2 with A low, reach 50% on a
# knee of the charge curve, where a constant current and the 10 ns ramp differ by up to 2.5%.
CHARGE_PCT = 3.0

# disable delay from the printed waveform
DISABLE_SLEW = 0.1e-9
DISABLE_START = 0.3e-9
DISABLE_LEAD = 0.05e-9
DISABLE_TAIL = 0.6e-9
SAMPLE = 1e-12
MAX_STEP = 1e-12
DISABLE_PCT = 2.0
DISABLE_FLOOR = 0.5e-12

# figures are printed in these units
UNITS = {"fF": 1e-15, "ps": 1e-12}


class SecondError(HoverBusError):
    pass


@dataclass(frozen=True)
class Row:
    figure: str
    first: float
    second: float
    error: float
    allowed: float
    unit: str

    @property
    def error_pct(self):
        return 100 * self.error / abs(self.first) if self.first else math.inf

    def text(self):
        scale = UNITS[self.unit]
        return (f"{self.figure}: {self.first / scale:.4g} and {self.second / scale:.4g} {self.unit}, "
                f"error {self.error / scale:+.3g} within {self.allowed / scale:.3g} {self.unit}")


def _number(value, name):
    if value is None:
        raise SecondError(f"{name} is missing")
    if isinstance(value, bool):
        raise SecondError(f"{name} is not a number ({value!r})")
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise SecondError(f"{name} is not a number ({value!r})") from None
    if not math.isfinite(number):
        raise SecondError(f"{name} is not finite ({value!r})")
    return number


def allowed(first, pct, floor):
    if pct < 0 or floor < 0:
        raise SecondError(f"bound of {pct}% or {floor} is negative")
    bound = max(pct / 100 * abs(first), floor)
    if not bound > 0:
        raise SecondError(f"bound of {pct}% or {floor} is not positive")
    return bound


def _scale(unit):
    if unit not in UNITS:
        raise SecondError(f"unknown unit {unit!r}, known: {', '.join(UNITS)}")
    return UNITS[unit]


def compare(figure, first, second, pct, floor, unit):
    """Row of a first and a second value, raising when they differ by more than pct or floor."""
    scale = _scale(unit)
    first = _number(first, f"{figure}: first value")
    second = _number(second, f"{figure}: second value")
    bound = allowed(first, pct, floor)
    error = second - first
    if abs(error) > bound * (1 + RATIO_SLACK):
        raise SecondError(f"{figure}: second simulation gives {second / scale:.5g} {unit} against "
                          f"{first / scale:.5g} {unit}, off by {error / scale:+.4g}, beyond {bound / scale:.4g} {unit}")
    return Row(figure, first, second, error, bound, unit)


def distinct(figure, one, other, pct, floor, unit):
    """Raise unless a swap of two first values would miss the bound whatever the second values are."""
    scale = _scale(unit)
    one = _number(one, f"{figure}: first value")
    other = _number(other, f"{figure}: other value")
    bound = allowed(one, pct, floor) + allowed(other, pct, floor)
    if not abs(one - other) > bound:
        raise SecondError(f"{figure}: {one / scale:.5g} and {other / scale:.5g} {unit} differ by no more than "
                          f"{bound / scale:.4g} {unit}, so a swap of them would pass")


def _state_text(state):
    return " ".join(f"{name}={value}" for name, value in state.items())


# threshold charge

def charge_job(setup, pin, state, load=None):
    cell = setup.cell
    node = pin.lower()
    sides = [f"vhold_{name.lower()} {name.lower()} 0 {spice(setup.level(value))}" for name, value in state.items()]
    rails = [0.0 if edge == "rise" else setup.vdd for edge in EDGES]
    text = measure.render(
        "second_charge.sp", common=setup.common(), cell=cell.name, corner=setup.corner.name, pin=node,
        sides="\n".join(sides), load=f"cload z 0 {spice(load)}" if load else "",
        opening=nanoseconds(CHARGE_START - 0.5e-12), opened=nanoseconds(CHARGE_START + 0.5e-12),
        rails=words(spice(rail) for rail in rails),
        drives=words(spice(DRIVE if edge == "rise" else -DRIVE) for edge in EDGES),
        thresholds=words(spice(setup.threshold(edge, "delay")) for edge in EDGES),
        beyonds=words(spice(0.75 * setup.vdd if edge == "rise" else 0.25 * setup.vdd) for edge in EDGES),
        step=nanoseconds(CHARGE_STEP), stop=nanoseconds(CHARGE_STOP), start=spice(CHARGE_START),
    )
    return Job(text, tuple(f"{edge}_elapsed" for edge in EDGES), setup.label(pin, "second charge", _state_text(state)))


def read_charge(setup, values, label=""):
    """Threshold capacitance for each edge from the time the current source takes."""
    found = {}
    for edge in EDGES:
        elapsed = _number(values.get(f"{edge}_elapsed"), f"{label}: {edge}_elapsed")
        if not elapsed > 0:
            raise SecondError(f"{label}: {edge} threshold reached {elapsed * 1e12:.4g} ps after the release")
        start = 0.0 if edge == "rise" else setup.vdd
        step = abs(setup.header.delay_threshold[edge] / 100 * setup.vdd - start)
        found[edge] = DRIVE * elapsed / step
    return found


def check_charge(pool, kit, short, corner, pin, state):
    """Threshold capacitance of a pin in one state, first method against a constant current."""
    setup = characterise.setup_for(kit, short, corner)
    load = None if pin == "Z" else measure.FIRST_LOAD
    first_job = measure.charge_job(setup, pin, state, load)
    second_job = charge_job(setup, pin, state, load)
    first_values, second_values = pool.run([first_job, second_job])
    first = measure.read_charge(setup, first_values, first_job.label)
    second = read_charge(setup, second_values, second_job.label)

    rows = []
    for edge in EDGES:
        figure = f"{setup.label(pin, _state_text(state), edge)} threshold capacitance, 10 ns ramp"
        rows.append(compare(figure, first[edge].threshold, second[edge], CHARGE_PCT, CHARGE_FLOOR, "fF"))
    distinct(setup.label(pin, _state_text(state), "rise and fall"), rows[0].first, rows[1].first,
             CHARGE_PCT, CHARGE_FLOOR, "fF")
    return rows


# disable delay

def _disable_state(cell, edge):
    """Enable levels, input edge and A for a disable arc, read from function and three_state."""
    disabled = [value for value in (0, 1)
                if all(cellmod.evaluate(cell.three_state, {cell.enable: value, "A": a}) for a in (0, 1))]
    if len(disabled) != 1:
        raise SecondError(f"{cell.name}: no single enable level turns Z off ({cell.three_state})")
    disabled = disabled[0]
    held = 0 if edge == "rise" else 1
    a_values = [a for a in (0, 1) if int(cellmod.evaluate(cell.function, {"A": a, cell.enable: 1 - disabled})) == held]
    if len(a_values) != 1:
        raise SecondError(f"{cell.name}: no single A drives Z to {held}")
    return 1 - disabled, disabled, held, a_values[0]


def disable_job(setup, edge, slew):
    cell = setup.cell
    enabled, disabled, held, a_value = _disable_state(cell, edge)
    in_edge = "rise" if disabled else "fall"
    ramp = setup.header.full_swing(slew, in_edge)
    window = DISABLE_START - DISABLE_LEAD
    samples = round((DISABLE_START + ramp + DISABLE_TAIL - window) / SAMPLE) + 1
    stop = window + (samples - 1) * SAMPLE
    text = measure.render(
        "second_disable.sp", common=setup.common(), cell=cell.name, corner=setup.corner.name,
        pin=cell.enable.lower(), a_level=spice(setup.level(a_value)),
        held=spice(setup.vdd * (0.1 if held == 0 else 0.9)),
        start=nanoseconds(DISABLE_START), end=nanoseconds(DISABLE_START + ramp),
        step=nanoseconds(SAMPLE), stop=nanoseconds(stop), window=nanoseconds(window),
        max_step=nanoseconds(MAX_STEP),
        **{"from": spice(setup.level(enabled)), "to": spice(setup.level(disabled))},
    )
    expect = ("samples", "first") + tuple(f"i{k}" for k in range(samples)) + tuple(f"v{k}" for k in range(samples))
    label = setup.label(f"{cell.enable}-Z", "second disable", edge, f"{slew * 1e12:g} ps")
    return Job(text, expect, label), {"samples": samples, "window": window, "in_edge": in_edge, "held": held}


def _crossing(times, values, level, after, label):
    previous = None
    for time, value in zip(times, values):
        if time < after:
            continue
        if previous is not None and (previous[1] - level) * (value - level) <= 0 and previous[1] != value:
            return previous[0] + (level - previous[1]) * (time - previous[0]) / (value - previous[1])
        previous = (time, value)
    raise SecondError(f"{label}: never crosses {level:.5g} after {after * 1e12:.4g} ps")


def disable_delay(setup, values, grid, label=""):
    """Delay from the enable's threshold crossing to the hold current's fall to a tenth."""
    samples = grid["samples"]
    count = _number(values.get("samples"), f"{label}: samples")
    first = _number(values.get("first"), f"{label}: first")
    if count != samples or abs(first - grid["window"]) > 1e-3 * SAMPLE:
        raise SecondError(f"{label}: waveform has {count:g} samples from {first * 1e12:.5g} ps, "
                          f"expected {samples} from {grid['window'] * 1e12:g} ps")
    times = [grid["window"] + k * SAMPLE for k in range(samples)]
    current = [_number(values.get(f"i{k}"), f"{label}: i{k}") for k in range(samples)]
    enable = [_number(values.get(f"v{k}"), f"{label}: v{k}") for k in range(samples)]

    # hold current just before the enable moves
    start = DISABLE_START
    before = [value for time, value in zip(times, current) if time <= start + 1e-18][-1]
    pulling = grid["held"] == 0
    if before == 0 or (before < 0) != pulling:
        raise SecondError(f"{label}: hold current {before:.4g} A before the event does not show Z "
                          f"driven to {grid['held']}")

    threshold = setup.header.delay_threshold[grid["in_edge"]] / 100 * setup.vdd
    input_cross = _crossing(times, enable, threshold, start, f"{label}: enable")
    released = _crossing(times, current, 0.1 * before, start, f"{label}: hold current")
    return released - input_cross


def check_disable(pool, kit, short, corner, edge, slew):
    """Disable delay at one slew, first method against the printed waveform."""
    setup = characterise.setup_for(kit, short, corner)
    arc = next(arc for arc in cellmod.arcs(setup.cell) if arc.timing_type == "three_state_disable")
    other = "fall" if edge == "rise" else "rise"
    first_job = measure.disable_job(setup, arc, edge, [slew])
    other_job = measure.disable_job(setup, arc, other, [slew])
    second_job, grid = disable_job(setup, edge, slew)
    first_values, other_values, second_values = pool.run([first_job, other_job, second_job])
    first = measure.read_disable(first_values, 1, first_job.label)[0]
    other_first = measure.read_disable(other_values, 1, other_job.label)[0]
    second = disable_delay(setup, second_values, grid, second_job.label)

    name = {"rise": "0 to Z", "fall": "1 to Z"}[edge]
    at = f"{slew * 1e12:g} ps"
    figure = f"{setup.label(f'{setup.cell.enable}-Z', name, at)} disable delay"
    row = compare(figure, first, second, DISABLE_PCT, DISABLE_FLOOR, "ps")
    distinct(setup.label(f"{setup.cell.enable}-Z", "0 to Z and 1 to Z", at), first, other_first,
             DISABLE_PCT, DISABLE_FLOOR, "ps")
    return [row]


# every kind at one point

def run_all(pool, kit=KIT, corner=CORNER, shorts=cellmod.DEFAULT_CELLS):
    rows = []
    for short in shorts:
        cell = cellmod.cell(kit, short)
        enabled = cellmod.enabled_state(cell)
        rows += check_charge(pool, kit, short, corner, "A", {cell.enable: enabled})

        # enable pins are checked with A high, because with A low the two edges of the einvp_2
        # enable pin lie within the bounds of each other and a swap would go unseen
        rows += check_charge(pool, kit, short, corner, cell.enable, {"A": 1})

        by_state = [check_charge(pool, kit, short, corner, "Z", {"A": a, cell.enable: 1 - enabled}) for a in (0, 1)]
        for low, high in zip(*by_state):
            distinct(f"{low.figure} against A=1", low.first, high.first, CHARGE_PCT, CHARGE_FLOOR, "fF")
        rows += by_state[0] + by_state[1]

        for edge in EDGES:
            rows += check_disable(pool, kit, short, corner, edge, DISABLE_SLEW)
    return rows
