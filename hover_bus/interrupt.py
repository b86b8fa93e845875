import contextlib
import multiprocessing
import os
import signal
import subprocess
import sys
import threading
import time
from concurrent.futures import ProcessPoolExecutor
from contextlib import contextmanager

from .errors import message

SIGNALS = (signal.SIGINT, signal.SIGTERM, signal.SIGHUP)


class Interrupted(BaseException):
    """The first stopping signal, raised in the main thread once every ngspice run is killed, and by any
    later start of ngspice."""

    def __init__(self, number):
        super().__init__(number)
        self.number = number


_received = None
_running = set()


def _kill(pid):
    with contextlib.suppress(ProcessLookupError):
        os.kill(pid, signal.SIGKILL)


def _kill_group(pid):
    try:
        os.killpg(pid, signal.SIGKILL)
    except ProcessLookupError:
        # a worker that has not yet left the main group has no group of its own, and no ngspice run
        _kill(pid)


def _stop(number, frame):
    global _received
    first = _received is None
    _received = _received or number
    for child in multiprocessing.active_children():
        _kill_group(child.pid)
    for pid in list(_running):
        _kill(pid)

    # a second signal finds nothing left to stop, and must not break the unwinding of the first
    if first:
        raise Interrupted(number)


def _refuse():
    if _received:
        raise Interrupted(_received)


def ngspice(deck, folder, output):
    """Run ngspice in batch mode on a deck in its folder; its exit code and resource usage."""
    _refuse()
    process = subprocess.Popen(["ngspice", "-b", deck], cwd=folder, stdin=subprocess.DEVNULL,
                               stdout=output, stderr=subprocess.STDOUT)
    _running.add(process.pid)
    try:
        # a signal that came while ngspice was starting has missed it
        if _received:
            _kill(process.pid)

        # reap with wait4 so the cpu time belongs to this child alone, even with threads
        _, status, usage = os.wait4(process.pid, 0)
    finally:
        _running.discard(process.pid)
    process.returncode = os.waitstatus_to_exitcode(status)
    return process.returncode, usage


# pool workers

def _end_group(number, frame):
    os.killpg(0, signal.SIGKILL)


def _watch(parent):
    while os.getppid() == parent:
        time.sleep(0.5)
    os.killpg(0, signal.SIGKILL)


def _own_group():
    # a worker leads a process group of its own, so Ctrl-C reaches the main process alone and one killpg
    # takes the worker and its ngspice run; a signal sent to the worker itself does the same
    os.setpgid(0, 0)
    for number in SIGNALS:
        signal.signal(number, _end_group)

    # signals to the whole group no longer reach the worker, so it ends when the main process is gone,
    # however that happened (SIGKILL, Ctrl-\)
    threading.Thread(target=_watch, args=(os.getppid(),), daemon=True).start()


def processes(workers):
    return ProcessPoolExecutor(max_workers=workers, initializer=_own_group)


# entry points

@contextmanager
def guard(name):
    """Stop every ngspice run of a command on SIGINT, SIGTERM or SIGHUP, then exit with one line and
    status 128 plus the signal number."""
    global _received
    _received = None
    previous = {number: signal.signal(number, _stop) for number in SIGNALS}
    try:
        yield
    except Interrupted as stop:
        print(message(f"{name} interrupted by {signal.Signals(stop.number).name}; its ngspice runs are stopped"),
              file=sys.stderr, flush=True)
        raise SystemExit(128 + stop.number) from None
    finally:
        for number, handler in previous.items():
            signal.signal(number, handler)
