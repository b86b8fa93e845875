import copy
import io
import json
import math
import re
import shutil
from pathlib import Path

import pytest

from hover_bus import cli, kit as kitmod, layout, liberty
from hover_bus.bus import calculator, cases, check, command, gate, load, reference, solve, wire
from hover_bus.checks import pending
from hover_bus.errors import PREFIX
from hover_bus.files import write_json
from hover_bus.pool import JobError, Pool
from hover_bus.bus.branch import Branch
from hover_bus.tables import Bound
from pin_models import model_set
from synthetic import PF, WRITTEN_BY, synthetic
from make_rules import makefile_rules

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases/bus"
TT, SS = "tt_025C_1v80", "ss_125C_1v60"
FF, PS, NS = 1e-15, 1e-12, 1e-9
BOUND = Bound(5.0, 2 * PS)

# the delivered set today: ebufn_1 at tt, ebufn_1 and einvp_2 at ss
HELD = {TT: ("ebufn_1",), SS: ("ebufn_1", "einvp_2")}


def reaching(result):
    """A made-up result whose tables reach 100 fF of external load, as its max_capacitance does."""
    result["max_load_ext"] = 0.1 * PF
    for entry in result["tables"]:
        if len(entry["loads_ext"]) == 3:
            entry["loads_ext"] = [0.5 * FF, 10 * FF, 100 * FF]
    return result


@pytest.fixture
def delivered(tmp_path, monkeypatch):
    """A synthetic delivered library and pin models in place of build/lib, build/bus, the cache and runs under
    tmp_path, and a copy of signoff/pending there."""
    folder = tmp_path / "lib" / "hd" / "delivered"
    folder.mkdir(parents=True)
    for corner, shorts in HELD.items():
        results = []
        for short in shorts:
            results.append(reaching(synthetic(short, corner)))
        liberty.write_library(folder / f"{corner}.lib", "hd", corner, results, provenance=WRITTEN_BY)
        write_json(tmp_path / "lib" / "hd" / f"{corner}.bus.json", model_set(corner, shorts))
    shutil.copy(ROOT / "signoff/pending", tmp_path / "pending")
    monkeypatch.setattr(layout, "library_dir", lambda kit: tmp_path / "lib" / kit)
    monkeypatch.setattr(layout, "bus_dir", lambda kit: tmp_path / "bus" / kit)
    monkeypatch.setattr(layout, "bus_result", lambda kit, name: tmp_path / "bus" / kit / f"{name}.json")
    monkeypatch.setattr(layout, "pending", lambda: tmp_path / "pending")
    monkeypatch.setattr(layout, "CACHE", tmp_path / "cache")
    monkeypatch.setattr(layout, "RUNS", tmp_path / "runs")
    return tmp_path


def one_line(capsys):
    error = capsys.readouterr().err.splitlines()
    found = [line for line in error if line.startswith(PREFIX)]
    assert len(found) == 1 and error[-1] == found[0], error
    return found[0]


def written(root):
    """Everything under the bus results folder, temporary files included."""
    return sorted(str(path.relative_to(root)) for path in (root / "bus").rglob("*")) if (root / "bus").exists() else []


# the bound

@pytest.mark.parametrize("reference, delay, passed", [
    (100 * PS, 104.999 * PS, True), (100 * PS, 105.001 * PS, False),
    (100 * PS, 95.001 * PS, True), (100 * PS, 94.999 * PS, False),
    (20 * PS, 21.999 * PS, True), (20 * PS, 22.001 * PS, False),
    (20 * PS, 18.001 * PS, True), (20 * PS, 17.999 * PS, False),
], ids=["5% early side in", "5% late past", "5% early in", "5% early past",
        "2 ps late in", "2 ps late past", "2 ps early in", "2 ps early past"])
def test_gate_is_5_percent_or_2_ps_whichever_is_larger(reference, delay, passed):
    found = gate.judge(delay, reference, BOUND)
    assert found["passed"] is passed
    assert found["error"] == pytest.approx(delay - reference, rel=1e-9)
    assert found["error_pct"] == pytest.approx(100 * (delay - reference) / reference, rel=1e-9)
    assert found["allowed"] == pytest.approx(max(0.05 * reference, 2 * PS), rel=1e-12)
    assert (found["ratio"] <= 1) is passed


def test_the_gate_takes_the_kit_bound():
    assert kitmod.bound("hd") == BOUND


# worst per cell and corner

def made_up(case, cell, corner, receiver, error_pct, reference=100 * PS, edge="rise", slew=10 * PS):
    delay = reference * (1 + error_pct / 100)
    return {"case": case, "cell": cell, "driver": "d0", "corner": corner, "edge": edge, "slew": slew,
            "receiver": receiver, "delay": delay, "transition": 200 * PS, "ngspice_delay": reference,
            "ngspice_transition": 210 * PS, **gate.judge(delay, reference, BOUND)}


@pytest.mark.parametrize("order", ["as given", "reversed"])
def test_worst_is_the_largest_share_of_the_bound_per_cell_and_corner(order):
    rows = [made_up("a", "ebufn_1", TT, "near", +1.0), made_up("b", "ebufn_1", TT, "far", -3.0),
            made_up("a", "ebufn_1", SS, "near", +2.5), made_up("c", "einvp_2", SS, "far", -0.5),
            made_up("d", "ebufn_1", SS, "far", +2.0, reference=20 * PS),
            made_up("e", "ebufn_1", SS, "far", +0.4, reference=1000 * PS),
            made_up("c", "einvp_2", SS, "near", +0.4)]
    rows = rows if order == "as given" else rows[::-1]
    found = gate.worst(rows)
    assert set(found) == {("ebufn_1", TT), ("ebufn_1", SS), ("einvp_2", SS)}
    assert (found[("ebufn_1", TT)]["case"], found[("ebufn_1", TT)]["receiver"]) == ("b", "far")
    # +2.5% of 100 ps is half the bound, +2% of 20 ps a fifth of the 2 ps floor, 4 ps of 1000 ps less than a tenth
    assert found[("ebufn_1", SS)]["case"] == "a"
    assert found[("einvp_2", SS)]["receiver"] == "far"
    lines = gate.worst_lines(rows)
    assert lines[1] == "worst for ebufn_1 at tt_025C_1v80: -3.00% (-3.00 ps) against 5.00 ps allowed, at b, Z rise, 10 ps, far"


def test_worst_of_no_rows_or_a_row_without_an_error_fails():
    with pytest.raises(gate.GateError, match="no calculator rows to judge"):
        gate.worst([])
    with pytest.raises(gate.GateError, match="calculator rows without an error"):
        gate.worst([{**made_up("a", "ebufn_1", TT, "near", 1.0), "ratio": math.nan}])


# listed misses

def test_a_listed_miss_passes_and_an_unlisted_one_fails(tmp_path):
    rows = [made_up("default", "ebufn_1", TT, "near", +0.5), made_up("default", "ebufn_1", TT, "far", +6.0),
            made_up("default", "ebufn_1", SS, "far", -5.5, slew=650.7428 * PS)]
    path = tmp_path / "pending"
    path.write_text((ROOT / "signoff/pending").read_text())
    lines, failed = gate.check_lines(rows, [], gate.listed_keys(path))
    assert failed
    misses = [line for line in lines if line.startswith("MISS")]
    assert misses == [
        "MISS default/tt_025C_1v80/Z rise/10 ps/far: calculator 106.00 ps against ngspice 100.00 ps, +6.00% "
        "(+6.00 ps) past 5.00 ps; signoff/pending does not list hover-bus:bus_cases:default/tt_025C_1v80/rise/10ps/far",
        "MISS default/ss_125C_1v60/Z rise/650.7428 ps/far: calculator 94.50 ps against ngspice 100.00 ps, -5.50% "
        "(-5.50 ps) past 5.00 ps; signoff/pending does not list "
        "hover-bus:bus_cases:default/ss_125C_1v60/rise/650.7428ps/far"]

    # listing one leaves the other failing; listing both passes, and both are still printed
    with path.open("a") as stream:
        stream.write("hover-bus:bus_cases:default/tt_025C_1v80/rise/10ps/far  +6.00% (+6.00 ps) against 5.00 ps\n")
    lines, failed = gate.check_lines(rows, [], gate.listed_keys(path))
    assert failed and sum("listed in signoff/pending as" in line for line in lines) == 1
    with path.open("a") as stream:
        stream.write("hover-bus:bus_cases:default/ss_125C_1v60/rise/650.74280ps/far  -5.50% (-5.50 ps)\n")
    lines, failed = gate.check_lines(rows, [], gate.listed_keys(path))
    assert not failed and sum(line.startswith("MISS") and "listed in signoff/pending as" in line for line in lines) == 2

    # the key is no accuracy gate to signoff/pending's own check, so make check takes the file
    assert len(pending.check(path)) == len(pending.read(path))


def test_a_listed_row_that_now_passes_is_named_and_fails_nothing(tmp_path):
    rows = [made_up("default", "ebufn_1", TT, "far", +1.0)]
    path = tmp_path / "pending"
    path.write_text("hover-bus:bus_cases:default/tt_025C_1v80/rise/10ps/far  +6.00%\n")
    lines, failed = gate.check_lines(rows, [], gate.listed_keys(path))
    assert not failed
    assert "signoff/pending lists hover-bus:bus_cases:default/tt_025C_1v80/rise/10ps/far, which is now within the bound" in lines


@pytest.mark.parametrize("key", ["hover-bus:bus_cases:default/tt_025C_1v80/rise/10/far",
                                 "hover-bus:bus_cases:default/tt_025C_1v80/up/10ps/far",
                                 "hover-bus:bus_cases:default/far"])
def test_a_garbled_listed_miss_fails(tmp_path, key):
    path = tmp_path / "pending"
    path.write_text(f"{key}  +6%\n")
    with pytest.raises(gate.GateError, match=f"pending:1: cannot read the listed bus miss '{re.escape(key)}'"):
        gate.listed_keys(path)


def test_no_rows_or_a_configuration_not_judged_fails_the_gate():
    assert gate.check_lines([], [], set()) == (["bus gate: no row judged"], True)
    lines, failed = gate.check_lines([made_up("a", "ebufn_1", TT, "far", 0.0)], [{"case": "a", "reason": "a/x: broken"}],
                                     set())
    assert failed and lines[-1] == "bus gate could not judge: a/x: broken"


# reference rows

def reference_rows(**change):
    row = {"corner": TT, "edge": "rise", "slew": 10 * PS, "receiver": "far", "delay": 300 * PS,
           "transition": 250 * PS, "start_offset": -0.01}
    return [{**row, "receiver": "near"}, {**row, **change}]


@pytest.mark.parametrize("rows, match", [
    ([], "no full-bus ngspice row to judge the calculator against"),
    (reference_rows(receiver="middle"), "no full-bus ngspice row"),
    (reference_rows(slew=11 * PS), "no full-bus ngspice row"),
    (reference_rows() + reference_rows()[1:], "2 full-bus ngspice rows where one is expected"),
    (reference_rows(delay=None), "the full-bus ngspice delay is None, not a positive time"),
    (reference_rows(delay=math.nan), "the full-bus ngspice delay is nan"),
    (reference_rows(delay=-1 * PS), "the full-bus ngspice delay is -1e-12"),
    (reference_rows(delay="300p"), "the full-bus ngspice delay is '300p'"),
    (reference_rows(transition=0.0), "the full-bus ngspice transition is 0.0"),
    (reference_rows(start_offset=math.inf), "the full-bus ngspice start offset is inf"),
], ids=["none", "other receiver", "other slew", "twice", "delay missing", "delay nan", "delay negative", "delay text",
        "transition zero", "start infinite"])
def test_a_missing_or_garbled_reference_row_fails(rows, match):
    with pytest.raises(gate.GateError, match=match) as caught:
        gate.reference_row(rows, TT, "rise", 10 * PS, "far", "x/far")
    assert str(caught.value).startswith("x/far: ") and "\n" not in str(caught.value)


def test_the_reference_row_is_the_one_of_its_corner_edge_slew_and_receiver():
    assert gate.reference_row(reference_rows(), TT, "rise", 10 * PS, "far", "x") == (300 * PS, 250 * PS, -0.01)


# the printed table

def test_table_has_units_in_its_header_and_one_line_a_receiver():
    rows = [made_up("default", "ebufn_1", TT, "near", +1.234), made_up("default", "ebufn_1", TT, "far", -6.0),
            made_up("default", "ebufn_1", SS, "far", +5.5, slew=650.7428 * PS)]
    listed = {gate.row_key(rows[2])}
    lines = gate.table(rows, listed).splitlines()
    assert re.split(r"\s{2,}", lines[0]) == gate.HEADS == [
        "driver", "edge", "slew ps", "corner", "receiver", "calculator delay ps", "calculator transition ps",
        "ngspice delay ps", "ngspice transition ps", "error %", "error ps", "bound ps", "status"]
    assert len(lines) == 4
    assert lines[1].split() == ["d0", "(ebufn_1)", "rise", "10", TT, "near", "101.23", "200.00", "100.00", "210.00",
                                "+1.23", "+1.23", "5.00", "pass"]
    assert lines[2].split()[-4:] == ["-6.00", "-6.00", "5.00", "MISS"]
    assert lines[3].split()[3] == "650.7428" and lines[3].endswith("MISS, listed")
    # figures are right-aligned under their heads
    end = lines[0].index("bound ps") + len("bound ps")
    assert [line[end - 5:end] for line in lines[1:]] == [" 5.00"] * 3


def test_notes_give_the_thresholds_the_holder_and_the_bound():
    text = gate.notes("hd", BOUND, "the holder d3")
    assert "from the enable input's 50% to the receiver pin's 50%" in text and "20% to 80%" in text
    assert "the full bus with the holder d3" in text and "5% of the ngspice delay or 2 ps, whichever is larger" in text


# make targets and CI

def test_make_bus_characterises_from_the_committed_grids_then_runs_the_default_case():
    needs, recipe = makefile_rules()["bus"]
    assert needs == ["lib-ci"]
    assert recipe == ["$(BIN)/hover-bus bus default $(if $(JOBS),-j $(JOBS))"]
    assert "bus" in (ROOT / "Makefile").read_text().split(".PHONY:")[1].splitlines()[0].split()


def test_gate_in_ci_is_the_sample_of_bus_ci_and_runs_after_it():
    rules = makefile_rules()
    sample = [re.search(r"hover-bus bus (\w+) --reference --slews (\S+)", line).groups() for line in rules["bus-ci"][1]]
    gated = [re.search(r"hover-bus bus (\w+) --slews (\S+) ", line).groups() for line in rules["bus-gate-ci"][1]]
    assert gated == sample and [name for name, _ in gated] == ["default", "einvp_ss_buffers"]
    assert not any("--reference" in line for line in rules["bus-gate-ci"][1])
    text = (ROOT / ".ci/run").read_text()
    assert text.index("make lib-ci") < text.index("make bus-ci") < text.index("make bus-gate-ci")


def test_calculator_page_names_its_make_target():
    _, recipe = makefile_rules()["bus-calc-page"]
    assert recipe == ['$(BIN)/python -m hover_bus.bus.check $(if $(JOBS),-j $(JOBS)) --gate-page doc/results/bus_hd.md '
                      '--command "make bus-calc-page"']


# the command against made-up ngspice figures

class EchoPool:
    """A pool that answers each full-bus job with the calculator's own delays, each times the factor that
    `scale` gives (corner, edge, slew label, receiver), and each release job with a settled charge."""

    def __init__(self, case, estimates, scale=lambda *key: 1.0):
        self.case, self.scale = case, scale
        self.estimates = {(corner, edge, f"{slew * 1e12:.4g}"): found for (corner, edge, slew), found in estimates.items()}
        self.stats = {"ngspice_runs": 0, "cache_hits": 0, "ngspice_cpu_seconds": 0.0}

    def values(self, job):
        if "release" in job.label:
            return {**{f"q{index}": 0.5 * FF for index in range(1, reference.RELEASE_POINTS + 1)}, "leak": 0.0}
        _, corner, edge, slew, _ = job.label.split("/")
        found = self.estimates[(corner, edge.split()[1], slew.split()[0])]
        values = {"start": 0.0, "drift": 0.0, "fine_end": 50 * NS}
        for index, receiver in enumerate(self.case.receivers, 1):
            arrival = found.branch.arrivals[receiver.name]
            values[f"r{index}_delay"] = arrival.delay * self.scale(corner, edge.split()[1], slew.split()[0], receiver.name)
            values[f"r{index}_transition"] = arrival.transition
            values[f"r{index}_end"] = 10 * NS
        for index in range(1, len(self.case.drivers) + 1):
            values[f"d{index}_transition"], values[f"d{index}_end"] = 300 * PS, 10 * NS
        return values

    def run(self, jobs):
        self.stats["ngspice_runs"] += len(jobs)
        return [self.values(job) for job in jobs]


def estimates_of(path, corners):
    case = cases.read_case(path)
    loaded = {corner: calculator.inputs("hd", corner) for corner in corners}
    settles = command.settles(case, corners, {corner: found[1] for corner, found in loaded.items()})
    return case, calculator.estimates(case, corners, case.enable.slews, settles, loaded)


def echo(monkeypatch, path, corners, scale=lambda *key: 1.0):
    case, found = estimates_of(path, corners)
    monkeypatch.setattr(gate, "Pool", lambda *args, **kwargs: EchoPool(case, found, scale))
    return case, found


def test_bus_case_prints_the_table_and_writes_its_rows(delivered, monkeypatch, capsys):
    case, found = echo(monkeypatch, CASES / "default.toml", (TT, SS))
    assert cli.main(["bus", "default", "-j", "1"]) == 0
    captured = capsys.readouterr()
    assert captured.err.splitlines()[0] == ("bus default: calculator against full-bus ngspice at tt_025C_1v80, "
                                            "ss_125C_1v60, Z rise and fall, slews 10, 122.4745, 650.7428 ps, held by d3")
    lines = captured.out.splitlines()
    assert re.split(r"\s{2,}", lines[0]) == gate.HEADS
    assert len([line for line in lines if line.startswith("d0 (ebufn_1)")]) == 2 * 2 * 3 * 2
    assert all(line.endswith("pass") for line in lines[1:25])
    assert sum(line.startswith("worst for ebufn_1 at ") for line in lines) == 2
    data = json.loads((delivered / "bus/hd/default.json").read_text())
    rows = data["gate"]["rows"]
    assert len(rows) == 24 and data["gate"]["configurations"] == 12
    assert data["gate"]["bound"] == {"pct": 5.0, "floor": 2 * PS}
    first = found[(TT, "rise", 10 * PS)]
    assert rows[0]["delay"] == first.branch.arrivals["near"].delay == rows[0]["ngspice_delay"]
    assert rows[0]["lumped_delay"] == first.lumped.arrivals["near"].delay
    assert rows[0]["receivers_written_delay"] == first.receivers_written.arrivals["near"].delay
    assert rows[0]["effective"] == first.branch.driver.capacitance and rows[0]["offset"] == first.offset
    assert data["provenance"]["command"] == "hover-bus bus default -j 1"


def late_far(factor):
    return lambda corner, edge, slew, receiver: factor if (corner, edge, slew, receiver) == (TT, "rise", "10", "far") else 1.0


def test_a_miss_fails_the_command_unless_pending_lists_it(delivered, monkeypatch, capsys):
    # ngspice 6% early at one receiver, so the calculator is 6.4% late there
    echo(monkeypatch, CASES / "default.toml", (TT,), late_far(1 / 1.06))
    assert cli.main(["bus", "default", "--corners", TT, "-j", "1"]) == 1
    out = capsys.readouterr().out
    miss = [line for line in out.splitlines() if line.startswith("MISS")]
    assert len(miss) == 1 and miss[0].startswith("MISS default/tt_025C_1v80/Z rise/10 ps/far: calculator ")
    assert "+6.00% (" in miss[0] and miss[0].endswith(
        "signoff/pending does not list hover-bus:bus_cases:default/tt_025C_1v80/rise/10ps/far")
    assert re.search(r"\s+\+6\.00\s+\+\d+\.\d\d\s+\d+\.\d\d\s+MISS$", out, re.M)

    with (delivered / "pending").open("a") as stream:
        stream.write("hover-bus:bus_cases:default/tt_025C_1v80/rise/10ps/far  made-up miss of the gate's tests\n")
    assert cli.main(["bus", "default", "--corners", TT, "-j", "1"]) == 0
    out = capsys.readouterr().out
    assert "listed in signoff/pending as hover-bus:bus_cases:default/tt_025C_1v80/rise/10ps/far" in out
    assert re.search(r"MISS, listed$", out, re.M)

    # just inside the bound passes with nothing listed for it
    (delivered / "pending").write_text((ROOT / "signoff/pending").read_text())
    echo(monkeypatch, CASES / "default.toml", (TT,), late_far(1 / 1.0499))
    assert cli.main(["bus", "default", "--corners", TT, "-j", "1"]) == 0
    assert "MISS" not in capsys.readouterr().out


def test_check_fails_on_an_unlisted_miss_and_writes_the_calculator_page(delivered, monkeypatch, capsys):
    case, found = estimates_of(CASES / "default.toml", (TT, SS))
    monkeypatch.setattr(check, "Pool", lambda *args, **kwargs: EchoPool(case, found, late_far(1.06)))
    page = delivered / "bus_hd.md"
    assert check.main(["default", "-j", "1", "--gate-page", str(page)]) == 1
    out = capsys.readouterr().out
    assert "MISS default/tt_025C_1v80/Z rise/10 ps/far" in out and "-5.66% (" in out
    text = page.read_text()
    assert text.startswith("# Bus delay calculator of hd\n\nWritten by `make bus-calc-page` at commit ")
    assert "| default | tt_025C_1v80 | rise | 10 | far |" in text and "| not listed |" in text
    assert "## Worst error per cell and corner" in text and "| ebufn_1 | tt_025C_1v80 | 12 | -5.66 |" in text
    assert "## Branch models against written values" in text
    assert re.search(r"^\| default \| 24 \| -5\.66 to \+0\.00 \| [-+]\d\.\d\d to [-+]\d+\.\d\d \| ", text, re.M)
    assert json.loads((delivered / "bus/hd/default.json").read_text())["gate"]["configurations"] == 12


def test_check_keeps_a_configuration_it_cannot_judge_as_a_failure(delivered, monkeypatch, capsys):
    case, found = estimates_of(CASES / "default.toml", (TT, SS))

    class Garbled(EchoPool):
        def values(self, job):
            values = super().values(job)
            if job.label == "default/ss_125C_1v60/Z fall/650.7 ps/case":
                values["r2_delay"] = math.nan
            return values

    monkeypatch.setattr(check, "Pool", lambda *args, **kwargs: Garbled(case, found))
    assert check.main(["default", "-j", "1"]) == 1
    out = capsys.readouterr().out
    assert "bus run failed: default/ss_125C_1v60/Z fall/650.7 ps/case: r2_delay is nan, not a finite number" in out
    assert "bus gate could not judge: default/ss_125C_1v60/Z fall/650.7 ps/near: no full-bus ngspice row" in out
    rows = json.loads((delivered / "bus/hd/default.json").read_text())["gate"]["rows"]
    assert len(rows) == 22


class Unrun:
    """A pool that must run nothing."""

    def __init__(self, *args, **kwargs):
        self.stats = {"ngspice_runs": 0, "cache_hits": 0, "ngspice_cpu_seconds": 0.0}

    def run(self, jobs):
        pytest.fail(f"ran {jobs[0].label}")


def test_held_back_case_stays_held_back_and_listed(delivered, monkeypatch, capsys):
    data = model_set(SS, HELD[SS])
    data["left_out"]["sky130_fd_sc_hd__einvp_2"] = {"A": "made-up miss"}
    del data["cells"]["sky130_fd_sc_hd__einvp_2"]["A"]
    write_json(delivered / "lib/hd" / f"{SS}.bus.json", data)
    monkeypatch.setattr(check, "Pool", Unrun)
    assert check.main(["einvp_ss", "-j", "1"]) == 1
    assert "bus gate: no row judged" in capsys.readouterr().out
    with (delivered / "pending").open("a") as stream:
        stream.write("hover-bus:pin_models:sky130_fd_sc_hd__einvp_2/ss_125C_1v60/A  made-up row\n")
    page = delivered / "bus_hd.md"
    assert check.main(["einvp_ss", "-j", "1", "--gate-page", str(page)]) == 1
    out = capsys.readouterr().out
    assert "bus case held back, listed in signoff/pending: einvp_ss/ss_125C_1v60/" in out
    assert "## Cases held back" in page.read_text() and "| einvp_ss | einvp_ss/ss_125C_1v60/" in page.read_text()


# bad input: one line, exit status 2, nothing written

READER = [
    ("[wire]", "[[wire]]", "wire: must be a table"),
    ("length = 300", "length = 300\ncolour = \"red\"", "wire.colour: unknown field"),
    ("length = 300\n", "", "wire.length: missing"),
    ('layer = "met2"', "layer = 2", "wire.layer: must be a name"),
    ("width = 0.14", 'width = "0.14"', "wire.width: must be a number in um"),
    ("length = 300", "length = 0", "wire.length: must be above 0 um"),
    ('corners = ["tt_025C_1v80", "ss_125C_1v60"]', "corners = []", "corners: must be a non-empty list"),
    ('kit = "hd"', "kit = ", "is not TOML"),
    ('kit = "hd"', 'kit = "nokit"', "kit: unknown kit 'nokit'"),
    ('kit = "hd"', 'kit = "hdll"', "kit: hdll is not built yet"),
    ('"ss_125C_1v60"]', '"nocorner"]', "corners: nocorner is not built"),
    ('"ss_125C_1v60"]', '"tt_025C_1v80"]', "corners: a corner is named twice"),
    ('layer = "met2"', 'layer = "met9"', "wire.layer: unknown layer 'met9'"),
    ("width = 0.14", "width = 0.139", "wire.width: 0.139 um is below the met2 minimum width"),
    ("at = 300\na = 0", "at = 301\na = 0", "driver[4].at: 301 um is off the wire of 300 um"),
    ('name = "d1"\ncell = "ebufn_1"', 'name = "d1"\ncell = "nand2_1"', "driver[2].cell: unknown cell 'nand2_1'"),
    ('pin = "A"', 'pin = "Q"', "receiver[1].pin: ebufn_1 has no input 'Q'"),
    ('name = "near"', 'name = "1near"', "receiver[1].name: '1near' must be a letter"),
    ('name = "far"', 'name = "near"', "receiver[2].name: near is used twice"),
    ('driver = "d0"\nholder', 'driver = "near"\nholder', "enable.driver: near is not a driver"),
    ("at = 0\n", "at = 0\na = 1\n", "driver[1].a: d0 enables"),
    ("at = 100\na = 0\n", "at = 100\n", "driver[2].a: missing"),
    ("at = 100\na = 0", "at = 100\na = 2", "driver[2].a: A while disabled must be 0 or 1"),
    ('holder = "d3"', 'holder = "d0"', "enable.holder: d0 is not another driver"),
    ('edges = ["rise", "fall"]', 'edges = ["rise", "up"]', "enable.edges: 'up' is not an edge of Z"),
    ('edges = ["rise", "fall"]', 'edges = ["fall", "fall"]', "enable.edges: an edge is named twice"),
    ("slews = [10, 122.4745, 650.7428]", "slews = [10, 10]", "enable.slews: a slew is named twice"),
    ('"ss_125C_1v60"]', '"ff_n40C_1v95"]', "corners: ff_n40C_1v95 is not delivered for hd; left out by"),
    ('name = "d1"\ncell = "ebufn_1"', 'name = "d1"\ncell = "einvp_2"',
     "driver[2].cell: einvp_2 is not delivered at tt_025C_1v80; left out by"),
    ("slews = [10, 122.4745, 650.7428]", "slews = [5]", "enable.slews: 5 ps lies off the ebufn_1 enable table"),
    ("length = 300", "length = 30000", "electrical violation at tt_025C_1v80"),
]


@pytest.mark.parametrize("old, new, match", READER, ids=[item[2].split(":")[0] + " " + str(number)
                                                         for number, item in enumerate(READER)])
def test_every_case_the_reader_refuses_ends_in_one_line(delivered, capsys, old, new, match):
    text = (CASES / "default.toml").read_text()
    assert old in text
    path = delivered / "case.toml"
    path.write_text(text.replace(old, new, 1))
    assert cli.main(["bus", str(path), "-j", "1"]) == 2
    line = one_line(capsys)
    assert line.startswith(f"{PREFIX}{path}") and match in line, line
    assert written(delivered) == []


def without_pin(library, cell, pin):
    found = copy.deepcopy(library)
    del found[cell][pin]
    return found


def with_pin(library, cell, pin, **change):
    found = copy.deepcopy(library)
    for name, value in change.items():
        setattr(found[cell][pin], name, value)
    return found


def without_enable_table(library):
    found = copy.deepcopy(library)
    del found["sky130_fd_sc_hd__ebufn_1"]["Z"].tables[("three_state_enable", "TE_B", "cell_rise")]
    return found


EBUFN = "sky130_fd_sc_hd__ebufn_1"


@pytest.mark.parametrize("change, match", [
    (lambda found: {name: pins for name, pins in found.items() if name != EBUFN},
     "driver[1].cell: {lib} holds no sky130_fd_sc_hd__ebufn_1, and no signoff/pending row leaves it out"),
    (lambda found: without_pin(found, EBUFN, "Z"), "driver[1].cell: {lib}: sky130_fd_sc_hd__ebufn_1 has no pin Z"),
    (lambda found: with_pin(found, EBUFN, "A", capacitance={"rise": None, "fall": 1e-15}),
     "receiver[1].pin: {lib}: sky130_fd_sc_hd__ebufn_1 pin A has no rise capacitance"),
    (without_enable_table, "enable.driver: {lib}: sky130_fd_sc_hd__ebufn_1 has no three_state_enable cell_rise table"),
    (lambda found: with_pin(found, EBUFN, "Z", max_capacitance=None),
     "enable.driver: {lib}: sky130_fd_sc_hd__ebufn_1 Z has no max_capacitance"),
], ids=["cell", "pin", "capacitance", "enable table", "max_capacitance"])
def test_a_library_the_reader_refuses_ends_in_one_line(delivered, monkeypatch, capsys, change, match):
    read = liberty.read_library
    monkeypatch.setattr(liberty, "read_library", lambda path, cells=None, corner=None: change(read(path, cells, corner)))
    assert cli.main(["bus", "default", "-j", "1"]) == 2
    assert match.format(lib=delivered / "lib/hd/delivered" / f"{TT}.lib") in one_line(capsys)
    assert written(delivered) == []


def raise_error(error):
    def fail(*args, **kwargs):
        raise error
    return fail


@pytest.mark.parametrize("target, name, error, match", [
    (kitmod, "corners", kitmod.KitError("made-up limits fault"), "default.toml: corners: made-up limits fault"),
    (wire, "min_width", wire.WireError("made-up LEF fault"), "default.toml: wire.layer: made-up LEF fault"),
    (load, "pin_sum", wire.WireError("made-up LEF fault"), "default.toml: wire.layer: made-up LEF fault"),
], ids=["corners", "min width", "wire in the pin sum"])
def test_a_kit_or_wire_fault_under_the_reader_ends_in_one_line(delivered, monkeypatch, capsys, target, name, error, match):
    monkeypatch.setattr(target, name, raise_error(error))
    assert cli.main(["bus", "default", "-j", "1"]) == 2
    assert match in one_line(capsys)
    assert written(delivered) == []


def test_library_missing_or_garbled_and_case_missing_end_in_one_line(delivered, capsys):
    assert cli.main(["bus", str(delivered / "none.toml"), "-j", "1"]) == 2
    assert one_line(capsys) == f"{PREFIX}{delivered / 'none.toml'} is missing"
    library = delivered / "lib/hd/delivered" / f"{SS}.lib"
    library.write_text("library (x) {\n  cell (y) {\n")
    assert cli.main(["bus", "default", "-j", "1"]) == 2
    assert "default.toml: corners: " in one_line(capsys)
    library.unlink()
    assert cli.main(["bus", "default", "-j", "1"]) == 2
    assert f"corners: {library} is missing; make lib-ci writes it" in one_line(capsys)
    assert written(delivered) == []


def models_path(root, corner=TT):
    return root / "lib/hd" / f"{corner}.bus.json"


def edit_models(change, corner=TT):
    def apply(root):
        data = json.loads(models_path(root, corner).read_text())
        change(data)
        models_path(root, corner).write_text(json.dumps(data))
    return apply


def left_out(data):
    del data["cells"][EBUFN]["A"]
    data["left_out"][EBUFN] = {"A": "made-up miss"}


@pytest.mark.parametrize("change, match", [
    (lambda root: models_path(root).unlink(), "tt_025C_1v80.bus.json is missing; hover-bus lib writes it"),
    (lambda root: models_path(root).write_text("{"), "tt_025C_1v80.bus.json is not JSON"),
    (lambda root: models_path(root).write_text(models_path(root, SS).read_text()),
     "models of corner 'ss_125C_1v60', expected 'tt_025C_1v80'"),
    (edit_models(lambda data: data["cells"][EBUFN].pop("A")), "hold no fit of ebufn_1 pin A at TE_B=0"),
    (edit_models(left_out), "leave ebufn_1 pin A out, because its fit missed: made-up miss"),
    (edit_models(lambda data: data["cells"][EBUFN]["Z"]["A=1"]["rise"].update(ca=-1e-15)), "has ca -1e-15"),
    (edit_models(lambda data: data["cells"][EBUFN]["Z"]["A=1"]["rise"].update(tau="slow")), "has tau 'slow'"),
    (edit_models(lambda data: data["release"].pop(EBUFN)), "hold no release charge of ebufn_1 for Z rise"),
    (edit_models(lambda data: data["release"][EBUFN]["rise"]["A 0->0"].update(curve=[[1e-9, 1e-16]])),
     "the release curve is [[1e-09, 1e-16]], not a list of points"),
], ids=["models missing", "models not JSON", "models of another corner", "fit missing", "fit left out",
        "ca negative", "tau text", "release missing", "release curve garbled"])
def test_every_model_fault_of_the_calculator_ends_in_one_line(delivered, monkeypatch, capsys, change, match):
    monkeypatch.setattr(gate, "Pool", Unrun)
    change(delivered)
    assert cli.main(["bus", "default", "-j", "1"]) == 2
    assert match in one_line(capsys)
    assert written(delivered) == []


def test_a_settle_past_the_release_curve_ends_in_one_line(delivered, monkeypatch, capsys):
    monkeypatch.setattr(gate, "Pool", Unrun)
    path = delivered / "default.toml"
    path.write_text((CASES / "default.toml").read_text().replace('kit = "hd"', 'kit = "hd"\nsettle = 300000'))
    assert cli.main(["bus", str(path), "-j", "1"]) == 2
    assert "so it gives no charge at 300 ns" in one_line(capsys)
    assert written(delivered) == []


def test_a_settle_that_is_no_time_is_refused():
    case = cases.parse(CASES / "default.toml")
    for settle in (0.0, -1e-9, math.nan, True, "1n"):
        with pytest.raises(calculator.CalculatorError, match="settle time .* is not a positive time"):
            calculator.estimate(case, TT, "rise", 10 * PS, {}, {}, settle)


def test_a_failed_or_garbled_run_ends_in_one_line(delivered, monkeypatch, capsys):
    case, found = estimates_of(CASES / "default.toml", (TT,))

    class Failing(EchoPool):
        def run(self, jobs):
            raise JobError(f"{jobs[0].label}: ngspice exited with status 1\n  deck: /runs/x/deck.sp\n"
                           "  ngspice: Error: singular matrix")

    monkeypatch.setattr(gate, "Pool", lambda *args, **kwargs: Failing(case, found))
    assert cli.main(["bus", "default", "--corners", TT, "-j", "1"]) == 2
    assert "ngspice exited with status 1; ngspice: Error: singular matrix; deck: /runs/x/deck.sp" in one_line(capsys)

    class Garbled(EchoPool):
        def values(self, job):
            return {**super().values(job), "r1_delay": "300p"} if "release" not in job.label else super().values(job)

    monkeypatch.setattr(gate, "Pool", lambda *args, **kwargs: Garbled(case, found))
    assert cli.main(["bus", "default", "--corners", TT, "-j", "1"]) == 2
    assert "r1_delay is '300p', not a finite number" in one_line(capsys)
    assert written(delivered) == []


def test_a_garbled_listed_miss_ends_the_command_in_one_line(delivered, monkeypatch, capsys):
    monkeypatch.setattr(gate, "Pool", Unrun)
    with (delivered / "pending").open("a") as stream:
        stream.write("hover-bus:bus_cases:default/tt/rise  +6%\n")
    assert cli.main(["bus", "default", "-j", "1"]) == 2
    assert "cannot read the listed bus miss 'hover-bus:bus_cases:default/tt/rise'" in one_line(capsys)
    assert written(delivered) == []


def test_a_write_that_fails_leaves_no_part_behind(delivered, monkeypatch, capsys):
    echo(monkeypatch, CASES / "default.toml", (TT,))
    (delivered / "bus").mkdir()
    (delivered / "bus/hd").write_text("a file where the folder goes")
    assert cli.main(["bus", "default", "--corners", TT, "-j", "1"]) == 2
    assert "cannot write" in one_line(capsys)
    assert written(delivered) == ["bus/hd"]


# the lumped comparison

def test_lumped_pins_are_the_written_values_and_the_pin_sum_less_own_z(delivered):
    case = cases.read_case(CASES / "default.toml")
    library, models = calculator.inputs("hd", TT)
    network = wire.network(case, TT)
    for edge in ("rise", "fall"):
        branches = calculator.written_branches(case, TT, edge, library, models, network)
        assert [branch.cb for _, branch in branches] == [0.0] * 5
        own = load.written(library, "hd", "ebufn_1", "Z", edge)
        total = sum(branch.ca for _, branch in branches)
        assert total == pytest.approx(load.pin_sum(case, TT, edge, library) - own - network.total_capacitance,
                                      rel=1e-12)
        assert [node for node, _ in branches] == [network.pins[name] for name in ("d1", "d2", "d3", "near", "far")]


def test_written_receivers_keep_the_drivers_branches(delivered):
    case = cases.read_case(CASES / "default.toml")
    library, models = calculator.inputs("hd", TT)
    network = wire.network(case, TT)
    for edge in ("rise", "fall"):
        modelled = load.net_branches(case, TT, edge, models, network)
        found = calculator.written_branches(case, TT, edge, library, models, network, ("receiver",))
        assert found[:3] == modelled[:3] and found[3:] != modelled[3:]
        assert [branch for _, branch in found[3:]] == [Branch(load.written(library, "hd", "ebufn_1", "A", edge), 0.0,
                                                              calculator.LUMPED_TAU)] * 2
        assert calculator.written_branches(case, TT, edge, library, models, network, ()) == modelled


def test_estimate_starts_both_responses_at_the_release_offset(delivered):
    case = cases.read_case(CASES / "default.toml")
    library, models = calculator.inputs("hd", TT)
    settle = command.settles(case, (TT,), {TT: models})[TT]
    found = calculator.estimate(case, TT, "fall", 10 * PS, library, models, settle)
    assert found.offset == solve.start_offset(case, TT, "fall", models, settle) and found.offset > 0
    assert found.branch.driver == load.driver_model(case, TT, "fall", 10 * PS, library, models)
    assert found.branch.arrivals["near"].delay < found.branch.arrivals["far"].delay
    assert found.lumped.arrivals["far"].delay != found.branch.arrivals["far"].delay
    network = wire.network(case, TT)
    for response, roles in ((found.lumped, ("driver", "receiver")), (found.receivers_written, ("receiver",))):
        branches = calculator.written_branches(case, TT, "fall", library, models, network, roles)
        assert response == calculator.respond(case, TT, "fall", 10 * PS, library, models, network, branches,
                                              found.offset)


# one case in ngspice

@pytest.mark.ngspice
def test_one_driver_end_to_end_with_the_pool(delivered, capsys):
    path = delivered / "one_driver.toml"
    path.write_text((CASES / "one_driver.toml").read_text().replace('edges = ["fall", "rise"]', 'edges = ["fall"]'))
    status = cli.main(["bus", str(path), "--corners", TT, "--slews", "10", "-j", "2"])
    printed = capsys.readouterr().out.splitlines()
    data = json.loads((delivered / "bus/hd/one_driver.json").read_text())
    rows = data["gate"]["rows"]
    assert [(row["corner"], row["edge"], row["receiver"]) for row in rows] == [(TT, "fall", "middle"), (TT, "fall", "far")]
    assert status == (0 if all(row["passed"] for row in rows) else 1)

    # ngspice from the command's cache, the calculator again by hand
    case = cases.read_case(path)
    pool = Pool(delivered / "cache", delivered / "runs", workers=1, progress=io.StringIO())
    library, models = calculator.inputs("hd", TT)
    settle = command.settles(case, (TT,), {TT: models})[TT]
    job = reference.full_bus_job(case, TT, "fall", 10 * PS, "case", settle=settle)
    expected = reference.read_full_bus(case, pool.run([job])[0], job.label)
    assert pool.stats["cache_hits"] == 1
    mine = calculator.estimate(case, TT, "fall", 10 * PS, library, models, settle)
    for row, want in zip(rows, expected):
        arrival = mine.branch.arrivals[row["receiver"]]
        assert row["ngspice_delay"] == want["delay"] and row["ngspice_transition"] == want["transition"]
        assert row["delay"] == arrival.delay and row["transition"] == arrival.transition
        assert row["error"] == arrival.delay - want["delay"] and 100 * PS < want["delay"] < 400 * PS
        line = next(text for text in printed if f"  {row['receiver']}  " in text)
        assert line.split()[6:10] == [f"{value / PS:.2f}" for value in
                                      (arrival.delay, arrival.transition, want["delay"], want["transition"])]
        assert line.split()[-1] == ("pass" if row["passed"] else "MISS")
