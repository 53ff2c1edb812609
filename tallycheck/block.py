"""Routed block step on a run-time copy of the sky130hs platform."""

import math
import os
import re
import shutil
import subprocess
import time
from pathlib import Path

from tallycheck import config

PLATFORM = "sky130hs"
MAPPING_PLATFORM = "sky130hd"
FLOW_TIMEOUT = 1800

# the kit's GDS layers that a routed block may hold outside its cells
KIT_LAYERS = {
    (235, 4): "prBoundary.boundary",
    (67, 20): "li1.drawing", (67, 16): "li1.pin", (67, 5): "li1.label", (67, 44): "mcon.drawing",
    (68, 20): "met1.drawing", (68, 16): "met1.pin", (68, 5): "met1.label", (68, 44): "via.drawing",
    (69, 20): "met2.drawing", (69, 16): "met2.pin", (69, 5): "met2.label", (69, 44): "via2.drawing",
    (70, 20): "met3.drawing", (70, 16): "met3.pin", (70, 5): "met3.label", (70, 44): "via3.drawing",
    (71, 20): "met4.drawing", (71, 16): "met4.pin", (71, 5): "met4.label", (71, 44): "via4.drawing",
    (72, 20): "met5.drawing", (72, 16): "met5.pin", (72, 5): "met5.label",
}
ROUTING_LAYERS = ((68, 20), (69, 20))


class BlockError(Exception):
    pass


def flow_home():
    home = os.environ.get("FLOW_HOME")
    if not home:
        raise BlockError("FLOW_HOME is not set")
    path = Path(home)
    if not (path / "Makefile").is_file():
        raise BlockError(f"{path}: no OpenROAD-flow-scripts Makefile")
    return path


def block_dir():
    return config.build_dir() / "block"


def lefdef_section(text, source):
    match = re.search(r"<lefdef>.*?</lefdef>", text, re.DOTALL)
    if not match:
        raise BlockError(f"{source}: no <lefdef> section")
    return match


def map_technology(target_text, mapping_text, target_name="target", mapping_name="mapping"):
    """The target technology with the LEF/DEF section of the mapping one."""
    target = lefdef_section(target_text, target_name)
    mapping = lefdef_section(mapping_text, mapping_name)
    if "layer_map(" not in mapping.group(0):
        raise BlockError(f"{mapping_name}: the <lefdef> section has no layer map")
    return target_text[:target.start()] + mapping.group(0) + target_text[target.end():]


def copy_platform(home, target):
    """Copy sky130hs to target, with sky130hd's LEF/DEF layer mapping."""
    source = home / "platforms" / PLATFORM
    mapping = home / "platforms" / MAPPING_PLATFORM / f"{MAPPING_PLATFORM}.lyt"
    for path in (source, mapping):
        if not path.exists():
            raise BlockError(f"{path} not found")
    if target.exists():
        shutil.rmtree(target)

    # Link the large Liberty and GDS folders, copy the rest
    target.mkdir(parents=True)
    for entry in source.iterdir():
        if entry.name in ("lib", "gds"):
            (target / entry.name).symlink_to(entry)
        elif entry.is_dir():
            shutil.copytree(entry, target / entry.name)
        else:
            shutil.copy2(entry, target / entry.name)

    # Stream the routing to the kit's layers
    # The installed sky130hs technology sends the routing to layers 1/0 to
    # 12/0, which no deck knows, so the GDS would have no real wires.
    technology = target / f"{PLATFORM}.lyt"
    technology.write_text(map_technology(technology.read_text(), mapping.read_text(),
                                         str(technology), str(mapping)))
    return target


def cell_views(cells):
    build = config.build_dir()
    paths = []
    for cell in cells:
        paths += [build / "lef" / f"{cell}.lef", build / "gds" / f"{cell}.gds"]
    paths.append(build / "lib" / "tallycheck__tt_025C_1v80.lib")
    missing = [str(path) for path in paths if not path.is_file()]
    if missing:
        raise BlockError("views missing, run make views characterise: " + " ".join(missing))


def run_flow(home, platform, folder):
    root = config.root()
    log = folder / "flow.log"
    variables = [
        f"DESIGN_CONFIG={root / 'block' / 'config.mk'}",
        f"PLATFORM_DIR={platform}",
        f"WORK_HOME={folder}",
        f"RESULTS_DIR={folder}",
        f"LOG_DIR={folder / 'logs'}",
        f"REPORTS_DIR={folder / 'reports'}",
        f"OBJECTS_DIR={folder / 'objects'}",
        f"NUM_CORES={config.workers_present()}",
    ]
    command = ["make", "--no-print-directory", "-f", str(home / "Makefile"), *variables]
    print(f"block: {' '.join(command)}", flush=True)
    start = time.monotonic()
    with open(log, "w") as handle:
        try:
            result = subprocess.run(command, cwd=home, stdout=handle, stderr=subprocess.STDOUT,
                                    stdin=subprocess.DEVNULL, timeout=FLOW_TIMEOUT)
        except FileNotFoundError:
            raise BlockError("make is not on PATH") from None
        except subprocess.TimeoutExpired:
            raise BlockError(f"the flow took over {FLOW_TIMEOUT} s, see {log}") from None
    seconds = time.monotonic() - start
    if result.returncode != 0:
        tail = "\n".join(log.read_text().splitlines()[-20:])
        raise BlockError(f"the flow exited {result.returncode} after {seconds:.0f} s, see {log}\n{tail}")
    for name in ("6_final.odb", "6_final.gds"):
        path = folder / name
        if not path.is_file() or path.stat().st_size == 0:
            raise BlockError(f"{path} was not written, see {log}")
    return seconds


def own_geometry_cells(layout):
    """The top cell and the via cells that the flow wrote; library cells are judged on their own."""
    top_cells = layout.top_cells()
    if len(top_cells) != 1:
        names = ", ".join(cell.name for cell in top_cells) or "none"
        raise BlockError(f"the GDS has {len(top_cells)} top cells ({names}), not one")
    top = top_cells[0]
    return top, [top] + [cell for cell in layout.each_cell() if cell.name.startswith("VIA_")]


def check_layers(gds):
    """Count the routing's shapes by layer, failing on any layer that is not the kit's."""
    import klayout.db as db

    path = Path(gds)
    if not path.is_file():
        raise BlockError(f"{path} not found")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise BlockError(f"{path}: not readable as GDS ({error})") from None
    top, cells = own_geometry_cells(layout)

    counts = {}
    for cell in cells:
        for index in layout.layer_indexes():
            count = cell.shapes(index).size()
            if count:
                info = layout.get_info(index)
                key = (info.layer, info.datatype)
                counts[key] = counts.get(key, 0) + count
    unknown = sorted(key for key in counts if key not in KIT_LAYERS)
    if unknown:
        listed = ", ".join(f"{layer}/{datatype} ({counts[(layer, datatype)]} shapes)"
                           for layer, datatype in unknown)
        raise BlockError(f"{path}: routing on layers that are not the kit's: {listed}")

    # the top cell itself must hold wires on the lower metals
    for key in ROUTING_LAYERS:
        index = layout.find_layer(*key)
        if index is None or top.shapes(index).size() == 0:
            raise BlockError(f"{path}: no wires on {KIT_LAYERS[key]} ({key[0]}/{key[1]}) in {top.name}")
    return counts


def finished(text, source):
    if "REPORT DONE" not in text:
        raise BlockError(f"{source}: the block report did not finish")


def worst_slack(text, source="report"):
    """The worst max slack of a block report, which must be complete."""
    finished(text, source)
    found = re.findall(r"^worst slack max (\S+)$", text, re.MULTILINE)
    if len(found) != 1:
        raise BlockError(f"{source}: {len(found)} worst slack lines, not one")
    try:
        slack = float(found[0])
    except ValueError:
        raise BlockError(f"{source}: worst slack '{found[0]}' is not a number") from None

    # OpenSTA gives an infinite slack when no path is constrained
    if not math.isfinite(slack):
        raise BlockError(f"{source}: worst slack is {found[0]}, so no path is constrained")
    return slack


def antenna_violations(text, source="report"):
    """Nets and pins that check_antennas found in violation."""
    finished(text, source)
    counts = {}
    for kind in ("net", "pin"):
        found = re.findall(rf"Found (\S+) {kind} violations", text)
        if len(found) != 1 or not found[0].isdigit():
            raise BlockError(f"{source}: no single count of {kind} antenna violations ({found})")
        counts[kind] = int(found[0])
    return counts


def judge_slack(slack, corner, report):
    if slack < 0:
        raise BlockError(f"the block misses its SDC at {corner} by {-slack:.3f} ns, see {report}")


def judge_antennas(counts, report):
    if any(counts.values()):
        raise BlockError(f"check_antennas found {counts['net']} nets and {counts['pin']} pins in violation, "
                         f"see {report}")


def report_corner(folder, corner):
    root = config.root()
    liberty = config.build_dir() / "lib" / f"tallycheck__{corner}.lib"
    if not liberty.is_file():
        raise BlockError(f"{liberty} not found, run make characterise")
    environment = dict(os.environ,
                       BLOCK_ODB=str(folder / "6_final.odb"), BLOCK_SDC=str(folder / "6_final.sdc"),
                       BLOCK_SPEF=str(folder / "6_final.spef"), BLOCK_LIBERTY=str(liberty),
                       BLOCK_CORNER=corner)
    command = ["openroad", "-no_init", "-no_splash", "-exit", str(root / "block" / "report_block.tcl")]
    report = folder / f"report_{corner}.rpt"
    try:
        result = subprocess.run(command, env=environment, capture_output=True, text=True,
                                stdin=subprocess.DEVNULL, timeout=300)
    except FileNotFoundError:
        raise BlockError("openroad is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise BlockError(f"the block report at {corner} took over 300 s") from None
    report.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BlockError(f"openroad exited {result.returncode} in the block report, see {report}")
    text = report.read_text()
    return report, worst_slack(text, str(report)), antenna_violations(text, str(report))


def build_block(corners=("tt_025C_1v80", "ss_100C_1v60")):
    home = flow_home()
    cell_views(config.listed_cells())
    folder = block_dir()
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)

    # run the flow on the platform copy
    platform = copy_platform(home, folder / "platform" / PLATFORM)
    seconds = run_flow(home, platform, folder)
    print(f"block: flow done in {seconds:.0f} s on {config.workers_present()} cores", flush=True)

    # check where the routing went
    counts = check_layers(folder / "6_final.gds")
    listed = ", ".join(f"{KIT_LAYERS[key]} {count}" for key, count in sorted(counts.items()))
    print(f"block: routing shapes by layer: {listed}", flush=True)

    # report the timing and the antennas at every corner
    for corner in corners:
        report, slack, antennas = report_corner(folder, corner)
        print(f"block: worst slack {slack:.3f} ns at {corner}, antenna violations {antennas['net']} nets "
              f"and {antennas['pin']} pins, see {report.relative_to(config.root())}", flush=True)
        judge_slack(slack, corner, report)
        judge_antennas(antennas, report)
