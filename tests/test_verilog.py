"""Verilog model writer tests."""

import shutil
import subprocess
from pathlib import Path

import pytest

from tallycheck import cells, liberty, libread, verilog

CASES = Path(__file__).resolve().parent / "cases" / "verilog"
CASE = CASES / "nandb.lib"
CELL = "tc_nandb_1"
DECODER = "tc_bdec3_1"
CORNER = {"name": "tt_025C_1v80", "temp": 25, "vdd": 1.8}
SIMULATION_TIMEOUT = 60

needs_iverilog = pytest.mark.skipif(
    shutil.which("iverilog") is None or shutil.which("vvp") is None,
    reason="iverilog or vvp is not on PATH, so the models cannot be compiled and simulated")

# Exercise every decoder output over all 16 input states, then time the CP
# to D0 path with the check bits at 111, where cell_fall is 0.074 ns and
# cell_rise is 0.148 ns.
DECODER_BENCH = """\
`timescale 1ns / 1ps
`default_nettype none

module bench;
    reg [2:0] check = 3'b000;
    reg enable = 1'b0;
    reg [7:0] expected;
    wire [7:0] decoded;
    integer state;
    integer errors = 0;

    tc_bdec3_1 decoder (
        .C0(check[0]), .C1(check[1]), .C2(check[2]), .CP(enable),
        .D0(decoded[0]), .D1(decoded[1]), .D2(decoded[2]), .D3(decoded[3]),
        .D4(decoded[4]), .D5(decoded[5]), .D6(decoded[6]), .D7(decoded[7])
    );

    task report(input [8*40:1] text);
        begin
            $display("FAIL at %.3f ns: %0s", $realtime, text);
            errors = errors + 1;
        end
    endtask

    initial begin
        // sweep the inputs
        for (state = 0; state < 16; state = state + 1) begin
            {enable, check} = state[3:0];
            #1;
            expected = enable ? ~(8'b1 << (3'd7 - check)) : 8'hff;
            if (decoded !== expected)
                report("decoded outputs");
            if ((decoded[0] === 1'b0) != (enable && check == 3'b111))
                report("D0 low in the wrong state");
        end

        // time the CP to D0 path
        check = 3'b111;
        enable = 1'b0;
        #10 enable = 1'b1;
        #0.073 if (decoded[0] !== 1'b1) report("D0 fell before cell_fall");
        #0.002 if (decoded[0] !== 1'b0) report("D0 not low after cell_fall");
        #9.925 enable = 1'b0;
        #0.147 if (decoded[0] !== 1'b0) report("D0 rose before cell_rise");
        #0.002 if (decoded[0] !== 1'b1) report("D0 not high after cell_rise");

        if (errors == 0)
            $display("bench passed");
        $finish;
    end
endmodule
"""

CASE_BENCH = """\
`timescale 1ns / 1ps
`default_nettype none

module bench;
    reg a = 1'b0;
    reg b = 1'b0;
    wire y;

    tc_nandb_1 gate (.A(a), .B(b), .Y(y));

    initial begin
        #1 a = 1'b1;
        #1 if (y !== 1'b0) $display("FAIL: Y not low for A=1 B=0");
        b = 1'b1;
        #3 if (y !== 1'b1) $display("FAIL: Y not high for A=1 B=1");
        $display("bench passed");
        $finish;
    end
endmodule
"""


def garble(tmp_path, *changes):
    """Copy the case with each (old, new) or (old, new, after) change made once."""
    text = CASE.read_text()
    for change in changes:
        old, new = change[:2]
        start = text.index(change[2]) + len(change[2]) if len(change) > 2 else 0
        position = text.index(old, start)
        text = text[:position] + new + text[position + len(old):]
    path = tmp_path / "garbled.lib"
    path.write_text(text)
    return path


def line_of(path, fragment, after=None):
    text = path.read_text()
    start = text.index(after) + len(after) if after else 0
    return text[:text.index(fragment, start)].count("\n") + 1


def specify_lines(text):
    lines = text.splitlines()
    start, end = lines.index("    specify"), lines.index("    endspecify")
    return [line.strip() for line in lines[start + 1:end]]


def model(point=(2, 2), path=CASE):
    library = libread.read_library(path)
    return verilog.model_text(library, library.cells[0], point)


def decoder_library(folder):
    """A decoder library from the liberty step with made-up delay tables."""
    cell = cells.LIBRARY_CELLS[DECODER]
    flat = [[0.001] * len(cell.loads) for _ in cell.transitions]
    rise = [[0.1 + 0.02 * row + 0.004 * column for column in range(len(cell.loads))]
            for row in range(len(cell.transitions))]
    fall = [[0.05 + 0.01 * row + 0.002 * column for column in range(len(cell.loads))]
            for row in range(len(cell.transitions))]
    outputs = {}
    for pin, function in cell.functions.items():
        arcs = [{"related_pin": arc.related_pin, "timing_sense": arc.timing_sense,
                 "index_1": cell.transitions, "index_2": cell.loads,
                 "rise_power": flat, "fall_power": flat, "cell_rise": rise, "cell_fall": fall,
                 "rise_transition": flat, "fall_transition": flat}
                for arc in cell.arcs() if arc.pin == pin]
        outputs[pin] = {"function": function, "max_capacitance": cell.loads[-1], "arcs": arcs}
    capacitance = {"capacitance": 0.002, "rise_capacitance": 0.002, "fall_capacitance": 0.002}
    data = {"name": DECODER, "area": 87.912, "leakage": {"default": 1.0, "states": []},
            "inputs": {name: capacitance for name in cell.inputs}, "outputs": outputs}
    path = liberty.library_path(CORNER, folder)
    return liberty.write_library(path, liberty.library_name(CORNER), CORNER, [data], "tallycheck tests")


def run(command, folder):
    print("running", " ".join(command))
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=SIMULATION_TIMEOUT)
    assert result.returncode == 0, result.stdout + result.stderr
    return result.stdout


# read the library

def test_reads_pins_and_arcs():
    library = libread.read_library(CASE)
    assert library.name == "tallycheck__case"
    [cell] = library.cells
    assert cell.name == CELL
    assert cell.inputs == ["A", "B"]
    assert cell.outputs == {"Y": "!(A&B')"}
    assert cell.supplies == ["VPWR", "VGND", "VPB", "VNB"]
    assert [(arc.related_pin, arc.pin, arc.timing_sense, arc.when) for arc in cell.arcs] == [
        ("A", "Y", "negative_unate", "!B"), ("B", "Y", "positive_unate", None)]
    table = cell.arcs[0].tables["cell_rise"]
    assert table.index_1 == [0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64]
    assert table.index_2 == [0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064]
    assert table.values[2][2] == 0.3307
    assert cell.arcs[1].tables["fall_transition"].values[6][0] == 8.71


def test_reads_the_liberty_step_output(tmp_path):
    library = libread.read_library(decoder_library(tmp_path))
    [cell] = library.cells
    source = cells.LIBRARY_CELLS[DECODER]
    print(f"{DECODER}: {len(cell.arcs)} arcs read back")
    assert cell.inputs == list(source.inputs)
    assert cell.outputs == source.functions
    assert [(arc.related_pin, arc.pin, arc.timing_sense) for arc in cell.arcs] == [
        (arc.related_pin, arc.pin, arc.timing_sense) for arc in source.arcs()]


def test_missing_file_raises():
    with pytest.raises(libread.LibertyReadError, match="not found") as caught:
        libread.read_library(CASES / "missing.lib")
    assert caught.value.path == CASES / "missing.lib"


# Arc A's timing group follows both internal_power groups, and arc B's is the
# only one with a positive_unate sense.
ARC_A = "timing ()"
ARC_B = 'timing_sense : "positive_unate"'

GARBLED = {
    "no closing brace": ([("\n}\n", "\n")], 'library ("tallycheck__case")', "no closing brace"),
    "extra closing brace": ([("\n}\n", "\n}\n} /* extra */\n")], "} /* extra */", "without an open group"),
    "missing row": ([('"0.3107, 0.3207, 0.3307, 0.3407, 0.3507, 0.3607, 0.3707", \\\n', "")],
                    'values ("0.1107', "6 rows for 7 index_1"),
    "short row": ([("0.3307, 0.3407", "0.3307")], "0.3307", "row 3 has 6 entries for 7"),
    "letter in a value": ([("0.3307", "0.33o7")], "0.33o7", "'0.33o7' is not a number"),
    "nan in a value": ([("0.3307", "nan")], '"0.3107, 0.3207, nan', "'nan' is not a number"),
    "letter in an index": ([("0.04", "0.O4", "cell_rise")], "0.O4", "'0.O4' is not a number"),
    "pin twice": ([('pin ("B")', 'pin ("A")')], ('pin ("A")', 'pin ("A")'), "pin tc_nandb_1/A appears twice"),
    "no function": ([("function : \"!(A&B')\" ;\n", "")], 'pin ("Y")', "has no function"),
    "garbled function": ([("!(A&B')", "!(A&B'")], "!(A&B'", "unbalanced parentheses"),
    "unknown group in timing": ([('        cell_rise ("delay_7_7") {',
                                  '        ocv_sigma_cell_rise ("delay_7_7") {\n        }\n'
                                  '        cell_rise ("delay_7_7") {')],
                                "ocv_sigma_cell_rise", "unknown group ocv_sigma_cell_rise"),
    "renamed table": ([("fall_transition", "fall_slew", ARC_B)], 'fall_slew ("delay_7_7")',
                      "unknown group fall_slew"),
    "sequential arc": ([('"combinational"', '"rising_edge"')], '"rising_edge"', "timing_type rising_edge"),
    "related pin not an input": ([('related_pin : "B"', 'related_pin : "Q"', ARC_A)], 'related_pin : "Q"',
                                 "related_pin Q is not an input"),
    "when not on inputs": ([('when : "!B"', 'when : "!Q"', ARC_A)], ("when", ARC_A), "uses Q, not an input"),
    "open string": ([('related_pin : "A" ;', 'related_pin : "A ;', ARC_A)], 'related_pin : "A ;',
                    "not closed"),
    "open comment": ([("do not edit */", "do not edit")], "/*", "comment is not closed"),
    "second top group": ([("\n}\n", '\n}\ncell ("tc_extra_1") {\n}\n')], 'cell ("tc_extra_1")',
                         "exactly one library group"),
    "no direction": ([('direction : "input" ;\n      ', "")], 'pin ("A")', "has no direction"),
    "inout pin": ([('"input"', '"inout"')], '"inout"', "direction inout is not supported"),
    "no output pin": ([('"output"', '"input"')], 'cell ("tc_nandb_1")', "has no output pin"),
    "three-state output": ([("max_capacitance", 'three_state : "B" ;\n      max_capacitance')], "three_state",
                           "three_state is not supported"),
    "flip-flop": ([('    pin ("A")', '    ff ("IQ", "IQN") {\n    }\n    pin ("A")')], 'ff ("IQ"',
                  "ff groups are not supported"),
    "unknown attribute in timing": ([('timing_type : "combinational" ;', 'mode ("test", "scan") ;')],
                                    'mode ("test"', "unknown attribute mode"),
    "table twice": ([('fall_transition ("delay_7_7")', 'rise_transition ("copy")', ARC_B)],
                    'rise_transition ("copy")', "rise_transition given twice"),
}


@pytest.mark.parametrize("name", GARBLED)
def test_garbled_library_raises(tmp_path, name):
    changes, fragment, message = GARBLED[name]
    path = garble(tmp_path, *changes)
    with pytest.raises(libread.LibertyReadError) as caught:
        libread.read_library(path)
    print(f"{name}: {caught.value}")
    assert message in str(caught.value)
    assert caught.value.path == path
    fragment, after = fragment if isinstance(fragment, tuple) else (fragment, None)
    assert caught.value.line == line_of(path, fragment, after)


def test_missing_table_raises(tmp_path):
    text = CASE.read_text()
    start = text.index('        fall_transition ("delay_7_7") {', text.index(ARC_B))
    end = text.index("        }\n", start) + len("        }\n")
    path = tmp_path / "garbled.lib"
    path.write_text(text[:start] + text[end:])
    with pytest.raises(libread.LibertyReadError, match="has no fall_transition table") as caught:
        libread.read_library(path)
    print(caught.value)
    assert caught.value.line == line_of(path, "timing ()", ARC_A)


# translate the functions

@pytest.mark.parametrize("function, expected", [
    ("!A", "~A"),
    ("A'", "~A"),
    ("!(A&B)", "~(A & B)"),
    ("(A|B)'", "~(A | B)"),
    ("A^B", "A ^ B"),
    ("!(CP&!C0&C1&C2)", "~(CP & ~C0 & C1 & C2)"),
    ("(A&B)|(A&C)|(B&C)", "(A & B) | (A & C) | (B & C)"),
    ("A&B^C", "A & (B ^ C)"),
    ("A^B&C", "(A ^ B) & C"),
    ("!A'", "~~A"),
    ("1", "1'b1"),
])
def test_function_translation(function, expected):
    assert verilog.expression(function) == expected


@pytest.mark.parametrize("function", ["", "A&", "(A|B", "A|B)", "A B", "A+B", "!"])
def test_garbled_function_raises(function):
    with pytest.raises(libread.LibertyReadError):
        verilog.expression(function)


# write the model text

def test_specify_at_the_default_point():
    text = model()
    print(text)

    # Row 3, column 3 of the case tables: A to Y rises in 0.3307 ns and falls
    # in 0.3352 ns, B to Y rises in 1.331 ns and falls in 2.3396 ns.
    assert specify_lines(text) == [
        "if (~B) (A => Y) = (0.331, 0.335);",
        "(B => Y) = (1.331, 2.340);",
    ]
    assert "    assign Y = ~(A & ~B);" in text.splitlines()


def test_specify_at_the_grid_corners():
    # row 1, column 1 and row 7, column 7
    assert specify_lines(model((0, 0))) == ["if (~B) (A => Y) = (0.111, 0.115);", "(B => Y) = (1.111, 2.120);"]
    assert specify_lines(model((6, 6))) == ["if (~B) (A => Y) = (0.771, 0.775);", "(B => Y) = (1.771, 2.780);"]
    assert specify_lines(model((6, 0)))[1] == "(B => Y) = (1.711, 2.720);"


def test_header_and_ports():
    lines = model().splitlines()
    assert lines[0] == f"// {CELL} model with path delays"
    assert "tallycheck models step" in lines[1] and "tallycheck__case." in lines[1]
    assert "cell_rise and cell_fall at input transition 0.04 ns and load 0.004 pF" in lines[2]
    assert "Do not edit" in lines[3]
    assert lines[4:6] == ["`timescale 1ns / 1ps", "`default_nettype none"]
    start = lines.index(f"module {CELL} (")
    assert lines[start + 1:start + 13] == [
        "    input  wire A,", "    input  wire B,", "    output wire Y",
        "`ifdef USE_POWER_PINS", "    ,",
        "    inout  wire VPWR,", "    inout  wire VGND,", "    inout  wire VPB,", "    inout  wire VNB",
        "`endif", ");", ""]
    assert lines[-1] == "`default_nettype wire"


@pytest.mark.parametrize("point", [(7, 2), (2, 7), (-1, 2), (2, -1), (2,), (2, 2, 2), (2.0, 2), (True, 2)])
def test_point_outside_the_grid_raises(point):
    with pytest.raises(verilog.ModelError):
        model(point)


def test_negative_delay_raises(tmp_path):
    assert "(0.000, 0.335)" in model(path=garble(tmp_path, ("0.3307", "-0")))
    with pytest.raises(verilog.ModelError, match="negative delay"):
        model(path=garble(tmp_path, ("0.3307", "-0.0001")))


def test_tables_on_different_grids_raise(tmp_path):
    path = garble(tmp_path, ("0.004,", "0.005,", ARC_B))
    with pytest.raises(verilog.ModelError, match="different grids"):
        model(path=path)


def test_second_arc_on_one_path_raises(tmp_path):
    path = garble(tmp_path, ('        when : "!B" ;\n        sdf_cond : "!B" ;\n', ""),
                  ('related_pin : "B"', 'related_pin : "A"', ARC_A))
    with pytest.raises(verilog.ModelError, match="second arc from A to Y"):
        model(path=path)


# write the files

def test_writing_twice_gives_the_same_bytes(tmp_path):
    first = verilog.write_models(CASE, tmp_path / "first")
    second = verilog.write_models(CASE, tmp_path / "second")
    assert [path.name for path in first] == [f"{CELL}.v"]
    assert first[0].read_bytes() == second[0].read_bytes()
    again = verilog.write_models(CASE, tmp_path / "first")
    assert again[0].read_bytes() == second[0].read_bytes()
    text = first[0].read_text()
    assert str(tmp_path) not in text and str(CASES) not in text


def test_garbled_library_writes_nothing(tmp_path):
    path = garble(tmp_path, ("0.3307", "0.33o7"))
    with pytest.raises(libread.LibertyReadError):
        verilog.write_models(path, tmp_path / "models")
    assert not (tmp_path / "models").exists()


def simulate(path, bench, folder):
    """Compile the model with and without the supply ports, then run the bench on it."""
    (folder / "bench.v").write_text(bench)
    run(["iverilog", "-g2012", "-DUSE_POWER_PINS", "-o", "powered.vvp", path.name], folder)
    run(["iverilog", "-g2012", "-gspecify", "-o", "bench.vvp", "bench.v", path.name], folder)
    output = run(["vvp", "-n", "bench.vvp"], folder)
    print(output)
    assert "FAIL" not in output
    assert "bench passed" in output


@needs_iverilog
def test_decoder_model_simulates(tmp_path):
    [path] = verilog.write_models(decoder_library(tmp_path), tmp_path)
    assert specify_lines(path.read_text())[3] == "(CP => D0) = (0.148, 0.074);"
    simulate(path, DECODER_BENCH, tmp_path)


@needs_iverilog
def test_case_model_with_a_condition_simulates(tmp_path):
    [path] = verilog.write_models(CASE, tmp_path)
    simulate(path, CASE_BENCH, tmp_path)
