import json

import pytest

from hover_bus import characterise, cli, layout, liberty
from hover_bus.checks import unseen
from synthetic import NS, PF, synthetic

CORNERS = ("tt_025C_1v80", "ss_125C_1v60", "ff_n40C_1v95")


@pytest.fixture
def run(tmp_path, monkeypatch, capsys):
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


def test_help_and_errors_mark_what_is_not_built(capsys):
    help_text = cli.build_parser()._subparsers._group_actions[0].choices["lib"].format_help()
    assert "ebufn_4, einvn_8 not built yet" in " ".join(help_text.split())
    assert "hdll not built yet" in " ".join(help_text.split())
    assert cli.main(["lib", "--cells", "ebufn_4"]) == 2
    assert "ebufn_4 is not built yet" in capsys.readouterr().err
    with pytest.raises(SystemExit):
        cli.main(["lib", "--kit", "hdll"])
