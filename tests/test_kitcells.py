"""Kit cells read from a Liberty file in the kit's style."""

import os
from pathlib import Path

import pytest

from tallycheck import characterise, kitcells

CASES = Path(__file__).resolve().parent / "cases" / "characterise"
LIBRARY = CASES / "kit_cells.lib"


def test_combinational_cell_is_read():
    cell = kitcells.read_cell("nokit__nor2_1", LIBRARY)
    print(cell)
    assert cell.inputs == ("A", "B")
    assert cell.functions == {"Y": "(!A&!B)"}
    assert cell.max_load == 0.0721
    assert [arc.timing_sense for arc in cell.arcs()] == ["negative_unate", "negative_unate"]


# the kinds that are not measured, refused by name, then garbled or missing cells
@pytest.mark.parametrize("name, message", [
    ("nokit__dfxtp_1", "is a flip-flop"),
    ("nokit__ebufn_1", "is a three-state cell"),
    ("nokit__conb_1", "no input, so it is a tie or supply cell"),
    ("nokit__inputiso0p_1", "supply pins KAPWR VGND VNB VPB"),
    ("nokit__nofunction_1", "output Y has no function"),
    ("nokit__badload_1", "max_capacitance is 'lots', not a number"),
    ("nokit__unclosed_1", "has no closing brace"),
    ("nokit__none_1", "no cell nokit__none_1"),
])
def test_cell_that_cannot_be_measured_raises(name, message):
    with pytest.raises(kitcells.KitCellError, match=message) as caught:
        kitcells.read_cell(name, LIBRARY)
    print(caught.value)


def test_missing_liberty_raises(tmp_path):
    with pytest.raises(kitcells.KitCellError, match="kit Liberty not found"):
        kitcells.read_cell("nokit__nor2_1", tmp_path / "none.lib")


def test_braces_in_comments_and_strings_are_skipped(tmp_path):
    text = LIBRARY.read_text().replace('cell_footprint : "nokit__nor2";', 'cell_footprint : "nokit__nor2 }";\n'
                                       '        /* } */')
    path = tmp_path / "braces.lib"
    path.write_text(text)
    assert kitcells.read_cell("nokit__nor2_1", path).functions == {"Y": "(!A&!B)"}


@pytest.mark.skipif(not os.environ.get("PDK_ROOT"), reason="PDK_ROOT is not set, so the kit's Liberty is not here")
def test_kit_cells_of_the_reference():
    path = Path(os.environ["PDK_ROOT"]) / kitcells.KIT_LIBERTY
    cell = kitcells.read_cell("sky130_fd_sc_hd__o21ai_1", path)
    print(cell.functions, cell.max_load)
    assert cell.inputs == ("A1", "A2", "B1")
    for state, low in (((("A1", True), ("A2", False), ("B1", True)), True),
                       ((("A1", False), ("A2", False), ("B1", True)), False)):
        assert cell.value("Y", state) is not low
    with pytest.raises(kitcells.KitCellError, match="is a flip-flop"):
        kitcells.read_cell("sky130_fd_sc_hd__dfxtp_1", path)


@pytest.mark.skipif(not os.environ.get("PDK_ROOT"), reason="PDK_ROOT is not set, so the kit's Liberty is not here")
def test_kit_target_of_an_unsupported_kind_is_a_characterise_error():
    with pytest.raises(characterise.CharacteriseError, match="is a latch") as caught:
        characterise.kit_target("sky130_fd_sc_hd__dlxtp_1")
    print(caught.value)
