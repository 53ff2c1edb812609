"""Cell characterisation with ngspice."""

import re
import time as clock
import tomllib
from concurrent.futures import ProcessPoolExecutor, as_completed
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from tallycheck import cells, config, liberty, measure, studies

MODELS = studies.MODELS
KIT_INIT = studies.KIT_INIT
KIT_LEF = Path("sky130A/libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef")
KIT_REFERENCE = Path("signoff/kit_reference.toml")
SUPPLY_PORTS = {"VPWR": "vdd", "VPB": "vdd", "VGND": "0", "VNB": "0"}
POWERED = ("VPWR", "VPB")

# Gear integration with a tight truncation tolerance, so that linear
# interpolation between time points is accurate to well under a picosecond.
OPTIONS = ".option klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15"

# Leakage is taken with gmin far below it, because the default gmin alone
# draws more than the decoder's stacks leak.
LEAKAGE_GMIN = 1e-15

# thresholds as shares of the supply
DELAY_LEVEL = 0.5
SLEW_LOW, SLEW_HIGH = 0.2, 0.8
EDGES = ("rise", "fall")
SETTLED = 0.02

# run timing in s
FIRST_EDGE = 0.1e-9
TAIL = 0.01e-9
SETTLE = 1.0e-9
POINTS_PER_HALF = 40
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
    cell = cells.KIT_CELLS.get(name)
    if cell is None:
        raise CharacteriseError(f"{name}: not a kit cell with a described function")
    netlist = studies.kit_path(studies.KIT_CELLS, "kit cell netlists")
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


def edge_times(transition, load, settle_per_farad):
    """Ramp length and the window from the edge's start in which every output must settle, in s."""
    ramp = transition / (SLEW_HIGH - SLEW_LOW)
    half = ramp + SETTLE + settle_per_farad * load
    return ramp, half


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
    """A deck that holds one cell and runs a list of transients or operating points."""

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

    def header(self, options):
        vdd = self.corner.vdd
        lines = [
            f"* {self.title}",
            f".lib {self.models} {self.corner.process}",
            f".temp {self.corner.temp:g}",
            f".param vdd={vdd:g}",
            f".include {self.target.netlist}",
            options,
        ]

        # supplies, inputs and loads
        for port, level in SUPPLY_PORTS.items():
            lines.append(f"v{port.lower()} {port.lower()} 0 {vdd if level == 'vdd' else 0:g}")
        for pin in self.cell.inputs:
            lines.append(f"vin_{pin.lower()} {pin.lower()} 0 pwl({pwl(source_wave(False, vdd))})")
        for pin in self.cell.functions:
            lines.append(f"cload_{pin.lower()} {pin.lower()} 0 1f")
        lines.append(f"xdut {' '.join(port.lower() for port in self.ports)} {self.cell.name}")
        return lines

    def transients(self, related, runs, settle_per_farad):
        """A deck that writes run<n>_rise.txt and run<n>_fall.txt for each run, each from an operating point."""
        vdd = self.corner.vdd
        lines = self.header(OPTIONS)
        lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames"]
        vectors = [f"v({related.lower()})"] + [f"v({pin.lower()})" for pin in self.cell.functions]
        vectors += [f"i(v{port.lower()})" for port in POWERED] + [f"i(vin_{related.lower()})"]
        for number, run in enumerate(runs):
            transition = self.cell.transitions[run.transition] * 1e-9
            load = self.cell.loads[run.load] * 1e-12
            ramp, half = edge_times(transition, load, settle_per_farad)
            levels = dict(run.state)
            for pin in self.cell.functions:
                lines.append(f"alter cload_{pin.lower()} = {load:.6g}")
            for edge in EDGES:

                # set the side state and the edge, then run it
                for pin in self.cell.inputs:
                    wave = source_wave(False, vdd, edge, ramp) if pin == related else source_wave(levels[pin], vdd)
                    lines.append(f"alter @vin_{pin.lower()}[pwl] = [ {pwl(wave)} ]")
                lines.append(f"tran {ramp / 20:.6g} {FIRST_EDGE + half + TAIL:.9g} 0 {half / POINTS_PER_HALF:.6g}")
                lines.append(f"wrdata run{number}_{edge}.txt {' '.join(vectors)}")
                lines.append("destroy all")
        lines += ["quit", ".endc", ".end"]
        return "\n".join(lines) + "\n"

    def operating_points(self, states):
        """A deck that writes state<n>.txt with every source's current for each input state."""
        vdd = self.corner.vdd
        lines = self.header(f".option gmin={LEAKAGE_GMIN:g}")
        lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames"]
        vectors = [f"i(v{port.lower()})" for port in SUPPLY_PORTS]
        vectors += [f"i(vin_{pin.lower()})" for pin in self.cell.inputs]
        vectors += [f"v({pin.lower()})" for pin in self.cell.functions]
        for number, state in enumerate(states):
            for pin, level in state:
                lines.append(f"alter @vin_{pin.lower()}[pwl] = [ {pwl(source_wave(level, vdd))} ]")
            lines.append("op")
            lines.append(f"wrdata state{number}.txt {' '.join(vectors)}")
            lines.append("destroy all")
        lines += ["quit", ".endc", ".end"]
        return "\n".join(lines) + "\n"


# measurements of one run

def edge_figures(edge_waves, cell, related, run, vdd, transition, load, settle_per_farad):
    """Delay, slew and energy of every output that switches, for the related pin's rise and fall.

    Takes {edge: waves} and returns {edge: {"outputs": {pin: (direction, delay, slew)},
    "energy": J, "charge": C}}.
    """
    ramp, half = edge_times(transition, load, settle_per_farad)
    levels = dict(run.state)
    figures = {}
    start = FIRST_EDGE
    stop = start + half
    for edge in EDGES:
        waves = edge_waves[edge]
        time = waves["time"]
        power = -vdd * sum(waves[f"i(v{port.lower()})"] for port in POWERED)
        source = waves[f"i(vin_{related.lower()})"]
        name = f"{waves.source} {related} {edge}"
        before = cell_outputs(cell, levels, related, edge == "fall")
        after = cell_outputs(cell, levels, related, edge == "rise")

        # outputs settled at both ends, the input's 50% crossing, then each output that changes
        level = DELAY_LEVEL * vdd
        moment = measure.crossing(time, waves[f"v({related.lower()})"], level, edge, start, f"{name} input")
        outputs = {}
        rising = 0
        for pin in cell.functions:
            wave = waves[f"v({pin.lower()})"]
            for moment_name, at, high in (("start", start, before[pin]), ("end", stop, after[pin])):
                found = measure.sample(time, wave, at, f"{name} {pin}")
                rail = vdd if high else 0.0
                if abs(found - rail) > SETTLED * vdd:
                    raise measure.MeasureError(f"{name}: {pin} is at {found:.4g} V at the {moment_name} of "
                                               f"the edge, not within {SETTLED:.0%} of {rail:g} V")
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
        figures[edge] = {"outputs": outputs, "energy": energy, "charge": charge}
    return figures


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


# jobs

class PinJob:
    """Runs of one related pin at one corner in one ngspice process, or two with a side-state search.

    A pin whose arcs each have one side state is split into parts of a few
    states, so that the pool stays busy; a pin with a search runs whole.
    """

    def __init__(self, target, corner, related, folder, models, init, part=None):
        self.target, self.corner, self.related = target, corner, related
        self.folder, self.models, self.init = Path(folder), models, init
        self.part = part
        self.cell = target.cell
        self.arcs = [arc for arc in self.cell.arcs() if arc.related_pin == related]
        self.settle = self.cell.settle_ns_per_pf * 1e-9 / 1e-12
        if part is not None:
            self.size = len(part)
        else:
            states = _unique(state for arc in self.arcs for state in arc.side_states)
            self.size = len(states) * len(self.cell.transitions) * len(self.cell.loads)

    def run_list(self, runs, label):
        deck = Deck(self.target, self.corner, self.models, f"{self.cell.name} {self.related} {label} "
                    f"at {self.corner.name}")
        folder = self.folder / label
        studies.run_ngspice(deck.transients(self.related, runs, self.settle), folder, self.init, RUN_TIMEOUT)
        results = {}
        for number, run in enumerate(runs):
            waves = {edge: measure.read_wrdata(folder / f"run{number}_{edge}.txt") for edge in EDGES}
            transition = self.cell.transitions[run.transition] * 1e-9
            load = self.cell.loads[run.load] * 1e-12
            results[run] = edge_figures(waves, self.cell, self.related, run, self.corner.vdd,
                                        transition, load, self.settle)
        return results

    def grid(self, states):
        return [Run(state, transition, load) for state in states
                for transition in range(len(self.cell.transitions)) for load in range(len(self.cell.loads))]

    def __call__(self):
        """Returns the chosen side states and every run's figures."""
        if self.part is not None:
            return {"chosen": {}, "results": self.run_list(list(self.part), "grid")}

        # search the side states
        searched = [arc for arc in self.arcs if len(arc.side_states) > 1]
        results = {}
        if searched:
            search = [Run(state, *SEARCH_POINT) for arc in searched for state in arc.side_states]
            results = self.run_list(_unique(search), "search")
        chosen = choose_states(self.arcs, results)

        # run the grid for the chosen states, with the capacitance runs
        runs = self.grid(_unique(chosen.values())) + capacitance_runs(self.cell, self.related)
        results.update(self.run_list([run for run in _unique(runs) if run not in results], "grid"))
        return {"chosen": chosen, "results": results}


def capacitance_runs(cell, related):
    others = tuple(pin for pin in cell.inputs if pin != related)
    return [Run(state, *CAPACITANCE_POINT) for state in cell.states(others)]


def states_per_job(workers):
    """Side states of a pin that one job runs over the whole grid."""
    # Every job spends about 8 s loading the models. Two workers finish
    # sooner with fewer loads, more workers with smaller jobs that keep them
    # all busy.
    return 4 if workers <= 2 else 2


def pin_jobs(target, corner, related, folder, models, init, per_job=2):
    """The jobs of one related pin: whole with a search, else in parts of a few side states."""
    cell = target.cell
    arcs = [arc for arc in cell.arcs() if arc.related_pin == related]
    if not arcs:
        raise CharacteriseError(f"{cell.name}: input {related} has no arc")
    if any(len(arc.side_states) > 1 for arc in arcs):
        return [PinJob(target, corner, related, folder, models, init)]
    states = _unique(arc.side_states[0] for arc in arcs)
    groups = [[Run(state, transition, load) for state in states[start:start + per_job]
               for transition in range(len(cell.transitions)) for load in range(len(cell.loads))]
              for start in range(0, len(states), per_job)]

    # the states that move no output give only the capacitance, in the last job
    groups[-1] += [run for run in capacitance_runs(cell, related) if run.state not in states]
    return [PinJob(target, corner, related, Path(folder) / f"part{number}", models, init, tuple(runs))
            for number, runs in enumerate(groups)]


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


class LeakageJob:
    """Operating points of every input state, or the cell's named states."""

    def __init__(self, target, corner, folder, models, init):
        self.target, self.corner = target, corner
        self.folder, self.models, self.init = Path(folder), models, init
        self.size = 0

    def __call__(self):
        cell = self.target.cell
        states = list(cell.leakage_states) or list(cell.states())
        deck = Deck(self.target, self.corner, self.models, f"{cell.name} leakage at {self.corner.name}")
        folder = self.folder / "leakage"
        studies.run_ngspice(deck.operating_points(states), folder, self.init, RUN_TIMEOUT)
        vdd = self.corner.vdd
        found = []
        for number, state in enumerate(states):
            waves = measure.read_wrdata(folder / f"state{number}.txt")
            check_levels(waves, cell, state, vdd)
            power = 0.0
            for port, level in SUPPLY_PORTS.items():
                power += measure.leakage(waves, f"v{port.lower()}", vdd if level == "vdd" else 0.0)
            for pin, high in state:
                power += measure.leakage(waves, f"vin_{pin.lower()}", vdd if high else 0.0)
            found.append({"when": cells.when_text(state), "value": power * 1e9})
        default = measure.mean([entry["value"] for entry in found], f"{cell.name} leakage")
        return {"default": default, "states": found}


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


def _timed(job):
    start = clock.monotonic()
    try:
        return job(), None, clock.monotonic() - start
    except (CharacteriseError, studies.StudyError, measure.MeasureError, cells.FunctionError) as error:
        return None, str(error), clock.monotonic() - start


# the whole library

def characterise(targets, corner_list, folder, library_folder, library_prefix, workers=None):
    """Characterise every target at every corner and write one library for each corner."""
    models = studies.kit_path(MODELS, "model library")
    init = studies.kit_path(KIT_INIT, "ngspice start-up file")
    workers = workers or config.workers_present()
    per_job = states_per_job(workers)
    for target in targets:
        if not Path(target.netlist).is_file():
            raise CharacteriseError(f"{target.netlist}: netlist not found")

    # jobs for each related pin and one for leakage, the largest first
    jobs = []
    for corner in corner_list:
        for target in targets:
            base = Path(folder) / corner.name / target.cell.name
            for pin in target.cell.inputs:
                for number, job in enumerate(pin_jobs(target, corner, pin, base / pin, models, init, per_job)):
                    jobs.append(((corner.name, target.cell.name, pin, str(number)), job))
            jobs.append(((corner.name, target.cell.name, "leakage"),
                         LeakageJob(target, corner, base, models, init)))
    jobs.sort(key=lambda item: -item[1].size)
    print(f"characterise: {len(targets)} cells at {len(corner_list)} corners, {len(jobs)} jobs "
          f"on {workers} workers", flush=True)

    # run them
    start = clock.monotonic()
    outcomes = {}
    with ProcessPoolExecutor(max_workers=workers) as pool:
        futures = {pool.submit(_timed, job): key for key, job in jobs}
        for future in as_completed(futures):
            key = futures[future]
            result, error, seconds = future.result()
            outcomes[key] = (result, error)
            state = "done" if error is None else f"failed: {error}"
            print(f"characterise: {' '.join(key)} {state} ({seconds:.0f} s)", flush=True)
    failed = [f"{' '.join(key)}: {error}" for key, (_, error) in outcomes.items() if error]
    if failed:
        raise CharacteriseError("characterise could not measure every figure:\n  " + "\n  ".join(failed))

    # write one library for each corner
    written = []
    for corner in corner_list:
        library = [assemble(target, corner, outcomes) for target in targets]
        name = f"{library_prefix}__{corner.name}"
        path = Path(library_folder) / f"{name}.lib"
        corner_data = {"name": corner.name, "temp": corner.temp, "vdd": corner.vdd}
        liberty.write_library(path, name, corner_data, library, "tallycheck's characterise step")
        print(f"characterise: wrote {path}", flush=True)
        written.append(path)
    print(f"characterise: {clock.monotonic() - start:.0f} s in all", flush=True)
    return written


def assemble(target, corner, outcomes):
    """One cell's Liberty data from its jobs' outcomes at one corner."""
    cell = target.cell
    inputs, outputs = {}, {pin: {"function": text, "max_capacitance": max(cell.loads), "arcs": []}
                           for pin, text in cell.functions.items()}
    for pin in cell.inputs:
        chosen = {(arc.pin, table): arc.side_states[0] for arc in cell.arcs()
                  if arc.related_pin == pin and len(arc.side_states) == 1 for table in TABLE_PICKS}
        results = {}
        for key, (result, _) in outcomes.items():
            if key[:3] == (corner.name, cell.name, pin):
                chosen.update(result["chosen"])
                results.update(result["results"])
        arcs, capacitance = pin_tables(cell, pin, chosen, results, corner.vdd)
        inputs[pin] = capacitance
        for arc in arcs:
            outputs[arc["pin"]]["arcs"].append(arc)
    leakage = outcomes[(corner.name, cell.name, "leakage")][0]
    return {"name": cell.name, "area": target.area, "leakage": leakage, "inputs": inputs, "outputs": outputs}


def characterise_kit_reference(workers=None):
    """The kit's cells of the reference configuration, from the kit's own netlists."""
    configuration = config.root() / KIT_REFERENCE
    with open(configuration, "rb") as handle:
        names = tomllib.load(handle).get("library", {}).get("cells")
    if not names:
        raise CharacteriseError(f"{configuration}: library.cells is missing or empty")
    folder = config.build_dir() / "kit_reference"
    return characterise([kit_target(name) for name in names], corners(KIT_REFERENCE), folder / "characterise",
                        folder / "lib", "kit_reference", workers)


def characterise_library(cell_names=None, workers=None):
    names = cell_names or config.listed_cells()
    targets = [library_target(name) for name in names]
    return characterise(targets, corners(), config.build_dir() / "characterise",
                        config.build_dir() / "lib", liberty.LIBRARY, workers)
