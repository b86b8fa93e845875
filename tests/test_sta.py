import re
import shutil
import sys
from pathlib import Path

import pytest

from hover_bus import cli, layout, liberty
from hover_bus.checks import sta

pytestmark = pytest.mark.sta

CASES = Path(__file__).parent / "cases" / "sta"
TBUF = CASES / "tbuf.lib"

# OpenSTA keeps Liberty numbers and its interpolation in single precision
# (about 7 significant digits) and prints 8 decimals here, so 1e-5 covers its
# rounding while a wrong interval or axis would miss by more than 1e-2.
REL = 1e-5


def close(printed, expected):
    # figures are in seconds and farads, so the absolute term stands for 1e-8 of a ns or pF
    return printed == pytest.approx(expected, rel=REL, abs=1e-20)


def liberty_table(path, cell, related, timing_type, group):
    return liberty.read_library(path)[cell]["Z" if cell == "tbuf" else "X"].tables[(timing_type, related, group)]


def pin_capacitance(path, cell, pin_name, edge):
    return liberty.read_library(path)[cell][pin_name].capacitance[edge]


@pytest.fixture(autouse=True)
def build(tmp_path, monkeypatch):
    """A build folder of the test's own, which takes the logs of failed OpenSTA runs."""
    monkeypatch.setattr(layout, "BUILD", tmp_path / "build")
    return tmp_path / "build"


def fake_sta(tmp_path, body):
    script = tmp_path / "fake_sta"
    script.write_text(f"#!{sys.executable}\n{body}\n")
    script.chmod(0o755)
    return str(script)


# reading check

def test_read_good():
    (read,) = sta.read_check([TBUF])
    assert (read.path, read.library, read.cells) == (TBUF, "sta_cases", 1)


def test_read_keeps_order():
    reads = sta.read_check([CASES / "case2_copy.lib", TBUF])
    assert [(read.library, read.cells) for read in reads] == [("case2_copy", 2), ("sta_cases", 1)]


def test_read_unknown_template_warns():
    with pytest.raises(sta.StaError, match="table template wide_template not found"):
        sta.read_check([TBUF, CASES / "unknown_template.lib"])


def test_read_disable_without_transition_warns():
    with pytest.raises(sta.StaError, match="Warning 1210: .* missing rise_transition"):
        sta.read_check([CASES / "case2_none.lib"])


def test_read_missing_file(tmp_path):
    with pytest.raises(sta.StaError, match="absent.lib is missing"):
        sta.read_check([TBUF, tmp_path / "absent.lib"])


def test_read_garbled_file():
    with pytest.raises(sta.StaError, match="syntax error"):
        sta.read_check([CASES / "truncated.lib"])


def test_read_library_without_cells(tmp_path):
    empty = tmp_path / "empty.lib"
    empty.write_text(TBUF.read_text().split("  cell (tbuf)")[0] + "}\n")
    with pytest.raises(sta.StaError):
        sta.read_check([empty])


def test_read_nothing_given():
    with pytest.raises(sta.StaError, match="no Liberty file"):
        sta.read_check([])


def test_read_without_sta(tmp_path):
    with pytest.raises(sta.StaError, match="not on PATH"):
        sta.read_check([TBUF], executable=str(tmp_path / "sta"))


def test_read_sta_crashes(tmp_path):
    executable = fake_sta(tmp_path, "import os, signal\nos.kill(os.getpid(), signal.SIGSEGV)")
    with pytest.raises(sta.StaError, match="signal 11"):
        sta.read_check([TBUF], executable=executable)


def test_read_sta_fails(tmp_path):
    executable = fake_sta(tmp_path, "import sys\nsys.exit(3)")
    with pytest.raises(sta.StaError, match="exit 3"):
        sta.read_check([TBUF], executable=executable)


def test_read_sta_silent(tmp_path):
    executable = fake_sta(tmp_path, "pass")
    with pytest.raises(sta.StaError, match="0 libraries"):
        sta.read_check([TBUF], executable=executable)


def test_read_sta_stray_line(tmp_path):
    executable = fake_sta(tmp_path, "print('hover_bus_read 1 sta_cases')\nprint('something else')")
    with pytest.raises(sta.StaError, match="unexpected OpenSTA output 'something else'"):
        sta.read_check([TBUF], executable=executable)


def test_read_sta_zero_cells(tmp_path):
    executable = fake_sta(tmp_path, "print('hover_bus_read 0 sta_cases')")
    with pytest.raises(sta.StaError, match="holds no cell"):
        sta.read_check([TBUF], executable=executable)


def test_read_sta_stderr(tmp_path):
    executable = fake_sta(tmp_path, "import sys\nprint('hover_bus_read 1 sta_cases')\nprint('boom', file=sys.stderr)")
    with pytest.raises(sta.StaError, match="standard error"):
        sta.read_check([TBUF], executable=executable)


def logged(error, build):
    """The log that a one-line error names, read whole."""
    message = str(error.value)
    assert "\n" not in message
    path = re.search(r"; whole log: (\S+)$", message).group(1)
    assert Path(path).is_relative_to(build)
    return Path(path).read_text()


def test_read_error_is_one_line_with_the_whole_log(build):
    with pytest.raises(sta.StaError) as error:
        sta.read_check([CASES / "truncated.lib"])
    assert re.match(r"sta read.tcl on \S*truncated.lib ended with exit 1: Error: 164 \S*truncated.lib line 93, syntax error;",
                    str(error.value))
    assert "Error: 164" in logged(error, build)


def test_read_warnings_are_one_line_quoting_the_first(build):
    with pytest.raises(sta.StaError) as error:
        sta.read_check([CASES / "case2_none.lib"])
    assert "line 117, missing rise_transition;" in str(error.value) and "fall_transition" not in str(error.value)
    log = logged(error, build)
    assert "missing rise_transition" in log and "missing fall_transition" in log
    assert "HOVER_BUS_LIBERTY=" in log.splitlines()[0]


def test_dcalc_warning_is_one_line_with_the_whole_log(build):
    with pytest.raises(sta.StaError) as error:
        sta.dcalc(CASES / "unknown_template.lib", "tbuf", "A", "Z", SLEW, LOAD, "rise")
    assert str(error.value).startswith("OpenSTA complains during report_dcalc on ")
    assert "table template wide_template not found;" in str(error.value)
    assert "HOVER_BUS_SLEW=" in logged(error, build)


def test_stray_standard_error_is_quoted(tmp_path, build):
    executable = fake_sta(tmp_path, "import sys\nprint('hover_bus_read 1 sta_cases')\nprint('boom', file=sys.stderr)")
    with pytest.raises(sta.StaError, match="wrote to standard error: boom; whole log: ") as error:
        sta.read_check([TBUF], executable=executable)
    assert "hover_bus_read 1 sta_cases" in logged(error, build)


def test_silent_failure_says_so(tmp_path, build):
    executable = fake_sta(tmp_path, "import sys\nsys.exit(3)")
    with pytest.raises(sta.StaError, match="ended with exit 3, with no output; whole log: ") as error:
        sta.read_check([TBUF], executable=executable)
    assert "status: 3" in logged(error, build)


def test_check_command_stops_in_one_line_on_a_warning(build, capsys):
    folder = build / "lib" / "hd" / "delivered"
    folder.mkdir(parents=True)
    shutil.copy(CASES / "case2_none.lib", folder / "tt_025C_1v80.lib")
    assert cli.main(["check", "-j", "1"]) == 2
    error = capsys.readouterr().err.splitlines()
    assert len(error) == 1 and error[0].startswith("hover-bus: OpenSTA complains about "), error
    assert "missing rise_transition; whole log: " in error[0]


# interpolation against OpenSTA

SLEW = 0.21e-9
LOAD = 0.043e-12


@pytest.mark.parametrize("related, timing_type, edge", [
    ("A", "combinational", "rise"),
    ("A", "combinational", "fall"),
    ("TE_B", "three_state_enable", "rise"),
    ("TE_B", "three_state_enable", "fall"),
])
def test_dcalc_matches_lookup(related, timing_type, edge):
    arc = sta.dcalc(TBUF, "tbuf", related, "Z", SLEW, LOAD, edge, kind=timing_type)
    assert (arc.cell, arc.kind, arc.edge) == ("tbuf", timing_type, edge)

    # the index is the external load plus Z's own capacitance for this edge
    own = pin_capacitance(TBUF, "tbuf", "Z", edge)
    assert close(arc.load, LOAD + own)
    assert close(arc.input_slew, SLEW)

    delay = liberty_table(TBUF, "tbuf", related, timing_type, f"cell_{edge}")
    slew = liberty_table(TBUF, "tbuf", related, timing_type, f"{edge}_transition")

    # off grid, in the last interval of both axes
    for table in (delay, slew):
        assert table.index_1[-2] < arc.input_slew < table.index_1[-1]
        assert table.index_2[-2] < arc.load < table.index_2[-1]

    assert close(arc.delay.table, delay.lookup(arc.input_slew, arc.load))
    assert close(arc.slew.table, slew.lookup(arc.input_slew, arc.load))
    assert arc.pvt == pytest.approx((1.0, 1.8, 25.0))
    assert (arc.delay.scale, arc.slew.scale) == (1.0, 1.0)
    assert (arc.delay.result, arc.slew.result) == (arc.delay.table, arc.slew.table)


@pytest.mark.parametrize("edge, transition", [("rise", "0Z"), ("fall", "1Z")])
def test_dcalc_disable(edge, transition):
    arc = sta.dcalc(TBUF, "tbuf", "TE_B", "Z", SLEW, LOAD, edge, kind="three_state_disable")
    assert arc.to_transition == transition
    delay = liberty_table(TBUF, "tbuf", "TE_B", "three_state_disable", f"cell_{edge}")
    assert close(arc.delay.table, delay.lookup(arc.input_slew, arc.load))
    assert arc.slew.constant and arc.slew.table == 0.0


def test_dcalc_rise_and_fall_differ():
    rise = sta.dcalc(TBUF, "tbuf", "A", "Z", SLEW, LOAD, "rise")
    fall = sta.dcalc(TBUF, "tbuf", "A", "Z", SLEW, LOAD, "fall")
    assert (rise.to_transition, fall.to_transition) == ("^", "v")
    assert rise.load < fall.load


def test_dcalc_needs_kind_when_two_arcs_match():
    with pytest.raises(sta.StaError, match="2 arcs match rise"):
        sta.dcalc(TBUF, "tbuf", "TE_B", "Z", SLEW, LOAD, "rise")


def test_dcalc_unknown_edge():
    with pytest.raises(sta.StaError, match="edge must be one of"):
        sta.dcalc(TBUF, "tbuf", "A", "Z", SLEW, LOAD, "high")


def test_dcalc_library_that_warns():
    with pytest.raises(sta.StaError, match="wide_template"):
        sta.dcalc(CASES / "unknown_template.lib", "tbuf", "A", "Z", SLEW, LOAD, "rise")


def test_dcalc_missing_library(tmp_path):
    with pytest.raises(sta.StaError, match="is missing"):
        sta.dcalc(tmp_path / "absent.lib", "tbuf", "A", "Z", SLEW, LOAD, "rise")


def test_dcalc_unknown_cell():
    with pytest.raises(sta.StaError, match="module nocell not found"):
        sta.dcalc(TBUF, "nocell", "A", "Z", SLEW, LOAD, "rise")


# report parsing

@pytest.fixture(scope="module")
def report(tmp_path_factory):
    folder = tmp_path_factory.mktemp("dcalc")
    netlist = folder / "one.v"
    netlist.write_text("module one (a, z);\n  input a;\n  output z;\n  tbuf u1 (.A(a), .Z(z));\nendmodule\n")
    return sta.report_dcalc_text(TBUF, netlist, "one", "u1/A", "u1/Z", SLEW, LOAD)


def test_parse_whole_report(report):
    arcs = sta.parse_dcalc(report)
    assert [(arc.from_transition, arc.to_transition) for arc in arcs] == [("^", "^"), ("v", "v")]
    assert "Table value = " in report and "Delay = " in report


@pytest.mark.parametrize("change", [
    lambda lines: [line for line in lines if not line.startswith("Table value")],
    lambda lines: [line for line in lines if not line.startswith("Delay")],
    lambda lines: [line for line in lines if not line.startswith("......")],
    lambda lines: [line.replace("total_output_net_capacitance", "output_pin_transition") for line in lines],
    lambda lines: [line.replace("Delay = ", "Delay = x") for line in lines],
    lambda lines: [line.replace("PVT scale factor", "PVT factor") for line in lines],
    lambda lines: [line.replace(" T = ", " T=") for line in lines],
    lambda lines: [extra for line in lines for extra in ([line, "Wire delay = 0.1"] if line.startswith("Delay") else [line])],
    lambda lines: lines + ["stray"],
    lambda lines: lines[:len(lines) // 2],
    lambda lines: [],
], ids=["table value", "delay", "separator", "axis", "number", "scale", "operating point", "extra line", "stray end",
        "cut", "empty"])
def test_parse_rejects(report, change):
    with pytest.raises(sta.StaError):
        sta.parse_dcalc("\n".join(change(report.splitlines())))


def test_parse_rejects_short_row(report):
    lines = report.splitlines()
    row = next(index for index, line in enumerate(lines) if " | " in line)
    lines[row] = lines[row].rsplit(None, 1)[0]
    with pytest.raises(sta.StaError, match="row has 1 values for 2 columns"):
        sta.parse_dcalc("\n".join(lines))


# issue 5, case 2: the disable arc's transition and the min slew of Z

BUS_SLEW = 0.1e-9
BUS_LOAD = 0.025e-12


def case2(name, from_pin, to_pin):
    liberty = CASES / f"case2_{name}.lib"
    return liberty, sta.report_dcalc(liberty, CASES / "case2.v", "case2", from_pin, to_pin, BUS_SLEW, BUS_LOAD, "min")


@pytest.mark.parametrize("edge", sta.EDGES)
def test_case2_disable_with_enable_transition(edge):
    liberty, driver = case2("copy", "driver/A", "driver/Z")
    _, receiver = case2("copy", "receiver/A", "receiver/X")
    own = sta.pick(driver, edge)
    seen = sta.pick(receiver, edge)

    # the receiver sees the A arc's own slew and its delay is looked up there
    assert close(seen.input_slew, own.slew.table)
    table = liberty_table(liberty, "rbuf", "A", "combinational", f"cell_{edge}")
    assert close(seen.delay.table, table.lookup(own.slew.table, seen.load))


@pytest.mark.parametrize("edge", sta.EDGES)
def test_case2_zero_transition_reaches_min_slew(edge):
    liberty, driver = case2("zero", "driver/A", "driver/Z")
    _, receiver = case2("zero", "receiver/A", "receiver/X")
    own = sta.pick(driver, edge)
    seen = sta.pick(receiver, edge)

    assert own.slew.table > 0.4e-9
    assert seen.input_slew == 0.0
    table = liberty_table(liberty, "rbuf", "A", "combinational", f"cell_{edge}")
    assert close(seen.delay.table, table.lookup(0.0, seen.load))
    assert seen.delay.table < table.lookup(own.slew.table, seen.load) - 0.05e-9


# whole reports of case2.tcl against the committed case2_NAME.ok, which are made in tests/cases/sta by
#   HOVER_BUS_LIBERTY=case2_NAME.lib sta -no_init -no_splash -threads 1 -exit case2.tcl > case2_NAME.ok

def first_difference(expected, printed):
    for number in range(max(len(expected), len(printed))):
        want = expected[number] if number < len(expected) else "<end of report>"
        got = printed[number] if number < len(printed) else "<end of report>"
        if want != got:
            return f"line {number + 1}:\n  expected {want!r}\n  printed  {got!r}"
    return None


@pytest.mark.parametrize("name", ["copy", "zero", "none"])
def test_case2_report(name):
    # the library is named relative to the case folder, so the report holds no path and is compared whole
    library = f"case2_{name}.lib"
    printed = sta.run(CASES / "case2.tcl", {"HOVER_BUS_LIBERTY": library}, CASES, CASES / library).stdout
    expected = (CASES / f"case2_{name}.ok").read_text()
    difference = first_difference(expected.splitlines(), printed.splitlines())
    assert difference is None, f"case2_{name}.ok differs at {difference}"


@pytest.mark.parametrize("change, line", [
    (lambda lines: [line.replace("0.1713", "0.0713") for line in lines], 68),
    (lambda lines: lines[:100], 101),
    (lambda lines: lines + ["stray"], 166),
    (lambda lines: lines[1:], 1),
], ids=["number", "cut", "extra line", "shifted"])
def test_case2_report_difference_is_shown(change, line):
    expected = (CASES / "case2_copy.ok").read_text().splitlines()
    difference = first_difference(expected, change(expected))
    assert difference.startswith(f"line {line}:\n")
    assert first_difference(expected, list(expected)) is None
