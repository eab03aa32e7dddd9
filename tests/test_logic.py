import pytest

from uctox.cell import logic
from uctox.cell.functions import FUNCTIONS, Function


def function(expression, inputs, output="Y"):
    return Function(name="probe", inputs=inputs, outputs=(output,), expression={output: expression},
                    pull_up=None, pull_down=None, lef_class="CORE")


def test_inverter_has_one_negative_arc_without_side_state():
    assert logic.arcs(FUNCTIONS["inv"]) == [logic.Arc("A", "Y", "negative_unate", ((),))]


def test_and_or_invert_arcs_list_every_sensitising_state():
    found = {arc.pin: arc for arc in logic.arcs(function("!((A1&A2)|B1)", ("A1", "A2", "B1")))}
    assert found["A1"].states == ((("A2", 1), ("B1", 0)),)
    assert found["B1"].states == ((("A1", 0), ("A2", 0)), (("A1", 0), ("A2", 1)), (("A1", 1), ("A2", 0)))
    assert {arc.sense for arc in found.values()} == {"negative_unate"}
    assert logic.when(found["B1"].states[2]) == "A1&!A2"


def test_buffer_is_positive_and_xor_is_non_unate():
    assert logic.arcs(function("A", ("A",)))[0].sense == "positive_unate"
    assert logic.arcs(function("A^B", ("A", "B")))[0].sense == "non_unate"


def test_constant_output_has_no_arc():
    assert logic.arcs(function("1", ())) == []


@pytest.mark.parametrize("text", ["A &", "(A|B", "A $ B", "A B", ")A", ""])
def test_garbled_expression_is_refused(text):
    with pytest.raises(logic.LogicError):
        logic.Expression(text)


def test_precedence_and_binds_tighter_than_or():
    expression = logic.Expression("A|B&C")
    assert expression({"A": 0, "B": 1, "C": 0}) == 0
    assert expression({"A": 1, "B": 0, "C": 0}) == 1


@pytest.mark.parametrize("values,expected", [([0.3, 0.5], (0.5, 1)), ([0.5, 0.3], (0.5, 0)), ([0.4], (0.4, 0))])
def test_slowest_side_state_in_both_orders(values, expected):
    assert logic.slowest(values) == expected


def test_slowest_of_nothing_fails():
    with pytest.raises(ValueError):
        logic.slowest([])
