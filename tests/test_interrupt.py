import json
import multiprocessing
import os
import signal
import subprocess
import sys
import time
from concurrent.futures.process import BrokenProcessPool
from pathlib import Path

import pytest

from hover_bus import layout
from hover_bus.pool import Pool

import slow_run
import processes

STUB = Path(slow_run.__file__)
STARTED = 15
STOPPED = 5


def session(leader):
    """(pid, name) of every live process in the session that the test started."""
    return [(pid, name) for pid, name, _, number in processes.live() if number == leader]


def entries(folder):
    return sorted(json.loads(path.read_text())["label"] for path in (folder / "cache").glob("*/*.json"))


def start(command, folder):
    """The command in a session of its own, with the stub's folder and this tree on its path."""
    environment = dict(os.environ, SLOW_RUN_FOLDER=str(folder), PYTHONPATH=str(layout.ROOT))
    with open(folder / "stdout", "w") as stdout, open(folder / "stderr", "w") as stderr:
        return subprocess.Popen(command, cwd=layout.ROOT, env=environment, stdin=subprocess.DEVNULL,
                                stdout=stdout, stderr=stderr, start_new_session=True)


def wait_for(condition, seconds):
    limit = time.monotonic() + seconds
    while time.monotonic() < limit:
        if condition():
            return True
        time.sleep(0.1)
    return False


def interrupt_run(command, folder, send, cached):
    """Start a run, signal it once `cached` quick jobs are in the cache and two slow ngspice runs are going,
    and return its exit status, the seconds it took to stop and its standard error."""
    process = start(command, folder)
    try:
        def going():
            running = [name for _, name in session(process.pid)].count("ngspice")
            return running == 2 and len(entries(folder)) == cached
        assert wait_for(going, STARTED), f"no two slow ngspice runs after {STARTED} s"

        signalled = time.monotonic()
        send(process.pid)
        try:
            status = process.wait(STOPPED)
        except subprocess.TimeoutExpired:
            status = None
        stopped = time.monotonic() - signalled

        # a killed process can take a moment to leave, and a worker looks for its parent twice a second
        wait_for(lambda: not session(process.pid), 2)
        left = session(process.pid)
    finally:
        for pid, _ in session(process.pid):
            os.kill(pid, signal.SIGKILL)
        process.kill()
        process.wait()
    assert status is not None, f"still running {STOPPED} s after the signal"
    assert left == [], f"left running: {left}"
    return status, stopped, (folder / "stderr").read_text()


def check_message(stderr, name, number):
    lines = [line for line in stderr.splitlines() if line.startswith("hover-bus:")]
    assert "Traceback" not in stderr and len(lines) == 1, stderr
    assert f"hover-bus: {name} interrupted by {signal.Signals(number).name}; " in lines[0]


SIGNALS = [signal.SIGINT, signal.SIGTERM]
QUICK = [f"quick {index}" for index in range(slow_run.QUICK)]


@pytest.mark.ngspice
@pytest.mark.parametrize("number", SIGNALS, ids=lambda number: signal.Signals(number).name)
def test_signal_to_lib_stops_its_pool(tmp_path, number):
    command = [sys.executable, str(STUB), "lib"]
    status, stopped, stderr = interrupt_run(command, tmp_path, lambda pid: os.kill(pid, number), len(QUICK))

    assert status == 128 + number and stopped < STOPPED
    check_message(stderr, "lib", number)
    assert entries(tmp_path) == QUICK
    assert list((tmp_path / "cache").glob("*/*.tmp")) == []


@pytest.mark.ngspice
def test_sigkill_of_lib_leaves_no_worker(tmp_path):
    command = [sys.executable, str(STUB), "lib"]
    status, _, _ = interrupt_run(command, tmp_path, lambda pid: os.kill(pid, signal.SIGKILL), len(QUICK))

    assert status == -signal.SIGKILL
    assert entries(tmp_path) == QUICK


@pytest.mark.ngspice
def test_worker_killed_from_outside_stops_lib_in_one_line(tmp_path):
    command = [sys.executable, str(STUB), "lib"]

    def kill_a_worker(pid):
        # a stray kill of one worker, whose handler takes its ngspice run with it
        worker = next(child for child in children(pid) if children(child))
        os.kill(worker, signal.SIGTERM)

    status, stopped, stderr = interrupt_run(command, tmp_path, kill_a_worker, len(QUICK))
    assert status == 2 and stopped < STOPPED
    lines = [line for line in stderr.splitlines() if line.startswith("hover-bus:")]
    assert "Traceback" not in stderr and len(lines) == 1, stderr
    assert lines[0].startswith("hover-bus: pool hd ebufn_1 tt_025C_1v80: a worker process ended without its result")
    assert entries(tmp_path) == QUICK


@pytest.mark.ngspice
def test_sigterm_to_playback_stops_its_own_pool(tmp_path):
    command = [sys.executable, str(STUB), "playback"]
    status, _, stderr = interrupt_run(command, tmp_path, lambda pid: os.kill(pid, signal.SIGTERM), len(QUICK))

    assert status == 143
    check_message(stderr, "playback", signal.SIGTERM)
    assert entries(tmp_path) == QUICK


@pytest.mark.ngspice
@pytest.mark.parametrize("number, send", [
    (signal.SIGINT, lambda pid: os.killpg(pid, signal.SIGINT)),
    (signal.SIGTERM, lambda pid: os.kill(pid, signal.SIGTERM)),
], ids=["ctrl-c", "SIGTERM"])
def test_signal_to_showmod_stops_its_threads(tmp_path, number, send):
    # the groups still queued in the thread pool must not start ngspice once the runs going are stopped
    command = [sys.executable, str(STUB), "showmod"]
    status, _, stderr = interrupt_run(command, tmp_path, send, 0)

    assert status == 128 + number
    check_message(stderr, "showmod", number)


@pytest.fixture
def bin_folder(tmp_path):
    """A BIN for make whose hover-bus runs the stub."""
    folder = tmp_path / "bin"
    folder.mkdir()
    for name, tail in (("python", ""), ("hover-bus", f" {STUB}")):
        path = folder / name
        path.write_text(f'#!/bin/sh\nexec {sys.executable}{tail} "$@"\n')
        path.chmod(0o755)
    return folder


@pytest.mark.ngspice
@pytest.mark.parametrize("number, send", [
    (signal.SIGINT, lambda pid: os.killpg(pid, signal.SIGINT)),
    (signal.SIGTERM, lambda pid: os.kill(pid, signal.SIGTERM)),
], ids=["ctrl-c", "kill-make"])
def test_signal_to_make_lib_ci(tmp_path, bin_folder, number, send):
    # make forwards SIGTERM to the recipe's process alone, and Ctrl-C reaches make's whole process group
    command = ["make", "--no-print-directory", "lib-ci", f"BIN={bin_folder}", "JOBS=2", "KIT=hd"]
    status, stopped, stderr = interrupt_run(command, tmp_path, send, len(QUICK))

    assert status == -number and stopped < STOPPED
    check_message(stderr, "lib", number)
    assert entries(tmp_path) == QUICK


# the cache entry itself

def test_interrupted_cache_write_leaves_no_entry(tmp_path, monkeypatch):
    pool = Pool(tmp_path / "cache", tmp_path / "run", workers=1)

    def stop(source, target):
        raise KeyboardInterrupt

    # the entry's text is written, and the rename is cut short
    monkeypatch.setattr(os, "replace", stop)
    with pytest.raises(KeyboardInterrupt):
        pool._store("ab" + "0" * 62, "rc/stopped", {"delay": 1e-12}, 0.1)
    assert list((tmp_path / "cache").rglob("*")) == [tmp_path / "cache" / "ab"]


def children(parent):
    return [pid for pid, _, number, _ in processes.live() if number == parent]


@pytest.mark.ngspice
def test_signal_to_a_worker_takes_its_ngspice_run(tmp_path):
    from hover_bus import interrupt, pool

    [slow] = [job for job in slow_run.JOBS if job.label == "slow 0"]
    with interrupt.processes(1) as executor:
        future = executor.submit(pool._simulate, str(tmp_path), slow.deck, slow.expect, slow.label)
        [worker] = [child.pid for child in multiprocessing.active_children()]
        assert wait_for(lambda: children(worker), STARTED)
        [run] = children(worker)
        assert os.getpgid(worker) == worker and os.getpgid(run) == worker

        os.kill(worker, signal.SIGTERM)
        with pytest.raises(BrokenProcessPool):
            future.result(STOPPED)
    try:
        assert wait_for(lambda: run not in [pid for pid, *_ in processes.live()], 2)
    finally:
        if run in [pid for pid, *_ in processes.live()]:
            os.kill(run, signal.SIGKILL)
