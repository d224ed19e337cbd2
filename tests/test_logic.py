import itertools

import pytest

from jamlimit import logic

AOI22 = "!((A1 * A2) + (B1 * B2))"


# EVALUATE

@pytest.mark.parametrize("a, expected", [(0, True), (1, False)])
def test_not(a, expected):
    assert logic.evaluate("!A", {"A": a}) is expected


@pytest.mark.parametrize("a, b", list(itertools.product((0, 1), repeat=2)))
def test_xor(a, b):
    assert logic.evaluate("(A ^ B)", {"A": a, "B": b}) == bool(a != b)


@pytest.mark.parametrize("levels", list(itertools.product((0, 1), repeat=4)))
def test_aoi22(levels):
    values = dict(zip(("A1", "A2", "B1", "B2"), levels))
    expected = not ((values["A1"] and values["A2"]) or (values["B1"] and values["B2"]))
    assert logic.evaluate(AOI22, values) is expected


def test_postfix_invert_and_adjacency():
    assert logic.evaluate("A'", {"A": 0}) is True
    assert logic.evaluate("A'", {"A": 1}) is False
    assert logic.evaluate("(A B)'", {"A": 1, "B": 1}) is False
    assert logic.evaluate("(A B)'", {"A": 1, "B": 0}) is True
    assert logic.evaluate("A + B'", {"A": 0, "B": 1}) is False


@pytest.mark.parametrize("expression", ["A $ B", "A )", "A * * B", "A ^ ^ B"])
def test_garbled_expression_raises(expression):
    with pytest.raises(logic.LogicError):
        logic.evaluate(expression, {"A": 1, "B": 0})


@pytest.mark.parametrize("expression", ["A +", "(A", "!"])
def test_truncated_expression_raises_logic_error(expression):
    with pytest.raises(logic.LogicError):
        logic.evaluate(expression, {"A": 1, "B": 0})


def test_unknown_pin_raises():
    with pytest.raises(logic.LogicError, match="unknown pin C"):
        logic.evaluate("A * C", {"A": 1, "B": 0})


# SENSITISE

def test_inverter_one_negative_state():
    states = logic.sensitise("!A", "Y", "A", ["A"])
    assert len(states) == 1
    assert states[0].sense == "negative_unate"
    assert states[0].sides == {}
    assert states[0].label == "Y.A"


def test_xor_with_when_gives_one_positive_state():
    states = logic.sensitise("(A ^ B)", "Y", "A", ["A", "B"], when="!B")
    assert len(states) == 1
    assert states[0].sense == "positive_unate"
    assert states[0].sides == {"B": 0}
    assert states[0].when == "!B"


def test_xor_without_when_gives_both_senses():
    states = logic.sensitise("(A ^ B)", "Y", "A", ["A", "B"])
    assert {(state.sides["B"], state.sense) for state in states} == {(0, "positive_unate"), (1, "negative_unate")}


def test_aoi22_sensitising_when():
    states = logic.sensitise(AOI22, "Y", "A1", ["A1", "A2", "B1", "B2"], when="A2 * !B1 * !B2")
    assert len(states) == 1
    assert states[0].sides == {"A2": 1, "B1": 0, "B2": 0}
    assert states[0].sense == "negative_unate"


def test_when_that_does_not_sensitise_is_refused():
    # with A2 low, A1 cannot move Y
    with pytest.raises(logic.LogicError, match="does not sensitise"):
        logic.sensitise(AOI22, "Y", "A1", ["A1", "A2", "B1", "B2"], when="!A2 * !B1 * !B2")


def test_sensitise_unknown_pin_raises():
    with pytest.raises(logic.LogicError, match="unknown pin C"):
        logic.sensitise("!(A * C)", "Y", "A", ["A", "B"])
