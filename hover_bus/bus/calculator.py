import math
import time
from dataclasses import dataclass

from .. import kit as kitmod
from .. import layout, liberty
from ..errors import HoverBusError
from . import load as loadmod
from . import models as modelmod
from . import solve
from . import wire as wiremod
from .branch import Branch

PICOSECOND = 1e-12

# solve takes a branch only with a positive tau, which a branch without Cb never uses
LUMPED_TAU = 1e-12
ROLES = ("driver", "receiver")


class CalculatorError(HoverBusError):
    pass


@dataclass(frozen=True)
class Response:
    """The enabling driver's model and each receiver's solve.Arrival for one set of pin loads."""
    driver: loadmod.DriverModel
    arrivals: dict


@dataclass(frozen=True)
class Estimate:
    """One corner, edge and enable slew of a case: the start offset (V), and the response with the pins' branch
    models, with the receiver pins at their written capacitance, and with every pin at its written value."""
    corner: str
    edge: str
    slew: float
    settle: float
    offset: float
    branch: Response
    receivers_written: Response
    lumped: Response
    seconds: float


def label(case, corner, edge, slew):
    return f"{case.name}/{corner}/Z {edge}/{slew / PICOSECOND:.4g} ps"


def inputs(kit, corner):
    """The delivered library (max view) and the pin model file of a corner."""
    library = liberty.read_library(layout.library(kit, corner, "delivered"), corner=corner)
    models = modelmod.read_models(layout.bus_models(kit, corner), kit, corner)
    return library, models


def written_branches(case, corner, edge, library, models, network, roles=ROLES):
    """(node, Branch) of every pin but the enabling driver's Z, in the order of models.net_pins. A pin of a role
    in `roles` is a capacitor of its written value for the edge (a driver's Z in the max view, a receiver pin its
    own), and any other pin its branch model."""
    where = f"{case.name}/{corner}/Z {edge}"
    found = []
    for role, name, short, pin, state in modelmod.net_pins(case, edge):
        if role == "enabling":
            continue
        here = f"{where}/{name}"
        if ("receiver" if role == "receiver" else "driver") in roles:
            branch = Branch(loadmod.written(library, case.kit, short, pin, edge, here), 0.0, LUMPED_TAU)
        else:
            branch = loadmod.pin_branch(modelmod.pin_model(models, case.kit, short, pin, state, edge, here), here)
        found.append((network.pins[name], branch))
    return found


def respond(case, corner, edge, slew, library, models, network, branches, offset):
    """The driver model over `branches` and the network's response to its ramp from the start offset."""
    header = kitmod.header(case.kit)
    driver = loadmod.driver_model(case, corner, edge, slew, library, models, network, branches)
    source = solve.ramp(driver.delay, driver.transition, header, edge)
    receivers = {item.name: network.pins[item.name] for item in case.receivers}
    arrivals = solve.respond(network, branches, network.pins[case.enable.driver], source, offset, receivers,
                             kitmod.corner(case.kit, corner).vdd, edge, header, label(case, corner, edge, slew))
    return Response(driver, arrivals)


def estimate(case, corner, edge, slew, library, models, settle, network=None):
    """Each receiver's delay and transition at a corner, edge of Z and enable slew (s), the bus started at the
    holder's release charge at `settle` (s) over the net's quasi-static capacitance. The responses with written
    values keep that start, so that they differ from the branch models' by the pin loads alone."""
    if isinstance(settle, bool) or not isinstance(settle, (int, float)) or not math.isfinite(settle) or settle <= 0:
        raise CalculatorError(f"{label(case, corner, edge, slew)}: settle time {settle!r} s is not a positive time")
    started = time.perf_counter()
    network = network or wiremod.network(case, corner)
    offset = solve.start_offset(case, corner, edge, models, settle, network)
    branches = loadmod.net_branches(case, corner, edge, models, network)
    responses = [respond(case, corner, edge, slew, library, models, network, found, offset) for found in (
        branches, written_branches(case, corner, edge, library, models, network, ("receiver",)),
        written_branches(case, corner, edge, library, models, network))]
    return Estimate(corner, edge, slew, settle, offset, *responses, time.perf_counter() - started)


def estimates(case, corners, slews, settles, loaded):
    """Estimate of every corner, edge and slew, keyed (corner, edge, slew); `loaded` gives each corner's
    library and models as inputs() does, and `settles` each corner's settle time."""
    found = {}
    for corner in corners:
        library, models = loaded[corner]
        network = wiremod.network(case, corner)
        for edge in case.enable.edges:
            for slew in slews:
                found[(corner, edge, slew)] = estimate(case, corner, edge, slew, library, models, settles[corner],
                                                       network)
    return found
