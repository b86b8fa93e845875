import re
from dataclasses import dataclass, field
from functools import cached_property
from pathlib import Path

from .. import kit as kitmod
from ..errors import HoverBusError
from . import expr


class ModelError(HoverBusError):
    pass


class UnknownName(ModelError):
    pass


@dataclass(frozen=True)
class Definition:
    name: str
    text: str
    path: Path
    line: int

    def where(self):
        return f"{self.path}:{self.line}"


NAME_EQUALS = re.compile(r"([A-Za-z_][A-Za-z0-9_]*)\s*=(?!=)", re.A)


def logical_lines(path):
    """(first line number, text) of each line of a SPICE file, with continuations joined and comments gone."""
    path = Path(path)
    try:
        physical = path.read_text(errors="replace").splitlines()
    except OSError as problem:
        raise ModelError(f"cannot read {path}: {problem.strerror}") from None
    lines = []
    for number, text in enumerate(physical, 1):
        stripped = text.strip()
        if not stripped or stripped.startswith("*"):
            continue
        # ';' and '$ ' start a comment at the end of a line
        stripped = re.split(r";|\$\s", stripped, maxsplit=1)[0].rstrip()
        if stripped.startswith("+"):
            if not lines:
                raise ModelError(f"{path}:{number}: continuation line with nothing to continue")
            lines[-1][1] += " " + stripped[1:].strip()
        elif stripped:
            lines.append([number, stripped])
    return [(number, text) for number, text in lines]


def assignments(text, path, line):
    """The name = value pairs of a line, values kept as text; a value runs to the next name = at depth 0."""
    starts = []
    depth = 0
    quoted = False
    position = 0
    while position < len(text):
        char = text[position]
        if char == "'":
            quoted = not quoted
        elif not quoted and char in "({":
            depth += 1
        elif not quoted and char in ")}":
            depth -= 1
        elif not quoted and depth == 0:
            match = NAME_EQUALS.match(text, position)
            if match and (position == 0 or not (text[position - 1].isalnum() or text[position - 1] == "_")):
                starts.append(match)
                position = match.end()
                continue
        position += 1
    if depth != 0 or quoted:
        raise ModelError(f"{path}:{line}: unbalanced brackets or quotes")
    if not starts:
        return [], text.strip()
    pairs = []
    for index, match in enumerate(starts):
        end = starts[index + 1].start() if index + 1 < len(starts) else len(text)
        value = text[match.end():end].strip()
        if not value:
            raise ModelError(f"{path}:{line}: {match.group(1)} has no value")
        pairs.append(Definition(match.group(1).lower(), value, Path(path), line))
    return pairs, text[: starts[0].start()].strip()


class Scope:
    """Parameter values by name: own definitions first, then the parent's. Values are evaluated once."""

    def __init__(self, definitions, parent=None, given=None):
        self.definitions = dict(definitions)
        self.parent = parent
        self.values = dict(given or {})
        self.active = []

    def value(self, name):
        name = name.lower()
        if name in self.values:
            return self.values[name]
        if name not in self.definitions:
            if self.parent is None:
                raise UnknownName(f"unknown parameter {name}")
            return self.parent.value(name)
        definition = self.definitions[name]
        if name in self.active:
            chain = " -> ".join(self.active + [name])
            raise ModelError(f"{definition.where()}: parameter loop {chain}")
        self.active.append(name)
        try:
            value = self.evaluate(definition)
        finally:
            self.active.pop()
        self.values[name] = value
        return value

    def evaluate(self, definition):
        """A definition's value in this scope; an unknown name or a bad expression names its file and line."""
        try:
            return expr.evaluate(definition.text, self.value)
        except (expr.ExpressionError, UnknownName) as problem:
            raise ModelError(f"{definition.where()}: {definition.name} = {definition.text}: {problem}") from None


@dataclass
class Card:
    name: str
    kind: str
    params: dict
    path: Path
    line: int

    @property
    def base(self):
        return self.name.rsplit(".", 1)[0]

    def where(self):
        return f"{self.path}:{self.line}"


@dataclass
class Wrapper:
    name: str
    ports: list
    defaults: dict
    model: str
    instance: dict
    cards: list
    path: Path
    line: int
    element: str = ""
    nodes: list = field(default_factory=list)

    def scope(self, section, given):
        """The wrapper's parameters for an instance that gives `given` (name -> value, instance units)."""
        unknown = sorted(set(given) - set(self.defaults))
        if unknown:
            raise ModelError(f"{self.path}:{self.line}: {self.name} has no parameter {', '.join(unknown)}")
        return Scope(self.defaults, section.globals, {name.lower(): float(value) for name, value in given.items()})


def _section_files(process):
    params = []
    includes = []
    for text in kitmod.model_lines(process):
        if text.startswith(".param"):
            params.append(text)
        else:
            includes.append(Path(text.split(None, 1)[1].strip().strip('"')))
    return params, includes


def _section_lines(process, params):
    """The combined library's path and the line number of each of the section's .param lines (0 if not found)."""
    try:
        library = kitmod.pdk_root() / kitmod.MODELS
        lines = library.read_text().splitlines()
    except (kitmod.KitError, OSError):
        return Path(Path(kitmod.MODELS).name), [0] * len(params)
    start = next((index for index, line in enumerate(lines) if line.split()[:2] == [".lib", process]), 0)
    numbers = []
    for text in params:
        found = next((index + 1 for index in range(start, len(lines)) if lines[index].strip() == text), 0)
        numbers.append(found)
    return library, numbers


class Section:
    """One section of the kit's combined models: its global parameters, scale and MOSFET wrappers."""

    def __init__(self, process, params=None, includes=None):
        if params is None:
            params, includes = _section_files(process)
        self.process = process
        self.includes = [Path(path) for path in includes]
        definitions = {}
        self.scale = None
        library, numbers = _section_lines(process, params)
        for text, number in zip(params, numbers):
            pairs, _ = assignments(text[len(".param"):], library, number)
            for pair in pairs:
                definitions[pair.name] = pair
        for path in self.includes:
            if path.name.startswith("parameters_") or path.name == "models_global.spice":
                for number, text in logical_lines(path):
                    self._read(text, path, number, definitions)
        if self.scale is None:
            raise ModelError(f"no .option scale in the files of section {process}")
        self.globals = Scope(definitions)
        self._wrappers = {}

    def _read(self, text, path, number, definitions):
        word = text.split(None, 1)[0].lower()
        if word == ".param":
            pairs, rest = assignments(text[len(word):], path, number)
            if rest:
                raise ModelError(f"{path}:{number}: cannot read {rest!r} in .param")
            for pair in pairs:
                definitions[pair.name] = pair
        elif word in (".option", ".options"):
            pairs, _ = assignments(text[len(word):], path, number)
            for pair in pairs:
                if pair.name == "scale":
                    value = expr.number(pair.text)
                    if value is None or value <= 0:
                        raise ModelError(f"{path}:{number}: scale {pair.text!r} is not a positive number")
                    if self.scale is not None and value != self.scale:
                        raise ModelError(f"{path}:{number}: scale {value} differs from {self.scale} set before")
                    self.scale = value

    @cached_property
    def _fet_file(self):
        for path in self.includes:
            if path.name == "models_fet.spice":
                return path
        raise ModelError(f"section {self.process} includes no models_fet.spice")

    @cached_property
    def _fet_lines(self):
        return logical_lines(self._fet_file)

    def wrapper(self, name):
        key = name.lower()
        if key not in self._wrappers:
            self._wrappers[key] = self._wrapper(name)
        return self._wrappers[key]

    def _wrapper(self, name):
        lines = self._fet_lines
        path = self._fet_file
        start = None
        for index, (number, text) in enumerate(lines):
            words = text.split()
            if len(words) > 1 and words[0].lower() == ".subckt" and words[1].lower() == name.lower():
                start = index
                break
        if start is None:
            raise ModelError(f"{path} has no .subckt {name}")
        first_line, first = lines[start]
        pairs, head = assignments(first, path, first_line)
        words = head.split()
        defaults = {pair.name: pair for pair in pairs}

        element = None
        cards = []
        for number, text in lines[start + 1:]:
            word = text.split(None, 1)[0].lower()
            if word == ".ends":
                break
            if word == ".param":
                pairs, rest = assignments(text[len(word):], path, number)
                if rest:
                    raise ModelError(f"{path}:{number}: cannot read {rest!r} in .param")
                defaults.update({pair.name: pair for pair in pairs})
            elif word == ".model":
                pairs, head = assignments(text, path, number)
                parts = head.split()
                if len(parts) != 3 or parts[2].lower() not in ("nmos", "pmos"):
                    raise ModelError(f"{path}:{number}: cannot read the .model line {head!r}")
                cards.append(Card(parts[1].lower(), parts[2].lower(), {pair.name: pair for pair in pairs}, path, number))
            elif word.startswith("m"):
                if element is not None:
                    raise ModelError(f"{path}:{number}: {name} holds a second transistor")
                pairs, head = assignments(text, path, number)
                parts = head.split()
                if len(parts) != 6:
                    raise ModelError(f"{path}:{number}: cannot read the transistor line {head!r}")
                element = (parts[0], parts[1:5], parts[5].lower(), {pair.name: pair for pair in pairs}, number)
            else:
                raise ModelError(f"{path}:{number}: unexpected line in {name}: {text[:60]!r}")
        else:
            raise ModelError(f"{path}: .subckt {name} has no .ends")
        if element is None:
            raise ModelError(f"{path}:{first_line}: {name} holds no transistor")
        label, nodes, model, instance, _ = element
        own = [card for card in cards if card.base == model]
        if not own:
            raise ModelError(f"{path}:{first_line}: {name} holds no .model {model}.N")
        return Wrapper(words[1], words[2:], defaults, model, instance, own, path, first_line, label, nodes)


_sections = {}


def section(process):
    if process not in _sections:
        _sections[process] = Section(process)
    return _sections[process]


def read_cards(path, params=None):
    """The .model cards of a plain SPICE file, with values evaluated against `params` (name -> value)."""
    path = Path(path)
    scope = Scope({}, given={name.lower(): value for name, value in (params or {}).items()})
    cards = []
    for number, text in logical_lines(path):
        if text.split(None, 1)[0].lower() != ".model":
            continue
        pairs, head = assignments(text, path, number)
        parts = head.split()
        if len(parts) != 3 or parts[2].lower() not in ("nmos", "pmos"):
            raise ModelError(f"{path}:{number}: cannot read the .model line {head!r}")
        card = Card(parts[1].lower(), parts[2].lower(), {pair.name: pair for pair in pairs}, path, number)
        cards.append((card, {name: scope.evaluate(definition) for name, definition in card.params.items()}))
    if not cards:
        raise ModelError(f"{path} holds no .model card")
    return cards
