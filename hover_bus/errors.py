import sys


class HoverBusError(RuntimeError):
    """Base of every error that the package raises on purpose."""


PREFIX = "hover-bus: "


def message(problem):
    return f"{PREFIX}{problem}"


def failed(problem):
    """One line on standard error and the exit status of every entry point on an error."""
    print(message(problem), file=sys.stderr)
    return 2
