import itertools

import pytest

from urban_pi.logic import FunctionError, parse, side_states, when


def truth_table(function, inputs, expected):
    names, evaluate = parse(function)

    assert names == sorted(inputs)
    for bits in itertools.product((False, True), repeat=len(inputs)):
        values = dict(zip(inputs, bits))
        assert bool(evaluate(values)) == bool(expected(**values)), (function, values)


def states(*rows):
    return {(tuple(state), sense) for state, sense in rows}


# PARSER

def test_inverter():
    truth_table("!A", ["A"], lambda A: not A)


def test_or_of_inversions():
    truth_table("(!A) + (!B)", ["A", "B"], lambda A, B: (not A) or (not B))


def test_space_is_and():
    truth_table("A B", ["A", "B"], lambda A, B: A and B)


def test_postfix_inversion():
    truth_table("A'", ["A"], lambda A: not A)


def test_exclusive_or():
    truth_table("A ^ B", ["A", "B"], lambda A, B: A != B)


def test_and_or_invert():
    truth_table("(!((A1 * A2) + (B1 * B2)))", ["A1", "A2", "B1", "B2"],
                lambda A1, A2, B1, B2: not ((A1 and A2) or (B1 and B2)))


def test_and_binds_before_or():
    truth_table("A + B & C", ["A", "B", "C"], lambda A, B, C: A or (B and C))
    truth_table("A | B C", ["A", "B", "C"], lambda A, B, C: A or (B and C))


def test_constants():
    truth_table("0", [], lambda: False)
    truth_table("1", [], lambda: True)
    truth_table("A * 1", ["A"], lambda A: A)
    truth_table("A + 1", ["A"], lambda A: True)
    truth_table("A * 0", ["A"], lambda A: False)


def test_quoted_function():
    truth_table('"!A"', ["A"], lambda A: not A)


@pytest.mark.parametrize("function", ["(A", "A +", "A $ B", "A)", "", "!"])
def test_garbled_function_fails(function):
    with pytest.raises(FunctionError):
        parse(function)


# SIDE STATES

AOI22 = "(!((A1 * A2) + (B1 * B2)))"
OAI21 = "(!((A1 + A2) * B))"
CARRY = "(!((A * B) + (A * CI) + (B * CI)))"
SUM = "(!(A ^ B ^ CI))"


def test_aoi22_side_states():
    found = side_states(AOI22, "A1", ("A1", "A2", "B1", "B2"))

    assert len(found) == 3
    assert states(*found) == states(
        ((("A2", 1), ("B1", 0), ("B2", 0)), "negative_unate"),
        ((("A2", 1), ("B1", 0), ("B2", 1)), "negative_unate"),
        ((("A2", 1), ("B1", 1), ("B2", 0)), "negative_unate"),
    )


def test_oai21_side_states():
    pins = ("A1", "A2", "B")

    assert side_states(OAI21, "A1", pins) == [((("A2", 0), ("B", 1)), "negative_unate")]
    assert states(*side_states(OAI21, "B", pins)) == states(
        ((("A1", 0), ("A2", 1)), "negative_unate"),
        ((("A1", 1), ("A2", 0)), "negative_unate"),
        ((("A1", 1), ("A2", 1)), "negative_unate"),
    )


def test_xor2_side_states():
    pins = ("A", "B")

    assert states(*side_states("(A ^ B)", "A", pins)) == states(
        ((("B", 0),), "positive_unate"),
        ((("B", 1),), "negative_unate"),
    )
    assert states(*side_states("(A ^ B)", "B", pins)) == states(
        ((("A", 0),), "positive_unate"),
        ((("A", 1),), "negative_unate"),
    )


def test_full_adder_carry_side_states():
    pins = ("A", "B", "CI")

    assert states(*side_states(CARRY, "A", pins)) == states(
        ((("B", 0), ("CI", 1)), "negative_unate"),
        ((("B", 1), ("CI", 0)), "negative_unate"),
    )
    assert states(*side_states(CARRY, "CI", pins)) == states(
        ((("A", 0), ("B", 1)), "negative_unate"),
        ((("A", 1), ("B", 0)), "negative_unate"),
    )
    assert len(side_states(CARRY, "B", pins)) == 2


def test_full_adder_sum_side_states():
    pins = ("A", "B", "CI")

    assert states(*side_states(SUM, "A", pins)) == states(
        ((("B", 0), ("CI", 0)), "negative_unate"),
        ((("B", 0), ("CI", 1)), "positive_unate"),
        ((("B", 1), ("CI", 0)), "positive_unate"),
        ((("B", 1), ("CI", 1)), "negative_unate"),
    )
    assert len(side_states(SUM, "B", pins)) == 4
    assert len(side_states(SUM, "CI", pins)) == 4


def test_pin_not_in_list_fails():
    with pytest.raises(FunctionError):
        side_states("(A ^ B)", "C", ("A", "B"))


def test_garbled_function_fails_in_side_states():
    with pytest.raises(FunctionError):
        side_states("(A ^ B", "A", ("A", "B"))


def test_function_pin_missing_from_list_fails():
    with pytest.raises(FunctionError):
        side_states("(A ^ B)", "A", ("A", "C"))


def test_when():
    assert when((("B", 1), ("CI", 0))) == "B & !CI"
    assert when((("A2", 0),)) == "!A2"


def test_full_adder_states_with_the_kit_function_strings():
    carry = "(!A * !B) + (!A * !CI) + (!B * !CI)"
    total = "(A * B * !CI) + (A * !B * CI) + (!A * B * CI) + (!A * !B * !CI)"
    pins = ["A", "B", "CI"]

    # CON follows A only where B and CI differ, inverting it
    assert side_states(carry, "A", pins) == [((("B", 0), ("CI", 1)), "negative_unate"),
                                             ((("B", 1), ("CI", 0)), "negative_unate")]

    # SN is the inverted parity: it inverts A where B equals CI and follows A where they differ
    assert side_states(total, "A", pins) == [((("B", 0), ("CI", 0)), "negative_unate"),
                                             ((("B", 0), ("CI", 1)), "positive_unate"),
                                             ((("B", 1), ("CI", 0)), "positive_unate"),
                                             ((("B", 1), ("CI", 1)), "negative_unate")]
