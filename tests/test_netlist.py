"""Netlist step tests."""

import os
import shutil
from pathlib import Path

import pytest

from conftest import project_build
from tallycheck import config, netlist

ROOT = Path(__file__).resolve().parents[1]
CELL = "tc_bdec3_1"
PORTS = "C0 C1 C2 CP D0 D1 D2 D3 D4 D5 D6 D7 VPWR VGND VPB VNB".split()
DEVICES = 39

# A missing tool fails the tests rather than passing them by
def require_xschem():
    assert shutil.which("xschem"), "xschem is not on PATH"
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT is not set"


@pytest.fixture(scope="module")
def decoder(tmp_path_factory):
    require_xschem()
    build = tmp_path_factory.mktemp("build")
    with project_build(build):
        target, count = netlist.netlist_cell(CELL)
    return target, count, target.read_text()


def devices_by_name(text):
    return {line.split()[0]: line.split() for line in netlist.device_lines(text)}


def test_subckt_and_ports(decoder):
    target, count, text = decoder
    assert target.name == f"{CELL}.spice"
    assert netlist.subckt_ports(text, CELL) == PORTS
    assert ".ends" in text.split()
    assert ".end" not in text.split()


def test_device_count(decoder):
    target, count, text = decoder
    assert count == DEVICES
    assert len(devices_by_name(text)) == DEVICES


def test_device_lines(decoder):
    target, count, text = decoder
    devices = devices_by_name(text)
    for words in devices.values():
        assert words[5] in ("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8")
        assert [word.split("=")[0] for word in words[6:]] == ["L", "W", "nf", "m"]

    # check the foot and one decode stack
    assert devices["XMNF"][1:] == "F CP VGND VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.52 nf=1 m=2".split()
    assert devices["XMN0_1"][1:5] == "D1 C0_N S1_1 VNB".split()
    assert devices["XMN1_1"][1:5] == "S1_1 C1 S2_1 VNB".split()
    assert devices["XMN2_1"][1:5] == "S2_1 C2 F VNB".split()
    assert devices["XMP7"][1:5] == "D7 CP VPWR VPB".split()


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
