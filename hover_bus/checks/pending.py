import re
from pathlib import Path

from ..errors import HoverBusError

# own accuracy gates, and the signoff checks that stand for one
GATES = ("reference", "unseen", "bus_delay", "timed_paths", "z_capacitance", "kit_median")


class PendingError(HoverBusError):
    pass


def read(path):
    path = Path(path)
    if not path.is_file():
        raise PendingError(f"{path} is missing")
    try:
        text = path.read_text()
    except UnicodeDecodeError as problem:
        raise PendingError(f"{path} is not UTF-8 text: {problem}") from None
    rows = []
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        match = re.match(r"^(\S+)\s+(\S.*)$", line)
        if not match or match.group(1).count(":") < 1:
            raise PendingError(f"{path}:{number}: not a row (KEY and reason): {line!r}")
        rows.append((match.group(1), match.group(2), number))
    return rows


def gate_rows(rows):
    """Rows that would stand an accuracy gate on the pending list."""
    found = []
    for key, reason, number in rows:
        parts = key.split(":")
        if parts[1] in GATES or any(part.startswith("kit_median") for part in parts[2:]):
            found.append((key, reason, number))
    return found


def check(path):
    rows = read(path)
    gates = gate_rows(rows)
    if gates:
        listed = "; ".join(f"line {number}: {key}" for key, _, number in gates)
        raise PendingError(f"an accuracy gate may never stand on the pending list: {listed}")
    return rows


def _liberty_rows(path, names):
    """Rows NAME:liberty:ITEM/present for NAME among `names`, as (the parts of ITEM, reason, key)."""
    for key, reason, number in read(path):
        parts = key.split(":")
        if len(parts) != 3 or parts[1] != "liberty" or parts[0].split("-")[0] not in names:
            continue
        item = parts[2].split("/")
        if item[-1] != "present" or len(item) not in (2, 3):
            raise PendingError(f"{path}:{number}: cannot read the left-out item {parts[2]!r}")
        yield item[:-1], reason, key


def corner_reasons(path, names):
    """Reason of each row NAME:liberty:CORNER/present, for NAME among `names`."""
    found = {}
    for item, reason, _ in _liberty_rows(path, names):
        if len(item) == 1:
            found.setdefault(item[0], []).append(reason)
    return found


def left_out(path, names):
    """Cells and corners that the pending list leaves out of the written libraries.

    Rows NAME:liberty:CELL/CORNER/present leave a cell out at a corner and
    NAME:liberty:CORNER/present a whole corner, for NAME among `names`.
    """
    cells, corners = set(), set()
    for item, _, _ in _liberty_rows(path, names):
        if len(item) == 2:
            cells.add(tuple(item))
        else:
            corners.add(item[0])
    return cells, corners


def left_out_by(path, names):
    """Keys of the rows that leave each (CELL, CORNER) or whole CORNER out, for NAME among `names`."""
    found = {}
    for item, _, key in _liberty_rows(path, names):
        found.setdefault(tuple(item) if len(item) == 2 else item[0], []).append(key)
    return found


def pin_model_rows(path):
    """(cell, corner, pin) of every pin model that a row hover-bus:pin_models:CELL/CORNER/PIN leaves out of the
    model file."""
    found = set()
    for key, _, _ in read(path):
        match = re.fullmatch(r"hover-bus:pin_models:([\w.]+)/([\w.]+)/(\w+)", key)
        if match:
            found.add(match.groups())
    return found


def pin_playback_rows(path):
    """Reason of each (cell, corner) whose pin models a row hover-bus:pin_playback:CELL/CORNER leaves out of the
    model file, because they played back past the bound."""
    found = {}
    for key, reason, _ in read(path):
        match = re.fullmatch(r"hover-bus:pin_playback:([\w.]+)/([\w.]+)", key)
        if match:
            found[match.groups()] = reason
    return found


def bus_case_rows(path):
    """Reason of each bus case that a row hover-bus:bus_cases:CASE names."""
    found = {}
    for key, reason, _ in read(path):
        match = re.fullmatch(r"hover-bus:bus_cases:(\w+)", key)
        if match:
            found[match.group(1)] = reason
    return found


def pin_model_listed(path, cell, corner, pin):
    """Whether a row leaves this pin model out: its own pin_models row, or the pin_playback row of its cell."""
    return (cell, corner, pin) in pin_model_rows(path) or (cell, corner) in pin_playback_rows(path)
