import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from hover_bus import characterise, cli, extract, layout, report
from hover_bus.bus import check as bus_check
from hover_bus.checks import enable_start, ramp_study, reference
from hover_bus.devices import page, playback, showmod
from hover_bus.errors import PREFIX
import make_rules

ROOT = Path(__file__).resolve().parents[1]
CORNER = "tt_025C_1v80"
OLD_PAGE = "# the page as committed\n"


def one_line(capsys):
    """The single line of standard error, which must carry the prefix."""
    error = capsys.readouterr().err.splitlines()
    assert len(error) == 1 and error[0].startswith(PREFIX), error
    return error[0]


def run(*argv, prefix=()):
    return subprocess.run([*prefix, sys.executable, *argv], cwd=ROOT, capture_output=True, text=True)


def refused(done):
    error = done.stderr.splitlines()
    return done.returncode == 2 and len(error) == 1 and error[0].startswith(PREFIX)


# pages

def makefile_rules():
    return {target: recipe for target, (_, recipe) in make_rules.makefile_rules().items()}


def test_make_results_hands_the_page_to_the_generator():
    recipe = makefile_rules()["results"]
    assert any("-m hover_bus.report" in line and "--page doc/results/characterisation_$(KIT).md" in line
               for line in recipe), recipe
    assert not any(">" in line for line in recipe), recipe


def test_no_page_is_made_by_a_redirection():
    for target, recipe in makefile_rules().items():
        for line in recipe:
            if "doc/results" in line:
                assert ">" not in line and re.search(r"--([a-z]+-)?page doc/results/", line), (target, line)


def test_failed_report_keeps_the_committed_page(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(layout, "BUILD", tmp_path / "build")
    folder = tmp_path / "results"
    folder.mkdir()
    (folder / "characterisation_hd.md").write_text(OLD_PAGE)
    assert report.main(["--kit", "hd", "--page", str(folder / "characterisation_hd.md")]) == 2
    assert "summary.json is missing" in one_line(capsys)
    assert [item.name for item in folder.iterdir()] == ["characterisation_hd.md"]
    assert (folder / "characterisation_hd.md").read_text() == OLD_PAGE


def test_unknown_kit_makes_no_page(tmp_path):
    target = tmp_path / "characterisation_nokit.md"
    done = run("-m", "hover_bus.report", "--kit", "nokit", "--page", str(target))
    assert refused(done), (done.returncode, done.stderr)
    assert "unknown kit 'nokit'" in done.stderr
    assert not target.exists() and list(tmp_path.iterdir()) == []


def test_failed_device_page_keeps_the_committed_page(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(layout, "BUILD", tmp_path / "build")
    target = tmp_path / "devices_hd.md"
    target.write_text(OLD_PAGE)
    assert page.main(["--kit", "hd", "--page", str(target)]) == 2
    assert "make devices writes the bin-choice rows" in one_line(capsys)
    assert target.read_text() == OLD_PAGE and [item.name for item in tmp_path.iterdir()] == ["devices_hd.md"]


def test_ramp_study_page_is_kept_when_its_text_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(layout, "BUILD", tmp_path / "build")
    monkeypatch.setattr(ramp_study, "reproduce", lambda pool, bound: [])
    monkeypatch.setattr(ramp_study, "study_cell", lambda pool, short, bound: {})
    chosen = f"fixed {characterise.REFERENCE_RAMP * 1e12:.0f} ps"
    monkeypatch.setattr(ramp_study, "choose", lambda studies: (chosen, {}))

    def broken(data, command):
        raise ramp_study.StudyError("the study set holds no case")

    monkeypatch.setattr(ramp_study, "page", broken)
    target = tmp_path / "z_reference_ramp.md"
    target.write_text(OLD_PAGE)
    assert ramp_study.main(["-j", "1", "--page", str(target)]) == 2
    assert capsys.readouterr().err.splitlines()[-1] == "hover-bus: the study set holds no case"
    assert target.read_text() == OLD_PAGE and [item.name for item in tmp_path.iterdir() if item.is_file()] == [
        "z_reference_ramp.md"]


# unreadable input and worker counts

def test_grid_that_is_not_utf8_stops_lib_in_one_line(tmp_path, monkeypatch, capsys):
    grids = tmp_path / "grids"
    (grids / "hd" / CORNER).mkdir(parents=True)
    shutil.copy(layout.grid("hd", CORNER, "ebufn_1"), grids / "hd" / CORNER / "ebufn_1.json")
    (grids / "hd" / CORNER / "einvp_2.json").write_bytes(b'{"cell": "\xff\xfe"}\n')
    monkeypatch.setattr(layout, "GRIDS", grids)
    monkeypatch.setattr(layout, "CACHE", tmp_path / "cache")
    monkeypatch.setattr(layout, "RUNS", tmp_path / "runs")
    with pytest.raises(characterise.CharacteriseError, match="einvp_2.json is not UTF-8"):
        characterise.read_grid(grids / "hd" / CORNER / "einvp_2.json")
    assert cli.main(["lib", "--corners", CORNER, "-j", "1"]) == 2
    assert "einvp_2.json is not UTF-8" in one_line(capsys)


@pytest.fixture
def signoff_copy(tmp_path, monkeypatch):
    """A copy of signoff/ that the commands read in its place."""
    folder = tmp_path / "signoff"
    shutil.copytree(layout.SIGNOFF, folder)
    monkeypatch.setattr(layout, "SIGNOFF", folder)
    return folder


def test_limits_that_are_not_utf8_stop_lib_in_one_line(signoff_copy, monkeypatch, capsys):
    (signoff_copy / "hd.limits.toml").write_bytes(b"[limits]\narc_error_pct = 5 # \xb1\n")
    monkeypatch.setattr(cli, "extract", lambda kit, shorts: pytest.fail("lib went on past its limits"))
    assert cli.main(["lib", "-j", "1"]) == 2
    assert "hd.limits.toml is not UTF-8 text" in one_line(capsys)


def test_pending_list_that_is_not_utf8_stops_check_in_one_line(signoff_copy, capsys):
    (signoff_copy / "pending").write_bytes(b"hover-bus:views:min  the min view \xe2\x80 is not written yet\n")
    assert cli.main(["check", "-j", "1"]) == 2
    assert "pending is not UTF-8 text" in one_line(capsys)


def test_library_that_is_not_utf8_stops_the_reference_check_in_one_line(tmp_path, capsys):
    library = tmp_path / "ours.lib"
    library.write_bytes(b"library (\xff) {\n}\n")
    assert reference.main([str(library), "--corner", CORNER]) == 2
    assert "ours.lib is not UTF-8" in one_line(capsys)


JOBS = {
    "lib": (cli.main, ["lib"]),
    "check": (cli.main, ["check"]),
    "showmod": (showmod.main, []),
    "playback": (playback.main, []),
    "ramp_study": (ramp_study.main, []),
    "enable_start": (enable_start.main, []),
    "bus": (cli.main, ["bus", "default", "--reference"]),
    "bus_check": (bus_check.main, []),
}


@pytest.mark.parametrize("entry, argv", JOBS.values(), ids=JOBS)
@pytest.mark.parametrize("jobs", ["-1", "0", "two"])
def test_workers_below_one_are_refused_in_one_line(entry, argv, jobs, capsys):
    with pytest.raises(SystemExit) as raised:
        entry([*argv, "-j", jobs])
    assert raised.value.code == 2
    assert "-j/--jobs" in one_line(capsys)


def test_hover_bus_lib_refuses_negative_workers_in_one_line():
    done = run("-m", "hover_bus.cli", "lib", "-j", "-1")
    assert refused(done), (done.returncode, done.stderr)
    assert "Traceback" not in done.stderr


@pytest.mark.parametrize("entry, argv", JOBS.values(), ids=JOBS)
def test_help_gives_the_default_worker_count(entry, argv, monkeypatch, capsys):
    monkeypatch.setattr(os, "sched_getaffinity", lambda pid: {0, 1, 2})
    with pytest.raises(SystemExit):
        entry([*argv, "--help"])
    assert "default: the cores this process may use, 3 here" in " ".join(capsys.readouterr().out.split())


def test_every_jobs_option_comes_from_one_place():
    found = [path.name for path in (ROOT / "hover_bus").rglob("*.py") if path.name != "arguments.py"
             and ("--jobs" in path.read_text() or "sched_getaffinity" in path.read_text())]
    assert found == []


@pytest.fixture
def one_core(monkeypatch):
    monkeypatch.setattr(os, "sched_getaffinity", lambda pid: {0})


class Recorded:
    def __init__(self):
        self.workers = []

    def pool(self, *args, workers=None, **kwargs):
        self.workers.append(workers)
        return None


def workers_line(capsys):
    return capsys.readouterr().err.splitlines()[0]


def test_showmod_takes_the_cores_and_says_so(one_core, monkeypatch, capsys):
    taken = []
    monkeypatch.setattr(showmod, "check_bins", lambda kit, jobs: taken.append(jobs) or [])
    assert showmod.main(["--kit", "hd"]) == 0
    assert taken == [1]
    assert workers_line(capsys) == "ngspice workers: 1 (cores this process may use: 1)"


def test_enable_start_takes_the_cores_and_says_so(one_core, monkeypatch, capsys):
    recorded = Recorded()
    monkeypatch.setattr(enable_start, "Pool", recorded.pool)
    monkeypatch.setattr(characterise, "setup_for", lambda kit, short, corner: None)
    monkeypatch.setattr(enable_start, "first_loads", lambda kit, corner, short: ({}, layout.ROOT / "grid.json"))
    monkeypatch.setattr(enable_start, "measure_cell", lambda pool, setup, loads: [])
    assert enable_start.main(["--cells", "ebufn_1"]) == 0
    assert recorded.workers == [1]
    assert workers_line(capsys) == "ngspice workers: 1 (cores this process may use: 1)"


def test_playback_and_ramp_study_take_the_cores_and_say_so(one_core, monkeypatch, capsys):
    recorded = Recorded()
    monkeypatch.setattr(playback, "Pool", recorded.pool)
    monkeypatch.setattr(playback, "playback", lambda pool, kit, shorts, corners: [])
    assert playback.main([]) == 0
    assert workers_line(capsys) == "ngspice workers: 1 (cores this process may use: 1)"

    def stop(pool, bound):
        raise ramp_study.StudyError("stopped")

    monkeypatch.setattr(ramp_study, "Pool", recorded.pool)
    monkeypatch.setattr(ramp_study, "reproduce", stop)
    assert ramp_study.main([]) == 2
    assert workers_line(capsys) == "ngspice workers: 1 (cores this process may use: 1)"
    assert recorded.workers == [1, 1]


def test_lib_says_its_workers_before_any_run(one_core, monkeypatch, capsys):
    def stop(kit, shorts):
        raise cli.CommandError("stopped")

    monkeypatch.setattr(cli, "extract", stop)
    assert cli.main(["lib"]) == 2
    assert capsys.readouterr().err.splitlines() == [
        "ngspice workers: 1 (cores this process may use: 1)", "hover-bus: stopped"]


def test_a_process_held_to_one_core_defaults_to_one_worker():
    # taskset comes with util-linux; without it this test fails rather than skips
    assert shutil.which("taskset"), "taskset is not installed"
    done = run("-m", "hover_bus.checks.enable_start", "--help", prefix=("taskset", "-c", "0"))
    assert done.returncode == 0
    assert "the cores this process may use, 1 here" in " ".join(done.stdout.split())


# kits and cells not built yet

HDLL = "hover-bus: hdll is not built yet; built: hd"
EBUFN_4 = "hover-bus: ebufn_4 is not built yet; built: ebufn_1, einvp_2"


@pytest.fixture
def nothing_runs(monkeypatch):
    def forbidden(*args, **kwargs):
        raise AssertionError("a refused command went on to run")

    monkeypatch.setattr(cli, "extract", forbidden)
    monkeypatch.setattr(showmod, "check_bins", forbidden)
    monkeypatch.setattr(showmod, "overlap_rows", forbidden)
    monkeypatch.setattr(playback, "playback", forbidden)
    monkeypatch.setattr(enable_start, "measure_cell", forbidden)
    monkeypatch.setattr(extract, "extract", forbidden)


REFUSED = {
    "lib kit": (cli.main, ["lib", "--kit", "hdll"], HDLL),
    "lib cells": (cli.main, ["lib", "--cells", "ebufn_1,ebufn_4"], EBUFN_4),
    "check kit": (cli.main, ["check", "--kit", "hdll"], HDLL),
    "devices cell": (cli.main, ["devices", "ebufn_4", "--corner", CORNER], EBUFN_4),
    "devices kit": (cli.main, ["devices", "ebufn_1", "--corner", CORNER, "--kit", "hdll"], HDLL),
    "showmod kit": (showmod.main, ["--kit", "hdll"], HDLL),
    "showmod cards": (showmod.main, ["--kit", "hdll", "--cards", "tests/cases/models/overlap.sp"], HDLL),
    "playback kit": (playback.main, ["--kit", "hdll"], HDLL),
    "playback cell": (playback.main, ["--cell", "ebufn_4"], EBUFN_4),
    "reference kit": (reference.main, ["tests/cases/nofile.lib", "--corner", CORNER, "--kit", "hdll"], HDLL),
    "reference cells": (reference.main, ["tests/cases/nofile.lib", "--corner", CORNER, "--cells", "ebufn_4"], EBUFN_4),
    "enable_start kit": (enable_start.main, ["--kit", "hdll"], HDLL),
    "enable_start cells": (enable_start.main, ["--cells", "ebufn_4"], EBUFN_4),
    "report kit": (report.main, ["--kit", "hdll"], HDLL),
    "device page kit": (page.main, ["--kit", "hdll", "--page", "build/devices_hdll.md"], HDLL),
    "extract kit": (extract.main, ["--kit", "hdll"], HDLL),
}


@pytest.mark.parametrize("entry, argv, said", REFUSED.values(), ids=REFUSED)
def test_what_is_not_built_is_refused_in_one_line(entry, argv, said, nothing_runs, capsys):
    assert entry(argv) == 2
    assert one_line(capsys) == said
    assert not (ROOT / "build/devices_hdll.md").exists()


def test_playback_of_a_cell_not_built_exits_two():
    done = run("-m", "hover_bus.devices.playback", "--cell", "ebufn_4")
    assert refused(done), (done.returncode, done.stderr)
    assert done.stderr == EBUFN_4 + "\n"


KITS = {
    "lib": (cli.main, ["lib"]), "check": (cli.main, ["check"]), "devices": (cli.main, ["devices"]),
    "showmod": (showmod.main, []), "playback": (playback.main, []), "enable_start": (enable_start.main, []),
    "reference": (reference.main, []), "report": (report.main, []), "device page": (page.main, []),
    "extract": (extract.main, []),
}


@pytest.mark.parametrize("entry, argv", KITS.values(), ids=KITS)
def test_every_kit_option_says_what_is_not_built(entry, argv, capsys):
    with pytest.raises(SystemExit):
        entry([*argv, "--help"])
    assert "--kit KIT kit (default: hd; hdll not built yet)" in " ".join(capsys.readouterr().out.split())
