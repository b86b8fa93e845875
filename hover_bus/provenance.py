import os
import shlex
import subprocess
from dataclasses import dataclass
from pathlib import Path

from . import layout
from .errors import HoverBusError

PROGRAM = "hover-bus"
NOT_A_CHECKOUT = "none, not a git checkout"
NO_GIT = "unknown, git is not installed"


class ProvenanceError(HoverBusError):
    pass


@dataclass(frozen=True)
class Provenance:
    command: str
    commit: str
    ngspice: str


def command_line(argv, program=PROGRAM):
    return shlex.join([program, *map(str, argv)])


def _git(root, *arguments):
    # git's messages are matched below, so they must not be translated
    environment = {**os.environ, "LC_ALL": "C"}
    return subprocess.run(["git", "-C", str(root), *arguments], stdin=subprocess.DEVNULL, capture_output=True,
                          text=True, env=environment)


def _first_line(text):
    lines = text.strip().splitlines()
    return lines[0] if lines else "no message"


def commit(root=None):
    """HEAD of the tree at `root`, with -dirty when a tracked or untracked file differs from it."""
    root = Path(root or layout.ROOT).resolve()
    try:
        head = _git(root, "rev-parse", "--show-toplevel", "HEAD")
    except FileNotFoundError:
        return NO_GIT
    if head.returncode:
        if "not a git repository" in head.stderr:
            return NOT_A_CHECKOUT
        raise ProvenanceError(f"git rev-parse HEAD in {root} failed: {_first_line(head.stderr)}")
    top, revision = head.stdout.splitlines()

    # a tree unpacked inside another checkout is not that checkout's work
    if Path(top).resolve() != root:
        return NOT_A_CHECKOUT

    status = _git(root, "status", "--porcelain")
    if status.returncode:
        raise ProvenanceError(f"git status in {root} failed: {_first_line(status.stderr)}")
    return revision + ("-dirty" if status.stdout.strip() else "")
