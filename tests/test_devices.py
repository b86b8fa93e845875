import math
import re
from pathlib import Path

import numpy
import pytest

from hover_bus.devices import evaluate as ev, expr, models
from hover_bus.devices.evaluate import EvaluationError
from hover_bus.devices.expr import ExpressionError
from hover_bus.devices.models import ModelError
from hover_bus.errors import HoverBusError

CASES = Path(__file__).parent / "cases" / "models"
READER = CASES / "reader_section"
EPS0 = 8.85418e-12

PFET = "sky130_fd_pr__pfet_01v8_hvt"
NFET = "sky130_fd_pr__nfet_01v8"


def constant(values):
    def lookup(name):
        if name not in values:
            raise ExpressionError(f"unknown name {name}")
        return values[name]
    return lookup


def value(text, **values):
    return expr.evaluate(text, constant(values))


@pytest.fixture(scope="module")
def kit_tt():
    return models.section("tt")


@pytest.fixture(scope="module")
def reader():
    params = [".param corner_factor=1", ".param process_mc_factor=1", ".param MC_PR_SWITCH=0"]
    files = [READER / "parameters_reader.spice", READER / "models_global.spice", READER / "models_fet.spice"]
    return models.Section("reader", params, files)


# expressions

@pytest.mark.parametrize("text, expected", [
    ("1.0u", 1e-6), ("2meg", 2e6), ("2MEG", 2e6), ("5mil", 5 * 25.4e-6), ("3f", 3e-15), ("1e-6", 1e-6),
    (".5", 0.5), ("4k", 4e3), ("7n", 7e-9), ("2p", 2e-12), ("3m", 3e-3), ("1g", 1e9), ("1t", 1e12),
    ("1.5uF", 1.5e-6), ("2.5e3n", 2.5e-6),
])
def test_number_with_each_suffix(text, expected):
    assert expr.number(text) == pytest.approx(expected, rel=1e-15)
    assert value(text) == pytest.approx(expected, rel=1e-15)


@pytest.mark.parametrize("text", ["", "u", "1.0.0", "1u2", "-1", "x1"])
def test_text_that_is_no_number(text):
    assert expr.number(text) is None


@pytest.mark.parametrize("text, expected", [
    ("1+2*3", 7.0), ("(1+2)*3", 9.0), ("10-4-3", 3.0), ("8/2/2", 2.0), ("2*3^2", 18.0),
    ("2^3^2", 512.0), ("2**3**2", 512.0), ("(2^3)^2", 64.0), ("2**-1", 0.5), ("-2^2", -4.0),
    ("-3--2", -1.0), ("+4", 4.0), ("{1+1}*3", 6.0), ("'2*3'", 6.0),
])
def test_precedence_and_right_associative_power(text, expected):
    assert value(text) == pytest.approx(expected, rel=1e-15)


def test_unary_minus_after_an_operator():
    assert value("corner_factor*-1.5e-10", corner_factor=2.0) == pytest.approx(-3e-10, rel=1e-15)


def test_braces_inside_an_expression_of_the_kit():
    text = "{0.0+corner_factor*-5.5e-09} + process_mc_factor*MC_PR_SWITCH*AGAUSS(0,1.5e-09,1)"
    assert value(text, corner_factor=1.0, process_mc_factor=1.0, mc_pr_switch=0.0) == pytest.approx(-5.5e-9, rel=1e-15)
    assert value(text, corner_factor=2.0, process_mc_factor=3.0, mc_pr_switch=1.0) == pytest.approx(-1.1e-8, rel=1e-15)


@pytest.mark.parametrize("text, expected", [
    ("sqrt(16)", 4.0), ("exp(1)", math.e), ("log(exp(2))", 2.0), ("ln(exp(3))", 3.0), ("abs(-2.5)", 2.5),
    ("pow(2,10)", 1024.0), ("pwr(-8,2)", -64.0), ("pwr(9,0.5)", 3.0), ("min(3,-1)", -1.0), ("max(3,-1)", 3.0),
    ("agauss(0.5,0.1,3)", 0.5), ("gauss(-2e-9,1e-9,1)", -2e-9),
    ("SQRT(4)", 2.0), ("Max(1,2)", 2.0), ("AGAUSS(1,2,3)", 1.0),
])
def test_each_function(text, expected):
    assert value(text) == pytest.approx(expected, rel=1e-15)


def test_names_are_looked_up_in_lower_case():
    assert value("Corner_Factor*2 + WIDTH", corner_factor=3.0, width=1.0) == 7.0


@pytest.mark.parametrize("text, message", [
    ("nowhere+1", "unknown name nowhere"),
    ("foo(1)", "unknown function foo"),
    ("sqrt(1,2)", "sqrt takes 1 arguments, given 2"),
    ("max(1)", "max takes 2 arguments, given 1"),
    ("agauss(0,1)", "agauss takes 3 arguments, given 2"),
    ("1 +", "ends too early"),
    ("(1", "ends too early"),
    ("1 2", "left over"),
    ("$", "unexpected '\\$'"),
    ("1/0", "divides by zero"),
    ("1/(2-2)", "divides by zero"),
    ("log(-1)", "log is undefined"),
    ("ln(0)", "ln is undefined"),
    ("sqrt(-4)", "sqrt is undefined"),
    ("0^-1", "cannot raise"),
    ("exp(1000)", "exp is undefined"),
    ("1e300*1e300", "not finite"),
    ("", "is empty"),
    ("   ", "is empty"),
    ("''", "is empty"),
    ("*2", "unexpected"),
    ("(1))", "left over"),
])
def test_bad_expression_fails(text, message):
    with pytest.raises(ExpressionError, match=message):
        value(text)


def test_expression_that_is_not_text_fails():
    with pytest.raises(ExpressionError, match="not text"):
        expr.evaluate(1.0, constant({}))


# an error that comes through the reader names the file and the line of its statement

@pytest.mark.parametrize("text", [
    "{reader_nowhere + 1}", "{foo(1)}", "{sqrt(1,2)}", "{1 +}", "{1 2}", "{$}", "{1/0}", "{log(-1)}", "''", "(1",
])
def test_bad_expression_in_a_card_names_file_and_line(tmp_path, text):
    path = tmp_path / "reader_bad.spice"
    path.write_text(f"* bad card\n.model reader_bad.0 nmos level = 54\n+ vth0 = {text}\n")
    with pytest.raises(ModelError, match=re.escape(f"{path}:2")):
        models.read_cards(path)


def test_empty_value_in_a_card_names_file_and_line(tmp_path):
    path = tmp_path / "reader_empty.spice"
    path.write_text(".model reader_empty.0 nmos level = 54 vth0 =\n")
    with pytest.raises(ModelError, match=re.escape(f"{path}:1: vth0 has no value")):
        models.read_cards(path)


# logical lines and assignments

def test_continuation_across_a_comment_line_and_trailing_comments():
    lines = models.logical_lines(CASES / "reader_cards.spice")
    assert [number for number, _ in lines] == [3, 9]
    text = lines[0][1]
    assert "comment" not in text
    assert text.split() == [
        ".model", "reader_card.0", "nmos", "level", "=", "54", "lmin", "=", "1.5e-7", "lmax", "=", "1e-6",
        "vth0", "=", "{reader_base", "+", "0.1}", "toxe", "=", "'4.148e-9", "*", "reader_ratio'", "u0", "=", "0.03",
        "xl", "=", "{reader_base", "*", "-1e-8}"]


def test_continuation_with_nothing_before_it_fails(tmp_path):
    path = tmp_path / "reader_orphan.spice"
    path.write_text("* orphan\n+ vth0 = 1\n")
    with pytest.raises(ModelError, match=re.escape(f"{path}:2: continuation line")):
        models.logical_lines(path)


def test_assignments_with_spaces_braces_and_quotes():
    pairs, head = models.assignments(
        " reader_a = 2.0   reader_b=3  reader_c =4 sum = {a + b * c} quoted = 'a * 10' next=1", "reader.spice", 7)
    assert head == ""
    assert [(pair.name, pair.text) for pair in pairs] == [
        ("reader_a", "2.0"), ("reader_b", "3"), ("reader_c", "4"), ("sum", "{a + b * c}"),
        ("quoted", "'a * 10'"), ("next", "1")]
    assert {pair.where() for pair in pairs} == {"reader.spice:7"}


def test_assignments_keep_the_head_and_an_equality_inside_a_value():
    pairs, head = models.assignments("Mfet d g s b model l = {l} w = x == 1 nf={n == 2}", "reader.spice", 3)
    assert head == "Mfet d g s b model"
    assert [(pair.name, pair.text) for pair in pairs] == [("l", "{l}"), ("w", "x == 1"), ("nf", "{n == 2}")]


@pytest.mark.parametrize("text", ["a = {1 + 2", "a = (1", "a = '1 + 2", "a = 1}"])
def test_unbalanced_assignment_fails(text):
    with pytest.raises(ModelError, match="reader.spice:4: unbalanced"):
        models.assignments(text, "reader.spice", 4)


# sections and scopes

def test_section_reads_params_pairs_braces_and_scale(reader):
    assert reader.scale == 1e-6
    read = reader.globals.value
    assert (read("reader_a"), read("reader_b"), read("reader_c")) == (2.0, 3.0, 4.0)
    assert read("reader_sum") == 14.0
    assert read("reader_quoted") == 20.0
    assert read("reader_scaled") == pytest.approx(1.5e-6, rel=1e-15)
    assert read("READER_GLOBAL") == 7.0
    assert read("reader_corner") == pytest.approx(-5.5e-9, rel=1e-15)


def test_parameter_loop_fails(reader):
    with pytest.raises(ModelError, match="parameters_reader.spice:10: parameter loop "
                                         "reader_loop_a -> reader_loop_b -> reader_loop_a"):
        reader.globals.value("reader_loop_a")


def test_unknown_name_names_file_and_line(reader):
    with pytest.raises(ModelError, match="parameters_reader.spice:12: reader_lost = .*unknown parameter reader_nowhere"):
        reader.globals.value("reader_lost")


def test_garbled_parameter_names_file_and_line(reader):
    with pytest.raises(ModelError, match="parameters_reader.spice:13: reader_garbled = .*unexpected '}'"):
        reader.globals.value("reader_garbled")


def test_unknown_parameter_at_the_top_fails(reader):
    with pytest.raises(ModelError, match="unknown parameter reader_absent"):
        reader.globals.value("reader_absent")


def test_missing_file_fails():
    missing = READER / "parameters_missing.spice"
    with pytest.raises(ModelError, match=re.escape(f"cannot read {missing}")):
        models.Section("reader", [], [missing, READER / "models_global.spice"])
    with pytest.raises(ModelError, match="cannot read"):
        models.read_cards(CASES / "reader_missing.spice")


def test_section_without_scale_fails():
    with pytest.raises(ModelError, match="no .option scale in the files of section reader"):
        models.Section("reader", [], [READER / "parameters_reader.spice"])


def test_wrapper_defaults_instance_and_cards(reader):
    wrapper = reader.wrapper("reader_fet")
    assert (wrapper.name, wrapper.ports, wrapper.model, wrapper.element) == (
        "reader_fet", ["d", "g", "s", "b"], "reader_model", "Mreader_fet")
    assert [card.name for card in wrapper.cards] == ["reader_model.0", "reader_model.1"]
    assert set(wrapper.defaults) == {"mult", "l", "w", "nf", "nrd", "swx_nrds"}
    assert set(wrapper.instance) == {"l", "w", "nf", "delvto"}
    scope = wrapper.scope(reader, {"w": 2, "nf": 4, "l": 0.5})
    assert scope.value("nrd") == pytest.approx(0.07, rel=1e-15)
    assert scope.value("swx_nrds") == pytest.approx(361 * 2 + 1489, rel=1e-15)
    assert scope.evaluate(wrapper.instance["delvto"]) == pytest.approx(0.04, rel=1e-15)
    assert scope.evaluate(wrapper.cards[0].params["vth0"]) == 0.5


def test_wrapper_scope_with_an_unknown_instance_parameter_fails(reader):
    wrapper = reader.wrapper("reader_fet")
    with pytest.raises(ModelError, match="reader_fet has no parameter nowhere"):
        wrapper.scope(reader, {"w": 1, "nowhere": 2})


@pytest.mark.parametrize("name, message", [
    ("reader_no_transistor", "reader_no_transistor holds no transistor"),
    ("reader_no_cards", "reader_no_cards holds no .model reader_absent.N"),
    ("reader_open", ".subckt reader_open has no .ends"),
    ("reader_nowhere", "has no .subckt reader_nowhere"),
])
def test_bad_wrapper_fails(reader, name, message):
    with pytest.raises(ModelError, match=message):
        reader.wrapper(name)


def test_read_cards_evaluates_against_the_given_params():
    cards = models.read_cards(CASES / "reader_cards.spice", {"Reader_Base": 0.4, "reader_ratio": 2.0})
    assert [(card.name, card.kind, card.line) for card, _ in cards] == [
        ("reader_card.0", "nmos", 3), ("reader_card.1", "pmos", 9)]
    values = cards[0][1]
    assert values["vth0"] == pytest.approx(0.5, rel=1e-15)
    assert values["toxe"] == pytest.approx(8.296e-9, rel=1e-15)
    assert values["xl"] == pytest.approx(-4e-9, rel=1e-15)
    assert cards[1][1] == {"level": 54.0, "vth0": -0.4}


def test_read_cards_with_an_unknown_name_names_file_and_line():
    path = CASES / "reader_unknown.spice"
    with pytest.raises(ModelError, match=re.escape(f"{path}:3: vth0 = ") + ".*unknown parameter reader_nowhere"):
        models.read_cards(path)


def test_read_cards_of_a_file_without_cards_fails():
    with pytest.raises(ModelError, match="holds no .model card"):
        models.read_cards(READER / "models_global.spice")


# the kit's own models

def test_kit_scale_and_global_function(kit_tt):
    assert kit_tt.scale == 1e-6
    assert kit_tt.globals.value("sw_func_tox_lv_ratio") == pytest.approx(1.0, rel=1e-15)


def test_kit_corner_parameter_with_braces():
    assert models.section("ff").globals.value("sw_polycd") == pytest.approx(-5.5e-9, rel=1e-15)


def test_kit_pfet_wrapper(kit_tt):
    wrapper = kit_tt.wrapper(PFET)
    assert len(wrapper.cards) >= 48
    assert wrapper.model == "phighvt_model"
    assert wrapper.defaults["nrd"].text == "{0.14/w}"
    scope = wrapper.scope(kit_tt, {"w": 1, "nf": 1})
    assert scope.value("nrd") == pytest.approx(0.14, rel=1e-15)
    assert scope.value("swx_nrds") == pytest.approx(361 + 1489, rel=1e-15)


# bin choice on test limits whose L and W edges all differ. Each case expects the bin that
# ngspice 45 gave with the pool's spiceinit (ngbehavior=hsa).

TABLE = [
    (1.5e-7, 1.8e-7, 4.2e-7, 1.0e-6),
    (1.8e-7, 5.0e-7, 4.2e-7, 1.0e-6),
    (1.5e-7, 1.8e-7, 1.0e-6, 3.0e-6),
    (1.8e-7, 5.0e-7, 1.0e-6, 3.0e-6),
    (1.5e-7, 1.8e-7, 3.0e-6, 7.0e-6),
]


@pytest.mark.parametrize("length, width, fingers, expected", [
    (0.15, 0.5, 1, 0),
    (0.18, 0.5, 1, 1),
    (0.18 * (1 - 1e-6), 0.5, 1, 0),
    (0.18 * (1 - 1e-9), 0.5, 1, 1),
    (0.15, 0.42, 1, 0),
    (0.15, 0.42 * (1 - 1e-9), 1, 0),
    (0.3, 1.0, 1, 3),
    (0.3, 1.0 * (1 - 1e-9), 1, 3),
    (0.5, 2.0, 1, None),
    (0.5 * (1 - 1e-9), 2.0, 1, None),
    (0.5 * (1 - 1e-7), 2.0, 1, 3),
    (0.5 * (1 - 1e-6), 2.0, 1, 3),
    (0.15 * (1 - 1e-6), 2.0, 1, None),
    (0.15, 7.0, 1, None),
    (0.15, 5.0, 2, 2),
    (0.15, 5.0, 1, 4),
    (0.15, 3.0, 1, 4),
    (0.15, 15.0, 5, 2),
])
def test_choose_bin(length, width, fingers, expected):
    assert ev.choose_bin(TABLE, length, width, fingers, 1e-6) == expected


def test_width_per_finger_rounds_below_the_edge_in_single_precision():
    assert numpy.float32(numpy.float32(1e-6) * numpy.float32(15)) / numpy.float32(5) < numpy.float32(3e-6)
    assert ev.prune(TABLE, 0.15, 15.0, 5, 1e-6) == [2]


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_overlapping_bins_take_the_last_in_file_order(order):
    cards = [(1.5e-7, 5.0e-7, 1e-6, 7e-6), (1.5e-7, 3.0e-7, 1e-6, 3e-6)]
    limits = [cards[index] for index in order]
    assert ev.choose_bin(limits, 0.2, 2.0, 1, 1e-6) == 1


@pytest.mark.parametrize("length, width, fingers", [(0, 1, 1), (-0.15, 1, 1), (0.15, 0, 1), (0.15, 1, 0), (0.15, 1, -2)])
def test_choose_bin_of_a_non_positive_size_fails(length, width, fingers):
    with pytest.raises(EvaluationError, match="must be positive"):
        ev.choose_bin(TABLE, length, width, fingers, 1e-6)


# effective size

SIZE_TERMS = {
    "xl": -1e-8, "xw": 2e-8, "lint": 1.2e-8, "ll": 3e-16, "lw": 4e-15, "lwl": 5e-22, "lln": 1.1, "lwn": 0.9,
    "wint": 2.5e-8, "wl": 6e-16, "ww": 7e-15, "wwl": 8e-22, "wln": 1.2, "wwn": 0.8,
}


def test_effective_size_with_every_term():
    length, width = 0.5e-6, 2e-6
    length_new = 0.5e-6 - 1e-8
    width_new = 2e-6 + 2e-8
    dl = 1.2e-8 + 3e-16 / length_new ** 1.1 + 4e-15 / width_new ** 0.9 + 5e-22 / (length_new ** 1.1 * width_new ** 0.9)
    dw = 2.5e-8 + 6e-16 / length_new ** 1.2 + 7e-15 / width_new ** 0.8 + 8e-22 / (length_new ** 1.2 * width_new ** 0.8)
    leff, weff = ev.effective_size(SIZE_TERMS, length, width)
    assert leff == pytest.approx(length_new - 2 * dl, rel=1e-12)
    assert weff == pytest.approx(width_new - 2 * dw, rel=1e-12)

    # each term moves the result far beyond the tolerance
    for name in SIZE_TERMS:
        reduced = {key: term for key, term in SIZE_TERMS.items() if key != name}
        assert ev.effective_size(reduced, length, width) != pytest.approx((leff, weff), rel=1e-9), name


def test_effective_size_defaults():
    assert ev.effective_size({}, 0.15e-6, 1e-6) == (0.15e-6, 1e-6)


@pytest.mark.parametrize("values, message", [
    ({"lint": 1e-7}, "Leff"),
    ({"wint": 6e-7}, "Weff"),
    ({"xl": -0.15e-6}, "positive"),
    ({"xw": -1.5e-6}, "positive"),
    ({"xl": -0.15e-6, "ll": 1e-16}, "positive"),
    ({"xl": -0.2e-6, "lln": 1.5}, "positive"),
])
def test_non_positive_effective_size_fails(values, message):
    with pytest.raises(EvaluationError, match=message):
        ev.effective_size(values, 0.15e-6, 1e-6)


# binning

VSAT_MICRONS = {"vsat": 1e5, "lvsat": 1e4, "wvsat": 2e4, "pvsat": 3e4}
VSAT_METRES = {"vsat": 1e5, "lvsat": 1e-2, "wvsat": 2e-2, "pvsat": 3e-8}


@pytest.mark.parametrize("values", [
    dict(VSAT_MICRONS, binunit=1.0), VSAT_MICRONS, dict(VSAT_METRES, binunit=0.0), dict(VSAT_METRES, binunit=2.0),
])
def test_vsat_example_of_the_manual(values):
    unit = ev.binunit(values, "reader.spice:1")
    result, terms = ev.binned(values, 0.5e-6, 10e-6, unit, "reader.spice:1")
    assert result["vsat"] == pytest.approx(1.28e5, rel=1e-12)
    assert terms["vsat"] == (1e5, values["lvsat"], values["wvsat"], values["pvsat"])


def test_card_without_binunit_reads_microns():
    assert ev.binunit({}, "reader.spice:1") == 1
    assert ev.binunit({"binunit": 2.0}, "reader.spice:1") == 2


def test_binunit_that_is_not_an_integer_fails():
    with pytest.raises(EvaluationError, match="reader.spice:1: binunit 1.5"):
        ev.binunit({"binunit": 1.5}, "reader.spice:1")


def test_binned_leaves_a_parameter_without_terms_alone():
    result, terms = ev.binned({"vth0": 0.4, "toxe": 4e-9}, 1e-6, 1e-6, 1, "reader.spice:1")
    assert result == {"vth0": 0.4}
    assert terms == {}


def test_binned_folds_the_terms_of_vfb():
    result, terms = ev.binned({"vfb": -0.9, "lvfb": 1e-8, "wvfb": 2e-8}, 0.5e-6, 1e-6, 2, "reader.spice:1")
    assert result["vfb"] == pytest.approx(-0.9 + 0.02 + 0.02, rel=1e-12)
    assert terms["vfb"] == (-0.9, 1e-8, 2e-8, 0.0)


@pytest.mark.parametrize("name", ["lvsat", "wvth0", "pu0"])
def test_term_without_its_base_fails(name):
    with pytest.raises(EvaluationError, match=f"reader.spice:1: {name} is given without {name[1:]}"):
        ev.binned({name: 1.0}, 1e-6, 1e-6, 1, "reader.spice:1")


@pytest.mark.parametrize("name", ["lkvth0", "wku0", "pku0", "llc", "lwl", "wwl", "wlc", "lwlc", "wwlc", "lint"])
def test_names_that_are_no_binning_terms(name):
    assert ev.binning_term(name) is None


@pytest.mark.parametrize("name, base", [
    ("lvth0", "vth0"), ("wvth0", "vth0"), ("pvth0", "vth0"), ("llpe0", "lpe0"), ("pwr", "wr"), ("lwr", "wr"),
    ("ppclm", "pclm"), ("wk2", "k2"), ("lvfb", "vfb"), ("wvfb", "vfb"), ("lkvth0we", "kvth0we"), ("wk2we", "k2we"),
    ("pku0we", "ku0we"),
])
def test_names_that_are_binning_terms(name, base):
    assert ev.binning_term(name) == base


# the kit's cards carry these names, which start with l, w or p and are no binning term
KNOWN_NAMES = {
    # binnable parameters whose own name starts with l, w or p
    "lambda", "lp", "lpe0", "lpeb", "pclm", "pdiblc1", "pdiblc2", "pdiblcb", "pdits", "pditsd", "phin", "pigcd",
    "poxedge", "prt", "prwb", "prwg", "pscbe1", "pscbe2", "pvag", "w0", "wr",
    # size, bin and capacitance offsets
    "lint", "ll", "lln", "lw", "lwn", "lwl", "llc", "lwc", "lwlc", "wint", "wl", "wln", "ww", "wwn", "wwl", "wlc",
    "wwc", "wwlc", "lmin", "lmax", "wmin", "wmax",
    # stress effect
    "lku0", "wku0", "pku0", "lkvth0", "wkvth0", "pkvth0", "llodku0", "wlodku0", "llodvth", "wlodvth", "lodeta0",
    "lodk2", "wlod",
    # others
    "level", "lc", "lintnoi", "pbs", "pbsws", "pbswgs", "permod", "pditsl",
}


def test_known_names_are_no_binning_terms():
    assert [name for name in sorted(KNOWN_NAMES) if ev.binning_term(name) is not None] == []


@pytest.mark.parametrize("device", [NFET, PFET])
def test_every_l_w_p_name_of_the_kit_is_a_term_or_known(kit_tt, device):
    strange = set()
    for card in kit_tt.wrapper(device).cards:
        for name in card.params:
            if name[0] not in "lwp" or name in KNOWN_NAMES:
                continue
            base = ev.binning_term(name)
            if base is None or base not in card.params:
                strange.add(f"{card.name}: {name}")
    assert sorted(strange) == []


# overlap capacitance (BSIM4.3.0 Manual, A.17 Note-6)

def coxe(epsrox=3.9, toxe=3.0e-9):
    return epsrox * EPS0 / toxe


OXIDE = {"epsrox": 4.0, "toxe": 4.2e-9}


def test_overlap_with_positive_dlc():
    values = dict(OXIDE, dlc=1.5e-8, cgsl=2e-11, cgdl=5e-11, dwc=3e-9)
    result = ev.overlap(values)
    assert result["cgso"] == (pytest.approx(1.5e-8 * coxe(4.0, 4.2e-9) - 2e-11, rel=1e-12), False)
    assert result["cgdo"] == (pytest.approx(1.5e-8 * coxe(4.0, 4.2e-9) - 5e-11, rel=1e-12), False)
    assert result["cgbo"] == (pytest.approx(2 * 3e-9 * coxe(4.0, 4.2e-9), rel=1e-12), False)


def test_overlap_pairs_source_with_cgsl_and_drain_with_cgdl():
    first = ev.overlap(dict(OXIDE, dlc=1.5e-8, cgsl=2e-11, cgdl=5e-11))
    second = ev.overlap(dict(OXIDE, dlc=1.5e-8, cgsl=5e-11, cgdl=2e-11))
    assert first["cgso"][0] > first["cgdo"][0]
    assert second["cgso"][0] < second["cgdo"][0]
    assert first["cgso"][0] == second["cgdo"][0] and first["cgdo"][0] == second["cgso"][0]


@pytest.mark.parametrize("values", [dict(OXIDE, dlc=0.0, xj=1.2e-7), dict(OXIDE, xj=1.2e-7), dict(OXIDE, dlc=-1e-8, xj=1.2e-7)])
def test_overlap_without_positive_dlc_uses_xj(values):
    result = ev.overlap(dict(values, cgsl=2e-11, cgdl=5e-11))
    expected = 0.6 * 1.2e-7 * coxe(4.0, 4.2e-9)
    assert result["cgso"] == (pytest.approx(expected, rel=1e-12), False)
    assert result["cgdo"] == (pytest.approx(expected, rel=1e-12), False)


def test_overlap_defaults_of_an_empty_card():
    result = ev.overlap({})
    assert result["cgso"] == (pytest.approx(0.6 * 1.5e-7 * coxe(), rel=1e-12), False)
    assert result["cgbo"] == (0.0, False)


def test_overlap_keeps_a_negative_default_when_cgsl_exceeds_dlc_coxe():
    # the manual clamps at 0, ngspice 45 only in the model check that ng_nomodcheck turns off
    limit = 1e-8 * coxe(4.0, 4.2e-9)
    result = ev.overlap(dict(OXIDE, dlc=1e-8, cgsl=limit * 1.01, cgdl=limit * 0.99))
    assert result["cgso"] == (pytest.approx(-limit * 0.01, rel=1e-9), False)
    assert result["cgdo"] == (pytest.approx(limit * 0.01, rel=1e-9), False)


def test_overlap_cgbo_from_wint_when_dwc_is_absent():
    result = ev.overlap(dict(OXIDE, wint=9e-9))
    assert result["cgbo"] == (pytest.approx(2 * 9e-9 * coxe(4.0, 4.2e-9), rel=1e-12), False)


@pytest.mark.parametrize("name", ["cgso", "cgdo", "cgbo"])
def test_overlap_given_value_is_kept(name):
    values = dict(OXIDE, dlc=1.5e-8, dwc=3e-9, **{name: 1.23e-10})
    result = ev.overlap(values)
    assert result[name] == (1.23e-10, True)
    others = {key for key, (_, given) in result.items() if not given}
    assert others == {"cgso", "cgdo", "cgbo"} - {name}


# evaluation of the kit's devices

EBUFN = "sky130_fd_sc_hd__ebufn_1"
EBUFN_LINES = [
    "X0 Z a_27_47 a_383_297 VPB sky130_fd_pr__pfet_01v8_hvt ad=0.315 pd=2.63 as=0.475 ps=1.95 w=1 l=0.15",
    "X1 a_193_369 TE_B VGND VNB sky130_fd_pr__nfet_01v8 ad=0.2583 pd=2.07 as=0.09813 ps=1.005 w=0.42 l=0.15",
]


def netlist(folder, body, cell=EBUFN):
    path = folder / "reader_cell.spice"
    path.write_text(f"* {cell}\n.subckt {cell} A TE_B VGND VNB VPB VPWR Z\n{body}\n.ends {cell}\n")
    return path


@pytest.fixture(scope="module")
def z_pfet(kit_tt, tmp_path_factory):
    path = netlist(tmp_path_factory.mktemp("ebufn"), "\n".join(EBUFN_LINES))
    found = [device for device in ev.transistors(path, EBUFN) if device.drain == "Z" and device.model == PFET]
    assert len(found) == 1
    return ev.evaluate(kit_tt, found[0])


def test_z_pfet_of_ebufn_takes_its_bin_and_vth0(z_pfet):
    device = z_pfet
    assert device.transistor.name == "X0"
    assert device.card == "phighvt_model.32"
    assert device.limits == (1.5e-7, 1.8e-7, 1e-6, 3e-6)
    assert device.binunit == 2
    assert device.values["vth0"] == pytest.approx(-1.1052, abs=1e-3)


def test_swapped_leff_and_weff_move_vth0_of_the_z_pfet(z_pfet):
    base, length_term, width_term, area_term = z_pfet.terms["vth0"]
    assert length_term and width_term and area_term and z_pfet.binunit == 2
    right = base + length_term / z_pfet.leff + width_term / z_pfet.weff + area_term / (z_pfet.leff * z_pfet.weff)
    swapped = base + length_term / z_pfet.weff + width_term / z_pfet.leff + area_term / (z_pfet.leff * z_pfet.weff)
    assert right == pytest.approx(z_pfet.values["vth0"], rel=1e-12)
    assert swapped == pytest.approx(-0.209, abs=1e-3)


def test_flattened_card_has_no_limits_or_terms(z_pfet):
    names = set(z_pfet.values)
    assert not names & {"lmin", "lmax", "wmin", "wmax", "binunit", "lvth0", "wvth0", "pvth0"}
    assert {"cgso", "cgdo", "cgbo", "vth0", "level", "version"} <= names
    text = ev.card_text(z_pfet, "flat_x0")
    assert text.startswith(".model flat_x0 pmos\n+ level=54.0 version=4.5")
    element = ev.element_text(z_pfet, "mx0", "flat_x0")
    assert element.startswith("mx0 Z a_27_47 a_383_297 VPB flat_x0 l=0.15 w=1.0")


# transistors of a netlist

def test_transistors_of_a_netlist(tmp_path):
    path = netlist(tmp_path, "\n".join(EBUFN_LINES) + "\nCw0 A TE_B 6.483e-17")
    found = ev.transistors(path, EBUFN)
    assert [(device.name, device.drain, device.model) for device in found] == [
        ("X0", "Z", PFET), ("X1", "a_193_369", NFET)]
    assert found[1].params == {"ad": 0.2583, "pd": 2.07, "as": 0.09813, "ps": 1.005, "w": 0.42, "l": 0.15}


def test_netlist_without_the_cell_fails(tmp_path):
    path = netlist(tmp_path, EBUFN_LINES[0], cell="sky130_fd_sc_hd__einvp_2")
    with pytest.raises(EvaluationError, match=re.escape(f"{path} has no .subckt {EBUFN}")):
        ev.transistors(path, EBUFN)


def test_cell_without_transistors_fails(tmp_path):
    path = netlist(tmp_path, "Cw0 A TE_B 6.483e-17")
    with pytest.raises(EvaluationError, match=f"{EBUFN} holds no transistor"):
        ev.transistors(path, EBUFN)


@pytest.mark.parametrize("line, message", [
    ("X0 Z a_27_47 VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15", ":3: cannot read the device line"),
    ("X0 Z a_27_47 a_383_297 VPB sky130_fd_pr__pfet_01v8_hvt w=1 l={0.15", ":3: unbalanced"),
    ("X0 Z a_27_47 a_383_297 VPB sky130_fd_pr__pfet_01v8_hvt w=wide l=0.15", ":3: w=wide is not a number"),
    ("X0 Z a_27_47 a_383_297 VPB sky130_fd_pr__pfet_01v8_hvt w=1 l={0.15}", ":3: l={0.15} is not a number"),
])
def test_garbled_device_line_fails(tmp_path, line, message):
    path = netlist(tmp_path, line)
    with pytest.raises(HoverBusError, match=re.escape(f"{path}{message}")):
        ev.transistors(path, EBUFN)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(EvaluationError, match="cannot read"):
        ev.transistors(tmp_path / "reader_none.spice", EBUFN)
