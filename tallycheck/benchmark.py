"""The characteriser's benchmark: CPU-seconds a transient, and the largest difference from a finer run.

It runs one pin of tc_bdec3_1 over the whole grid in one side state, on the
capacitance-only and the RC netlist, at both locked corners, in each setting.
Each run is a session of its own in a process of its own, and its CPU time is
that of its ngspice process less a session that only loads the circuit. CPU
time on a shared machine varies by a factor of 2 from run to run, so each run
is repeated and the least time is taken, and the time points a transient,
which do not vary, are given beside it.
"""

from dataclasses import dataclass
from pathlib import Path

from tallycheck import characterise, config, studies
from tallycheck.characterise import Run
from tallycheck.session import Session, SessionError

CELL = "tc_bdec3_1"
PIN = "C0"
NETLISTS = (("C", Path("extracted_c")), ("RC", Path("extracted")))
GEAR = ".option klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15 gmin=1e-12"


def landed_window(ramp, load):
    """The window of the landed commit for tc_bdec3_1: the ramp, 1 ns and 100 ns/pF."""
    return ramp + 1e-9 + 100e-9 / 1e-12 * load


@dataclass(frozen=True)
class Setting:
    name: str
    options: str
    points: float
    fixed: object
    about: str


SETTINGS = (
    Setting("landed", GEAR, 40, landed_window, "Gear, a fixed window, as on the landed commit"),
    Setting("stop", GEAR, 40, None, "Gear and the stop"),
    Setting("product", characterise.OPTIONS, characterise.POINTS_PER_WINDOW, None,
            "the characteriser's own settings: damped trapezoidal integration and the stop"),
)
REFERENCE = Setting("reference", ".option klu method=gear reltol=1e-4 chgtol=1e-17 trtol=0.15 gmin=1e-12", 400,
                    None, "Gear with reltol 1e-4 and ten times the points a window")

# a difference within either of these passes
WITHIN_PS = 0.6
WITHIN_SHARE = 0.005
TIMEOUT = 3600


def target(netlist):
    cell = characterise.cells.LIBRARY_CELLS[CELL]
    area = characterise.lef_area(config.root() / "lef" / f"{CELL}.lef", CELL)
    return characterise.Target(cell, Path(netlist), area)


def grid_runs(cell):
    """The grid in the side state of the first arc from PIN."""
    state = next(arc.side_states[0] for arc in cell.arcs() if arc.related_pin == PIN)
    return tuple(Run(state, transition, load) for transition in range(len(cell.transitions))
                 for load in range(len(cell.loads)))


def bench_run(netlist, corner, setting, folder):
    """One setting on one netlist at one corner: CPU-seconds and the figures of every run."""
    try:
        return measured_run(netlist, corner, setting, folder)
    except (characterise.CharacteriseError, SessionError) as error:
        raise studies.StudyError(str(error)) from None


def measured_run(netlist, corner, setting, folder):
    models = studies.kit_path(characterise.MODELS, "model library")
    init = studies.kit_path(characterise.KIT_INIT, "ngspice start-up file")
    cell_target = target(netlist)
    deck = characterise.Deck(cell_target, corner, models, f"{CELL} benchmark {setting.name} at {corner.name}")
    circuit = deck.circuit(setting.options)

    # the models and circuit alone, then the runs
    start = characterise.child_seconds()
    Session(circuit, Path(folder) / "load", init, TIMEOUT).close()
    load = characterise.child_seconds() - start
    runs = grid_runs(cell_target.cell)
    chunk = characterise.Chunk(corner, cell_target, "grid", PIN, runs)
    start = characterise.child_seconds()
    with Session(circuit, Path(folder) / "runs", init, TIMEOUT) as session:
        results = characterise.run_chunk(chunk, session, deck, 1, points=setting.points, fixed=setting.fixed)
    total = characterise.child_seconds() - start
    return {"load": load, "total": total, "transients": 2 * len(runs), "results": results}


def differences(results, reference):
    """The largest difference of each figure from the reference, in ps (s for energy, unused) and as a share, and
    the largest score, which is at most 1 where every entry lies within WITHIN_PS or WITHIN_SHARE."""
    worst = {"delay": [], "slew": [], "energy": []}
    for run, figures in reference.items():
        if run not in results:
            raise studies.StudyError(f"the benchmark has no run {run} to compare")
        for edge in characterise.EDGES:
            for pin, (direction, delay, slew) in figures[edge]["outputs"].items():
                found = results[run][edge]["outputs"].get(pin)
                if found is None or found[0] != direction:
                    raise studies.StudyError(f"{PIN} {edge} to {pin}: the output does not {direction} in both "
                                             f"runs of {run}")
                for kind, mine, theirs in (("delay", found[1], delay), ("slew", found[2], slew)):
                    worst[kind].append((abs(mine - theirs), abs(mine - theirs) / abs(theirs)))
            mine, theirs = results[run][edge]["energy"], figures[edge]["energy"]
            worst["energy"].append((abs(mine - theirs), abs(mine - theirs) / abs(theirs)))
    if not all(worst.values()):
        raise studies.StudyError("the benchmark found nothing to compare")
    found = {}
    for kind, pairs in worst.items():
        found[kind] = {"ps": max(pair[0] for pair in pairs) * 1e12, "share": max(pair[1] for pair in pairs),
                       "score": max(min(pair[0] / (WITHIN_PS * 1e-12), pair[1] / WITHIN_SHARE) for pair in pairs)}
    return found


def least(name, outcomes):
    """The repeat with the least CPU time; every repeat must give the same figures."""
    first = outcomes[0]["results"]
    for outcome in outcomes[1:]:
        if outcome["results"] != first:
            raise studies.StudyError(f"{name}: the repeats gave different figures")
    return min(outcomes, key=lambda outcome: outcome["total"] - outcome["load"])


def points_each(results):
    points = [figures[edge]["points"] for figures in results.values() for edge in characterise.EDGES]
    return sum(points) / len(points)


def run_benchmark(workers=4, repeats=3):
    """Every setting and the reference on both netlists at both corners. Returns the table's lines."""
    if repeats < 1:
        raise characterise.CharacteriseError(f"the benchmark needs at least one repeat, not {repeats}")
    build = config.build_dir()
    for kind, folder in NETLISTS:
        netlist = build / folder / f"{CELL}.spice"
        if not netlist.is_file():
            command = "extract --parasitics c" if kind == "C" else "extract"
            raise characterise.CharacteriseError(f"{netlist}: not found; python3 -m tallycheck {command} writes it")
    tasks = {}
    for kind, folder in NETLISTS:
        for corner in characterise.corners():
            for setting in SETTINGS + (REFERENCE,):
                name = f"{kind} {corner.name} {setting.name}"
                tasks[name] = (bench_run, (build / folder / f"{CELL}.spice", corner, setting,
                                           build / "benchmark" / name.replace(" ", "_")))
    repeated = {f"{name} {number}": (function, arguments[:3] + (arguments[3] / str(number),))
                for number in range(repeats) for name, (function, arguments) in tasks.items()}
    runs = studies.run_tasks(repeated, workers, "benchmark")
    failed = [f"{name}: {error}" for name, (_, error, _) in runs.items() if error]
    if failed:
        raise characterise.CharacteriseError("the benchmark could not run:\n  " + "\n  ".join(failed))
    outcomes = {name: (least(name, [runs[f"{name} {number}"][0] for number in range(repeats)]),)
                for name in tasks}

    # one line for each setting on each netlist and corner
    lines = [f"benchmark: {CELL} pin {PIN}, one side state over the whole grid, {workers} workers, "
             f"the least CPU time of {repeats} repeats",
             "largest difference from the reference, and whether every delay and slew lies within "
             f"{WITHIN_PS} ps or {WITHIN_SHARE:.1%} of the landed setting, whose integration is sign-off's",
             f"{'netlist':8}{'corner':15}{'setting':10}{'transients':>11}{'load CPU-s':>11}{'CPU-s each':>11}"
             f"{'points':>8}{'delay ps':>10}{'delay %':>9}{'slew ps':>9}{'slew %':>8}{'energy %':>10}  within"]
    for kind, _ in NETLISTS:
        for corner in characterise.corners():
            reference = outcomes[f"{kind} {corner.name} reference"][0]["results"]
            landed = outcomes[f"{kind} {corner.name} landed"][0]["results"]
            for setting in SETTINGS + (REFERENCE,):
                outcome = outcomes[f"{kind} {corner.name} {setting.name}"][0]
                each = (outcome["total"] - outcome["load"]) / outcome["transients"]
                worst = differences(outcome["results"], reference)
                signoff = differences(outcome["results"], landed)
                within = "yes" if max(signoff["delay"]["score"], signoff["slew"]["score"]) <= 1 else "no"
                lines.append(f"{kind:8}{corner.name:15}{setting.name:10}{outcome['transients']:>11}"
                             f"{outcome['load']:>11.1f}{each:>11.3f}{points_each(outcome['results']):>8.0f}"
                             f"{worst['delay']['ps']:>10.2f}"
                             f"{worst['delay']['share'] * 100:>9.2f}{worst['slew']['ps']:>9.2f}"
                             f"{worst['slew']['share'] * 100:>8.2f}{worst['energy']['share'] * 100:>10.2f}  {within}")
    lines.append(f"the reference is {REFERENCE.about}")
    return lines
