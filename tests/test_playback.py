import io
import math
import shutil
import subprocess
from pathlib import Path

import pytest

from hover_bus import characterise
from hover_bus.devices import evaluate as evaluator
from hover_bus.devices import playback
from hover_bus.devices.playback import BOUND, FLAT, KIT, PlaybackError
from hover_bus.pool import Job, JobError, Pool


@pytest.fixture(scope="module")
def ebufn():
    setup = characterise.setup_for("hd", "ebufn_1", "tt_025C_1v80")
    return setup, playback.devices(setup)


@pytest.fixture(scope="module")
def einvp():
    setup = characterise.setup_for("hd", "einvp_2", "tt_025C_1v80")
    return setup, playback.devices(setup)


def currents(setup, devices, side, scale=1.0, change=None):
    """Values of a current run: every device at every bias gets 1 mA, signed as the bias drives it."""
    values = {}
    for device in devices:
        for bias in playback.biases(setup.vdd, device.kind):
            name = playback.current_name(device, bias, side)
            values[name] = math.copysign(1e-3, bias.drain) * scale
            if change and (device.transistor.name, bias.name) in change:
                values[name] = change[(device.transistor.name, bias.name)]
    return values


def row_of(rows, device):
    (row,) = [row for row in rows if row.get("device") == device]
    return row


# relative error and the bound

@pytest.mark.parametrize("error, inside", [
    (0.999 * BOUND, True), (1.001 * BOUND, False), (-0.999 * BOUND, True), (-1.001 * BOUND, False), (BOUND, True),
])
def test_error_just_inside_and_just_past_the_bound(ebufn, error, inside):
    setup, devices = ebufn
    x0 = devices[0]
    assert x0.kind == "pmos"
    reference = currents(setup, devices, KIT)

    # the pmos reference is negative, so an error of +e is a current smaller in size by e
    flat = currents(setup, devices, FLAT, change={("X0", "linear"): -1e-3 * (1 - error)})
    rows = playback.device_rows(setup, devices, reference, flat)
    row = row_of(rows, "X0")
    assert row["error"] == pytest.approx(error, rel=1e-9)
    assert row["bias"] == "linear"
    assert row["passed"] is inside
    assert all(other["passed"] for other in rows if other["device"] != "X0")


def test_error_is_signed_by_the_difference_over_the_size_of_the_reference():
    assert playback.relative_error(2.0, 2.002, "nmos") == pytest.approx(1e-3)
    assert playback.relative_error(-2.0, -2.002, "pmos") == pytest.approx(-1e-3)


def test_sign_flipped_current_misses_by_two(ebufn):
    setup, devices = ebufn
    reference = currents(setup, devices, KIT)
    flat = currents(setup, devices, FLAT, change={("X5", "body"): -1e-3})
    row = row_of(playback.device_rows(setup, devices, reference, flat), "X5")
    assert (row["bias"], row["error"], row["passed"]) == ("body", pytest.approx(-2.0), False)


@pytest.mark.parametrize("reference, flat", [(0.0, 0.0), (0.0, 1e-9), (-0.0, 1e-3)])
def test_zero_reference_current_is_an_error(ebufn, reference, flat):
    setup, devices = ebufn
    kit = currents(setup, devices, KIT, change={("X1", "threshold"): reference})
    with pytest.raises(PlaybackError, match="X1 .* threshold: the kit's value is zero"):
        playback.device_rows(setup, devices, kit, currents(setup, devices, FLAT, change={("X1", "threshold"): flat}))


@pytest.mark.parametrize("value", [None, "1e-3", math.nan, math.inf, True])
@pytest.mark.parametrize("side", [KIT, FLAT])
def test_garbled_current_fails(ebufn, value, side):
    setup, devices = ebufn
    values = {KIT: currents(setup, devices, KIT), FLAT: currents(setup, devices, FLAT)}
    values[side].update(currents(setup, devices, side, change={("X3", "saturation"): value}))
    with pytest.raises(PlaybackError, match="X3 .*saturation: the .* value .* is not a number"):
        playback.device_rows(setup, devices, values[KIT], values[FLAT])


@pytest.mark.parametrize("side", [KIT, FLAT])
def test_missing_current_fails(ebufn, side):
    setup, devices = ebufn
    values = {KIT: currents(setup, devices, KIT), FLAT: currents(setup, devices, FLAT)}
    del values[side][playback.current_name(devices[2], playback.biases(setup.vdd, "pmos")[1], side)]
    with pytest.raises(PlaybackError, match=f"X2 .*: no value i_x2_linear_{side}"):
        playback.device_rows(setup, devices, values[KIT], values[FLAT])


@pytest.mark.parametrize("first, second", [("linear", "body"), ("body", "linear")])
def test_largest_error_over_the_biases_in_either_order(ebufn, first, second):
    setup, devices = ebufn
    change = {("X4", first): 1e-3 * (1 + 3e-4), ("X4", second): 1e-3 * (1 - 7e-4)}
    rows = playback.device_rows(setup, devices, currents(setup, devices, KIT), currents(setup, devices, FLAT, change=change))
    row = row_of(rows, "X4")
    assert (row["bias"], row["error"]) == (second, pytest.approx(-7e-4))
    assert row["currents"][first] == [1e-3, pytest.approx(1.0003e-3)]


@pytest.mark.parametrize("errors", [[("a", 2e-3), ("b", -3e-3)], [("b", -3e-3), ("a", 2e-3)]])
def test_largest_picks_by_size_in_either_order(errors):
    assert playback.largest(errors) == ("b", -3e-3)


def test_largest_of_nothing_fails():
    with pytest.raises(PlaybackError):
        playback.largest([])


@pytest.mark.parametrize("flat_rise, flat_fall, worst, inside", [
    (100.099e-12, 80e-12, "rise", True), (100e-12, 79.919e-12, "fall", False), (100.101e-12, 80e-12, "rise", False),
])
def test_delay_rows_against_the_bound(ebufn, flat_rise, flat_fall, worst, inside):
    setup, _ = ebufn
    rows = playback.delay_rows(setup, {"delay_rise": 100e-12, "delay_fall": 80e-12},
                               {"delay_rise": flat_rise, "delay_fall": flat_fall})
    assert {row["edge"] for row in rows} == {"rise", "fall"}
    assert playback.ordered(rows)[0]["edge"] == worst
    assert all(row["passed"] for row in rows) is inside


@pytest.mark.parametrize("reference, flattened", [
    ({"delay_rise": 1e-10}, {"delay_rise": 1e-10, "delay_fall": 1e-10}),
    ({"delay_rise": 1e-10, "delay_fall": 1e-10}, {"delay_rise": 1e-10, "delay_fall": "garbled"}),
    ({"delay_rise": 1e-10, "delay_fall": 0.0}, {"delay_rise": 1e-10, "delay_fall": 1e-10}),
])
def test_missing_garbled_or_zero_delay_fails(ebufn, reference, flattened):
    setup, _ = ebufn
    with pytest.raises(PlaybackError):
        playback.delay_rows(setup, reference, flattened)


def test_failed_rows_come_first_then_the_largest_error():
    rows = [{"error": 1e-4}, {"error": -5e-4}, {"error": None}, {"error": 2e-4}]
    assert [row["error"] for row in playback.ordered(rows)] == [None, -5e-4, 2e-4, 1e-4]


def test_miss_line_names_the_device_by_its_terminals(ebufn):
    setup, devices = ebufn
    flat = currents(setup, devices, FLAT, change={("X0", "threshold"): -2e-3})
    rows = playback.device_rows(setup, devices, currents(setup, devices, KIT), flat)
    line = playback.miss_line(row_of(rows, "X0"))
    assert line.startswith("playback miss: sky130_fd_sc_hd__ebufn_1 X0 sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 drain Z "
                           "at tt_025C_1v80, threshold bias:")
    assert line.endswith("kit -0.001 A, flattened -0.002 A, -100% against 0.1%")


# a flattened card that ngspice cannot simulate

class FakePool:
    """Gives every expected value as 1 mA or 100 ps, and fails each deck that holds one of `broken`."""

    def __init__(self, broken):
        self.broken = broken
        self.runs = []

    def run(self, jobs):
        self.runs.append([job.label for job in jobs])
        for job in jobs:
            if any(text in job.deck for text in self.broken):
                raise JobError(f"{job.label}: ngspice exited with status 1\n  deck: /runs/failed/{job.label}.sp\n"
                               "  ngspice: Error: Transient op failed, timestep too small")
        values = []
        for job in jobs:
            values.append({name: (1e-10 if name.startswith("delay") else 1e-3) for name in job.expect})
        return values


def test_a_card_that_does_not_simulate_misses_alone():
    rows = playback.playback(FakePool([".model flat_x0 "]), "hd", ["ebufn_1"], ["tt_025C_1v80"])
    missed = [row for row in rows if not row["passed"]]
    assert [(row["check"], row.get("device"), row.get("edge")) for row in missed] == [
        ("current", "X0", None), ("delay", None, "rise"), ("delay", None, "fall")]
    assert all(row["error"] is None and row["flattened"] is None for row in missed)
    assert "current/flat/X0: ngspice exited with status 1; ngspice: Error: Transient op failed" in missed[0]["failure"]
    assert playback.miss_line(missed[0]).startswith(
        "playback miss: sky130_fd_sc_hd__ebufn_1 X0 sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 drain Z at tt_025C_1v80: "
        "the flattened card did not simulate: ")
    assert sum(row["passed"] for row in rows) == 7


def test_a_failed_run_of_the_kit_models_is_an_error():
    with pytest.raises(JobError, match="current/kit"):
        playback.playback(FakePool(["xx0_saturation_kit "]), "hd", ["ebufn_1"], ["tt_025C_1v80"])


def test_unknown_corner_is_an_error():
    with pytest.raises(PlaybackError, match="nocorner"):
        playback.playback(FakePool([]), "hd", ["ebufn_1"], ["nocorner"])


def test_entry_point_exits_one_on_a_miss_and_two_on_an_error(monkeypatch, capsys, tmp_path):
    monkeypatch.setattr(playback, "Pool", lambda *args, **kwargs: FakePool([".model flat_x5 "]))
    path = tmp_path / "rows.json"
    assert playback.main(["--cell", "ebufn_1", "--corner", "tt_025C_1v80", "--json", str(path)]) == 1
    said = capsys.readouterr().out
    assert "playback miss: sky130_fd_sc_hd__ebufn_1 X5 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 drain Z at" in said
    assert path.read_text().startswith("[")

    monkeypatch.setattr(playback, "Pool", lambda *args, **kwargs: FakePool([]))
    assert playback.main(["--cell", "ebufn_1", "--corner", "tt_025C_1v80"]) == 0
    assert playback.main(["--cell", "ebufn_1", "--corner", "nocorner"]) == 2
    assert "hover-bus: corner nocorner" in capsys.readouterr().err


# decks

def test_biases_are_mirrored_for_a_pmos():
    nmos = playback.biases(1.8, "nmos")
    pmos = playback.biases(1.8, "pmos")
    assert [bias.name for bias in nmos] == ["saturation", "linear", "threshold", "body"]
    for n, p in zip(nmos, pmos):
        assert (p.gate, p.drain, p.body) == (-n.gate, -n.drain, -n.body)
    assert (nmos[0].gate, nmos[1].drain, nmos[2].gate, nmos[3].body) == (1.8, 0.1, pytest.approx(0.81), -0.9)


def test_current_decks(ebufn):
    setup, devices = ebufn
    kit = playback.current_job(setup, devices, KIT)
    flat = playback.current_job(setup, devices, FLAT)
    for job, side in ((kit, "kit models"), (flat, "flattened cards")):
        assert job.deck.startswith(f"* hover-bus playback drain current of sky130_fd_sc_hd__ebufn_1 at tt_025C_1v80, {side}\n")
        assert len(job.expect) == 4 * len(devices) == 32
        assert "\nop\n" in job.deck
    assert "xx0_saturation_kit x0_saturation_kit_d x0_saturation_kit_g 0 x0_saturation_kit_b " \
           "sky130_fd_pr__pfet_01v8_hvt ad=0.315 pd=2.63 as=0.475 ps=1.95 w=1.0 l=0.15\n" in kit.deck
    assert "vd_x0_saturation_kit x0_saturation_kit_d 0 -1.8\n" in kit.deck
    assert "vb_x5_body_kit x5_body_kit_b 0 -0.9\n" in kit.deck
    assert ".model" not in kit.deck
    assert "\nmx0_threshold_flat x0_threshold_flat_d x0_threshold_flat_g 0 x0_threshold_flat_b flat_x0 l=0.15 w=1.0 " in flat.deck
    assert "vg_x0_threshold_flat x0_threshold_flat_g 0 -0.81\n" in flat.deck
    assert flat.deck.count(".model flat_x") == 8
    assert "let i_x0_linear_flat = -i(vd_x0_linear_flat)\nprint i_x0_linear_flat\n" in flat.deck


def test_delay_decks(einvp):
    setup, devices = einvp
    kit = playback.delay_job(setup, devices, KIT)
    flat = playback.delay_job(setup, devices, FLAT)
    assert kit.expect == flat.expect == ("delay_rise", "delay_fall")
    assert kit.deck.startswith("* hover-bus playback delay of sky130_fd_sc_hd__einvp_2 A to Z at tt_025C_1v80, kit models\n")
    assert "xdut a te vgnd vnb vpb vpwr z sky130_fd_sc_hd__einvp_2\n" in kit.deck
    assert "xdut a te vgnd vnb vpb vpwr z sky130_fd_sc_hd__einvp_2_flat\n" in flat.deck
    assert ".model" not in kit.deck and ".subckt" not in kit.deck

    # every X device of the copy is its flattened element, and the wiring stays
    copy = flat.deck[flat.deck.index(".subckt"):flat.deck.index(".ends")]
    lines = copy.splitlines()
    assert lines[0] == ".subckt sky130_fd_sc_hd__einvp_2_flat A TE VGND VNB VPB VPWR Z"
    assert not [line for line in lines if line.lower().startswith("x")]
    assert sum(line.startswith("mx") for line in lines) == len(devices) == 10
    assert "mx5 Z A a_215_309 VPB flat_x5 l=0.15 w=1.0 " in copy
    assert sum(line.startswith("Cw") for line in lines) > 0

    # a negative unate cell: Z falls as A rises, at the kit's 50% threshold, with TE asserted
    for deck in (kit.deck, flat.deck):
        assert "meas tran m_rise trig v(a) val=0.9 rise=1 targ v(z) val=0.9 fall=1\n" in deck
        assert "meas tran m_fall trig v(a) val=0.9 fall=1 targ v(z) val=0.9 rise=1\n" in deck
        assert "vside te 0 1.8\n" in deck
        assert "cload z 0 5e-15\n" in deck
        assert "vin a 0 pwl(0n 0 0.2n 0 0.3666666667n 1.8 " in deck


# against ngspice

@pytest.mark.ngspice
def test_playback_of_ebufn_1_at_tt(tmp_path):
    pool = Pool(tmp_path / "cache", tmp_path / "runs", workers=2, progress=io.StringIO())
    rows = playback.playback(pool, "hd", ["ebufn_1"], ["tt_025C_1v80"])
    assert len(rows) == 8 + 2
    assert all(row["passed"] and row["failure"] is None for row in rows), playback.report(rows)
    delays = {row["edge"]: row["reference"] for row in rows if row["check"] == "delay"}
    assert 100e-12 < delays["rise"] < 300e-12 and 100e-12 < delays["fall"] < 300e-12
    x0 = row_of(rows, "X0")
    assert x0["drain"] == "Z" and x0["currents"]["saturation"][0] < -50e-6


# the planted fault

def test_fault_patch_says_what_it_is_and_applies(tmp_path):
    patch = Path(__file__).parent / "faults" / "swap_leff_weff.patch"
    assert patch.read_text().startswith("deliberate test bug")
    tree = tmp_path / "tree"
    (tree / "hover_bus" / "devices").mkdir(parents=True)
    source = Path(evaluator.__file__)
    shutil.copyfile(source, tree / "hover_bus" / "devices" / "evaluate.py")
    done = subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=tree, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    patched = (tree / "hover_bus" / "devices" / "evaluate.py").read_text()
    assert "length_term * inverse_width + width_term * inverse_length" in patched
    assert patched.replace("inverse_width + width_term * inverse_length",
                           "inverse_length + width_term * inverse_width") == source.read_text()
