import math
import re

from ..errors import HoverBusError


class ExpressionError(HoverBusError):
    pass


SUFFIXES = {
    "t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "mil": 25.4e-6,
    "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15,
}

# a number, its scale suffix and any unit letters after it, as SPICE reads "1.5uF"
NUMBER = re.compile(r"(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?", re.A)
SUFFIX = re.compile(r"(meg|mil|[tgkmunpf])?[a-z]*", re.I | re.A)
NAME = re.compile(r"[A-Za-z_][A-Za-z0-9_]*", re.A)
OPERATORS = ("**", "+", "-", "*", "/", "^", "(", ")", ",", "{", "}")

# agauss and gauss stand at their mean, because the Monte Carlo switches of the kit's sections are 0
FUNCTIONS = {
    "sqrt": (1, math.sqrt),
    "exp": (1, math.exp),
    "log": (1, math.log),
    "ln": (1, math.log),
    "abs": (1, abs),
    "pow": (2, math.pow),
    "pwr": (2, lambda x, y: math.copysign(abs(x) ** y, x)),
    "min": (2, min),
    "max": (2, max),
    "agauss": (3, lambda mean, deviation, sigmas: mean),
    "gauss": (3, lambda mean, deviation, sigmas: mean),
}


def number(text):
    """A SPICE number with an optional scale suffix; None when the text is not one."""
    text = text.strip()
    match = NUMBER.match(text)
    if not match:
        return None
    rest = SUFFIX.fullmatch(text[match.end():])
    if not rest:
        return None
    value = float(match.group())
    if rest.group(1):
        value *= SUFFIXES[rest.group(1).lower()]
    return value


def tokens(text):
    found = []
    position = 0
    while position < len(text):
        char = text[position]
        if char.isspace():
            position += 1
            continue
        match = NUMBER.match(text, position)
        if match and (char.isdigit() or char == "."):
            end = match.end()
            suffix = SUFFIX.match(text, end)
            found.append(("number", number(text[position:suffix.end()])))
            position = suffix.end()
            continue
        match = NAME.match(text, position)
        if match:
            found.append(("name", match.group().lower()))
            position = match.end()
            continue
        for operator in OPERATORS:
            if text.startswith(operator, position):
                found.append(("operator", operator))
                position += len(operator)
                break
        else:
            raise ExpressionError(f"unexpected {char!r} at column {position + 1}")
    return found


class _Parser:
    def __init__(self, text, lookup):
        self.text = text
        self.items = tokens(text)
        self.index = 0
        self.lookup = lookup

    def peek(self):
        return self.items[self.index] if self.index < len(self.items) else (None, None)

    def take(self, operator=None):
        kind, value = self.peek()
        if kind is None:
            raise ExpressionError("ends too early")
        if operator is not None and (kind != "operator" or value != operator):
            raise ExpressionError(f"expected {operator!r}, found {value!r}")
        self.index += 1
        return kind, value

    def parse(self):
        if not self.items:
            raise ExpressionError("is empty")
        value = self.sum()
        if self.index != len(self.items):
            raise ExpressionError(f"has {self.items[self.index][1]!r} left over")
        return value

    def sum(self):
        value = self.product()
        while self.peek() in (("operator", "+"), ("operator", "-")):
            _, operator = self.take()
            right = self.product()
            value = value + right if operator == "+" else value - right
        return value

    def product(self):
        value = self.unary()
        while self.peek() in (("operator", "*"), ("operator", "/")):
            _, operator = self.take()
            right = self.unary()
            if operator == "*":
                value *= right
            elif right == 0:
                raise ExpressionError("divides by zero")
            else:
                value /= right
        return value

    def unary(self):
        if self.peek() in (("operator", "-"), ("operator", "+")):
            _, operator = self.take()
            value = self.unary()
            return -value if operator == "-" else value
        return self.power()

    def power(self):
        value = self.atom()
        if self.peek() in (("operator", "**"), ("operator", "^")):
            self.take()
            exponent = self.unary()
            try:
                value = math.pow(value, exponent)
            except (ValueError, OverflowError):
                raise ExpressionError(f"cannot raise {value!r} to {exponent!r}") from None
        return value

    def atom(self):
        kind, value = self.take()
        if kind == "number":
            return value
        if kind == "operator" and value in ("(", "{"):
            inner = self.sum()
            self.take(")" if value == "(" else "}")
            return inner
        if kind == "name":
            if self.peek() == ("operator", "("):
                return self.call(value)
            return self.lookup(value)
        raise ExpressionError(f"unexpected {value!r}")

    def call(self, name):
        if name not in FUNCTIONS:
            raise ExpressionError(f"unknown function {name}")
        count, function = FUNCTIONS[name]
        self.take("(")
        arguments = [self.sum()]
        while self.peek() == ("operator", ","):
            self.take()
            arguments.append(self.sum())
        self.take(")")
        if len(arguments) != count:
            raise ExpressionError(f"{name} takes {count} arguments, given {len(arguments)}")
        try:
            return float(function(*arguments))
        except (ValueError, OverflowError, ZeroDivisionError):
            raise ExpressionError(f"{name} is undefined at {', '.join(map(repr, arguments))}") from None


def evaluate(text, lookup):
    """Evaluate a SPICE expression; `lookup(name)` gives the value of a parameter, names in lower case."""
    if not isinstance(text, str):
        raise ExpressionError(f"is not text: {text!r}")
    stripped = text.strip()
    if len(stripped) >= 2 and stripped[0] == stripped[-1] == "'":
        stripped = stripped[1:-1]
    value = _Parser(stripped, lookup).parse()
    if not math.isfinite(value):
        raise ExpressionError(f"is not finite: {value!r}")
    return value
