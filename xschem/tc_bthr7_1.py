#!/usr/bin/env python3
"""tc_bthr7_1 schematic writer"""

import argparse
import math
import re
import sys
import tomllib
from pathlib import Path

from schematic import device, header, port_pins, write

CELL = "tc_bthr7_1"
FOLDER = Path(__file__).parent
SIZES = FOLDER / f"{CELL}_sizes.toml"

PORTS = (
    [(f"X{bit}", "ipin") for bit in range(1, 8)]
    + [(f"D{m}", "ipin") for m in range(8)]
    + [("I", "ipin"), ("CP", "ipin"), ("Q", "opin")]
    + [("VPWR", "iopin"), ("VGND", "iopin"), ("VPB", "iopin"), ("VNB", "iopin")]
)

# keys of a device in the sizes file, and its terminals on the kit symbol
TERMINALS = {"drain": "D", "gate": "G", "source": "S", "bulk": "B"}
KEYS = {"kind", "w", "l", *TERMINALS}
OPTIONAL_KEYS = {"nf"}

NAME = re.compile(r"M[A-Za-z0-9_]*")
NET = re.compile(r"[A-Za-z][A-Za-z0-9_]*")

# ngspice takes a net called gnd for node 0
GROUND_ALIASES = {"GND"}

# device grid, xschem units
GRID_LEFT = 160
GRID_TOP = -560
COLUMN_PITCH = 260
ROW_PITCH = 140
GROUP_GAP = 60
ROW_LENGTH = 8

# symbol pin pitch and margin, xschem units
PIN_PITCH = 20
PIN_MARGIN = 30


class SizesError(Exception):
    pass


def positive(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value) and value > 0


def read_device(path, name, entry):
    """One device of the sizes file as kind, kit terminal nets, W, L and fingers."""
    where = f"{path}: device {name}"
    if not NAME.fullmatch(name):
        raise SizesError(f"{where}: name must start with M and hold only letters, digits and _")
    if not isinstance(entry, dict):
        raise SizesError(f"{where}: not a table")

    # check the keys
    missing = sorted(KEYS - entry.keys())
    if missing:
        raise SizesError(f"{where}: missing {', '.join(missing)}")
    unknown = sorted(entry.keys() - KEYS - OPTIONAL_KEYS)
    if unknown:
        raise SizesError(f"{where}: unknown key {', '.join(unknown)}")

    # check kind, nets and sizes
    if entry["kind"] not in ("pfet", "nfet"):
        raise SizesError(f"{where}: kind {entry['kind']!r} is neither pfet nor nfet")
    for key in TERMINALS:
        if not isinstance(entry[key], str) or not NET.fullmatch(entry[key]):
            raise SizesError(f"{where}: {key} {entry[key]!r} is not a net name")
    for key in ("w", "l"):
        if not positive(entry[key]):
            raise SizesError(f"{where}: {key} {entry[key]!r} is not a positive size")
    fingers = entry.get("nf", 1)
    if not isinstance(fingers, int) or isinstance(fingers, bool) or fingers < 1:
        raise SizesError(f"{where}: nf {fingers!r} is not a positive integer")

    nets = {TERMINALS[key]: entry[key] for key in TERMINALS}
    return {"kind": entry["kind"], "nets": nets, "w": entry["w"], "l": entry["l"], "nf": fingers}


def check_nets(path, devices):
    ports = [name for name, _ in PORTS]
    families = {name.rstrip("0123456789") for name in ports if name[-1].isdigit()}
    nets = {}
    for name, found in devices.items():
        for net in found["nets"].values():
            nets.setdefault(net, name)

    # refuse nets that would pass for a port or for ground
    for net, name in nets.items():
        upper = net.upper()
        family = upper.rstrip("0123456789")
        if net not in ports and (upper in ports or (family in families and family != upper)):
            raise SizesError(f"{path}: device {name}: net {net} is named like a port but is not one")
        if upper in GROUND_ALIASES:
            raise SizesError(f"{path}: device {name}: net {net} is the simulator's ground")

    # refuse nets that differ only in case, since SPICE joins them
    spellings = {}
    for net in nets:
        spellings.setdefault(net.upper(), []).append(net)
    for group in spellings.values():
        if len(group) > 1:
            raise SizesError(f"{path}: nets {' and '.join(group)} differ only in case")

    # refuse ports that no device connects
    unused = [port for port in ports if port not in nets]
    if unused:
        raise SizesError(f"{path}: no device connects port {', '.join(unused)}")


def read_sizes(path):
    """Devices of the sizes file by name, in the file's order."""
    try:
        with open(path, "rb") as handle:
            data = tomllib.load(handle)
    except FileNotFoundError:
        raise SizesError(f"{path}: sizes file not found") from None
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise SizesError(f"{path}: garbled, {error}") from None
    except OSError as error:
        raise SizesError(f"{path}: cannot be read, {error.strerror}") from None

    table = data.get("devices")
    if not isinstance(table, dict) or not table:
        raise SizesError(f"{path}: no [devices] table")
    devices = {name: read_device(path, name, entry) for name, entry in table.items()}
    check_nets(path, devices)
    return devices


def groups(devices):
    """Device names under the letters their names begin with, in the order of the sizes file."""
    found = {}
    for name in devices:
        found.setdefault(re.match(r"[A-Za-z]+", name)[0], []).append(name)
    return found


def schematic_lines(devices, sizes_name):
    title = f"{CELL} threshold module, generated by xschem/{CELL}.py from {sizes_name}"
    lines = header(title) + port_pins(PORTS)

    # place the groups side by side in bands, a group wider than a band in rows of its own
    band_top, column, band_rows = GRID_TOP, 0, 0
    for prefix, names in groups(devices).items():
        columns = min(len(names), ROW_LENGTH)
        if column and column + columns > ROW_LENGTH:
            band_top += ROW_PITCH * band_rows + GROUP_GAP
            column, band_rows = 0, 0
        left = GRID_LEFT + COLUMN_PITCH * column
        lines.append(f"T {{{prefix}}} {left - 40} {band_top - 80} 0 0 0.4 0.4 {{}}")
        for index, name in enumerate(names):
            row, offset = divmod(index, ROW_LENGTH)
            found = devices[name]
            lines += device(found["kind"], name, left + COLUMN_PITCH * offset, band_top + ROW_PITCH * row,
                            found["nets"], found["w"], length=found["l"], fingers=found["nf"])
        column += columns + 1
        band_rows = max(band_rows, math.ceil(len(names) / ROW_LENGTH))

    return lines


def symbol_lines(ports):
    """The symbol: inputs on the left, outputs on the right, VPWR and VPB above, VGND and VNB below."""
    left = [name for name, kind in ports if kind == "ipin"]
    right = [name for name, kind in ports if kind == "opin"]
    supplies = [name for name, kind in ports if kind == "iopin"]
    half = PIN_PITCH * (max(len(left), len(right)) - 1) // 2 + PIN_MARGIN

    # place every pin: its stub, its outer end and its label
    pins = []
    for name, kind in ports:
        if kind == "ipin":
            y = PIN_PITCH * left.index(name) - PIN_PITCH * (len(left) - 1) // 2
            pins.append((name, "in", (-120, y, -100, y), (-120, y), f"-95 {y - 4} 0 0 0.2 0.2 {{}}"))
        elif kind == "opin":
            y = PIN_PITCH * right.index(name) - PIN_PITCH * (len(right) - 1) // 2
            pins.append((name, "out", (100, y, 120, y), (120, y), f"95 {y - 4} 0 1 0.2 0.2 {{}}"))
        else:
            column, below = divmod(supplies.index(name), 2)
            x = -40 + 80 * column
            if below:
                pins.append((name, "inout", (x, half, x, half + 20), (x, half + 20),
                             f"{x} {half - 19} 0 0 0.2 0.2 {{hcenter=true}}"))
            else:
                pins.append((name, "inout", (x, -half - 20, x, -half), (x, -half - 20),
                             f"{x} {-half + 5} 0 0 0.2 0.2 {{hcenter=true}}"))

    lines = ["v {xschem version=3.4.5 file_version=1.2}", "G {}",
             'K {type=subcircuit\nformat="@name @pinlist @symname"\ntemplate="name=x1"\n}', "V {}", "S {}", "E {}"]

    # draw the box, the pin stubs, the pins and their labels in port order
    lines += [f"L 4 -100 {-half} 100 {-half} {{}}", f"L 4 -100 {half} 100 {half} {{}}",
              f"L 4 -100 {-half} -100 {half} {{}}", f"L 4 100 {-half} 100 {half} {{}}"]
    lines += [f"L 4 {x1} {y1} {x2} {y2} {{}}" for _, _, (x1, y1, x2, y2), _, _ in pins]
    lines += [f"B 5 {x - 2.5:g} {y - 2.5:g} {x + 2.5:g} {y + 2.5:g} {{name={name} dir={direction}}}"
              for name, direction, _, (x, y), _ in pins]
    lines += [f"T {{{name}}} {label}" for name, _, _, _, label in pins]
    lines += ["T {@symname} 0 -8 0 0 0.3 0.3 {hcenter=true}", f"T {{@name}} 105 {-half - 12} 0 0 0.2 0.2 {{}}"]
    return lines


def main():
    parser = argparse.ArgumentParser(description=f"Write {CELL}.sch and {CELL}.sym from the sizing study's sizes file.")
    parser.add_argument("sizes", nargs="?", type=Path, default=SIZES, help=f"default: xschem/{SIZES.name}")
    parser.add_argument("folder", nargs="?", type=Path, default=FOLDER, help="default: xschem")
    parser.add_argument("--check", action="store_true", help="only compare the files with the writer's output")
    args = parser.parse_args()

    # read the sizes
    try:
        devices = read_sizes(args.sizes)
    except SizesError as error:
        print(f"{CELL}: {error}", file=sys.stderr)
        return 1
    if not args.folder.is_dir():
        print(f"{CELL}: {args.folder}: output folder not found", file=sys.stderr)
        return 1

    # write or compare both views
    schematic = write(args.folder / f"{CELL}.sch", schematic_lines(devices, args.sizes.name), args.check)
    symbol = write(args.folder / f"{CELL}.sym", symbol_lines(PORTS), args.check)
    return max(schematic, symbol)


if __name__ == "__main__":
    raise SystemExit(main())
