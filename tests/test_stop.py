"""The characteriser's stop and probes in ngspice, on stand-in cells of behavioural sources."""

import shutil
from pathlib import Path

import pytest

from tallycheck import cells, characterise, libread, measure
from tallycheck.characterise import Run
from tallycheck.session import Session

CASES = Path(__file__).resolve().parent / "cases"
NETLIST = CASES / "characterise" / "stop_cells.spice"
MODELS = CASES / "standin_models.spice"
INIT = CASES / "characterise" / "spinit"
VDD = 1.8
CORNER = characterise.Corner("tt_025C_1v80", "tt", 25.0, VDD)

SLOW = cells.Cell("tc_slow_1", ("A",), {"Y": "!A"}, 0.05)
STUCK = cells.Cell("tc_stuck_1", ("A",), {"Y": "!A"}, 0.05)
HELD = cells.Cell("tc_held_1", ("A",), {"Y": "!A"}, 0.05)
DIP = cells.Cell("tc_dip_1", ("A", "B"), {"Y": "!A", "Z": "B"}, 0.05)
DRAIN = cells.Cell("tc_drain_1", ("A",), {"Y": "!A"}, 0.05)

pytestmark = pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not on PATH")


def chunk_figures(tmp_path, cell, runs, related="A"):
    """Run a grid chunk of the cell in a session of its own and measure it."""
    target = characterise.Target(cell, NETLIST, 1.0)
    deck = characterise.Deck(target, CORNER, MODELS, f"{cell.name} stop test")
    chunk = characterise.Chunk(CORNER, target, "grid", related, tuple(runs))
    with Session(deck.circuit(), tmp_path / "session", INIT, 120) as session:
        return characterise.run_chunk(chunk, session, deck, 1)


def test_output_that_settles_late_is_extended(tmp_path):
    # Y settles to 0.5% in about 5.3 time constants of 6 kOhm and 100.5 fF,
    # 3.2 ns, against a first window of 1.04 ns at the smallest transition and
    # load, so the run takes three more windows of the four allowed.
    run = Run((), 0, 0)
    figures = chunk_figures(tmp_path, SLOW, [run])[run]
    ramp, window, longest = characterise.edge_times(SLOW.transitions[0] * 1e-9, SLOW.loads[0] * 1e-12)
    for edge in characterise.EDGES:
        direction, delay, slew = figures[edge]["outputs"]["Y"]
        print(f"A {edge}: Y {direction}s after {delay * 1e9:.3f} ns, slew {slew * 1e9:.3f} ns, "
              f"{figures[edge]['extensions']} windows of {window * 1e9:.3f} ns added")

        # 50% falls at 0.69 time constants, 20% to 80% takes 1.39
        assert delay * 1e9 == pytest.approx(0.69 * 0.603, rel=0.05)
        assert slew * 1e9 == pytest.approx(1.39 * 0.603, rel=0.05)
        assert figures[edge]["extensions"] == 3


def test_output_that_never_settles_fails_with_its_level(tmp_path):
    with pytest.raises(measure.MeasureError, match=r"not settled by the end of its 5 windows .*Y at 0\.9 V") as caught:
        chunk_figures(tmp_path, STUCK, [Run((), 0, 0)])
    print(caught.value)


def test_stop_waits_for_a_held_output_that_dips(tmp_path):
    # Y has settled by 0.2 ns, but Z, held high, dips from 0.15 ns to 2 ns, so
    # the run may stop only once Z is back within 0.5% of 1.8 V, about 5.3
    # time constants of 1 kOhm and 10.5 fF after 2 ns. That is one window more
    # than the first, of 1.04 ns from 0.1 ns.
    run = Run((("B", True),), 0, 0)
    figures = chunk_figures(tmp_path, DIP, [run])[run]
    for edge in characterise.EDGES:
        assert set(figures[edge]["outputs"]) == {"Y"}
        assert figures[edge]["extensions"] == 1
    stops = stop_times(tmp_path, DIP, run)
    print(f"runs stopped at {', '.join(f'{moment * 1e9:.3f} ns' for moment in stops)}")
    assert all(2.0e-9 < moment < 2.2e-9 for moment in stops)


def test_stop_waits_for_the_supply_current(tmp_path):
    # VPWR feeds 100 uA from 0.15 ns to 2 ns, long after Y has settled:
    # 100 uA * 1.85 ns * 1.8 V = 333 fJ. On the falling edge Y rises, and
    # 0.0005 pF * 1.8 V * 1.8 V = 1.62 fJ of its load is taken off.
    run = Run((), 0, 0)
    figures = chunk_figures(tmp_path, DRAIN, [run])[run]
    rise, fall = figures["rise"]["energy"] * 1e15, figures["fall"]["energy"] * 1e15
    print(f"energy {rise:.2f} fJ (333 by hand) and {fall:.2f} fJ (331.38 by hand)")
    assert rise == pytest.approx(333.0, rel=0.01)
    assert fall == pytest.approx(333.0 - 1.62, rel=0.01)
    assert all(2.0e-9 < moment < 2.2e-9 for moment in stop_times(tmp_path, DRAIN, run))


def stop_times(tmp_path, cell, run, related="A"):
    """The last time of each edge's run, from a second session that keeps its files."""
    target = characterise.Target(cell, NETLIST, 1.0)
    deck = characterise.Deck(target, CORNER, MODELS, f"{cell.name} stop test")
    folder = tmp_path / "times"
    with Session(deck.circuit(), folder, INIT, 120) as session:
        session.run(deck.transient_lines(related, [run], "kept_"))
    return [float(measure.read_wrdata(folder / f"kept_run0_{edge}.txt")["time"][-1]) for edge in characterise.EDGES]


# probes, whose outcome is not known beforehand

def probe(tmp_path, cell, window=2e-9):
    target = characterise.Target(cell, NETLIST, 1.0)
    deck = characterise.Deck(target, CORNER, MODELS, f"{cell.name} probe test")
    folder = tmp_path / "probe"
    with Session(deck.circuit(), folder, INIT, 120) as session:
        session.run(deck.probe_lines("A", [Run((), 0, 0)], window, "p_"))
    waves = measure.read_wrdata(folder / "p_probe0.txt")
    return waves, characterise.probe_crossing(waves, "Y", VDD / 2, "fall", characterise.FIRST_EDGE)


def test_probe_that_does_not_toggle_reads_not_switched(tmp_path):
    waves, found = probe(tmp_path, HELD)
    print(f"held output: {found}, run to {waves['time'][-1] * 1e9:.3f} ns")
    assert found is None
    assert waves["time"][-1] == pytest.approx(characterise.FIRST_EDGE + 0.01e-9 / 0.6 + 2e-9, rel=1e-6)


def test_probe_that_toggles_gives_its_time(tmp_path):
    waves, found = probe(tmp_path, SLOW)
    print(f"slow output passes 50% at {found * 1e9:.3f} ns")
    assert found == pytest.approx(characterise.FIRST_EDGE + 0.69 * 0.603e-9, rel=0.05)


def test_probe_with_garbled_or_missing_output_raises(tmp_path):
    waves, _ = probe(tmp_path, HELD)
    broken = measure.Waves("broken", {"time": waves["time"][::-1].copy(), "v(y)": waves["v(y)"]})
    with pytest.raises(measure.MeasureError, match="time runs backwards") as caught:
        characterise.probe_crossing(broken, "Y", VDD / 2, "fall", characterise.FIRST_EDGE)
    print(caught.value)
    with pytest.raises(measure.MeasureError, match=r"no vector v\(y\)"):
        characterise.probe_crossing(measure.Waves("empty", {"time": waves["time"]}), "Y", VDD / 2, "fall", 0.0)


# the whole step on stand-ins

def standin_kit(root):
    """A PDK_ROOT whose model library and start-up file are the stand-ins."""
    for source, relative in ((MODELS, characterise.MODELS), (INIT, characterise.KIT_INIT)):
        path = root / relative
        path.parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(source, path)
    return root


def test_characterise_on_stand_ins(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(standin_kit(tmp_path / "kit")))
    majority = cells.Cell("tc_maj_1", ("A", "B", "C"), {"X": "(A&B)|(A&C)|(B&C)"}, 0.05)
    targets = [characterise.Target(SLOW, NETLIST, 1.0), characterise.Target(majority, NETLIST, 2.0)]
    [written] = characterise.characterise(targets, [CORNER], tmp_path / "runs", tmp_path / "lib", "standin", 2)
    library = libread.read_library(written)
    print(f"{written.name}: {[cell.name for cell in library.cells]}")
    assert sorted(cell.name for cell in library.cells) == ["tc_maj_1", "tc_slow_1"]

    # each side state of a majority arc moves X the same way, so the delay table is the slower state's
    [cell] = [cell for cell in library.cells if cell.name == "tc_maj_1"]
    assert sorted(arc.related_pin for arc in cell.arcs) == ["A", "B", "C"]
    for arc in cell.arcs:
        assert arc.when is None
        rise = arc.tables["cell_rise"].values
        print(f"{arc.related_pin} to X: rise {rise[0][0] * 1e3:.1f} to {rise[-1][-1] * 1e3:.1f} ps")
        assert 0 < rise[0][0] < rise[-1][-1]
    folders = sorted(path.name for path in (tmp_path / "runs").iterdir())
    assert folders == ["worker0", "worker1"]
