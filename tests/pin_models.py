import math

from hover_bus import cells as cellmod
from hover_bus import characterise
from hover_bus import kit as kitmod
from hover_bus.bus import models, reference
from hover_bus.bus.branch import Branch
from synthetic import synthetic

FF, PS, NS = 1e-15, 1e-12, 1e-9
RAMPS = characterise.ramp_times(kitmod.header("hd"))
QUASI_STATIC_RAMP = 640 * NS

# time constants of the made-up branches, each a different value
Z_TAUS = {("A=0", "rise"): 20 * PS, ("A=0", "fall"): 0.5 * NS, ("A=1", "rise"): 7.5 * NS, ("A=1", "fall"): 30 * PS}
INPUT_TAUS = {"rise": 2 * NS, "fall": 60 * PS}


def input_states(cell):
    enabled = cellmod.enabled_state(cell)
    return {"A": [f"{cell.enable}={enabled}"], cell.enable: ["A=0", "A=1"]}


def branch_for(short, pin, state, edge):
    """A made-up branch of one pin, state and edge."""
    size = 2.0 if short == "ebufn_1" else 3.0
    if pin == "Z":
        ca = (size + 0.4 * int(state[-1]) + (0.3 if edge == "fall" else 0.0)) * FF
        return Branch(ca, (0.5 + 0.25 * int(state[-1])) * FF, Z_TAUS[(state, edge)])
    return Branch((size - 0.5) * FF, 0.6 * FF, INPUT_TAUS[edge] * (1.5 if state == "A=1" else 1.0))


def ramp_rows(found):
    return [{"ramp": ramp, "threshold": float(found.per_volt(ramp)), "whole": float(found.per_volt(ramp))}
            for ramp in RAMPS]


def static_entry(found):
    return {"threshold": found.total, "ramp": QUASI_STATIC_RAMP, "leakage": 0.0}


def with_pin_charges(result, z=True, inputs=True):
    """A characterisation result with the charge tables and quasi-static charges of made-up branches."""
    short = result["short"]
    cell = cellmod.cell(result["kit"], short)
    if z:
        states = characterise.z_states(cell)
        result["z_ramps"] = {state: {edge: ramp_rows(branch_for(short, "Z", state, edge)) for edge in models.EDGES}
                             for state in states}
        result["z_static"] = {state: {edge: {**static_entry(branch_for(short, "Z", state, edge)), "node_starts": {}}
                                      for edge in models.EDGES} for state in states}
    if inputs:
        result["pin_ramps"], result["pin_static"] = {}, {}
        for pin, states in input_states(cell).items():
            result["pin_ramps"][pin] = {state: {edge: ramp_rows(branch_for(short, pin, state, edge))
                                                for edge in models.EDGES} for state in states}
            result["pin_static"][pin] = {state: {edge: static_entry(branch_for(short, pin, state, edge))
                                                 for edge in models.EDGES} for state in states}
    return result


def fitted(short="ebufn_1", corner="tt_025C_1v80"):
    return with_pin_charges(synthetic(short, corner))


# release charge

def release_charge(short, edge, a_after):
    """A made-up settled release charge, positive where it raises the bus."""
    sign = 1.0 if edge == "fall" else -1.0
    return sign * (0.4 + 0.3 * a_after + (0.2 if short == "einvp_2" else 0.0)) * FF


def release_values(charge, tau=2 * NS, leak=0.0):
    values = {"leak": leak}
    for index, time in enumerate(reference.RELEASE_TIMES, 1):
        after = time - reference.MOVED
        values[f"q{index}"] = leak * (time - reference.DISABLE) + charge * (1 - math.exp(-after / tau))
    return values


def releases(pool, kit, short, corner):
    """What models.releases gives for a holder, with no ngspice."""
    found = {}
    for edge, a_hold, a_after in models.release_plan(cellmod.cell(kit, short)):
        values = release_values(release_charge(short, edge, a_after))
        found.setdefault(edge, {})[models.release_key(a_hold, a_after)] = models.release_record(values)
    return found


def model_set(corner="tt_025C_1v80", shorts=("ebufn_1", "einvp_2"), kit="hd"):
    results = [fitted(short, corner) for short in shorts]
    release = {result["cell"]: releases(None, kit, result["short"], corner) for result in results}
    return models.build(kit, corner, results, release)
