"""Netlist step tests."""

import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from conftest import CELL_PORTS, project_build
from tallycheck import config, netlist

ROOT = Path(__file__).resolve().parents[1]
CELL = "tc_bdec3_1"
DEVICES = {"tc_bdec3_1": 70, "tc_and2b_1": 8}
STACK_MIN = 0.65
LITERAL_WIDTH = 0.42

# every device of tc_and2b_1: drain, gate, source and bulk, width and multiplier
AND2B_DEVICES = {
    "XMPI": ("A A_N VPWR VPB", 0.86, 1),
    "XMNI": ("A A_N VGND VNB", 0.65, 1),
    "XMPA": ("X_N A VPWR VPB", 0.86, 1),
    "XMPB": ("X_N B VPWR VPB", 0.86, 1),
    "XMNB": ("X_N B S1 VNB", 1.0, 1),
    "XMNA": ("S1 A VGND VNB", 1.0, 1),
    "XMPO": ("X X_N VPWR VPB", 1.13, 2),
    "XMNO": ("X X_N VGND VNB", 1.0, 1),
}

# A missing tool fails the tests rather than passing them by
def require_xschem():
    assert shutil.which("xschem"), "xschem is not on PATH"
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT is not set"


@pytest.fixture(scope="module")
def netlists(tmp_path_factory):
    require_xschem()
    build = tmp_path_factory.mktemp("build")
    results = {}
    with project_build(build):
        for cell in CELL_PORTS:
            target, count = netlist.netlist_cell(cell)
            results[cell] = target, count, target.read_text()
    return results


@pytest.fixture
def decoder(netlists):
    return netlists[CELL]


def devices_by_name(text):
    return {line.split()[0]: line.split() for line in netlist.device_lines(text)}


def size(words, name):
    return float(next(word for word in words if word.startswith(name + "=")).split("=")[1])


@pytest.mark.parametrize("cell", CELL_PORTS)
def test_subckt_and_ports(netlists, cell):
    target, count, text = netlists[cell]
    assert target.name == f"{cell}.spice"
    assert netlist.subckt_ports(text, cell) == CELL_PORTS[cell]
    assert ".ends" in text.split()
    assert ".end" not in text.split()


@pytest.mark.parametrize("cell", CELL_PORTS)
def test_device_count(netlists, cell):
    target, count, text = netlists[cell]
    assert count == DEVICES[cell]
    assert len(devices_by_name(text)) == DEVICES[cell]


@pytest.mark.parametrize("cell", CELL_PORTS)
def test_device_lines(netlists, cell):
    target, count, text = netlists[cell]
    for words in devices_by_name(text).values():
        assert words[5] in ("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8")
        assert [word.split("=")[0] for word in words[6:]] == ["L", "W", "nf", "m"]
        assert size(words, "L") == 0.15


def test_decoder_stack_order(decoder):
    target, count, text = decoder
    devices = devices_by_name(text)

    # check one stack from D2 down to VGND, in the layout's order
    assert devices["XMN0_2"][1:5] == "D2 C0 S2_1 VNB".split()
    assert devices["XMN2_2"][1:5] == "S2_1 C2 S2_2 VNB".split()
    assert devices["XMN1_2"][1:5] == "S2_2 C1_N S2_3 VNB".split()
    assert devices["XMNC_2"][1:5] == "S2_3 CP VGND VNB".split()
    assert devices["XMPC_7"][1:5] == "D7 CP VPWR VPB".split()


def test_every_line_decodes_its_weight(decoder):
    target, count, text = decoder
    devices = devices_by_name(text)
    for m in range(8):
        # the stack conducts exactly for the check part 7 - m
        code = 7 - m
        high = {f"C{bit}" if (code >> bit) & 1 else f"C{bit}_N" for bit in range(3)}
        stack = [words for name, words in devices.items() if name.startswith("XMN") and name.endswith(f"_{m}")]
        assert len(stack) == 4
        assert {words[2] for words in stack} == high | {"CP"}
        assert all(size(words, "W") >= STACK_MIN for words in stack)

        # three minimum literal pfets and the precharge pfet hold the line
        keepers = [words for name, words in devices.items() if name.startswith("XMP") and name.endswith(f"_{m}")]
        assert sorted(words[2] for words in keepers) == sorted(high | {"CP"})
        for words in keepers:
            assert words[1] == f"D{m}" and words[3] == "VPWR"
            if words[2] != "CP":
                assert size(words, "W") == LITERAL_WIDTH
        print(f"D{m}: stack {sorted(high)} with CP at the bottom")


def test_and2b_devices(netlists):
    target, count, text = netlists["tc_and2b_1"]
    devices = devices_by_name(text)
    assert sorted(devices) == sorted(AND2B_DEVICES)
    for name, (nets, width, mult) in AND2B_DEVICES.items():
        words = devices[name]
        assert words[1:5] == nets.split(), name
        assert size(words, "W") == width and size(words, "m") == mult, name
        print(f"{name}: {nets}, W {width} um, m {mult}")


@pytest.mark.parametrize("cell", CELL_PORTS)
def test_schematic_matches_its_writer(cell):
    result = subprocess.run([sys.executable, str(ROOT / "xschem" / f"{cell}.py"), "--check"],
                            capture_output=True, text=True)
    print(result.stdout.strip())
    assert result.returncode == 0


def test_missing_schematic(tmp_path, monkeypatch):
    monkeypatch.setenv("TALLYCHECK_ROOT", str(tmp_path))
    with pytest.raises(config.ConfigError, match="schematic not found"):
        netlist.netlist_cells([CELL])
    assert not (tmp_path / "build" / "schematic" / f"{CELL}.spice").exists()


@pytest.mark.parametrize("count, message", [
    (1, r"symbol not found for MNI0, see .*xschem\.log"),
    (-1, r"xschem exited 10, see .*xschem\.log"),
])
def test_missing_symbol(tmp_path, monkeypatch, count, message):
    require_xschem()
    schematic_dir = tmp_path / "xschem"
    schematic_dir.mkdir()
    shutil.copy(ROOT / "xschem" / "xschemrc", schematic_dir)

    # break the nfet symbol path
    # One missing device still netlists with exit 0, while every nfet missing fails xschem's undriven node check.
    text = (ROOT / "xschem" / f"{CELL}.sch").read_text()
    text = text.replace("sky130_fd_pr/nfet_01v8.sym", "sky130_fd_pr/nfet_01v8_missing.sym", count)
    (schematic_dir / f"{CELL}.sch").write_text(text)

    monkeypatch.setenv("TALLYCHECK_ROOT", str(tmp_path))
    with pytest.raises(config.ConfigError, match=message):
        netlist.netlist_cell(CELL)
    assert not (tmp_path / "build" / "schematic" / f"{CELL}.spice").exists()


@pytest.mark.parametrize("cell", CELL_PORTS)
def test_changed_schematic_is_refused(tmp_path, cell):
    writer = tmp_path / f"{cell}.py"
    shutil.copy(ROOT / "xschem" / f"{cell}.py", writer)
    shutil.copy(ROOT / "xschem" / "schematic.py", tmp_path)
    text = (ROOT / "xschem" / f"{cell}.sch").read_text()
    assert "W=1.13" in text
    (tmp_path / f"{cell}.sch").write_text(text.replace("W=1.13", "W=1.0", 1))
    result = subprocess.run([sys.executable, str(writer), "--check"], capture_output=True, text=True)
    print(result.stdout.strip())
    assert result.returncode == 1
    assert "differs from its writer's output" in result.stdout
