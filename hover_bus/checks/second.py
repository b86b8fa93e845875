import math
from dataclasses import dataclass

from .. import cells as cellmod
from .. import characterise
from .. import measure
from ..pool import Job
from ..tables import RATIO_SLACK
from ..errors import HoverBusError

KIT = "hd"
CORNER = "tt_025C_1v80"
EDGES = ("rise", "fall")

# charge by a constant current
DRIVE_A = 1e-6
CHARGE_START_NS = 0.2
CHARGE_STOP_NS = 100.0
CHARGE_STEP_NS = 0.01
CHARGE_FLOOR_FF = 0.02

# The bound is 3% because rising A and enable edges, and Z of einvp_2 with A low, reach 50% on a
# knee of the charge curve, where a constant current and the 10 ns ramp differ by up to 2.5%.
CHARGE_PCT = 3.0

# disable delay from the printed waveform
DISABLE_SLEW_NS = 0.1
DISABLE_START_NS = 0.3
DISABLE_LEAD_NS = 0.05
DISABLE_TAIL_NS = 0.6
SAMPLE_NS = 0.001
MAX_STEP_NS = 0.001
DISABLE_PCT = 2.0
DISABLE_FLOOR_PS = 0.5


class SecondError(HoverBusError):
    pass


@dataclass(frozen=True)
class Row:
    figure: str
    first: float
    second: float
    error: float
    allowed: float

    @property
    def error_pct(self):
        return 100 * self.error / abs(self.first) if self.first else math.inf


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


def compare(figure, first, second, pct, floor):
    """Row of a first and a second value, raising when they differ by more than pct or floor."""
    first = _number(first, f"{figure}: first value")
    second = _number(second, f"{figure}: second value")
    bound = allowed(first, pct, floor)
    error = second - first
    if abs(error) > bound * (1 + RATIO_SLACK):
        raise SecondError(f"{figure}: second simulation gives {second:.5g} against {first:.5g}, "
                          f"off by {error:+.4g}, beyond {bound:.4g}")
    return Row(figure, first, second, error, bound)


def distinct(figure, one, other, pct, floor):
    """Raise unless a swap of two first values would miss the bound whatever the second values are."""
    one = _number(one, f"{figure}: first value")
    other = _number(other, f"{figure}: other value")
    bound = allowed(one, pct, floor) + allowed(other, pct, floor)
    if not abs(one - other) > bound:
        raise SecondError(f"{figure}: {one:.5g} and {other:.5g} differ by no more than {bound:.4g}, "
                          f"so a swap of them would pass")


def _spice(value):
    return f"{value:.6g}"


def _level(setup, value):
    return setup.vdd if value else 0.0


def _state_text(state):
    return " ".join(f"{name}={value}" for name, value in state.items())


# threshold charge

def charge_job(setup, pin, state, load_pf=None):
    cell = setup.cell
    node = pin.lower()
    sides = [f"vhold_{name.lower()} {name.lower()} 0 {_spice(_level(setup, value))}" for name, value in state.items()]
    load = f"cload z 0 {_spice(load_pf * 1e-12)}" if load_pf else ""
    lines, expect = [], []
    for edge in EDGES:
        rising = edge == "rise"
        start = 0.0 if rising else setup.vdd
        threshold = setup.header.delay_threshold[edge] / 100 * setup.vdd
        beyond = 0.75 * setup.vdd if rising else 0.25 * setup.vdd

        # the run stops past the threshold, because a pin that reaches only gates has no clamp,
        # and the breakpoint is deleted, or the next edge would stop at its first step
        lines += [
            f"alter vrail dc = {_spice(start)}",
            f"alter idrive dc = {_spice(DRIVE_A if rising else -DRIVE_A)}",
            f"stop when v({node}) {'>' if rising else '<'} {_spice(beyond)}",
            f"tran {CHARGE_STEP_NS}n {_spice(CHARGE_STOP_NS)}n 0 {CHARGE_STEP_NS}n",
            f"meas tran m_cross when v({node})={_spice(threshold)} {edge}=1",
            f"let m_elapsed = m_cross - {_spice(CHARGE_START_NS * 1e-9)}",
            f'echo "{edge}_elapsed = $&m_elapsed"',
            "destroy all",
            "delete all",
        ]
        expect.append(f"{edge}_elapsed")
    text = measure.render(
        "second_charge.sp", common=setup.common(), cell=cell.name, corner=setup.corner.name, pin=node,
        sides="\n".join(sides), load=load,
        opening=f"{_spice(CHARGE_START_NS - 0.0005)}n", opened=f"{_spice(CHARGE_START_NS + 0.0005)}n",
        edges="\n".join(lines),
    )
    return Job(text, tuple(expect), setup.label(pin, "second charge", _state_text(state)))


def read_charge(setup, values, label=""):
    """Threshold capacitance in fF for each edge from the time the current source takes."""
    found = {}
    for edge in EDGES:
        elapsed = _number(values.get(f"{edge}_elapsed"), f"{label}: {edge}_elapsed")
        if not elapsed > 0:
            raise SecondError(f"{label}: {edge} threshold reached {elapsed:.4g} s after the release")
        start = 0.0 if edge == "rise" else setup.vdd
        step = abs(setup.header.delay_threshold[edge] / 100 * setup.vdd - start)
        found[edge] = DRIVE_A * elapsed / step * 1e15
    return found


def check_charge(pool, kit, short, corner, pin, state):
    """Threshold capacitance of a pin in one state, first method against a constant current."""
    setup = characterise.setup_for(kit, short, corner)
    load = None if pin == "Z" else measure.FIRST_LOAD_PF
    first_job = measure.charge_job(setup, pin, state, load_pf=load)
    second_job = charge_job(setup, pin, state, load)
    first_values, second_values = pool.run([first_job, second_job])
    first = measure.read_charge(setup, first_values, first_job.label)
    second = read_charge(setup, second_values, second_job.label)

    rows = []
    for edge in EDGES:
        figure = f"{setup.label(pin, _state_text(state), edge)} threshold capacitance (fF)"
        rows.append(compare(figure, first[edge].threshold * 1e3, second[edge], CHARGE_PCT, CHARGE_FLOOR_FF))
    distinct(setup.label(pin, _state_text(state), "rise and fall"), rows[0].first, rows[1].first,
             CHARGE_PCT, CHARGE_FLOOR_FF)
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


def disable_job(setup, edge, slew_ns):
    cell = setup.cell
    header = setup.header
    enabled, disabled, held, a_value = _disable_state(cell, edge)
    in_edge = "rise" if disabled else "fall"
    span = (header.slew_upper[in_edge] - header.slew_lower[in_edge]) / 100
    ramp = slew_ns * header.derate / span
    window = DISABLE_START_NS - DISABLE_LEAD_NS
    stop = DISABLE_START_NS + ramp + DISABLE_TAIL_NS
    samples = round((stop - window) / SAMPLE_NS) + 1
    stop = window + (samples - 1) * SAMPLE_NS
    text = measure.render(
        "second_disable.sp", common=setup.common(), cell=cell.name, corner=setup.corner.name,
        pin=cell.enable.lower(), a_level=_spice(_level(setup, a_value)),
        held=_spice(setup.vdd * (0.1 if held == 0 else 0.9)),
        start=f"{_spice(DISABLE_START_NS)}n", end=f"{_spice(DISABLE_START_NS + ramp)}n",
        step=f"{_spice(SAMPLE_NS)}n", stop=f"{_spice(stop)}n", window=f"{_spice(window)}n",
        max_step=f"{_spice(MAX_STEP_NS)}n",
        **{"from": _spice(_level(setup, enabled)), "to": _spice(_level(setup, disabled))},
    )
    expect = ("samples", "first") + tuple(f"i{k}" for k in range(samples)) + tuple(f"v{k}" for k in range(samples))
    label = setup.label(f"{cell.enable}-Z", "second disable", edge, f"{slew_ns:g} ns")
    return Job(text, expect, label), {"samples": samples, "window": window, "in_edge": in_edge, "held": held}


def _crossing(times, values, level, after, label):
    previous = None
    for time, value in zip(times, values):
        if time < after:
            continue
        if previous is not None and (previous[1] - level) * (value - level) <= 0 and previous[1] != value:
            return previous[0] + (level - previous[1]) * (time - previous[0]) / (value - previous[1])
        previous = (time, value)
    raise SecondError(f"{label}: never crosses {level:.5g} after {after * 1e9:.4g} ns")


def disable_delay(setup, values, grid, label=""):
    """Delay in ps from the enable's threshold crossing to the hold current's fall to a tenth."""
    samples = grid["samples"]
    count = _number(values.get("samples"), f"{label}: samples")
    first = _number(values.get("first"), f"{label}: first")
    if count != samples or abs(first * 1e9 - grid["window"]) > 1e-3 * SAMPLE_NS:
        raise SecondError(f"{label}: waveform has {count:g} samples from {first:.5g} s, "
                          f"expected {samples} from {grid['window']:g} ns")
    times = [(grid["window"] + k * SAMPLE_NS) * 1e-9 for k in range(samples)]
    current = [_number(values.get(f"i{k}"), f"{label}: i{k}") for k in range(samples)]
    enable = [_number(values.get(f"v{k}"), f"{label}: v{k}") for k in range(samples)]

    # hold current just before the enable moves
    start = DISABLE_START_NS * 1e-9
    before = [value for time, value in zip(times, current) if time <= start + 1e-18][-1]
    pulling = grid["held"] == 0
    if before == 0 or (before < 0) != pulling:
        raise SecondError(f"{label}: hold current {before:.4g} A before the event does not show Z "
                          f"driven to {grid['held']}")

    threshold = setup.header.delay_threshold[grid["in_edge"]] / 100 * setup.vdd
    input_cross = _crossing(times, enable, threshold, start, f"{label}: enable")
    released = _crossing(times, current, 0.1 * before, start, f"{label}: hold current")
    return (released - input_cross) * 1e12


def check_disable(pool, kit, short, corner, edge, slew):
    """Disable delay at one slew, first method against the printed waveform."""
    setup = characterise.setup_for(kit, short, corner)
    arc = next(arc for arc in cellmod.arcs(setup.cell) if arc.timing_type == "three_state_disable")
    other = "fall" if edge == "rise" else "rise"
    first_job = measure.disable_job(setup, arc, edge, [slew])
    other_job = measure.disable_job(setup, arc, other, [slew])
    second_job, grid = disable_job(setup, edge, slew)
    first_values, other_values, second_values = pool.run([first_job, other_job, second_job])
    first = measure.read_disable(first_values, 1, first_job.label)[0] * 1e12
    other_first = measure.read_disable(other_values, 1, other_job.label)[0] * 1e12
    second = disable_delay(setup, second_values, grid, second_job.label)

    name = {"rise": "0 to Z", "fall": "1 to Z"}[edge]
    figure = f"{setup.label(f'{setup.cell.enable}-Z', name, f'{slew:g} ns')} disable delay (ps)"
    row = compare(figure, first, second, DISABLE_PCT, DISABLE_FLOOR_PS)
    distinct(setup.label(f"{setup.cell.enable}-Z", "0 to Z and 1 to Z", f"{slew:g} ns"), first, other_first,
             DISABLE_PCT, DISABLE_FLOOR_PS)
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
            distinct(f"{low.figure} against A=1", low.first, high.first, CHARGE_PCT, CHARGE_FLOOR_FF)
        rows += by_state[0] + by_state[1]

        for edge in EDGES:
            rows += check_disable(pool, kit, short, corner, edge, DISABLE_SLEW_NS)
    return rows
