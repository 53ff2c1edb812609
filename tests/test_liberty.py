"""Liberty writer tests."""

import copy
import re

import pytest

from tallycheck import cells, liberty, libread

CORNER = {"name": "tt_025C_1v80", "temp": 25.0, "vdd": 1.8}
NAND2 = cells.Cell("tc_nand2_1", ("A", "B"), {"Y": "!(A&B)"}, 0.05)


def grid(base, step_row, step_column):
    return [[round(base + step_row * row + step_column * column, 6) for column in range(7)] for row in range(7)]


def nand2_data(when=None):
    """The NAND2 with one arc from A to Y and made-up figures."""
    arc = {"pin": "Y", "related_pin": "A", "timing_sense": "negative_unate",
           "index_1": list(NAND2.transitions), "index_2": list(NAND2.loads),
           "cell_rise": grid(0.05, 0.01, 0.002), "cell_fall": grid(0.03, 0.005, 0.001),
           "rise_transition": grid(0.04, 0.02, 0.003), "fall_transition": grid(0.02, 0.01, 0.0015),
           "rise_power": grid(0.0012, 0.0001, 0.00002), "fall_power": grid(0.0008, 0.00005, 0.00001)}
    if when:
        arc["when"] = when
    capacitance = {"capacitance": 0.00235, "rise_capacitance": 0.0024, "fall_capacitance": 0.0023}
    return {"name": "tc_nand2_1", "area": 5.0048,
            "leakage": {"default": 1.25, "states": [{"when": "!A&!B", "value": 0.5}, {"when": "A&B", "value": 2.0}]},
            "inputs": {"A": capacitance, "B": dict(capacitance, capacitance=0.0021)},
            "outputs": {"Y": {"function": "!(A&B)", "max_capacitance": 0.05, "arcs": [arc]}}}


def write(tmp_path, cell_list):
    path = liberty.library_path(CORNER, tmp_path)
    return liberty.write_library(path, liberty.library_name(CORNER), CORNER, cell_list, "tallycheck tests")


def attribute(text, name):
    """The numbers of every simple attribute of that name, in file order."""
    return [float(value) for value in re.findall(rf"^\s*{name} : ([^ ;]+) ;$", text, re.MULTILINE)]


# round trip

@pytest.mark.parametrize("when", [None, "B"])
def test_reads_back_the_same_numbers(tmp_path, when):
    data = nand2_data(when)
    path = write(tmp_path, [data])
    print(f"wrote {path.name}")
    assert path.name == "tallycheck__tt_025C_1v80.lib"
    library = libread.read_library(path)
    assert library.name == "tallycheck__tt_025C_1v80"
    [cell] = library.cells
    assert (cell.name, cell.inputs, cell.outputs) == ("tc_nand2_1", ["A", "B"], {"Y": "!(A&B)"})
    assert cell.supplies == ["VPWR", "VGND", "VPB", "VNB"]
    [arc] = cell.arcs
    written = data["outputs"]["Y"]["arcs"][0]
    assert (arc.related_pin, arc.pin, arc.timing_sense, arc.when) == ("A", "Y", "negative_unate", when)
    for kind in liberty.TABLES:
        table = arc.tables[kind]
        print(f"{kind}: row 3 {table.values[3]}")
        assert table.index_1 == list(NAND2.transitions)
        assert table.index_2 == list(NAND2.loads)
        assert table.values == written[kind]


def test_figures_outside_the_timing_tables(tmp_path):
    text = write(tmp_path, [nand2_data()]).read_text()
    print("\n".join(text.splitlines()[:12]))
    assert attribute(text, "area") == [5.0048]
    assert attribute(text, "cell_leakage_power") == [1.25]
    assert attribute(text, "value") == [0.5, 2.0]
    assert attribute(text, "capacitance") == [0.00235, 0.0021]
    assert attribute(text, "rise_capacitance") == [0.0024, 0.0024]
    assert attribute(text, "max_capacitance") == [0.05]
    powers = re.findall(r'(rise|fall)_power \("energy_7_7"\) \{\n(?:.*\n){2}\s*values \("([^"]+)"', text)
    assert powers == [("rise", "0.0012, 0.00122, 0.00124, 0.00126, 0.00128, 0.0013, 0.00132"),
                      ("fall", "0.0008, 0.00081, 0.00082, 0.00083, 0.00084, 0.00085, 0.00086")]


def test_cells_in_name_order(tmp_path):
    other = nand2_data()
    other["name"] = "tc_and2_1"
    other["outputs"]["Y"]["function"] = "A&B"
    other["outputs"]["Y"]["arcs"][0]["timing_sense"] = "positive_unate"
    library = libread.read_library(write(tmp_path, [nand2_data(), other]))
    print([cell.name for cell in library.cells])
    assert [cell.name for cell in library.cells] == ["tc_and2_1", "tc_nand2_1"]


# header

def test_header_thresholds_and_units(tmp_path):
    lines = [line.strip() for line in write(tmp_path, [nand2_data()]).read_text().splitlines()]
    print("\n".join(lines[:40]))
    assert lines[0].startswith("/* tallycheck__tt_025C_1v80, written by tallycheck tests")
    for edge in ("rise", "fall"):
        assert f"input_threshold_pct_{edge} : 50 ;" in lines
        assert f"output_threshold_pct_{edge} : 50 ;" in lines
        assert f"slew_lower_threshold_pct_{edge} : 20 ;" in lines
        assert f"slew_upper_threshold_pct_{edge} : 80 ;" in lines
    for line in ('time_unit : "1ns" ;', 'voltage_unit : "1V" ;', 'current_unit : "1mA" ;',
                 'leakage_power_unit : "1nW" ;', 'pulling_resistance_unit : "1kohm" ;',
                 'capacitive_load_unit (1, "pf") ;', "slew_derate_from_library : 1 ;",
                 "nom_voltage : 1.8 ;", "nom_temperature : 25 ;", 'default_operating_conditions : "tt_025C_1v80" ;',
                 'voltage_map ("VPWR", 1.8) ;', 'voltage_map ("VGND", 0) ;', 'voltage_map ("VPB", 1.8) ;',
                 'voltage_map ("VNB", 0) ;'):
        assert line in lines


# bad input

def short_row(data):
    data["outputs"]["Y"]["arcs"][0]["cell_fall"][2].pop()


def missing_row(data):
    data["outputs"]["Y"]["arcs"][0]["rise_transition"].pop()


def extra_row(data):
    data["outputs"]["Y"]["arcs"][0]["fall_power"].append([0.001] * 7)


def short_index(data):
    data["outputs"]["Y"]["arcs"][0]["index_2"] = data["outputs"]["Y"]["arcs"][0]["index_2"][:6]


@pytest.mark.parametrize("change", [short_row, missing_row, extra_row, short_index])
def test_table_of_the_wrong_shape_raises(tmp_path, change):
    data = copy.deepcopy(nand2_data())
    change(data)
    with pytest.raises(liberty.LibertyError) as caught:
        write(tmp_path, [data])
    print(f"{change.__name__}: {caught.value}")
    assert not liberty.library_path(CORNER, tmp_path).exists()


def nan_in_table(data):
    data["outputs"]["Y"]["arcs"][0]["cell_rise"][6][6] = float("nan")


def infinity_in_power(data):
    data["outputs"]["Y"]["arcs"][0]["rise_power"][0][0] = float("inf")


def nan_area(data):
    data["area"] = float("nan")


def nan_capacitance(data):
    data["inputs"]["B"]["fall_capacitance"] = float("nan")


def nan_leakage(data):
    data["leakage"]["states"][1]["value"] = float("nan")


def nan_index(data):
    data["outputs"]["Y"]["arcs"][0]["index_1"] = [float("nan")] * 7


@pytest.mark.parametrize("change", [nan_in_table, infinity_in_power, nan_area, nan_capacitance, nan_leakage,
                                    nan_index])
def test_not_a_number_raises(tmp_path, change):
    data = copy.deepcopy(nand2_data())
    change(data)
    with pytest.raises(liberty.LibertyError, match="not a number") as caught:
        write(tmp_path, [data])
    print(f"{change.__name__}: {caught.value}")
    assert not liberty.library_path(CORNER, tmp_path).exists()


def test_no_cells_raises(tmp_path):
    with pytest.raises(liberty.LibertyError, match="no cells") as caught:
        write(tmp_path, [])
    print(caught.value)
    assert not liberty.library_path(CORNER, tmp_path).exists()


def test_missing_table_raises(tmp_path):
    data = nand2_data()
    del data["outputs"]["Y"]["arcs"][0]["fall_transition"]
    with pytest.raises(KeyError) as caught:
        write(tmp_path, [data])
    print(f"missing fall_transition: KeyError {caught.value}")
