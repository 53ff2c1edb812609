"""Decoder studies against the kit and over corners."""

import math
import numbers
import os
import re
import shutil
import subprocess
import textwrap
import time as clock
from concurrent.futures import ProcessPoolExecutor, as_completed
from pathlib import Path

from tallycheck import config, faults, layout, measure, squarelaw
from tallycheck.pending import judge

CELL = "tc_bdec3_1"
KIT_CELL = "kit_bdec3"
DESIGNS = (("dut", CELL), ("kit", KIT_CELL))
LINES = 8
BENCH_DIR = Path("benches")
KIT_DECK = BENCH_DIR / "decoder_kit.sp"
KIT_REFERENCE = BENCH_DIR / "kit_bdec3.spice"
HOLD_DECK = BENCH_DIR / "decoder_hold.sp"
STUCK_DECK = BENCH_DIR / "decoder_stuck_on.sp"
MODELS = Path("sky130A/libs.tech/combined/sky130.lib.spice")
KIT_INIT = Path("sky130A/libs.tech/ngspice/spinit")
KIT_TIMEOUT = 1800
HOLD_TIMEOUT = 900

# kit comparison corners, gates, runs and energy windows
KIT_CORNERS = (("tt", 25, 1.8), ("ss", 100, 1.6))
KIT_GATES = ("sky130_fd_sc_hd__nand4_1", "sky130_fd_sc_hd__inv_1")
KIT_CONFIGURATION = """# kit gates of the decoder comparison, extracted as the library is
kind = "models"
kit = "sky130hd"

[library]
cells = [{cells}]
parasitics = "{parasitics}"
"""
RUNS = ("even", "lines")
WINDOW_LEAD = 0.1e-9

# The precharge time must meet this at ss, 100 C and 1.60 V.
PRECHARGE_LIMIT = 0.6e-9
PRECHARGE_CORNER = ("ss", 100, 1.6)

# pending rows under which the studies' misses may stand
PRECHARGE_KEY = "study:kit_compare:precharge"
HOLD_RUN_KEY = "study:hold_sweep:not_run"
HOLD_DROOP_KEY = "study:hold_sweep:droop"

# hold sweep points and limit
HOLD_POINTS = tuple((process, temp, 1.8) for process in ("tt", "ss", "ff", "sf", "fs")
                    for temp in (-40, 25, 100)) + (("ss", 100, 1.6),)
HOLD_LIMIT_MV = 100
HOLD_FIGURES = ("droop_mv", "worst_code", "worst_line")

# the stack nfet of review row 26: the C0 device of D2, between D2 and S2_1
STUCK_DEVICE = ("C0", ("D2", "S2_1"), "sky130_fd_pr__nfet_01v8")
STUCK_FIGURES = ("faulty_line_mv", "selected_line_mv")
STUCK_TIMEOUT = 300

# decoder alone at set line loads, with CP high in ns as long as decoder_kit.sp has it
LOAD_DECK = BENCH_DIR / "decoder_load.sp"
LOAD_DRIVER = "sky130_fd_sc_hd__inv_1"
LOAD_TIMEOUT = 900
CP_HIGH_NS = 8.0


class StudyError(Exception):
    pass


def corner_name(process, temp, vdd):
    degrees = f"n{-temp:02d}" if temp < 0 else f"{temp:03d}"
    return f"{process}_{degrees}C_{vdd:.2f}".replace(".", "v")


def default_netlist():
    return config.build_dir() / "extracted" / f"{CELL}.spice"


def kit_path(relative, what):
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise StudyError("PDK_ROOT is not set")
    path = Path(pdk_root) / relative
    if not path.is_file():
        raise StudyError(f"{path}: {what} not found")
    return path


def project_file(relative):
    path = config.root() / relative
    if not path.is_file():
        raise StudyError(f"{path}: not found")
    return path


def check_netlist(netlist):
    netlist = Path(netlist).resolve()
    if not netlist.is_file():
        raise StudyError(f"{netlist}: netlist not found")
    text = netlist.read_text()
    if not any(line.split()[:2] == [".subckt", CELL] for line in text.lower().splitlines()):
        raise StudyError(f"{netlist}: no .subckt {CELL}")
    return netlist


def compose_deck(deck, models, process, temp, vdd, includes, parameters=()):
    """The deck with the models, corner, parameters and cells after its title line, as sign-off runs it."""
    lines = deck.read_text().splitlines()
    header = [
        lines[0],
        f".lib {models} {process}",
        f".temp {temp}",
        f".param vdd={vdd}",
    ] + [f".param {name}={value}" for name, value in parameters] + [f".include {path}" for path in includes]
    return "\n".join(header + lines[1:]) + "\n"


def fresh_folder(folder, init):
    """Empty the run folder, give it the kit's start-up file, and return the environment that makes ngspice read it."""
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    shutil.copy(init, folder / ".spiceinit")
    return dict(os.environ, SPICE_USERINIT_DIR=str(folder))


def run_ngspice(text, folder, init, timeout):
    """Run a deck in a fresh folder with the kit's ngspice start-up settings. Returns the log's text."""
    if shutil.which("ngspice") is None:
        raise StudyError("ngspice is not on PATH")
    environment = fresh_folder(folder, init)
    deck = folder / "deck.sp"
    deck.write_text(text)
    log = folder / "run.log"

    # run it
    with open(log, "w") as handle:
        try:
            result = subprocess.run(
                ["ngspice", "-b", deck.name], cwd=folder, env=environment, stdin=subprocess.DEVNULL,
                stdout=handle, stderr=subprocess.STDOUT, timeout=timeout)
        except subprocess.TimeoutExpired:
            raise StudyError(f"ngspice took over {timeout} s, see {log}") from None
    text = log.read_text()
    measure.check_run(result.returncode, text, log)
    return text


class Files:
    """The paths that a run needs, found once before the pool starts."""

    def __init__(self, netlist, deck, includes, folder, parameters=()):
        self.netlist = check_netlist(netlist)
        self.deck = project_file(deck)
        self.includes = [self.netlist] + includes
        self.models = kit_path(MODELS, "model library")
        self.init = kit_path(KIT_INIT, "ngspice start-up file")
        self.folder = folder
        self.parameters = list(parameters)

    def run(self, process, temp, vdd, timeout):
        text = compose_deck(self.deck, self.models, process, temp, vdd, self.includes, self.parameters)
        folder = self.folder / corner_name(process, temp, vdd)
        return folder, run_ngspice(text, folder, self.init, timeout)


class Job:
    """A job for the pool, which has to pickle it."""

    def __init__(self, function, files):
        self.function, self.files = function, files

    def __call__(self, process, temp, vdd):
        return self.function(self.files, process, temp, vdd)


def run_tasks(tasks, workers, label):
    """Run named calls, {name: (function, arguments)}, in a process pool.
    Returns {name: (result or None, error or None, seconds)}."""
    outcomes = {}
    with ProcessPoolExecutor(max_workers=workers) as pool:
        futures = {pool.submit(_timed, function, *arguments): name for name, (function, arguments) in tasks.items()}
        for future in as_completed(futures):
            name = futures[future]
            result, error, seconds = future.result()
            outcomes[name] = (result, error, seconds)
            state = "done" if error is None else f"failed: {error}"
            print(f"{label}: {name} {state} ({seconds:.0f} s)", flush=True)
    return outcomes


def run_pool(job, points, workers, label):
    """Run one job per point in a process pool. Returns {point: (result or None, error or None, seconds)}."""
    outcomes = run_tasks({corner_name(*point): (job, point) for point in points}, workers, label)
    return {point: outcomes[corner_name(*point)] for point in points}


def _timed(job, *arguments):
    start = clock.monotonic()
    try:
        return job(*arguments), None, clock.monotonic() - start
    except (StudyError, measure.MeasureError, config.ConfigError, squarelaw.FitError) as error:
        return None, str(error), clock.monotonic() - start


# kit comparison

def kit_job(files, process, temp, vdd):
    folder, _ = files.run(process, temp, vdd, KIT_TIMEOUT)

    # measure both loadings and the operating points
    figures = {}
    for run in RUNS:
        waves = measure.read_wrdata(folder / f"{run}.txt")
        for key, design in DESIGNS:
            figures[(run, key)] = switching_figures(waves, key, design, vdd)
    for key, design in DESIGNS:
        figures[("leakage", key)] = leakage_figures(folder, key, design, vdd)
    return figures


def slot_events(waves, vdd):
    """Times at which C changes, CP rises and CP falls, from the ramps into the drivers."""
    time = waves["time"]
    half = vdd / 2
    changes = sorted(moment for bit in range(3) for direction in measure.DIRECTIONS
                     for moment in measure.crossings(time, waves[f"v(r{bit})"], half, direction, f"r{bit}"))

    # merge the bits that change together
    merged = []
    for moment in changes:
        if not merged or moment - merged[-1] > 0.1e-9:
            merged.append(moment)

    # The drivers invert, so CP rises as its ramp falls.
    rises = measure.crossings(time, waves["v(rcp)"], half, "fall", "rcp")
    falls = measure.crossings(time, waves["v(rcp)"], half, "rise", "rcp")
    if not len(merged) == len(rises) == len(falls) == LINES:
        raise measure.MeasureError(f"{waves.source}: {len(merged)} C changes, {len(rises)} CP rises "
                                   f"and {len(falls)} CP falls, where {LINES} of each were driven")
    for index in range(LINES):
        following = merged[index + 1] if index + 1 < LINES else time[-1]
        if not merged[index] < rises[index] < falls[index] < following:
            raise measure.MeasureError(f"{waves.source}: slot {index} is out of order")
    return merged, rises, falls


def selected_line(code):
    return LINES - 1 - code


def check_lines(waves, key, design, at, selected, vdd, what):
    """Every line high at a moment, but for the selected one, which must be low."""
    time = waves["time"]
    for line in range(LINES):
        level = measure.sample(time, waves[f"v(d{line}_{key})"], at, f"D{line} of {design}")
        low = line == selected
        if (low and level > 0.1 * vdd) or (not low and level < 0.9 * vdd):
            raise measure.MeasureError(f"{waves.source}: D{line} of {design} is at {level:.3f} V {what} "
                                       f"at {at * 1e9:.3f} ns, where it should be {'low' if low else 'high'}")


def switching_figures(waves, key, design, vdd):
    time = waves["time"]
    half = vdd / 2
    cp = waves[f"v(cp_{key})"]
    drawn = -waves[f"i(v{key})"]
    driven = -waves[f"i(vdrv{key})"]
    changes, rises, falls = slot_events(waves, vdd)
    figures = {name: [] for name in ("rise_delay", "fall_delay", "pin_rise_delay", "pin_fall_delay", "cycle_energy",
                                     "change_energy", "cycle_input_energy", "change_input_energy", "precharge",
                                     "driver_precharge")}
    for code in range(LINES):
        line = selected_line(code)
        wave = waves[f"v(d{line}_{key})"]
        following = changes[code + 1] if code + 1 < LINES else time[-1]

        # check the function before each CP edge and at the end of the slot
        check_lines(waves, key, design, rises[code], None, vdd, f"with C = {code:03b} and CP low")
        check_lines(waves, key, design, falls[code], line, vdd, f"with C = {code:03b} and CP high")
        check_lines(waves, key, design, following, None, vdd, f"after C = {code:03b}")

        # time both edges at the design's own CP pin and line
        name = f"D{line} of {design}"
        cp_rise = measure.crossing(time, cp, half, "rise", changes[code], f"CP of {design}")
        cp_fall = measure.crossing(time, cp, half, "fall", cp_rise, f"CP of {design}")
        figures["pin_rise_delay"].append(
            measure.crossing(time, wave, half, "fall", cp_rise, name) - cp_rise)
        figures["pin_fall_delay"].append(
            measure.crossing(time, wave, half, "rise", cp_fall, name) - cp_fall)
        figures["precharge"].append(precharge_time(time, cp, wave, vdd, cp_rise, name))

        # add the CP driver's own delay, from its input ramp rcp passing 50%
        figures["rise_delay"].append(figures["pin_rise_delay"][-1] + cp_rise - rises[code])
        figures["fall_delay"].append(figures["pin_fall_delay"][-1] + cp_fall - falls[code])
        figures["driver_precharge"].append(figures["precharge"][-1] + cp_fall - falls[code])

        # Open each energy window just before the ramp of its event, which the drivers delay, and
        # close it just before the next, so that the slow tail of each event stays in its window.
        before = changes[code] - WINDOW_LEAD
        start = rises[code] - WINDOW_LEAD
        stop = changes[code + 1] - WINDOW_LEAD if code + 1 < LINES else time[-1]
        figures["change_energy"].append(measure.energy(time, drawn, vdd, before, start, f"VPWR of {design}"))
        figures["cycle_energy"].append(measure.energy(time, drawn, vdd, start, stop, f"VPWR of {design}"))
        figures["change_input_energy"].append(
            measure.energy(time, driven, vdd, before, start, f"drivers of {design}"))
        figures["cycle_input_energy"].append(
            measure.energy(time, driven, vdd, start, stop, f"drivers of {design}"))
    return figures


def leakage_figures(folder, key, design, vdd):
    figures = {"low": [], "high": []}
    for code in range(LINES):
        for state, selected in (("low", None), ("high", selected_line(code))):
            waves = measure.read_wrdata(folder / f"leak_{state}_{code}")
            for line in range(LINES):
                level = waves[f"v(d{line}_{key})"]
                low = line == selected
                if level.size != 1 or (low and level[0] > 0.1 * vdd) or (not low and level[0] < 0.9 * vdd):
                    raise measure.MeasureError(f"{waves.source}: D{line} of {design} is not "
                                               f"{'low' if low else 'high'} at the operating point")
            figures[state].append(measure.leakage(waves, f"v{key}", vdd))
    return figures


def precharge_time(time, cp, line, vdd, after, name):
    """From CP falling through 50% to the line reaching 90% of VPWR."""
    cp_fall = measure.crossing(time, cp, vdd / 2, "fall", after, "CP")
    return measure.crossing(time, line, 0.9 * vdd, "rise", cp_fall, name) - cp_fall


def check_precharge(times, corner):
    """The worst precharge time of the decoder under test, and the miss where it is over the limit."""
    slowest = measure.worst(times, "precharge time")
    misses = []
    if slowest > PRECHARGE_LIMIT:
        misses.append(f"precharge time of {CELL} at {corner} is {slowest * 1e9:.3f} ns, "
                      f"over the limit of {PRECHARGE_LIMIT * 1e9:.2f} ns")
    return slowest, misses


def deck_loads(deck):
    """The loads in fF that the kit deck puts on D0 to D7, first and after its alter lines."""
    text = deck.read_text()
    loads = {}
    for run, what, pattern in (
        ("even", "capacitors", r"^c(dut|kit)(\d) d\d_\w+ 0 (\S+)f$"),
        ("lines", "alter lines", r"^alter c(dut|kit)(\d) (\S+)f$"),
    ):
        found = {(key, int(line)): float(value) for key, line, value in re.findall(pattern, text, re.MULTILINE)}
        per_design = [[found.get((key, line)) for line in range(LINES)] for key, _ in DESIGNS]
        if None in per_design[0] or per_design[0] != per_design[1]:
            raise StudyError(f"{deck}: the {what} do not set one load in fF on each of D0 to D7 of both designs")
        loads[run] = per_design[0]
    return loads


def kit_table(results, netlist, loads, gates, parasitics):
    corners = [corner_name(*point) for point in KIT_CORNERS]
    rows = []
    titles = {
        "even": f"{loads['even'][0]:g} fF on every line" if len(set(loads["even"])) == 1
        else "loads " + ", ".join(f"{load:g}" for load in loads["even"]) + " fF on D0 to D7",
        "lines": "line loads " + ", ".join(f"{load:g}" for load in loads["lines"]) + " fF on D0 to D7",
    }

    def add(label, unit, pick, scale, style=".1f"):
        values = [pick(results[point], key) * scale for point in KIT_CORNERS for key, _ in DESIGNS]
        rows.append((label, unit, [format(value, style) for value in values]))

    for run in RUNS:
        rows.append((titles[run], None, None))
        for name, text, unit, scale in (
            ("rise_delay", "CP rise to D fall, driver input", "ps", 1e12),
            ("pin_rise_delay", "CP rise to D fall, CP pin", "ps", 1e12),
            ("fall_delay", "CP fall to D rise, driver input", "ps", 1e12),
            ("pin_fall_delay", "CP fall to D rise, CP pin", "ps", 1e12),
            ("cycle_energy", "energy per CP cycle", "fJ", 1e15),
            ("change_energy", "energy per C change", "fJ", 1e15),
            ("cycle_input_energy", "drivers' energy per CP cycle", "fJ", 1e15),
            ("change_input_energy", "drivers' energy per C change", "fJ", 1e15),
        ):
            add(f"{text}, worst", unit, lambda figures, key: measure.worst(figures[(run, key)][name]), scale)
            add(f"{text}, mean", unit, lambda figures, key: measure.mean(figures[(run, key)][name]), scale)
        if run == "lines":
            add("precharge to 90%, CP pin, worst", "ps",
                lambda figures, key: measure.worst(figures[(run, key)]["precharge"]), 1e12)
            add("precharge to 90%, driver input, worst", "ps",
                lambda figures, key: measure.worst(figures[(run, key)]["driver_precharge"]), 1e12)
            for line in range(LINES):
                code = LINES - 1 - line
                add(f"precharge to 90%, CP pin, D{line}", "ps",
                    lambda figures, key, code=code: figures[(run, key)]["precharge"][code], 1e12)
    rows.append(("leakage at the operating points", None, None))
    for state in ("low", "high"):
        add(f"CP {state}, worst", "nW", lambda figures, key: measure.worst(figures[("leakage", key)][state]), 1e9, ".4f")
        add(f"CP {state}, mean", "nW", lambda figures, key: measure.mean(figures[("leakage", key)][state]), 1e9, ".4f")

    # lay it out
    width = max(len(label) for label, _, values in rows if values is not None) + 4
    column = max(len(design) for _, design in DESIGNS) + 3
    lines = [
        f"# Written by python3 -m tallycheck kit-compare from {netlist}",
        f"# with the kit's gates from {', '.join(str(gate) for gate in gates)}",
        "",
        " " * (width + 6) + "".join(f"{corner:>{2 * column}}" for corner in corners),
        f"{'':{width}}{'unit':6}" + "".join(f"{design:>{column}}" for _ in corners for _, design in DESIGNS),
    ]
    for label, unit, values in rows:
        if values is None:
            lines += ["", label]
        else:
            lines.append(f"  {label:{width - 2}}{unit:6}" + "".join(f"{value:>{column}}" for value in values))

    # notes on what was measured
    lead = f"{WINDOW_LEAD * 1e9:g} ns"
    notes = [
        f"{KIT_CELL} is eight sky130_fd_sc_hd__nand4_1 and three sky130_fd_sc_hd__inv_1 ({KIT_REFERENCE}). Its gates "
        f"and every driver are the kit's own layouts, extracted by signoff extract with parasitics = \"{parasitics}\" "
        f"as {CELL} is, so both designs and their drivers are simulated on netlists of the same kind. Each input is "
        "driven by sky130_fd_sc_hd__inv_1 from a 50 ps ramp, and the drivers have a supply apart.",
        "Delays run to the selected line passing 50% of VPWR, over all eight codes. The driver input rows start at "
        "the ramp into the CP driver (rcp) passing 50%, so the load of the CP pin counts, and the delay target is "
        "judged on them. CP rises as rcp falls. The CP pin rows start at the design's own CP pin passing 50%.",
        "The precharge time runs to the selected line reaching 90% of VPWR. The CP pin rows start at CP falling "
        f"through 50% on the design's own pin, which is the figure held to {PRECHARGE_LIMIT * 1e12:.0f} ps at "
        f"{corner_name(*PRECHARGE_CORNER)}. The driver input row starts at rcp rising through 50%, for information.",
        "Energy is drawn from VPWR, with VPB tied to it, and the drivers' energy from the supply of the four "
        "inverters that drive the design, which charge its inputs. C counts 111, 000, 001 and on to 111 while CP is "
        f"low. A C change is taken from {lead} before its ramps pass 50% to {lead} before the CP ramp does, and a CP "
        f"cycle (CP rising and falling with C fixed) from there to {lead} before the next C change or to the end of "
        "the run.",
        "Leakage is the power drawn from VPWR at the operating point of each code, with CP low and with CP high.",
    ]
    for note in notes:
        lines += [""] + textwrap.wrap(note, 110)
    return "\n".join(lines) + "\n"


def library_parasitics():
    """The parasitics with which the library's configuration extracts the decoder."""
    parasitics = layout.cell_parasitics(config.CONFIG)
    if CELL not in parasitics:
        raise StudyError(f"{config.CONFIG}: {CELL} is not a listed cell")
    return parasitics[CELL]


def check_parasitics(netlist, cell, parasitics):
    """A netlist extracted as parasitics says: with a resistor for rc, with none for c."""
    found = layout.resistors(netlist, cell)
    if (found > 0) != (parasitics == "rc"):
        raise StudyError(f"{netlist}: {found} resistors in .subckt {cell}, where the comparison runs on netlists "
                         f'extracted with parasitics = "{parasitics}"')


def extract_kit_gates(parasitics, folder, gates=KIT_GATES, label="kit-compare"):
    """The kit's layouts of the gates, extracted as the library is, into a folder apart."""
    folder.mkdir(parents=True, exist_ok=True)
    configuration = folder / f"{label.replace('-', '_')}.toml"
    configuration.write_text(KIT_CONFIGURATION.format(
        cells=", ".join(f'"{gate}"' for gate in gates), parasitics=parasitics))
    print(f"{label}: extracting {' '.join(gates)} with parasitics = \"{parasitics}\"", flush=True)
    netlists = layout.extract_apart(configuration, gates, folder)
    for netlist, gate in zip(netlists, gates):
        check_parasitics(netlist, gate, parasitics)
    return netlists


def kit_compare(netlist=None, workers=None):
    """Run the kit comparison at tt and ss. Returns the table's path."""
    folder = config.build_dir() / "studies" / "kit_compare"
    files = Files(netlist or default_netlist(), KIT_DECK, [project_file(KIT_REFERENCE)], folder)
    netlist = files.netlist

    # extract the kit's gates as the decoder was
    parasitics = library_parasitics()
    check_parasitics(netlist, CELL, parasitics)
    gates = extract_kit_gates(parasitics, folder / "extracted")
    files.includes += gates
    workers = workers or config.workers_present()
    print(f"kit-compare: {netlist} at {len(KIT_CORNERS)} corners on {workers} workers", flush=True)

    # run the corners
    outcomes = run_pool(Job(kit_job, files), KIT_CORNERS, workers, "kit-compare")
    failed = [f"{corner_name(*point)}: {error}" for point, (_, error, _) in outcomes.items() if error]
    if failed:
        raise StudyError("kit-compare could not measure every figure:\n  " + "\n  ".join(failed))
    results = {point: outcomes[point][0] for point in KIT_CORNERS}

    # write the table, then check the precharge time
    table = kit_table(results, netlist, deck_loads(files.deck), gates, parasitics)
    output = config.build_dir() / "studies" / "kit_compare.txt"
    output.parent.mkdir(parents=True, exist_ok=True)
    output.write_text(table)
    print(table, end="", flush=True)
    print(f"kit-compare: table written to {output}", flush=True)
    slowest, misses = check_precharge(results[PRECHARGE_CORNER][("lines", "dut")]["precharge"],
                                      corner_name(*PRECHARGE_CORNER))
    for line in judge(PRECHARGE_KEY, misses):
        print(f"kit-compare: {line}", flush=True)
    if not misses:
        print(f"kit-compare: precharge time of {CELL} at {corner_name(*PRECHARGE_CORNER)} is "
              f"{slowest * 1e9:.3f} ns, within {PRECHARGE_LIMIT * 1e9:.2f} ns", flush=True)
    return output


# decoder alone at set line loads

def positive(value):
    return isinstance(value, numbers.Real) and not isinstance(value, bool) and 0 < value < math.inf


def check_loads(loads_ff):
    """Eight positive loads in fF, for D0 to D7."""
    if isinstance(loads_ff, (str, bytes)) or not hasattr(loads_ff, "__len__"):
        raise StudyError(f"line loads {loads_ff!r}: not a list of {LINES} numbers in fF")
    if len(loads_ff) != LINES:
        raise StudyError(f"{len(loads_ff)} line loads, where D0 to D7 take {LINES}")
    for line, load in enumerate(loads_ff):
        if not positive(load):
            raise StudyError(f"load of D{line} is {load!r}, where it must be a positive number of fF")
    return [float(load) for load in loads_ff]


def load_job(files, process, temp, vdd):
    folder, _ = files.run(process, temp, vdd, LOAD_TIMEOUT)
    waves = measure.read_wrdata(folder / "loads.txt")
    figures = switching_figures(waves, "dut", CELL, vdd)

    # order the codes' figures by line
    delays, precharges = [None] * LINES, [None] * LINES
    for code in range(LINES):
        line = selected_line(code)
        delays[line] = figures["pin_rise_delay"][code]
        precharges[line] = figures["precharge"][code]
    return {"delay": delays, "precharge": precharges}


def decoder_delays(loads_ff, corners=KIT_CORNERS, netlist=None, workers=None, cp_high_ns=CP_HIGH_NS):
    """The decoder's evaluation delay and precharge time on each line at the loads in fF on D0 to D7.
    Returns {(process, temp, vdd): {"delay": [s per line], "precharge": [s per line]}}."""
    loads = check_loads(loads_ff)
    if not positive(cp_high_ns):
        raise StudyError(f"CP high time {cp_high_ns!r}: not a positive number of ns")
    corners = [tuple(corner) for corner in corners]
    if not corners or len({corner_name(*corner) for corner in corners}) != len(corners):
        raise StudyError(f"corners {corners}: none given, or one given twice")
    folder = config.build_dir() / "studies" / "decoder_load"
    parameters = [("high", f"{cp_high_ns:.6g}n")]
    parameters += [(f"load{line}", f"{load:.6g}f") for line, load in enumerate(loads)]
    files = Files(netlist or default_netlist(), LOAD_DECK, [], folder, parameters)

    # extract the drivers as the decoder was
    parasitics = library_parasitics()
    check_parasitics(files.netlist, CELL, parasitics)
    files.includes += extract_kit_gates(parasitics, folder / "extracted", (LOAD_DRIVER,), "decoder-load")
    workers = workers or config.workers_present()
    print(f"decoder-load: {files.netlist} with " + ", ".join(f"{load:g}" for load in loads)
          + f" fF on D0 to D7 and CP high for {cp_high_ns:g} ns, at {len(corners)} corners on {workers} workers",
          flush=True)

    # run the corners
    outcomes = run_pool(Job(load_job, files), corners, workers, "decoder-load")
    failed = [f"{corner_name(*point)}: {error}" for point, (_, error, _) in outcomes.items() if error]
    if failed:
        raise StudyError("decoder-load could not measure every figure:\n  " + "\n  ".join(failed))
    return {point: outcomes[point][0] for point in corners}


def load_table(results, loads_ff, netlist, cp_high_ns=CP_HIGH_NS):
    """The delays and precharge times of decoder_delays as a table."""
    corners = list(results)
    column = 14
    lines = [
        f"# python3 -m tallycheck decoder-load from {netlist}",
        "",
        " " * 14 + "".join(f"{corner_name(*corner):>{2 * column}}" for corner in corners),
        f"{'line':6}{'load fF':>8}" + f"{'delay ps':>{column}}{'precharge ps':>{column}}" * len(corners),
    ]
    for line in range(LINES):
        lines.append(f"{f'D{line}':6}{loads_ff[line]:>8.1f}" + "".join(
            f"{results[corner]['delay'][line] * 1e12:>{column}.1f}"
            f"{results[corner]['precharge'][line] * 1e12:>{column}.1f}" for corner in corners))
    lines.append(f"{'worst':14}" + "".join(
        f"{measure.worst(results[corner]['delay']) * 1e12:>{column}.1f}"
        f"{measure.worst(results[corner]['precharge']) * 1e12:>{column}.1f}" for corner in corners))
    note = ("The delay runs from CP rising through 50% at the decoder's CP pin to the selected line falling through "
            "50%, and the precharge time from CP falling through 50% at the pin to the line reaching 90% of VPWR. "
            f"Each input is driven by {LOAD_DRIVER} from a 50 ps ramp, as in {KIT_DECK}, and CP is high for "
            f"{cp_high_ns:g} ns.")
    return "\n".join(lines + [""] + textwrap.wrap(note, 110)) + "\n"


# hold sweep

def hold_job(files, process, temp, vdd):
    folder, log = files.run(process, temp, vdd, HOLD_TIMEOUT)
    return measure.printed_figures(log, HOLD_FIGURES, folder / "run.log")


def hold_table(outcomes, netlist):
    lines = [
        f"# Written by python3 -m tallycheck hold-sweep from {netlist}",
        f"{'process':9}{'temp C':>8}{'vdd V':>8}{'droop_mv':>12}{'worst_code':>12}{'worst_line':>12}  verdict",
    ]
    for point in HOLD_POINTS:
        process, temp, vdd = point
        figures, error, _ = outcomes[point]
        start = f"{process:9}{temp:>8}{vdd:>8.2f}"
        if error:
            lines.append(f"{start}{'-':>12}{'-':>12}{'-':>12}  failed: {error}")
            continue
        verdict = "pass" if figures["droop_mv"] <= HOLD_LIMIT_MV else f"over {HOLD_LIMIT_MV} mV"
        lines.append(f"{start}{figures['droop_mv']:>12.4g}{figures['worst_code']:>12.0f}"
                     f"{figures['worst_line']:>12.0f}  {verdict}")
    lines += [
        "",
        f"droop_mv is VPWR less the lowest unselected D line once a stall with CP high has settled, of at most "
        f"{HOLD_LIMIT_MV} mV.",
        "worst_code is C2C1C0 read as a binary number, and worst_line the D line that droops most.",
    ]
    return "\n".join(lines) + "\n"


def hold_sweep(netlist=None, workers=None):
    """Run decoder_hold.sp at every sweep point. Returns the table's path."""
    files = Files(netlist or default_netlist(), HOLD_DECK, [], config.build_dir() / "studies" / "hold_sweep")
    netlist = files.netlist
    workers = workers or config.workers_present()
    print(f"hold-sweep: {netlist} at {len(HOLD_POINTS)} points on {workers} workers", flush=True)
    outcomes = run_pool(Job(hold_job, files), HOLD_POINTS, workers, "hold-sweep")

    # write the table, then judge it
    output = config.build_dir() / "studies" / "hold_sweep.txt"
    output.parent.mkdir(parents=True, exist_ok=True)
    output.write_text(hold_table(outcomes, netlist))
    print(output.read_text(), end="", flush=True)
    print(f"hold-sweep: table written to {output}", flush=True)
    failed = [f"{corner_name(*point)}: {outcomes[point][1]}" for point in HOLD_POINTS if outcomes[point][1]]
    over = [f"{corner_name(*point)}: droop {outcomes[point][0]['droop_mv']:.4g} mV, over {HOLD_LIMIT_MV} mV"
            for point in HOLD_POINTS
            if not outcomes[point][1] and outcomes[point][0]["droop_mv"] > HOLD_LIMIT_MV]
    lines = judge(HOLD_RUN_KEY, failed) + judge(HOLD_DROOP_KEY, over)
    for line in lines:
        print(f"hold-sweep: {line}", flush=True)
    return output


# stuck-on stack nfet

def stuck_job(files, process, temp, vdd):
    folder, log = files.run(process, temp, vdd, STUCK_TIMEOUT)
    return measure.printed_figures(log, STUCK_FIGURES, folder / "run.log")


def stuck_on(netlist=None, workers=None):
    """Run decoder_stuck_on.sp at tt and ss on a copy of the netlist with one stack nfet stuck on."""
    source = check_netlist(netlist or default_netlist())
    folder = config.build_dir() / "studies" / "stuck_on"
    folder.mkdir(parents=True, exist_ok=True)

    # write the faulty copy
    gate, terminals, model = STUCK_DEVICE
    text, device = faults.stuck_on(source.read_text(), gate, terminals, model, "VPWR")
    copy = folder / f"{CELL}_stuck_on.spice"
    copy.write_text(text)
    print(f"stuck-on: {device} of {source} ({model}, gate {gate} between {' and '.join(terminals)}) "
          f"tied to VPWR in {copy}", flush=True)

    # run it at the sign-off corners
    files = Files(copy, STUCK_DECK, [], folder)
    outcomes = run_pool(Job(stuck_job, files), KIT_CORNERS, workers or config.workers_present(), "stuck-on")
    failed = [f"{corner_name(*point)}: {error}" for point, (_, error, _) in outcomes.items() if error]
    if failed:
        raise StudyError("stuck-on could not measure every figure:\n  " + "\n  ".join(failed))
    lines = [f"# Written by python3 -m tallycheck stuck-on from {source}",
             f"{'corner':16}{'faulty D2 mV':>14}{'selected D3 mV':>16}"]
    for point in KIT_CORNERS:
        figures = outcomes[point][0]
        lines.append(f"{corner_name(*point):16}{figures['faulty_line_mv']:>14.1f}{figures['selected_line_mv']:>16.3f}")
    output = config.build_dir() / "studies" / "stuck_on.txt"
    output.write_text("\n".join(lines) + "\n")
    print(output.read_text(), end="", flush=True)
    return output
