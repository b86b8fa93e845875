import json
import sys
from pathlib import Path


class HoverBusError(RuntimeError):
    """Base of every error that the package raises on purpose."""


PREFIX = "hover-bus: "


def message(problem):
    return f"{PREFIX}{problem}"


def failed(problem):
    """One line on standard error and the exit status of every entry point on an error."""
    print(message(problem), file=sys.stderr)
    return 2


def read_json(path, error, missing=""):
    """A JSON file's contents; a missing or garbled file raises `error`, `missing` saying what writes it."""
    path = Path(path)
    if not path.is_file():
        raise error(f"{path} is missing{missing}")
    try:
        return json.loads(path.read_text())
    except UnicodeDecodeError as problem:
        raise error(f"{path} is not UTF-8 text: {problem}") from None
    except json.JSONDecodeError as problem:
        raise error(f"{path} is not JSON: {problem}") from None
