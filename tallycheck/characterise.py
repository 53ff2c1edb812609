"""Cell characterisation with ngspice."""

import math
import re
import resource
import shutil
import threading
import time as clock
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from tallycheck import cells, config, kitcells, layout, liberty, measure, studies
from tallycheck.session import Session, SessionError

MODELS = studies.MODELS
KIT_INIT = studies.KIT_INIT
KIT_LEF = Path("sky130A/libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef")
KIT_REFERENCE = Path("signoff/kit_reference.toml")
SUPPLY_PORTS = {"VPWR": "vdd", "VPB": "vdd", "VGND": "0", "VNB": "0"}
POWERED = ("VPWR", "VPB")

# Trapezoidal integration, slightly damped so that capacitor currents do not
# ring and the supply currents can settle for the stop, with a tight truncation
# tolerance, so that linear interpolation between time points is accurate to
# well under a picosecond.
OPTIONS = ".option klu method=trap xmu=0.49 reltol=1e-3 chgtol=1e-16 trtol=0.15 gmin=1e-12"
TRANSIENT_GMIN = 1e-12

# Leakage is taken with gmin far below it, because the default gmin alone
# draws more than the decoder's stacks leak.
LEAKAGE_GMIN = 1e-15

# thresholds as shares of the supply
DELAY_LEVEL = 0.5
SLEW_LOW, SLEW_HIGH = 0.2, 0.8
EDGES = ("rise", "fall")
SETTLED = 0.02

# A transient stops once the input edge is complete, every output lies within
# STOP_LEVEL of the supply of its final rail and each powered supply's current
# lies within STOP_CURRENT of the final state's static current.
STOP_LEVEL = 0.005
STOP_CURRENT = 1e-6

# run timing in s: a run that has not stopped by the end of its first window
# (the ramp, then WINDOW and WINDOW_PER_FARAD for the load) runs on for
# EXTENSIONS more windows, and then fails
FIRST_EDGE = 0.1e-9
WINDOW = 1.0e-9
WINDOW_PER_FARAD = 40e-9 / 1e-12
EXTENSIONS = 4
POINTS_PER_WINDOW = 40
RUN_TIMEOUT = 3600

# the grid point of the side-state search and of the input capacitance
SEARCH_POINT = (3, 3)
CAPACITANCE_POINT = (3, 0)

NUMBER = r"\d+(?:\.\d*)?|\.\d+"


class CharacteriseError(Exception):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    temp: float
    vdd: float


@dataclass(frozen=True)
class Target:
    """A cell to characterise: its function, the netlist that holds it and its area."""
    cell: cells.Cell
    netlist: Path
    area: float


# corners and targets

def corners(configuration=None):
    """The locked corners of the sign-off configuration, through its include."""
    path = config.root() / (configuration or config.CONFIG)
    found = {}
    for data in _configuration_chain(path, ()):
        for entry in data.get("corner", []):
            if "name" not in entry:
                raise CharacteriseError(f"{path}: a corner has no name")
            found.setdefault(entry["name"], {}).update(entry)
    result = []
    for name, entry in found.items():
        missing = [key for key in ("process", "temp", "vdd") if key not in entry]
        if missing:
            raise CharacteriseError(f"{path}: corner {name} has no {', '.join(missing)}")
        values = [entry[key] for key in ("temp", "vdd")]
        if not all(isinstance(value, (int, float)) and not isinstance(value, bool) for value in values):
            raise CharacteriseError(f"{path}: corner {name} has a temp or vdd that is not a number")
        result.append(Corner(name, entry["process"], float(entry["temp"]), float(entry["vdd"])))
    if not result:
        raise CharacteriseError(f"{path}: no corners")
    return result


def _configuration_chain(path, seen):
    path = path.resolve()
    if path in seen:
        raise CharacteriseError(f"{path}: includes itself through {' '.join(str(item) for item in seen)}")
    if not path.is_file():
        raise CharacteriseError(f"{path}: configuration not found")
    with open(path, "rb") as handle:
        data = tomllib.load(handle)
    chain = [data]
    include = data.get("include")
    for name in [include] if isinstance(include, str) else include or []:
        chain += _configuration_chain(config.root() / name, seen + (path,))
    return chain


def lef_area(path, macro):
    """Width times height of a MACRO's SIZE in a LEF file, in um2."""
    path = Path(path)
    if not path.is_file():
        raise CharacteriseError(f"{path}: LEF not found")
    inside = False
    for line in path.read_text().splitlines():
        words = line.split()
        if words[:2] == ["MACRO", macro]:
            inside = True
        elif inside and words[:1] == ["SIZE"]:
            match = re.fullmatch(rf"SIZE\s+({NUMBER})\s+BY\s+({NUMBER})\s*;", line.strip())
            if not match or float(match[1]) <= 0 or float(match[2]) <= 0:
                raise CharacteriseError(f"{path}: garbled SIZE of {macro}: {line.strip()}")
            return round(float(match[1]) * float(match[2]), 6)
        elif inside and words[:2] == ["END", macro]:
            break
    raise CharacteriseError(f"{path}: no SIZE for MACRO {macro}")


def library_target(name):
    cell = cells.LIBRARY_CELLS.get(name)
    if cell is None:
        raise CharacteriseError(f"{name}: not a library cell with a described function")
    netlist = config.build_dir() / "extracted" / f"{name}.spice"
    return Target(cell, netlist, lef_area(config.root() / "lef" / f"{name}.lef", name))


def kit_target(name):
    """A kit cell as the kit's Liberty and LEF describe it, on its layout as sign-off extracts it."""
    try:
        cell = kitcells.read_cell(name, studies.kit_path(kitcells.KIT_LIBERTY, "kit Liberty"))
    except kitcells.KitCellError as error:
        raise CharacteriseError(str(error)) from None
    netlist = config.build_dir() / "extracted" / f"{name}.spice"
    return Target(cell, netlist, lef_area(studies.kit_path(KIT_LEF, "kit LEF"), name))


def subckt_ports(netlist, name):
    """The port order of a .subckt, read as ngspice joins its continuation lines."""
    netlist = Path(netlist)
    if not netlist.is_file():
        raise CharacteriseError(f"{netlist}: netlist not found")
    lines = netlist.read_text().splitlines()
    for number, line in enumerate(lines):
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == name:
            ports = words[2:]
            for following in lines[number + 1:]:
                text = following.strip()
                if text.startswith("*") or not text:
                    continue
                if not text.startswith("+"):
                    break
                ports += text[1:].split()
            if "params:" in [port.lower() for port in ports]:
                ports = ports[:[port.lower() for port in ports].index("params:")]
            return [port for port in ports if "=" not in port]
    raise CharacteriseError(f"{netlist}: no .subckt {name}")


# runs

@dataclass(frozen=True)
class Run:
    """One grid point in one side state, run as a rising and a falling edge of the related pin."""
    state: tuple
    transition: int
    load: int


def edge_times(transition, load):
    """Ramp length, first window and the longest run from the edge's start, in s."""
    ramp = transition / (SLEW_HIGH - SLEW_LOW)
    window = ramp + WINDOW + WINDOW_PER_FARAD * load
    return ramp, window, window * (1 + EXTENSIONS)


def final_state(cell, state, related, edge):
    """Every input's level once the related pin's edge is over, in the cell's pin order."""
    levels = dict(state)
    levels[related] = edge == "rise"
    return tuple((pin, levels[pin]) for pin in cell.inputs)


def source_wave(level, vdd, edge=None, ramp=None):
    """A held level, or one edge at FIRST_EDGE away from the level held before it."""
    value = vdd if level else 0.0
    if edge is None:
        return [0.0, value, 1.0, value]
    start, end = (0.0, vdd) if edge == "rise" else (vdd, 0.0)
    return [0.0, start, FIRST_EDGE, start, FIRST_EDGE + ramp, end, 1.0, end]


def pwl(values):
    return " ".join(f"{value:.9g}" for value in values)


class Deck:
    """The circuit of one cell with its sources and loads, and the control lines of its runs."""

    def __init__(self, target, corner, models, title):
        self.target = target
        self.corner = corner
        self.models = models
        self.title = title
        self.cell = target.cell
        self.ports = subckt_ports(target.netlist, self.cell.name)
        known = set(self.cell.inputs) | set(self.cell.functions) | set(SUPPLY_PORTS)
        unknown = [port for port in self.ports if port not in known]
        if unknown:
            raise CharacteriseError(f"{target.netlist}: {self.cell.name} has ports that its function "
                                    f"does not name: {' '.join(unknown)}")
        absent = sorted(known - set(self.ports))
        if absent:
            raise CharacteriseError(f"{target.netlist}: {self.cell.name} lacks ports {' '.join(absent)}")

    def circuit(self, options=None):
        """The circuit that a session sources once: models, corner, cell, sources and loads."""
        vdd = self.corner.vdd
        lines = [
            f"* {self.title}",
            f".lib {self.models} {self.corner.process}",
            f".temp {self.corner.temp:g}",
            f".param vdd={vdd:g}",
            f".include {self.target.netlist}",
            options or OPTIONS,
        ]

        # supplies, inputs and loads
        for port, level in SUPPLY_PORTS.items():
            lines.append(f"v{port.lower()} {port.lower()} 0 {vdd if level == 'vdd' else 0:g}")
        for pin in self.cell.inputs:
            lines.append(f"vin_{pin.lower()} {pin.lower()} 0 pwl({pwl(source_wave(False, vdd))})")
        for pin in self.cell.functions:
            lines.append(f"cload_{pin.lower()} {pin.lower()} 0 1f")
        lines.append(f"xdut {' '.join(port.lower() for port in self.ports)} {self.cell.name}")
        return "\n".join(lines + [".end"]) + "\n"

    def transient_lines(self, related, runs, prefix="", points=None, fixed=None):
        """Control lines that write PREFIXrun<n>_rise.txt and _fall.txt for each run, each from an operating point.

        Each transient ends by the stop of stop_lines. The static current of
        each final state comes from an operating point first. The benchmark's
        baseline passes fixed, a function of ramp and load that gives a window
        to run instead, with no stop.
        """
        vdd = self.corner.vdd
        points = points or POINTS_PER_WINDOW
        lines = ["delete all"]
        finals = _unique(final_state(self.cell, run.state, related, edge) for run in runs for edge in EDGES)
        for number, state in enumerate(finals):
            lines += self.static_lines(number, state)
        vectors = [f"v({related.lower()})"] + [f"v({pin.lower()})" for pin in self.cell.functions]
        vectors += [f"i(v{port.lower()})" for port in POWERED] + [f"i(vin_{related.lower()})"]
        for number, run in enumerate(runs):
            transition = self.cell.transitions[run.transition] * 1e-9
            load = self.cell.loads[run.load] * 1e-12
            ramp, window, longest = edge_times(transition, load)
            levels = dict(run.state)
            for pin in self.cell.functions:
                lines.append(f"alter cload_{pin.lower()} = {load:.6g}")
            for edge in EDGES:

                # set the side state and the edge, then run it to the stop
                for pin in self.cell.inputs:
                    wave = source_wave(False, vdd, edge, ramp) if pin == related else source_wave(levels[pin], vdd)
                    lines.append(f"alter @vin_{pin.lower()}[pwl] = [ {pwl(wave)} ]")
                final = final_state(self.cell, run.state, related, edge)
                end = FIRST_EDGE + longest
                if fixed is None:
                    lines += self.stop_lines(finals.index(final), final, FIRST_EDGE + ramp)
                else:
                    end = FIRST_EDGE + fixed(ramp, load)
                lines.append(f"tran {ramp / 20:.6g} {end:.9g} 0 {window / points:.6g}")
                lines.append(f"wrdata {prefix}run{number}_{edge}.txt {' '.join(vectors)}")

                # An operating point after the stop would test its conditions, which name time.
                lines += ["destroy all", "delete all"]
        return lines

    def static_lines(self, number, state):
        """Control lines that keep each powered supply's static current in a state, less and plus STOP_CURRENT."""
        lines = [f"alter @vin_{pin.lower()}[pwl] = [ {pwl(source_wave(level, self.corner.vdd))} ]"
                 for pin, level in state]
        lines.append("op")
        for port in POWERED:
            name = f"s{number}_{port.lower()}"
            lines += [f"let {name}_low = i(v{port.lower()}) - {STOP_CURRENT:g}",
                      f"let {name}_high = i(v{port.lower()}) + {STOP_CURRENT:g}",
                      f'set {name}_low = "$&{name}_low"',
                      f'set {name}_high = "$&{name}_high"']
        lines.append("destroy all")
        return lines

    def stop_lines(self, number, state, edge_end):
        """The stop of one transient. It is issued before every run, since a reset drops it."""
        vdd = self.corner.vdd
        conditions = [f"time > {edge_end:.9g}"]
        for pin in self.cell.functions:
            rail = vdd if self.cell.value(pin, state) else 0.0
            conditions += [f"v({pin.lower()}) > {rail - vdd * STOP_LEVEL:.6g}",
                           f"v({pin.lower()}) < {rail + vdd * STOP_LEVEL:.6g}"]
        for port in POWERED:
            name = f"s{number}_{port.lower()}"
            conditions += [f"i(v{port.lower()}) > ${name}_low", f"i(v{port.lower()}) < ${name}_high"]
        return ["stop " + " ".join(f"when {condition}" for condition in conditions)]

    def probe_lines(self, related, runs, window, prefix=""):
        """Control lines for runs whose outcome is not known beforehand: a fixed window and no stop.

        Each writes PREFIXprobe<n>.txt for the related pin's rising edge; read
        them with probe_crossing.
        """
        vdd = self.corner.vdd
        vectors = [f"v({related.lower()})"] + [f"v({pin.lower()})" for pin in self.cell.functions]
        lines = ["delete all"]
        for number, run in enumerate(runs):
            transition = self.cell.transitions[run.transition] * 1e-9
            load = self.cell.loads[run.load] * 1e-12
            ramp = edge_times(transition, load)[0]
            levels = dict(run.state)
            for pin in self.cell.functions:
                lines.append(f"alter cload_{pin.lower()} = {load:.6g}")
            for pin in self.cell.inputs:
                wave = source_wave(False, vdd, "rise", ramp) if pin == related else source_wave(levels[pin], vdd)
                lines.append(f"alter @vin_{pin.lower()}[pwl] = [ {pwl(wave)} ]")
            lines.append(f"tran {ramp / 20:.6g} {FIRST_EDGE + ramp + window:.9g} 0 {window / POINTS_PER_WINDOW:.6g}")
            lines.append(f"wrdata {prefix}probe{number}.txt {' '.join(vectors)}")
            lines.append("destroy all")
        return lines

    def operating_point_lines(self, states, prefix=""):
        """Control lines that write PREFIXstate<n>.txt with every source's current, at the leakage gmin."""
        vdd = self.corner.vdd
        lines = ["delete all", f"option gmin={LEAKAGE_GMIN:g}"]
        vectors = [f"i(v{port.lower()})" for port in SUPPLY_PORTS]
        vectors += [f"i(vin_{pin.lower()})" for pin in self.cell.inputs]
        vectors += [f"v({pin.lower()})" for pin in self.cell.functions]
        for number, state in enumerate(states):
            for pin, level in state:
                lines.append(f"alter @vin_{pin.lower()}[pwl] = [ {pwl(source_wave(level, vdd))} ]")
            lines.append("op")
            lines.append(f"wrdata {prefix}state{number}.txt {' '.join(vectors)}")
            lines.append("destroy all")
        lines.append(f"option gmin={TRANSIENT_GMIN:g}")
        return lines


def probe_crossing(waves, pin, level, direction, after):
    """When a probe's output passed the level in the direction, or None if it did not switch in its window."""
    name = f"{waves.source} {pin}"
    time, wave = measure.check_wave(waves["time"], waves[f"v({pin.lower()})"], name)
    if not time[0] <= after <= time[-1]:
        raise measure.MeasureError(f"{name}: {after:.4g} s is outside the run, {time[0]:.4g} s to {time[-1]:.4g} s")
    found = [moment for moment in measure.crossings(time, wave, level, direction, name) if moment >= after]
    return found[0] if found else None


# measurements of one run

def edge_figures(edge_waves, cell, related, run, vdd, transition, load):
    """Delay, slew and energy of every output that switches, for the related pin's rise and fall.

    Takes {edge: waves} and returns {edge: {"outputs": {pin: (direction, delay, slew)},
    "energy": J, "charge": C, "extensions": windows added, "points": time points}}.
    Each run must have stopped before its longest window ended.
    """
    ramp, window, longest = edge_times(transition, load)
    levels = dict(run.state)
    figures = {}
    start = FIRST_EDGE
    for edge in EDGES:
        waves = edge_waves[edge]
        time = waves["time"]
        power = -vdd * sum(waves[f"i(v{port.lower()})"] for port in POWERED)
        source = waves[f"i(vin_{related.lower()})"]
        name = f"{waves.source} {related} {edge}"
        before = cell_outputs(cell, levels, related, edge == "fall")
        after = cell_outputs(cell, levels, related, edge == "rise")
        stop = settled_end(time, waves, cell, after, vdd, start + longest, name)

        # outputs settled at both ends, the input's 50% crossing, then each output that changes
        level = DELAY_LEVEL * vdd
        moment = measure.crossing(time, waves[f"v({related.lower()})"], level, edge, start, f"{name} input")
        outputs = {}
        rising = 0
        for pin in cell.functions:
            wave = waves[f"v({pin.lower()})"]
            for moment_name, at, high, share in (("start", start, before[pin], SETTLED),
                                                 ("end", stop, after[pin], STOP_LEVEL)):
                found = measure.sample(time, wave, at, f"{name} {pin}")
                rail = vdd if high else 0.0
                if abs(found - rail) > share * vdd:
                    raise measure.MeasureError(f"{name}: {pin} is at {found:.4g} V at the {moment_name} of "
                                               f"the edge, not within {share:.1%} of {rail:g} V")
            if before[pin] == after[pin]:
                continue
            direction = "rise" if after[pin] else "fall"
            rising += after[pin]
            outputs[pin] = (direction,
                            measure.crossing(time, wave, level, direction, start, f"{name} {pin}") - moment,
                            slew(time, wave, vdd, direction, start, f"{name} {pin}"))

        # supply energy less leakage and the charge of rising loads
        drawn = measure.energy(time, power, 1.0, start, stop, f"{name} supplies")
        resting = 0.5 * (measure.sample(time, power, start) + measure.sample(time, power, stop))
        energy = drawn - resting * (stop - start) - rising * load * vdd * vdd
        charge = -measure.energy(time, source, 1.0, start, stop, f"{name} input source")
        extensions = max(0, math.ceil((stop - start) / window - 1e-9) - 1)
        figures[edge] = {"outputs": outputs, "energy": energy, "charge": charge, "extensions": extensions,
                         "points": int(np.asarray(time).size)}
    return figures


def settled_end(time, waves, cell, after, vdd, end, name):
    """The run's last time, which must come before the end of its longest window."""
    time = np.asarray(time, dtype=float)
    if time.size < 2:
        raise measure.MeasureError(f"{name}: fewer than two points")
    last = float(time[-1])
    if last < end * (1 - 1e-9):
        return last
    levels = []
    for pin in cell.functions:
        wave = waves[f"v({pin.lower()})"]
        levels.append(f"{pin} at {float(wave[-1]):.4g} V (final rail {vdd if after[pin] else 0.0:g} V)")
    currents = [f"i(v{port.lower()}) {float(waves[f'i(v{port.lower()})'][-1]) * 1e6:.4g} uA" for port in POWERED]
    raise measure.MeasureError(f"{name}: not settled by the end of its {1 + EXTENSIONS} windows at {end * 1e9:.4g} ns: "
                               f"{', '.join(levels + currents)}")


def slew(time, wave, vdd, direction, after, name):
    """From 20% to 80% of the swing (rise) or 80% to 20% (fall)."""
    first, last = (SLEW_LOW, SLEW_HIGH) if direction == "rise" else (SLEW_HIGH, SLEW_LOW)
    start = measure.crossing(time, wave, first * vdd, direction, after, name)
    return measure.crossing(time, wave, last * vdd, direction, start, name) - start


def cell_outputs(cell, levels, related, high):
    state = dict(levels)
    state[related] = high
    return {pin: cell.value(pin, tuple(state.items())) for pin in cell.functions}


# side states and tables

def slowest(candidates, name):
    """The state with the largest value, the first such in the given order on a tie."""
    if not candidates:
        raise measure.MeasureError(f"{name}: no side state to choose from")
    best = None
    for state, value in candidates:
        if not np.isfinite(value):
            raise measure.MeasureError(f"{name}: a value is not a number")
        if best is None or value > best[1]:
            best = (state, value)
    return best[0]


TABLE_PICKS = {
    "cell_rise": ("rise", 1),
    "cell_fall": ("fall", 1),
    "rise_transition": ("rise", 2),
    "fall_transition": ("fall", 2),
}


def arc_value(results, arc, state, point, table):
    """One table entry of an arc from the run of a side state at a grid point."""
    direction, column = TABLE_PICKS[table]
    run = Run(state, *point)
    if run not in results:
        raise measure.MeasureError(f"{arc.related_pin} to {arc.pin}: no run in side state "
                                   f"{cells.when_text(state)} at grid point {point}")
    figures = results[run]
    for edge in ("rise", "fall"):
        found = figures[edge]["outputs"].get(arc.pin)
        if found and found[0] == direction:
            return found[column], figures[edge]["energy"]
    raise measure.MeasureError(f"{arc.related_pin} to {arc.pin}: no {direction} of the output "
                               f"in side state {cells.when_text(state)}")


def choose_states(arcs, results):
    """For each arc and table, the slowest side state at the search point."""
    chosen = {}
    for arc in arcs:
        for table in TABLE_PICKS:
            if len(arc.side_states) == 1:
                chosen[(arc.pin, table)] = arc.side_states[0]
                continue
            candidates = [(state, arc_value(results, arc, state, SEARCH_POINT, table)[0])
                          for state in arc.side_states]
            chosen[(arc.pin, table)] = slowest(candidates, f"{arc.related_pin} to {arc.pin} {table}")
    return chosen


# chunks of work

@dataclass(frozen=True)
class Chunk:
    """Runs of one related pin, or the leakage states, of one cell at one corner, sent to a session at once."""
    corner: Corner
    target: Target
    kind: str  # "search", "grid" or "leakage"
    related: str = ""
    runs: tuple = ()

    @property
    def group(self):
        return (self.corner.name, self.target.cell.name)

    @property
    def name(self):
        return " ".join(part for part in (*self.group, self.related, self.kind) if part)


def capacitance_runs(cell, related):
    others = tuple(pin for pin in cell.inputs if pin != related)
    return [Run(state, *CAPACITANCE_POINT) for state in cell.states(others)]


def grid_chunks(corner, target, related, states, done=()):
    """One chunk for each side state and input transition over every load, then the capacitance runs left."""
    cell = target.cell
    chunks = []
    taken = set(done)
    for state in states:
        for transition in range(len(cell.transitions)):
            runs = [Run(state, transition, load) for load in range(len(cell.loads))]
            runs = [run for run in runs if run not in taken]
            taken.update(runs)
            if runs:
                chunks.append(Chunk(corner, target, "grid", related, tuple(runs)))
    rest = [run for run in capacitance_runs(cell, related) if run not in taken]
    if rest:
        chunks.append(Chunk(corner, target, "grid", related, tuple(rest)))
    return chunks


def first_chunks(corner, target):
    """The chunks that need no earlier result: a search for each pin that has one, else its grid, then leakage."""
    cell = target.cell
    chunks = []
    for related in cell.inputs:
        arcs = [arc for arc in cell.arcs() if arc.related_pin == related]
        if not arcs:
            raise CharacteriseError(f"{cell.name}: input {related} has no arc")
        if any(len(arc.side_states) > 1 for arc in arcs):
            search = _unique(Run(state, *SEARCH_POINT) for arc in arcs for state in arc.side_states)
            chunks.append(Chunk(corner, target, "search", related, tuple(search)))
        else:
            chunks += grid_chunks(corner, target, related, _unique(arc.side_states[0] for arc in arcs))
    states = tuple(cell.leakage_states) or tuple(cell.states())
    chunks.append(Chunk(corner, target, "leakage", "", states))
    return chunks


def run_chunk(chunk, session, models_deck, number, **timing):
    """Run a chunk in a session and measure it. Returns {Run: figures} or the leakage figures.

    timing goes to Deck.transient_lines, for the benchmark.
    """
    cell = chunk.target.cell
    prefix = f"c{number}_"
    folder = session.folder
    if chunk.kind == "leakage":
        session.run(models_deck.operating_point_lines(chunk.runs, prefix))
        result = leakage_figures(folder, prefix, cell, chunk.runs, chunk.corner.vdd)
        names = [folder / f"{prefix}state{index}.txt" for index in range(len(chunk.runs))]
    else:
        session.run(models_deck.transient_lines(chunk.related, chunk.runs, prefix, **timing))
        result = {}
        names = []
        for index, run in enumerate(chunk.runs):
            files = {edge: folder / f"{prefix}run{index}_{edge}.txt" for edge in EDGES}
            waves = {edge: measure.read_wrdata(path) for edge, path in files.items()}
            transition = cell.transitions[run.transition] * 1e-9
            load = cell.loads[run.load] * 1e-12
            result[run] = edge_figures(waves, cell, chunk.related, run, chunk.corner.vdd, transition, load)
            names += files.values()

    # the files of a chunk that was measured are not needed again
    for path in names:
        path.unlink()
    return result


def leakage_figures(folder, prefix, cell, states, vdd):
    found = []
    for number, state in enumerate(states):
        waves = measure.read_wrdata(Path(folder) / f"{prefix}state{number}.txt")
        check_levels(waves, cell, state, vdd)
        power = 0.0
        for port, level in SUPPLY_PORTS.items():
            power += measure.leakage(waves, f"v{port.lower()}", vdd if level == "vdd" else 0.0)
        for pin, high in state:
            power += measure.leakage(waves, f"vin_{pin.lower()}", vdd if high else 0.0)
        found.append({"when": cells.when_text(state), "value": power * 1e9})
    default = measure.mean([entry["value"] for entry in found], f"{cell.name} leakage")
    return {"default": default, "states": found}


class Plan:
    """The chunks of every cell at every corner, handed out to worker threads.

    A worker keeps its session, and so its loaded models, for as long as its
    cell and corner have chunks left. When they run out it moves to the
    group with the most chunks beyond the workers already on it, unless
    those chunks, shared with one more worker, would take less time than a
    model load, as measured so far. It stops when no group is left to move
    to. A search's result adds the grid of the states it chose.
    """

    def __init__(self, targets, corner_list):
        self.queues = {}
        for corner in corner_list:
            for target in targets:
                chunks = first_chunks(corner, target)
                self.queues[chunks[0].group] = list(chunks)
        self.workers = {group: 0 for group in self.queues}
        self.searching = 0
        self.results = {}
        self.chosen = {}
        self.leakage = {}
        self.errors = []
        self.transients = 0
        self.loads = 0
        self.count = 0
        self.extended = 0
        self.most_extensions = 0
        self.chunk_seconds = {group: [0.0, 0] for group in self.queues}
        self.load_seconds = [0.0, 0]
        self.lock = threading.Condition()

    def take(self, group):
        """The next chunk and its number for a worker on group (None for a new worker), or None to stop."""
        with self.lock:
            while True:
                if self.errors:
                    return None
                if group is not None and self.queues[group]:
                    return self.handed(self.queues[group].pop(0))
                spare = [(len(chunks) - self.workers[name], name) for name, chunks in self.queues.items()
                         if len(chunks) > self.workers[name] and self.worth_a_load(name)]
                if spare:
                    best = max(spare, key=lambda item: item[0])[1]
                    if group is not None:
                        self.workers[group] -= 1
                    self.workers[best] += 1
                    self.loads += 1
                    return self.handed(self.queues[best].pop(0))
                if not self.searching:
                    if group is not None:
                        self.workers[group] -= 1
                    return None
                self.lock.wait()

    def worth_a_load(self, group):
        """Whether the chunks left in group, shared with one more worker, outlast a model load."""
        seconds, chunks = self.chunk_seconds[group]
        load, loads = self.load_seconds
        if not chunks or not loads:
            return True
        return len(self.queues[group]) * seconds / chunks / (self.workers[group] + 1) > load / loads

    def loaded(self, seconds):
        with self.lock:
            self.load_seconds[0] += seconds
            self.load_seconds[1] += 1

    def handed(self, chunk):
        self.searching += chunk.kind == "search"
        self.count += 1
        return chunk, self.count

    def done(self, chunk, result, seconds=0.0):
        with self.lock:
            key = (*chunk.group, chunk.related)
            self.chunk_seconds[chunk.group][0] += seconds
            self.chunk_seconds[chunk.group][1] += 1
            if chunk.kind == "leakage":
                self.leakage[chunk.group] = result
            else:
                self.results.setdefault(key, {}).update(result)
                self.transients += 2 * len(chunk.runs)
                added = [figures[edge]["extensions"] for figures in result.values() for edge in EDGES]
                self.extended += sum(1 for count in added if count)
                self.most_extensions = max([self.most_extensions] + added)
            if chunk.kind == "search":
                self.searching -= 1
                try:
                    self.queue_grid(chunk, result)
                except (measure.MeasureError, CharacteriseError) as error:
                    self.errors.append(f"{chunk.name}: {error}")
            self.lock.notify_all()

    def queue_grid(self, chunk, result):
        """The grid of the states that a search chose, ahead of the group's other chunks."""
        cell = chunk.target.cell
        arcs = [arc for arc in cell.arcs() if arc.related_pin == chunk.related]
        chosen = choose_states(arcs, result)
        self.chosen[(*chunk.group, chunk.related)] = chosen
        grid = grid_chunks(chunk.corner, chunk.target, chunk.related, _unique(chosen.values()), result)
        self.queues[chunk.group][:0] = grid

    def failed(self, chunk, error):
        with self.lock:
            self.searching -= chunk.kind == "search"
            self.errors.append(f"{chunk.name}: {error}")
            self.lock.notify_all()


def work(plan, number, folder, models, init):
    """One worker thread: chunks in a session of its own, in folder/worker<number>/CORNER_CELL."""
    group, session, deck = None, None, None
    try:
        while True:
            taken = plan.take(group)
            if taken is None:
                return
            chunk, count = taken
            try:
                if chunk.group != group:
                    if session is not None:
                        session.close()
                        session = None
                    group = chunk.group
                    deck = Deck(chunk.target, chunk.corner, models, f"{chunk.target.cell.name} at {chunk.corner.name}")
                    start = clock.monotonic()
                    session = Session(deck.circuit(), Path(folder) / f"worker{number}" / "_".join(group),
                                      init, RUN_TIMEOUT)
                    plan.loaded(clock.monotonic() - start)
                start = clock.monotonic()
                result = run_chunk(chunk, session, deck, count)
            except (CharacteriseError, SessionError, measure.MeasureError, cells.FunctionError) as error:
                plan.failed(chunk, error)
                return
            except Exception as error:

                # Let the other workers stop rather than wait for this chunk.
                plan.failed(chunk, f"{type(error).__name__}: {error}")
                raise
            plan.done(chunk, result, clock.monotonic() - start)
    finally:
        if session is not None:
            session.close()


def pin_tables(cell, related, chosen, results, vdd):
    """The arcs' tables and the pin's capacitance from the runs of one related pin."""
    arcs = []
    size = (len(cell.transitions), len(cell.loads))
    for arc in cell.arcs():
        if arc.related_pin != related:
            continue
        entry = {"pin": arc.pin, "related_pin": arc.related_pin, "timing_sense": arc.timing_sense,
                 "index_1": list(cell.transitions), "index_2": list(cell.loads), "side_states": {}}
        for table in TABLE_PICKS:
            state = chosen[(arc.pin, table)]
            entry["side_states"][table] = cells.when_text(state)
            values = np.zeros(size)
            energies = np.zeros(size)
            for transition in range(size[0]):
                for load in range(size[1]):
                    value, energy = arc_value(results, arc, state, (transition, load), table)
                    values[transition, load] = value * 1e9
                    energies[transition, load] = energy * 1e12
            entry[table] = values.tolist()
            if table.startswith("cell_"):
                entry[table.replace("cell_", "") + "_power"] = energies.tolist()
        arcs.append(entry)

    # capacitance from charge over swing, the largest over every side state
    charges = {"rise": [], "fall": []}
    for run in capacitance_runs(cell, related):
        if run not in results:
            raise measure.MeasureError(f"{cell.name} {related}: no capacitance run in side state "
                                       f"{cells.when_text(run.state)}")
        charges["rise"].append(results[run]["rise"]["charge"] / vdd)
        charges["fall"].append(-results[run]["fall"]["charge"] / vdd)
    rise = measure.worst(charges["rise"], f"{related} rise capacitance") * 1e12
    fall = measure.worst(charges["fall"], f"{related} fall capacitance") * 1e12
    capacitance = {"capacitance": 0.5 * (rise + fall), "rise_capacitance": rise, "fall_capacitance": fall}
    return arcs, capacitance


def check_levels(waves, cell, state, vdd):
    for pin in cell.functions:
        level = waves[f"v({pin.lower()})"]
        if level.size != 1:
            raise measure.MeasureError(f"{waves.source}: {level.size} rows where an operating point has one")
        high = cell.value(pin, state)
        if abs(level[0] - (vdd if high else 0.0)) > 0.1 * vdd:
            raise measure.MeasureError(f"{waves.source}: {pin} is at {level[0]:.3g} V in state "
                                       f"{cells.when_text(state)}, not {'high' if high else 'low'}")


def _unique(items):
    return list(dict.fromkeys(items))


# the whole library

def characterise(targets, corner_list, folder, library_folder, library_prefix, workers=None):
    """Characterise every target at every corner and write one library for each corner."""
    models = studies.kit_path(MODELS, "model library")
    init = studies.kit_path(KIT_INIT, "ngspice start-up file")
    workers = workers or config.workers_present()
    for target in targets:
        if not Path(target.netlist).is_file():
            raise CharacteriseError(f"{target.netlist}: netlist not found")
        Deck(target, corner_list[0], models, target.cell.name)
    plan = Plan(targets, corner_list)
    chunks = sum(len(chunks) for chunks in plan.queues.values())
    print(f"characterise: {len(targets)} cells at {len(corner_list)} corners, {chunks} chunks before any search, "
          f"on {workers} workers", flush=True)

    # run them
    start = clock.monotonic()
    before = child_seconds()
    if Path(folder).exists():
        shutil.rmtree(folder)
    threads = [threading.Thread(target=work, args=(plan, number, folder, models, init)) for number in range(workers)]
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join()
    if plan.errors:
        raise CharacteriseError("characterise could not measure every figure:\n  " + "\n  ".join(plan.errors))
    seconds = child_seconds() - before
    print(f"characterise: {plan.transients} transients, {plan.loads} model loads, {seconds:.0f} CPU-s in ngspice, "
          f"{clock.monotonic() - start:.0f} s", flush=True)
    print(f"characterise: {plan.extended} transients needed more than their first window, and none more than "
          f"{1 + plan.most_extensions}", flush=True)

    # write one library for each corner
    written = []
    for corner in corner_list:
        library = [assemble(target, corner, plan) for target in targets]
        name = f"{library_prefix}__{corner.name}"
        path = Path(library_folder) / f"{name}.lib"
        corner_data = {"name": corner.name, "temp": corner.temp, "vdd": corner.vdd}
        liberty.write_library(path, name, corner_data, library, "tallycheck's characterise step")
        print(f"characterise: wrote {path}", flush=True)
        written.append(path)
    return written


def child_seconds():
    """CPU time of the ngspice processes that have ended."""
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def assemble(target, corner, plan):
    """One cell's Liberty data from the plan's results at one corner."""
    cell = target.cell
    inputs, outputs = {}, {pin: {"function": text, "max_capacitance": max(cell.loads), "arcs": []}
                           for pin, text in cell.functions.items()}
    for pin in cell.inputs:
        key = (corner.name, cell.name, pin)
        chosen = {(arc.pin, table): arc.side_states[0] for arc in cell.arcs()
                  if arc.related_pin == pin and len(arc.side_states) == 1 for table in TABLE_PICKS}
        chosen.update(plan.chosen.get(key, {}))
        arcs, capacitance = pin_tables(cell, pin, chosen, plan.results.get(key, {}), corner.vdd)
        inputs[pin] = capacitance
        for arc in arcs:
            outputs[arc["pin"]]["arcs"].append(arc)
    leakage = plan.leakage[(corner.name, cell.name)]
    return {"name": cell.name, "area": target.area, "leakage": leakage, "inputs": inputs, "outputs": outputs}


def characterise_kit_reference(workers=None):
    """The kit's cells of the reference configuration, on their layouts as sign-off extracts them."""
    configuration = config.root() / KIT_REFERENCE
    if not configuration.is_file():
        raise CharacteriseError(f"{configuration}: not found")
    with open(configuration, "rb") as handle:
        names = tomllib.load(handle).get("library", {}).get("cells")
    if not names:
        raise CharacteriseError(f"{configuration}: library.cells is missing or empty")
    targets = [kit_target(name) for name in names]
    layout.run_extract(KIT_REFERENCE, names)
    folder = config.build_dir() / "kit_reference"
    return characterise(targets, corners(KIT_REFERENCE), folder / "characterise", folder / "lib", "kit_reference",
                        workers)


def characterise_library(cell_names=None, workers=None):
    names = cell_names or config.listed_cells()
    targets = [library_target(name) for name in names]
    return characterise(targets, corners(), config.build_dir() / "characterise",
                        config.build_dir() / "lib", liberty.LIBRARY, workers)
