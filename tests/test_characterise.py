"""Characteriser tests."""

import os
import re
import shutil
import time as clock
from pathlib import Path

import numpy as np
import pytest

from tallycheck import cells, characterise, measure, studies
from tallycheck.characterise import Run
from tallycheck.session import Session

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases" / "characterise"
LEF = CASES / "cells.lef"
NETLIST = CASES / "cells.spice"
KIT_CELLS = Path("sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")
VDD = 1.8
CORNER = characterise.Corner("tt_025C_1v80", "tt", 25.0, VDD)

INVERTER = cells.Cell("tc_inv_1", ("A",), {"Y": "!A"}, 0.05)
NAND2 = cells.Cell("tc_nand2_1", ("A", "B"), {"Y": "!(A&B)"}, 0.05)
MAJORITY = cells.Cell("tc_maj3_1", ("A", "B", "C"), {"X": "(A&B)|(A&C)|(B&C)"}, 0.05)

# The synthetic edges use a 0.1 ns ramp (0.06 ns from 20% to 80%) and a
# 0.01 pF load, so that the first window is 0.1 + 1.0 + 40 ns/pF * 0.01 pF =
# 1.5 ns and the longest 5 * 1.5 = 7.5 ns. Each run stops at 2.2 ns, so that
# the energy is taken from 0.1 ns to 2.2 ns.
TRANSITION = 0.06e-9
LOAD = 0.01e-12
RUN_END = 2.2e-9
RESTING_POWER_CURRENT = (-1.0e-6, -0.5e-6)


def ramp(time, points):
    """A piecewise-linear wave through (time, value) points, flat outside them."""
    moments, values = zip(*points)
    return np.interp(time, moments, values)


def pulse(time, start, stop, edge=0.01e-9):
    """A unit trapezoid with the given foot and edges of 10 ps."""
    return ramp(time, [(start, 0.0), (start + edge, 1.0), (stop - edge, 1.0), (stop, 0.0)])


def edge_waves(edge, outputs=("Y",), output_points=None, supply=None):
    """One edge of an inverter-like cell: A ramps at 0.1 ns, each output follows, and the run stops at 2.2 ns.

    The supply and input source also draw a pulse before the window, which
    the measurement must leave out.
    """
    time = np.linspace(0.0, RUN_END, 2201)
    outside = pulse(time, 0.02e-9, 0.06e-9)
    if edge == "rise":
        related = ramp(time, [(0.1e-9, 0.0), (0.2e-9, VDD)])
        points = output_points or [(0.2e-9, VDD), (0.4e-9, 0.0)]
        supply = 1e-4 if supply is None else supply
        source = -5e-5
    else:
        related = ramp(time, [(0.1e-9, VDD), (0.2e-9, 0.0)])
        points = output_points or [(0.25e-9, 0.0), (0.55e-9, VDD)]
        supply = 2e-4 if supply is None else supply
        source = 4e-5
    vectors = {"time": time, "v(a)": related}
    for pin in outputs:
        vectors[f"v({pin.lower()})"] = ramp(time, points)
    vectors["i(vvpwr)"] = RESTING_POWER_CURRENT[0] - supply * (pulse(time, 0.3e-9, 0.5e-9) + outside)
    vectors["i(vvpb)"] = np.full_like(time, RESTING_POWER_CURRENT[1])
    vectors["i(vin_a)"] = source * (pulse(time, 0.1e-9, 0.2e-9) + outside)
    return measure.Waves(f"synthetic {edge}", vectors)


def inverter_figures(waves=None, cell=INVERTER, state=()):
    waves = waves or {edge: edge_waves(edge) for edge in characterise.EDGES}
    return characterise.edge_figures(waves, cell, "A", Run(state, 0, 0), VDD, TRANSITION, LOAD)


# edge measurements

def test_edge_times():
    ramp_time, window, longest = characterise.edge_times(TRANSITION, LOAD)
    print(f"ramp {ramp_time * 1e9:.3f} ns, first window {window * 1e9:.3f} ns, longest {longest * 1e9:.3f} ns")
    assert ramp_time * 1e9 == pytest.approx(0.1)
    assert window * 1e9 == pytest.approx(1.5)
    assert longest * 1e9 == pytest.approx(7.5)


def test_final_state_in_pin_order():
    state = (("A", True), ("C", False))
    assert characterise.final_state(MAJORITY, state, "B", "rise") == (("A", True), ("B", True), ("C", False))
    assert characterise.final_state(MAJORITY, state, "B", "fall") == (("A", True), ("B", False), ("C", False))


def test_delay_and_slew_against_hand_values():
    figures = inverter_figures()

    # A crosses 0.9 V at 0.15 ns on both edges. Y falls from 0.2 ns to 0.4 ns,
    # so it passes 50% at 0.3 ns and 80% to 20% takes 0.6 * 0.2 = 0.12 ns.
    direction, delay, slew = figures["rise"]["outputs"]["Y"]
    print(f"Y falls {delay * 1e9:.4f} ns after A (0.15 by hand), slew {slew * 1e9:.4f} ns (0.12 by hand)")
    assert direction == "fall"
    assert delay * 1e9 == pytest.approx(0.15, abs=1e-9)
    assert slew * 1e9 == pytest.approx(0.12, abs=1e-9)

    # Y rises from 0.25 ns to 0.55 ns, so it passes 50% at 0.4 ns and 20% to
    # 80% takes 0.6 * 0.3 = 0.18 ns.
    direction, delay, slew = figures["fall"]["outputs"]["Y"]
    print(f"Y rises {delay * 1e9:.4f} ns after A (0.25 by hand), slew {slew * 1e9:.4f} ns (0.18 by hand)")
    assert direction == "rise"
    assert delay * 1e9 == pytest.approx(0.25, abs=1e-9)
    assert slew * 1e9 == pytest.approx(0.18, abs=1e-9)


def test_energy_against_hand_values():
    figures = inverter_figures()

    # The pulse inside the window draws 1e-4 A over a trapezoid of 0.19 ns
    # mean width, so 1.8 V * 1e-4 A * 0.19 ns = 34.2 fJ. The resting 1.5 uA
    # (5.67 fJ over 2.1 ns) is taken off, and no output rises.
    energy = figures["rise"]["energy"]
    print(f"A rise: {energy * 1e15:.4f} fJ against 34.2 fJ by hand")
    assert energy * 1e15 == pytest.approx(34.2, rel=1e-6)

    # Twice the current gives 68.4 fJ, less 0.01 pF * 1.8 V * 1.8 V = 32.4 fJ
    # for the rising Y, so 36.0 fJ.
    energy = figures["fall"]["energy"]
    print(f"A fall: {energy * 1e15:.4f} fJ against 36.0 fJ by hand")
    assert energy * 1e15 == pytest.approx(36.0, rel=1e-6)


def test_energy_takes_off_every_rising_output():
    cell = cells.Cell("tc_inv2_1", ("A",), {"Y": "!A", "Z": "!A"}, 0.05)
    waves = {edge: edge_waves(edge, outputs=("Y", "Z")) for edge in characterise.EDGES}
    figures = inverter_figures(waves, cell)

    # 68.4 fJ less 2 * 32.4 fJ for Y and Z
    energy = figures["fall"]["energy"]
    print(f"two rising outputs: {energy * 1e15:.4f} fJ against 3.6 fJ by hand")
    assert sorted(figures["fall"]["outputs"]) == ["Y", "Z"]
    assert energy * 1e15 == pytest.approx(3.6, rel=1e-6)
    assert figures["rise"]["energy"] * 1e15 == pytest.approx(34.2, rel=1e-6)


def test_resting_power_is_taken_off():
    waves = {edge: edge_waves(edge, supply=0.0) for edge in characterise.EDGES}
    figures = inverter_figures(waves)

    # With no pulse only the rising Y's 32.4 fJ is left, taken off.
    print(f"no pulse: rise {figures['rise']['energy'] * 1e15:.4f} fJ, fall {figures['fall']['energy'] * 1e15:.4f} fJ")
    assert figures["rise"]["energy"] * 1e15 == pytest.approx(0.0, abs=1e-9)
    assert figures["fall"]["energy"] * 1e15 == pytest.approx(-32.4, rel=1e-6)


def test_input_charge_against_hand_values():
    figures = inverter_figures()

    # The source pushes 5e-5 A into A over a trapezoid of 0.09 ns mean width
    # on the rise (4.5 fC), and takes 4e-5 A back on the fall (-3.6 fC).
    rise, fall = figures["rise"]["charge"], figures["fall"]["charge"]
    print(f"charge {rise * 1e15:.4f} fC (4.5 by hand) and {fall * 1e15:.4f} fC (-3.6 by hand)")
    assert rise * 1e15 == pytest.approx(4.5, rel=1e-6)
    assert fall * 1e15 == pytest.approx(-3.6, rel=1e-6)


def test_side_state_that_blocks_the_output():
    time = np.linspace(0.0, RUN_END, 2201)
    waves = {}
    for edge in characterise.EDGES:
        waves[edge] = edge_waves(edge, outputs=())
        waves[edge]["v(y)"] = np.full_like(time, VDD)
    figures = inverter_figures(waves, NAND2, (("B", False),))
    print(f"B low: outputs {figures['rise']['outputs']} and {figures['fall']['outputs']}")
    assert figures["rise"]["outputs"] == {} and figures["fall"]["outputs"] == {}
    assert figures["fall"]["energy"] * 1e15 == pytest.approx(68.4, rel=1e-6)


@pytest.mark.parametrize("moment, offset, fails", [
    ("start", 0.035, False),
    ("start", 0.037, True),
    ("end", 0.0089, False),
    ("end", 0.0091, True),
])
def test_settled_limit(moment, offset, fails):
    # Within 2% of 1.8 V at the start is 0.036 V, and within the stop's 0.5%
    # at the end 0.009 V.
    if moment == "start":
        points = [(0.2e-9, VDD - offset), (0.4e-9, 0.0)]
    else:
        points = [(0.2e-9, VDD), (0.4e-9, offset)]
    waves = {"rise": edge_waves("rise", output_points=points), "fall": edge_waves("fall")}
    if not fails:
        figures = inverter_figures(waves)
        print(f"Y {offset} V off at the {moment}: delay {figures['rise']['outputs']['Y'][1] * 1e9:.4f} ns")
        return
    with pytest.raises(measure.MeasureError, match=f"at the {moment} of the edge") as caught:
        inverter_figures(waves)
    print(f"Y {offset} V off at the {moment}: {caught.value}")


def test_output_that_never_switches_raises():
    waves = {"rise": edge_waves("rise", output_points=[(0.0, VDD), (1.0, VDD)]), "fall": edge_waves("fall")}
    with pytest.raises(measure.MeasureError, match="at the end of the edge") as caught:
        inverter_figures(waves)
    print(caught.value)


def test_output_short_of_the_delay_level_raises():
    # Y rises to 0.85 V only, short of the 0.9 V delay level.
    waves = {"rise": edge_waves("rise"), "fall": edge_waves("fall", output_points=[(0.25e-9, 0.0),
                                                                                     (0.55e-9, 0.85)])}
    with pytest.raises(measure.MeasureError) as caught:
        inverter_figures(waves)
    print(caught.value)


def test_input_that_never_crosses_raises():
    waves = {"rise": edge_waves("rise"), "fall": edge_waves("fall")}
    waves["rise"]["v(a)"] = np.zeros_like(waves["rise"]["time"])
    with pytest.raises(measure.MeasureError, match="never rises") as caught:
        inverter_figures(waves)
    print(caught.value)


@pytest.mark.parametrize("vector", ["time", "v(a)", "v(y)", "i(vvpwr)", "i(vvpb)", "i(vin_a)"])
def test_missing_vector_raises(vector):
    waves = {"rise": edge_waves("rise"), "fall": edge_waves("fall")}
    del waves["fall"][vector]
    with pytest.raises(measure.MeasureError, match=re.escape(f"no vector {vector}")) as caught:
        inverter_figures(waves)
    print(caught.value)


@pytest.mark.parametrize("vector", ["v(y)", "i(vvpwr)", "i(vin_a)"])
def test_garbled_vector_raises(vector):
    waves = {"rise": edge_waves("rise"), "fall": edge_waves("fall")}
    waves["rise"][vector] = waves["rise"][vector].copy()
    waves["rise"][vector][1000] = np.nan
    with pytest.raises(measure.MeasureError, match="not a number") as caught:
        inverter_figures(waves)
    print(caught.value)


def cut_waves(end):
    """The synthetic edges stretched so that they stop at end instead of 2.2 ns."""
    waves = {}
    for edge in characterise.EDGES:
        original = edge_waves(edge)
        keep = original["time"] < end
        vectors = {name: np.append(wave[keep], np.interp(end, original["time"], wave))
                   for name, wave in original.items()}
        vectors["time"][-1] = end
        waves[edge] = measure.Waves(original.source, vectors)
    return waves


@pytest.mark.parametrize("end, extensions", [(1.59e-9, 0), (1.61e-9, 1), (3.09e-9, 1), (3.11e-9, 2),
                                             (7.59e-9, 4)])
def test_extensions_count_the_windows_past_the_first(end, extensions):
    # The windows of 1.5 ns start at 0.1 ns, so they end at 1.6, 3.1, 4.6, 6.1 and 7.6 ns.
    figures = inverter_figures(cut_waves(end))
    print(f"stopped at {end * 1e9:.2f} ns: {figures['rise']['extensions']} windows added")
    assert figures["rise"]["extensions"] == figures["fall"]["extensions"] == extensions


def test_run_that_did_not_stop_raises_with_its_levels():
    # A run that reached the end of its fifth window, 7.6 ns, did not settle.
    with pytest.raises(measure.MeasureError, match=r"not settled by the end of its 5 windows at 7\.6 ns: Y at 0 V") as caught:
        inverter_figures(cut_waves(7.6e-9))
    print(caught.value)


# side-state choice

STATE_LOW = (("B", False), ("C", True))
STATE_HIGH = (("B", True), ("C", False))


@pytest.mark.parametrize("values, expected", [
    ([(STATE_LOW, 2.0), (STATE_HIGH, 1.0)], STATE_LOW),
    ([(STATE_LOW, 1.0), (STATE_HIGH, 2.0)], STATE_HIGH),
    ([(STATE_LOW, 1.0), (STATE_HIGH, 3.0), (STATE_LOW, 2.0)], STATE_HIGH),
])
def test_slowest_picks_the_larger(values, expected):
    chosen = characterise.slowest(values, "test")
    print(f"slowest of {values}: {chosen}")
    assert chosen == expected


def test_slowest_keeps_the_first_on_a_tie():
    assert characterise.slowest([(STATE_LOW, 1.5), (STATE_HIGH, 1.5)], "tie") == STATE_LOW
    assert characterise.slowest([(STATE_HIGH, 1.5), (STATE_LOW, 1.5)], "tie") == STATE_HIGH
    print("a tie keeps the first state")


@pytest.mark.parametrize("values", [[], [(STATE_LOW, np.nan), (STATE_HIGH, 1.0)],
                                    [(STATE_LOW, 1.0), (STATE_HIGH, np.nan)], [(STATE_LOW, np.inf)]])
def test_slowest_of_nothing_or_not_a_number_raises(values):
    with pytest.raises(measure.MeasureError) as caught:
        characterise.slowest(values, "test")
    print(f"{values}: {caught.value}")


def run_figures(rise, fall, pin="Y", charges=(1e-15, -1e-15), energies=(1e-15, 2e-15)):
    """One run's figures: rise is (direction, delay, slew) of the output on the related pin's rise."""
    return {"rise": {"outputs": {pin: rise} if rise else {}, "energy": energies[0], "charge": charges[0],
                     "extensions": 0},
            "fall": {"outputs": {pin: fall} if fall else {}, "energy": energies[1], "charge": charges[1],
                     "extensions": 1}}


def majority_results(slow, fast):
    """Search runs of A to X where the state slow has the larger delays and fast the larger slews."""
    point = characterise.SEARCH_POINT
    return {
        Run(slow, *point): run_figures(("rise", 0.20e-9, 0.05e-9), ("fall", 0.12e-9, 0.06e-9), "X"),
        Run(fast, *point): run_figures(("rise", 0.15e-9, 0.07e-9), ("fall", 0.10e-9, 0.08e-9), "X"),
    }


@pytest.mark.parametrize("slow, fast", [(STATE_LOW, STATE_HIGH), (STATE_HIGH, STATE_LOW)])
def test_choose_states_takes_the_slower(slow, fast):
    arcs = [arc for arc in MAJORITY.arcs() if arc.related_pin == "A"]
    assert [arc.side_states for arc in arcs] == [[STATE_LOW, STATE_HIGH]]
    chosen = characterise.choose_states(arcs, majority_results(slow, fast))
    print(f"slow {cells.when_text(slow)}: {chosen}")
    assert chosen == {("X", "cell_rise"): slow, ("X", "cell_fall"): slow,
                      ("X", "rise_transition"): fast, ("X", "fall_transition"): fast}


def test_choose_states_takes_the_only_state_without_runs():
    arcs = [arc for arc in NAND2.arcs() if arc.related_pin == "A"]
    chosen = characterise.choose_states(arcs, {})
    print(chosen)
    assert set(chosen.values()) == {(("B", True),)}
    assert len(chosen) == 4


def test_choose_states_without_a_search_run_raises():
    arcs = [arc for arc in MAJORITY.arcs() if arc.related_pin == "A"]
    results = majority_results(STATE_LOW, STATE_HIGH)
    del results[Run(STATE_HIGH, *characterise.SEARCH_POINT)]
    with pytest.raises((KeyError, measure.MeasureError)) as caught:
        characterise.choose_states(arcs, results)
    print(f"missing search run: {caught.type.__name__} {caught.value}")


# tables and capacitance

def test_arc_value_picks_the_edge_that_moves_the_output():
    [arc] = [arc for arc in NAND2.arcs() if arc.related_pin == "A"]
    state = (("B", True),)
    results = {Run(state, 1, 2): run_figures(("fall", 1e-10, 2e-10), ("rise", 3e-10, 4e-10), energies=(5e-15, 6e-15))}
    found = {table: characterise.arc_value(results, arc, state, (1, 2), table) for table in characterise.TABLE_PICKS}
    print(found)
    assert found == {"cell_rise": (3e-10, 6e-15), "cell_fall": (1e-10, 5e-15),
                     "rise_transition": (4e-10, 6e-15), "fall_transition": (2e-10, 5e-15)}


@pytest.mark.parametrize("table", ["cell_rise", "rise_transition"])
def test_arc_value_without_the_direction_raises(table):
    [arc] = [arc for arc in NAND2.arcs() if arc.related_pin == "A"]
    state = (("B", True),)
    results = {Run(state, 0, 0): run_figures(("fall", 1e-10, 2e-10), ("fall", 1e-10, 2e-10))}
    with pytest.raises(measure.MeasureError, match="no rise of the output") as caught:
        characterise.arc_value(results, arc, state, (0, 0), table)
    print(caught.value)
    results = {Run(state, 0, 0): run_figures(None, None)}
    with pytest.raises(measure.MeasureError, match="no rise of the output"):
        characterise.arc_value(results, arc, state, (0, 0), table)


def nand2_results(charges_low, charges_high):
    """Grid runs of A to Y with B high and the capacitance run with B low.

    The delays are (1 + t + 0.1 l) * 10 ps on the fall and twice that on the
    rise, the slews half the delays, at transition t and load l.
    """
    high, low = (("B", True),), (("B", False),)
    results = {}
    for transition in range(len(NAND2.transitions)):
        for load in range(len(NAND2.loads)):
            delay = (1 + transition + 0.1 * load) * 1e-11
            results[Run(high, transition, load)] = run_figures(
                ("fall", delay, delay / 2), ("rise", 2 * delay, delay), charges=charges_high,
                energies=(delay * 1e-4, delay * 2e-4))
    results[Run(low, *characterise.CAPACITANCE_POINT)] = run_figures(None, None, charges=charges_low)
    return results


def nand2_chosen():
    return {("Y", table): (("B", True),) for table in characterise.TABLE_PICKS}


def test_pin_tables_against_the_runs():
    results = nand2_results((1.8e-15, -1.8e-15), (1.8e-15, -1.8e-15))
    [entry], capacitance = characterise.pin_tables(NAND2, "A", nand2_chosen(), results, VDD)

    # row 3, column 4 is (1 + 3 + 0.4) * 10 ps, in ns, and its energy in pJ
    print(f"cell_fall[3][4] {entry['cell_fall'][3][4]:.4f} ns, cell_rise[3][4] {entry['cell_rise'][3][4]:.4f} ns")
    assert entry["timing_sense"] == "negative_unate"
    assert entry["index_1"] == list(NAND2.transitions) and entry["index_2"] == list(NAND2.loads)
    assert entry["cell_fall"][3][4] == pytest.approx(0.044)
    assert entry["cell_rise"][3][4] == pytest.approx(0.088)
    assert entry["fall_transition"][3][4] == pytest.approx(0.022)
    assert entry["rise_transition"][3][4] == pytest.approx(0.044)
    assert entry["fall_power"][3][4] == pytest.approx(0.044e-9 * 1e-4 * 1e12)
    assert entry["rise_power"][3][4] == pytest.approx(0.044e-9 * 2e-4 * 1e12)
    assert entry["cell_fall"][0][0] == pytest.approx(0.01) and entry["cell_fall"][6][6] == pytest.approx(0.076)
    assert entry["side_states"] == {table: "B" for table in characterise.TABLE_PICKS}

    # 1.8 fC over 1.8 V is 1 fF
    assert capacitance == pytest.approx({"capacitance": 0.001, "rise_capacitance": 0.001, "fall_capacitance": 0.001})


@pytest.mark.parametrize("charges_low, charges_high", [
    ((3.6e-15, -1.8e-15), (1.8e-15, -5.4e-15)),
    ((1.8e-15, -5.4e-15), (3.6e-15, -1.8e-15)),
])
def test_capacitance_is_the_largest_over_states(charges_low, charges_high):
    # 3.6 fC over 1.8 V is 2 fF on the rise and 5.4 fC is 3 fF on the fall,
    # from whichever state draws them.
    results = nand2_results(charges_low, charges_high)
    _, capacitance = characterise.pin_tables(NAND2, "A", nand2_chosen(), results, VDD)
    print(f"B low {charges_low}, B high {charges_high}: {capacitance}")
    assert capacitance["rise_capacitance"] == pytest.approx(0.002)
    assert capacitance["fall_capacitance"] == pytest.approx(0.003)
    assert capacitance["capacitance"] == pytest.approx(0.0025)


def test_missing_capacitance_run_raises():
    results = nand2_results((1.8e-15, -1.8e-15), (1.8e-15, -1.8e-15))
    del results[Run((("B", False),), *characterise.CAPACITANCE_POINT)]
    with pytest.raises(measure.MeasureError, match="no capacitance run in side state !B") as caught:
        characterise.pin_tables(NAND2, "A", nand2_chosen(), results, VDD)
    print(caught.value)


def test_missing_grid_run_raises():
    results = nand2_results((1.8e-15, -1.8e-15), (1.8e-15, -1.8e-15))
    del results[Run((("B", True),), 6, 6)]
    with pytest.raises((KeyError, measure.MeasureError)) as caught:
        characterise.pin_tables(NAND2, "A", nand2_chosen(), results, VDD)
    print(f"missing grid run: {caught.type.__name__} {caught.value}")


def test_not_a_number_in_a_capacitance_run_raises():
    results = nand2_results((np.nan, -1.8e-15), (1.8e-15, -1.8e-15))
    with pytest.raises(measure.MeasureError, match="not a number") as caught:
        characterise.pin_tables(NAND2, "A", nand2_chosen(), results, VDD)
    print(caught.value)


# chunks and the plan

def nand2_target():
    return characterise.Target(NAND2, NETLIST, 5.0048)


def test_grid_chunks_a_row_of_loads_each_then_the_capacitance():
    [*grid, rest] = characterise.grid_chunks(CORNER, nand2_target(), "A", [(("B", True),)])
    print(f"A of the NAND2: {len(grid)} chunks of {len(grid[0].runs)} runs, then {len(rest.runs)}")
    assert len(grid) == 7
    assert all(chunk.kind == "grid" and chunk.related == "A" for chunk in grid)
    assert [[run.load for run in chunk.runs] for chunk in grid] == [list(range(7))] * 7
    assert rest.runs == (Run((("B", False),), *characterise.CAPACITANCE_POINT),)


def test_grid_chunks_leave_out_runs_already_done():
    done = {Run((("B", True),), 0, load): {} for load in range(7)}
    done[Run((("B", False),), *characterise.CAPACITANCE_POINT)] = {}
    chunks = characterise.grid_chunks(CORNER, nand2_target(), "A", [(("B", True),)], done)
    assert len(chunks) == 6
    assert all(run not in done for chunk in chunks for run in chunk.runs)


def test_first_chunks_search_a_pin_with_several_side_states():
    target = characterise.Target(MAJORITY, NETLIST, 1.0)
    chunks = characterise.first_chunks(CORNER, target)
    print([(chunk.related, chunk.kind, len(chunk.runs)) for chunk in chunks])
    assert [(chunk.related, chunk.kind) for chunk in chunks] == [("A", "search"), ("B", "search"),
                                                                 ("C", "search"), ("", "leakage")]
    assert all(len(chunk.runs) == 2 for chunk in chunks[:3])
    assert len(chunks[3].runs) == 8


def test_pin_without_an_arc_raises():
    cell = cells.Cell("tc_unused_1", ("A", "B"), {"Y": "!A"}, 0.05)
    with pytest.raises(characterise.CharacteriseError, match="input B has no arc") as caught:
        characterise.first_chunks(CORNER, characterise.Target(cell, NETLIST, 1.0))
    print(caught.value)


def small_plan(lengths):
    """A plan whose groups hold chunks of the given counts, in order."""
    plan = characterise.Plan([], [])
    for number, length in enumerate(lengths):
        group = ("tt", f"cell{number}")
        plan.queues[group] = [characterise.Chunk(CORNER, nand2_target(), "grid", "A", (Run((), 0, load),))
                              for load in range(length)]
        plan.workers[group] = 0
        plan.chunk_seconds[group] = [0.0, 0]
    return plan


@pytest.mark.parametrize("lengths, first", [((3, 5), ("tt", "cell1")), ((5, 3), ("tt", "cell0"))])
def test_new_worker_takes_the_group_with_most_chunks(lengths, first):
    plan = small_plan(lengths)
    chunk, number = plan.take(None)
    print(f"groups of {lengths} chunks: the first worker goes to {first}")
    assert plan.workers[first] == 1 and number == 1 and plan.loads == 1
    assert len(plan.queues[first]) == max(lengths) - 1


def test_worker_keeps_its_group_then_moves_then_stops():
    plan = small_plan((1, 3))
    group = ("tt", "cell0")
    plan.workers[group] = 1
    plan.queues[group] = plan.queues[group] * 2

    # its own group first, though the other has more
    plan.take(group)
    assert len(plan.queues[group]) == 1 and plan.loads == 0
    plan.take(group)

    # then the other group, whose three chunks have no worker yet
    plan.take(group)
    assert plan.workers == {group: 0, ("tt", "cell1"): 1} and plan.loads == 1

    # a second worker that has run out stops while the other group has as many workers as chunks left
    plan.queues[("tt", "cell1")] = plan.queues[("tt", "cell1")][:1]
    plan.workers[group] = 1
    assert plan.take(group) is None
    assert plan.workers[group] == 0


@pytest.mark.parametrize("chunk_seconds, load_seconds, moves", [(10.0, 8.0, True), (1.0, 8.0, False)])
def test_worker_moves_only_where_the_chunks_outlast_a_load(chunk_seconds, load_seconds, moves):
    # Three chunks left and one worker there: with a second worker each does 1.5 chunks.
    plan = small_plan((0, 3))
    plan.workers[("tt", "cell1")] = 1
    plan.chunk_seconds[("tt", "cell1")] = [2 * chunk_seconds, 2]
    plan.loaded(load_seconds)
    taken = plan.take(("tt", "cell0"))
    print(f"chunks of {chunk_seconds} s against a load of {load_seconds} s: {'moves' if taken else 'stops'}")
    assert (taken is not None) is moves
    assert plan.workers[("tt", "cell1")] == 1 + moves


def test_worker_stops_after_a_failure():
    plan = small_plan((4,))
    plan.failed(plan.queues[("tt", "cell0")][0], "no crossing")
    assert plan.take(None) is None
    assert plan.errors == ["tt_025C_1v80 tc_nand2_1 A grid: no crossing"]


def test_search_result_puts_the_chosen_grid_first():
    target = characterise.Target(MAJORITY, NETLIST, 1.0)
    plan = characterise.Plan([target], [CORNER])
    group = (CORNER.name, MAJORITY.name)
    search, number = plan.take(None)
    assert search.kind == "search" and plan.searching == 1

    # the state with C high is the slower for every table
    slow, fast = (("B", False), ("C", True)), (("B", True), ("C", False))
    result = {Run(slow, *characterise.SEARCH_POINT): run_figures(("rise", 3e-11, 2e-11), ("fall", 3e-11, 2e-11),
                                                                   pin="X"),
              Run(fast, *characterise.SEARCH_POINT): run_figures(("rise", 1e-11, 1e-11), ("fall", 1e-11, 1e-11),
                                                                   pin="X")}
    plan.done(search, result)
    print([(chunk.related, chunk.kind, chunk.runs[0].state) for chunk in plan.queues[group][:2]])
    assert plan.searching == 0
    assert (plan.extended, plan.most_extensions, plan.transients) == (2, 1, 4)
    assert set(plan.chosen[(*group, "A")].values()) == {slow}
    grid = [chunk for chunk in plan.queues[group] if chunk.kind == "grid"]
    assert len(grid) == 7 + 1
    assert all(run.state == slow for chunk in grid[:7] for run in chunk.runs)
    assert Run(slow, *characterise.SEARCH_POINT) not in [run for chunk in grid for run in chunk.runs]
    assert plan.queues[group][0] is grid[0]


class StandInSession:
    """Writes each wrdata file of the lines it gets with the given text, or none."""

    def __init__(self, folder, write):
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        self.write = write

    def run(self, lines):
        for line in lines:
            if line.startswith("wrdata ") and self.write is not None:
                (self.folder / line.split()[1]).write_text(self.write)
        return ""


@pytest.mark.parametrize("write, message", [
    (None, "not found"),
    ("time v(a) v(y)\n0.0 0.0 1.8\n1e-10 abc 1.8\n", "not a number"),
    ("time v(a) v(y)\n0.0 0.0\n", "values for"),
])
def test_missing_or_garbled_ngspice_output_raises(tmp_path, write, message):
    deck = characterise.Deck(nand2_target(), CORNER, "models.lib", "tc_nand2_1 test")
    for chunk in (characterise.Chunk(CORNER, nand2_target(), "grid", "A", (Run((("B", True),), 0, 0),)),
                  characterise.Chunk(CORNER, nand2_target(), "leakage", "", tuple(NAND2.states()))):
        with pytest.raises(measure.MeasureError, match=message) as caught:
            characterise.run_chunk(chunk, StandInSession(tmp_path, write), deck, 1)
        print(caught.value)


# LEF, netlists and corners

def test_lef_area():
    area = characterise.lef_area(LEF, "tc_nand2_1")
    print(f"tc_nand2_1: {area} um2 against 1.84 * 2.72 = 5.0048")
    assert area == pytest.approx(5.0048)
    assert characterise.lef_area(LEF, "tc_inv_1") == pytest.approx(3.7536)


@pytest.mark.parametrize("size, message", [
    ("SIZE 1.38 2.72 ;", "garbled SIZE"),
    ("SIZE 1.38 BY 2.72", "garbled SIZE"),
    ("SIZE 1.38 BY ;", "garbled SIZE"),
    (None, "no SIZE"),
])
def test_garbled_lef_size_raises(tmp_path, size, message):
    path = tmp_path / "cell.lef"
    path.write_text(f"MACRO tc_inv_1\n  CLASS CORE ;\n{'  ' + size if size else ''}\nEND tc_inv_1\n")
    with pytest.raises(characterise.CharacteriseError, match=message) as caught:
        characterise.lef_area(path, "tc_inv_1")
    print(caught.value)


def test_lef_size_word_raises(tmp_path):
    path = tmp_path / "cell.lef"
    path.write_text(LEF.read_text().replace("SIZE 1.38 BY 2.72", "SIZE 1.38 BY 2.72x"))
    with pytest.raises(characterise.CharacteriseError, match="garbled SIZE"):
        print(f"SIZE 1.38 BY 2.72x: area {characterise.lef_area(path, 'tc_inv_1')}")


@pytest.mark.parametrize("size", ["nan BY 2.72", "inf BY 2.72", "0 BY 2.72", "-1.38 BY 2.72"])
def test_lef_size_not_positive_raises(tmp_path, size):
    path = tmp_path / "cell.lef"
    path.write_text(f"MACRO tc_inv_1\n  SIZE {size} ;\nEND tc_inv_1\n")
    with pytest.raises(characterise.CharacteriseError):
        print(f"SIZE {size}: area {characterise.lef_area(path, 'tc_inv_1')}")


def test_lef_size_of_another_macro_is_not_taken():
    with pytest.raises(characterise.CharacteriseError, match="no SIZE for MACRO tc_nor2_1") as caught:
        characterise.lef_area(LEF, "tc_nor2_1")
    print(caught.value)


def test_missing_lef_raises(tmp_path):
    with pytest.raises(characterise.CharacteriseError, match="LEF not found") as caught:
        characterise.lef_area(tmp_path / "missing.lef", "tc_inv_1")
    print(caught.value)


def test_subckt_ports():
    inverter = characterise.subckt_ports(NETLIST, "tc_inv_1")
    nand = characterise.subckt_ports(NETLIST, "tc_nand2_1")
    print(f"tc_inv_1: {inverter}, tc_nand2_1: {nand}")
    assert inverter == ["A", "VGND", "VNB", "VPB", "VPWR", "Y"]
    assert nand == ["A", "B", "VGND", "VNB", "VPB", "VPWR", "Y"]


def test_missing_subckt_or_netlist_raises(tmp_path):
    with pytest.raises(characterise.CharacteriseError, match="no .subckt tc_nor2_1") as caught:
        characterise.subckt_ports(NETLIST, "tc_nor2_1")
    print(caught.value)
    with pytest.raises(characterise.CharacteriseError, match="netlist not found") as caught:
        characterise.subckt_ports(tmp_path / "missing.spice", "tc_inv_1")
    print(caught.value)


def ngspice_reads(text, case):
    return pytest.param(text, id=case)


@pytest.mark.parametrize("text", [
    ngspice_reads(".subckt tc_inv_1 A VGND VNB VPB VPWR Y params: mult=1\n.ends\n",
                  "the ngspice 'params:' keyword ends the ports"),
    ngspice_reads(".subckt tc_inv_1 A VGND VNB\n* supplies\n+ VPB VPWR Y\n.ends\n",
                  "a comment line between continuation lines is skipped"),
    ngspice_reads(".subckt tc_inv_1 A VGND VNB\n  + VPB VPWR Y\n.ends\n",
                  "an indented '+' continuation line is joined"),
])
def test_subckt_ports_as_ngspice_reads_them(tmp_path, text):
    path = tmp_path / "cell.spice"
    path.write_text("* ports\n" + text)
    ports = characterise.subckt_ports(path, "tc_inv_1")
    print(ports)
    assert ports == ["A", "VGND", "VNB", "VPB", "VPWR", "Y"]


def write_configuration(root, files):
    for name, text in files.items():
        path = root / name
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)


CHAIN = {
    "signoff/tallycheck.toml": 'include = "signoff/middle.toml"\n\n'
                               '[[corner]]\nname = "tt_025C_1v80"\nlib = ["tt.lib"]\n\n'
                               '[[corner]]\nname = "ss_100C_1v60"\nlib = ["ss.lib"]\n',
    "signoff/middle.toml": 'include = ["signoff/limits.toml"]\n\n'
                           '[[corner]]\nname = "tt_025C_1v80"\nprocess = "tt"\ntemp = 25\n\n'
                           '[[corner]]\nname = "ss_100C_1v60"\nprocess = "ss"\ntemp = 100\n',
    "signoff/limits.toml": '[[corner]]\nname = "tt_025C_1v80"\nvdd = 1.8\n\n'
                           '[[corner]]\nname = "ss_100C_1v60"\nvdd = 1.6\n',
}


def test_corners_through_an_include_chain(tmp_path, monkeypatch):
    monkeypatch.setenv("TALLYCHECK_ROOT", str(tmp_path))
    write_configuration(tmp_path, CHAIN)
    found = characterise.corners()
    print(found)
    assert found == [characterise.Corner("tt_025C_1v80", "tt", 25.0, 1.8),
                     characterise.Corner("ss_100C_1v60", "ss", 100.0, 1.6)]


def test_corner_without_vdd_raises(tmp_path, monkeypatch):
    monkeypatch.setenv("TALLYCHECK_ROOT", str(tmp_path))
    files = dict(CHAIN)
    files["signoff/limits.toml"] = '[[corner]]\nname = "tt_025C_1v80"\nvdd = 1.8\n'
    write_configuration(tmp_path, files)
    with pytest.raises(characterise.CharacteriseError, match="corner ss_100C_1v60 has no vdd") as caught:
        characterise.corners()
    print(caught.value)


def test_no_corners_raises(tmp_path, monkeypatch):
    monkeypatch.setenv("TALLYCHECK_ROOT", str(tmp_path))
    write_configuration(tmp_path, {"signoff/tallycheck.toml": '[library]\ncells = ["tc_inv_1"]\n'})
    with pytest.raises(characterise.CharacteriseError, match="no corners") as caught:
        characterise.corners()
    print(caught.value)


def test_missing_configuration_or_include_raises(tmp_path, monkeypatch):
    monkeypatch.setenv("TALLYCHECK_ROOT", str(tmp_path))
    with pytest.raises(characterise.CharacteriseError, match="configuration not found") as caught:
        characterise.corners()
    print(caught.value)
    files = dict(CHAIN)
    del files["signoff/limits.toml"]
    write_configuration(tmp_path, files)
    with pytest.raises(characterise.CharacteriseError, match="limits.toml: configuration not found") as caught:
        characterise.corners()
    print(caught.value)


def garbled_configuration(files, case):
    return pytest.param(files, id=case)


@pytest.mark.parametrize("files", [
    garbled_configuration({"signoff/tallycheck.toml": '[[corner]]\nprocess = "tt"\ntemp = 25\nvdd = 1.8\n'},
                          "a corner without a name"),
    garbled_configuration({"signoff/tallycheck.toml": '[[corner]]\nname = "tt_025C_1v80"\nprocess = "tt"\n'
                                                      'temp = "hot"\nvdd = 1.8\n'},
                          "a temp that is not a number"),
    garbled_configuration({"signoff/tallycheck.toml": 'include = "signoff/middle.toml"\n',
                           "signoff/middle.toml": 'include = "signoff/tallycheck.toml"\n'},
                          "an include cycle"),
])
def test_garbled_configuration_raises(tmp_path, monkeypatch, files):
    monkeypatch.setenv("TALLYCHECK_ROOT", str(tmp_path))
    write_configuration(tmp_path, files)
    with pytest.raises(characterise.CharacteriseError) as caught:
        characterise.corners()
    print(caught.value)


def test_project_corners(monkeypatch):
    monkeypatch.setenv("TALLYCHECK_ROOT", str(ROOT))
    names = [corner.name for corner in characterise.corners()]
    reference = characterise.corners(characterise.KIT_REFERENCE)
    print(f"sign-off corners {names}, kit reference {[corner.name for corner in reference]}")
    assert names == ["tt_025C_1v80", "ss_100C_1v60"]
    assert reference[0] == characterise.Corner("tt_025C_1v80", "tt", 25.0, 1.8)


# decks

def nand2_deck(tmp_path, ports=None):
    netlist = NETLIST
    if ports is not None:
        netlist = tmp_path / "cell.spice"
        netlist.write_text(f"* ports\n.subckt tc_nand2_1 {ports}\n.ends\n")
    target = characterise.Target(NAND2, netlist, 5.0048)
    return characterise.Deck(target, CORNER, "models.lib", "tc_nand2_1 test")


@pytest.mark.parametrize("ports, message", [
    ("A B C VGND VNB VPB VPWR Y", "ports that its function does not name: C"),
    ("A B VGND VPB VPWR Y", "lacks ports VNB"),
    ("A VGND VNB VPB VPWR Y", "lacks ports B"),
    ("A B VGND VNB VPB VPWR", "lacks ports Y"),
])
def test_deck_ports_against_the_function(tmp_path, ports, message):
    with pytest.raises(characterise.CharacteriseError, match=message) as caught:
        nand2_deck(tmp_path, ports)
    print(caught.value)


def pwl_values(line):
    return [float(word) for word in line.split("= [")[1].split("]")[0].split()]


def test_circuit(tmp_path):
    lines = nand2_deck(tmp_path).circuit().splitlines()
    print("\n".join(lines))
    assert lines[0] == "* tc_nand2_1 test"
    assert lines[1:5] == [".lib models.lib tt", ".temp 25", ".param vdd=1.8", f".include {NETLIST}"]
    assert characterise.OPTIONS in lines
    assert "xdut a b vgnd vnb vpb vpwr y tc_nand2_1" in lines
    assert lines[-1] == ".end"


def test_transient_lines(tmp_path):
    deck = nand2_deck(tmp_path)
    state = (("B", True),)
    runs = [Run(state, 0, 0), Run(state, 6, 6)]
    lines = deck.transient_lines("A", runs, "c7_")
    print("\n".join(lines[:24]))
    assert sum(line.startswith("tran ") for line in lines) == 2 * len(runs)
    assert lines[0] == "delete all"

    # the static current of both final states first
    assert sum(line == "op" for line in lines) == 2
    assert 'set s0_vpwr_low = "$&s0_vpwr_low"' in lines
    assert f"let s1_vpb_high = i(vvpb) + {characterise.STOP_CURRENT:g}" in lines

    # one block for each edge of each run, ended by destroy all and delete all
    blocks = ("\n".join(lines) + "\n").split("destroy all\ndelete all\n")
    assert len(blocks) == 5 and blocks[-1] == ""
    blocks[0] = blocks[0].split("destroy all\n")[-1]
    vectors = "v(a) v(y) i(vvpwr) i(vvpb) i(vin_a)"
    for number, run in enumerate(runs):
        transition = NAND2.transitions[run.transition] * 1e-9
        load = NAND2.loads[run.load] * 1e-12
        ramp_time, window, longest = characterise.edge_times(transition, load)
        for edge, block in zip(characterise.EDGES, blocks[2 * number:2 * number + 2]):
            block_lines = block.splitlines()
            alters = {line.split()[1]: pwl_values(line) for line in block_lines if line.startswith("alter @")}
            assert set(alters) == {"@vin_a[pwl]", "@vin_b[pwl]"}
            assert alters["@vin_b[pwl]"] == [0.0, VDD, 1.0, VDD]
            start, end = (0.0, VDD) if edge == "rise" else (VDD, 0.0)
            first = characterise.FIRST_EDGE
            expected = [0.0, start, first, start, first + ramp_time, end, 1.0, end]
            assert alters["@vin_a[pwl]"] == pytest.approx(expected, rel=1e-8)
            [tran] = [line.split() for line in block_lines if line.startswith("tran ")]
            assert float(tran[2]) == pytest.approx(first + longest, rel=1e-8)
            assert float(tran[4]) == pytest.approx(window / characterise.POINTS_PER_WINDOW, rel=1e-5)

            # the stop: after the edge, Y within 0.5% of its final rail, each supply at its static current
            [stop] = [line for line in block_lines if line.startswith("stop ")]
            final = 0 if edge == "rise" else 1
            rail = 0.0 if edge == "rise" else VDD
            conditions = stop.split(" when ")[1:]
            assert conditions[0] == f"time > {first + ramp_time:.9g}"
            assert conditions[1:3] == [f"v(y) > {rail - 0.009:.6g}", f"v(y) < {rail + 0.009:.6g}"]
            assert conditions[3:] == [f"i(vvpwr) > $s{final}_vpwr_low", f"i(vvpwr) < $s{final}_vpwr_high",
                                      f"i(vvpb) > $s{final}_vpb_low", f"i(vvpb) < $s{final}_vpb_high"]
            assert f"wrdata c7_run{number}_{edge}.txt {vectors}" in block_lines
            print(f"run {number} {edge}: tran to {float(tran[2]) * 1e9:.4f} ns")
        assert f"alter cload_y = {load:.6g}" in blocks[2 * number].splitlines()


def test_transient_lines_with_a_fixed_window_have_no_stop(tmp_path):
    lines = nand2_deck(tmp_path).transient_lines("A", [Run((("B", True),), 2, 3)], fixed=lambda ramp, load: 2e-9)
    assert not any(line.startswith("stop ") for line in lines)
    assert [float(line.split()[2]) for line in lines if line.startswith("tran ")] == [2.1e-9] * 2


def test_probe_lines(tmp_path):
    lines = nand2_deck(tmp_path).probe_lines("A", [Run((("B", True),), 0, 0)], 3e-9, "p_")
    print("\n".join(lines))
    assert lines[0] == "delete all"
    assert not any(line.startswith("stop ") for line in lines)
    [tran] = [line.split() for line in lines if line.startswith("tran ")]
    assert float(tran[2]) == pytest.approx(characterise.FIRST_EDGE + 0.01e-9 / 0.6 + 3e-9, rel=1e-8)
    assert "wrdata p_probe0.txt v(a) v(y)" in lines


def test_operating_point_lines(tmp_path):
    deck = nand2_deck(tmp_path)
    states = list(NAND2.states())
    lines = deck.operating_point_lines(states, "c3_")
    assert lines[:2] == ["delete all", f"option gmin={characterise.LEAKAGE_GMIN:g}"]
    assert lines[-1] == f"option gmin={characterise.TRANSIENT_GMIN:g}"
    assert f"gmin={characterise.TRANSIENT_GMIN:g}" in characterise.OPTIONS
    assert sum(line == "op" for line in lines) == len(states)
    for number in range(len(states)):
        assert any(line.startswith(f"wrdata c3_state{number}.txt ") for line in lines)

    # the last state holds A and B high
    last = "\n".join(lines).split("destroy all\n")[-2].splitlines()
    assert [pwl_values(line) for line in last if line.startswith("alter @")] == [[0.0, VDD, 1.0, VDD]] * 2


# operating-point levels

def point_waves(level, rows=1):
    return measure.Waves("state0.txt", {"v(y)": np.full(rows, level)})


# Y is low with A and B high and high with A low. Within 10% of 1.8 V is 0.18 V.
@pytest.mark.parametrize("state, level, fails", [
    ((("A", True), ("B", True)), 0.179, False),
    ((("A", True), ("B", True)), 0.181, True),
    ((("A", True), ("B", True)), VDD - 0.179, True),
    ((("A", False), ("B", True)), VDD - 0.179, False),
    ((("A", False), ("B", True)), VDD - 0.181, True),
    ((("A", False), ("B", True)), 0.0, True),
])
def test_check_levels(state, level, fails):
    if not fails:
        characterise.check_levels(point_waves(level), NAND2, state, VDD)
        print(f"Y at {level} V passes in {cells.when_text(state)}")
        return
    with pytest.raises(measure.MeasureError, match="not (low|high)") as caught:
        characterise.check_levels(point_waves(level), NAND2, state, VDD)
    print(caught.value)


def test_check_levels_more_rows_or_no_vector_raises():
    state = (("A", True), ("B", True))
    with pytest.raises(measure.MeasureError, match="2 rows") as caught:
        characterise.check_levels(point_waves(0.0, rows=2), NAND2, state, VDD)
    print(caught.value)
    with pytest.raises(measure.MeasureError, match=r"no vector v\(y\)"):
        characterise.check_levels(measure.Waves("state0.txt", {}), NAND2, state, VDD)


# a kit inverter in ngspice

@pytest.mark.skipif(shutil.which("ngspice") is None or not os.environ.get("PDK_ROOT"),
                    reason="ngspice is not on PATH or PDK_ROOT is not set, so the kit inverter cannot be run")
def test_kit_inverter_in_ngspice(tmp_path, monkeypatch):
    monkeypatch.setenv("TALLYCHECK_ROOT", str(ROOT))
    cell = characterise.kit_target("sky130_fd_sc_hd__inv_1").cell
    target = characterise.Target(cell, studies.kit_path(KIT_CELLS, "kit cell netlists"), 1.0)
    [corner] = [corner for corner in characterise.corners(characterise.KIT_REFERENCE) if corner.process == "tt"]
    models = studies.kit_path(characterise.MODELS, "model library")
    init = studies.kit_path(characterise.KIT_INIT, "ngspice start-up file")
    small, large = Run((), 2, 1), Run((), 2, 4)
    deck = characterise.Deck(target, corner, models, "kit inverter test")
    chunk = characterise.Chunk(corner, target, "grid", "A", (small, large))

    # run both grid points in one session, then the leakage
    start = clock.monotonic()
    with Session(deck.circuit(), tmp_path / "session", init, 600) as session:
        results = characterise.run_chunk(chunk, session, deck, 1)
        leakage = characterise.run_chunk(characterise.Chunk(corner, target, "leakage", "", tuple(cell.states())),
                                         session, deck, 2)
    print(f"{cell.name} at {corner.name}: {clock.monotonic() - start:.1f} s, leakage {leakage}")
    assert set(results) == {small, large}
    delays = {}
    for run in (small, large):
        fall = results[run]["rise"]["outputs"]["Y"]
        rise = results[run]["fall"]["outputs"]["Y"]
        assert fall[0] == "fall" and rise[0] == "rise"
        delays[run] = (rise[1], fall[1])
        print(f"load {cell.loads[run.load]} pF: rise {rise[1] * 1e12:.2f} ps, fall {fall[1] * 1e12:.2f} ps, "
              f"slews {rise[2] * 1e12:.2f} ps and {fall[2] * 1e12:.2f} ps, "
              f"charge {results[run]['rise']['charge'] * 1e15:.3f} fC")
        assert all(0 < delay < 1e-9 for delay in delays[run])
        assert rise[2] > 0 and fall[2] > 0
    assert delays[large][0] > delays[small][0]
    assert delays[large][1] > delays[small][1]
    assert 0 < leakage["default"] < 1.0
