"""Magic layout, abstract and extraction steps."""

import os
import shutil
import subprocess
from pathlib import Path

from tallycheck import config

MAGIC_TIMEOUT = 600


def magic_rc():
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise config.ConfigError("PDK_ROOT is not set")
    rc = Path(pdk_root) / os.environ.get("PDK", "sky130A") / "libs.tech" / "magic" / "sky130A.magicrc"
    if not rc.is_file():
        raise config.ConfigError(f"{rc}: Magic start-up file not found")
    return rc


def run_magic(script_text, run_dir, log_name):
    run_dir.mkdir(parents=True, exist_ok=True)
    script = run_dir / f"{log_name}.tcl"
    script.write_text(script_text)
    log = run_dir / f"{log_name}.log"
    if shutil.which("magic") is None:
        raise config.ConfigError("magic is not on PATH")

    # Run Magic from the output folder, because save renames a cell
    # whose name carries a folder.
    with open(log, "w") as handle:
        try:
            result = subprocess.run(
                ["magic", "-dnull", "-noconsole", "-rcfile", str(magic_rc()), str(script)],
                cwd=run_dir, stdout=handle, stderr=subprocess.STDOUT,
                stdin=subprocess.DEVNULL, timeout=MAGIC_TIMEOUT)
        except subprocess.TimeoutExpired:
            raise config.ConfigError(f"Magic timed out after {MAGIC_TIMEOUT} s, see {log}")
    text = log.read_text()
    if result.returncode != 0 or "TALLYCHECK DONE" not in text:
        raise config.ConfigError(f"Magic failed (exit {result.returncode}), see {log}")
    for line in text.splitlines():
        if line.startswith("Error") or "error while" in line.lower():
            raise config.ConfigError(f"Magic reported '{line.strip()}', see {log}")
    return text


def draw_cells(cells):
    root = config.root()
    build = config.build_dir()
    template = build / "template.tcl"
    if not template.is_file():
        raise config.ConfigError(f"{template} not found, run the template step first")
    for folder in ("mag", "gds"):
        (build / folder).mkdir(parents=True, exist_ok=True)
    for cell in cells:
        source = root / "layout" / f"{cell}.tcl"
        if not source.is_file():
            raise config.ConfigError(f"{source}: layout script not found")
        print(f"layout: {cell}", flush=True)

        # Remove the old views, because Magic's load reads a saved cell
        for path in (build / "mag" / f"{cell}.mag", build / "gds" / f"{cell}.gds"):
            path.unlink(missing_ok=True)

        # Draw, save and stream out in one Magic run
        script = "\n".join([
            "drc off",
            f"source {{{template}}}",
            f"source {{{root / 'layout' / 'tc.tcl'}}}",
            f"source {{{source}}}",
            "select top cell",
            f"save {cell}",
            f"gds write {{{build / 'gds' / (cell + '.gds')}}}",
            "puts \"TALLYCHECK DONE\"",
            "quit -noprompt",
            "",
        ])
        run_magic(script, build / "mag", f"{cell}.draw")
        for path in (build / "mag" / f"{cell}.mag", build / "gds" / f"{cell}.gds"):
            if not path.is_file() or path.stat().st_size == 0:
                raise config.ConfigError(f"{path} was not written")


def abstract_cells(cells):
    build = config.build_dir()
    (build / "lef").mkdir(parents=True, exist_ok=True)
    for cell in cells:
        mag = build / "mag" / f"{cell}.mag"
        if not mag.is_file():
            raise config.ConfigError(f"{mag} not found, run the layout step first")
        print(f"abstract: {cell}", flush=True)

        # Write the abstract from the saved layout
        lef = build / "lef" / f"{cell}.lef"
        script = "\n".join([
            "drc off",
            f"load {cell}",
            f"lef write {{{lef}}}",
            "puts \"TALLYCHECK DONE\"",
            "quit -noprompt",
            "",
        ])
        run_magic(script, build / "mag", f"{cell}.abstract")
        if not lef.is_file():
            raise config.ConfigError(f"{lef} was not written")
        lines = lef.read_text().splitlines()
        lef.write_text("\n".join(line.rstrip() for line in lines) + "\n")


def extract_cells(cells):
    root = config.root()
    if shutil.which("signoff") is None:
        raise config.ConfigError("signoff is not on PATH")
    print(f"extract: {' '.join(cells)}", flush=True)
    result = subprocess.run(
        ["signoff", "extract", str(config.CONFIG), *cells], cwd=root)
    if result.returncode != 0:
        raise config.ConfigError(f"signoff extract failed (exit {result.returncode})")
    for cell in cells:
        netlist = root / "build" / "extracted" / f"{cell}.spice"
        if not netlist.is_file():
            raise config.ConfigError(f"{netlist} was not written")
