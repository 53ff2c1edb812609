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

    print(f"finger limit {floorplan.finger_limit(LAYOUT)} um")
    assert floorplan.finger_limit(LAYOUT) == pytest.approx(2 * (LAYOUT["poly_run"] - 0.19 - 0.13))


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


def test_rules_are_those_of_magic():
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT is not set, so Magic's tech file cannot be read"
    tech = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "magic" / "sky130A.tech"
    assert tech.is_file(), f"{tech}: Magic's tech file not found"
    statements = re.sub(r"\\\n", " ", tech.read_text()).splitlines()
    for constant, rule, word in RULES:
        values = {int(number) / 1000
                  for statement in statements if f"({rule})" in statement and word in statement
                  for number in [next(token for token in statement.split() if token.isdigit())]}
        print(f"{rule}: {constant} = {getattr(floorplan, constant)} um, Magic has {sorted(values)}")
        assert values == {getattr(floorplan, constant)}


# the model

def row_summary(result):
    return [(row["kind"], row["length_um"], row["height_um"], row["tracks"], row["channel_tracks"])
            for row in result["row_list"]]


def test_hand_worked_block_with_tracks_over_the_rows():
    devices = [
        device("A", "pfet", "G1", 1.0, 0.5),
        device("C", "pfet", "G3", 5.0, 0.15, "two"),
        device("B", "nfet", "G2", 1.0, 0.5),
    ]
    result = size(devices)

    # C folds into 2.5 um fingers. pfet row: 0.28 + 0.78 + 0.56 + (0.43 + 0.48) + 0.28 = 2.81 um long,
    # 0.41 + 0.27 + 2.5 + 0.44 = 3.62 um high, over which 9 tracks fit, so its 5 (N G1 G3 VPWR VGND) need
    # no channel. nfet row: 1.34 um long, 0.41 + 0.27 + 1.0 + 0.44 = 2.12 um high, room for 5 tracks and
    # 4 needed. With the 0.52 um well gap 6.26 um is 2 rows (6.66 um), and 7 sites (3.36 um) is the
    # narrowest width within an aspect ratio of 2.
    rows = {row["kind"]: row for row in result["row_list"]}
    print(f"{result['rows']} rows by {result['sites']} sites, drawn {result['drawn_height_um']} um, "
          f"rows {row_summary(result)}")
    assert result["folded"] == ["C"] and result["over_limit"] == []
    assert rows["pfet"]["finger_um"] == 2.5
    assert row_summary(result) == [("nfet", 1.34, 2.12, 4, 0), ("pfet", 2.81, 3.62, 5, 0)]
    assert result["drawn_height_um"] == pytest.approx(6.26)
    assert (result["rows"], result["sites"]) == (2, 7)
    assert (result["width_um"], result["height_um"], result["area_um2"]) == (3.36, 6.66, pytest.approx(22.378))
    assert result["device_rows"] == {"nfet": 1, "pfet": 1}

    # 4 and 5 sites split the pfets over two rows and 3 rows, too tall for the aspect ratio
    with pytest.raises(floorplan.FloorplanError, match=r"aspect ratio within 2 \(best 4.16 at 5 sites\)"):
        size(devices, [4, 5])
    with pytest.raises(floorplan.FloorplanError, match="longer than a row of 2 sites"):
        size(devices, [2])
    print("4 and 5 sites: too tall; 2 sites: too short for a device")


def test_hand_worked_block_with_a_channel():
    devices = [device(f"N{index}", "nfet", f"G{index}", 0.42, 0.15) for index in range(1, 7)]

    # One row at 13 sites: 0.28 + 6 x 0.43 + 5 x 0.56 + 0.28 = 5.94 um long, 0.41 + 0.27 + 0.42 + 0.44 =
    # 1.54 um of devices, over which 4 tracks fit. Its 9 tracks (N G1 to G6 VPWR VGND) leave 5 for a
    # channel, so 1.54 + 1.85 = 3.39 um high, just over one row.
    wide = size(devices, [13])
    print(f"13 sites: {wide['rows']} rows, rows {row_summary(wide)}")
    assert row_summary(wide) == [("nfet", 5.94, 3.39, 9, 5)]
    assert (wide["rows"], wide["sites"], wide["area_um2"]) == (2, 13, pytest.approx(41.558))

    # At 7 sites (3.36 um) three devices fill a 2.97 um row, whose 6 tracks leave 2 for a channel, so
    # two rows of 1.54 + 0.74 = 2.28 um make 4.56 um, 2 rows. Without the channels they would fit one.
    # 6 sites holds two devices a row, 3 device rows in 2 rows, 2.88 um wide: too tall.
    result = size(devices)
    print(f"{result['rows']} rows by {result['sites']} sites, drawn {result['drawn_height_um']} um, "
          f"rows {row_summary(result)}")
    assert row_summary(result) == [("nfet", 2.97, 2.28, 6, 2)] * 2
    assert result["drawn_height_um"] == pytest.approx(4.56) and result["well_gap_um"] == 0
    assert (result["rows"], result["sites"]) == (2, 7)
    assert (result["width_um"], result["height_um"], result["area_um2"]) == (3.36, 6.66, pytest.approx(22.378))


def test_fold_just_under_and_over_the_limit():
    limit = floorplan.finger_limit(LAYOUT)
    under = size([device("P", "pfet", "G", limit, 0.15)], range(1, 20))
    over = size([device("P", "pfet", "G", round(limit + 0.005, 3), 0.15)], range(1, 20))
    under_row, over_row = under["row_list"][0], over["row_list"][0]
    print(f"{limit} um: {under_row['finger_um']} um finger, {under_row['length_um']} by {under_row['height_um']} um; "
          f"{limit + 0.005:.3f} um: {over['folded']} folded to {over_row['finger_um']} um, "
          f"{over_row['length_um']} by {over_row['height_um']} um")

    # 0.28 + 0.43 + 0.28 long, 0.41 + 0.27 + 4.36 + 0.44 high, its 4 tracks over the row
    assert limit == 4.36
    assert under["folded"] == [] and under_row["finger_um"] == 4.36
    assert (under_row["length_um"], under_row["height_um"], under_row["channel_tracks"]) == (0.99, 5.48, 0)

    # 0.28 + (0.43 + 0.48) + 0.28 long, 0.41 + 0.27 + 2.185 (4.365 / 2 on the grid) + 0.44 high
    assert over["folded"] == ["P"] and over["over_limit"] == [] and over_row["finger_um"] == 2.185
    assert (over_row["length_um"], over_row["height_um"], over_row["channel_tracks"]) == (1.47, 3.305, 0)


def test_units_fold_together_and_never_past_two_fingers():
    devices = [
        device("WHOLE", "pfet", "G1", 5.04, 0.54, "network"),
        device("HALF", "pfet", "G2", 2.52, 0.54, "network"),
        device("DOWN", "nfet", "G3", 4.2, 1.5, "network"),
        device("WIDE", "pfet", "G4", 10.08, 1.08, "other"),
    ]
    result = size(devices, range(1, 80))
    shapes = floorplan.fingers_of(devices, floorplan.finger_limit(LAYOUT))
    print(f"folded {result['folded']}, over the limit {result['over_limit']}, fingers {shapes}")
    assert result["folded"] == ["WHOLE", "HALF", "WIDE"]
    assert shapes == {"WHOLE": (2.52, 2), "HALF": (1.26, 2), "DOWN": (4.2, 1), "WIDE": (5.04, 2)}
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
    devices = sizing.module_devices(sizing.Design(UNIT))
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
        (lambda: size([device("A", "pfet", "G", 5.0, 0.5), device("B", "pfet", "G", 0.5, 0.5)]),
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
    devices = sizing.module_devices(sizing.Design(UNIT))
    print(floorplan.model_text(LAYOUT, track_pitch))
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
                wide = sorted(device.name for device in devices
                              if device.width > floorplan.finger_limit(LAYOUT))
                assert sorted(result["folded"]) == wide
            areas.append(result["area_um2"])
        assert areas == sorted(areas)
