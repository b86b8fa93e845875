class HoverBusError(RuntimeError):
    """Base of every error that the package raises on purpose."""


PREFIX = "hover-bus: "


def message(problem):
    return f"{PREFIX}{problem}"
