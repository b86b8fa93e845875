import threading
import time
from concurrent.futures import ThreadPoolExecutor

from hover_bus import interrupt, layout, pool as poolmod
from hover_bus.checks import ramp_study
from hover_bus.pool import Job

CASES = 6


def test_cases_in_threads_share_the_workers_of_j(tmp_path, monkeypatch):
    monkeypatch.setattr(layout, "BUILD", tmp_path / "build")
    monkeypatch.setattr(layout, "CACHE", tmp_path / "build" / "cache")
    monkeypatch.setattr(layout, "RUNS", tmp_path / "build" / "runs")
    monkeypatch.setattr(poolmod.Pool, "_ngspice_version", lambda pool: "ngspice-45")

    # each made-up ngspice run counts the runs going beside it
    lock, going, most = threading.Lock(), [0], [0]

    def simulate(run_dir, deck, expect, label):
        with lock:
            going[0] += 1
            most[0] = max(most[0], going[0])
        time.sleep(0.05)
        with lock:
            going[0] -= 1
        return {name: 1.0 for name in expect}, 0.0

    monkeypatch.setattr(poolmod, "_simulate", simulate)
    monkeypatch.setattr(interrupt, "processes", lambda workers: ThreadPoolExecutor(workers))

    def reproduce(pool, bound):
        def case(index):
            return pool.run([Job(f"* case {index} run {run}\n", ("delay",), f"case {index}/{run}") for run in range(4)])

        with ThreadPoolExecutor(CASES) as runner:
            list(runner.map(case, range(CASES)))
        raise ramp_study.StudyError("stopped after the cases")

    monkeypatch.setattr(ramp_study, "reproduce", reproduce)
    assert ramp_study.main(["-j", "2"]) == 2
    assert most[0] == 2
