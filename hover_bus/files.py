import contextlib
import json
import os
import threading
from pathlib import Path

from .errors import HoverBusError


class WriteError(HoverBusError):
    pass


def write_text(path, text):
    """Write `text` to a temporary file in the same folder and rename it over `path`, so that a reader
    finds the old file or the new one whole, never a part."""
    path = Path(path)
    temporary = path.with_name(f".{path.name}.{os.getpid()}.{threading.get_ident()}.tmp")
    try:
        path.parent.mkdir(parents=True, exist_ok=True)
        temporary.write_text(text)
        os.replace(temporary, path)
    except OSError as problem:
        raise WriteError(f"cannot write {path}: {problem.strerror or problem}") from None
    finally:
        # a file in the place of the folder makes the temporary file's path no folder either
        with contextlib.suppress(FileNotFoundError, NotADirectoryError):
            temporary.unlink()
    return path


def write_json(path, data):
    return write_text(path, json.dumps(data, indent=1) + "\n")
