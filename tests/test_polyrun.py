"""Poly run tests."""

import math

import klayout.db as db
import pytest

from conftest import CELL_PORTS, ROOT, layout_root, project_build, require_magic, template_build
from tallycheck import config, layout, polyrun

POLY = polyrun.POLY
LICON = polyrun.LICON
CONTACT = 0.17

# a poly bar from a pad with a poly contact, at the left of a row cell
BAR_CELL = """# tc_bar_1 test cell
tc::start_cell tc_bar_1 16 56
tc::paint_box pc 0.5 1.5 0.77 1.77
tc::paint_box poly 0.5 1.56 {right} 1.71
tc::supply_ports 1
"""


def project_limit():
    return polyrun.run_limit(ROOT / "layout" / "tc.tcl")


def write_gds(path, shapes, top="tc_stand_in"):
    layout_data = db.Layout()
    layout_data.dbu = 0.001
    cell = layout_data.create_cell(top)
    for layer, box in shapes:
        cell.shapes(layout_data.layer(*layer)).insert(db.DBox(*box))
    layout_data.write(str(path))
    return path


def bar(length, x=0.0, contact=True):
    """A bar one contact wide, with its contact at the left end."""
    shapes = [(POLY, (x, 0, x + length, CONTACT))]
    if contact:
        shapes.append((LICON, (x, 0, x + CONTACT, CONTACT)))
    return shapes


def check(path):
    longest, problems = polyrun.check(path, project_limit())
    print("\n".join(problems) or f"longest run {longest.run:.3f} um at {longest.far}")
    return longest, problems


def test_project_states_the_limit():
    limit = project_limit()
    print(f"poly_run {limit} um")
    assert limit == 2.5


@pytest.mark.parametrize("margin, passes", [(-0.01, True), (0.01, False)])
def test_bar_at_the_limit(tmp_path, margin, passes):
    run = round(project_limit() + margin, 3)
    longest, problems = check(write_gds(tmp_path / "bar.gds", bar(CONTACT + run)))
    assert longest.run == pytest.approx(run)
    if passes:
        assert problems == []
        return
    assert len(problems) == 1
    assert f"runs {run:.3f} um from ({CONTACT + run:.3f}, 0.000)" in problems[0]
    assert f"(0.000, 0.000)-({CONTACT + run:.3f}, {CONTACT:.3f})" in problems[0]


# poly boxes, contact, far corner and run of an L and a U whose far corner
# lies under the limit from the contact in a straight line
BENT = {
    "L": ([(0, 0, 1.6, CONTACT), (1.43, 0, 1.6, 1.6)], (0, 0, CONTACT, CONTACT), (1.6, 1.6), 2.86),
    "U": ([(0, 0, CONTACT, 1.6), (0, 0, 0.64, CONTACT), (0.47, 0, 0.64, 1.6)], (0, 1.43, CONTACT, 1.6),
          (0.64, 1.6), 3.16),
}


@pytest.mark.parametrize("shape", BENT)
def test_path_runs_along_the_poly(tmp_path, shape):
    boxes, contact, far, run = BENT[shape]
    across = max(contact[0] - far[0], 0, far[0] - contact[2])
    along = max(contact[1] - far[1], 0, far[1] - contact[3])
    assert math.hypot(across, along) < project_limit()
    shapes = [(POLY, box) for box in boxes] + [(LICON, contact)]
    longest, problems = check(write_gds(tmp_path / "bent.gds", shapes))
    assert longest.run == pytest.approx(run)
    assert longest.far == far
    assert len(problems) == 1 and f"runs {run:.3f} um" in problems[0]


def test_piece_without_contact_fails(tmp_path):
    _, problems = check(write_gds(tmp_path / "bare.gds", bar(1.0, contact=False)))
    assert problems == ["tc_stand_in: poly piece (0.000, 0.000)-(1.000, 0.170) um reaches no poly contact"]


@pytest.mark.parametrize("layer", [polyrun.DIFF, polyrun.TAP])
def test_licon_on_diffusion_is_no_poly_contact(tmp_path, layer):
    shapes = bar(1.0) + [(layer, (CONTACT, 0, 0.5, CONTACT))]
    _, problems = check(write_gds(tmp_path / "diff.gds", shapes))
    assert len(problems) == 1 and "reaches no poly contact" in problems[0]


@pytest.mark.parametrize("over_first", [True, False])
def test_every_piece_over_is_named(tmp_path, over_first):
    limit = project_limit()
    over, under = CONTACT + limit + 0.5, CONTACT + limit - 0.5
    lengths = [over, under] if over_first else [under, over]
    shapes = bar(lengths[0]) + bar(lengths[1], x=lengths[0] + 1.0)
    longest, problems = check(write_gds(tmp_path / "two.gds", shapes))
    assert len(problems) == 1
    assert f"runs {limit + 0.5:.3f} um" in problems[0]
    assert longest.run == pytest.approx(limit + 0.5)


def test_two_pieces_over_are_both_named(tmp_path):
    length = CONTACT + project_limit() + 0.5
    _, problems = check(write_gds(tmp_path / "two.gds", bar(length) + bar(length, x=length + 1.0)))
    assert len(problems) == 2


def test_missing_gds_fails(tmp_path):
    with pytest.raises(polyrun.PolyRunError, match="GDS not found"):
        check(tmp_path / "none.gds")


def test_garbled_gds_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"not a stream file\n" * 8)
    with pytest.raises(polyrun.PolyRunError, match="not readable as GDS"):
        check(path)


def test_gds_without_top_cell_fails(tmp_path):
    path = tmp_path / "empty.gds"
    db.Layout().write(str(path))
    with pytest.raises(polyrun.PolyRunError, match="0 top cells"):
        check(path)


def test_cell_without_poly_fails(tmp_path):
    path = write_gds(tmp_path / "metal.gds", [((68, 20), (0, 0, 1, 1))])
    with pytest.raises(polyrun.PolyRunError, match="has no poly"):
        check(path)


def test_poly_off_the_grid_fails(tmp_path):
    path = write_gds(tmp_path / "offgrid.gds", [(POLY, (0, 0, 1.002, CONTACT)), (LICON, (0, 0, CONTACT, CONTACT))])
    with pytest.raises(polyrun.PolyRunError, match="off the 5 nm grid, within .*1.002"):
        check(path)


@pytest.mark.parametrize("text, message", [
    ("namespace eval tc {\n    variable width 0\n}\n", "stated 0 times"),
    ("namespace eval tc {\n    variable poly_run 2.5\n    variable poly_run 2.5\n}\n", "stated 2 times"),
    ("namespace eval tc {\n    variable poly_run short\n}\n", "'short' is not a length"),
    ("namespace eval tc {\n    variable poly_run\n}\n", "'' is not a length"),
])
def test_limit_that_is_not_stated_once_fails(tmp_path, text, message):
    path = tmp_path / "tc.tcl"
    path.write_text(text)
    with pytest.raises(polyrun.PolyRunError, match=message):
        polyrun.run_limit(path)


def test_missing_procedures_fail(tmp_path):
    with pytest.raises(polyrun.PolyRunError, match="layout procedures not found"):
        polyrun.run_limit(tmp_path / "tc.tcl")


@pytest.mark.parametrize("right, passes", [(2.0, True), (4.0, False)])
def test_layout_step_holds_the_limit(tmp_path, monkeypatch, capsys, right, passes):
    require_magic()
    root, _ = layout_root(tmp_path, "tc_bar_1", BAR_CELL.format(right=right))
    monkeypatch.setenv("TALLYCHECK_ROOT", str(root))
    if passes:
        layout.draw_cells(["tc_bar_1"])
        out = capsys.readouterr().out
        print(out)
        assert "layout: tc_bar_1 longest poly run" in out
        return
    with pytest.raises(config.ConfigError, match="without a poly contact:\ntc_bar_1: poly piece .* more than 2.50"):
        layout.draw_cells(["tc_bar_1"])


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    with project_build(template_build(tmp_path_factory)):
        return {cell: layout.draw_cell(cell) for cell in CELL_PORTS}


@pytest.mark.parametrize("cell", CELL_PORTS)
def test_cell_poly_within_the_limit(drawn, cell):
    longest, problems = check(drawn[cell])
    assert problems == []
