import itertools
import re
from dataclasses import dataclass

from .kit import kit_info
from .errors import HoverBusError


class CellError(HoverBusError, ValueError):
    pass


@dataclass(frozen=True)
class Cell:
    kit: str
    short: str
    enable: str
    function: str
    three_state: str

    @property
    def name(self):
        return f"{kit_info(self.kit)['library']}__{self.short}"

    @property
    def inputs(self):
        return ("A", self.enable)


# first release, both kits
KINDS = {
    "ebufn_1": ("TE_B", "A", "TE_B"),
    "ebufn_4": ("TE_B", "A", "TE_B"),
    "einvp_2": ("TE", "!A", "!TE"),
    "einvn_8": ("TE_B", "!A", "TE_B"),
}

DEFAULT_CELLS = ("ebufn_1", "einvp_2")


def cell(kit, short):
    if short not in KINDS:
        later = [name for name in KINDS if name not in DEFAULT_CELLS]
        raise CellError(f"unknown cell {short!r}; known: {', '.join(DEFAULT_CELLS)} (not built yet: {', '.join(later)})")
    enable, function, three_state = KINDS[short]
    return Cell(kit, short, enable, function, three_state)


# boolean expressions

_TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z_0-9]*)|([!()&|*+'^])|(\S))")


def _tokens(text):
    tokens = []
    for name, operator, bad in _TOKEN.findall(text):
        if bad:
            raise CellError(f"cannot read {bad!r} in expression {text!r}")
        tokens.append(name or operator)
    return tokens


def evaluate(text, values):
    """Evaluate a Liberty boolean expression (! ' & * | + ^, parentheses) for pin values of 0 or 1."""
    tokens = _tokens(text)
    position = 0

    def peek():
        return tokens[position] if position < len(tokens) else None

    def take():
        nonlocal position
        if position >= len(tokens):
            raise CellError(f"expression {text!r} ends early")
        position += 1
        return tokens[position - 1]

    def primary():
        token = peek()
        if token is None:
            raise CellError(f"expression {text!r} ends early")
        if token == "!":
            take()
            value = not primary()
        elif token == "(":
            take()
            value = either()
            if take() != ")":
                raise CellError(f"unbalanced parentheses in {text!r}")
        elif token in ("0", "1"):
            take()
            value = token == "1"
        elif re.fullmatch(r"[A-Za-z_]\w*", token):
            take()
            if token not in values:
                raise CellError(f"pin {token!r} of {text!r} has no value")
            value = bool(values[token])
        else:
            raise CellError(f"unexpected {token!r} in {text!r}")
        while peek() == "'":
            take()
            value = not value
        return value

    def both():
        value = primary()
        while peek() in ("&", "*") or (peek() is not None and peek() not in ("|", "+", "^", ")")):
            if peek() in ("&", "*"):
                take()
            value = primary() and value
        return value

    def either():
        value = both()
        while peek() in ("|", "+", "^"):
            operator = take()
            other = both()
            value = (value != other) if operator == "^" else (value or other)
        return value

    result = either()
    if position != len(tokens):
        raise CellError(f"unexpected {tokens[position]!r} in {text!r}")
    return result


def _states(pins):
    for bits in itertools.product((0, 1), repeat=len(pins)):
        yield dict(zip(pins, bits))


def unate(text, pin, pins):
    """positive_unate, negative_unate or non_unate of expression `text` in `pin`."""
    rises = falls = False
    for state in _states([name for name in pins if name != pin]):
        low = evaluate(text, {**state, pin: 0})
        high = evaluate(text, {**state, pin: 1})
        rises |= high and not low
        falls |= low and not high
    if rises and falls:
        return "non_unate"
    if falls:
        return "negative_unate"
    if rises:
        return "positive_unate"
    raise CellError(f"{text!r} does not depend on {pin}")


@dataclass(frozen=True)
class Arc:
    related: str
    timing_type: str
    timing_sense: str
    enable_edge: str = ""


def arcs(cell):
    """The three timing groups on Z, with senses derived from function and three_state."""
    pins = list(cell.inputs)
    combinational = unate(cell.function, "A", pins)
    disable = unate(cell.three_state, cell.enable, pins)
    enable = {"positive_unate": "negative_unate", "negative_unate": "positive_unate"}.get(disable)
    if enable is None:
        raise CellError(f"{cell.name}: three_state {cell.three_state!r} is not unate in {cell.enable}")
    enable_rises = enable == "positive_unate"
    return (
        Arc("A", "combinational", combinational),
        Arc(cell.enable, "three_state_enable", enable, "rise" if enable_rises else "fall"),
        Arc(cell.enable, "three_state_disable", disable, "fall" if enable_rises else "rise"),
    )


def enabled_state(cell):
    """Value of the enable pin that drives Z."""
    for value in (0, 1):
        if not evaluate(cell.three_state, {cell.enable: value, "A": 0}):
            return value
    raise CellError(f"{cell.name}: three_state {cell.three_state!r} never enables Z")


def output(cell, a_value):
    return int(evaluate(cell.function, {"A": a_value, cell.enable: enabled_state(cell)}))


def a_for_output(cell, z_value):
    for a_value in (0, 1):
        if output(cell, a_value) == z_value:
            return a_value
    raise CellError(f"{cell.name}: Z never reaches {z_value}")
