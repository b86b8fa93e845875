import json
from pathlib import Path

import pytest

from hover_bus.devices import evaluate, models, showmod
from hover_bus.devices.showmod import Case, Group, ShowmodError
from hover_bus.pool import Job, Pool

MODELS = Path(__file__).parent / "cases" / "models"
LIMITS = showmod.LIMITS

# two neighbouring bins and one of another width, in metres
BINS = [(1.8e-7, 2.5e-7, 1e-6, 3e-6), (1.5e-7, 1.8e-7, 1e-6, 3e-6), (1.5e-7, 1.8e-7, 4.2e-7, 5.5e-7)]


def printed_block(number, limits, names=LIMITS):
    lines = [f"showmod {number}", " BSIM4v5 models (Berkeley Short Channel IGFET Model-4)",
             f"      model    x{number}:phighvt_model.3", ""]
    lines += [f"       {name:4}   {value:15g}" for name, value in zip(names, limits)]
    return lines + [""]


def output(*blocks):
    lines = ["Circuit: * hover-bus showmod probe", ""]
    for block in blocks:
        lines += block
    return lines + ["showmod end", "", "Note: Simulation executed from .control section "]


def group(count, fixed=None):
    cases = [Case(f"case {number}", f"m.x{number}.mdev", f"x{number} tie tie tie tie dev l=1 w=1", limits=BINS)
             for number in range(count)]
    return Group("probe", [], 25.0, cases, LIMITS, fixed or [])


def no_bin(device):
    return ["Error on line 21820 or its substitute:",
            f"  {device} tie tie tie tie phighvt_model l=    1.500000000000000e-01",
            "could not find a valid modelname", "    Simulation interrupted due to error!"]


# parsing of showmod output

def test_parse_reads_each_block_in_order():
    lines = output(printed_block(0, BINS[0]), printed_block(1, BINS[2]))
    found = showmod.parse(lines, ["m.x0.mdev", "m.x1.mdev"], LIMITS, "probe")
    assert found == [dict(zip(LIMITS, BINS[0])), dict(zip(LIMITS, BINS[2]))]


@pytest.mark.parametrize("damage, message", [
    (lambda lines: [line for line in lines if "lmin" not in line], "printed no lmin"),
    (lambda lines: [line.replace("3e-06", "?????????") for line in lines], "cannot read the showmod line"),
    (lambda lines: [line.replace("2.5e-07", "2.5e-07 2.5e-07") for line in lines], "cannot read the showmod line"),
    (lambda lines: [line for line in lines if "model " not in line or "BSIM" in line], "no model line"),
    (lambda lines: [line for line in lines if line != "showmod 0"], "no showmod output for m.x0.mdev"),
    (lambda lines: [line for line in lines if line != "showmod end"], "end marker"),
    (lambda lines: lines[:2] + ["showmod 0", "No matching instances or models"] + lines[2:], "printed twice"),
    (lambda lines: [("No matching instances or models" if "lmax" in line else line) for line in lines],
     "cannot read the showmod line 'No matching instances or models'"),
    (lambda lines: lines[:-3] + printed_block(1, BINS[1]) + lines[-3:], "showmod output for 1 of 1 devices"),
    (lambda lines: ["showmod end"] + lines, "printed twice"),
    (lambda lines: [], "end marker"),
])
def test_parse_fails_on_missing_or_garbled_output(damage, message):
    lines = damage(output(printed_block(0, BINS[0])))
    with pytest.raises(ShowmodError, match=message):
        showmod.parse(lines, ["m.x0.mdev"], LIMITS, "probe")


def test_lone_case_without_bin_is_none():
    assert showmod.outcome(group(1), 1, no_bin("m.x0.mdev")) == [None]


@pytest.mark.parametrize("lines, status", [
    (no_bin("m.x7.mdev"), 1),
    (["Error on line 3 or its substitute:", "could not find include file models.spice"], 1),
    (["could not find a valid modelname"], 1),
    (output(printed_block(0, BINS[0])), 139),
    (output(printed_block(0, BINS[0])) + ["Error: no convergence in op"], 0),
])
def test_outcome_fails_unless_the_lone_case_has_no_bin(lines, status):
    with pytest.raises(ShowmodError):
        showmod.outcome(group(1), status, lines)


def test_outcome_names_the_device_that_ends_a_deck_of_several():
    assert showmod.outcome(group(3), 1, no_bin("m.x1.mdev")) == "m.x1.mdev"
    with pytest.raises(ShowmodError, match="ends the deck"):
        showmod.outcome(group(3, fixed=["xdut tie dut"]), 1, no_bin("m.x1.mdev"))


@pytest.mark.parametrize("missing", [0, 2])
def test_run_takes_out_the_case_without_bin_and_shows_the_rest(monkeypatch, missing):
    decks = []

    def simulate(run_dir, label, text):
        decks.append(text)
        devices = [line.split(" : ")[0].split()[1] for line in text.splitlines() if line.startswith("showmod m.")]
        if f"m.x{missing}.mdev" in devices:
            return 1, no_bin(f"m.x{missing}.mdev"), None
        return 0, output(*(printed_block(number, BINS[number]) for number in range(len(devices)))), None

    monkeypatch.setattr(showmod, "_simulate", simulate)
    probe = group(3)
    cases = list(probe.cases)
    showmod.run([probe], "unused", 1)
    assert len(decks) == 2 and f"x{missing} tie" in decks[0] and f"x{missing} tie" not in decks[1]
    assert cases[missing].printed is None and cases[missing].shown
    shown = [case for case in cases if case is not cases[missing]]
    assert [case.printed for case in shown] == [dict(zip(LIMITS, BINS[number])) for number in range(2)]


def test_missing_ngspice_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(ShowmodError, match="ngspice not found"):
        showmod.run([group(1)], tmp_path, 1)


# bin identity and agreement

def shown(evaluator, printed):
    case = Case("probe", "m.x0.mdev", limits=BINS, params={"l": 0.15, "w": 1.0}, evaluator=evaluator, shown=True)
    case.printed = None if printed is None else dict(zip(LIMITS, printed))
    return case


@pytest.mark.parametrize("evaluator, printed, agree", [
    (0, BINS[0], True),
    (1, BINS[1], True),
    (None, None, True),
    (0, BINS[1], False),
    (1, BINS[0], False),
    (0, None, False),
    (None, BINS[0], False),
])
def test_agreement_is_exact(evaluator, printed, agree):
    assert shown(evaluator, printed).row()["agree"] is agree


def test_printed_limit_identifies_a_bin_within_half_a_sixth_digit():
    inside = (1.8e-7 + 0.99 * 5e-13, 2.5e-7, 1e-6, 3e-6)
    assert shown(0, inside).row()["agree"]
    for past in ((1.8e-7 + 1.01 * 5e-13, 2.5e-7, 1e-6, 3e-6), (1.8e-7, 2.5e-7, 1e-6, 3e-6 - 1.01 * 5e-12)):
        with pytest.raises(ShowmodError, match="0 bins"):
            shown(0, past).row()


def test_printed_limits_shared_by_two_bins_fail():
    case = shown(0, BINS[0])
    case.limits = BINS + [BINS[0]]
    with pytest.raises(ShowmodError, match="2 bins"):
        case.row()


@pytest.mark.parametrize("printed, half", [(1.68445e-10, 5e-16), (-1.17783e-10, 5e-16), (7.22174e-11, 5e-17)])
def test_overlap_tolerance_is_half_a_sixth_digit(printed, half):
    assert showmod.half_unit(printed) == pytest.approx(half, rel=1e-12)
    assert showmod.matches(printed + 0.99 * half, printed) and showmod.matches(printed - 0.99 * half, printed)
    assert not showmod.matches(printed + 1.01 * half, printed)
    assert not showmod.matches(printed - 1.01 * half, printed)


def test_printed_zero_takes_only_zero():
    assert showmod.matches(0.0, 0.0)
    assert not showmod.matches(1e-30, 0.0) and not showmod.matches(-1e-30, 0.0)


# exit status

def bin_row(agree):
    return {"case": "probe", "corner": "tt_025C_1v80", "wrapper": "dev", "l": 0.15, "w": 1.0, "nf": 1.0,
            "evaluator": list(BINS[0]), "ngspice": list(BINS[0] if agree else BINS[1]), "agree": agree}


@pytest.mark.parametrize("agreements, status", [
    ((True, True, True), 0),
    ((False, True, True), 1),
    ((True, True, False), 1),
])
def test_exit_status_follows_any_disagreement(monkeypatch, tmp_path, agreements, status):
    rows = [bin_row(agree) for agree in agreements]
    monkeypatch.setattr(showmod, "check_bins", lambda kit, jobs: rows)
    path = tmp_path / "rows.json"
    assert showmod.main(["--kit", "hd", "--json", str(path)]) == status
    assert json.loads(path.read_text()) == rows


@pytest.mark.parametrize("agreements, status", [((True, True), 0), ((False, True), 1), ((True, False), 1)])
def test_overlap_exit_status_follows_any_disagreement(monkeypatch, capsys, agreements, status):
    rows = [{"card": "probe", "parameter": name, "given": False, "evaluator": 1e-10, "ngspice": 1e-10 if agree else 2e-10,
             "tolerance": 5e-16, "agree": agree} for name, agree in zip(("cgso", "cgdo"), agreements)]
    monkeypatch.setattr(showmod, "overlap_rows", lambda path, jobs: rows)
    assert showmod.main(["--cards", "cards.sp"]) == status
    assert f"{sum(agreements)} of 2 rows agree" in capsys.readouterr().err


def test_an_error_exits_with_two(monkeypatch, capsys):
    def broken(kit, jobs):
        raise ShowmodError("probe: showmod printed no lmin for m.x0.mdev")

    monkeypatch.setattr(showmod, "check_bins", broken)
    assert showmod.main(["--kit", "hd"]) == 2
    assert "hover-bus: probe: showmod printed no lmin" in capsys.readouterr().err


# against ngspice

@pytest.mark.ngspice
def test_edge_cases_agree_with_showmod(tmp_path):
    sizes = [("l on top lmax", 20.2, 2.0, 1.0), ("l inside top lmax", 20.2 * (1 - 3e-7), 2.0, 1.0),
             ("l within rounding of 0.18", 0.18 * (1 - 1e-9), 2.0, 1.0),
             ("l past rounding of 0.18", 0.18 * (1 - 3e-8), 2.0, 1.0),
             ("w per finger 3", 0.15, 15.0, 5.0), ("w per finger 0.42", 0.15, 2.1, 5.0)]
    groups = showmod.edge_groups("hd", ("sky130_fd_pr__pfet_01v8_hvt",), sizes)
    cases = [case for group in groups for case in group.cases]
    showmod.run(groups, tmp_path, 2)
    rows = {row["case"].removeprefix("pfet_01v8_hvt "): row for row in (case.row() for case in cases)}
    assert all(row["agree"] for row in rows.values()), rows
    assert rows["l on top lmax"]["ngspice"] is None and rows["w per finger 0.42"]["ngspice"] is None
    assert rows["l within rounding of 0.18"]["ngspice"][:2] == [1.8e-7, 2.5e-7]
    assert rows["l past rounding of 0.18"]["ngspice"][:2] == [1.5e-7, 1.8e-7]
    assert rows["w per finger 3"]["ngspice"][2:] == [1e-6, 3e-6]


@pytest.mark.ngspice
def test_check_finds_a_bin_choice_in_double_precision(monkeypatch, tmp_path):
    monkeypatch.setattr(evaluate, "_single", float)
    sizes = [("l within rounding of 0.18", 0.18 * (1 - 1e-9), 2.0, 1.0)]
    groups = showmod.edge_groups("hd", ("sky130_fd_pr__pfet_01v8_hvt",), sizes)
    showmod.run(groups, tmp_path, 1)
    row, = [case.row() for group in groups for case in group.cases]
    assert row["evaluator"][:2] == [1.5e-7, 1.8e-7] and row["ngspice"][:2] == [1.8e-7, 2.5e-7]
    assert not row["agree"]


@pytest.fixture(scope="module")
def overlap_rows(tmp_path_factory):
    rows = showmod.overlap_rows(MODELS / "overlap.sp", 1, tmp_path_factory.mktemp("overlap"))
    return {(row["card"], row["parameter"]): row for row in rows}


CARDS = ("dlc_positive", "dlc_zero", "dlc_negative", "dlc_absent", "cgsl_without_dlc", "cgsl_cgdl_given",
         "cgso_negative", "cgdo_negative", "dwc_given", "dwc_absent", "dwc_wint_absent", "oxide_defaults",
         "epsrox_given")


@pytest.mark.ngspice
@pytest.mark.parametrize("card", CARDS)
def test_overlap_defaults_match_showmod(overlap_rows, card):
    for name in showmod.OVERLAP:
        row = overlap_rows[(card, name)]
        assert not row["given"]
        assert row["agree"], row


@pytest.mark.ngspice
def test_overlap_cards_are_all_compared(overlap_rows):
    assert sorted({card for card, _ in overlap_rows}) == sorted(CARDS)


@pytest.mark.ngspice
def test_negative_overlap_is_kept(overlap_rows):
    # ngspice clamps a negative value only in its model check, which ng_nomodcheck turns off
    assert overlap_rows[("cgso_negative", "cgso")]["ngspice"] < 0 < overlap_rows[("cgso_negative", "cgdo")]["ngspice"]
    assert overlap_rows[("cgdo_negative", "cgdo")]["ngspice"] < 0 < overlap_rows[("cgdo_negative", "cgso")]["ngspice"]


# binunit and the vsat example of the BSIM3v3 Manual, Appendix D

LEFF = 0.5e-6
WEFF = 10e-6


@pytest.mark.parametrize("card, unit", [("vsat_microns", 1), ("vsat_default", 1), ("vsat_metres", 0)])
def test_vsat_example_bins_to_the_manual_value(card, unit):
    values = {found.name: found_values for found, found_values in models.read_cards(MODELS / "vsat.sp")}[card]
    assert evaluate.effective_size(values, LEFF, WEFF) == (LEFF, WEFF)
    assert evaluate.binunit(values, card) == unit
    result, _ = evaluate.binned(values, LEFF, WEFF, unit, card)
    assert result["vsat"] == pytest.approx(1.28e5, rel=1e-12)


# the binned vsat lies within 1e-15 of 1.28e5, the terminal voltages are fixed by ideal sources, and the
# faster card shows the current moving by 2.5e-4 for 1e-3 of vsat, so 1e-12 separates the two by far
PLAYBACK_BOUND = 1e-12


@pytest.mark.ngspice
def test_vsat_example_plays_back_as_the_plain_card(tmp_path):
    pool = Pool(tmp_path / "cache", tmp_path / "runs", workers=1)
    values = showmod.vsat_playback(pool, MODELS / "vsat.sp")
    print("vsat playback: " + ", ".join(f"{name} {value:.6g}" for name, value in values.items()))
    assert values["plain"] > 1e-3
    for name in showmod.VSAT_CARDS:
        assert abs(values[name]) <= PLAYBACK_BOUND
    assert values["faster"] > 1e3 * PLAYBACK_BOUND


def test_vsat_example_through_the_product_function():
    found = showmod.vsat_binned(MODELS / "vsat.sp")
    assert {name: round(entry["vsat"], 6) for name, entry in found.items() if name != "vsat_faster"} == \
        {"vsat_plain": 128000.0, "vsat_microns": 128000.0, "vsat_default": 128000.0, "vsat_metres": 128000.0}
    assert [found[name]["binunit"] for name in ("vsat_microns", "vsat_default", "vsat_metres")] == [1, 1, 0]


# tie rule: two cards whose ranges overlap, in both file orders, inside a wrapper with scale as the kit's
TIE_CARDS = {
    "low": ".model tie_model.1 nmos level=54 version=4.5 lmin=1e-6 lmax=3e-6 wmin=1e-6 wmax=1e-5 vth0=0.3",
    "high": ".model tie_model.2 nmos level=54 version=4.5 lmin=2e-6 lmax=4e-6 wmin=1e-6 wmax=1e-5 vth0=0.5",
}


def _tie_vth0(tmp_path, order, length):
    import subprocess

    from hover_bus.pool import SPICEINIT

    cards = "\n".join(TIE_CARDS[name] for name in order)
    deck = (f"* tie rule of the bin choice\n.option scale=1.0u\n.subckt tie d g s b l=1 w=1\n{cards}\n"
            f"m1 d g s b tie_model l={{l}} w={{w}}\n.ends tie\nx1 d g 0 0 tie l={length!r} w=2\n"
            "vd d 0 1\nvg g 0 1\n.control\nop\nshowmod m.x1.m1 : lmin vth0\n.endc\n.end\n")
    (tmp_path / ".spiceinit").write_text(SPICEINIT)
    (tmp_path / "tie.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "tie.sp"], cwd=tmp_path, capture_output=True, text=True)
    found = [line.split() for line in done.stdout.splitlines() if line.split()[:1] == ["vth0"]]
    assert done.returncode == 0 and len(found) == 1, done.stdout[-2000:] + done.stderr[-2000:]
    return float(found[0][1])


@pytest.mark.parametrize("order", [("low", "high"), ("high", "low")])
@pytest.mark.parametrize("length", [2.5, 2.0, 3.0 * (1 - 1e-6)])
def test_overlapping_cards_take_the_last_in_file_order_as_ngspice_does(tmp_path, order, length):
    limits = {"low": (1e-6, 3e-6, 1e-6, 1e-5), "high": (2e-6, 4e-6, 1e-6, 1e-5)}
    vth0 = {"low": 0.3, "high": 0.5}
    chosen = evaluate.choose_bin([limits[name] for name in order], length, 2.0, 1.0, 1e-6)
    assert order[chosen] == order[-1]
    assert _tie_vth0(tmp_path, order, length) == vth0[order[chosen]]
