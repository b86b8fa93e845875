from dataclasses import dataclass, field
from pathlib import Path

import numpy

from ..errors import HoverBusError
from . import expr, models


class EvaluationError(HoverBusError):
    pass


# BSIM4 parameters that take L, W and P binning terms (BSIM4.3.0 Manual, Appendix B, with the
# BSIM4.5 additions), written out because the kit's cards also carry lkvth0, wku0, llc, lwl, wwl
# and wlc, which are length and width terms of other kinds
BINNABLE = frozenset("""
    cdsc cdscb cdscd cit nfactor xj vsat at a0 ags a1 a2 keta nsub ndep nsd phin ngate gamma1 gamma2
    vbx vbm xt k1 kt1 kt1l kt2 k2 k3 k3b w0 dvtp0 dvtp1 lpe0 lpeb dvt0 dvt1 dvt2 dvt0w dvt1w dvt2w
    drout dsub vth0 ua ua1 ub ub1 uc uc1 ud ud1 up lp u0 eu ute voff minv delta rdsw rsw
    rdw prwg prwb prt eta0 etab pclm pdiblc1 pdiblc2 pdiblcb fprout pdits pditsd pscbe1 pscbe2 pvag
    wr dwg dwb b0 b1 alpha0 alpha1 beta0 agidl bgidl cgidl egidl agisl bgisl cgisl egisl aigc bigc
    cigc aigsd bigsd cigsd aigs bigs cigs aigd bigd cigd aigbacc bigbacc cigbacc aigbinv bigbinv
    cigbinv nigc nigbinv nigbacc ntox eigbinv pigcd poxedge xrcrg1 xrcrg2 lambda vtl xn vfbsdoff
    tvfbsdoff tvoff cgsl cgdl ckappas ckappad cf clc cle vfbcv noff voffcv acde moin
    vfb kvth0we k2we ku0we
""".split())

# bin limits and the unit selector, which a flattened card leaves out
BIN_LIMITS = ("lmin", "lmax", "wmin", "wmax")

# BSIM4 defaults used by the overlap rules when a card leaves a value out
EPS0 = 8.85418e-12
DEFAULTS = {"epsrox": 3.9, "toxe": 3.0e-9, "xj": 1.5e-7, "cgsl": 0.0, "cgdl": 0.0, "wint": 0.0, "lint": 0.0,
            "xl": 0.0, "xw": 0.0, "ll": 0.0, "lw": 0.0, "lwl": 0.0, "lln": 1.0, "lwn": 1.0,
            "wl": 0.0, "ww": 0.0, "wwl": 0.0, "wln": 1.0, "wwn": 1.0}

# absolute tolerance of ngspice's own bin test, in metres
BIN_TOLERANCE = 1e-9


def binning_term(name):
    """The binnable parameter that `name` is an L, W or P term of, or None."""
    if len(name) > 1 and name[0] in "lwp" and name[1:] in BINNABLE:
        return name[1:]
    return None


@dataclass(frozen=True)
class Transistor:
    name: str
    nodes: tuple
    model: str
    params: dict
    line: int

    @property
    def drain(self):
        return self.nodes[0]


def subckt_lines(netlist, cell, error):
    """(line number, logical line) of each element of a cell's subcircuit; `error` is raised on a file that
    cannot be read or has no such subcircuit."""
    netlist = Path(netlist)
    try:
        lines = models.logical_lines(netlist)
    except models.ModelError as problem:
        raise error(str(problem)) from None
    found = []
    inside = seen = False
    for number, line in lines:
        words = line.split()
        if words[0].lower() == ".subckt":
            inside = len(words) > 1 and words[1] == cell
            seen = seen or inside
            continue
        if words[0].lower() == ".ends":
            if inside:
                break
            continue
        if inside:
            found.append((number, line))
    if not seen:
        raise error(f"{netlist} has no .subckt {cell}")
    return found


def transistors(netlist, cell):
    """The X lines of a cell's subcircuit whose model is a kit MOSFET wrapper."""
    found = []
    for number, line in subckt_lines(netlist, cell, EvaluationError):
        if not line.split()[0].lower().startswith("x"):
            continue
        pairs, head = models.assignments(line, netlist, number)
        parts = head.split()
        if len(parts) != 6:
            raise EvaluationError(f"{netlist}:{number}: cannot read the device line {head!r}")
        params = {}
        for pair in pairs:
            value = expr.number(pair.text)
            if value is None:
                raise EvaluationError(f"{netlist}:{number}: {pair.name}={pair.text} is not a number")
            params[pair.name] = value
        found.append(Transistor(parts[0], tuple(parts[1:5]), parts[5].lower(), params, number))
    if not found:
        raise EvaluationError(f"{netlist}: {cell} holds no transistor")
    return found


# bin choice

def _single(value):
    return numpy.float32(value)


def prune(limits, length, width, fingers, scale):
    """Indices of the bins that ngspice 45 keeps when it expands a wrapper whose X line gives l, w and nf.

    It stores the instance's l, w and nf and works out the scaled size in single precision, then keeps
    the bins with lmin <= L < lmax and wmin <= W < wmax, also in single precision."""
    length_single = _single(_single(scale) * _single(length))
    width_single = _single(_single(_single(scale) * _single(width)) / _single(fingers))
    kept = []
    for index, (lmin, lmax, wmin, wmax) in enumerate(limits):
        if (_single(lmin) <= length_single < _single(lmax)
                and _single(wmin) <= width_single < _single(wmax)):
            kept.append(index)
    return kept


def _inside(value, low, high):
    return abs(value - low) < BIN_TOLERANCE or abs(value - high) < BIN_TOLERANCE or low < value < high


def choose_bin(limits, length, width, fingers, scale):
    """The index of the bin that ngspice 45 gives an instance of a wrapper, or None when it finds none.

    `limits` is (lmin, lmax, wmin, wmax) of each card in file order, in metres, and length and width
    are the instance's l and w before scale. Of the bins that the expansion keeps, ngspice takes the
    last one in file order whose closed ranges hold L and W per finger within 1 nm, in double precision.
    This holds with ngbehavior=hsa, which the pool sets. Without it ngspice 45 does not divide W by nf
    and gives an instance on the top lmax, or 0.1 nm past it, the top bin."""
    if fingers <= 0 or length <= 0 or width <= 0:
        raise EvaluationError(f"l={length}, w={width} and nf={fingers} must be positive")
    kept = prune(limits, length, width, fingers, scale)
    size = (length * scale, width / fingers * scale)
    for index in reversed(kept):
        lmin, lmax, wmin, wmax = limits[index]
        if _inside(size[0], lmin, lmax) and _inside(size[1], wmin, wmax):
            return index
    return None


# evaluation

@dataclass
class Device:
    transistor: Transistor
    wrapper: str
    card: str
    kind: str
    limits: tuple
    length: float
    width: float
    fingers: float
    leff: float
    weff: float
    binunit: int
    values: dict
    given: dict
    instance: dict
    scale: float
    terms: dict = field(default_factory=dict)

    def flattened_name(self, prefix):
        return f"{prefix}_{self.transistor.name.lower()}"


def _card_values(card, scope):
    values = {}
    for name, definition in card.params.items():
        values[name] = scope.evaluate(definition)
    return values


def effective_size(values, length, width):
    """Leff and Weff of BSIM4, from the scaled L and W per finger."""
    get = lambda name: values.get(name, DEFAULTS[name])
    length_new = length + get("xl")
    width_new = width + get("xw")
    if length_new <= 0 or width_new <= 0:
        raise EvaluationError(f"L + XL {length_new!r} and W + XW {width_new!r} must be positive")
    t0 = length_new ** get("lln")
    t1 = width_new ** get("lwn")
    dl = get("lint") + get("ll") / t0 + get("lw") / t1 + get("lwl") / (t0 * t1)
    t2 = length_new ** get("wln")
    t3 = width_new ** get("wwn")
    dw = get("wint") + get("wl") / t2 + get("ww") / t3 + get("wwl") / (t2 * t3)
    leff = length_new - 2.0 * dl
    weff = width_new - 2.0 * dw
    if leff <= 0 or weff <= 0:
        raise EvaluationError(f"Leff {leff!r} or Weff {weff!r} is not positive")
    return leff, weff


def binunit(values, where):
    """ngspice reads a card without binunit as 1 (lengths in microns), and every other value as metres."""
    if "binunit" not in values:
        return 1
    value = values["binunit"]
    if value != int(value):
        raise EvaluationError(f"{where}: binunit {value!r} is not an integer")
    return int(value)


def binned(values, leff, weff, unit, where):
    """Every binnable parameter of a card at one Leff and Weff, and the terms that went into it."""
    if unit == 1:
        inverse_length, inverse_width = 1e-6 / leff, 1e-6 / weff
        inverse_area = 1e-12 / (leff * weff)
    else:
        inverse_length, inverse_width = 1.0 / leff, 1.0 / weff
        inverse_area = 1.0 / (leff * weff)
    result = {}
    terms = {}
    for name in values:
        base = binning_term(name)
        if base is not None and base not in values:
            raise EvaluationError(f"{where}: {name} is given without {base}")
    for name, value in values.items():
        if name not in BINNABLE:
            continue
        length_term = values.get("l" + name, 0.0)
        width_term = values.get("w" + name, 0.0)
        area_term = values.get("p" + name, 0.0)
        result[name] = (value + length_term * inverse_length + width_term * inverse_width
                        + area_term * inverse_area)
        if length_term or width_term or area_term:
            terms[name] = (value, length_term, width_term, area_term)
    return result, terms


def overlap(values):
    """CGSO, CGDO and CGBO of a card, each with whether the card gives it (BSIM4.3.0 Manual, A.17 Note-6)."""
    get = lambda name: values.get(name, DEFAULTS[name])
    coxe = get("epsrox") * EPS0 / get("toxe")
    result = {}
    for name, side in (("cgso", "cgsl"), ("cgdo", "cgdl")):
        if name in values:
            result[name] = (values[name], True)
            continue
        if "dlc" in values and values["dlc"] > 0.0:
            value = values["dlc"] * coxe - get(side)
        else:
            value = 0.6 * get("xj") * coxe

        # a negative value is kept, because ngspice clamps it only in its model check, which ng_nomodcheck skips
        result[name] = (value, False)
    if "cgbo" in values:
        result["cgbo"] = (values["cgbo"], True)
    else:
        # DWC defaults to WINT
        result["cgbo"] = (2.0 * values.get("dwc", get("wint")) * coxe, False)
    return result


def evaluate(section, transistor):
    """One transistor as ngspice evaluates it: its bin, Leff and Weff, and the values of a flattened card."""
    try:
        wrapper = section.wrapper(transistor.model)
    except models.ModelError as problem:
        raise EvaluationError(f"{transistor.name}: {problem}") from None
    scope = wrapper.scope(section, transistor.params)
    instance = {name: scope.evaluate(definition) for name, definition in wrapper.instance.items()}
    for name in ("l", "w"):
        if name not in instance:
            raise EvaluationError(f"{wrapper.path}:{wrapper.line}: the transistor of {wrapper.name} has no {name}")
    fingers = instance.get("nf", 1.0)

    limits = []
    for card in wrapper.cards:
        missing = [name for name in BIN_LIMITS if name not in card.params]
        if missing:
            raise EvaluationError(f"{card.where()}: {card.name} has no {', '.join(missing)}")
        limits.append(tuple(scope.evaluate(card.params[name]) for name in BIN_LIMITS))
    index = choose_bin(limits, instance["l"], instance["w"], fingers, section.scale)
    if index is None:
        raise EvaluationError(f"{transistor.name}: no bin of {wrapper.name} holds l={instance['l']:g} "
                              f"w={instance['w']:g} nf={fingers:g}")
    card = wrapper.cards[index]
    values = _card_values(card, scope)

    length = instance["l"] * section.scale
    width = instance["w"] / fingers * section.scale
    leff, weff = effective_size(values, length, width)
    unit = binunit(values, card.where())
    result, terms = binned(values, leff, weff, unit, card.where())
    flat = {}
    for name, value in values.items():
        if name in BIN_LIMITS or name == "binunit" or binning_term(name):
            continue
        flat[name] = result.get(name, value)
    given = overlap(values)
    for name, (value, _) in given.items():
        flat[name] = value
    return Device(transistor, wrapper.name, card.name, card.kind, limits[index], length, width, fingers,
                  leff, weff, unit, flat, given, instance, section.scale, terms)


# flattened cards

def _number(value):
    return repr(float(value))


def card_text(device, name):
    """A flattened .model card for one device."""
    lines = [f".model {name} {device.kind}"]
    ordered = ["level", "version"] + [key for key in device.values if key not in ("level", "version")]
    pairs = [f"{key}={_number(device.values[key])}" for key in ordered if key in device.values]
    for start in range(0, len(pairs), 4):
        lines.append("+ " + " ".join(pairs[start:start + 4]))
    return "\n".join(lines)


def element_text(device, label, model, nodes=None):
    """The element line of a flattened device, with the wrapper's instance parameters evaluated."""
    nodes = nodes or device.transistor.nodes
    pairs = " ".join(f"{key}={_number(value)}" for key, value in device.instance.items())
    return f"{label} {' '.join(nodes)} {model} {pairs}"
