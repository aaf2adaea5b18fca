# Tests for helvchar.logic: Liberty function strings and the arcs they give

import itertools

import pytest

from helvchar.logic import Arc, LogicError, arcs, parse, side_states, when_string

# kit functions, as written in both sky130_fd_sc_hd and sky130_fd_sc_hdll tt_025C_1v80
NAND3 = "(!A) | (!B) | (!C)"
A21OI = "(!A1&!B1) | (!A2&!B1)"
MUX2I = "(!A0&!S) | (!A1&S)"


def truth_table(text, names):
    expr = parse(text)
    return [expr.evaluate(dict(zip(names, bits))) for bits in itertools.product((0, 1), repeat=len(names))]


def reference_table(rule, names):
    return [int(rule(*bits)) for bits in itertools.product((0, 1), repeat=len(names))]


# Operator forms

@pytest.mark.parametrize("text, rule", [
    ("!A", lambda a: not a),
    ("A'", lambda a: not a),
    ("A''", lambda a: a),
    ("!A'", lambda a: a),
    ("(A)", lambda a: a),
    ("!(!A)", lambda a: a),
])
def test_one_input_forms(text, rule):
    print(f"parse {text!r}")
    assert truth_table(text, ["A"]) == reference_table(rule, ["A"])


@pytest.mark.parametrize("text, rule", [
    ("A&B", lambda a, b: a and b),
    ("A*B", lambda a, b: a and b),
    ("A B", lambda a, b: a and b),
    ("A'B", lambda a, b: (not a) and b),
    ("(A)(B)", lambda a, b: a and b),
    ("A|B", lambda a, b: a or b),
    ("A+B", lambda a, b: a or b),
    ("A^B", lambda a, b: a != b),
    ("(A B)'", lambda a, b: not (a and b)),
    ("!(A+B)", lambda a, b: not (a or b)),
    ("(A&!B) | (!A&B)", lambda a, b: a != b),
    ("A | 1", lambda a, b: 1),
    ("A & 0", lambda a, b: 0),
])
def test_two_input_forms(text, rule):
    print(f"parse {text!r}")
    assert truth_table(text, ["A", "B"]) == reference_table(rule, ["A", "B"])


@pytest.mark.parametrize("text, rule", [
    # Liberty precedence: NOT, then XOR, then AND, then OR
    ("A|B&C", lambda a, b, c: a or (b and c)),
    ("A&B|C", lambda a, b, c: (a and b) or c),
    ("A+B C", lambda a, b, c: a or (b and c)),
    ("A B+C", lambda a, b, c: (a and b) or c),
    ("A^B&C", lambda a, b, c: (a != b) and c),
    ("A&B^C", lambda a, b, c: a and (b != c)),
    ("A^B|C", lambda a, b, c: (a != b) or c),
    ("A|B^C", lambda a, b, c: a or (b != c)),
    ("A^B^C", lambda a, b, c: (a + b + c) % 2),
    ("!A^B", lambda a, b, c: (not a) != b),
    ("(A|B)&C", lambda a, b, c: (a or b) and c),
])
def test_precedence(text, rule):
    print(f"precedence {text!r}")
    assert truth_table(text, ["A", "B", "C"]) == reference_table(rule, ["A", "B", "C"])


def test_kit_functions_evaluate():
    print("kit functions of nand3, a21oi, mux2i")
    assert truth_table(NAND3, ["A", "B", "C"]) == reference_table(lambda a, b, c: not (a and b and c), "ABC")
    assert truth_table(A21OI, ["A1", "A2", "B1"]) == reference_table(lambda a1, a2, b1: not ((a1 and a2) or b1), "xyz")
    assert truth_table(MUX2I, ["A0", "A1", "S"]) == reference_table(lambda a0, a1, s: not (a1 if s else a0), "xyz")


def test_variables_sorted_and_unique():
    print("variables")
    assert parse("(B1) | (A2&A1) | (!A1)").variables() == ["A1", "A2", "B1"]
    assert parse("1").variables() == []
    assert parse("D[3] & S_N").variables() == ["D[3]", "S_N"]


@pytest.mark.parametrize("text", [
    "", "   ", "A &", "& A", "(A", "A)", "((A)", "A | | B", "A # B", "A && B", "!", "A !", "'A",
    "()", "A^", "^A", "2", "10", "01", "A B)", "(A)(B", "A +", "A|", "A - B", "A;B",
])
def test_garbled_functions_fail(text):
    print(f"garbled {text!r}")
    with pytest.raises(LogicError):
        parse(text)


def test_function_must_be_text():
    print("non-text function")
    with pytest.raises(LogicError):
        parse(None)
    with pytest.raises(LogicError):
        parse(1)


def test_evaluate_refuses_missing_or_bad_values():
    print("evaluate limits")
    expr = parse("A&B")
    assert expr.evaluate({"A": 1, "B": 1}) == 1
    assert expr.evaluate({"A": True, "B": 0}) == 0
    with pytest.raises(LogicError, match="'B'"):
        expr.evaluate({"A": 1})
    # just past the 0..1 range on either side, and a non-integer
    for bad in (2, -1, 0.5, 1.0, "1", None):
        with pytest.raises(LogicError):
            expr.evaluate({"A": 1, "B": bad})


# Side states and arcs, written out from the functions
#
# nand3  Y = !(A&B&C): Y follows A only when B=C=1; a rise on A gives a fall on Y.
# a21oi  Y = !((A1&A2)|B1): A1 matters when A2=1 and B1=0 (likewise A2 with A1=1, B1=0);
#        B1 matters when A1&A2=0, i.e. (A1,A2) = 00, 01, 10; every arc inverts.
# mux2i  Y = !(S ? A1 : A0): A0 matters when S=0, A1 when S=1, both inverting; S matters
#        when A0 != A1: with A0=0, A1=1 a rise on S takes Y from 1 to 0 (negative), with
#        A0=1, A1=0 from 0 to 1 (positive): S is binate.

HAND = {
    "nand3_1": (NAND3, ["A", "B", "C"], [
        ("A", "negative_unate", [{"B": 1, "C": 1}]),
        ("B", "negative_unate", [{"A": 1, "C": 1}]),
        ("C", "negative_unate", [{"A": 1, "B": 1}]),
    ]),
    "a21oi_2": (A21OI, ["A1", "A2", "B1"], [
        ("A1", "negative_unate", [{"A2": 1, "B1": 0}]),
        ("A2", "negative_unate", [{"A1": 1, "B1": 0}]),
        ("B1", "negative_unate", [{"A1": 0, "A2": 0}, {"A1": 0, "A2": 1}, {"A1": 1, "A2": 0}]),
    ]),
    "mux2i_1": (MUX2I, ["A0", "A1", "S"], [
        ("A0", "negative_unate", [{"A1": 0, "S": 0}, {"A1": 1, "S": 0}]),
        ("A1", "negative_unate", [{"A0": 0, "S": 1}, {"A0": 1, "S": 1}]),
        ("S", "negative_unate", [{"A0": 0, "A1": 1}]),
        ("S", "positive_unate", [{"A0": 1, "A1": 0}]),
    ]),
}


def ordered(states):
    # dict equality ignores order; the order of the pins is part of the answer
    return [list(state.items()) for state in states]


@pytest.mark.parametrize("cell", sorted(HAND))
def test_arcs_by_hand(cell):
    function, inputs, expected = HAND[cell]
    found = arcs(function, inputs)
    print(f"{cell}: {[(arc.related_pin, arc.timing_sense, len(arc.side_states)) for arc in found]}")
    assert all(isinstance(arc, Arc) for arc in found)
    assert [(arc.related_pin, arc.timing_sense) for arc in found] == [(pin, sense) for pin, sense, _ in expected]
    for arc, (_, _, states) in zip(found, expected):
        assert ordered(arc.side_states) == ordered(states)


@pytest.mark.parametrize("cell", sorted(HAND))
def test_side_states_by_hand(cell):
    function, inputs, expected = HAND[cell]
    for pin in inputs:
        states = [state for related, _, group in expected if related == pin for state in group]
        # side_states lists every state in counting order, whatever its sense
        states.sort(key=lambda state: list(state.values()))
        print(f"{cell} {pin}: {len(states)} side states")
        assert ordered(side_states(function, pin, inputs)) == ordered(states)


def test_side_states_follow_input_order():
    print("input order")
    assert ordered(side_states(A21OI, "B1", ["A2", "A1", "B1"])) == \
        ordered([{"A2": 0, "A1": 0}, {"A2": 0, "A1": 1}, {"A2": 1, "A1": 0}])


def test_xor_is_binate_both_ways():
    print("xor2: positive under B=0, negative under B=1")
    found = arcs("(A&!B) | (!A&B)", ["A", "B"])
    assert [(arc.related_pin, arc.timing_sense, arc.side_states) for arc in found] == [
        ("A", "positive_unate", [{"B": 0}]),
        ("A", "negative_unate", [{"B": 1}]),
        ("B", "positive_unate", [{"A": 0}]),
        ("B", "negative_unate", [{"A": 1}]),
    ]
    # xnor2 puts the senses the other way round
    found = arcs("(!A&!B) | (A&B)", ["A", "B"])
    assert [(arc.related_pin, arc.timing_sense) for arc in found] == [
        ("A", "negative_unate"), ("A", "positive_unate"), ("B", "negative_unate"), ("B", "positive_unate")]


def test_single_input_has_one_empty_state():
    print("inverter and buffer")
    assert [(a.related_pin, a.timing_sense, a.side_states) for a in arcs("(!A)", ["A"])] == \
        [("A", "negative_unate", [{}])]
    assert [(a.related_pin, a.timing_sense, a.side_states) for a in arcs("(A)", ["A"])] == \
        [("A", "positive_unate", [{}])]


def test_pin_without_influence_gives_no_arc():
    print("unused input")
    found = arcs("(A)", ["A", "B"])
    assert [(a.related_pin, a.timing_sense, a.side_states) for a in found] == \
        [("A", "positive_unate", [{"B": 0}, {"B": 1}])]
    assert side_states("(A)", "B", ["A", "B"]) == []
    assert arcs("1", ["A"]) == []
    assert arcs("0", ["A", "B"]) == []


def test_three_state_off_states_give_no_arc():
    print("ebufn: Z = A while TE_B = 0")
    found = arcs("(A)", ["A", "TE_B"], three_state="(TE_B)")
    assert [(a.related_pin, a.timing_sense, a.side_states) for a in found] == \
        [("A", "positive_unate", [{"TE_B": 0}])]
    assert side_states("(A)", "A", ["A", "TE_B"], three_state="(TE_B)") == [{"TE_B": 0}]
    # an enable that is always on leaves every state
    assert side_states("(A)", "A", ["A", "TE_B"], three_state="0") == [{"TE_B": 0}, {"TE_B": 1}]
    with pytest.raises(LogicError):
        side_states("(A)", "A", ["A", "TE_B"], three_state="(A)")
    with pytest.raises(LogicError):
        arcs("(A)", ["A", "TE_B"], three_state="(EN)")
    with pytest.raises(LogicError):
        arcs("(A)", ["A", "TE_B"], three_state="(TE_B")


def test_bad_inputs_fail():
    print("inputs that do not fit the function")
    with pytest.raises(LogicError, match="IQ"):
        arcs("IQ", ["CLK", "D"])
    with pytest.raises(LogicError, match="C"):
        side_states(NAND3, "A", ["A", "B"])
    with pytest.raises(LogicError, match="'D'"):
        side_states(NAND3, "D", ["A", "B", "C"])
    with pytest.raises(LogicError):
        arcs(NAND3, ["A", "B", "C", "A"])
    with pytest.raises(LogicError):
        arcs("(!A) | (!B) |", ["A", "B"])


# when strings

def test_when_string_kit_spelling():
    print("when strings")
    assert when_string({"A1": 0, "A2": 1, "B1": 1}) == "!A1&A2&B1"
    assert when_string({"B1": 1, "A1": 0}) == "B1&!A1"
    assert when_string({"S": 0}) == "!S"
    assert when_string({}) == ""
    assert [arc.whens for arc in arcs(MUX2I, ["A0", "A1", "S"])] == \
        [["!A1&!S", "A1&!S"], ["!A0&S", "A0&S"], ["!A0&A1"], ["A0&!A1"]]


def test_when_string_refuses_bad_values():
    print("when string limits")
    for bad in (2, -1, 0.5, "0", None):
        with pytest.raises(LogicError):
            when_string({"A": bad})


def test_when_string_matches_kit_leakage_whens():
    # the kit's leakage when strings of nand3_1, in the kit's order
    kit = ["!A&!B&C", "!A&!B&!C", "!A&B&C", "!A&B&!C", "A&!B&C", "A&!B&!C", "A&B&C", "A&B&!C"]
    print("leakage whens of nand3_1")
    for text in kit:
        expr = parse(text)
        # exactly one state makes the kit's when true, and its when_string is the kit's text
        holding = [dict(zip("ABC", bits)) for bits in itertools.product((0, 1), repeat=3)
                   if expr.evaluate(dict(zip("ABC", bits)))]
        assert len(holding) == 1
        assert when_string(holding[0]) == text
