"""Cell netlists from xschem."""

import os
import shutil
import subprocess
from pathlib import Path

from tallycheck import config

PDK = "sky130A"
SCHEMATIC_DIR = Path("xschem")
RCFILE = SCHEMATIC_DIR / "xschemrc"
TIMEOUT = 120

# LVS netlist settings
# top_is_subckt wraps the cell in .subckt with the symbol's pin order and drops .end, so the file can be included.
# lvs_netlist picks the kit's lvs_format, which gives bare L, W, nf and m parameters for netgen.
# spiceprefix keeps the X that calls the kit's transistor subcircuits.
# undo_type memory keeps runs that start together from sharing undo files.
SETTINGS = "set lvs_netlist 1; set top_is_subckt 1; set spiceprefix 1; set undo_type memory"


def output_dir():
    return config.build_dir() / "schematic"


def check_kit():
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise config.ConfigError("PDK_ROOT is not set")
    path = Path(pdk_root) / PDK / "libs.tech" / "xschem" / "xschemrc"
    if not path.is_file():
        raise config.ConfigError(f"{path}: kit xschemrc not found")


def subckt_ports(text, cell):
    ports = None
    for line in text.splitlines():
        words = line.split()
        if ports is not None:
            if not words or words[0] != "+":
                return ports
            ports += words[1:]
        elif len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == cell:
            ports = words[2:]
    return ports


def device_lines(text):
    return [line for line in text.splitlines() if line[:1].upper() in ("X", "M")]


def netlist_cell(cell):
    root = config.root()
    schematic = root / SCHEMATIC_DIR / f"{cell}.sch"
    if not schematic.is_file():
        raise config.ConfigError(f"{schematic}: schematic not found")
    rcfile = root / RCFILE
    if not rcfile.is_file():
        raise config.ConfigError(f"{rcfile}: project xschemrc not found")
    check_kit()

    # make the run folder
    run_dir = output_dir() / "run" / cell
    if run_dir.exists():
        shutil.rmtree(run_dir)
    run_dir.mkdir(parents=True)
    log = run_dir / "xschem.log"
    netlist = run_dir / f"{cell}.spice"

    # run xschem in batch
    # Batch runs that start together can exit 1 with no netlist when $HOME/.xschem is missing, so make it first.
    Path.home().joinpath(".xschem").mkdir(parents=True, exist_ok=True)
    command = [
        "xschem", "-n", "-s", "-q", "-x", "-r",
        "--rcfile", str(rcfile),
        "--tcl", SETTINGS,
        "-o", str(run_dir),
        "-N", netlist.name,
        str(schematic),
    ]
    environment = dict(os.environ, PDK=PDK)
    try:
        with open(log, "w") as handle:
            result = subprocess.run(
                command, cwd=run_dir, env=environment, stdin=subprocess.DEVNULL,
                stdout=handle, stderr=subprocess.STDOUT, timeout=TIMEOUT,
            )
    except FileNotFoundError:
        raise config.ConfigError("xschem not found on PATH") from None
    except subprocess.TimeoutExpired:
        raise config.ConfigError(f"{cell}: xschem took over {TIMEOUT} s, see {log}") from None
    if result.returncode != 0:
        raise config.ConfigError(f"{cell}: xschem exited {result.returncode}, see {log}")

    # check the netlist
    if not netlist.is_file() or netlist.stat().st_size == 0:
        raise config.ConfigError(f"{cell}: xschem wrote no netlist, see {log}")
    text = netlist.read_text()
    if subckt_ports(text, cell) is None:
        raise config.ConfigError(f"{netlist}: no .subckt {cell} line, see {log}")

    # reject missing symbols
    # xschem exits 0 when a symbol is not found and only leaves a comment where the device should be.
    missing = [line.split()[1] for line in text.splitlines() if "IS MISSING" in line]
    if missing:
        raise config.ConfigError(f"{cell}: symbol not found for {' '.join(missing)}, see {log}")

    # move it into place
    target = output_dir() / f"{cell}.spice"
    os.replace(netlist, target)
    return target, len(device_lines(text))


def netlist_cells(cells):
    for cell in cells:
        target, count = netlist_cell(cell)
        print(f"netlist {cell}: {target} ({count} devices)", flush=True)
