import json

import pytest

from hover_bus import layout, report
from synthetic import synthetic

CORNER = "tt_025C_1v80"


def z_ramps():
    return {state: {edge: [{"ramp": ramp, "threshold": 1e-15 * (1 + ramp / 1e-9), "whole": 2e-15}
                           for ramp in (30e-12, 1e-9)] for edge in ("rise", "fall")} for state in ("A=0", "A=1")}


@pytest.fixture
def build(tmp_path, monkeypatch):
    """A made-up run of one cell at one corner: result, summary, unseen points and bus cases."""
    monkeypatch.setattr(layout, "BUILD", tmp_path)
    result = synthetic("ebufn_1", CORNER)
    result["z_ramps"] = z_ramps()
    result["z_reference_ramp"] = 140e-12
    result["charges"] = {"Z": {state: {edge: {"threshold": 3e-15 if state == "A=1" else 2e-15} for edge in ("rise", "fall")}
                               for state in ("A=0", "A=1")}}
    paths = {layout.result("hd", CORNER, "ebufn_1"): result}
    arcs = [{"cell": result["cell"], "corner": CORNER, "timing_type": timing, "status": "written"}
            for timing in report.TIMINGS]
    paths[layout.summary("hd")] = {"corners": [CORNER], "cells": ["ebufn_1"], "workers": 2, "bound": {"pct": 5.0, "floor": 2e-12},
                                   "arcs": arcs, "per_cell_corner": {}, "ngspice_cpu_seconds": 1.0,
                                   "total_cpu_seconds": 1.0, "wall_seconds": 1.0, "pool_overhead": 1.0}
    paths[layout.unseen("hd")] = [
        {"cell": result["cell"], "corner": CORNER, "timing_type": timing, "edge": "rise", "quantity": "delay", "tag": "drawn",
         "slew": 1e-10, "load_ext": 1e-15, "ngspice": 1e-10, "table": 1.01e-10, "allowed": 5e-12, "error_pct": 1.0, "ratio": 0.2}
        for timing in report.TIMINGS]
    paths[layout.equivalence("hd")] = [
        {"cell": result["cell"], "corner": CORNER, "edge": "fall", "a_off": 1, "tag": "drawn", "slew": slew, "load_ext": 1e-15,
         "written": 3e-15, "bus_delay": 100e-12, "lumped_delay": lumped, "bus_slew": 90e-12, "lumped_slew": 80e-12,
         "error": lumped - 100e-12, "error_pct": lumped / 1e-12 - 100, "slew_error_pct": -11.1, "allowed": 5e-12,
         "ratio": abs(lumped - 100e-12) / 5e-12}
        for slew, lumped in ((2e-10, 103e-12), (1e-10, 99e-12))]
    for path, data in paths.items():
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(json.dumps(data))
    return paths


def test_page_has_the_charge_table_and_the_bus_cases(build):
    page = report.characterisation("hd", "make lib-ci")
    assert "| A | Z edge | 30 ps | 1000 ps | reference (140 ps) |" in page
    assert "| 1 | fall | 1.030 / 2.000 | 2.000 / 2.000 | 3.000 |" in page
    worst = next(line for line in page.splitlines() if line.startswith("| sky130_fd_sc_hd__ebufn_1 | tt_025C_1v80 | fall | 1 | 2 |"))
    assert "| 200.0 |" in worst and "| +3.00% |" in worst and "| 0.60 |" in worst
    cases = [line for line in page.splitlines() if line.startswith("| ebufn_1 | tt_025C_1v80 | fall | 1 |")]
    assert [line.split(" | ")[5] for line in cases] == ["100.0", "200.0"]


def test_missing_bus_cases_fail(build):
    layout.equivalence("hd").unlink()
    with pytest.raises(report.ReportError, match="equivalence.json is missing"):
        report.characterisation("hd", "make lib-ci")


def test_ramps_that_differ_between_states_fail(build):
    path = layout.result("hd", CORNER, "ebufn_1")
    result = json.loads(path.read_text())
    result["z_ramps"]["A=1"]["fall"][1]["ramp"] = 2e-9
    path.write_text(json.dumps(result))
    with pytest.raises(report.ReportError, match="ramps of A=1 fall differ"):
        report.characterisation("hd", "make lib-ci")


def test_page_is_written_whole_and_a_page_that_cannot_be_written_fails_in_one_line(build, tmp_path, capsys):
    folder = tmp_path / "results"
    assert report.main(["--kit", "hd", "--page", str(folder / "characterisation_hd.md")]) == 0
    assert (folder / "characterisation_hd.md").read_text() == report.characterisation("hd", "make lib-ci")
    assert [item.name for item in folder.iterdir()] == ["characterisation_hd.md"]
    capsys.readouterr()

    (folder / "taken.md").mkdir()
    assert report.main(["--kit", "hd", "--page", str(folder / "taken.md")]) == 2
    error = capsys.readouterr().err.splitlines()
    assert len(error) == 1 and error[0].startswith("hover-bus: cannot write ") and "taken.md" in error[0]
    assert sorted(item.name for item in folder.iterdir()) == ["characterisation_hd.md", "taken.md"]
