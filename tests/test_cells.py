"""Cell function and arc tests."""

import math

import pytest

from tallycheck import cells

NAND3 = cells.Cell("tc_nand3_1", ("A", "B", "C"), {"Y": "!(A&B&C)"}, 0.05)
MAJORITY = cells.Cell("tc_maj3_1", ("A", "B", "C"), {"X": "(A&B)|(A&C)|(B&C)"}, 0.05)
XOR = cells.Cell("tc_xor2_1", ("A", "B"), {"X": "A^B"}, 0.05)
DECODER = cells.LIBRARY_CELLS["tc_bdec3_1"]


def summary(cell):
    return [(arc.pin, arc.related_pin, arc.timing_sense, arc.side_states) for arc in cell.arcs()]


# arcs and side states

def test_nand3_arcs():
    found = summary(NAND3)
    for line in found:
        print(line)
    assert found == [
        ("Y", "A", "negative_unate", [(("B", True), ("C", True))]),
        ("Y", "B", "negative_unate", [(("A", True), ("C", True))]),
        ("Y", "C", "negative_unate", [(("A", True), ("B", True))]),
    ]


def test_majority_arcs():
    found = summary(MAJORITY)
    for line in found:
        print(line)
    assert found == [
        ("X", "A", "positive_unate", [(("B", False), ("C", True)), (("B", True), ("C", False))]),
        ("X", "B", "positive_unate", [(("A", False), ("C", True)), (("A", True), ("C", False))]),
        ("X", "C", "positive_unate", [(("A", False), ("B", True)), (("A", True), ("B", False))]),
    ]


def test_xor_arcs():
    found = summary(XOR)
    for line in found:
        print(line)
    assert found == [
        ("X", "A", "non_unate", [(("B", False),), (("B", True),)]),
        ("X", "B", "non_unate", [(("A", False),), (("A", True),)]),
    ]


def test_input_the_function_ignores_has_no_arc():
    cell = cells.Cell("tc_and2b_1", ("A", "B", "C"), {"X": "A&!B"}, 0.05)
    found = summary(cell)
    print(found)
    assert found == [("X", "A", "positive_unate", [(("B", False), ("C", False)), (("B", False), ("C", True))]),
                     ("X", "B", "negative_unate", [(("A", True), ("C", False)), (("A", True), ("C", True))])]


def test_states_in_binary_order():
    found = list(NAND3.states(("A", "B")))
    print(found)
    assert found == [(("A", False), ("B", False)), (("A", False), ("B", True)),
                     (("A", True), ("B", False)), (("A", True), ("B", True))]
    assert len(list(NAND3.states())) == 8


def test_when_text():
    assert cells.when_text((("B", True), ("C", False))) == "B&!C"
    assert cells.when_text(()) == ""
    print("B&!C")


# functions

@pytest.mark.parametrize("function, state, value", [
    ("!(A&B&C)", (("A", True), ("B", True), ("C", True)), False),
    ("!(A&B&C)", (("A", True), ("B", False), ("C", True)), True),
    ("A^B", (("A", True), ("B", True)), False),
    ("A'|B", (("A", True), ("B", False)), False),
    ("(A|B)&C", (("A", False), ("B", True), ("C", True)), True),
    ("1", (("A", False),), True),
])
def test_values(function, state, value):
    inputs = tuple(pin for pin, _ in state)
    cell = cells.Cell("tc_test_1", inputs, {"Y": function}, 0.05)
    print(f"{function} at {cells.when_text(state)}: {cell.value('Y', state)}")
    assert cell.value("Y", state) is value


def test_function_naming_an_unknown_pin_raises():
    with pytest.raises(cells.FunctionError, match="uses C, D, not an input") as caught:
        cells.Cell("tc_nand2_1", ("A", "B"), {"Y": "!(A&B&C&D)"}, 0.05)
    print(caught.value)


@pytest.mark.parametrize("function", ["", "A&", "(A|B", "A|B)", "A B", "A+B", "!", "A&&B"])
def test_garbled_function_raises(function):
    with pytest.raises(cells.FunctionError) as caught:
        cells.Cell("tc_test_1", ("A", "B"), {"Y": function}, 0.05)
    print(f"{function!r}: {caught.value}")


def test_state_without_a_pin_raises():
    with pytest.raises(cells.FunctionError, match="pin C has no value") as caught:
        NAND3.value("Y", (("A", True), ("B", True)))
    print(caught.value)


def test_find():
    assert cells.find("tc_bdec3_1") is DECODER
    with pytest.raises(cells.FunctionError, match="no function") as caught:
        cells.find("tc_none_1")
    print(caught.value)


# load grid

@pytest.mark.parametrize("max_load", [0.05, 0.181284, 0.0006])
def test_load_grid(max_load):
    cell = cells.Cell("tc_test_1", ("A",), {"Y": "!A"}, max_load)
    ratios = [after / before for before, after in zip(cell.loads, cell.loads[1:])]
    print(f"max {max_load} pF: {cell.loads}, ratios {ratios[0]:.5f} to {ratios[-1]:.5f}")
    assert len(cell.loads) == 7
    assert cell.loads[0] == cells.LEAST_LOAD
    assert cell.loads[-1] == pytest.approx(max_load, rel=1e-6)
    expected = (max_load / cells.LEAST_LOAD) ** (1 / 6)
    assert ratios == pytest.approx([expected] * 6, rel=1e-5)
    assert all(ratio > 1 for ratio in ratios)


@pytest.mark.parametrize("max_load", [0.0, cells.LEAST_LOAD, 0.0004])
def test_load_grid_without_room_raises(max_load):
    with pytest.raises((ValueError, cells.FunctionError)):
        cell = cells.Cell("tc_test_1", ("A",), {"Y": "!A"}, max_load)
        print(f"max {max_load} pF: {cell.loads}")


def test_decoder_grid_is_finite():
    assert all(math.isfinite(load) for load in DECODER.loads)


# decoder

def test_decoder_functions():
    functions = cells.decoder_functions()
    print(functions)
    assert sorted(functions) == [f"D{weight}" for weight in range(8)]
    assert functions["D0"] == "!(CP&C0&C1&C2)"
    assert functions["D7"] == "!(CP&!C0&!C1&!C2)"
    assert functions["D5"] == "!(CP&!C0&C1&!C2)"


@pytest.mark.parametrize("enable", [False, True])
@pytest.mark.parametrize("code", range(8))
def test_decoder_selects_one_line(enable, code):
    state = tuple((f"C{bit}", bool((code >> bit) & 1)) for bit in range(3)) + (("CP", enable),)
    low = [pin for pin in DECODER.functions if not DECODER.value(pin, state)]
    print(f"CP={int(enable)} C={code:03b}: low {low}")
    assert low == ([f"D{7 - code}"] if enable else [])


def test_decoder_arcs():
    arcs = DECODER.arcs()
    print(f"{len(arcs)} arcs")
    assert len(arcs) == 32
    assert all(len(arc.side_states) == 1 for arc in arcs)
    senses = {(arc.pin, arc.related_pin): arc.timing_sense for arc in arcs}
    assert senses[("D0", "CP")] == "negative_unate"
    assert senses[("D0", "C0")] == "negative_unate"
    assert senses[("D7", "C0")] == "positive_unate"
    [arc] = [arc for arc in arcs if arc.pin == "D5" and arc.related_pin == "C1"]
    assert arc.side_states == [(("C0", False), ("C2", False), ("CP", True))]
