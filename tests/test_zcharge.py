import dataclasses
import io
import math
from pathlib import Path

import pytest

from hover_bus import characterise
from hover_bus import kit as kitmod
from hover_bus.devices import bsim4, evaluate, zcharge
from hover_bus.devices.bsim4 import CardError, Junction, depletion_charge
from hover_bus.devices.zcharge import ZChargeError
from hover_bus.errors import PREFIX
from hover_bus.pool import Job, Pool

CASES = Path(__file__).parent / "cases" / "zcharge"
SMALL = CASES / "small.spice"
TT = "tt_025C_1v80"

# operating points of the charge deck with Z at its starting rail, at tt
EBUFN_STARTS = {
    (0, "rise"): {"a_383_297": 1.7979, "a_531_47": 0.0},
    (0, "fall"): {"a_383_297": 1.8, "a_531_47": 1.4094},
    (1, "rise"): {"a_383_297": 0.4785, "a_531_47": 0.0},
    (1, "fall"): {"a_383_297": 1.8, "a_531_47": 0.0233},
}
EINVP_STARTS = {(0, "rise"): {"a_204_47": 0.0, "a_215_309": 0.4785},
                (1, "fall"): {"a_204_47": 1.4094, "a_215_309": 1.8}}


@pytest.fixture(scope="module")
def ebufn():
    return zcharge.load("hd", "ebufn_1", TT)


@pytest.fixture(scope="module")
def small():
    return zcharge.load("hd", "ebufn_1", TT, netlist=SMALL)


def run(loaded, a, edge, starts, ends=None):
    return zcharge.compute(loaded.transistors, loaded.capacitors, loaded.devices, loaded.cell, loaded.corner,
                           kitmod.header("hd"), a, edge, starts, ends)


def on_net(result, net, share):
    """Sum of the terms on `net` at the curve point `share` of the swing."""
    return sum(term.charges[result.points.index(share)] for term in result.terms if net in term.nets)


def charges(loaded, name):
    return bsim4.Charges(loaded.devices[name], loaded.corner.temp)


def with_values(device, **changes):
    return dataclasses.replace(device, values={**device.values, **changes})


# junction charge

def test_depletion_charge_is_smooth_through_zero():
    junction = Junction(1e-15, 0.4, 0.7)
    step = 1e-6
    assert depletion_charge(0.0, junction) == 0.0
    assert depletion_charge(-step, junction) / -step == pytest.approx(1e-15, rel=1e-5)
    assert depletion_charge(step, junction) / step == pytest.approx(1e-15, rel=1e-5)


def test_depletion_charge_in_reverse_and_forward():
    junction = Junction(2e-15, 0.5, 0.8)
    expected = 0.8 * 2e-15 * (1.0 - math.sqrt(1.0 + 1.0 / 0.8)) / 0.5
    assert depletion_charge(-1.0, junction) == pytest.approx(expected)
    assert depletion_charge(0.3, junction) == pytest.approx(0.3 * 2e-15 * (1.0 + 0.5 * 0.3 * 0.5 / 0.8))


def test_a_negative_part_adds_nothing_in_reverse_and_its_line_in_forward():
    junction = Junction(-1e-16, 0.3, 0.7)
    assert depletion_charge(-0.5, junction) == 0.0
    assert depletion_charge(0.1, junction) < 0.0


@pytest.mark.parametrize("given, expected", [(0.0999, 0.1), (0.1001, 0.1001)])
def test_potential_raised_to_a_tenth_just_past_the_limit(ebufn, given, expected):
    device = with_values(ebufn.devices["X5"], pbs=given, tpb=0.0)
    assert bsim4.Charges(device, 25.0).junction["drain"]["area"].potential == pytest.approx(expected)


@pytest.mark.parametrize("left, expected", [(0.0099, 0.01), (0.0101, 0.0101)])
def test_potential_after_temperature_held_at_a_hundredth(ebufn, left, expected):
    # 100 K above the card's 30 C, tpb takes pbs down to `left`
    device = with_values(ebufn.devices["X5"], pbs=0.5, tpb=(0.5 - left) / 100.0)
    assert bsim4.Charges(device, 130.0).junction["drain"]["area"].potential == pytest.approx(expected)


def test_drain_values_default_to_the_source_side(ebufn):
    parts = charges(ebufn, "X5").junction
    card = ebufn.devices["X5"].values
    assert parts["drain"]["area"].grading == parts["source"]["area"].grading == card["mjs"]
    assert "cjd" not in card
    assert parts["drain"]["area"].capacitance / 0.286e-12 == pytest.approx(parts["source"]["area"].capacitance / 0.06825e-12)


# overlap and channel

def test_overlap_constant_part_is_cgdo_on_the_cv_width(ebufn):
    x0 = charges(ebufn, "X0")
    card = ebufn.devices["X0"].values
    part = x0.overlap_charge("drain", 0.0, 1.2)["overlap"]
    assert part == pytest.approx(card["cgdo"] * x0.weff_cv * 1.2)
    assert x0.weff_cv == pytest.approx(1e-6 - 2 * card["dwc"])


def test_channel_charge_off_and_on(ebufn):
    x5 = charges(ebufn, "X5")
    off = x5.channel_charge(0.0, 0.0, 0.0)
    on = x5.channel_charge(1.8, 0.0, 0.0)
    assert 0.0 > off > -2e-18
    assert -3e-15 < on < -0.5e-15
    assert x5.channel_charge(1.8, 0.9, 0.0) > on


@pytest.mark.parametrize("change, text", [
    ({"level": 49.0}, "level 49"), ({"version": 4.7}, "version 4.7"), ({"capmod": 1.0}, "capmod 1"),
    ({"mjs": 1.0}, "mj[ds] = 1.0 must lie"),
])
def test_garbled_card_refused(ebufn, change, text):
    with pytest.raises(CardError, match=text):
        bsim4.Charges(with_values(ebufn.devices["X5"], **change), 25.0)


# DC levels

def test_levels_of_a_disabled_ebufn(ebufn):
    kinds = {name: device.kind for name, device in ebufn.devices.items()}
    for a in (0, 1):
        found = zcharge.levels(ebufn.transistors, kinds, {**zcharge.RAILS, "A": a, "TE_B": 1})
        assert found["a_27_47"] == 1 - a and found["a_193_369"] == 0
        assert not {"Z", "a_383_297", "a_531_47"} & found.keys()


def test_levels_drive_z_when_enabled(ebufn):
    kinds = {name: device.kind for name, device in ebufn.devices.items()}
    found = zcharge.levels(ebufn.transistors, kinds, {**zcharge.RAILS, "A": 1, "TE_B": 0})
    assert found["Z"] == 1


def test_enable_that_drives_z_refused(small, monkeypatch):
    monkeypatch.setattr(zcharge.cellmod, "enabled_state", lambda cell: 1)
    with pytest.raises(ZChargeError, match="Z is driven"):
        run(small, 1, "rise", {"pmid": 0.5, "nmid": 0.0})


def test_rails_joined_refused(small):
    kinds = {name: device.kind for name, device in small.devices.items()}
    short = small.transistors + [dataclasses.replace(small.transistors[1], name="X9", nodes=("VPWR", "VPWR", "VGND", "VNB"))]
    with pytest.raises(ZChargeError, match="join both rails"):
        zcharge.levels(short, {**kinds, "X9": "nmos"}, {**zcharge.RAILS, "A": 0, "TE_B": 1})


# joining Z

@pytest.mark.parametrize("start, joined", [(0.899, True), (0.901, False)])
def test_node_joining_just_before_or_after_the_threshold_on_a_rise(small, start, joined):
    result = run(small, 1, "rise", {"pmid": start, "nmid": 0.0})
    assert (on_net(result, "pmid", 0.5) != 0.0) is joined
    assert on_net(result, "pmid", 0.6) > 0.0


@pytest.mark.parametrize("start, joined", [(0.901, True), (0.899, False)])
def test_node_joining_just_before_or_after_the_threshold_on_a_fall(small, start, joined):
    result = run(small, 0, "fall", {"pmid": 1.8, "nmid": start})
    assert (on_net(result, "nmid", 0.5) != 0.0) is joined
    assert on_net(result, "nmid", 0.6) < 0.0


def test_join_moves_the_threshold_charge_smoothly(small):
    early = run(small, 1, "rise", {"pmid": 0.899, "nmid": 0.0}).threshold
    late = run(small, 1, "rise", {"pmid": 0.901, "nmid": 0.0}).threshold
    assert early == pytest.approx(late, rel=2e-3)


def test_node_held_off_never_joins(small):
    result = run(small, 0, "rise", {"pmid": 1.79, "nmid": 0.0})
    assert {node.name: node.joins for node in result.nodes} == {"pmid": False, "nmid": True}
    assert on_net(result, "pmid", 1.0) == 0.0
    wire = next(term for term in result.terms if term.device == "Cw1")
    assert wire.nets == ("Z",) and wire.charges[-1] == pytest.approx(1e-16 * 1.8)


def test_wire_to_a_joined_node_counts_until_the_join(small):
    result = run(small, 1, "rise", {"pmid": 0.5, "nmid": 0.0})
    wire = next(term for term in result.terms if term.device == "Cw1" and term.nets == ("Z",))
    assert wire.charges[result.points.index(0.5)] == pytest.approx(1e-16 * 0.5, rel=1e-9)


def test_end_stops_a_node_following(small):
    free = run(small, 0, "rise", {"pmid": 1.79, "nmid": 0.0})
    held = run(small, 0, "rise", {"pmid": 1.79, "nmid": 0.0}, {"nmid": 0.85})
    later = run(small, 0, "rise", {"pmid": 1.79, "nmid": 0.0}, {"nmid": 0.95})
    assert held.threshold < later.threshold == pytest.approx(free.threshold)
    channel = next(term for term in held.terms if term.kind == "channel")
    assert channel.charges[held.points.index(0.5)] == channel.charges[-1]


@pytest.mark.parametrize("edge, start, end", [("rise", 0.5, 0.4), ("fall", 1.2, 1.3)])
def test_end_behind_start_refused(small, edge, start, end):
    with pytest.raises(ZChargeError, match="behind its start"):
        run(small, 1 if edge == "rise" else 0, edge, {"pmid": start, "nmid": start}, {"pmid": end, "nmid": end})


@pytest.mark.parametrize("starts, text", [
    ({"pmid": 0.5}, "no start voltage for nmid"),
    ({"pmid": 0.5, "nmid": 0.0, "inb": 1.8}, "inb is not a floating net"),
    ({"pmid": 0.5, "nmid": -0.5001}, "outside the rails"),
    ({"pmid": 2.3001, "nmid": 0.0}, "outside the rails"),
    ({"pmid": math.nan, "nmid": 0.0}, "outside the rails"),
])
def test_bad_start_refused(small, starts, text):
    with pytest.raises(ZChargeError, match=text):
        run(small, 1, "rise", starts)


@pytest.mark.parametrize("starts", [{"pmid": -0.5, "nmid": 0.0}, {"pmid": 2.3, "nmid": 0.0}])
def test_start_at_the_margin_taken(small, starts):
    assert run(small, 1, "rise", starts).threshold > 0.0


# netlists

@pytest.mark.parametrize("name, error, text", [
    ("garbled_capacitor", ZChargeError, r"garbled_capacitor.spice:11: cannot read the capacitor line"),
    ("no_area", CardError, "X5: the netlist gives no ad"),
    ("no_length", CardError, "X5: the netlist gives no l"),
    ("deep_stack", ZChargeError, "nmid has no device to Z"),
    ("missing", ZChargeError, "missing.spice is missing"),
])
def test_bad_netlist_refused(name, error, text):
    starts = {"pmid": 0.5, "nmid": 0.0, **({"nmid2": 0.0} if name == "deep_stack" else {})}
    with pytest.raises(error, match=text):
        zcharge.cell_charge("hd", "ebufn_1", TT, 1, "rise", starts, netlist=CASES / f"{name}.spice")


# the extracted cells

def test_curve_holds_the_threshold(ebufn):
    result = run(ebufn, 0, "rise", EBUFN_STARTS[0, "rise"])
    step, charge = result.curve[4]
    assert step == pytest.approx(0.9) and charge / step == pytest.approx(result.threshold)
    assert [round(step, 9) for step, _ in result.curve] == [round(0.18 * k, 9) for k in range(1, 11)]
    fall = run(ebufn, 0, "fall", EBUFN_STARTS[0, "fall"])
    assert fall.curve[0][0] == pytest.approx(-0.18) and fall.curve[0][1] < 0.0 < fall.threshold


def test_hand_check_of_each_cell():
    for short, starts, a, edge in (("ebufn_1", EBUFN_STARTS, 0, "rise"), ("einvp_2", EINVP_STARTS, 1, "fall")):
        loaded = zcharge.load("hd", short, TT)
        result = run(loaded, a, edge, starts[a, edge])
        rows = zcharge.hand_check(result, loaded.devices, loaded.transistors)
        assert [row.term for row in rows] == ["junction area", "overlap"]
        assert all(row.passed for row in rows), rows


def test_hand_check_catches_a_factor_of_two(ebufn):
    result = run(ebufn, 0, "rise", EBUFN_STARTS[0, "rise"])
    doubled = dataclasses.replace(result, terms=tuple(
        dataclasses.replace(term, charges=tuple(2 * charge for charge in term.charges)) for term in result.terms))
    assert not any(row.passed for row in zcharge.hand_check(doubled, ebufn.devices, ebufn.transistors))


def test_hand_check_catches_a_swapped_edge(ebufn):
    result = run(ebufn, 0, "rise", EBUFN_STARTS[0, "rise"])
    swapped = dataclasses.replace(result, edge="fall")
    rows = zcharge.hand_check(swapped, ebufn.devices, ebufn.transistors)
    assert not rows[0].passed


def test_hand_check_catches_swapped_drain_and_source(ebufn):
    result = run(ebufn, 0, "rise", EBUFN_STARTS[0, "rise"])
    swapped = [dataclasses.replace(transistor, nodes=(transistor.nodes[2], transistor.nodes[1], transistor.nodes[0],
                                                      transistor.nodes[3])) if transistor.name == "X5" else transistor
               for transistor in ebufn.transistors]
    with pytest.raises(ZChargeError, match="no nfet"):
        zcharge.hand_check(result, ebufn.devices, swapped, name="X4")
    rows = zcharge.hand_check(result, ebufn.devices, swapped)
    assert rows[0].side == "source" and rows[0].code == 0.0 and not rows[0].passed


# the bound against ngspice

@pytest.mark.parametrize("reference, bound", [(3e-15, 0.2e-15), (5e-15, 0.25e-15)])
@pytest.mark.parametrize("sign", [1.0, -1.0])
@pytest.mark.parametrize("share, passed", [(0.9999, True), (1.0001, False)])
def test_bound_just_past_each_limit(reference, bound, sign, share, passed):
    error, found, ok = zcharge.against(reference + sign * share * bound, reference)
    assert ok is passed and found == pytest.approx(bound)


@pytest.mark.parametrize("computed, reference", [(math.nan, 3e-15), (3e-15, 0.0), (3e-15, -1e-15)])
def test_bound_refuses_what_it_cannot_compare(computed, reference):
    with pytest.raises(ZChargeError):
        zcharge.against(computed, reference)


# entry point

def test_entry_prints_the_breakdown(capsys):
    starts = ",".join(f"{net}={volts}" for net, volts in EBUFN_STARTS[1, "rise"].items())
    assert zcharge.main(["--cell", "ebufn_1", "--corner", TT, "--a", "1", "--edge", "rise", "--start", starts,
                         "--hand-check"]) == 0
    said = capsys.readouterr().out
    assert said.startswith("hd ebufn_1 tt_025C_1v80 A=1 rise: threshold charge per volt 0.00253")
    assert "channel   inversion" in said and "hand check" in said and "MISS" not in said


@pytest.mark.parametrize("argv", [
    ["--start", "a_531_47=0.0,a_383_297"], ["--start", "a_531_47=x,a_383_297=0.5"],
    ["--start", "a_531_47=0.0,a_531_47=0.1,a_383_297=0.5"], ["--start", "a_531_47=0.0"],
    ["--start", "a_531_47=0.0,a_383_297=0.5", "--kit", "nokit"],
])
def test_entry_refuses_with_one_line(capsys, argv):
    assert zcharge.main(["--cell", "ebufn_1", "--corner", TT, "--a", "1", "--edge", "rise", *argv]) == 2
    error = capsys.readouterr().err.splitlines()
    assert len(error) == 1 and error[0].startswith(PREFIX), error


# against ngspice, one device at a time; the ramp is short enough that junction leakage at 125 C
# (0.5% of the charge over 640 ns) stays below the tolerance, and long enough to be quasi-static

DEVICE_DECK = """* hover-bus charge of one device with drain and source tied
.option scale=1.0u
.temp {temp}
{card}
{element}
vg g 0 {gate}
vb b 0 {body}
vn n 0 pwl(0 0 1n 0 65n 1.8)
.control
tran 0.16n 66n 0 0.16n
meas tran m_charge integ i(vn) from=1n to=33n
echo "charge = $&m_charge"
.endc
.end
"""


@pytest.mark.ngspice
@pytest.mark.parametrize("corner, name, gate, body", [
    (TT, "X5", 1.8, 0.0), (TT, "X5", 0.0, 0.0), (TT, "X0", 0.0, 1.8), (TT, "X0", 1.8, 1.8),
    ("ss_125C_1v60", "X5", 1.6, 0.0), ("ss_125C_1v60", "X0", 0.0, 1.6), ("ff_n40C_1v95", "X5", 1.95, 0.0),
])
def test_device_charge_against_ngspice(tmp_path, corner, name, gate, body):
    loaded = zcharge.load("hd", "ebufn_1", corner)
    device = loaded.devices[name]
    deck = DEVICE_DECK.format(temp=loaded.corner.temp, card=evaluate.card_text(device, "flat"),
                              element=evaluate.element_text(device, "m1", "flat", ["n", "g", "n", "b"]),
                              gate=gate, body=body)
    pool = Pool(tmp_path / "cache", tmp_path / "runs", workers=1, progress=io.StringIO())
    measured = -pool.run([Job(deck, ("charge",), f"{name} tied at {corner}")])[0]["charge"]
    model = charges(loaded, name)

    def held(volts):
        total = model.channel_charge(gate, volts, body)
        for side in ("drain", "source"):
            total += sum(model.junction_charge(side, volts, body).values())
            total += sum(model.overlap_charge(side, gate, volts).values())
        return total

    assert held(0.9) - held(0.0) == pytest.approx(measured, rel=5e-3)


# against ngspice, the whole cell under a quasi-static ramp

CELL_DECK = """* hover-bus quasi-static charge of Z of {cell} at {corner}
{common}
vin z 0 pwl(0 {first} 1n {first} {stop}n {last})
vside_a a 0 {a}
vside_te_b te_b 0 {enable}
.control
tran {step}n {end}n 0 {step}n
meas tran m_charge integ i(vin) from=1n to={middle}n
echo "charge = $&m_charge"
{probes}
.endc
.end
"""


@pytest.mark.ngspice
@pytest.mark.parametrize("a, edge", [(0, "rise"), (1, "fall")])
def test_cell_charge_against_ngspice(tmp_path, ebufn, a, edge):
    setup = characterise.setup_for("hd", "ebufn_1", TT)
    ramp = 640.0
    first, last = (0.0, 1.8) if edge == "rise" else (1.8, 0.0)
    nets = ("a_383_297", "a_531_47")
    probes = "\n".join(f'meas tran m_{net} find v(xdut.{net}) at=1n\necho "{net} = $&m_{net}"' for net in nets)
    deck = CELL_DECK.format(cell=setup.cell.name, corner=TT, common=setup.common(), first=first, last=last,
                            stop=1 + ramp, a=1.8 * a, enable=1.8, step=ramp / 400, end=2 + ramp,
                            middle=1 + ramp / 2, probes=probes)
    pool = Pool(tmp_path / "cache", tmp_path / "runs", workers=1, progress=io.StringIO())
    values = pool.run([Job(deck, ("charge", *nets), f"ebufn_1 A={a} {edge}")])[0]
    measured = -values["charge"] / (last - first) * 2
    computed = run(ebufn, a, edge, {net: values[net] for net in nets}).threshold
    error, bound, passed = zcharge.against(computed, measured)
    assert passed, (computed, measured)
