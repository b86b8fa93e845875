from liberty.parser import parse_liberty
from liberty.tokenized import ParserError

from .errors import HoverBusError


class LibertyError(HoverBusError):
    pass


def parse(text, source):
    try:
        return parse_liberty(text)
    except ParserError as problem:
        raise LibertyError(f"{source} cannot be read as Liberty: {problem}") from None
