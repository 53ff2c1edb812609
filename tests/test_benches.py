"""Bench deck tests on stand-in cells."""

import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
HOLD_DECK = ROOT / "benches" / "decoder_hold.sp"
VDD = 1.8
PORTS = "C0 C1 C2 CP D0 D1 D2 D3 D4 D5 D6 D7 VPWR VGND VPB VNB"


def stand_in(droops):
    """A decoder whose lines sit at exact levels: the selected line at 0 V,
    and line m below VPWR by droops[(code, m)] volts."""
    lines = [
        "* stand-in decoder for the decoder_hold bench test",
        f".subckt tc_bdec3_1 {PORTS}",
        "bcode code 0 v = (v(C0) > 0.5 * v(VPWR)) + 2 * (v(C1) > 0.5 * v(VPWR))"
        " + 4 * (v(C2) > 0.5 * v(VPWR))",
        "rcode code 0 1meg",
    ]
    for line in range(8):
        selected = 7 - line
        terms = " + ".join(
            f"((v(code) > {code - 0.5}) && (v(code) < {code + 0.5})) * {droop}"
            for (code, droop_line), droop in droops.items() if droop_line == line) or "0"
        lines.append(f"b{line} D{line} 0 v = ((v(code) > {selected - 0.5}) && (v(code) < {selected + 0.5}))"
                     f" ? 0 : v(VPWR) - ({terms})")
    lines.append(".ends")
    return "\n".join(lines) + "\n"


def run_hold(tmp_path, cell_text):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    deck_lines = HOLD_DECK.read_text().splitlines()
    body = [deck_lines[0], f".param vdd={VDD}"]
    if cell_text is not None:
        (tmp_path / "cell.spice").write_text(cell_text)
        body.append(".include cell.spice")
    deck = tmp_path / "hold.sp"
    deck.write_text("\n".join(body + deck_lines[1:]) + "\n")
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True,
                            text=True, stdin=subprocess.DEVNULL, timeout=120)
    figures = dict(re.findall(r"^(\w+) = (\S+)$", result.stdout, re.MULTILINE))
    print(f"decoder_hold on stand-in: {figures}")
    return result, figures


@pytest.mark.parametrize("droops, expected_mv, expected_code, expected_line", [
    ({(2, 3): 0.050, (2, 6): 0.020}, 50, 2, 3),
    ({(2, 3): 0.020, (2, 6): 0.050}, 50, 2, 6),
    ({(1, 0): 0.030, (6, 0): 0.040}, 40, 6, 0),
    ({(1, 0): 0.040, (6, 0): 0.030}, 40, 1, 0),
])
def test_lowest_unselected_line(tmp_path, droops, expected_mv, expected_code, expected_line):
    result, figures = run_hold(tmp_path, stand_in(droops))
    assert float(figures["droop_mv"]) == pytest.approx(expected_mv, abs=0.01)
    assert int(float(figures["worst_code"])) == expected_code
    assert int(float(figures["worst_line"])) == expected_line


def test_selected_line_is_not_counted(tmp_path):
    result, figures = run_hold(tmp_path, stand_in({}))
    assert float(figures["droop_mv"]) == pytest.approx(0, abs=0.01)


def test_missing_cell_fails(tmp_path):
    result, figures = run_hold(tmp_path, None)
    assert "droop_mv" not in figures
    assert re.search(r"error", result.stdout + result.stderr, re.IGNORECASE)


def test_garbled_cell_fails(tmp_path):
    text = stand_in({}).replace(f".subckt tc_bdec3_1 {PORTS}", ".subckt tc_bdec3_1 C0 C1 C2 CP")
    result, figures = run_hold(tmp_path, text)
    assert "droop_mv" not in figures
