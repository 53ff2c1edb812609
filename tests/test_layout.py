"""Layout and abstract step tests."""

import math
import re
import shutil
from pathlib import Path

import pytest

from conftest import CELL_PORTS, layout_root, project_build, require_magic, template_build
from tallycheck import config, layout

ROOT = Path(__file__).resolve().parents[1]
CELL = "tc_bdec3_1"
SITE_WIDTH = 0.48
MAX_SITES = 56
MET1_PITCH = 0.37

# a cell of the given width with nothing but its rails and wells
WIDE_CELL = """# tc_wide_1 test cell
tc::start_cell tc_wide_1 {sites} {max_sites}
tc::supply_ports 1
"""


def mag_property(text, name):
    match = re.search(rf"^string {name} (.*)$", text, re.MULTILINE)
    assert match, f"{name} missing"
    return [int(word) for word in match.group(1).split()]


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    build = template_build(tmp_path_factory)
    with project_build(build):
        layout.draw_cells(list(CELL_PORTS))
        layout.abstract_cells(list(CELL_PORTS))
    return build


def fake_root(tmp_path, sites):
    return layout_root(tmp_path, "tc_wide_1", WIDE_CELL.format(sites=sites, max_sites=MAX_SITES))


@pytest.mark.parametrize("cell", CELL_PORTS)
def test_views_written(built, cell):
    for path in (built / "mag" / f"{cell}.mag", built / "gds" / f"{cell}.gds", built / "lef" / f"{cell}.lef"):
        assert path.is_file() and path.stat().st_size > 0, path


@pytest.mark.parametrize("cell", CELL_PORTS)
def test_width_in_whole_sites(built, cell):
    text = (built / "mag" / f"{cell}.mag").read_text()
    assert "magscale 1 2" in text
    left, bottom, right, top = mag_property(text, "FIXED_BBOX")
    width = (right - left) * 0.005
    sites = width / SITE_WIDTH
    print(f"{cell}: {width:.2f} um, {sites:.2f} sites")
    assert abs(sites - round(sites)) < 1e-6
    assert round(sites) <= MAX_SITES
    assert abs((top - bottom) * 0.005 - 3.33) < 1e-6


@pytest.mark.parametrize("cell", CELL_PORTS)
def test_implant_hints_cover_the_width(built, cell):
    text = (built / "mag" / f"{cell}.mag").read_text()
    width = mag_property(text, "FIXED_BBOX")[2]
    nsdm = mag_property(text, "MASKHINTS_NSDM")
    psdm = mag_property(text, "MASKHINTS_PSDM")
    assert nsdm[0] == 0 and nsdm[2] == width
    assert psdm[0] == 0 and psdm[2] == width
    assert nsdm[3] == psdm[1]


@pytest.mark.parametrize("cell", CELL_PORTS)
def test_abstract(built, cell):
    text = (built / "lef" / f"{cell}.lef").read_text()
    assert "CLASS CORE ;" in text
    assert "SITE unit ;" in text
    assert "SYMMETRY X Y ;" in text
    pins = re.findall(r"^  PIN (\S+)", text, re.MULTILINE)
    assert sorted(pins) == sorted(CELL_PORTS[cell])


@pytest.mark.parametrize("cell", CELL_PORTS)
def test_signal_pins_reach_a_met1_track(built, cell):
    text = (built / "lef" / f"{cell}.lef").read_text()
    for pin, body in re.findall(r"^  PIN (\S+)\n(.*?)^  END \1", text, re.MULTILINE | re.DOTALL):
        if "USE SIGNAL" not in body:
            continue

        # find an li1 rectangle that holds an mcon centred on a met1 track
        li_rectangles = re.search(r"LAYER li1 ;\n(.*?)(?:LAYER|END)", body, re.DOTALL).group(1)
        tracks = []
        for x1, y1, x2, y2 in re.findall(r"RECT (\S+) (\S+) (\S+) (\S+) ;", li_rectangles):
            first = math.ceil((float(y1) + 0.085) / MET1_PITCH - 0.5 - 1e-6)
            last = math.floor((float(y2) - 0.085) / MET1_PITCH - 0.5 + 1e-6)
            tracks += [round((index + 0.5) * MET1_PITCH, 3) for index in range(first, last + 1)]
        print(f"{cell} {pin}: met1 tracks {sorted(set(tracks))}")
        assert tracks, f"{cell} {pin} holds no via on a met1 track"


def test_widest_cell_is_drawn(tmp_path, monkeypatch):
    require_magic()
    root, build = fake_root(tmp_path, MAX_SITES)
    monkeypatch.setenv("TALLYCHECK_ROOT", str(root))
    layout.draw_cell("tc_wide_1")
    text = (build / "mag" / "tc_wide_1.mag").read_text()
    assert mag_property(text, "FIXED_BBOX")[2] * 0.005 == pytest.approx(MAX_SITES * SITE_WIDTH)


def test_cell_one_site_too_wide_fails(tmp_path, monkeypatch):
    require_magic()
    root, build = fake_root(tmp_path, MAX_SITES + 1)
    monkeypatch.setenv("TALLYCHECK_ROOT", str(root))
    with pytest.raises(config.ConfigError, match="Magic"):
        layout.draw_cell("tc_wide_1")
    log = (build / "mag" / "tc_wide_1.draw.log").read_text()
    assert "57 sites wide, more than 56" in log
    assert not (build / "mag" / "tc_wide_1.mag").exists()


def test_missing_template_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("TALLYCHECK_ROOT", str(tmp_path))
    with pytest.raises(config.ConfigError, match="template.tcl not found"):
        layout.draw_cells([CELL])


def test_missing_script_fails(tmp_path, monkeypatch):
    root, build = fake_root(tmp_path, 4)
    monkeypatch.setenv("TALLYCHECK_ROOT", str(root))
    with pytest.raises(config.ConfigError, match="layout script not found"):
        layout.draw_cells(["tc_none_1"])


def test_abstract_needs_layout(tmp_path, monkeypatch):
    monkeypatch.setenv("TALLYCHECK_ROOT", str(tmp_path))
    with pytest.raises(config.ConfigError, match="run the layout step first"):
        layout.abstract_cells([CELL])


# two met1 segments on track T1, the second starting a given distance after the first ends
TRACK_CELL = """# tc_tracks_1 test cell
tc::start_cell tc_tracks_1 8 56
tc::row_tracks [dict create {entries}]
tc::supply_ports 1
"""


@pytest.mark.parametrize("gap, passes", [(0.14, True), (0.135, False)])
@pytest.mark.parametrize("b_first", [False, True])
def test_track_segments_keep_met1_spacing(tmp_path, monkeypatch, gap, passes, b_first):
    require_magic()
    root, build = fake_root(tmp_path, 1)

    # segments reach 0.145 um past their end contacts
    start = round(1.0 + 0.145 + gap + 0.145, 3)
    entries = ["{T1 A} {0.5 1.0}", f"{{T1 B}} {{{start}}}"]
    if b_first:
        entries.reverse()
    (root / "layout" / "tc_tracks_1.tcl").write_text(TRACK_CELL.format(entries=" ".join(entries)))
    monkeypatch.setenv("TALLYCHECK_ROOT", str(root))
    if passes:
        layout.draw_cell("tc_tracks_1")
        print(f"segments {gap} um apart drawn")
        return
    with pytest.raises(config.ConfigError, match="Magic"):
        layout.draw_cell("tc_tracks_1")
    log = (build / "mag" / "tc_tracks_1.draw.log").read_text()
    assert "track T1: A ends at" in log and "less than 0.14um apart" in log, log[-500:]
    print(f"segments {gap} um apart refused")


def test_extraction_with_resistance_keeps_the_plain_netlist(tmp_path, monkeypatch):
    # a stand-in for signoff extract that writes its netlist and then fails
    root = tmp_path / "root"
    (root / "signoff").mkdir(parents=True)
    shutil.copy(ROOT / "signoff" / "tallycheck.toml", root / "signoff")
    plain = root / "build" / "extracted" / f"{CELL}.spice"
    plain.parent.mkdir(parents=True)
    plain.write_text("* plain netlist\n")

    def failing_extract(configuration, cells):
        assert "parasitics = \"rc\"" in (root / configuration).read_text()
        plain.write_text("* netlist with resistance\n")
        raise config.ConfigError("signoff extract failed (exit 1)")

    monkeypatch.setenv("TALLYCHECK_ROOT", str(root))
    monkeypatch.setattr(config, "build_dir", lambda: root / "build")
    monkeypatch.setattr(layout, "run_extract", failing_extract)
    monkeypatch.setattr(shutil, "which", lambda name: "/bin/true")
    with pytest.raises(config.ConfigError, match="signoff extract failed"):
        layout.extract_cells_rc([CELL])
    print(plain.read_text().strip())
    assert plain.read_text() == "* plain netlist\n"
    assert not (root / "build" / "extracted_rc" / f"{CELL}.spice").exists()
