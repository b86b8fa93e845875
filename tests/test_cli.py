import json

import pytest

from hover_bus import characterise, cli, layout, liberty
from hover_bus.checks import equivalence, unseen
from synthetic import NS, PF, synthetic

CORNERS = ("tt_025C_1v80", "ss_125C_1v60", "ff_n40C_1v95")


# made-up bus-equivalence misses; einvp_2 at ff_n40C_1v95 is listed by name in signoff/pending
LISTED_BUS_MISS = {("einvp_2", "ff_n40C_1v95"): 1.3}


@pytest.fixture
def run(tmp_path, monkeypatch, capsys):
    return drive(tmp_path, monkeypatch, capsys, LISTED_BUS_MISS)


def drive(tmp_path, monkeypatch, capsys, bus_misses):
    """`hover-bus lib` on made-up results, with no ngspice: tables, unseen rows and writes recorded."""
    monkeypatch.setattr(layout, "BUILD", tmp_path / "build")
    monkeypatch.setattr(layout, "CACHE", tmp_path / "build" / "cache")
    monkeypatch.setattr(layout, "RUNS", tmp_path / "build" / "runs")
    monkeypatch.setattr(cli, "extract", lambda kit, shorts: None)
    monkeypatch.setattr(characterise, "characterise",
                        lambda pool, kit, short, corner, grid=None: synthetic(short, corner))
    writes = []
    write_text = liberty.write_text
    monkeypatch.setattr(liberty, "write_text", lambda path, text: writes.append(path) or write_text(path, text))

    def check_cell(pool, result, library, skip=(), bound=None):
        rows = []
        for entry in result["tables"]:
            # one made-up miss of 1.2 of the bound at 4 ps on the einvp_2 enable arc at ss_125C_1v60
            ratio = 1.2 if (result["short"], result["corner"], entry["timing_type"]) == \
                ("einvp_2", "ss_125C_1v60", "three_state_enable") else 0.3
            ngspice = 100e-12
            rows.append({"cell": result["cell"], "corner": result["corner"], "timing_type": entry["timing_type"],
                         "edge": entry["edge"], "quantity": "delay", "tag": "drawn", "slew": 0.2 * NS,
                         "load_ext": 5e-3 * PF, "ngspice": ngspice, "table": ngspice + ratio * 5e-12,
                         "allowed": 5e-12, "error_pct": ratio * 5.0, "ratio": ratio})
        return rows

    monkeypatch.setattr(unseen, "check_cell", check_cell)

    def bus_cell(pool, result, bound=None):
        ratio = bus_misses.get((result["short"], result["corner"]), 0.4)
        return [{"cell": result["cell"], "corner": result["corner"], "edge": edge, "a_off": a_off, "slew": 0.2 * NS,
                 "load_ext": 5e-3 * PF, "tag": "drawn", "written": 3e-3 * PF, "bus_delay": 100e-12,
                 "lumped_delay": 100e-12 - ratio * 5e-12, "bus_slew": 90e-12, "lumped_slew": 80e-12,
                 "error": -ratio * 5e-12, "error_pct": -ratio * 5.0, "slew_error_pct": -11.1, "allowed": 5e-12,
                 "ratio": ratio if (edge, a_off) == ("fall", 1) else 0.1}
                for edge in ("rise", "fall") for a_off in (0, 1)]

    monkeypatch.setattr(equivalence, "check_cell", bus_cell)
    status = cli.main(["lib", "-j", "1"])
    return status, capsys.readouterr().out, writes, tmp_path / "build"


def test_each_library_is_written_once(run):
    status, _, writes, build = run
    assert status == 1
    assert len(writes) == len(set(writes))
    assert sorted(path.relative_to(build).as_posix() for path in writes) == [
        "lib/hd/delivered/ss_125C_1v60.lib", "lib/hd/delivered/tt_025C_1v80.lib",
        "lib/hd/left_out/ff_n40C_1v95.lib", "lib/hd/left_out/tt_025C_1v80.lib",
        "lib/hd/raw/ss_125C_1v60.lib", "lib/hd/raw/tt_025C_1v80.lib",
    ]
    delivered = liberty.read_library(build / "lib/hd/delivered/ss_125C_1v60.lib")
    assert ("three_state_enable", "TE", "cell_rise") not in delivered["sky130_fd_sc_hd__einvp_2"]["Z"].tables
    assert ("three_state_enable", "TE_B", "cell_rise") in delivered["sky130_fd_sc_hd__ebufn_1"]["Z"].tables


def test_summary_records_what_was_delivered_and_left_out(run):
    _, _, _, build = run
    summary = json.loads((build / "char/hd/summary.json").read_text())
    assert (summary["bound"]["pct"], summary["bound"]["floor"]) == (5.0, pytest.approx(2e-12, rel=1e-12, abs=0))
    status = {(arc["cell"].split("__")[1], arc["corner"], arc["timing_type"]): arc["status"] for arc in summary["arcs"]}
    assert len(status) == 2 * 3 * 3
    assert status[("ebufn_1", "tt_025C_1v80", "combinational")] == cli.WRITTEN
    assert status[("einvp_2", "tt_025C_1v80", "combinational")] == cli.PENDING
    assert status[("ebufn_1", "ff_n40C_1v95", "three_state_disable")] == cli.PENDING
    assert status[("einvp_2", "ss_125C_1v60", "three_state_enable")] == cli.UNSEEN_MISS
    assert status[("einvp_2", "ss_125C_1v60", "three_state_disable")] == cli.WRITTEN
    libraries = {(entry["corner"], entry["variant"]): entry["cells"] for entry in summary["libraries"]}
    assert libraries[("tt_025C_1v80", "left_out")] == ["sky130_fd_sc_hd__einvp_2"]
    assert libraries[("ss_125C_1v60", "delivered")] == ["sky130_fd_sc_hd__ebufn_1", "sky130_fd_sc_hd__einvp_2"]


def test_printed_table(run):
    _, out, _, _ = run
    lines = out.splitlines()
    assert lines[0].split()[:4] == ["cell", "corner", "arc", "unseen"]
    assert "bound" in lines[0] and "slew" in lines[0] and "load" in lines[0] and "status" in lines[0]
    row = next(line for line in lines if "einvp_2" in line and "ss_125C_1v60" in line and "three_state_enable" in line)
    # two edges of one made-up row each; +6% is +6 ps on 100 ps, at 200 ps and 5 fF, against 5 ps allowed
    assert row.split()[3:12] == ["2", "+6.00", "+6.00", "5.00", "delay", "rise", "200.0", "5.000", "left"]
    assert row.endswith(cli.UNSEEN_MISS)
    assert any(line.startswith("bound: 5% or 2 ps") and "build/char/hd/unseen.json" in line for line in lines)
    assert any(line.startswith("MISS sky130_fd_sc_hd__einvp_2/ss_125C_1v60/three_state_enable") for line in lines)


def test_listed_bus_miss_is_reported_and_does_not_fail(run):
    _, out, _, build = run
    summary = json.loads((build / "char/hd/summary.json").read_text())
    status = {(arc["cell"].split("__")[1], arc["corner"], arc["timing_type"]): arc["status"] for arc in summary["arcs"]}
    assert status[("einvp_2", "ff_n40C_1v95", "combinational")] == cli.BUS_MISS
    assert summary["bus_equivalence"]["sky130_fd_sc_hd__einvp_2/ff_n40C_1v95"]["missed"] is True
    assert summary["bus_equivalence"]["sky130_fd_sc_hd__ebufn_1/tt_025C_1v80"]["missed"] is False
    line = next(line for line in out.splitlines() if line.startswith("MISS sky130_fd_sc_hd__einvp_2/ff_n40C_1v95"))
    assert "-6.50%" in line and "listed in signoff/pending" in line
    header = next(index for index, line in enumerate(out.splitlines()) if line.split()[2:4] == ["bus", "worst"])
    row = next(line.split() for line in out.splitlines()[header:] if line.split()[:2] == ["sky130_fd_sc_hd__ebufn_1", "tt_025C_1v80"])
    # four made-up cases, the worst 0.4 of 5 ps on Z falling with A high, written 3 fF, slews 90 and 80 ps
    assert row[2:] == ["4", "-2.00", "-2.00", "fall", "1", "200.0", "5.000", "3.000", "90.0", "80.0"]


def test_unlisted_bus_miss_leaves_the_cell_out_and_fails(tmp_path, monkeypatch, capsys):
    status, out, _, build = drive(tmp_path, monkeypatch, capsys, {("ebufn_1", "ss_125C_1v60"): 1.01})
    assert status == 1
    delivered = liberty.read_library(build / "lib/hd/delivered/ss_125C_1v60.lib")
    assert "sky130_fd_sc_hd__ebufn_1" not in delivered and "sky130_fd_sc_hd__einvp_2" in delivered
    line = next(line for line in out.splitlines() if line.startswith("MISS sky130_fd_sc_hd__ebufn_1/ss_125C_1v60"))
    assert "does not list it" in line


def test_bus_miss_just_inside_the_bound_is_written(tmp_path, monkeypatch, capsys):
    _, _, _, build = drive(tmp_path, monkeypatch, capsys, {("ebufn_1", "ss_125C_1v60"): 0.99})
    delivered = liberty.read_library(build / "lib/hd/delivered/ss_125C_1v60.lib")
    assert "sky130_fd_sc_hd__ebufn_1" in delivered


def test_help_and_errors_mark_what_is_not_built(capsys):
    help_text = cli.build_parser()._subparsers._group_actions[0].choices["lib"].format_help()
    assert "ebufn_4, einvn_8 not built yet" in " ".join(help_text.split())
    assert "hdll not built yet" in " ".join(help_text.split())
    assert cli.main(["lib", "--cells", "ebufn_4"]) == 2
    assert "ebufn_4 is not built yet" in capsys.readouterr().err
    assert cli.main(["lib", "--kit", "hdll"]) == 2
    assert capsys.readouterr().err == "hover-bus: hdll is not built yet; built: hd\n"
