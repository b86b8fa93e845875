import math

from .. import cells as cellmod
from .. import characterise
from .. import kit as kitmod
from .. import measure
from ..errors import HoverBusError
from ..measure import nanoseconds, render, spice
from ..pool import Job
from . import wire as wiremod

# holder's sequence, the same in the release deck and the full-bus deck
DISABLE = measure.START
HOLDER_RAMP = 100e-12
MOVE = DISABLE + HOLDER_RAMP + 0.2e-9
MOVED = MOVE + HOLDER_RAMP

SHORTEST_SETTLE = 1e-9
DRIFT_WINDOW = 1e-9
SUPPLIES = ("VGND", "VNB", "VPB", "VPWR")
HOLDS = ("case", "switch")

# ngspice takes one largest step for a whole run, which is COARSE here. A pulse train puts a breakpoint
# every STEP over the holder's sequence and the edge, and ngspice cuts its step after each breakpoint,
# so the steps there are 0.1 to 0.4 STEP.
STEP = 4e-12
COARSE = 50e-12
PACE_LEAD = 50e-12
SEQUENCE_TAIL = 1e-9

# fine window after the enable ramp; read_full_bus fails a run whose edge outlasts it
EDGE_BASE = 1e-9
EDGE_PER_FARAD = 40e-9 / 1e-12
PIN_ESTIMATE = 10e-15

# release charge: integrals up to RELEASE_FIRST, twice that, and so on after the A move
RELEASE_FIRST = 1e-9
RELEASE_POINTS = 9
RELEASE_TIMES = tuple(MOVED + RELEASE_FIRST * 2 ** power for power in range(RELEASE_POINTS))
RELEASE_TOLERANCE = 0.01
# 0.5 mV on a net of 20 fF
RELEASE_FLOOR = 0.01e-15

# time-step check
DELAY_STEP_LIMIT = 0.1e-12
START_STEP_LIMIT = 0.5e-3


class BusReferenceError(HoverBusError):
    pass


def level(vdd, value):
    return vdd if value else 0.0


def rail(edge):
    """Starting value of Z for an edge of Z."""
    if edge not in ("rise", "fall"):
        raise BusReferenceError(f"edge {edge!r} must be rise or fall")
    return 0 if edge == "rise" else 1


def enable_arc(cell):
    return next(arc for arc in cellmod.arcs(cell) if arc.timing_type == "three_state_enable")


def threshold(header, vdd, edge, kind):
    percent = {"delay": header.delay_threshold, "lower": header.slew_lower, "upper": header.slew_upper}[kind][edge]
    return percent / 100 * vdd


def pace_lines(windows, step):
    """Pulse sources that put a breakpoint every `step` (s) over each (begin, end) window, overlaps merged."""
    merged = []
    for begin, end in sorted(windows):
        if merged and begin <= merged[-1][1]:
            merged[-1] = (merged[-1][0], max(end, merged[-1][1]))
        else:
            merged.append((begin, end))
    width = f"{step * 1e12:.6g}p"
    lines = []
    for number, (begin, end) in enumerate(merged, 1):
        count = math.ceil((end - begin) / (4 * step) - 1e-9)
        lines.append(f"vpace{number} pace{number} 0 pulse(0 1 {nanoseconds(begin, 10)} {width} {width} {width}"
                     f" {4 * step * 1e12:.6g}p {count})")
    return lines


def _steps(label, step, coarse):
    if not (0 < step <= coarse and math.isfinite(coarse)):
        raise BusReferenceError(f"{label}: fine step {step!r} s and coarse step {coarse!r} s must be positive, "
                                f"the fine one at most the coarse one")


# release charge

def release_job(kit, cell, corner, edge, a_hold, a_after, step=STEP, coarse=COARSE):
    """The holder's whole sequence with Z held at the starting rail of `edge` by an ideal source.

    The holder drives Z to the rail with A at `a_hold`, is disabled, and its A then moves to `a_after`.
    The deck prints the source current's integral from the disable to each of RELEASE_TIMES and the
    steady current of the final state."""
    setup = characterise.setup_for(kit, cell, corner)
    label = setup.label("release", f"Z {edge}", f"A {a_hold} to {a_after}")
    z_start = rail(edge)
    if a_hold not in (0, 1) or a_after not in (0, 1):
        raise BusReferenceError(f"{label}: A states must be 0 or 1, got {a_hold!r} and {a_after!r}")
    if cellmod.output(setup.cell, a_hold) != z_start:
        raise BusReferenceError(f"{label}: with A at {a_hold} the holder drives Z to {1 - z_start}, "
                                f"not to the starting rail of a {edge} edge")
    _steps(label, step, coarse)
    vdd = setup.vdd
    enabled = cellmod.enabled_state(setup.cell)
    text = render(
        "release.sp", common=setup.common(), cell=setup.cell.name, corner=setup.corner.name,
        pin=setup.cell.enable.lower(), on=spice(level(vdd, enabled)), off=spice(level(vdd, 1 - enabled)),
        disable=nanoseconds(DISABLE, 10), disabled=nanoseconds(DISABLE + HOLDER_RAMP, 10),
        move=nanoseconds(MOVE, 10), moved=nanoseconds(MOVED, 10),
        a_hold=a_hold, a_after=a_after,
        a_hold_level=spice(level(vdd, a_hold)), a_after_level=spice(level(vdd, a_after)),
        z_start=spice(level(vdd, z_start)),
        pace="\n".join(pace_lines([(DISABLE - PACE_LEAD, MOVED + SEQUENCE_TAIL)], step)),
        step=f"{step * 1e12:.6g}p", coarse=f"{coarse * 1e12:.6g}p", stop=measure.stop_time(RELEASE_TIMES[-1]),
        untils=measure.words(nanoseconds(time, 10) for time in RELEASE_TIMES),
    )
    expect = tuple(f"q{index}" for index in range(1, RELEASE_POINTS + 1)) + ("leak",)
    return Job(text, expect, label)


def release_curve(values, label=""):
    """(time after the A move, charge) pairs of a release run, in s and C, the charge positive where it raises
    the bus. The charge is the source current's integral from the disable on, less the steady current of
    the final state over the same time, since that current is leakage and no charge of the sequence."""
    try:
        integrals = [values[f"q{index}"] for index in range(1, RELEASE_POINTS + 1)]
        leak = values["leak"]
    except KeyError as missing:
        raise BusReferenceError(f"{label}: the release run printed no {missing.args[0]}") from None
    numbers = [*integrals, leak]
    if not all(isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)
               for value in numbers):
        raise BusReferenceError(f"{label}: the release run printed a value that is not a finite number: {numbers!r}")
    return [(time - MOVED, integral - leak * (time - DISABLE)) for integral, time in zip(integrals, RELEASE_TIMES)]


def settled_release(values, label=""):
    """(time after the A move, charge) of the point at which read_release takes the charge, or None where the
    charge has not settled within the run."""
    curve = release_curve(values, label)
    charges = [charge for _, charge in curve]
    for index, charge in enumerate(charges[:-1]):
        allowed = max(RELEASE_TOLERANCE * abs(charge), RELEASE_FLOOR)
        if all(abs(later - charge) <= allowed for later in charges[index + 1:]):
            return curve[index]
    return None


def read_release(values, label=""):
    """Release charge (C) of a release run: the charge at the first of RELEASE_TIMES from which every later
    charge of the run stays within RELEASE_TOLERANCE of it, or within RELEASE_FLOOR where that is larger.

    The run is RELEASE_POINTS doublings long, so the rule is limited by that count, and a charge that
    still moves in its last doubling fails."""
    settled = settled_release(values, label)
    if settled is not None:
        return settled[1]
    curve = release_curve(values, label)
    charges = [charge for _, charge in curve]
    moved = charges[-1] - charges[-2]
    raise BusReferenceError(
        f"{label}: the release charge has not settled {curve[-1][0] * 1e9:.4g} ns after the A move: "
        f"{charges[-1] * 1e15:.4g} fC, of which {moved * 1e15:.3g} fC came in the last doubling")


# full-bus deck

def _check_case(case, corner, edge, slew, hold, label):
    if hold not in HOLDS:
        raise BusReferenceError(f"{label}: hold {hold!r} must be one of {', '.join(HOLDS)}")
    rail(edge)
    if isinstance(slew, bool) or not isinstance(slew, (int, float)) or not 0 < slew <= measure.LARGEST["slew"]:
        raise BusReferenceError(f"{label}: enable slew {slew!r} s must be positive and at most "
                                f"{measure.LARGEST['slew']:g} s")
    if corner not in case.corners:
        raise BusReferenceError(f"{label}: the case names no corner {corner}; it has {', '.join(case.corners)}")
    if not case.settle >= SHORTEST_SETTLE:
        raise BusReferenceError(f"{label}: settle time {case.settle!r} s is shorter than {SHORTEST_SETTLE:g} s")
    names = [driver.name for driver in case.drivers]
    if case.enable.driver not in names:
        raise BusReferenceError(f"{label}: the enabling driver {case.enable.driver!r} is not among the drivers")
    holder = case.enable.holder
    if holder is not None and (holder not in names or holder == case.enable.driver):
        raise BusReferenceError(f"{label}: holder {holder!r} must be another driver of the case")


def _nodes(case, network, label):
    nodes = {}
    for item in (*case.drivers, *case.receivers):
        if item.name not in network.pins:
            raise BusReferenceError(f"{label}: the wire has no node for {item.name}")
        nodes[item.name] = network.pins[item.name].lower()
    return nodes


def _instance(name, cell, ports, connect):
    return f"x{name} {' '.join(connect(port) for port in ports)} {cell.name}"


def _pin_lines(name, node, edge, header, vdd, after):
    lower, upper = threshold(header, vdd, edge, "lower"), threshold(header, vdd, edge, "upper")
    first, last = (lower, upper) if edge == "rise" else (upper, lower)
    return [
        f"meas tran m_{name}_first when v({node})={spice(first)} {edge}=1 td={after}",
        f"meas tran m_{name}_last when v({node})={spice(last)} {edge}=1 td={after}",
        f"let m_{name}_transition = (m_{name}_last - m_{name}_first) / {spice(header.derate)}",
        f'echo "{name}_transition = $&m_{name}_transition"',
        f'echo "{name}_end = $&m_{name}_last"',
    ]


def _stand_ins(case, holder, branches, label):
    names = {item.name for item in (*case.drivers, *case.receivers)}
    for name in branches:
        if name not in names:
            raise BusReferenceError(f"{label}: {name!r} is neither a driver nor a receiver of the case")
        if name == case.enable.driver:
            raise BusReferenceError(f"{label}: the enabling driver {name} keeps its netlist")
        if name == holder:
            raise BusReferenceError(f"{label}: the holder {name} keeps its netlist, because its release is "
                                    "part of the run; a switch hold sets it at its case A")


def full_bus_job(case, corner, edge, slew, hold="case", network=None, step=STEP, coarse=COARSE, settle=None,
                 branches=None, note="branches"):
    """The case's bus with every driver and receiver as its extracted netlist, Z making `edge` (rise or fall)
    after the enabling driver's enable pin takes a straight ramp of index slew `slew` (s).

    hold "case" starts the bus with the case's holder: a driver holder drives the starting rail, is
    disabled at DISABLE, moves its A to its case state by MOVED, and the bus floats for the case's settle
    time before the enable ramp starts; an ideal-source holder holds the bus as in the enable-arc
    characterisation. hold "switch" holds the bus at the rail by an ideal switch until HOLD_RELEASE before
    the enable ramp, every disabled driver at its case A throughout. The settle runs at `coarse`, the
    holder's sequence and the edge at `step` (s). The settle lasts the larger of the case's settle field and
    `settle` (s), the settle time of the net's pin models (models.settle_time), where that is given.

    `branches` puts a pin model (measure.branch_lines) in place of each disabled driver or receiver that it
    names, a receiver's own output load going with it; `note` names these stand-ins in the label."""
    branches = branches or {}
    label = f"{case.name}/{corner}/Z {edge}/{slew * 1e12:.4g} ps/{hold}" + (f"/{note}" if branches else "")
    _check_case(case, corner, edge, slew, hold, label)
    if settle is not None and (isinstance(settle, bool) or not isinstance(settle, (int, float))
                               or not settle >= SHORTEST_SETTLE or not math.isfinite(settle)):
        raise BusReferenceError(f"{label}: settle time {settle!r} s must be a number of at least {SHORTEST_SETTLE:g} s")
    _steps(label, step, coarse)
    network = network or wiremod.network(case, corner)
    nodes = _nodes(case, network, label)
    where = kitmod.corner(case.kit, corner)
    header = kitmod.header(case.kit)
    vdd = where.vdd
    holder = case.enable.holder if hold == "case" else None
    _stand_ins(case, holder, branches, label)
    cells = {short: cellmod.cell(case.kit, short) for short in
             sorted({item.cell for item in (*case.drivers, *case.receivers) if item.name not in branches})}
    netlists = {short: kitmod.extracted_netlist(cell.name) for short, cell in cells.items()}
    ports = {short: kitmod.subckt_ports(netlists[short], cell.name) for short, cell in cells.items()}

    # times
    z_start = rail(edge)
    edge_start = MOVED + (case.settle if settle is None else max(case.settle, settle))
    driving = next(driver for driver in case.drivers if driver.name == case.enable.driver)
    driving_cell = cells[driving.cell]
    in_edge = enable_arc(driving_cell).enable_edge
    full_swing = header.full_swing(slew, in_edge)
    pins = len(case.drivers) + len(case.receivers)
    stop = edge_start + full_swing + measure.settle(network.total_capacitance + pins * measure.BUS_PIN_GUESS)
    fine_end = min(edge_start + full_swing + EDGE_BASE
                   + EDGE_PER_FARAD * (network.total_capacitance + pins * PIN_ESTIMATE), stop)
    windows = [(edge_start - measure.HOLD_RELEASE - PACE_LEAD, fine_end)]
    if holder is not None:
        windows.append((DISABLE - PACE_LEAD, MOVED + SEQUENCE_TAIL))

    # wire
    wire_lines = [f"rw{index} {first.lower()} {second.lower()} {spice(ohm)}"
                  for index, (first, second, ohm) in enumerate(network.resistors, 1)]
    wire_lines += [f"cw{index} {node.lower()} 0 {spice(farad)}" for index, (node, farad) in enumerate(network.capacitors)]

    # drivers
    driver_lines = []
    for index, driver in enumerate(case.drivers, 1):
        name = f"d{index}"
        if driver.name in branches:
            driver_lines += [f"* {name} {driver.name}: {driver.cell} at {driver.at * 1e6:.6g} um, disabled, "
                             f"as its pin model of Z at A={driver.a}",
                             *measure.branch_lines(name, nodes[driver.name], branches[driver.name])]
            continue
        cell = cells[driver.cell]
        enabled = cellmod.enabled_state(cell)
        on, off = spice(level(vdd, enabled)), spice(level(vdd, 1 - enabled))
        if driver.name == case.enable.driver:
            role = "enables"
            enable = f"pwl(0 {off} {nanoseconds(edge_start, 10)} {off} {nanoseconds(edge_start + full_swing, 10)} {on})"
            a_value = spice(level(vdd, cellmod.a_for_output(cell, 1 - z_start)))
        elif driver.name == holder:
            role = "holds"
            a_rail, a_case = (spice(level(vdd, value)) for value in (cellmod.a_for_output(cell, z_start), driver.a))
            enable = f"pwl(0 {on} {nanoseconds(DISABLE, 10)} {on} {nanoseconds(DISABLE + HOLDER_RAMP, 10)} {off})"
            a_value = f"pwl(0 {a_rail} {nanoseconds(MOVE, 10)} {a_rail} {nanoseconds(MOVED, 10)} {a_case})"
        else:
            role = "disabled"
            enable, a_value = off, spice(level(vdd, driver.a))
        connect = {"A": f"a_{name}", cell.enable: f"en_{name}", "Z": nodes[driver.name]}
        driver_lines += [
            f"* {name} {driver.name}: {driver.cell} at {driver.at * 1e6:.6g} um, {role}",
            _instance(name, cell, ports[driver.cell], lambda port: connect.get(port, port.lower())),
            f"va_{name} a_{name} 0 {a_value}",
            f"ven_{name} en_{name} 0 {enable}",
        ]

    # receivers
    receiver_lines = []
    for index, receiver in enumerate(case.receivers, 1):
        name = f"r{index}"
        cell = cellmod.cell(case.kit, receiver.cell)
        if receiver.pin not in cell.inputs:
            raise BusReferenceError(f"{label}: receiver {receiver.name} names pin {receiver.pin}, "
                                    f"not an input of {receiver.cell}")
        if receiver.name in branches:
            receiver_lines += [f"* {name} {receiver.name}: {receiver.cell} pin {receiver.pin} at "
                               f"{receiver.at * 1e6:.6g} um, as its pin model",
                               *measure.branch_lines(name, nodes[receiver.name], branches[receiver.name])]
            continue
        tie = "vpwr" if cellmod.enabled_state(cell) else "vgnd"

        def connect(port, cell=cell, receiver=receiver, name=name, tie=tie):
            if port in SUPPLIES:
                return port.lower()
            if port == receiver.pin:
                return nodes[receiver.name]
            if port == "Z":
                return f"out_{name}"
            return tie if port == cell.enable else "vgnd"

        receiver_lines += [
            f"* {name} {receiver.name}: {receiver.cell} pin {receiver.pin} at {receiver.at * 1e6:.6g} um",
            _instance(name, cell, ports[receiver.cell], connect),
            f"cload_{name} out_{name} 0 {spice(receiver.load)}",
        ]

    # hold
    if holder is None:
        release = edge_start - measure.HOLD_RELEASE
        hold_text = render("bus_hold.sp", node=nodes[driving.name], z_start=spice(level(vdd, z_start)),
                           release=nanoseconds(release, 10),
                           released=nanoseconds(release + measure.SWITCH_RAMP, 10)).rstrip("\n")
        holder_title = "an ideal switch"
    else:
        hold_text = "* the holder is a driver"
        holder_title = holder

    # measurements
    after = nanoseconds(edge_start, 10)
    meas = [f"meas tran m_start find v({nodes[driving.name]}) at={after}",
            f"meas tran m_before find v({nodes[driving.name]}) at={nanoseconds(edge_start - DRIFT_WINDOW, 10)}",
            "let m_drift = m_start - m_before",
            f"let m_fine_end = {spice(fine_end)}",
            'echo "start = $&m_start"', 'echo "drift = $&m_drift"', 'echo "fine_end = $&m_fine_end"']
    enable_node = f"en_d{case.drivers.index(driving) + 1}"
    for index, receiver in enumerate(case.receivers, 1):
        name, node = f"r{index}", nodes[receiver.name]
        meas += [
            f"meas tran m_{name}_delay trig v({enable_node}) val={spice(threshold(header, vdd, in_edge, 'delay'))}"
            f" {in_edge}=1 td={after} targ v({node}) val={spice(threshold(header, vdd, edge, 'delay'))}"
            f" {edge}=1 td={after}",
            f'echo "{name}_delay = $&m_{name}_delay"',
            *_pin_lines(name, node, edge, header, vdd, after),
        ]
    for index, driver in enumerate(case.drivers, 1):
        meas += _pin_lines(f"d{index}", nodes[driver.name], edge, header, vdd, after)

    text = render(
        "bus.sp", case=case.name, corner=corner, edge=edge, driver=driving.name,
        slew=f"{slew * 1e12:.6g} ps", holder=holder_title,
        stand_ins=f", {len(branches)} pins as {note}" if branches else "",
        models="\n".join(kitmod.model_lines(where.process)),
        netlists="\n".join(f'.include "{netlists[short]}"' for short in cells),
        temp=spice(where.temp), vdd=spice(vdd),
        wire="\n".join(wire_lines), drivers="\n".join(driver_lines), receivers="\n".join(receiver_lines),
        hold=hold_text, pace="\n".join(pace_lines(windows, step)),
        step=f"{step * 1e12:.6g}p", stop=measure.stop_time(stop), coarse=f"{coarse * 1e12:.6g}p",
        meas="\n".join(meas),
    )
    return Job(text, full_bus_names(case), label)


def full_bus_names(case):
    names = ["start", "drift", "fine_end"]
    for index in range(1, len(case.receivers) + 1):
        names += [f"r{index}_delay", f"r{index}_transition", f"r{index}_end"]
    for index in range(1, len(case.drivers) + 1):
        names += [f"d{index}_transition", f"d{index}_end"]
    return tuple(names)


def read_full_bus(case, values, label=""):
    """One row a receiver: its delay and transition (s), the transition at every driver's Z (s), and the
    bus voltage at the start of the enable ramp with its drift over the DRIFT_WINDOW before it (V)."""
    label = label or case.name
    try:
        found = {name: values[name] for name in full_bus_names(case)}
    except KeyError as missing:
        raise BusReferenceError(f"{label}: the full-bus run printed no {missing.args[0]}") from None
    for name, value in found.items():
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise BusReferenceError(f"{label}: {name} is {value!r}, not a finite number")
    pins = [(f"r{index}", receiver.name) for index, receiver in enumerate(case.receivers, 1)]
    pins += [(f"d{index}", driver.name) for index, driver in enumerate(case.drivers, 1)]
    for key, name in pins:
        if found[f"{key}_end"] > found["fine_end"]:
            raise BusReferenceError(
                f"{label}: the edge at {name} ends at {found[f'{key}_end'] * 1e9:.4g} ns, after the fine step "
                f"stops at {found['fine_end'] * 1e9:.4g} ns")
        if not found[f"{key}_transition"] > 0:
            raise BusReferenceError(f"{label}: the transition at {name} is {found[f'{key}_transition']!r} s")
    drivers = {driver.name: found[f"d{index}_transition"] for index, driver in enumerate(case.drivers, 1)}
    rows = []
    for index, receiver in enumerate(case.receivers, 1):
        delay = found[f"r{index}_delay"]
        if not delay > 0:
            raise BusReferenceError(f"{label}: the delay at {receiver.name} is {delay!r} s")
        rows.append({"receiver": receiver.name, "delay": delay, "transition": found[f"r{index}_transition"],
                     "start": found["start"], "drift": found["drift"], "drivers": dict(drivers)})
    return rows


# time steps

def judge_steps(base, halved, settled_fine):
    """Shifts of the delays and transitions when the fine step is halved, and of the start voltage when
    the settle runs at the fine step; each run as read_full_bus rows of one case."""
    if not (len(base) == len(halved) == len(settled_fine)) or not base:
        raise BusReferenceError("the time-step runs give different or no receiver rows")
    delay = max(abs(new["delay"] - old["delay"]) for old, new in zip(base, halved))
    transition = max(abs(new["transition"] - old["transition"]) for old, new in zip(base, halved))
    start = abs(settled_fine[0]["start"] - base[0]["start"])
    return {"delay_shift": delay, "transition_shift": transition, "start_shift": start,
            "delay_passed": delay <= DELAY_STEP_LIMIT, "start_passed": start <= START_STEP_LIMIT}


def time_steps(pool, case, corner, edge, slew, hold="case", network=None, step=STEP, coarse=COARSE, settle=None):
    """The full bus at its steps, with the fine step halved, and with the settle at the fine step."""
    runs = [(step, coarse), (step / 2, coarse), (step, step)]
    jobs = [full_bus_job(case, corner, edge, slew, hold, network, fine, settling, settle) for fine, settling in runs]
    base, halved, settled_fine = (read_full_bus(case, values, job.label) for job, values in zip(jobs, pool.run(jobs)))
    return judge_steps(base, halved, settled_fine)
