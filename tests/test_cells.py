import pytest

from hover_bus import cells


def senses(short):
    return [(arc.timing_type, arc.timing_sense) for arc in cells.arcs(cells.cell("hd", short))]


def test_te_b_buffer_senses():
    assert senses("ebufn_1") == [
        ("combinational", "positive_unate"),
        ("three_state_enable", "negative_unate"),
        ("three_state_disable", "positive_unate"),
    ]


def test_te_inverter_senses_are_opposite():
    assert senses("einvp_2") == [
        ("combinational", "negative_unate"),
        ("three_state_enable", "positive_unate"),
        ("three_state_disable", "negative_unate"),
    ]


def test_te_b_inverter():
    assert senses("einvn_8")[0] == ("combinational", "negative_unate")
    assert senses("einvn_8")[1] == ("three_state_enable", "negative_unate")


def test_states():
    buffer = cells.cell("hd", "ebufn_1")
    inverter = cells.cell("hd", "einvp_2")
    assert cells.enabled_state(buffer) == 0
    assert cells.enabled_state(inverter) == 1
    assert cells.a_for_output(buffer, 1) == 1
    assert cells.a_for_output(inverter, 1) == 0


@pytest.mark.parametrize("text, values, expected", [
    ("!A", {"A": 1}, False),
    ("(TE')", {"TE": 0}, True),
    ("A & B", {"A": 1, "B": 0}, False),
    ("A B", {"A": 1, "B": 1}, True),
    ("A | B", {"A": 0, "B": 1}, True),
    ("A + B", {"A": 0, "B": 0}, False),
    ("A ^ B", {"A": 1, "B": 1}, False),
    ("!(A & !B)", {"A": 1, "B": 0}, False),
])
def test_evaluate(text, values, expected):
    assert cells.evaluate(text, values) is expected


@pytest.mark.parametrize("text", ["A &", "(A", "A )", "A # B", ""])
def test_garbled_expression(text):
    with pytest.raises(cells.CellError):
        cells.evaluate(text, {"A": 1, "B": 0})


def test_unknown_pin_and_cell():
    with pytest.raises(cells.CellError, match="no value"):
        cells.evaluate("C", {"A": 1})
    with pytest.raises(cells.CellError, match="unknown cell"):
        cells.cell("hd", "ebufn_3")


def test_expression_that_ignores_the_pin():
    with pytest.raises(cells.CellError, match="does not depend"):
        cells.unate("A", "B", ["A", "B"])
    assert cells.unate("A ^ B", "B", ["A", "B"]) == "non_unate"
