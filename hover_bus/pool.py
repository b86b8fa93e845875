import hashlib
import json
import math
import os
import re
import shutil
import subprocess
import sys
import threading
import time
from collections import Counter
from concurrent.futures import BrokenExecutor, as_completed
from dataclasses import dataclass

from . import arguments, interrupt
from .errors import HoverBusError
from .files import write_text

SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n"

FAILURE = re.compile(r"error|aborted|timestep too small|singular matrix|no convergence", re.I)

# cause lines only order the quote, and a warning worded like one never fails a run
CAUSE = re.compile(
    r"can't find model|unable to find definition of model|could not find a valid modelname|unknown subckt"
    r"|could not find include file|unknown parameter|undefined parameter|expression err|no such vector"
    r"|no such device|out of interval|trouble with node", re.I)
QUOTED = 4
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
DIRECTIVE = re.compile(r"""\s*\.(include|inc|lib)\b\s*("[^"]*"|'[^']*'|[^\s"']+)?\s*(\S+)?""", re.I)


@dataclass(frozen=True)
class Job:
    deck: str
    expect: tuple[str, ...]
    label: str


class JobError(HoverBusError):
    pass


# include scanning

_scans = {}


def _directive(line):
    match = DIRECTIVE.match(line)

    # a bare ".lib name" opens a section, only ".lib file name" reads a file
    if match and match[2] and (match[1].lower() != "lib" or match[3]):
        return match
    return None


def _references(text, folder):
    references = []
    for line in text.splitlines():
        match = _directive(line)
        if match:
            references.append(os.path.join(folder, match[2].strip("\"'")))
    return references


def _scan(path, parent, label):
    try:
        status = os.stat(path)
    except FileNotFoundError:
        raise JobError(f"{label}: missing include file {path} (from {parent})") from None
    memo = (path, status.st_size, status.st_mtime_ns)
    if memo not in _scans:
        with open(path, "rb") as file:
            data = file.read()
        references = _references(data.decode(errors="replace"), os.path.dirname(path))
        _scans[memo] = (hashlib.sha256(data).hexdigest(), references)
    return _scans[memo]


def _contents(job):
    """Deck text with each include path replaced by its file's digest, and the digests of every file read."""
    text, pending = [], []

    # digests stand in for the paths, because a copy of the tree in another folder must hit the same entries
    for line in job.deck.splitlines(keepends=True):
        match = _directive(line)
        if match:
            path = match[2].strip("\"'")

            # a relative include in the deck would resolve against the run folder, not the caller's
            if not os.path.isabs(path):
                raise JobError(f"{job.label}: include path must be absolute: {path}")
            digest, _ = _scan(path, "deck", job.label)
            line = line[:match.start(2)] + digest + line[match.end(2):]
            pending.append((path, "deck"))
        text.append(line)

    # ngspice reads the includes of every .lib section, not only the selected one
    digests, seen = [], set()
    while pending:
        path, parent = pending.pop(0)
        path = os.path.normpath(path)
        if path in seen:
            continue
        seen.add(path)
        digest, references = _scan(path, parent, job.label)
        digests.append(digest)
        pending += [(target, path) for target in references]
    return "".join(text), digests


# worker side

def _parse(lines, expect):
    values = {}
    for line in lines:
        words = line.split()
        if not words or words[0] not in expect:
            continue
        name = words[0]
        match = re.fullmatch(rf"{re.escape(name)} = ({NUMBER})", line.rstrip())
        if name in values:
            return values, f"{name} printed twice", [line]
        if not match:
            return values, f"garbled or non-numeric result for {name}", [line]
        values[name] = float(match[1])
        if not math.isfinite(values[name]):
            return values, f"{name} is not finite", [line]
    missing = [name for name in expect if name not in values]
    if missing:
        return values, f"missing result {', '.join(missing)}", []
    return values, None, []


def _simulate(run_dir, deck, expect, label):
    folder = os.path.join(run_dir, f"worker-{os.getpid()}-{threading.get_ident()}")
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, ".spiceinit"), "w") as file:
        file.write(SPICEINIT)
    with open(os.path.join(folder, "deck.sp"), "w") as file:
        file.write(deck)

    with open(os.path.join(folder, "deck.out"), "wb") as output:
        try:
            returncode, usage = interrupt.ngspice("deck.sp", folder, output)
        except FileNotFoundError:
            raise JobError(f"{label}: ngspice not found on PATH") from None
    with open(os.path.join(folder, "deck.out"), errors="replace") as file:
        lines = file.read().splitlines()

    # exit status, failure lines, results
    quote = _quote(lines)
    if returncode:
        reason = f"ngspice exited with status {returncode}"
    elif any(FAILURE.search(line) for line in lines):
        reason = "ngspice reported a failure"
    else:
        values, reason, problems = _parse(lines, expect)
        quote = problems + quote
    if reason:
        raise _failure(run_dir, folder, label, reason, quote)
    return values, usage.ru_utime + usage.ru_stime


def _quote(lines):
    messages = []
    for line in map(str.strip, lines):
        if not line:
            continue

        # ngspice breaks many messages after a colon or "from line", and the next line completes them
        if messages and re.search(r"(:|from line)$", messages[-1]):
            messages[-1] += " " + line
        else:
            messages.append(line)

    # causes first
    causes = [message for message in messages if CAUSE.search(message)]
    failures = [message for message in messages if FAILURE.search(message) and message not in causes]
    return causes + failures


def _failure(run_dir, folder, label, reason, problems):
    failed = os.path.join(run_dir, "failed")
    os.makedirs(failed, exist_ok=True)
    stem = os.path.join(failed, re.sub(r"[^\w.-]+", "_", label))
    shutil.copyfile(os.path.join(folder, "deck.sp"), stem + ".sp")
    shutil.copyfile(os.path.join(folder, "deck.out"), stem + ".out")
    detail = "".join(f"\n  ngspice: {line}" for line in list(dict.fromkeys(problems))[:QUOTED])
    return JobError(f"{label}: {reason}\n  deck: {stem}.sp\n  output: {stem}.out{detail}")


class Pool:
    def __init__(self, cache_dir, run_dir, workers=None, executor=None, progress=sys.stderr, name=""):
        self.cache_dir = os.path.abspath(cache_dir)
        self.run_dir = os.path.abspath(run_dir)
        self.executor = executor
        self.workers = workers or getattr(executor, "_max_workers", None) or arguments.cores()
        self.progress = progress
        self.name = name
        self.version = None
        self.lock = threading.Lock()
        self.stats = {"jobs": 0, "cache_hits": 0, "ngspice_runs": 0,
                      "ngspice_cpu_seconds": 0.0, "wall_seconds": 0.0}

    def _ngspice_version(self):
        try:
            result = subprocess.run(["ngspice", "-v"], stdin=subprocess.DEVNULL, capture_output=True, text=True)
        except FileNotFoundError:
            raise JobError("ngspice not found on PATH") from None
        for line in result.stdout.splitlines():
            if "ngspice-" in line:
                return line.strip("* ")
        raise JobError(f"no version line in the output of ngspice -v (status {result.returncode})")

    def _key(self, job):
        digest = hashlib.sha256()
        text, digests = _contents(job)
        for part in (text, *digests, SPICEINIT, self.version):
            digest.update(part.encode() + b"\0")
        return digest.hexdigest()

    # cache entries
    def _entry_path(self, key):
        return os.path.join(self.cache_dir, key[:2], f"{key}.json")

    def _load(self, key, expect):
        path = self._entry_path(key)
        if not os.path.exists(path):
            return None
        try:
            with open(path) as file:
                entry = json.load(file)
            values = {name: float(entry["values"][name]) for name in expect}
            if entry["key"] == key and all(map(math.isfinite, values.values())):
                return values
        except (OSError, ValueError, KeyError, TypeError):
            pass
        print(f"pool: warning: cache entry {path} is unusable, running again", file=self.progress)
        return None

    def _store(self, key, label, values, cpu):
        entry = {"key": key, "label": label, "values": values, "ngspice": self.version, "cpu_seconds": cpu}
        write_text(self._entry_path(key), json.dumps(entry, indent=1))

    def run(self, jobs):
        start = time.perf_counter()
        with self.lock:
            if self.version is None:
                self.version = self._ngspice_version()

        # group duplicates by key
        keys = [self._key(job) for job in jobs]
        first, expect, count = {}, {}, Counter(keys)
        for key, job in zip(keys, jobs):
            first.setdefault(key, job)
            expect[key] = tuple(dict.fromkeys(expect.get(key, ()) + job.expect))

        # progress at every 5 % of a long run
        total, done, cached = len(jobs), 0, 0

        def advance(finished):
            nonlocal done
            before, done = done, done + finished
            if total >= 20 and done < total and before * 20 // total < done * 20 // total:
                self._report(done, total, cached)

        # cache lookup
        results = {}
        for key in first:
            values = self._load(key, expect[key])
            if values is not None:
                results[key] = values
                cached += count[key]
        self._count("cache_hits", cached)
        advance(cached)

        # ngspice for the rest
        missing = [key for key in first if key not in results]
        failure = None
        if missing:
            executor = self.executor or interrupt.processes(self.workers)
            try:
                futures = {}
                for key in missing:
                    job = first[key]
                    try:
                        futures[executor.submit(_simulate, self.run_dir, job.deck, expect[key], job.label)] = key
                    except BrokenExecutor:
                        failure = self._broken()
                        break

                # let in-flight runs finish after a failure so no ngspice is left behind
                for future in as_completed(futures):
                    if future.cancelled():
                        continue
                    self._count("ngspice_runs", 1)
                    try:
                        values, cpu = future.result()
                    except Exception as error:
                        failure = failure or (self._broken() if isinstance(error, BrokenExecutor) else error)
                        for other in futures:
                            other.cancel()
                        continue
                    key = futures[future]
                    self._count("ngspice_cpu_seconds", cpu)
                    self._store(key, first[key].label, values, cpu)
                    results[key] = values
                    advance(count[key])
            finally:
                if self.executor is None:
                    executor.shutdown(wait=True)

        # totals
        self._count("jobs", total)
        self._count("wall_seconds", time.perf_counter() - start)
        if failure:
            raise failure
        if total >= 20:
            self._report(done, total, cached)
        return [{name: results[key][name] for name in job.expect} for key, job in zip(keys, jobs)]

    def _broken(self):
        where = f" {self.name}" if self.name else ""
        return JobError(f"pool{where}: a worker process ended without its result, killed from outside"
                        f" (out of memory or a stray kill); the runs that finished are cached")

    # counters shared by concurrent runs
    def _count(self, name, amount):
        with self.lock:
            self.stats[name] += amount

    def _report(self, done, total, cached):
        where = f" {self.name}" if self.name else ""
        line = f"pool{where}: {done}/{total} jobs, {cached} cached, {self.workers} workers"
        print(line, file=self.progress, flush=True)
