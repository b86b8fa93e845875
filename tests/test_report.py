import json

import pytest

from hover_bus import characterise, layout, report
from synthetic import WRITTEN_BY, BranchPool, synthetic

CORNER = "tt_025C_1v80"
FF = 1e-15
BRANCHES = {
    ("A", "TE_B=0"): (1.5 * FF, 0.5 * FF, 1e-9),
    ("TE_B", "A=0"): (1.6 * FF, 0.2 * FF, 0.5e-9),
    ("TE_B", "A=1"): (1.2 * FF, 1.2 * FF, 2e-9),
    ("Z", "A=0"): (2.0 * FF, 1.0 * FF, 0.3e-9),
    ("Z", "A=1"): (2.5 * FF, 1.5 * FF, 1e-9),
}


@pytest.fixture
def build(tmp_path, monkeypatch):
    """A made-up run of one cell at one corner: result, summary, unseen points and bus cases."""
    setup = characterise.setup_for("hd", "ebufn_1", CORNER)
    pool = BranchPool(setup.vdd, BRANCHES)
    monkeypatch.setattr(layout, "BUILD", tmp_path)
    result = synthetic("ebufn_1", CORNER)
    result.update(characterise.pin_charges(pool, setup, [30e-12, 1e-9]))
    result["z_reference_ramp"] = 140e-12
    result["slow_ramp"] = 10e-9
    paths = {layout.result("hd", CORNER, "ebufn_1"): result}
    arcs = [{"cell": result["cell"], "corner": CORNER, "timing_type": timing, "status": "written"}
            for timing in report.TIMINGS]
    cells = [{"cell": result["cell"], "corner": CORNER, "library": "delivered", "reasons": []}]
    paths[layout.summary("hd")] = {"corners": [CORNER], "shorts": ["ebufn_1"], "cells": cells, "workers": 2,
                                   "bound": {"pct": 5.0, "floor": 2e-12}, "arcs": arcs, "per_cell_corner": {}, "ngspice_cpu_seconds": 1.0,
                                   "total_cpu_seconds": 1.0, "wall_seconds": 1.0, "pool_overhead": 1.0,
                                   "provenance": vars(WRITTEN_BY)}
    paths[layout.unseen("hd")] = [
        {"cell": result["cell"], "corner": CORNER, "timing_type": timing, "edge": "rise", "quantity": "delay", "tag": "drawn",
         "slew": 1e-10, "load_ext": 1e-15, "ngspice": 1e-10, "table": 1.01e-10, "allowed": 5e-12, "error_pct": 1.0, "ratio": 0.2}
        for timing in report.TIMINGS]
    paths[layout.equivalence("hd")] = [
        {"cell": result["cell"], "corner": CORNER, "edge": "fall", "a_off": 1, "tag": "drawn", "slew": slew, "load_ext": 1e-15,
         "charge": 3e-15, "bus_delay": 100e-12, "lumped_delay": lumped, "bus_slew": 90e-12, "lumped_slew": 80e-12,
         "error": lumped - 100e-12, "error_pct": lumped / 1e-12 - 100, "slew_error_pct": -11.1, "allowed": 5e-12,
         "ratio": abs(lumped - 100e-12) / 5e-12}
        for slew, lumped in ((2e-10, 103e-12), (1e-10, 99e-12))]
    for path, data in paths.items():
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(json.dumps(data))
    return paths


def test_page_has_the_charge_tables_and_the_bus_cases(build):
    page = report.characterisation("hd", "make lib-ci").splitlines()
    assert "| A | Z edge | 30 ps | 1000 ps | reference (140 ps) | quasi-static | settled ramp (ns) |" in page
    assert "| 1 | fall | 2.762 / 2.762 | 3.102 / 3.102 | 2.806 | 4.359 | 80 |" in page
    assert ("| pin | state | edge | 30 ps | 1000 ps | reference (140 ps) | 10 ns | quasi-static | settled ramp (ns) |"
            in page)
    assert "| A | TE_B=0 | rise | 1.504 / 1.504 | 1.607 / 1.607 | 1.517 | 1.901 | 1.988 | 80 |" in page
    assert "| TE_B | A=1 | fall | 1.325 / 1.325 | 1.472 / 1.472 | 1.343 | 2.155 | 2.623 | 320 |" in page
    assert page.index("## Input pin charge against ramp time") < page.index("## Bus equivalence")
    worst = next(line for line in page if line.startswith("| sky130_fd_sc_hd__ebufn_1 | tt_025C_1v80 | fall | 1 | 2 |"))
    assert "| 200.0 |" in worst and "| +3.00% |" in worst and "| 0.60 |" in worst
    cases = [line for line in page if line.startswith("| ebufn_1 | tt_025C_1v80 | fall | 1 |")]
    assert [line.split(" | ")[5] for line in cases] == ["100.0", "200.0"]


def test_missing_bus_cases_fail(build):
    layout.equivalence("hd").unlink()
    with pytest.raises(report.ReportError, match="equivalence.json is missing"):
        report.characterisation("hd", "make lib-ci")


def change_result(change):
    path = layout.result("hd", CORNER, "ebufn_1")
    result = json.loads(path.read_text())
    change(result)
    path.write_text(json.dumps(result))


def test_ramps_that_differ_between_states_fail(build):
    change_result(lambda result: result["z_ramps"]["A=1"]["fall"][1].update(ramp=2e-9))
    with pytest.raises(characterise.CharacteriseError, match=r"z_ramps of Z/A=1/fall: ramps \[3e-11, 2e-09\] differ"):
        report.characterisation("hd", "make lib-ci")


@pytest.mark.parametrize("change, message", [
    (lambda result: result.pop("pin_ramps"), "pin_ramps has no A"),
    (lambda result: result["pin_static"]["TE_B"]["A=0"]["rise"].update(threshold="2e-15"),
     "pin_static of TE_B/A=0/rise: threshold is '2e-15'"),
    (lambda result: result.pop("slow_ramp"), "lacks 'slow_ramp'"),
])
def test_missing_or_garbled_input_pin_charges_fail_in_one_line(build, capsys, change, message):
    change_result(change)
    assert report.main(["--kit", "hd"]) == 2
    error = capsys.readouterr().err.splitlines()
    assert len(error) == 1 and error[0].startswith("hover-bus: ") and message in error[0]


def test_page_is_written_whole_and_a_page_that_cannot_be_written_fails_in_one_line(build, tmp_path, capsys):
    folder = tmp_path / "results"
    assert report.main(["--kit", "hd", "--page", str(folder / "characterisation_hd.md")]) == 0
    assert (folder / "characterisation_hd.md").read_text() == report.characterisation("hd")
    assert [item.name for item in folder.iterdir()] == ["characterisation_hd.md"]
    capsys.readouterr()

    (folder / "taken.md").mkdir()
    assert report.main(["--kit", "hd", "--page", str(folder / "taken.md")]) == 2
    error = capsys.readouterr().err.splitlines()
    assert len(error) == 1 and error[0].startswith("hover-bus: cannot write ") and "taken.md" in error[0]
    assert sorted(item.name for item in folder.iterdir()) == ["characterisation_hd.md", "taken.md"]


def test_page_names_the_run_that_the_summary_records(build, capsys):
    assert report.main(["--kit", "hd"]) == 0
    first = next(line for line in capsys.readouterr().out.splitlines() if line.startswith("Generated by"))
    assert first == ("Generated by `python -m hover_bus.report --kit hd` from the run `hover-bus lib --kit hd -j 2`"
                     " at commit 0123456789abcdef0123456789abcdef01234567 (2 workers). Do not edit.")

    assert report.main(["--kit", "hd", "--command", "make lib-ci, in .ci/run"]) == 0
    assert "from the run `make lib-ci, in .ci/run` (2 workers)." in capsys.readouterr().out


def test_summary_without_its_provenance_fails_in_one_line(build, capsys):
    summary = json.loads(layout.summary("hd").read_text())
    del summary["provenance"]
    layout.summary("hd").write_text(json.dumps(summary))
    assert report.main(["--kit", "hd"]) == 2
    assert capsys.readouterr().err.splitlines() == [
        "hover-bus: the run's summary or unseen points lack 'provenance'; run hover-bus lib again"]
