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


# extraction on a stand-in for signoff extract

WIRED = f"""* {CELL}, extracted by Magic
.subckt {CELL} C0 C1 C2 CP D0 D1 D2 D3 D4 D5 D6 D7 VPWR VGND VPB VNB
X0 D0 CP_wire VGND VGND sky130_fd_pr__nfet_01v8 w=1 l=0.15
Rw0 CP CP_wire 35.2
Cw0 CP VGND 1e-15
.ends
"""
UNWIRED = WIRED.replace("Rw0 CP CP_wire 35.2\n", "").replace("CP_wire", "CP")
GATE = UNWIRED.replace(CELL, "tc_and2b_1")


def extract_root(tmp_path, monkeypatch, netlists, cell_entries=""):
    """A project root with the sign-off configuration and a stand-in extraction that writes netlists[cell]."""
    root = tmp_path / "root"
    (root / "signoff").mkdir(parents=True)
    for name in ("tallycheck.toml", "tallycheck.limits.toml"):
        shutil.copy(ROOT / "signoff" / name, root / "signoff")
    configuration = root / "signoff" / "tallycheck.toml"
    configuration.write_text(configuration.read_text() + cell_entries)
    (root / "build" / "extracted").mkdir(parents=True)
    seen = []

    def standin_extract(name, cells):
        seen.append((root / name).read_text())
        for cell in cells:
            if cell in netlists:
                (root / "build" / "extracted" / f"{cell}.spice").write_text(netlists[cell])

    monkeypatch.setenv("TALLYCHECK_ROOT", str(root))
    monkeypatch.setattr(config, "build_dir", lambda: root / "build")
    monkeypatch.setattr(layout, "run_extract", standin_extract)
    return root, seen


@pytest.mark.parametrize("text, passes", [
    (WIRED, True),
    (WIRED.replace("Rw0", "rw0"), True),
    (UNWIRED, False),
    (UNWIRED.replace("Cw0", "* Rw0 CP CP_wire 35.2\nCw0"), False),
    (UNWIRED + f".subckt other A B\nR0 A B 1\n.ends\n", False),
])
def test_rc_extraction_needs_a_resistor(tmp_path, monkeypatch, text, passes):
    root, _ = extract_root(tmp_path, monkeypatch, {CELL: text})
    if passes:
        layout.extract_cells([CELL])
        print(f"{CELL} with a resistor passes")
        return
    with pytest.raises(config.ConfigError, match=rf"no resistor in \.subckt {CELL}, although "
                                                 r".*extracts it with parasitics = \"rc\"") as caught:
        layout.extract_cells([CELL])
    print(caught.value)


@pytest.mark.parametrize("value", ['"c"', '""'])
def test_cell_extracted_with_c_needs_no_resistor(tmp_path, monkeypatch, value):
    entry = f'\n[[cell]]\nname = "{CELL}"\nparasitics = {value}\n'
    root, _ = extract_root(tmp_path, monkeypatch, {CELL: UNWIRED, "tc_and2b_1": GATE}, entry)
    layout.extract_cells([CELL])
    print(f"{CELL} with its own parasitics = {value} passes without a resistor")

    # the library's rc still holds the other cell
    with pytest.raises(config.ConfigError, match="no resistor in .subckt tc_and2b_1"):
        layout.extract_cells(["tc_and2b_1"])


def test_extraction_without_netlist_fails(tmp_path, monkeypatch):
    root, _ = extract_root(tmp_path, monkeypatch, {})
    with pytest.raises(config.ConfigError, match=f"{CELL}.spice was not written") as caught:
        layout.extract_cells([CELL])
    print(caught.value)


def test_extraction_without_the_subckt_fails(tmp_path, monkeypatch):
    root, _ = extract_root(tmp_path, monkeypatch, {CELL: WIRED.replace(".ends\n", "")})
    with pytest.raises(config.ConfigError, match=f"no complete .subckt {CELL}") as caught:
        layout.extract_cells([CELL])
    print(caught.value)


@pytest.mark.parametrize("old, new, message", [
    ('cells = ["tc_bdec3_1", "tc_and2b_1"]', 'cells = ["tc_bdec3_1", "tc_and2b_1"', "not readable as TOML"),
    ('parasitics = "rc"', 'parasitics = "RC"', "parasitics must be c or rc, not 'RC'"),
    ('parasitics = "rc"', "parasitics = false", "parasitics must be c or rc, not False"),
    ("tallycheck.limits.toml", "nofile.limits.toml", "nofile.limits.toml: sign-off configuration not found"),
])
def test_extraction_with_garbled_configuration_fails(tmp_path, monkeypatch, old, new, message):
    root, seen = extract_root(tmp_path, monkeypatch, {CELL: WIRED})
    configuration = root / "signoff" / "tallycheck.toml"
    assert old in configuration.read_text()
    configuration.write_text(configuration.read_text().replace(old, new))
    with pytest.raises(config.ConfigError, match=re.escape(message)) as caught:
        layout.extract_cells([CELL])
    print(caught.value)
    assert not seen


def test_extraction_without_resistance_writes_apart(tmp_path, monkeypatch):
    root, seen = extract_root(tmp_path, monkeypatch, {CELL: UNWIRED, "tc_and2b_1": GATE})
    kept = root / "build" / "extracted" / f"{CELL}.spice"
    kept.write_text(WIRED)
    layout.extract_cells_c([CELL, "tc_and2b_1"])

    # the configuration asks for c, and the sign-off netlists are as they were
    [text] = seen
    print(re.findall(r"^parasitics.*$", text, re.MULTILINE))
    assert 'parasitics = "c"' in text and 'parasitics = "rc"' not in text
    assert kept.read_text() == WIRED
    assert not (root / "build" / "extracted" / "tc_and2b_1.spice").exists()
    assert (root / "build" / "extracted_c" / f"{CELL}.spice").read_text() == UNWIRED
    assert (root / "build" / "extracted_c" / "tc_and2b_1.spice").read_text() == GATE


def test_extraction_without_resistance_keeps_the_sign_off_netlist(tmp_path, monkeypatch):
    root, _ = extract_root(tmp_path, monkeypatch, {})
    kept = root / "build" / "extracted" / f"{CELL}.spice"
    kept.write_text(WIRED)

    # a stand-in that writes its netlist and then fails
    def failing_extract(configuration, cells):
        kept.write_text(UNWIRED)
        raise config.ConfigError("signoff extract failed (exit 1)")

    monkeypatch.setattr(layout, "run_extract", failing_extract)
    with pytest.raises(config.ConfigError, match="signoff extract failed"):
        layout.extract_cells_c([CELL])
    print(kept.read_text().splitlines()[0])
    assert kept.read_text() == WIRED
    assert not (root / "build" / "extracted_c" / f"{CELL}.spice").exists()


def test_extraction_without_resistance_refuses_an_rc_left_over(tmp_path, monkeypatch):
    root, seen = extract_root(tmp_path, monkeypatch, {CELL: UNWIRED})

    # an included file that the rewritten configuration still takes as it is
    limits = root / "signoff" / "tallycheck.limits.toml"
    limits.write_text(limits.read_text() + f'\n[[cell]]\nname = "{CELL}"\nparasitics = "rc"\n')
    with pytest.raises(config.ConfigError, match=f"{CELL} still extracted with resistance") as caught:
        layout.extract_cells_c([CELL])
    print(caught.value)
    assert not seen
