"""Threshold module schematic writer tests."""

import os
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

from tallycheck import netlist

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
CELL = "tc_bthr7_1"
WRITER = ROOT / "xschem" / f"{CELL}.py"
SIZES_CP = CASES / f"{CELL}_sizes_cp.toml"

# ports in the symbol's order, with the netlist's direction of each
PORTS = [f"X{bit}" for bit in range(1, 8)] + [f"D{m}" for m in range(8)] + ["I", "CP", "Q", "VPWR", "VGND", "VPB", "VNB"]
DIRECTIONS = {**{port: "I" for port in PORTS[:17]}, "Q": "O", **{port: "B" for port in PORTS[18:]}}

# fingers given to some devices of the CP sizes
FINGERS = {"MPT": 2, "MPB": 2, "MNM0": 3, "MNM1": 3}


def require_xschem():
    assert shutil.which("xschem"), "xschem is not on PATH"
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT is not set"


def run_writer(*args):
    result = subprocess.run([sys.executable, str(WRITER), *map(str, args)], capture_output=True, text=True,
                            stdin=subprocess.DEVNULL, timeout=60)
    print((result.stdout + result.stderr).strip())
    return result


def changed_sizes(tmp_path, change):
    """The CP sizes with every text that change maps replaced, as a file of the test's own."""
    text = SIZES_CP.read_text()
    for old, new in change.items():
        assert old in text, old
        text = text.replace(old, new)
    path = tmp_path / "sizes.toml"
    path.write_text(text)
    return path


def with_fingers(tmp_path):
    lines = []
    for line in SIZES_CP.read_text().splitlines():
        name = line.split(" = ", 1)[0]
        if name in FINGERS:
            assert line.endswith(" }")
            line = f"{line[:-2]}, nf = {FINGERS[name]} }}"
        lines.append(line)
    path = tmp_path / "sizes_nf.toml"
    path.write_text("\n".join(lines) + "\n")
    return path


def expected_devices(sizes):
    """Every device of a sizes file as the netlist should give it, under its netlist name."""
    with open(sizes, "rb") as handle:
        table = tomllib.load(handle)["devices"]
    return {f"X{name}": {"model": f"sky130_fd_pr__{entry['kind']}_01v8",
                         "nets": [entry["drain"], entry["gate"], entry["source"], entry["bulk"]],
                         "L": float(entry["l"]), "W": float(entry["w"]), "nf": entry.get("nf", 1), "m": 1}
            for name, entry in table.items()}


def netlist_devices(text):
    found = {}
    for line in netlist.device_lines(text):
        words = line.split()
        parameters = dict(word.split("=", 1) for word in words[6:])
        assert sorted(parameters) == ["L", "W", "m", "nf"], line
        found[words[0]] = {"model": words[5], "nets": words[1:5], "L": float(parameters["L"]),
                           "W": float(parameters["W"]), "nf": int(parameters["nf"]), "m": int(parameters["m"])}
    return found


@pytest.fixture
def netlist_of(tmp_path, monkeypatch):
    """Write the views from a sizes file into a project root of the test's own and netlist them there."""
    require_xschem()
    root = tmp_path / "root"
    (root / "xschem").mkdir(parents=True)
    shutil.copy(ROOT / "xschem" / "xschemrc", root / "xschem")

    # Batch runs need $HOME/.xschem, so give them a home of the test's own.
    home = tmp_path / "home"
    (home / ".xschem").mkdir(parents=True)
    monkeypatch.setenv("HOME", str(home))
    monkeypatch.setenv("TALLYCHECK_ROOT", str(root))

    def run(sizes):
        result = run_writer(sizes, root / "xschem")
        assert result.returncode == 0
        target, count = netlist.netlist_cell(CELL)
        print(f"netlist {target.name}: {count} devices")
        return root, target.read_text()

    return run


# the netlist against the sizes

@pytest.mark.parametrize("fingers", [False, True], ids=["cp", "cp_nf"])
def test_netlist_holds_every_device_of_the_sizes(netlist_of, tmp_path, fingers):
    sizes = with_fingers(tmp_path) if fingers else SIZES_CP
    root, text = netlist_of(sizes)
    expected = expected_devices(sizes)
    found = netlist_devices(text)

    # no device missing, none extra
    missing = sorted(expected.keys() - found.keys())
    extra = sorted(found.keys() - expected.keys())
    assert not missing, f"missing from the netlist: {' '.join(missing)}"
    assert not extra, f"not in {sizes.name}: {' '.join(extra)}"

    # kind, nets and sizes device for device
    for name, device in expected.items():
        assert found[name] == device, name
    print(f"{len(expected)} devices of {sizes.name} match the netlist, "
          f"{sum(device['nf'] > 1 for device in expected.values())} with fingers")


def test_ports_in_the_symbol_order(netlist_of):
    root, text = netlist_of(SIZES_CP)
    assert netlist.subckt_ports(text, CELL) == PORTS
    info = next(line for line in text.splitlines() if line.startswith("*.PININFO"))
    assert dict(word.split(":") for word in info.split()[1:]) == DIRECTIONS

    # the symbol's pins, which set the .subckt order, with their directions
    symbol = (root / "xschem" / f"{CELL}.sym").read_text()
    pins = re.findall(r"^B 5 .*\{name=(\S+) dir=(\S+)\}$", symbol, re.MULTILINE)
    assert [name for name, _ in pins] == PORTS
    letters = {"in": "I", "out": "O", "inout": "B"}
    assert {name: letters[direction] for name, direction in pins} == DIRECTIONS
    print(f"{len(PORTS)} ports in order: {' '.join(PORTS)}")


def test_devices_on_distinct_grid_points(tmp_path):
    assert run_writer(SIZES_CP, tmp_path).returncode == 0
    text = (tmp_path / f"{CELL}.sch").read_text()
    places = re.findall(r"^C \{sky130_fd_pr/\w+\.sym\} (-?\d+) (-?\d+) 0 0 \{name=(\w+)$", text, re.MULTILINE)
    assert len(places) == len(expected_devices(SIZES_CP))
    assert len({(x, y) for x, y, _ in places}) == len(places)
    print(f"{len(places)} devices on {len({y for _, y, _ in places})} rows")


def test_check_compares_with_the_writers_output(tmp_path):
    assert run_writer(SIZES_CP, tmp_path).returncode == 0
    assert run_writer("--check", SIZES_CP, tmp_path).returncode == 0

    # change one width
    schematic = tmp_path / f"{CELL}.sch"
    schematic.write_text(schematic.read_text().replace("W=0.42", "W=0.5", 1))
    result = run_writer("--check", SIZES_CP, tmp_path)
    assert result.returncode == 1
    assert "differs from its writer's output" in result.stdout


def test_committed_sizes():
    """A committed schematic must be its writer's output; without one, the committed sizes must be refused."""
    result = run_writer("--check")
    if (ROOT / "xschem" / f"{CELL}.sch").exists():
        assert result.returncode == 0
        return
    assert result.returncode != 0
    assert "no device connects port" in result.stderr, f"write and commit xschem/{CELL}.sch and .sym"


# refused sizes

REFUSED = {
    "w_zero": ({'MPQ = { kind = "pfet", drain = "Q", gate = "CMP", source = "VPWR", bulk = "VPB", w = 1,':
                'MPQ = { kind = "pfet", drain = "Q", gate = "CMP", source = "VPWR", bulk = "VPB", w = 0,'},
               "device MPQ: w 0 is not a positive size"),
    "l_negative": ({"w = 1, l = 2 }": "w = 1, l = -2 }"}, "device MNM0: l -2 is not a positive size"),
    "nf_zero": ({"w = 1, l = 2 }": "w = 1, l = 2, nf = 0 }"}, "device MNM0: nf 0 is not a positive integer"),
    "nf_fraction": ({"w = 1, l = 2 }": "w = 1, l = 2, nf = 1.5 }"}, "device MNM0: nf 1.5 is not a positive integer"),
    "no_bulk": ({', bulk = "VNB", w = 0.65': ", w = 0.65"}, "device MND0: missing bulk"),
    "unknown_key": ({"w = 1, l = 2 }": "w = 1, l = 2, fingers = 2 }"}, "device MNM0: unknown key fingers"),
    "kind": ({'MNQ = { kind = "nfet"': 'MNQ = { kind = "nmos"'}, "device MNQ: kind 'nmos' is neither"),
    "port_like": ({'gate = "X7"': 'gate = "X8"'}, "device MNX7: net X8 is named like a port but is not one"),
    "port_case": ({'drain = "Q", gate = "CMP", source = "VGND"': 'drain = "q", gate = "CMP", source = "VGND"'},
                  "device MNQ: net q is named like a port but is not one"),
    "cp_unused": ({'gate = "CP"': 'gate = "VPWR"'}, "no device connects port CP"),
    "ground": ({'"BIAS"': '"gnd"'}, "device MNB: net gnd is the simulator's ground"),
    "case": ({'"TAIL"': '"Tail"', 'drain = "Tail"': 'drain = "TAIL"'}, "nets TAIL and Tail differ only in case"),
    "name": ({"MNQ = {": "NQ = {"}, "device NQ: name must start with M"),
    "no_devices": ({"[devices]": "[parts]"}, "no [devices] table"),
}


@pytest.mark.parametrize("case", REFUSED)
def test_bad_sizes_are_refused(tmp_path, case):
    change, message = REFUSED[case]
    sizes = changed_sizes(tmp_path, change)
    output = tmp_path / "views"
    output.mkdir()
    result = run_writer(sizes, output)
    assert result.returncode != 0
    assert message in result.stderr
    assert not any(output.iterdir())


def test_missing_sizes_are_refused(tmp_path):
    result = run_writer(tmp_path / "none.toml", tmp_path)
    assert result.returncode != 0
    assert "none.toml: sizes file not found" in result.stderr
    assert not list(tmp_path.glob(f"{CELL}.*"))


@pytest.mark.parametrize("text", [
    "[devices]\nMPQ = { kind = \"pfet\", drain = \"Q\"\n",
    "[devices\n",
    "\xff\xfe not text",
], ids=["open_table", "open_header", "binary"])
def test_garbled_sizes_are_refused(tmp_path, text):
    sizes = tmp_path / "sizes.toml"
    sizes.write_bytes(text.encode("latin-1"))
    result = run_writer(sizes, tmp_path)
    assert result.returncode != 0
    assert "sizes.toml: garbled" in result.stderr
    assert not list(tmp_path.glob(f"{CELL}.*"))
