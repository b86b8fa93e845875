import argparse
import os
import sys

from . import cells as cellmod
from . import kit as kitmod
from .errors import HoverBusError, failed


class NotBuiltError(HoverBusError):
    pass


class Parser(argparse.ArgumentParser):
    """Command-line parser whose errors are one line with the package's prefix and exit status 2."""

    def error(self, message):
        sys.exit(failed(f"{message}; see {self.prog} --help"))


# kits and cells

def add_kit(parser):
    later = sorted(set(kitmod.KITS) - set(kitmod.BUILT_KITS))
    text = f"kit (default: hd; {', '.join(later)} not built yet)" if later else "kit (default: hd)"
    parser.add_argument("--kit", default="hd", help=text)


def built(kit, shorts=()):
    """Refuse a kit or cell that is unknown, or known and not built yet; every entry point asks here."""
    kitmod.kit_info(kit)
    if kit not in kitmod.BUILT_KITS:
        raise NotBuiltError(_not_built(kit, kitmod.BUILT_KITS))
    for short in shorts:
        cellmod.cell(kit, short)
        if short not in cellmod.DEFAULT_CELLS:
            raise NotBuiltError(_not_built(short, cellmod.DEFAULT_CELLS))


def _not_built(name, ready):
    return f"{name} is not built yet; built: {', '.join(ready)}"


# ngspice workers

def cores():
    """The cores that this process may use, which taskset or a container can narrow below the machine's."""
    return len(os.sched_getaffinity(0))


def _workers(text):
    try:
        count = int(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} is not a whole number") from None
    if count < 1:
        raise argparse.ArgumentTypeError(f"needs at least 1 worker, got {count}")
    return count


def add_jobs(parser):
    count = cores()
    parser.add_argument("-j", "--jobs", type=_workers, default=count, metavar="N",
                        help=f"ngspice workers (default: the cores this process may use, {count} here)")


def announce(workers):
    """The worker count on standard error before a run, so a narrowed process is seen at once."""
    print(f"ngspice workers: {workers} (cores this process may use: {cores()})", file=sys.stderr, flush=True)
