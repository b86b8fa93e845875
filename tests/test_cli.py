import json
import re

import pytest

from hover_bus import characterise, cli, layout, liberty, provenance
from hover_bus.bus import models
from hover_bus.checks import equivalence, unseen
from pin_models import FF, releases, with_pin_charges
from synthetic import NGSPICE, NS, PF, synthetic

CORNERS = ("tt_025C_1v80", "ss_125C_1v60", "ff_n40C_1v95")


# made-up bus-equivalence misses; einvp_2 at ff_n40C_1v95 is listed by name in signoff/pending
LISTED_BUS_MISS = {("einvp_2", "ff_n40C_1v95"): 1.3}

# a made-up unseen miss of 1.2 of the bound at 4 ps on the einvp_2 enable arc at ss_125C_1v60
UNSEEN_MISS = {("einvp_2", "ss_125C_1v60", "three_state_enable"): 1.2}


@pytest.fixture
def run(tmp_path, monkeypatch, capsys):
    return drive(tmp_path, monkeypatch, capsys, LISTED_BUS_MISS)


def drive(tmp_path, monkeypatch, capsys, bus_misses, make=synthetic, unseen_misses=UNSEEN_MISS):
    """`hover-bus lib` on made-up results, with no ngspice: tables, unseen rows and writes recorded."""
    monkeypatch.setattr(layout, "BUILD", tmp_path / "build")
    monkeypatch.setattr(layout, "CACHE", tmp_path / "build" / "cache")
    monkeypatch.setattr(layout, "RUNS", tmp_path / "build" / "runs")
    monkeypatch.setattr(cli, "extract", lambda kit, shorts: None)

    def characterise_cell(pool, kit, short, corner, grid=None):
        # the version line that a pool reads on its first run
        pool.version = NGSPICE
        return make(short, corner)

    monkeypatch.setattr(characterise, "characterise", characterise_cell)
    writes = []
    write_text = liberty.write_text
    monkeypatch.setattr(liberty, "write_text", lambda path, text: writes.append(path) or write_text(path, text))

    def check_cell(pool, result, library, skip=(), bound=None):
        rows = []
        for entry in result["tables"]:
            ratio = unseen_misses.get((result["short"], result["corner"], entry["timing_type"]), 0.3)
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
                 "load_ext": 5e-3 * PF, "tag": "drawn", "charge": 3e-3 * PF, "bus_delay": 100e-12,
                 "lumped_delay": 100e-12 - ratio * 5e-12, "bus_slew": 90e-12, "lumped_slew": 80e-12,
                 "error": -ratio * 5e-12, "error_pct": -ratio * 5.0, "slew_error_pct": -11.1, "allowed": 5e-12,
                 "ratio": ratio if (edge, a_off) == ("fall", 1) else 0.1}
                for edge in ("rise", "fall") for a_off in (0, 1)]

    monkeypatch.setattr(equivalence, "check_cell", bus_cell)
    monkeypatch.setattr(models, "releases", releases)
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
    assert summary["shorts"] == ["ebufn_1", "einvp_2"]
    assert {(entry["cell"], entry["corner"]) for entry in summary["cells"]} == {
        (f"sky130_fd_sc_hd__{short}", corner) for short in summary["shorts"] for corner in summary["corners"]}
    assert libraries[("ss_125C_1v60", "delivered")] == ["sky130_fd_sc_hd__ebufn_1", "sky130_fd_sc_hd__einvp_2"]


def test_printed_cell_table_comes_first(run):
    _, out, _, _ = run
    lines = out.splitlines()
    assert lines[0].split() == ["cell", "corner", "library", "reason"]
    rows = {(line[:26].strip(), line[27:40].strip()): (line[41:50].strip(), line[52:]) for line in lines[1:7]}
    assert len(rows) == 6
    assert rows[("sky130_fd_sc_hd__ebufn_1", "tt_025C_1v80")] == ("delivered", "every arc written")
    assert rows[("sky130_fd_sc_hd__einvp_2", "tt_025C_1v80")] == ("left out", "signoff/pending lists the cell")
    assert rows[("sky130_fd_sc_hd__ebufn_1", "ff_n40C_1v95")] == ("left out", "signoff/pending leaves the corner out")
    assert rows[("sky130_fd_sc_hd__einvp_2", "ff_n40C_1v95")] == (
        "left out", "signoff/pending leaves the corner out, bus equivalence past the bound")
    assert rows[("sky130_fd_sc_hd__einvp_2", "ss_125C_1v60")] == ("delivered", "three_state_enable " + cli.UNSEEN_MISS)
    assert re.fullmatch(r"delivered: \S*build/lib/hd/delivered/CORNER\.lib and \S*build/lib/hd/raw/CORNER\.lib; "
                        r"left out: \S*build/lib/hd/left_out/CORNER\.lib", lines[7])


def test_printed_table(run):
    _, out, _, _ = run
    lines = out.splitlines()
    header = next(index for index, line in enumerate(lines) if line.split()[:4] == ["cell", "corner", "arc", "unseen"])
    assert lines[header].split()[-7:] == ["quantity", "slew", "load", "Z", "in", "index", "status"]
    assert lines[header + 1].split()[-4:] == ["ps", "fF", "fF", "rise/fall"]
    row = next(line for line in lines if line.split()[:3] == [
        "sky130_fd_sc_hd__einvp_2", "ss_125C_1v60", "three_state_enable"])
    # two edges of one made-up row each; +6% is +6 ps on 100 ps, at 200 ps and 5 fF, against 5 ps allowed,
    # on an index shifted by the made-up Z capacitance of 3.4 fF rising and 4.4 fF falling
    assert row.split()[3:13] == ["2", "+6.00", "+6.00", "5.00", "delay", "rise", "200.0", "5.000", "3.400/4.400", "left"]
    assert row.endswith(cli.UNSEEN_MISS)
    assert any(line.startswith("bound: 5% or 2 ps") and "build/char/hd/unseen.json" in line for line in lines)
    assert any(line.startswith("MISS sky130_fd_sc_hd__einvp_2/ss_125C_1v60/three_state_enable") for line in lines)


def test_z_index_column_follows_each_cell_and_corner(tmp_path, monkeypatch, capsys):
    # a larger falling Z capacitance on one cell and corner must reach its rows alone, and the summary
    def wider(short="ebufn_1", corner="tt_025C_1v80"):
        result = synthetic(short, corner)
        if (short, corner) == ("ebufn_1", "ss_125C_1v60"):
            result["pins"]["Z"]["max"] = {"rise": 2.5e-15, "fall": 12.25e-15, "capacitance": 12.25e-15}
        return result

    _, out, _, build = drive(tmp_path, monkeypatch, capsys, LISTED_BUS_MISS, make=wider)
    shifts = {tuple(line.split()[:3]): re.search(r" (\d+\.\d{3}/\d+\.\d{3})  ", line).group(1)
              for line in out.splitlines() if line.split()[2:3] and line.split()[2] in characterise.TIMING_TYPES}
    assert shifts[("sky130_fd_sc_hd__ebufn_1", "ss_125C_1v60", "combinational")] == "2.500/12.250"
    assert shifts[("sky130_fd_sc_hd__ebufn_1", "tt_025C_1v80", "combinational")] == "3.400/4.400"
    summary = json.loads((build / "char/hd/summary.json").read_text())
    arc = next(arc for arc in summary["arcs"] if (arc["cell"], arc["corner"], arc["timing_type"]) == (
        "sky130_fd_sc_hd__ebufn_1", "ss_125C_1v60", "three_state_disable"))
    assert arc["z_index"] == {"rise": pytest.approx(2.5e-15, rel=1e-12, abs=0),
                              "fall": pytest.approx(12.25e-15, rel=1e-12, abs=0)}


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
    # four made-up cases, the worst 0.4 of 5 ps on Z falling with A high, its threshold charge 3 fF, slews 90 and 80 ps
    assert row[2:] == ["4", "-2.00", "-2.00", "fall", "1", "200.0", "5.000", "3.000", "90.0", "80.0"]


def test_bus_equivalence_header_names_its_columns_in_full(run):
    _, out, _, _ = run
    lines = out.splitlines()
    header = next(index for index, line in enumerate(lines) if line.split()[2:4] == ["bus", "worst"])
    top, bottom = lines[header], lines[header + 1]

    # both header lines of a column end at one place
    for upper, lower in (("A of", "disabled"), ("own A", "Z fF")):
        assert top.index(f" {upper} ") + len(upper) == bottom.index(f" {lower} ") + len(lower)
    assert top.index(" edge ") < top.index(" A of ") < top.index(" slew ")
    assert top.index(" load ") < top.index(" own A ") < top.index(" bus ", top.index(" load "))


def test_libraries_name_the_command_commit_and_ngspice(run):
    _, _, writes, _ = run
    commit = provenance.commit(layout.ROOT)
    assert len(writes) == 6
    for path in writes:
        found = liberty.read_provenance(path.read_text(), path)
        assert (found["command"], found["commit"], found["ngspice"]) == ("hover-bus lib -j 1", commit, NGSPICE)
        assert found["view"].startswith("max, raw variant" if "/raw/" in path.as_posix() else "max, index is")
        assert ("note" in found) == ("/left_out/" in path.as_posix())


def test_ngspice_version_of_the_pools_must_be_one(tmp_path):
    pools = {key: cli.Pool(tmp_path, tmp_path, workers=1) for key in ("a", "b")}
    with pytest.raises(cli.CommandError, match="ran no ngspice job"):
        cli.ngspice_version(pools)
    for first, second in (("ngspice-45", "ngspice-44"), ("ngspice-44", "ngspice-45")):
        pools["a"].version, pools["b"].version = first, second
        with pytest.raises(cli.CommandError, match="ngspice-44, ngspice-45"):
            cli.ngspice_version(pools)
    pools["b"].version = first
    assert cli.ngspice_version(pools) == first


def test_unlisted_bus_miss_leaves_the_cell_out_and_fails(tmp_path, monkeypatch, capsys):
    status, out, _, build = drive(tmp_path, monkeypatch, capsys, {("ebufn_1", "ss_125C_1v60"): 1.01})
    assert status == 1
    delivered = liberty.read_library(build / "lib/hd/delivered/ss_125C_1v60.lib")
    assert "sky130_fd_sc_hd__ebufn_1" not in delivered and "sky130_fd_sc_hd__einvp_2" in delivered
    line = next(line for line in out.splitlines() if line.startswith("MISS sky130_fd_sc_hd__ebufn_1/ss_125C_1v60"))
    assert "does not list it" in line


def test_unseen_miss_of_a_left_out_cell_leaves_its_library_too(tmp_path, monkeypatch, capsys):
    # einvp_2 at tt_025C_1v80 is left out by signoff/pending, and its enable arc now misses an unseen point
    misses = {("einvp_2", "tt_025C_1v80", "three_state_enable"): 1.2}
    status, _, _, build = drive(tmp_path, monkeypatch, capsys, LISTED_BUS_MISS, unseen_misses=misses)
    assert status == 1
    summary = json.loads((build / "char/hd/summary.json").read_text())
    status = {(arc["cell"].split("__")[1], arc["corner"], arc["timing_type"]): arc["status"] for arc in summary["arcs"]}
    assert status[("einvp_2", "tt_025C_1v80", "three_state_enable")] == cli.UNSEEN_MISS
    assert status[("einvp_2", "tt_025C_1v80", "combinational")] == cli.PENDING

    path = build / "lib/hd/left_out/tt_025C_1v80.lib"
    tables = liberty.read_library(path)["sky130_fd_sc_hd__einvp_2"]["Z"].tables
    assert ("three_state_enable", "TE", "cell_rise") not in tables
    assert ("combinational", "A", "cell_rise") in tables and ("three_state_disable", "TE", "cell_rise") in tables
    assert liberty.read_provenance(path.read_text(), path)["note"] == cli.LEFT_OUT_NOTE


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


# pin models

def test_model_file_is_written_for_each_corner_with_a_delivered_cell(tmp_path, monkeypatch, capsys):
    stale = tmp_path / "build/lib/hd/ff_n40C_1v95.bus.json"
    stale.parent.mkdir(parents=True)
    stale.write_text("{}")
    status, out, _, build = drive(tmp_path, monkeypatch, capsys, LISTED_BUS_MISS,
                                  make=lambda short, corner: with_pin_charges(synthetic(short, corner)))
    assert status == 1
    assert sorted(path.name for path in (build / "lib/hd").glob("*.bus.json")) == [
        "ss_125C_1v60.bus.json", "tt_025C_1v80.bus.json"]
    data = models.read_models(build / "lib/hd/tt_025C_1v80.bus.json", "hd", "tt_025C_1v80")
    assert list(data["cells"]) == ["sky130_fd_sc_hd__ebufn_1"]
    assert data["fitted"] == {"sky130_fd_sc_hd__ebufn_1": ["A", "TE_B", "Z"]}
    assert data["provenance"]["command"] == "hover-bus lib -j 1"
    assert sorted(models.read_models(build / "lib/hd/ss_125C_1v60.bus.json")["release"]) == [
        "sky130_fd_sc_hd__ebufn_1", "sky130_fd_sc_hd__einvp_2"]
    summary = json.loads((build / "char/hd/summary.json").read_text())
    assert [path.split("/")[-1] for path in summary["bus_models"]] == ["tt_025C_1v80.bus.json", "ss_125C_1v60.bus.json"]
    line = next(line for line in out.splitlines() if line.startswith("pin models: ") and "tt_025C_1v80" in line)
    assert "fitted sky130_fd_sc_hd__ebufn_1: A, TE_B, Z; worst residual" in line


def test_model_file_says_which_pins_were_not_fitted(run):
    _, out, _, build = run
    data = models.read_models(build / "lib/hd/ss_125C_1v60.bus.json")
    assert data["fitted"] == {"sky130_fd_sc_hd__ebufn_1": [], "sky130_fd_sc_hd__einvp_2": []}
    assert data["not_fitted"]["sky130_fd_sc_hd__einvp_2"] == {
        "Z": models.NO_Z_STATIC, "A": models.NO_PIN_CHARGES, "TE": models.NO_PIN_CHARGES}
    assert data["worst"] is None
    assert "sky130_fd_sc_hd__einvp_2" in data["release"]
    assert any(line.startswith("pin models: ") and line.endswith("; no fit") for line in out.splitlines())


@pytest.mark.parametrize("listed", [False, True])
def test_a_fit_that_misses_leaves_its_pin_out_and_fails_unless_listed(tmp_path, monkeypatch, capsys, listed):
    def bad(short, corner):
        result = with_pin_charges(synthetic(short, corner))
        if (short, corner) == ("einvp_2", "ss_125C_1v60"):
            result["z_ramps"]["A=0"]["fall"][1]["threshold"] += 0.6 * FF
        return result

    pending_path = tmp_path / "pending"
    rows = layout.pending().read_text()
    if listed:
        rows += "hover-bus:pin_models:sky130_fd_sc_hd__einvp_2/ss_125C_1v60/Z  left out of the model file\n"
    pending_path.write_text(rows)
    monkeypatch.setattr(layout, "pending", lambda: pending_path)
    status, out, _, build = drive(tmp_path, monkeypatch, capsys, LISTED_BUS_MISS, make=bad, unseen_misses={})
    assert status == (0 if listed else 1)
    line = next(line for line in out.splitlines() if line.startswith("MISS sky130_fd_sc_hd__einvp_2/ss_125C_1v60/Z:"))
    assert "hd/einvp_2/ss_125C_1v60/Z/A=0/fall: fit residual " in line
    assert line.endswith("listed in signoff/pending" if listed else "signoff/pending does not list it")
    data = models.read_models(build / "lib" / "hd" / "ss_125C_1v60.bus.json")
    assert list(data["left_out"]["sky130_fd_sc_hd__einvp_2"]) == ["Z"]
    assert "Z" not in data["cells"]["sky130_fd_sc_hd__einvp_2"]
