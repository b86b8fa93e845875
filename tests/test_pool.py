import dataclasses
import io
import json
import os
import shutil
import subprocess
from concurrent.futures import Future, ProcessPoolExecutor, ThreadPoolExecutor
from concurrent.futures.process import BrokenProcessPool
from pathlib import Path

import pytest

from hover_bus import arguments, cells, characterise, files, layout, measure, pool as poolmod
from hover_bus.pool import SPICEINIT, Job, JobError, Pool
import processes

pytestmark = pytest.mark.ngspice

CASES = Path(__file__).parent / "cases" / "pool"
MEASURE = ('echo "delay = $&m_delay"', 'echo "slew = $&m_slew"')


def rc_deck(load, prints=MEASURE):
    return "\n".join([
        "rc step into a lumped load",
        f".include {load}",
        "v1 in 0 pulse(0 1.8 100p 10p 10p 2n 4n)",
        "r1 in out 1k",
        ".control",
        "tran 0.1p 300p",
        "meas tran m_delay trig v(in) val=0.9 rise=1 targ v(out) val=0.9 rise=1",
        "meas tran m_slew trig v(out) val=0.36 rise=1 targ v(out) val=1.44 rise=1",
        *prints,
        ".endc",
        ".end",
        "",
    ])


@pytest.fixture
def load(tmp_path):
    path = tmp_path / "rc_load.inc"
    shutil.copyfile(CASES / "rc_load.inc", path)
    return path


def make_pool(tmp_path, executor=None, progress=None):
    return Pool(tmp_path / "cache", tmp_path / "run", workers=2, executor=executor,
                progress=progress or io.StringIO())


def cache_entries(tmp_path):
    return sorted((tmp_path / "cache").glob("*/*.json"))


def test_spiceinit():
    assert SPICEINIT.splitlines() == ["set num_threads=1", "set ng_nomodcheck", "set ngbehavior=hsa"]


# good runs and the cache

def test_values_then_cache_hits(tmp_path, load):
    job = Job(rc_deck(load), ("delay", "slew"), "rc/10f")
    with ThreadPoolExecutor(2) as executor:
        first = make_pool(tmp_path, executor)
        [values] = first.run([job])
        second = make_pool(tmp_path, executor)
        assert second.run([job]) == [values]

    # a 1 kohm and 10 fF step response is ln(2) and ln(4) times 10 ps
    assert values["delay"] == pytest.approx(6.93e-12, rel=0.1)
    assert values["slew"] == pytest.approx(13.9e-12, rel=0.1)
    assert first.stats["ngspice_runs"] == 1 and first.stats["cache_hits"] == 0
    assert first.stats["ngspice_cpu_seconds"] > 0 and first.stats["wall_seconds"] > 0
    assert second.stats["ngspice_runs"] == 0 and second.stats["cache_hits"] == 1
    assert second.stats["ngspice_cpu_seconds"] == 0

    [path] = cache_entries(tmp_path)
    entry = json.loads(path.read_text())
    assert path.parent.name == path.stem[:2] and entry["key"] == path.stem
    assert entry["values"] == values and entry["label"] == "rc/10f"
    assert "ngspice-45" in entry["ngspice"] and entry["cpu_seconds"] > 0


def test_included_file_change_reruns(tmp_path, load):
    job = Job(rc_deck(load), ("delay",), "rc/load")
    with ThreadPoolExecutor(2) as executor:
        [small] = make_pool(tmp_path, executor).run([job])
        load.write_text("c1 out 0 15.5f\n")
        pool = make_pool(tmp_path, executor)
        [large] = pool.run([job])

    assert pool.stats["ngspice_runs"] == 1 and pool.stats["cache_hits"] == 0
    assert large["delay"] == pytest.approx(small["delay"] * 1.55, rel=0.05)
    assert len(cache_entries(tmp_path)) == 2


def test_nested_and_lib_includes_are_hashed(tmp_path):
    (tmp_path / "models").mkdir()
    (tmp_path / "top.inc").write_text(".lib 'models/corners.lib' tt\n")
    (tmp_path / "models" / "corners.lib").write_text(
        ".lib tt\n.include \"load.inc\"\n.endl\n.lib ff\n.inc ../ff.inc\n.endl\n")
    (tmp_path / "models" / "load.inc").write_text("c1 out 0 10f\n")
    (tmp_path / "ff.inc").write_text("* fast corner\n")
    job = Job(rc_deck(tmp_path / "top.inc"), ("delay",), "rc/lib")
    with ThreadPoolExecutor(2) as executor:
        [before] = make_pool(tmp_path, executor).run([job])
        (tmp_path / "models" / "load.inc").write_text("c1 out 0 20.0f\n")
        pool = make_pool(tmp_path, executor)
        [after] = pool.run([job])

    assert pool.stats["ngspice_runs"] == 1
    assert after["delay"] == pytest.approx(before["delay"] * 2, rel=0.05)


# keys follow content, not the place of the tree

def tree(folder, load="c1 out 0 10f\n"):
    (folder / "models").mkdir(parents=True)
    (folder / "models" / "corners.lib").write_text(".lib tt\n.include \"load.inc\"\n.endl\n")
    (folder / "models" / "load.inc").write_text(load)
    (folder / "top.inc").write_text("* lumped load\n.lib 'models/corners.lib' tt\n")
    return folder


def tree_deck(folder, section="tt"):
    return rc_deck(folder / "top.inc").replace(
        "r1 in out 1k", f"r1 in out 1k\n.lib \"{folder / 'models' / 'corners.lib'}\" {section}")


def key(tmp_path, deck, version="ngspice-45"):
    pool = make_pool(tmp_path)
    pool.version = version
    return pool._key(Job(deck, ("delay",), "rc/tree"))


def test_key_ignores_the_place_of_the_tree(tmp_path, monkeypatch):
    first = tree(tmp_path / "first")
    second = tree(tmp_path / "elsewhere" / "second")
    same = key(tmp_path, tree_deck(first))
    assert tree_deck(first) != tree_deck(second)
    assert key(tmp_path, tree_deck(second)) == same

    # every byte read, the deck's other text, the .spiceinit and the version still count
    changed = tree(tmp_path / "changed", load="c1 out 0 11f\n")
    assert key(tmp_path, tree_deck(changed)) != same
    assert key(tmp_path, tree_deck(first, "ff")) != same
    assert key(tmp_path, tree_deck(first).replace("1k", "2k")) != same
    assert key(tmp_path, tree_deck(first), "ngspice-44") != same
    monkeypatch.setattr(poolmod, "SPICEINIT", SPICEINIT + "set ngdebug\n")
    assert key(tmp_path, tree_deck(first)) != same


def test_second_clone_reuses_the_cache(tmp_path):
    clone = tmp_path / "clone"
    subprocess.run(["git", "clone", "--quiet", str(layout.ROOT), str(clone)], check=True)

    # the netlist is extracted into every tree, so the clone gets a copy
    setup = characterise.setup_for("hd", "ebufn_1", "tt_025C_1v80")
    netlist = clone / setup.netlist.relative_to(layout.ROOT)
    netlist.parent.mkdir(parents=True)
    shutil.copyfile(setup.netlist, netlist)

    arc = cells.arcs(setup.cell)[0]
    here = measure.table_job(setup, arc, "rise", [(0.1e-9, 5e-15)])
    there = measure.table_job(dataclasses.replace(setup, netlist=netlist), arc, "rise", [(0.1e-9, 5e-15)])
    assert str(netlist) in there.deck and str(setup.netlist) not in there.deck

    with ThreadPoolExecutor(2) as executor:
        [first] = make_pool(tmp_path, executor).run([here])
        shutil.copytree(tmp_path / "cache", clone / "build" / "cache")
        pool = make_pool(clone / "build", executor)
        assert pool.run([there]) == [first]

    assert pool.stats["cache_hits"] == 1 and pool.stats["ngspice_runs"] == 0


def test_duplicates_run_once(tmp_path, load):
    job = Job(rc_deck(load), ("delay", "slew"), "rc/duplicate")
    other = Job(rc_deck(load), ("slew",), "rc/duplicate slew only")
    with ThreadPoolExecutor(2) as executor:
        pool = make_pool(tmp_path, executor)
        results = pool.run([job, other, job])

    assert pool.progress.getvalue() == ""
    assert pool.stats["ngspice_runs"] == 1 and pool.stats["jobs"] == 3
    assert results[0] == results[2] and results[1] == {"slew": results[0]["slew"]}


@pytest.mark.parametrize("damage", [
    lambda entry: "{not json",
    lambda entry: json.dumps(dict(entry, key="0" * 64)),
    lambda entry: json.dumps(dict(entry, values={"delay": entry["values"]["delay"]})),
])
def test_unusable_cache_entry_is_reported_and_rerun(tmp_path, load, damage):
    job = Job(rc_deck(load), ("delay", "slew"), "rc/damaged")
    progress = io.StringIO()
    with ThreadPoolExecutor(2) as executor:
        [values] = make_pool(tmp_path, executor).run([job])
        [path] = cache_entries(tmp_path)
        path.write_text(damage(json.loads(path.read_text())))
        pool = make_pool(tmp_path, executor, progress)
        assert pool.run([job]) == [values]

    assert f"warning: cache entry {path} is unusable" in progress.getvalue()
    assert pool.stats["ngspice_runs"] == 1 and pool.stats["cache_hits"] == 0
    assert json.loads(path.read_text())["values"] == values


def test_thread_and_process_executors_agree(tmp_path, load):
    loads = []
    for index, farads in enumerate(["5f", "10f", "20f", "40f"]):
        path = tmp_path / f"load_{index}.inc"
        path.write_text(f"c1 out 0 {farads}\n")
        loads.append(Job(rc_deck(path), ("delay", "slew"), f"rc/{farads}"))

    with ThreadPoolExecutor(2) as executor:
        threads = make_pool(tmp_path / "threads", executor).run(loads)
    with ProcessPoolExecutor(2) as executor:
        pool = make_pool(tmp_path / "processes", executor)
        processes = pool.run(loads)

    assert threads == processes
    assert pool.stats["ngspice_runs"] == 4 and pool.stats["ngspice_cpu_seconds"] > 0
    assert 1 <= len(list((tmp_path / "processes" / "run").glob("worker-*"))) <= 2


def test_concurrent_runs_share_one_pool(tmp_path):
    jobs = []
    for index in range(6):
        path = tmp_path / f"load_{index}.inc"
        path.write_text(f"c1 out 0 {5 * (index + 1)}f\n")
        jobs.append(Job(rc_deck(path), ("delay",), f"rc/load {index}"))

    with ProcessPoolExecutor(2) as executor, ThreadPoolExecutor(3) as callers:
        pool = make_pool(tmp_path, executor)
        batches = list(callers.map(pool.run, [jobs[:2], jobs[2:4], jobs[4:]]))
    with ThreadPoolExecutor(1) as executor:
        serial = make_pool(tmp_path / "serial", executor).run(jobs)

    assert [values for batch in batches for values in batch] == serial
    assert pool.stats["jobs"] == 6 and pool.stats["ngspice_runs"] == 6


def test_progress_lines(tmp_path, load):
    jobs = [Job(rc_deck(load, (f'echo "delay = {index}"',)), ("delay",), f"rc/copy {index}")
            for index in range(40)]
    progress = io.StringIO()
    with ThreadPoolExecutor(2) as executor:
        make_pool(tmp_path, executor).run(jobs[:10])
        make_pool(tmp_path, executor, progress).run(jobs)

    expected = [f"pool: {done}/40 jobs, 10 cached, 2 workers" for done in range(10, 41, 2)]
    assert progress.getvalue().splitlines() == expected


def test_progress_lines_name_their_cell_and_corner(tmp_path, load):
    jobs = [Job(rc_deck(load, (f'echo "delay = {index}"',)), ("delay",), f"rc/copy {index}") for index in range(20)]
    progress = io.StringIO()
    with ThreadPoolExecutor(2) as executor:
        Pool(tmp_path / "cache", tmp_path / "run", executor=executor, progress=progress,
             name="hd ebufn_1 tt_025C_1v80").run(jobs)
    lines = progress.getvalue().splitlines()
    assert lines and all(line.startswith("pool hd ebufn_1 tt_025C_1v80: ") for line in lines)
    assert lines[-1] == "pool hd ebufn_1 tt_025C_1v80: 20/20 jobs, 0 cached, 2 workers"


# failures

def check_failure(error, tmp_path, label):
    message = str(error.value)
    failed = tmp_path / "run" / "failed" / (label.replace("/", "_").replace(" ", "_") + ".sp")
    assert label in message and str(failed) in message
    assert failed.is_file() and failed.with_suffix(".out").is_file()
    assert cache_entries(tmp_path) == []
    return message


def test_no_operating_point(tmp_path):
    job = Job((CASES / "no_solution.sp").read_text(), ("v_a",), "loop/no solution")
    with ThreadPoolExecutor(2) as executor, pytest.raises(JobError) as error:
        make_pool(tmp_path, executor).run([job])

    message = check_failure(error, tmp_path, "loop/no solution")
    assert 'doAnalyses: OP:  Timestep too small; trouble with node "a"' in message


def quoted(message):
    return [line.removeprefix("  ngspice: ") for line in message.splitlines() if line.startswith("  ngspice: ")]


@pytest.mark.parametrize("deck, causes", [
    ("misspelt_model.sp", ("warning, can't find model 'nhc' from line m1 out in 0 0 nhc w=1u l=0.15u",
                           "could not find a valid modelname")),
    ("misspelt_switch.sp", ("warning, can't find model 'swhodl' from line shold out hold holding 0 swhodl",
                            "Unable to find definition of model swhodl")),
    ("unknown_subckt.sp", ("Error: unknown subckt: x1 in out rc_stage",)),
    ("unparsed_parameter.sp", ("Netlist line no. 2: Expression err: 10f*",
                               "Netlist line no. 5: Undefined parameter [load]")),
    ("unknown_meas_node.sp", ("Error: measure  m_delay  trig(TARG) : no such vector as 'v(output)'",)),
])
def test_failure_quotes_the_cause_first(tmp_path, deck, causes):
    label = f"cause/{Path(deck).stem}"
    job = Job((CASES / deck).read_text(), ("delay",), label)
    with ThreadPoolExecutor(2) as executor, pytest.raises(JobError) as error:
        make_pool(tmp_path, executor).run([job])

    lines = quoted(check_failure(error, tmp_path, label))
    assert lines[0] == causes[0] and len(lines) <= 4
    assert all(cause in lines for cause in causes)


def test_warnings_are_no_failure(tmp_path):
    job = Job((CASES / "warnings.sp").read_text(), ("delay",), "rc/warnings")
    with ThreadPoolExecutor(2) as executor:
        [values] = make_pool(tmp_path, executor).run([job])

    [output] = (tmp_path / "run").glob("worker-*/deck.out")
    lines = output.read_text().splitlines()
    for warning in ["Warning: Model issue on line 4 :", "unrecognized parameter (bogus) - ignored",
                    "Warning : Nodeset on non-existent node - absent, ignored", "tran simulation interrupted"]:
        assert warning in lines
    assert poolmod._quote(lines) == []
    assert values["delay"] == pytest.approx(6.93e-12, rel=0.1)
    assert len(cache_entries(tmp_path)) == 1


@pytest.mark.parametrize("prints, reason", [
    (MEASURE[:1], "missing result slew"),
    (MEASURE + MEASURE[1:], "slew printed twice"),
    (MEASURE[:1] + ('echo "slew = nan"',), "non-numeric result for slew"),
    (MEASURE[:1] + ('echo "slew = abc"',), "non-numeric result for slew"),
    (MEASURE[:1] + ('echo "slew = 1e999"',), "slew is not finite"),
    (MEASURE[:1] + ('echo "slew = $&m_slew targ= 1"',), "garbled or non-numeric result for slew"),
])
def test_bad_result_lines(tmp_path, load, prints, reason):
    job = Job(rc_deck(load, prints), ("delay", "slew"), "rc/bad result")
    with ThreadPoolExecutor(2) as executor, pytest.raises(JobError) as error:
        make_pool(tmp_path, executor).run([job])

    assert reason in check_failure(error, tmp_path, "rc/bad result")


def ngspice_children():
    return [str(pid) for pid, name, parent, _ in processes.live() if name == "ngspice" and parent == os.getpid()]


def test_failure_leaves_no_ngspice_running(tmp_path, load):
    bad = Job(rc_deck(load, ()), ("delay",), "rc/no echo")
    good = [Job(rc_deck(load, (f'echo "delay = {index}"',)), ("delay",), f"rc/good {index}")
            for index in range(6)]
    with ThreadPoolExecutor(2) as executor:
        pool = make_pool(tmp_path, executor)
        with pytest.raises(JobError, match="missing result delay"):
            pool.run([bad, *good])
        assert ngspice_children() == []

    failed = sorted(path.name for path in (tmp_path / "run" / "failed").iterdir())
    assert failed == ["rc_no_echo.out", "rc_no_echo.sp"]
    for path in cache_entries(tmp_path):
        assert json.loads(path.read_text())["label"].startswith("rc/good")


def test_missing_include_fails_before_running(tmp_path):
    missing = tmp_path / "absent.inc"
    job = Job(rc_deck(missing), ("delay",), "rc/absent")
    with ThreadPoolExecutor(2) as executor, pytest.raises(JobError) as error:
        make_pool(tmp_path, executor).run([job])

    assert "rc/absent" in str(error.value) and str(missing) in str(error.value)
    assert not (tmp_path / "run").exists()


def test_relative_include_in_deck_fails(tmp_path):
    job = Job(rc_deck("rc_load.inc"), ("delay",), "rc/relative")
    with pytest.raises(JobError, match="rc_load.inc"):
        make_pool(tmp_path).run([job])


def test_missing_ngspice_fails(tmp_path, load, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(JobError, match="ngspice not found"):
        make_pool(tmp_path).run([Job(rc_deck(load), ("delay",), "rc/no tool")])


# workers that die from outside

class Broken:
    """An executor whose worker died from outside: each submit fails, or returns a future that does."""

    _max_workers = 2

    def __init__(self, at_submit):
        self.at_submit = at_submit

    def submit(self, *arguments):
        error = BrokenProcessPool("A process in the process pool was terminated abruptly")
        if self.at_submit:
            raise error
        future = Future()
        future.set_exception(error)
        return future


@pytest.mark.parametrize("at_submit", [False, True], ids=["running", "submitting"])
def test_worker_killed_from_outside_is_one_error_naming_the_pool(tmp_path, load, at_submit):
    pool = Pool(tmp_path / "cache", tmp_path / "run", executor=Broken(at_submit), progress=io.StringIO(),
                name="hd ebufn_1 tt_025C_1v80")
    pool.version = "ngspice-45"
    jobs = [Job(rc_deck(load, (f'echo "delay = {index}"',)), ("delay",), f"rc/killed {index}") for index in range(3)]
    with pytest.raises(JobError) as error:
        pool.run(jobs)
    assert str(error.value).startswith("pool hd ebufn_1 tt_025C_1v80: a worker process ended without its result")
    assert "\n" not in str(error.value)
    assert cache_entries(tmp_path) == []


def test_default_workers_are_the_cores_of_arguments(tmp_path, monkeypatch):
    monkeypatch.setattr(os, "sched_getaffinity", lambda pid: {0, 1, 2})
    assert Pool(tmp_path / "cache", tmp_path / "run").workers == arguments.cores() == 3
    assert Pool(tmp_path / "cache", tmp_path / "run", executor=ThreadPoolExecutor(5)).workers == 5
    assert Pool(tmp_path / "cache", tmp_path / "run", workers=1).workers == 1


# the cache entry's file

def test_cache_entry_keeps_its_format(tmp_path):
    pool = make_pool(tmp_path)
    pool.version = "ngspice-45"
    key = "ab" + "0" * 62
    pool._store(key, "rc/kept", {"delay": 6.93e-12}, 0.25)
    [path] = cache_entries(tmp_path)
    entry = {"key": key, "label": "rc/kept", "values": {"delay": 6.93e-12}, "ngspice": "ngspice-45", "cpu_seconds": 0.25}
    assert path == tmp_path / "cache" / "ab" / f"{key}.json"
    assert path.read_text() == json.dumps(entry, indent=1)
    assert pool._load(key, ("delay",)) == {"delay": 6.93e-12}


def test_unwritable_cache_entry_is_one_error(tmp_path):
    # a file in the place of the entry's folder
    (tmp_path / "cache").mkdir()
    (tmp_path / "cache" / "ab").write_text("not a folder\n")
    pool = make_pool(tmp_path)
    pool.version = "ngspice-45"
    with pytest.raises(files.WriteError, match=r"cannot write .*/cache/ab/ab0+\.json"):
        pool._store("ab" + "0" * 62, "rc/unwritable", {"delay": 1e-12}, 0.1)
    assert sorted(item.name for item in (tmp_path / "cache").iterdir()) == ["ab"]
