"""Block step tests."""

import os

import pytest

from tallycheck import block

TARGET_TECHNOLOGY = """<technology>
 <name>sky130</name>
 <lefdef>
  <layer-map>layer_map()</layer-map>
  <routing-datatype>0</routing-datatype>
 </lefdef>
 <connectivity/>
</technology>
"""

MAPPING_TECHNOLOGY = """<technology>
 <name>sky130A</name>
 <lefdef>
  <layer-map>layer_map('met1.drawing : 68/20')</layer-map>
  <routing-datatype-string>20</routing-datatype-string>
 </lefdef>
</technology>
"""

REPORT = """corner tt_025C_1v80
Startpoint: REQ (input port)
                              0.373   slack (MET)
worst slack max 0.373
[INFO ANT-0002] Found 0 net violations.
[INFO ANT-0001] Found 0 pin violations.
REPORT DONE
"""


def test_technology_takes_the_mapping():
    print("mapping the LEF/DEF section")
    text = block.map_technology(TARGET_TECHNOLOGY, MAPPING_TECHNOLOGY)
    assert "<name>sky130</name>" in text
    assert "met1.drawing : 68/20" in text
    assert "<routing-datatype>0</routing-datatype>" not in text
    assert text.endswith(" <connectivity/>\n</technology>\n")


@pytest.mark.parametrize("target, mapping, message", [
    ("<technology/>", MAPPING_TECHNOLOGY, "target: no <lefdef> section"),
    (TARGET_TECHNOLOGY, "<technology/>", "mapping: no <lefdef> section"),
    (TARGET_TECHNOLOGY, TARGET_TECHNOLOGY.replace("layer_map()", ""), "mapping: the <lefdef> section has no layer map"),
])
def test_technology_without_a_mapping_fails(target, mapping, message):
    with pytest.raises(block.BlockError, match=message):
        block.map_technology(target, mapping)


def fake_flow(tmp_path, mapping=MAPPING_TECHNOLOGY):
    home = tmp_path / "flow"
    source = home / "platforms" / "sky130hs"
    for folder in ("lib", "gds", "lef"):
        (source / folder).mkdir(parents=True)
    (source / "lib" / "cells.lib").write_text("library (cells) { }\n")
    (source / "lef" / "cells.lef").write_text("VERSION 5.8 ;\n")
    (source / "config.mk").write_text("export PLACE_SITE = unit\n")
    (source / "sky130hs.lyt").write_text(TARGET_TECHNOLOGY)
    (home / "platforms" / "sky130hd").mkdir(parents=True)
    if mapping is not None:
        (home / "platforms" / "sky130hd" / "sky130hd.lyt").write_text(mapping)
    (home / "Makefile").write_text("all:\n")
    return home


def test_platform_copy(tmp_path):
    home = fake_flow(tmp_path)
    target = block.copy_platform(home, tmp_path / "build" / "platform" / "sky130hs")
    print(f"platform copy in {target}")
    assert (target / "lib").is_symlink()
    assert (target / "lib" / "cells.lib").is_file()
    assert not (target / "lef").is_symlink()
    assert (target / "config.mk").read_text() == "export PLACE_SITE = unit\n"
    assert "met1.drawing : 68/20" in (target / "sky130hs.lyt").read_text()
    assert "met1.drawing" not in (home / "platforms" / "sky130hs" / "sky130hs.lyt").read_text()


def test_platform_copy_without_the_mapping_fails(tmp_path):
    home = fake_flow(tmp_path, mapping=None)
    with pytest.raises(block.BlockError, match="sky130hd.lyt not found"):
        block.copy_platform(home, tmp_path / "copy")


def test_flow_home_missing(monkeypatch, tmp_path):
    monkeypatch.delenv("FLOW_HOME", raising=False)
    with pytest.raises(block.BlockError, match="FLOW_HOME is not set"):
        block.flow_home()
    monkeypatch.setenv("FLOW_HOME", str(tmp_path))
    with pytest.raises(block.BlockError, match="no OpenROAD-flow-scripts Makefile"):
        block.flow_home()


@pytest.mark.parametrize("recipe, message", [
    ("\texit 3\n", "the flow exited 2 after"),
    ("\ttouch $(RESULTS_DIR)/6_final.odb\n", "6_final.odb was not written"),
    ("\techo routed > $(RESULTS_DIR)/6_final.odb\n", "6_final.gds was not written"),
])
def test_flow_that_fails_or_writes_nothing(tmp_path, monkeypatch, recipe, message):
    home = tmp_path / "flow"
    home.mkdir()
    (home / "Makefile").write_text("all:\n" + recipe)
    folder = tmp_path / "block"
    folder.mkdir()
    monkeypatch.setattr(block.config, "root", lambda: tmp_path)
    with pytest.raises(block.BlockError, match=message) as caught:
        block.run_flow(home, tmp_path / "platform", folder)
    print(str(caught.value).splitlines()[0])


def write_gds(path, top_layers=((68, 20), (69, 20)), via_layers=((68, 44),), cell_layers=((64, 20),),
              extra_top=False):
    import klayout.db as db

    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("tc_link_check")
    via = layout.create_cell("VIA_M1M2_PR")
    library_cell = layout.create_cell("tc_bdec3_1")
    box = db.Box(0, 0, 100, 100)
    for cell, layers in ((top, top_layers), (via, via_layers), (library_cell, cell_layers)):
        for layer, datatype in layers:
            cell.shapes(layout.layer(layer, datatype)).insert(box)
    for child in (via, library_cell):
        top.insert(db.CellInstArray(child.cell_index(), db.Trans()))
    if extra_top:
        layout.create_cell("stray").shapes(layout.layer(68, 20)).insert(box)
    layout.write(str(path))
    return path


def test_layers_of_routed_block(tmp_path):
    counts = block.check_layers(write_gds(tmp_path / "good.gds"))
    print(f"shapes by layer: {counts}")
    assert counts == {(68, 20): 1, (69, 20): 1, (68, 44): 1}


@pytest.mark.parametrize("arguments, message", [
    ({"top_layers": ((68, 20), (69, 20), (12, 0))}, r"not the kit's: 12/0 \(1 shapes\)"),
    ({"via_layers": ((1, 0),)}, r"not the kit's: 1/0 \(1 shapes\)"),
    ({"top_layers": ((69, 20),)}, r"no wires on met1.drawing \(68/20\)"),
    ({"top_layers": ((68, 20),)}, r"no wires on met2.drawing \(69/20\)"),
    ({"top_layers": ((68, 20),), "via_layers": ((69, 20),)}, r"no wires on met2.drawing"),
    ({"extra_top": True}, "2 top cells"),
])
def test_layers_that_fail(tmp_path, arguments, message):
    with pytest.raises(block.BlockError, match=message):
        block.check_layers(write_gds(tmp_path / "bad.gds", **arguments))


def test_layers_of_missing_or_garbled_gds(tmp_path):
    with pytest.raises(block.BlockError, match="not found"):
        block.check_layers(tmp_path / "none.gds")
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"not a stream file\n")
    with pytest.raises(block.BlockError, match="not readable as GDS"):
        block.check_layers(garbled)


def test_worst_slack():
    assert block.worst_slack(REPORT) == pytest.approx(0.373)
    assert block.worst_slack(REPORT.replace("0.373", "-0.020")) == pytest.approx(-0.020)


@pytest.mark.parametrize("text, message", [
    (REPORT.replace("REPORT DONE\n", ""), "did not finish"),
    (REPORT.replace("worst slack max 0.373\n", ""), "0 worst slack lines"),
    (REPORT.replace("worst slack max 0.373\n", "worst slack max 0.373\nworst slack max 0.1\n"), "2 worst slack lines"),
    (REPORT.replace("max 0.373", "max INF0"), "is not a number"),
    (REPORT.replace("max 0.373", "max INF"), "no path is constrained"),
    ("", "did not finish"),
])
def test_worst_slack_of_bad_reports(text, message):
    with pytest.raises(block.BlockError, match=message):
        block.worst_slack(text, "report")


def test_slack_just_past_the_constraint():
    block.judge_slack(0.0, "tt_025C_1v80", "report")
    with pytest.raises(block.BlockError, match="misses its SDC at ss_100C_1v60 by 0.001 ns"):
        block.judge_slack(-0.001, "ss_100C_1v60", "report")


def test_antenna_counts():
    assert block.antenna_violations(REPORT) == {"net": 0, "pin": 0}
    text = REPORT.replace("Found 0 pin", "Found 3 pin")
    assert block.antenna_violations(text) == {"net": 0, "pin": 3}


@pytest.mark.parametrize("text, message", [
    (REPORT.replace("REPORT DONE\n", ""), "did not finish"),
    (REPORT.replace("[INFO ANT-0002] Found 0 net violations.\n", ""), "no single count of net"),
    (REPORT.replace("Found 0 pin", "Found x pin"), "no single count of pin"),
    (REPORT + "Found 1 net violations.\n", "no single count of net"),
])
def test_antenna_counts_of_bad_reports(text, message):
    with pytest.raises(block.BlockError, match=message):
        block.antenna_violations(text, "report")


@pytest.mark.parametrize("counts", [{"net": 1, "pin": 0}, {"net": 0, "pin": 1}])
def test_one_antenna_violation_fails(counts):
    block.judge_antennas({"net": 0, "pin": 0}, "report")
    with pytest.raises(block.BlockError, match="check_antennas found"):
        block.judge_antennas(counts, "report")
