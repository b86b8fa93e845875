import dataclasses
import io
import json
import re
from pathlib import Path

import pytest

from bus_decks import TT
from hover_bus import cli, layout, liberty
from hover_bus.bus import cases, check, command, reference
from hover_bus.bus import models as modelmod
from hover_bus.bus.cases import Case, Driver, Enable, Receiver, Wire
from hover_bus.bus.command import BusCommandError
from hover_bus.errors import PREFIX
from hover_bus.files import write_json
from hover_bus.pool import JobError, Pool
from pin_models import model_set
from synthetic import PF, WRITTEN_BY, synthetic
import make_rules

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases/bus"
SS = "ss_125C_1v60"
UM, FF, PS, NS, MV = 1e-6, 1e-15, 1e-12, 1e-9, 1e-3
VDD = 1.8

# the delivered set today: ebufn_1 at tt, ebufn_1 and einvp_2 at ss
HELD = {TT: ("ebufn_1",), SS: ("ebufn_1", "einvp_2")}


@pytest.fixture
def delivered(tmp_path, monkeypatch):
    """A synthetic delivered library in place of build/lib, and build/bus, the cache and runs under tmp_path."""
    folder = tmp_path / "lib" / "hd" / "delivered"
    folder.mkdir(parents=True)
    for corner, shorts in HELD.items():
        results = []
        for short in shorts:
            result = synthetic(short, corner)
            result["max_load_ext"] = 0.1 * PF
            results.append(result)
        liberty.write_library(folder / f"{corner}.lib", "hd", corner, results, provenance=WRITTEN_BY)
        write_json(tmp_path / "lib" / "hd" / f"{corner}.bus.json", model_set(corner, shorts))
    monkeypatch.setattr(layout, "library_dir", lambda kit: tmp_path / "lib" / kit)
    monkeypatch.setattr(layout, "bus_dir", lambda kit: tmp_path / "bus" / kit)
    monkeypatch.setattr(layout, "bus_result", lambda kit, name: tmp_path / "bus" / kit / f"{name}.json")
    monkeypatch.setattr(layout, "CACHE", tmp_path / "cache")
    monkeypatch.setattr(layout, "RUNS", tmp_path / "runs")
    return tmp_path


def one_line(capsys):
    error = capsys.readouterr().err.splitlines()
    assert len(error) == 1 and error[0].startswith(PREFIX), error
    return error[0]


def written(root):
    return sorted(path.name for path in (root / "bus").rglob("*")) if (root / "bus").exists() else []


def case_of(places, enabling, holder=None, receivers=(("far", 300),), edges=("rise", "fall")):
    """A case of ebufn_1 drivers named by (name, at in um), in the order given."""
    drivers = tuple(Driver(name, "ebufn_1", at * UM, None if name == enabling else 0) for name, at in places)
    return Case(
        name="made_up", path=CASES / "made_up.toml", kit="hd", corners=(TT,),
        wire=Wire("met2", 0.14 * UM, 300 * UM), drivers=drivers,
        receivers=tuple(Receiver(name, "ebufn_1", "A", at * UM, 2 * FF) for name, at in receivers),
        enable=Enable(enabling, holder, edges, (10 * PS, 650.7428 * PS)), settle=1 * NS,
    )


def bus_rows(case, delays, start, drift, transitions=None, drivers=None):
    """read_full_bus rows of made-up figures, one delay (ps) a receiver."""
    drivers = drivers or {driver.name: 300 * PS for driver in case.drivers}
    return [{"receiver": receiver.name, "delay": delay * PS, "transition": (transitions or {}).get(receiver.name, 250) * PS,
             "start": start, "drift": drift, "drivers": dict(drivers)}
            for receiver, delay in zip(case.receivers, delays)]


# rows and the printed table

def test_table_of_one_receiver_and_both_edges():
    case = case_of([("d0", 0), ("d1", 300)], "d0", "d1")
    rows = command.combine(case, TT, "rise", 10 * PS, VDD, bus_rows(case, [603.29], -0.017078, 0.97e-6),
                           bus_rows(case, [592.96], 4.25e-8, 4.25e-8))
    rows += command.combine(case, TT, "fall", 10 * PS, VDD, bus_rows(case, [268.61], VDD + 0.03312, 0.013439),
                            bus_rows(case, [261.63], VDD, 0.0))
    text = command.table({"rows": rows, "holder": "d1", "far_driver": {"name": "d1", "at": 300 * UM}})
    lines = text.splitlines()
    assert lines[0].split("  ")[0] == "corner"
    for head in ("slew ps", "delay ps", "transition ps", "start mV", "drift mV", "release shift ps",
                 "far driver transition ps"):
        assert head in lines[0], head
    assert lines[1].split() == [TT, "rise", "10", "far", "603.29", "250.00", "-17.078", "+0.0010", "+10.33", "300.00"]
    assert lines[2].split() == [TT, "fall", "10", "far", "268.61", "250.00", "+33.120", "+13.4390", "+6.98", "300.00"]
    assert "far driver: d1 at 300 um" in text and "the holder d1" in text

    # every column lines up under its head
    ends = [match.end() for match in re.finditer(r"\S+", lines[0])]
    assert [len(line.rstrip()) for line in lines[1:3]] == [ends[-1]] * 2


def test_table_of_two_receivers():
    case = case_of([("d0", 0), ("d1", 300)], "d0", "d1", receivers=(("near", 10), ("far", 300)))
    held = bus_rows(case, [451.37, 456.87], 1.6276, 0.015, transitions={"near": 485.14, "far": 485.75})
    rows = command.combine(case, SS, "fall", 650.7428 * PS, 1.6, held, bus_rows(case, [440.05, 445.59], 1.6, 0.0))
    assert [row["receiver"] for row in rows] == ["near", "far"]
    assert [row["transition"] for row in rows] == [pytest.approx(485.14 * PS), pytest.approx(485.75 * PS)]
    text = command.table({"rows": rows, "holder": "d1", "far_driver": {"name": "d1", "at": 300 * UM}})
    lines = text.splitlines()
    assert lines[1].split() == [SS, "fall", "650.7428", "near", "451.37", "485.14", "+27.600", "+15.0000", "+11.32",
                                "300.00"]
    assert lines[2].split()[3:5] == ["far", "456.87"] and lines[2].split()[8] == "+11.28"


def test_start_is_the_offset_from_the_starting_rail_of_each_edge():
    case = case_of([("d0", 0)], "d0")
    rise = command.combine(case, TT, "rise", 10 * PS, VDD, bus_rows(case, [100], -0.004, 0.0),
                           bus_rows(case, [100], 0.0, 0.0))[0]
    fall = command.combine(case, TT, "fall", 10 * PS, VDD, bus_rows(case, [100], VDD - 0.004, 0.0),
                           bus_rows(case, [100], VDD, 0.0))[0]
    assert rise["start_offset"] == pytest.approx(-0.004) and fall["start_offset"] == pytest.approx(-0.004)
    assert rise["switch_start_offset"] == 0.0 and fall["switch_start_offset"] == 0.0


@pytest.mark.parametrize("held, switched", [(110.0, 100.0), (100.0, 110.0)])
def test_release_shift_is_the_holder_run_less_the_switch_run(held, switched):
    case = case_of([("d0", 0), ("d1", 300)], "d0", "d1")
    row = command.combine(case, TT, "rise", 10 * PS, VDD, bus_rows(case, [held], 0.0, 0.0),
                          bus_rows(case, [switched], 0.0, 0.0))[0]
    assert row["release_shift"] == pytest.approx((held - switched) * PS)
    assert row["delay"] == pytest.approx(held * PS) and row["switch_delay"] == pytest.approx(switched * PS)


def test_holder_and_switch_runs_of_other_receivers_fail():
    case = case_of([("d0", 0), ("d1", 300)], "d0", "d1", receivers=(("near", 10), ("far", 300)))
    held = bus_rows(case, [100, 110], 0.0, 0.0)
    with pytest.raises(BusCommandError, match="different receivers"):
        command.combine(case, TT, "rise", 10 * PS, VDD, held, held[::-1])


# far driver

@pytest.mark.parametrize("places, enabling, far", [
    ([("a", 0), ("b", 100), ("c", 300)], "a", "c"),
    ([("a", 0), ("b", 100), ("c", 300)], "c", "a"),
    ([("a", 0), ("b", 100), ("c", 300)], "b", "c"),
    ([("a", 0), ("b", 250), ("c", 300)], "b", "a"),
    ([("a", 0), ("b", 150), ("c", 300)], "b", "c"),
    ([("a", 0)], "a", "a"),
])
@pytest.mark.parametrize("order", ["as given", "reversed"])
def test_far_driver_is_the_farthest_from_the_enabling_one(places, enabling, far, order):
    case = case_of(places if order == "as given" else places[::-1], enabling)
    assert command.far_driver(case).name == far


@pytest.mark.parametrize("order", ["as given", "reversed"])
def test_far_driver_transition_is_taken_from_the_far_driver(order):
    places = [("a", 0), ("b", 100), ("c", 300)]
    case = case_of(places if order == "as given" else places[::-1], "b", "a")
    drivers = {"a": 400 * PS, "b": 200 * PS, "c": 500 * PS}
    row = command.combine(case, TT, "rise", 10 * PS, VDD, bus_rows(case, [100], 0.0, 0.0, drivers=drivers),
                          bus_rows(case, [100], 0.0, 0.0, drivers={**drivers, "c": 450 * PS}))[0]
    assert row["far_driver"] == "c"
    assert row["far_transition"] == pytest.approx(500 * PS) and row["switch_far_transition"] == pytest.approx(450 * PS)


# selection

def test_slews_and_corners_are_picked_among_the_case_own():
    case = case_of([("d0", 0)], "d0")
    assert command.pick_slews(case, None) == case.enable.slews
    assert command.pick_slews(case, "650.7428,10") == case.enable.slews
    assert command.pick_slews(case, "650.7428") == (case.enable.slews[1],)
    assert command.pick_corners(dataclasses.replace(case, corners=(TT, SS)), f"{SS}") == (SS,)


@pytest.mark.parametrize("text, message", [
    ("20", "--slews: 20 ps is not a slew of made_up; its slews: 10, 650.7428 ps"),
    ("650.7", "--slews: 650.7 ps is not a slew of made_up"),
    ("abc", "--slews: 'abc' is not a slew in ps"),
    ("10ps", "--slews: '10ps' is not a slew in ps"),
    ("10,,650.7428", "has an empty entry"),
    ("", "has an empty entry"),
    ("10,10", "names an entry twice"),
    ("10,10.0", "names a slew twice"),
    ("nan", "nan ps is not a slew of made_up"),
])
def test_slews_off_the_case_or_garbled_are_refused(text, message):
    with pytest.raises(BusCommandError) as caught:
        command.pick_slews(case_of([("d0", 0)], "d0"), text)
    assert message in str(caught.value) and "\n" not in str(caught.value)


def test_corner_off_the_case_is_refused():
    with pytest.raises(BusCommandError, match=f"--corners: made_up names no corner {SS}; its corners: {TT}"):
        command.pick_corners(case_of([("d0", 0)], "d0"), SS)


def test_case_by_name_or_path():
    assert command.case_path("default") == CASES / "default.toml"
    assert command.case_path("tests/cases/bus/one_driver.toml") == Path("tests/cases/bus/one_driver.toml")
    with pytest.raises(BusCommandError, match="nocase is neither a case file nor a case under tests/cases/bus; "
                                              "cases: default, "):
        command.case_path("nocase")


# the command's errors

def test_slew_refused_on_the_command_line_writes_nothing(delivered, capsys):
    assert cli.main(["bus", "default", "--reference", "--slews", "20"]) == 2
    assert "--slews: 20 ps is not a slew of default" in one_line(capsys)
    assert written(delivered) == []


def test_case_the_reader_refuses_ends_in_one_line(delivered, capsys):
    path = delivered / "bad.toml"
    path.write_text((CASES / "default.toml").read_text().replace('kit = "hd"', 'kit = "nokit"'))
    assert cli.main(["bus", str(path), "--reference", "-j", "1"]) == 2
    assert f"{path}: kit: unknown kit 'nokit'" in one_line(capsys)
    assert written(delivered) == []

    path.write_text((CASES / "default.toml").read_text().replace("length = 300", "length = 30000"))
    assert cli.main(["bus", str(path), "--reference", "-j", "1"]) == 2
    assert "electrical violation" in one_line(capsys)
    assert written(delivered) == []

    assert cli.main(["bus", "nocase", "--reference"]) == 2
    assert "nocase is neither a case file" in one_line(capsys)
    assert written(delivered) == []


class StubPool:
    """A pool that gives made-up values, longer delays to holder runs, and fails the jobs named in `fail`."""

    def __init__(self, *args, fail=(), **kwargs):
        self.fail = fail
        self.stats = {"ngspice_runs": 0, "cache_hits": 0, "ngspice_cpu_seconds": 0.0}
        self.batches = []

    def values(self, job):
        found = {}
        for name in job.expect:
            if name.endswith("_delay"):
                found[name] = (110 if job.label.endswith("/case") else 100) * PS
            elif name.endswith("_transition"):
                found[name] = 250 * PS
            elif name.endswith("_end"):
                found[name] = 2 * NS
            elif name == "fine_end":
                found[name] = 5 * NS
            elif name.startswith("q"):
                found[name] = 1 * FF
            else:
                found[name] = 0.0
        return found

    def run(self, jobs):
        self.batches.append(len(jobs))
        for job in jobs:
            if any(part in job.label for part in self.fail):
                raise JobError(f"{job.label}: ngspice exited with status 1\n  deck: /runs/failed/deck.sp\n"
                               f"  output: /runs/failed/deck.out\n  ngspice: Error: singular matrix")
        self.stats["ngspice_runs"] += len(jobs)
        return [self.values(job) for job in jobs]


def test_failed_ngspice_job_stops_the_command_in_one_line(delivered, monkeypatch, capsys):
    monkeypatch.setattr(command, "Pool", lambda *args, **kwargs: StubPool(fail=("Z fall/650.7 ps/switch",)))
    assert cli.main(["bus", "default", "--reference", "--corners", TT, "-j", "1"]) == 2
    captured = capsys.readouterr()
    error = [text for text in captured.err.splitlines() if text.startswith(PREFIX)]
    assert len(error) == 1 and captured.err.splitlines()[-1] == error[0], captured.err
    assert error[0] == (f"{PREFIX}default/{TT}/Z fall/650.7 ps/switch: ngspice exited with status 1; "
                        "ngspice: Error: singular matrix; deck: /runs/failed/deck.sp")
    assert captured.out == "" and written(delivered) == []


def test_command_writes_si_json_and_prints_the_tables(delivered, monkeypatch, capsys):
    monkeypatch.setattr(command, "Pool", StubPool)
    assert cli.main(["bus", "default", "--reference", "--corners", SS, "--slews", "122.4745", "-j", "1"]) == 0
    captured = capsys.readouterr()
    assert "bus default: full-bus ngspice at ss_125C_1v60" in captured.err
    data = json.loads((delivered / "bus/hd/default.json").read_text())
    assert data["corners"] == [SS] and data["slews"] == [pytest.approx(122.4745 * PS)]
    assert len(data["rows"]) == 2 * 2 and len(data["releases"]) == 2
    assert all(row["release_shift"] == pytest.approx(10 * PS) for row in data["rows"])
    assert data["releases"][0]["charge"] == pytest.approx(1 * FF) and data["releases"][0]["settled"]
    assert data["provenance"]["command"].startswith("hover-bus bus default --reference")
    assert "charge at the settle fC" in captured.out and "release shift ps" in captured.out


def test_a_failed_run_of_a_check_is_kept_and_the_rest_go_on():
    case = case_of([("d0", 0), ("d1", 300)], "d0", "d1", edges=("rise",))
    pool = StubPool(fail=("Z rise/10 ps/switch",))
    models = {TT: model_set(TT, ("ebufn_1",))}
    result = command.run_case(pool, case, (TT,), case.enable.slews, keep_going=True, models=models)
    assert [item["run"] for item in result["failures"]] == [f"made_up/{TT}/Z rise/10 ps/switch"]
    assert "ngspice exited with status 1" in result["failures"][0]["reason"]
    assert [round(row["slew"] / PS, 4) for row in result["rows"]] == [650.7428]
    assert len(result["releases"]) == 1 and len(result["runs"]) == 3
    with pytest.raises(BusCommandError, match="Z rise/10 ps/switch"):
        command.run_case(StubPool(fail=("Z rise/10 ps/switch",)), case, (TT,), case.enable.slews, models=models)


# settle time of the pin models

def enable_start(deck):
    line = next(line for line in deck.splitlines() if line.startswith("ven_d1 "))
    return float(line.split()[5].rstrip("n")) * NS


@pytest.mark.parametrize("field, used", [(1 * NS, 37.5 * NS), (50 * NS, 50 * NS)])
def test_runs_settle_for_the_larger_of_the_case_field_and_the_pin_models(field, used):
    # ebufn_1's slowest made-up branch is its Z at A=1 rising, 7.5 ns, the enabling driver's A on a rising edge
    case = dataclasses.replace(case_of([("d0", 0), ("d1", 300)], "d0", "d1"), settle=field)
    models = {TT: model_set(TT, ("ebufn_1",))}
    assert command.settles(case, (TT,), models) == {TT: pytest.approx(used, rel=1e-6)}
    result = command.run_case(StubPool(), case, (TT,), case.enable.slews[:1], models=models)
    assert result["settles"] == {TT: pytest.approx(used, rel=1e-6)} and result["settle"] == field
    assert all(row["settle"] == pytest.approx(used, rel=1e-6) for row in result["releases"])
    planned = command.plan(case, (TT,), case.enable.slews[:1], command.settles(case, (TT,), models))
    for item in planned:
        if item.kind == "bus":
            assert enable_start(item.job.deck) == pytest.approx(reference.MOVED + used, rel=1e-6)


def test_a_case_without_pin_models_is_not_run(tmp_path, monkeypatch):
    monkeypatch.setattr(layout, "library_dir", lambda kit: tmp_path / kit)
    case = case_of([("d0", 0), ("d1", 300)], "d0", "d1")
    with pytest.raises(modelmod.ModelError, match=r"tt_025C_1v80.bus.json is missing; hover-bus lib writes it"):
        command.run_case(StubPool(), case, (TT,), case.enable.slews)
    data = model_set(TT, ("ebufn_1",))
    del data["cells"]["sky130_fd_sc_hd__ebufn_1"]["A"]
    with pytest.raises(modelmod.ModelError, match="hold no fit of ebufn_1 pin A at TE_B=0"):
        command.run_case(StubPool(), case, (TT,), case.enable.slews, models={TT: data})


# release charge at the settle time

def release_values(charges_fc):
    return {**{f"q{index}": value * FF for index, value in enumerate(charges_fc, 1)}, "leak": 0.0}


def test_release_charge_is_taken_at_the_first_point_at_or_after_the_settle():
    case = case_of([("d0", 0), ("d1", 300)], "d0", "d1")
    charges = [1.0, 1.5, 1.8, 1.9, 2.0, 2.0, 2.0, 2.0, 2.0]
    row = command.release_row(case, TT, "rise", release_values(charges))
    assert row["time"] == pytest.approx(1 * NS, rel=1e-6) and row["charge"] == pytest.approx(1.0 * FF)
    assert row["settled"] and row["settled_time"] == pytest.approx(16 * NS, rel=1e-6)
    assert (row["a_hold"], row["a_after"]) == (0, 0)

    # a settle just past a point takes the next one
    later = command.release_row(dataclasses.replace(case, settle=1.01 * NS), TT, "fall", release_values(charges))
    assert later["time"] == pytest.approx(2 * NS, rel=1e-6) and later["charge"] == pytest.approx(1.5 * FF)
    assert (later["a_hold"], later["a_after"]) == (1, 0)

    moving = command.release_row(case, TT, "rise", release_values([1.0 + 0.1 * index for index in range(9)]))
    assert not moving["settled"] and moving["settled_time"] is None
    with pytest.raises(BusCommandError, match="before the settle time of 300 ns"):
        command.release_row(dataclasses.replace(case, settle=300 * NS), TT, "rise", release_values(charges))


# bus-check and its page

def made_up_result(name, rows):
    return {"case": name, "kit": "hd", "file": f"tests/cases/bus/{name}.toml", "corners": [TT], "rows": rows,
            "runs": [{}] * (2 * len(rows)), "releases": [], "failures": [], "holder": None,
            "drivers": [{"name": "d0", "cell": "ebufn_1", "at": 0.0, "a": None}], "enabling": "d0",
            "far_driver": {"name": "d0", "at": 0.0}, "settle": 1 * NS, "settles": {TT: 1 * NS},
            "wire": {"layer": "met2", "width": 0.14 * UM, "length": 300 * UM},
            "ngspice_runs": 2, "cache_hits": 0, "ngspice_cpu_seconds": 4.0}


def made_up_row(drift, shift):
    return {"corner": TT, "edge": "rise", "slew": 10 * PS, "receiver": "far", "delay": 100 * PS + shift,
            "transition": 200 * PS, "start_offset": 0.0, "drift": drift, "switch_delay": 100 * PS,
            "switch_transition": 200 * PS, "switch_start_offset": 0.0, "switch_drift": 0.0, "release_shift": shift,
            "far_driver": "d0", "far_transition": 200 * PS, "switch_far_transition": 200 * PS}


@pytest.mark.parametrize("order", ["as given", "reversed"])
def test_worst_drift_and_release_shift_are_the_largest_in_magnitude(order):
    results = [made_up_result("small", [made_up_row(2 * MV, 3 * PS)]),
               made_up_result("large", [made_up_row(-5 * MV, -4 * PS)])]
    results = results if order == "as given" else results[::-1]
    assert check.worst(results, "drift")["case"] == "large"
    assert check.worst(results, "release_shift")["case"] == "large"
    text = check.page({"kit": "hd", "results": results, "refused": [], "steps": None}, "make bus-page", "abc123")
    assert "The largest drift of a holder run is -5.0000 mV (large" in text
    assert "largest release shift -4.00 ps, -4.00% of the switch run's delay (large" in text


def steps(delay_shift, start_shift, long_shift=0.0):
    return {"case": "default", "corner": TT, "slew": 122.4745 * PS, "step": reference.STEP,
            "coarse": reference.COARSE, "delay_limit": reference.DELAY_STEP_LIMIT,
            "start_limit": reference.START_STEP_LIMIT, "ngspice_cpu_seconds": 1.0, "cache_hits": 0, "settle": 1 * NS,
            "long_settle": [{"edge": "fall", "settle": check.LONG_SETTLE, "rail": VDD, "start_coarse": VDD + 0.03,
                             "start_fine": VDD + 0.03 + long_shift, "drift": 0.0, "start_shift": long_shift,
                             "start_passed": long_shift <= reference.START_STEP_LIMIT}],
            "edges": [{"edge": "rise", **reference.judge_steps(
                [{"delay": 100 * PS, "transition": 1 * PS, "start": 0.0}],
                [{"delay": 100 * PS + delay_shift, "transition": 1 * PS, "start": 0.0}],
                [{"delay": 100 * PS, "transition": 1 * PS, "start": start_shift}])}]}


def test_page_names_the_command_commit_runs_and_misses(monkeypatch):
    results = [made_up_result("good", [made_up_row(1 * MV, 2 * PS)])]
    results.append({**made_up_result("broken", []), "failures": [{"run": "broken/x", "reason": "broken/x: failed"}]})
    refused = [{"case": "bad", "stage": "refused by the reader", "reason": "tests/cases/bus/bad.toml: kit: unknown kit 'nokit'"}]
    data = {"kit": "hd", "results": results, "refused": refused, "steps": steps(0.05 * PS, 0.2 * MV)}
    text = check.page(data, "make bus-page", "abc123")
    assert "Written by `make bus-page` at commit abc123" in text
    assert "| broken | tests/cases/bus/broken.toml" not in text and "| broken | broken/x: failed |" in text
    assert "| bad | refused by the reader |" in text
    assert "| rise | 0.0500 | 0.0000 | 0.2000 | yes | yes |" in text
    assert check.misses(results, refused, data["steps"]) == [
        "bus case refused by the reader: tests/cases/bus/bad.toml: kit: unknown kit 'nokit'",
        "bus run failed: broken/x: failed"]


@pytest.mark.parametrize("delay_shift, start_shift, long_shift, missed", [
    (0.1001 * PS, 0.2 * MV, 0.0, "halving the step moves a delay by 0.1001 ps, past 0.1 ps"),
    (0.05 * PS, 0.5001 * MV, 0.0, "the fine settle moves the start voltage by 0.5001 mV, past 0.5 mV"),
    (0.05 * PS, 0.2 * MV, 0.5001 * MV, "a 60 ns settle at the fine step moves the start voltage by 0.5001 mV"),
])
def test_time_step_misses_fail_the_check(delay_shift, start_shift, long_shift, missed):
    lines = check.misses([], [], steps(delay_shift, start_shift, long_shift))
    assert len(lines) == 1 and missed in lines[0]
    assert check.misses([], [], steps(0.0999 * PS, 0.4999 * MV, 0.4999 * MV)) == []


class StartPool(StubPool):
    """Made-up runs whose start voltage (V) depends on the largest step of the deck."""

    def __init__(self, starts):
        super().__init__()
        self.starts = starts

    def values(self, job):
        coarse = re.search(r"^tran \S+ \S+ 0 (\S+)$", job.deck, re.M)[1]
        return {**super().values(job), "start": self.starts[coarse]}


@pytest.mark.parametrize("coarse, fine", [(1.8302, 1.8306), (1.8306, 1.8302)])
def test_long_settle_step_is_the_start_shift_in_either_order(coarse, fine):
    case = cases.parse(CASES / "default.toml")
    row = check.settle_step(StartPool({"50p": coarse, "4p": fine}), case, TT, "fall", case.enable.slews[1])
    assert row["settle"] == check.LONG_SETTLE and row["rail"] == VDD
    assert row["start_shift"] == pytest.approx(0.4 * MV, rel=1e-6) and row["start_passed"]
    assert (row["start_coarse"], row["start_fine"]) == (coarse, fine)
    wide = check.settle_step(StartPool({"50p": coarse, "4p": coarse + 2 * (fine - coarse)}), case, TT, "fall",
                             case.enable.slews[1])
    assert wide["start_shift"] == pytest.approx(0.8 * MV, rel=1e-6) and not wide["start_passed"]


def test_check_keeps_going_past_a_case_it_cannot_read_or_plan(delivered, monkeypatch):
    bad = delivered / "bad.toml"
    bad.write_text((CASES / "default.toml").read_text().replace('kit = "hd"', 'kit = "nokit"'))

    def run_case(pool, case, corners, slews, keep_going):
        assert keep_going
        if case.name == "one_driver":
            raise BusCommandError("one_driver: cannot plan")
        return made_up_result(case.name, [])

    monkeypatch.setattr(command, "run_case", run_case)
    results, refused = check.run_cases([bad, CASES / "one_driver.toml", CASES / "met1_short.toml"], 1,
                                       progress=io.StringIO())
    assert [result["case"] for result in results] == ["met1_short"]
    assert [(item["case"], item["stage"]) for item in refused] == [
        ("bad", "refused by the reader"), ("one_driver", "stopped before its runs")]
    lines = check.misses(results, refused, None)
    assert len(lines) == 2 and lines[0].startswith(f"bus case refused by the reader: {bad}: kit: unknown kit 'nokit'")
    assert lines[1] == "bus case stopped before its runs: one_driver: cannot plan"


def test_check_fails_on_a_failed_run_and_still_writes_the_page(delivered, monkeypatch, capsys):
    broken = {**made_up_result("broken", [made_up_row(1 * MV, 2 * PS)]), "wall_seconds": 1.0,
              "failures": [{"run": "broken/x", "reason": "broken/x: failed"}]}
    monkeypatch.setattr(check, "run_cases", lambda paths, workers: ([broken], []))
    monkeypatch.setattr(check, "time_steps", lambda workers: steps(0.05 * PS, 0.2 * MV))
    page = delivered / "page.md"
    assert check.main(["-j", "1", "--page", str(page)]) == 1
    assert "bus run failed: broken/x: failed" in capsys.readouterr().out
    assert "| broken | broken/x: failed |" in page.read_text()
    assert (delivered / "bus/hd/broken.json").is_file() and (delivered / "bus/hd/time_steps.json").is_file()


# make targets and CI

def makefile_rules():
    return {target: recipe for target, (_, recipe) in make_rules.makefile_rules().items()}


def test_ci_sample_holds_every_delivered_cell_and_corner_at_both_edges_and_two_slews():
    held = set()
    for line in makefile_rules()["bus-ci"]:
        match = re.search(r"hover-bus bus (\w+) --reference --slews (\S+)", line)
        assert match, line
        case = cases.parse(CASES / f"{match[1]}.toml")
        slews = command.pick_slews(case, match[2])
        assert len(slews) == 2 and set(case.enable.edges) == {"rise", "fall"}, line
        held |= {(item.cell, corner) for item in (*case.drivers, *case.receivers) for corner in case.corners}
    assert held >= {("ebufn_1", TT), ("ebufn_1", SS), ("einvp_2", SS)}


def test_ci_runs_the_bus_sample_after_the_library():
    text = (ROOT / ".ci/run").read_text()
    assert text.index("make lib-ci") < text.index("make bus-ci")


# one case in ngspice

@pytest.mark.ngspice
def test_one_driver_end_to_end_matches_read_full_bus(delivered, capsys):
    path = delivered / "one_driver.toml"
    path.write_text((CASES / "one_driver.toml").read_text().replace('edges = ["fall", "rise"]', 'edges = ["fall"]'))
    assert cli.main(["bus", str(path), "--reference", "--corners", TT, "--slews", "10", "-j", "2"]) == 0
    printed = capsys.readouterr().out.splitlines()
    data = json.loads((delivered / "bus/hd/one_driver.json").read_text())
    assert [(row["corner"], row["edge"], row["receiver"]) for row in data["rows"]] == [
        (TT, "fall", "middle"), (TT, "fall", "far")]

    # the same job from the command's cache
    case = cases.read_case(path)
    pool = Pool(delivered / "cache", delivered / "runs", workers=1, progress=io.StringIO())
    job = reference.full_bus_job(case, TT, "fall", 10 * PS, "case", settle=command.settles(case, (TT,))[TT])
    expected = reference.read_full_bus(case, pool.run([job])[0], job.label)
    assert pool.stats["cache_hits"] == 1
    for row, want in zip(data["rows"], expected):
        assert row["delay"] == want["delay"] and row["transition"] == want["transition"]
        assert row["start_offset"] == want["start"] - VDD and row["drift"] == want["drift"]
        assert row["far_transition"] == want["drivers"]["d0"] and row["release_shift"] == 0.0
        assert 100 * PS < row["delay"] < 400 * PS
    line = next(text for text in printed if text.startswith(TT) and " far " in text)
    assert f"{expected[1]['delay'] / PS:.2f}" in line.split()


def test_a_case_held_back_by_a_listed_pin_model_is_no_miss():
    held = {"case": "x", "stage": "held back by a pin model left out", "reason": "pin A left out", "listed": True}
    refused = {"case": "y", "stage": "held back by a pin model left out", "reason": "pin A left out", "listed": False}
    assert check.misses([], [held], None) == []
    assert check.misses([], [held, refused], None) == ["bus case held back by a pin model left out: pin A left out"]
