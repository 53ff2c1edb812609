"""Shared parts of the schematic writers"""

import sys

# gate length unless the writer gives one, um
LENGTH = 0.15

# terminal offsets of the kit symbols, from the symbol origin
TERMINALS = {
    "nfet": {"D": (20, -30), "G": (-20, 0), "S": (20, 30), "B": (20, 0)},
    "pfet": {"S": (20, -30), "G": (-20, 0), "D": (20, 30), "B": (20, 0)},
}


def header(title):
    lines = ["v {xschem version=3.4.5 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]
    lines.append(f"T {{{title}}} 40 -1000 0 0 0.6 0.6 {{}}")
    return lines


def port_pins(ports):
    """Port symbols in columns of four, in port order."""
    lines = []
    for index, (name, kind) in enumerate(ports):
        column, row = divmod(index, 4)
        lines.append(f"C {{devices/{kind}.sym}} {120 + 160 * column} {-900 + 40 * row} 0 0 "
                     f"{{name=p{index + 1} lab={name}}}")
    return lines


def device(kind, name, x, y, nets, width, mult=1, length=LENGTH, fingers=1):
    lines = []

    # label every terminal through a short wire
    for terminal, net in nets.items():
        dx, dy = TERMINALS[kind][terminal]
        px, py = x + dx, y + dy
        step = -30 if terminal == "G" else 30
        lines.append(f"N {px} {py} {px + step} {py} {{lab={net}}}")
        lines.append(f"C {{devices/lab_pin.sym}} {px + step} {py} {0 if step < 0 else 2} 0 "
                     f"{{name=l_{name}_{terminal} sig_type=std_logic lab={net}}}")

    lines.append(f"C {{sky130_fd_pr/{kind}_01v8.sym}} {x} {y} 0 0 {{name={name}")
    lines += [
        f"L={length}",
        f"W={width}",
        f"nf={fingers}",
        f"mult={mult}",
        "ad=\"'int((nf+1)/2) * W/nf * 0.29'\"",
        "pd=\"'2*int((nf+1)/2) * (W/nf + 0.29)'\"",
        "as=\"'int((nf+2)/2) * W/nf * 0.29'\"",
        "ps=\"'2*int((nf+2)/2) * (W/nf + 0.29)'\"",
        "nrd=\"'0.29 / W'\" nrs=\"'0.29 / W'\"",
        "sa=0 sb=0 sd=0",
        f"model={kind}_01v8",
        "spiceprefix=X",
        "}",
    ]
    return lines


def write(schematic, lines, check=None):
    """Write the schematic, or with --check only compare it with the file."""
    text = "\n".join(lines) + "\n"
    if check is None:
        check = sys.argv[1:] == ["--check"]
    if check:
        if not schematic.is_file():
            print(f"{schematic} not found")
            return 1
        if schematic.read_text() != text:
            print(f"{schematic} differs from its writer's output")
            return 1
        return 0
    schematic.write_text(text)
    print(f"wrote {schematic}")
    return 0
