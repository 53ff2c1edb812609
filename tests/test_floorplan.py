"""Threshold module block size tests."""

import os
import re
from dataclasses import replace
from pathlib import Path

import pytest

from tallycheck import floorplan, polyrun, sizing, template

ROOT = Path(__file__).resolve().parents[1]
TCL = ROOT / "layout" / "tc.tcl"
LAYOUT = floorplan.read_layout(TCL)
UNIT = sizing.Unit(0.84, 0.18, 0.7, 0.5)

# constant, rule name and a word of its statement in the Magic tech file
RULES = (
    ("MIN_LENGTH", "poly.1a", "allpoly,polyfill"),
    ("MIN_WIDTH", "diff/tap.2", "allfetsstd"),
    ("DIFF_SPACING", "diff/tap.3", "alldifflv,var"),
    ("NWELL_ENCLOSURE", "diff/tap.8", "*pdiff"),
    ("NDIFF_TO_NWELL", "diff/tap.9", "*ndiff"),
    ("POLY_ENDCAP", "poly.8", "allfetsstd"),
    ("TAP_ENCLOSURE", "licon.7", "nsc/a"),
    ("PAD_ENCLOSURE", "licon.8a", "pc/a"),
    ("PAD_TO_DIFF", "licon.14", "pc alldiff"),
)


def device(name, kind, gate, width, length, group="one"):
    supply = "VPWR" if kind == "pfet" else "VGND"
    bulk = "VPB" if kind == "pfet" else "VNB"
    return sizing.Device(name, kind, "N", gate, supply, bulk, width, length, group)


def size(devices, candidates=range(1, 40)):
    return floorplan.block_size(devices, 0.48, 3.33, 0.37, candidates=candidates, layout=LAYOUT)


# layout pitches and rules

def test_layout_values_are_those_of_tc_tcl():
    text = TCL.read_text()
    for key, value in LAYOUT.items():
        if key == "poly_run":
            continue
        name = key.split("(")[1].rstrip(")")
        stated = re.findall(rf"^\s+{name}\s+([\d.]+)\s*$", text, re.MULTILINE)
        print(f"{key} = {value:g} um, layout/tc.tcl says {stated}")
        assert stated == [f"{value:g}"] or [float(word) for word in stated] == [value]
    assert LAYOUT == {"rule(contact)": 0.17, "pitch(contact_gate)": 0.215, "pitch(padded)": 0.48,
                      "pitch(break)": 0.56, "pitch(edge)": 0.28, "poly_run": polyrun.run_limit(TCL)}

    # the one-row estimate takes the same pitches
    assert LAYOUT["pitch(edge)"] == sizing.ROW_EDGE and LAYOUT["pitch(break)"] == sizing.ROW_BREAK
    assert LAYOUT["pitch(contact_gate)"] - floorplan.MIN_LENGTH / 2 == pytest.approx(sizing.CONTACT_TO_GATE)
    print(f"finger limit {floorplan.finger_limit(LAYOUT)} um")
    assert floorplan.finger_limit(LAYOUT) == pytest.approx(2.5 - 0.19 - 0.13)


@pytest.mark.parametrize("line, text", [
    ("        contact_gate 0.215\n", r"pitch\(contact_gate\) not found"),
    ("        edge         0.28\n", r"pitch\(edge\) not found"),
    ("        contact        0.17\n", r"rule\(contact\) not found"),
])
def test_missing_layout_name_fails(tmp_path, line, text):
    source = TCL.read_text()
    assert line in source
    path = tmp_path / "tc.tcl"
    path.write_text(source.replace(line, ""))
    with pytest.raises(floorplan.FloorplanError, match=text):
        floorplan.read_layout(path)
    print(f"without {line.strip()!r}: refused")


def test_garbled_layout_value_fails(tmp_path):
    path = tmp_path / "tc.tcl"
    path.write_text(TCL.read_text().replace("break        0.56", "break        wide"))
    with pytest.raises(floorplan.FloorplanError, match=r"pitch\(break\) = 'wide' is not a number"):
        floorplan.read_layout(path)
    print("a pitch that is not a number: refused")


@pytest.mark.skipif(not os.environ.get("PDK_ROOT"), reason="PDK_ROOT is not set, so Magic's tech file is not here")
def test_rules_are_those_of_magic():
    tech = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "magic" / "sky130A.tech"
    statements = re.sub(r"\\\n", " ", tech.read_text()).splitlines()
    for constant, rule, word in RULES:
        values = {int(number) / 1000
                  for statement in statements if f"({rule})" in statement and word in statement
                  for number in [next(token for token in statement.split() if token.isdigit())]}
        print(f"{rule}: {constant} = {getattr(floorplan, constant)} um, Magic has {sorted(values)}")
        assert values == {getattr(floorplan, constant)}


# the model

def test_hand_worked_block():
    devices = [
        device("A", "pfet", "G1", 1.0, 0.5),
        device("C", "pfet", "G3", 3.0, 0.15, "two"),
        device("B", "nfet", "G2", 1.0, 0.5),
    ]
    result = size(devices)

    # C folds into 1.5 um fingers. pfet row: 0.28 + 0.78 + 0.56 + (0.43 + 0.48) + 0.28 = 2.81 um long,
    # 0.41 + 0.27 + 1.5 + 0.44 + 5 tracks (N G1 G3 VPWR VGND) 1.85 = 4.47 um high. nfet row: 1.34 um long,
    # 0.41 + 0.27 + 1.0 + 0.44 + 4 tracks 1.48 = 3.60 um. With the 0.52 um well gap 8.59 um is 3 rows
    # (9.99 um), and 11 sites (5.28 um) is the narrowest width within an aspect ratio of 2.
    rows = {row["kind"]: row for row in result["row_list"]}
    print(f"{result['rows']} rows by {result['sites']} sites, drawn {result['drawn_height_um']} um, "
          f"rows {[(row['kind'], row['length_um'], row['height_um'], row['tracks']) for row in result['row_list']]}")
    assert result["folded"] == ["C"] and result["over_limit"] == []
    assert (rows["pfet"]["length_um"], rows["pfet"]["height_um"], rows["pfet"]["tracks"]) == (2.81, 4.47, 5)
    assert (rows["nfet"]["length_um"], rows["nfet"]["height_um"], rows["nfet"]["tracks"]) == (1.34, 3.6, 4)
    assert result["drawn_height_um"] == pytest.approx(8.59)
    assert (result["rows"], result["sites"]) == (3, 11)
    assert (result["width_um"], result["height_um"], result["area_um2"]) == (5.28, 9.99, pytest.approx(52.747))
    assert result["device_rows"] == {"nfet": 1, "pfet": 1}

    # 4 and 5 sites split the pfets over two rows and 4 rows, too tall for the aspect ratio
    with pytest.raises(floorplan.FloorplanError, match=r"aspect ratio within 2 \(best 5.55 at 5 sites\)"):
        size(devices, [4, 5])
    with pytest.raises(floorplan.FloorplanError, match="longer than a row of 2 sites"):
        size(devices, [2])
    print("4 and 5 sites: too tall; 2 sites: too short for a device")


def test_fold_just_under_and_over_the_limit():
    limit = floorplan.finger_limit(LAYOUT)
    under = size([device("P", "pfet", "G", limit, 0.15)], range(1, 20))
    over = size([device("P", "pfet", "G", round(limit + 0.005, 3), 0.15)], range(1, 20))
    under_row, over_row = under["row_list"][0], over["row_list"][0]
    print(f"{limit} um: {under_row['finger_um']} um finger, {under_row['length_um']} by {under_row['height_um']} um; "
          f"{limit + 0.005:.3f} um: {over['folded']} folded to {over_row['finger_um']} um, "
          f"{over_row['length_um']} by {over_row['height_um']} um")

    # 0.28 + 0.43 + 0.28 long, 0.41 + 0.27 + 2.18 + 0.44 + 4 tracks 1.48 high
    assert under["folded"] == [] and (under_row["length_um"], under_row["height_um"]) == (0.99, 4.78)

    # 0.28 + (0.43 + 0.48) + 0.28 long, 0.41 + 0.27 + 1.095 + 0.44 + 1.48 high
    assert over["folded"] == ["P"] and over_row["finger_um"] == 1.095
    assert (over_row["length_um"], over_row["height_um"]) == (1.47, 3.695)


def test_units_fold_together_and_never_past_two_fingers():
    devices = [
        device("WHOLE", "pfet", "G1", 2.52, 0.54, "network"),
        device("HALF", "pfet", "G2", 1.26, 0.54, "network"),
        device("DOWN", "nfet", "G3", 2.1, 1.5, "network"),
        device("WIDE", "pfet", "G4", 5.04, 1.08, "other"),
    ]
    result = size(devices, range(1, 80))
    shapes = floorplan.fingers_of(devices, floorplan.finger_limit(LAYOUT))
    print(f"folded {result['folded']}, over the limit {result['over_limit']}, fingers {shapes}")
    assert result["folded"] == ["WHOLE", "HALF", "WIDE"]
    assert shapes == {"WHOLE": (1.26, 2), "HALF": (0.63, 2), "DOWN": (2.1, 1), "WIDE": (2.52, 2)}
    assert result["over_limit"] == ["WIDE"]


def test_width_choice_in_either_order():
    options = [
        {"sites": 16, "area_um2": 100.0, "aspect": 1.5},
        {"sites": 12, "area_um2": 100.0, "aspect": 1.2},
        {"sites": 30, "area_um2": 90.0, "aspect": 2.5},
        {"sites": 20, "area_um2": 120.0, "aspect": 1.0},
        {"sites": 14, "area_um2": 100.0, "aspect": 1.2},
    ]
    for order in (options, options[::-1]):
        chosen = floorplan.choose(order)
        print(f"from sites {[option['sites'] for option in order]}: {chosen['sites']}")
        assert chosen["sites"] == 12
    assert floorplan.choose([options[2]]) is None

    # the block is the same whichever way the candidates run
    devices = sizing.module_devices(UNIT)
    forward = floorplan.block_size(devices, 0.48, 3.33, 0.37, candidates=list(range(20, 121)), layout=LAYOUT)
    backward = floorplan.block_size(devices, 0.48, 3.33, 0.37, candidates=list(range(120, 19, -1)), layout=LAYOUT)
    assert forward == backward

    # the chosen width has the least area of the widths within the aspect ratio
    areas = {}
    for sites in range(20, 121):
        option = floorplan.place(devices, floorplan.fingers_of(devices, floorplan.finger_limit(LAYOUT)), sites, 0.48, 3.33, 0.37, LAYOUT)
        if option and option["aspect"] <= 2:
            areas[sites] = option["area_um2"]
    print(f"module at 1x: {forward['sites']} sites, least area {min(areas.values())} um2 of {len(areas)} widths")
    assert forward["area_um2"] == min(areas.values())


@pytest.mark.parametrize("change, text", [
    ({"kind": "xfet"}, "neither pfet nor nfet"),
    ({"width": 0.0}, "width = 0.0 must be a positive"),
    ({"length": -0.5}, "length = -0.5 must be a positive"),
    ({"width": float("nan")}, "width = nan must be a positive"),
    ({"width": "1.0"}, "width = '1.0' must be a positive"),
    ({"width": 0.3}, "under the 0.42 um minimum"),
])
def test_garbled_devices_fail(change, text):
    devices = [replace(device("A", "pfet", "G", 1.0, 0.5), **change), device("B", "nfet", "G", 1.0, 0.5)]
    with pytest.raises(floorplan.FloorplanError, match=text):
        size(devices)
    print(f"{change}: refused")


def test_garbled_blocks_fail():
    one = [device("A", "pfet", "G", 1.0, 0.5)]
    cases = [
        (lambda: size([]), "no devices"),
        (lambda: size(one + one), "listed twice"),
        (lambda: size(one, []), "candidate widths"),
        (lambda: size(one, [0, 10]), "candidate widths"),
        (lambda: floorplan.block_size(one, 0, 3.33, 0.37, layout=LAYOUT), "site width = 0"),
        (lambda: floorplan.block_size(one, 0.48, -3.33, 0.37, layout=LAYOUT), "row height = -3.33"),
        (lambda: size([device("A", "pfet", "G", 2.5, 0.5), device("B", "pfet", "G", 0.5, 0.5)]),
         "folds with its group 'one' into 0.25 um fingers"),
    ]
    for call, text in cases:
        with pytest.raises(floorplan.FloorplanError, match=text):
            call()
        print(f"refused: {text}")


# the module

def test_module_sizes():
    values, _ = template.read_template()
    site_width, block_row, track_pitch = (float(values[name]) for name in ("site_width", "row_height", "met1_pitch"))
    devices = sizing.module_devices(UNIT)
    print(floorplan.model_text(LAYOUT, track_pitch))
    print(f"one-row estimate at 1x: {sizing.module_sites(devices, site_width)} sites")
    for label, groups in (("every device", None), ("network only", {"network"})):
        areas = []
        for factor in (1, 2, 3, 4, 6):
            result = floorplan.block_size(floorplan.scaled(devices, factor, groups), site_width, block_row,
                                          candidates=floorplan.CANDIDATE_SITES, layout=LAYOUT)
            print(floorplan.size_line(f"{factor}x {label}", result))
            assert result["track_pitch_um"] == track_pitch
            assert result["height_um"] == pytest.approx(result["rows"] * block_row)
            assert result["width_um"] == pytest.approx(result["sites"] * site_width)
            assert result["aspect"] <= 2 and result["drawn_height_um"] <= result["height_um"]
            if factor == 1:
                assert result["folded"] == []
            areas.append(result["area_um2"])
        assert areas == sorted(areas)
