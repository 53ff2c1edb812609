"""Sizing study tests on synthetic data and on stand-in level 1 devices."""

import io
import math
import re
import shutil
import subprocess
import time as clock
import tomllib
from pathlib import Path

import docutils.core
import numpy as np
import pytest

from conftest import project_build
from tallycheck import measure, sizing, sizing_report, squarelaw, studies

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
VDD = 1.8
UNIT = sizing.Unit(0.84, 0.18, 0.7, 0.5)
MV = 1e-3
NS = 1e-9


# devices

def test_network_fingers():
    devices = sizing.network_devices(UNIT)
    pull_ups = [device for device in devices if device.drain == "N" and device.kind == "pfet"]
    whole = [device for device in pull_ups if device.width == UNIT.p_width]
    half = [device for device in pull_ups if device.width == UNIT.half_width]
    print(f"{len(pull_ups)} pull-up fingers: {len(whole)} whole and {len(half)} half")
    assert (len(pull_ups), len(whole), len(half)) == (30, 22, 8)
    for m in range(8):
        fingers = [device for device in pull_ups if device.gate == f"D{m}"]
        assert sum(device.width for device in fingers) == pytest.approx((m - 0.5 if m else 0.5) * UNIT.p_width)
    downs = sorted(device.gate for device in devices if device.kind == "nfet" and device.drain == "N")
    assert downs == ["D0_N"] + [f"X{bit}" for bit in range(1, 8)]
    assert sum(device.drain == "R" for device in devices) == 2 * sizing.REPLICA_UNITS


def test_cp_and_pi_gates():
    devices = {device.name: device for device in sizing.network_devices(UNIT)}
    pm_i = devices["MPI"]
    assert (pm_i.kind, pm_i.drain, pm_i.gate, pm_i.width) == ("pfet", "N", "PI", UNIT.p_width)
    replica = [device for device in devices.values() if device.drain == "R"]
    assert sorted({(device.kind, device.gate) for device in replica}) == [("nfet", "CP"), ("pfet", "VGND")]

    # check PI = NAND(CP, IB) with IB = not I, two pfets in parallel and two nfets in series
    logic = {device.name: device for device in sizing.logic_devices()}
    pulls = sorted((device.kind, device.gate, device.source) for device in logic.values() if device.drain == "PI")
    assert pulls == [("nfet", "CP", "PIS"), ("pfet", "CP", "VPWR"), ("pfet", "IB", "VPWR")]
    assert (logic["MNPB"].drain, logic["MNPB"].gate, logic["MNPB"].source) == ("PIS", "IB", "VGND")
    assert {(logic[name].drain, logic[name].gate) for name in ("MPIB", "MNIB")} == {("IB", "I")}
    comparator = {device.name: device for device in sizing.comparator_devices()}
    assert (comparator["MNB"].gate, comparator["MPBX"].gate) == ("CP", "CP")
    print("pm_I on PI, the replica's nfets and the comparator's bias on CP")


@pytest.mark.parametrize("scale", [1, 1.5, 2, 3, 4, 6])
def test_scaled_network_on_the_grid(scale):
    base = sizing.network_devices(UNIT)
    devices = sizing.network_devices(UNIT, scale)
    assert [device.name for device in devices] == [device.name for device in base]
    for device, one in zip(devices, base):
        for value, hand in ((device.width, one.width * scale), (device.length, one.length * scale)):
            assert value == pytest.approx(round(hand / 0.005) * 0.005, abs=1e-9), device.name
            assert abs(value * 200 - round(value * 200)) < 1e-6, device.name

    # check one device for each nm_i
    for gate in ["D0_N"] + [f"X{bit}" for bit in range(1, 8)]:
        assert sum(device.gate == gate for device in devices) == 1, gate
    print(f"x{scale:g}: every network device on the 5 nm grid, one device for each nm_i")


def test_comparator_at_area_four():
    one = {device.name: device for device in sizing.comparator_devices(1)}
    four = {device.name: device for device in sizing.comparator_devices(4)}
    assert one.keys() == four.keys()
    for name in one:
        if name.startswith(("MPCN", "MPCR", "MNM")):
            assert (four[name].width, four[name].length) == pytest.approx((2 * one[name].width, 2 * one[name].length))
        elif name != "MN2":
            assert (four[name].width, four[name].length) == (one[name].width, one[name].length), name

    # check MN2 against the mirror
    for devices in (one, four):
        assert devices["MN2"].width == pytest.approx(2 * devices["MNM0"].width)
        assert devices["MN2"].length == devices["MNM0"].length
    print(f"area 4: pair {four['MPCN0'].width:g}/{four['MPCN0'].length:g} um, mirror "
          f"{four['MNM0'].width:g}/{four['MNM0'].length:g} um, MN2 {four['MN2'].width:g}/{four['MN2'].length:g} um")


def test_module_device_count():
    # network: 29 pull-up fingers and pm_I, 8 pull-downs and 8 replica devices; logic 8; comparator 4 bias,
    # 6 pair and 10 more
    for design in (sizing.Design(UNIT), sizing.Design(UNIT, 2, 4)):
        devices = sizing.module_devices(design)
        assert len(devices) == 46 + 8 + 20
        assert len({device.name for device in devices}) == len(devices)
    print("74 devices with names of their own")


@pytest.mark.parametrize("unit, text", [
    (sizing.Unit(0.82, 0.18, 0.7, 0.5), "narrower than 0.42"),
    (sizing.Unit(0.84, 0.18, 0.41, 0.5), "narrower than 0.42"),
    (sizing.Unit(0.855, 0.18, 0.7, 0.5), "off the 5 nm grid"),
    (sizing.Unit(0.84, float("nan"), 0.7, 0.5), "positive number"),
    (sizing.Unit(0.84, 0.18, 0.7, -0.5), "positive number"),
])
def test_bad_units_fail(unit, text):
    with pytest.raises(sizing.SizingError, match=text):
        sizing.network_devices(unit)
    print(f"{unit}: refused")


# states and sources

def test_boundary_states():
    states = sizing.boundary_states()
    print(f"{len(states)} states beside a threshold")
    assert len(states) == 30
    assert (0, 1, 0) in states and (0, 1, -1) not in states
    assert (7, 0, 7) in states and (7, 0, 8) not in states
    assert all(state in sizing.all_states() for state in states)


def test_state_sources():
    levels = sizing.state_sources((3, 0, 5), VDD)
    assert levels["vd3"] == 0 and all(levels[f"vd{line}"] == VDD for line in range(8) if line != 3)
    assert [levels[f"vx{bit}"] for bit in range(1, 8)] == [VDD] * 5 + [0, 0]
    assert (levels["vi"], levels["vcp"]) == (0, VDD)
    assert sizing.state_sources((3, 1, 0), VDD)["vi"] == VDD

    # check the stuck and idle states
    stuck = sizing.state_sources((sizing.STUCK, 0, 1), VDD)
    idle = sizing.state_sources((sizing.IDLE, 1, 7), VDD)
    assert all(levels[f"vd{line}"] == VDD for levels in (stuck, idle) for line in range(8))
    assert (stuck["vcp"], idle["vcp"]) == (VDD, 0)
    print("state sources as set")


def test_delay_sources_follow_the_schedule():
    lines = sizing.delay_sources("tt")
    waves = {}
    for line in lines:
        name, _, _, text = line.split(" ", 3)
        numbers = re.findall(r"([\d.]+)n ([\d.]+)", text)
        waves[name] = (np.array([float(time) for time, _ in numbers]), np.array([float(level) for _, level in numbers]))
    for name, (times, _) in waves.items():
        assert np.all(np.diff(times) > 0), f"{name} does not run forward in time"

    # check each D line low in its own evaluations only, and the precharge
    period = sizing.PRECHARGE_NS + sizing.CP_LEAD_NS + sizing.EVALUATION_NS["tt"]
    for state, kind, event, end in sizing.delay_schedule("tt"):
        middle = (event + end) / 2 / NS
        precharge = end / NS - period + sizing.PRECHARGE_NS / 2
        for line in range(8):
            assert np.interp(middle, *waves[f"vd{line}"]) == pytest.approx(0 if line == state[0] else VDD)
            assert np.interp(precharge, *waves[f"vd{line}"]) == pytest.approx(VDD)
        assert np.interp(middle, *waves["vi"]) == pytest.approx(VDD if state[1] else 0)
        assert np.interp(middle, *waves["vcp"]) == pytest.approx(VDD)
        assert np.interp(precharge, *waves["vcp"]) == pytest.approx(0)

        # check the later edge at the event
        edge = "vcp" if kind == "cp" else f"vd{state[0]}"
        assert np.interp(event / NS, *waves[edge]) == pytest.approx(VDD / 2)
    print(f"{len(lines)} sources over {len(sizing.delay_schedule('tt'))} evaluations")


def sweep_file(path, states, vectors, rows=None, garble=None):
    """A state sweep as wrdata writes it, each vector's value at state k being k + its index / 10."""
    count = len(states) if rows is None else rows
    lines = [" ".join(["v-sweep"] + list(vectors))]
    for index in range(count):
        values = [f"{index + column / 10:.3f}" for column in range(len(vectors))]
        if index == garble:
            values[0] = "1.0e-3x"
        lines.append(" ".join([f"{index:.1f}"] + values))
    path.write_text("\n".join(lines) + "\n")
    return path


def test_read_states(tmp_path):
    states = sizing.boundary_states()
    path = sweep_file(tmp_path / "sweep.txt", states, ["v(N)", "v(R)", "i(vnet)"])
    found = sizing.read_states(path, states, ["i(vnet)", "v(N)"])
    assert len(found) == 30
    assert found[states[0]] == pytest.approx([0.2, 0.0])
    assert found[states[29]] == pytest.approx([29.2, 29.0])
    print(f"{len(found)} states read back")


@pytest.mark.parametrize("case, error, text", [
    ("missing file", measure.MeasureError, "not found"),
    ("one row short", sizing.SizingError, "29 sweep points where the states are 30"),
    ("missing vector", sizing.SizingError, r"no vector i\(vnet\)"),
    ("garbled number", measure.MeasureError, "not a number"),
])
def test_bad_state_sweeps_fail(tmp_path, case, error, text):
    states = sizing.boundary_states()
    path = tmp_path / "sweep.txt"
    if case == "one row short":
        sweep_file(path, states, ["v(N)", "i(vnet)"], rows=29)
    elif case == "missing vector":
        sweep_file(path, states, ["v(N)", "v(R)"])
    elif case == "garbled number":
        sweep_file(path, states, ["v(N)", "i(vnet)"], garble=4)
    with pytest.raises(error, match=text):
        sizing.read_states(path, states, ["v(N)", "i(vnet)"])
    print(f"{case}: refused")


# waves

def test_constant_current_threshold_against_hand_value():
    # a decade every 100 mV from 1 pA at 0 V up to 0.7 V, then a straight line
    vgs = np.linspace(0, VDD, 361)
    knee = 1e-12 * 10 ** 7
    current = np.where(vgs <= 0.7, 1e-12 * 10 ** (vgs / 0.1), knee + 1e-4 * (vgs - 0.7))

    # 100 nA times W/L = 2 is reached at 0.1 log10(2e-7 / 1e-12) = 0.53010 V
    found = sizing.constant_current_threshold(vgs, current, 2.0)
    hand = 0.1 * math.log10(2e-7 / 1e-12)
    print(f"threshold {found:.5f} V against {hand:.5f} V by hand")
    assert found == pytest.approx(hand, abs=1e-9)
    assert sizing.constant_current_threshold(vgs, -current, 2.0) == pytest.approx(hand, abs=1e-9)


@pytest.mark.parametrize("case, text", [
    ("never reaches", "never reaches"),
    ("already carries", "already carries"),
    ("nan", "garbled"),
    ("short", "garbled"),
    ("falling gate", "do not rise"),
])
def test_constant_current_threshold_refuses_bad_sweeps(case, text):
    vgs = np.linspace(0, VDD, 361)
    current = 1e-12 * 10 ** (vgs / 0.3)
    aspect = 2.0
    if case == "never reaches":
        aspect = 1e6
    elif case == "already carries":
        aspect = 1e-8
    elif case == "nan":
        current[100] = np.nan
    elif case == "short":
        current = current[:-1]
    else:
        vgs = vgs[::-1]
    with pytest.raises(sizing.SizingError, match=text):
        sizing.constant_current_threshold(vgs, current, aspect)
    print(f"{case}: refused")


def test_comparator_limit_against_hand_value():
    common = np.linspace(0, 1.6, 161)
    current = np.interp(common, [0, 0.2, 0.4, 1.0, 1.6], [8e-6, 10e-6, 10e-6, 0, 0])

    # the largest is 10 uA, and half of it is reached at 0.7 V
    found = sizing.comparator_limit(common, current)
    print(f"range ends at {found:.4f} V against 0.7 V by hand")
    assert found == pytest.approx(0.7)


def test_comparator_limit_refuses_bad_sweeps():
    common = np.linspace(0, 1.6, 161)
    with pytest.raises(sizing.SizingError, match="end of the sweep"):
        sizing.comparator_limit(common, np.full(161, 1e-5))
    with pytest.raises(sizing.SizingError, match="no current"):
        sizing.comparator_limit(common, np.zeros(161))
    with pytest.raises(sizing.SizingError, match="garbled"):
        sizing.comparator_limit(common, np.full(160, 1e-5))
    print("flat, empty and short sweeps refused")


def test_comparator_offset():
    difference = np.linspace(-0.1, 0.1, 401)
    output = VDD / (1 + np.exp((difference - 0.004) / 0.002))
    found = sizing.comparator_offset(difference, output, VDD, "Q_0")
    print(f"offset {found * 1e3:.3f} mV against 4 mV")
    assert found == pytest.approx(0.004, abs=2e-5)
    with pytest.raises(sizing.SizingError, match="0 times falling"):
        sizing.comparator_offset(difference, np.full(401, VDD), VDD, "Q_0")
    with pytest.raises(sizing.SizingError, match="1 times rising"):
        sizing.comparator_offset(difference, np.where(np.abs(difference) < 0.05, 0, VDD), VDD, "Q_0")


SCHEDULE = [((7, 0, 7), "cp", 4.05e-9, 24e-9), ((7, 1, 7), "dm", 28.05e-9, 48e-9), ((7, 1, 6), "cp", 52.05e-9, 72e-9)]


def test_verdict_delays_against_hand_values():
    time = np.linspace(0, 72e-9, 72001)

    # Q falls 1.2 ns into the first evaluation, rises 0.5 ns into the second and stays low in the third
    output = np.interp(time, [0, 5.2e-9, 5.3e-9, 28.5e-9, 28.6e-9, 50e-9, 50.1e-9],
                       [VDD, VDD, 0, 0, VDD, VDD, 0])
    found = sizing.verdict_delays(time, output, SCHEDULE, VDD, "Q")
    print(f"delays {[round(value * 1e9, 3) for value in found]} ns against 1.2, 0.5 and 0 by hand")
    assert found == pytest.approx([1.2e-9, 0.5e-9, 0.0], abs=2e-12)


def test_verdict_that_never_settles_is_infinite():
    time = np.linspace(0, 72e-9, 7201)

    # end each evaluation at half VDD, then on the wrong rail
    assert sizing.verdict_delays(time, np.full(7201, VDD / 2), SCHEDULE, VDD, "Q") == [math.inf] * 3
    wrong = np.where(time < 26e-9, VDD, np.where(time < 50e-9, 0, VDD))
    assert sizing.verdict_delays(time, wrong, SCHEDULE, VDD, "Q") == [math.inf] * 3
    with pytest.raises(sizing.SizingError, match="fewer than two time points"):
        sizing.verdict_delays(np.array([0, 2e-9, 30e-9]), np.zeros(3), SCHEDULE[:1], VDD, "Q")
    print("unsettled verdicts are infinite, and a run without points in an evaluation is refused")


# analysis

def test_least_by_side_in_either_order():
    margins = {(7, 0, 7): 0.030, (6, 0, 6): 0.020, (7, 1, 7): 0.025, (6, 0, 7): 0.040}
    for order in (list(margins.items()), list(margins.items())[::-1]):
        found = sizing.least_by_side({"states": dict(order)})
        print(f"least by side: {found}")
        assert found == {1: ((7, 1, 7), 0.025), -1: ((6, 0, 6), 0.020)}


def test_offsets_of_leave_each_overdrive():
    # Q must be high at (7, 1, 7), so N is moved up towards R, and low at (7, 0, 7), so N is moved down
    offsets = sizing.offsets_of({1: ((7, 1, 7), 0.040), -1: ((7, 0, 7), 0.030)})
    count = len(sizing.OVERDRIVES)
    assert offsets[0] == 0 and len(offsets) == 1 + 2 * count
    assert offsets[1:1 + count] == pytest.approx([0.040 - overdrive for overdrive in sizing.OVERDRIVES])
    assert offsets[1 + count:] == pytest.approx([-(0.030 - overdrive) for overdrive in sizing.OVERDRIVES])
    print(f"{len(offsets)} copies: nominal and {count} overdrives on each side")


LEAST = {1: ((7, 1, 7), 0.040), -1: ((7, 0, 7), 0.030)}


def delay_copies(slow_kind, slow_state, slow=3e-9, sweep=None):
    """Delays of the copies of one corner's run: 1 ns everywhere but one slow evaluation of the nominal copy,
    and each overdrive copy of the Q-low side slow at its state (7, 0, 7)."""
    schedule = sizing.delay_schedule("tt")
    nominal = [slow if (state, kind) == (slow_state, slow_kind) else 1e-9 for state, kind, _, _ in schedule]
    copies = [nominal]
    for direction in sizing.SIDES:
        for index, _ in enumerate(sizing.OVERDRIVES):
            value = sweep[index] if sweep and direction < 0 else 1e-9
            copies.append([value if state == (7, 0, 7) else 1e-9 for state, _, _, _ in schedule])
    return copies


def test_delay_figures_pick_the_slowest():
    states = sizing.DELAY_STATES
    sweep = [20e-9 / (index + 1) for index in range(len(sizing.OVERDRIVES))]
    for state in (states[0], states[-1]):
        for kind in ("cp", "dm"):
            runs = {"tt": delay_copies(kind, state, sweep=sweep), "ss": delay_copies(kind, state, 5e-9)}
            found = sizing.delay_figures(runs, {"tt": LEAST, "ss": LEAST})
            assert found["tt"]["nominal"][kind] == {"delay": 3e-9, "state": state}
            other = "dm" if kind == "cp" else "cp"
            assert found["tt"]["nominal"][other]["delay"] == 1e-9
            assert found["tt"]["sides"][-1]["sweep"] == list(zip(sizing.OVERDRIVES, sweep))
            assert found["tt"]["sides"][1]["sweep"] == [(overdrive, 1e-9) for overdrive in sizing.OVERDRIVES]
            assert found["ss"]["nominal"][kind]["delay"] == 5e-9
    figures = {"ss": {"nominal": {"cp": {"delay": 2e-9}, "dm": {"delay": 4e-9}}},
               "ssn40": {"nominal": {"cp": {"delay": 3e-9}, "dm": {"delay": 1e-9}}}}
    assert sizing.slowest_corner(figures) == "ss"
    print("the slowest evaluation is found first and last, and ss is the slower corner")


def test_delay_figures_refuse_a_worst_state_outside_the_run_and_short_runs():
    runs = {"tt": delay_copies("cp", (7, 0, 7))}
    with pytest.raises(sizing.SizingError, match="not in the delay run"):
        sizing.delay_figures(runs, {"tt": {1: ((0, 1, 0), 0.01), -1: ((7, 0, 7), 0.01)}})
    with pytest.raises(sizing.SizingError, match="copies in the delay run"):
        sizing.delay_figures({"tt": runs["tt"][:-1]}, {"tt": LEAST})


def test_residual_overdrive_against_hand_values():
    budget = 5e-9
    cases = [
        # 8 ns at 2 mV and 4 ns at 4 mV reach 5 ns at 2 + 2 (8 - 5) / (8 - 4) = 3.5 mV
        ([(2 * MV, 8 * NS), (4 * MV, 4 * NS), (8 * MV, 2 * NS)], 3.5 * MV),
        # an unsettled neighbour leaves the first overdrive that settles in time
        ([(2 * MV, math.inf), (4 * MV, 4 * NS), (8 * MV, 2 * NS)], 4 * MV),
        # met at the smallest overdrive
        ([(2 * MV, 3 * NS), (4 * MV, 2 * NS)], 2 * MV),
        # met nowhere
        ([(2 * MV, math.inf), (4 * MV, 6 * NS)], math.inf),
    ]
    for delays, hand in cases:
        for order in (delays, delays[::-1]):
            found = sizing.residual_overdrive(order, budget)
            assert found == pytest.approx(hand)
        print(f"V_res {found / MV:.2f} mV against {hand / MV:.2f} mV by hand")


@pytest.mark.parametrize("delays, text", [
    ([(2 * MV, 8 * NS), (4 * MV, 4 * NS), (8 * MV, 6 * NS)], "does not fall steadily"),
    ([(2 * MV, 8 * NS)], "at least two"),
    ([(0.0, 8 * NS), (4 * MV, 4 * NS)], "at least two positive"),
])
def test_residual_overdrive_refuses_bad_sweeps(delays, text):
    with pytest.raises(sizing.SizingError, match=text):
        sizing.residual_overdrive(delays, 5e-9)
    print(f"{delays}: refused")


def test_residual_overdrive_refuses_a_rise_after_the_first_point():
    with pytest.raises(sizing.SizingError, match="does not fall steadily"):
        sizing.residual_overdrive([(2 * MV, 4 * NS), (4 * MV, 6 * NS), (8 * MV, 3 * NS)], 5e-9)


def test_delay_at_against_hand_values():
    sweep = [(2 * MV, math.inf), (4 * MV, 8 * NS), (8 * MV, 4 * NS)]
    cases = [(1 * MV, math.inf), (3 * MV, math.inf), (4 * MV, 8 * NS), (6 * MV, 6 * NS), (10 * MV, 4 * NS),
             (math.inf, math.inf)]
    for order in (sweep, sweep[::-1]):
        for overdrive, hand in cases:
            assert sizing.delay_at(order, overdrive) == pytest.approx(hand), overdrive
    print("below the sweep, beside an unsettled point, on a point, between, above and at no overdrive")


def test_paired_against_hand_values():
    # offsets of 2, -2, 0 and 4 mV: mean 1 mV, sigma root(20 / 3) = 2.582 mV
    offsets = np.array([2, -2, 0, 4]) * MV
    margins = {(7, 1, 7): 50 * MV, (7, 0, 7): 40 * MV, (0, 1, 0): 2 * MV}
    differences = {(7, 1, 7): [-50, -46, -54, -50], (7, 0, 7): [40, 44, 36, 40], (0, 1, 0): [3, 0, -10, -10]}
    samples = {state: (0.5 + np.array(values) * MV, np.full(4, 0.5)) for state, values in differences.items()}
    samples[(sizing.STUCK, 0, 1)] = (np.full(4, 0.5), np.full(4, 0.5))
    found = sizing.paired(samples, offsets, margins)
    assert found["offset_mean"] == pytest.approx(1 * MV)
    assert found["offset_sigma"] == pytest.approx(math.sqrt(20 / 3) * MV)
    assert found["samples"] == 4 and set(found["states"]) == set(margins)

    # Q high at (7, 1, 7): decisions 52, 44, 54, 54 mV, sigma root(68 / 3); N - R sigma root(32 / 3)
    high = found["states"][(7, 1, 7)]
    assert high["sigma"] == pytest.approx(math.sqrt(68 / 3) * MV)
    assert high["sigma_network"] == pytest.approx(math.sqrt(32 / 3) * MV)
    assert high["rss"] == pytest.approx(math.sqrt(52 / 3) * MV)
    assert high["rule_margin"] == pytest.approx(50 * MV)
    assert high["in_sigma"] == pytest.approx(50 / math.sqrt(68 / 3))

    # Q low at (7, 0, 7): decisions 38, 46, 36, 36 mV, and the mean offset of 1 mV works against it
    low = found["states"][(7, 0, 7)]
    assert low["sigma"] == pytest.approx(math.sqrt(68 / 3) * MV)
    assert low["rule_margin"] == pytest.approx(39 * MV)
    assert low["in_sigma"] == pytest.approx(39 / math.sqrt(68 / 3))

    # decisions -1, -2, 10 and 14 mV at (0, 1, 0)
    assert [found["states"][state]["wrong"] for state in margins] == [0, 0, 2]

    # move the mean offset to -3 mV, against Q high only
    given = sizing.paired(samples, offsets, margins, offset_mean=-3 * MV)
    assert given["states"][(7, 1, 7)]["rule_margin"] == pytest.approx(47 * MV)
    assert given["states"][(7, 0, 7)]["rule_margin"] == pytest.approx(40 * MV)
    print(f"paired sigma {high['sigma'] / MV:.3f} mV, root sum of squares {high['rss'] / MV:.3f} mV, "
          f"in sigma {high['in_sigma']:.2f} and {low['in_sigma']:.2f}")


@pytest.mark.parametrize("case, error, text", [
    ("one offset", sizing.SizingError, "fewer than two"),
    ("three offsets", sizing.SizingError, "4 network samples against 3 offsets"),
    ("offset nan", sizing.SizingError, "garbled"),
    ("sample nan", squarelaw.FitError, "not a finite number"),
])
def test_paired_refuses_bad_samples(case, error, text):
    offsets = np.array([2, -2, 0, 4]) * MV
    n = 0.45 + np.array([0, 1, 2, 3]) * MV
    if case == "one offset":
        offsets = offsets[:1]
    elif case == "three offsets":
        offsets = offsets[:3]
    elif case == "offset nan":
        offsets[2] = np.nan
    else:
        n[1] = np.nan
    with pytest.raises(error, match=text):
        sizing.paired({(7, 1, 7): (n, np.full(4, 0.5))}, offsets, {(7, 1, 7): 0.05})
    print(f"{case}: refused")


def spread_state(rule_margin, sigma, wrong=0):
    return {"margin": rule_margin, "rule_margin": rule_margin, "sigma": sigma, "in_sigma": rule_margin / sigma,
            "wrong": wrong}


def test_rule_check_in_either_order():
    # (7, 0, 7): 8 sigma and 40 - 22.5 - 2 = 15.5 mV left; (6, 0, 6): 7.5 sigma and 60 - 36 - 2 = 22 mV left
    states = [((7, 0, 7), spread_state(40 * MV, 5 * MV, 1)), ((6, 0, 6), spread_state(60 * MV, 8 * MV, 2))]
    for order in (states, states[::-1]):
        found = sizing.rule_check({"states": dict(order), "samples": 20}, 2 * MV)
        assert (found["least"], found["in_sigma"]) == ((6, 0, 6), pytest.approx(7.5))
        assert (found["tightest"], found["left"]) == ((7, 0, 7), pytest.approx(15.5 * MV))
        assert (found["wrong"], found["decisions"]) == (3, 40)
        assert found["left_without_residual"] == pytest.approx(17.5 * MV)
    print(f"least sigma at (6, 0, 6), tightest at (7, 0, 7) with {found['left'] / MV:.1f} mV left, in both orders")


def test_design_row_meets_just_over_the_rule(monkeypatch):
    for name, value in (("RULE_CORNERS", ("tt",)), ("DELAY_CORNERS", ("tt",)), ("SLOW_CORNERS", ("tt",)),
                        ("OVERDRIVES", (2 * MV, 8 * MV)), ("DELAY_STATES", ((7, 0, 7), (7, 1, 7)))):
        monkeypatch.setattr(sizing, name, value)

    # On the Q-high side 8 ns at 2 mV and 2 ns at 8 mV give 2 + 6 (8 - 5) / (8 - 2) = 5 mV, and on the Q-low
    # side 3 ns at 2 mV is already in time, so V_res = 5 mV and the rule asks 18 + 5 mV
    delays = {"tt": [[1 * NS, 2 * NS, 1 * NS, 1 * NS],
                     [1 * NS, 1 * NS, 8 * NS, 7 * NS], [1 * NS, 1 * NS, 2 * NS, 2 * NS],
                     [3 * NS, 3 * NS, 1 * NS, 1 * NS], [1 * NS, 1 * NS, 1 * NS, 1 * NS]]}
    table = {"worst": (30 * MV, (7, 0, 7)), "states": {(7, 0, 7): 30 * MV, (7, 1, 7): 35 * MV}}
    nominal = {"tt": {"table": table, "static": 20e-6, "idle": 1e-10, "replica": 0.5,
                      "wrong": [], "per_weight": {}, "stuck": {}}}
    for step, meets in ((-1e-6, False), (1e-6, True)):
        spreads = {"tt": {"states": {(7, 0, 7): spread_state(23 * MV + step, 4 * MV)}, "samples": 20,
                          "offset_mean": 0.0, "offset_sigma": 2 * MV}}
        row = sizing.design_row(sizing.Design(UNIT), nominal, spreads, delays, {"area_um2": 400.0}, {}, {})
        assert row["v_res"] == pytest.approx(5 * MV)
        assert row["bound"]["tt"] == pytest.approx(5 * NS)
        assert row["left"] == pytest.approx(step, abs=1e-12)
        assert row["meets"] is meets
        print(f"{row['left'] / MV:+.4f} mV left: {'meets' if meets else 'misses'} the rule")


def choice_row(name, area, left, in_sigma=1.0):
    return {"name": name, "area_um2": area, "meets": left >= 0, "left": left, "corners": {"tt": {"in_sigma": in_sigma}}}


def test_choose_the_smallest_that_meets():
    rows = [choice_row("a", 500, 2 * MV), choice_row("b", 400, 1 * MV), choice_row("c", 300, -1 * MV),
            choice_row("d", 1200, 5 * MV)]
    for order in (rows, rows[::-1]):
        chosen, qualified = sizing.choose(order)
        assert (chosen["name"], qualified) == ("b", True)

        # apply the area limit
        assert sizing.choose(order, limit=450)[0]["name"] == "b"
        assert sizing.choose(order, limit=350) == (rows[2], False)
        with pytest.raises(sizing.SizingError, match="no candidate is within 100"):
            sizing.choose(order, limit=100)
    print("the smallest that meets is chosen within the limit, in both orders")


def test_choose_falls_back_to_the_most_margin_left():
    rows = [choice_row("a", 300, -3 * MV), choice_row("b", 500, -1 * MV), choice_row("c", 400, -2 * MV)]
    for order in (rows, rows[::-1]):
        chosen, qualified = sizing.choose(order)
        assert (chosen["name"], qualified) == ("b", False)
    print("none meets: the most margin left is chosen in both orders")

    # with no V_res anywhere, the largest least margin in sigma decides
    rows = [choice_row("a", 300, -math.inf, 2.0), choice_row("b", 500, -math.inf, 3.0),
            choice_row("c", 400, -math.inf, 2.5)]
    for order in (rows, rows[::-1]):
        assert sizing.choose(order)[0]["name"] == "b"
    print("none has a V_res: the largest least sigma is chosen in both orders")


def test_input_capacitances_against_hand_values():
    names = [f"D{line}" for line in range(8)] + [f"X{bit}" for bit in range(1, 8)] + ["CP"]
    charges = {name: -(index + 1) * 1.8e-15 for index, name in enumerate(names)}
    log = "ngspice banner\n" + "".join(f"charge {name} {charge:.6e}\n" for name, charge in charges.items())

    # 1.8 fC over 1.8 V is 1 fF
    found = sizing.input_capacitances(log, VDD, "run.log")
    assert list(found) == names
    assert [found[name] for name in names] == pytest.approx([(index + 1) * 1e-15 for index in range(16)])
    print(f"D0 {found['D0'] * 1e15:.2f} fF and X7 {found['X7'] * 1e15:.2f} fF against 1 and 15 fF by hand")

    # refuse a missing input, a garbled line and an input that drew nothing
    cases = [(log.replace("charge X3 ", "charged X3 "), "no charge for X3"),
             (log + "charge D2 nan\n", "garbled line 'charge D2 nan'"),
             (log + "charge D2\n", "garbled line"),
             (log.replace(f"charge D5 {charges['D5']:.6e}", "charge D5 0"), "input D5 drew no charge")]
    for text, message in cases:
        with pytest.raises(sizing.SizingError, match=message):
            sizing.input_capacitances(text, VDD, "run.log")


def test_spec_bounds_come_from_the_locked_limits(tmp_path, monkeypatch):
    assert sizing.spec_bound("threshold_margin", "min") == 50
    assert sizing.spec_bound("static_current", "max") == 100
    with pytest.raises(sizing.config.ConfigError, match="no single spec row"):
        sizing.spec_bound("threshold_margin", "max")
    monkeypatch.setenv("TALLYCHECK_ROOT", str(tmp_path))
    with pytest.raises(sizing.config.ConfigError, match="not found"):
        sizing.spec_bound("threshold_margin", "min")
    print("bounds read, a missing row and a missing file refused")


def test_committed_sizes_are_the_writers():
    path = ROOT / "xschem" / "tc_bthr7_1_sizes.toml"
    text = path.read_text()
    with open(path, "rb") as handle:
        table = tomllib.load(handle)["unit"]
    unit = sizing.Unit(table["pfet_width"], table["pfet_length"], table["nfet_width"], table["nfet_length"])
    design = sizing.Design(unit, table["network_scale"], table["comparator_area"])
    assert table["replica_units"] == sizing.REPLICA_UNITS
    assert text == sizing.sizes_text(design, sizing.module_devices(design))
    assert f"   * - chosen design\n     - {design.text()} (" in (ROOT / "doc" / "sizing.rst").read_text()
    print(f"{path.name} holds {len(sizing.module_devices(design))} devices of {design.text()}")


# jobs on missing and garbled ngspice output

@pytest.fixture
def fake_runs(tmp_path, monkeypatch):
    """Runs that write the files that a test puts in place of ngspice's."""
    written = {}

    def run_deck(text, folder):
        folder.mkdir(parents=True, exist_ok=True)
        for name, content in written.items():
            if name != "log":
                (folder / name).write_text(content)
        return written.get("log", "")

    monkeypatch.setattr(sizing, "run_deck", run_deck)
    return tmp_path, written


def test_device_job_without_output_fails(fake_runs):
    folder, _ = fake_runs
    with pytest.raises(measure.MeasureError, match="not found"):
        sizing.device_job(folder / "devices", "tt")
    print("no output: refused")


def test_device_job_with_garbled_output_fails(fake_runs):
    folder, written = fake_runs
    written["transfer.txt"] = "v-sweep v(g)\n0 0\n0.005 zero\n"
    with pytest.raises(measure.MeasureError, match="not a number"):
        sizing.device_job(folder / "devices", "tt")
    print("garbled output: refused")


def test_window_job_with_a_sweep_fails(fake_runs):
    folder, written = fake_runs
    names = [f"v(n{on}_{index})" for index in range(len(sizing.window_widths(UNIT))) for on in (6, 7)]
    written["window.txt"] = " ".join(names) + "\n" + " ".join(["0.5"] * len(names)) + "\n" \
        + " ".join(["0.6"] * len(names)) + "\n"
    with pytest.raises(sizing.SizingError, match="2 rows where an operating point has one"):
        sizing.window_job(folder / "window", "tt", UNIT)
    print("two rows for an operating point: refused")


def offset_file(offsets):
    """Q of each copy against N less R, falling through half VDD at the copy's offset."""
    difference = np.arange(-0.06, 0.06 + 1e-9, 0.00025)
    columns = [difference] + [VDD / (1 + np.exp((difference - offset) / 0.002)) for offset in offsets]
    header = "v(diff) " + " ".join(f"v(Q_{sample})" for sample in range(len(offsets)))
    return header + "\n" + "\n".join(" ".join(f"{value:.9e}" for value in row) for row in zip(*columns)) + "\n"


def test_offset_job_against_hand_values(fake_runs):
    folder, written = fake_runs
    written["offset.txt"] = offset_file([2 * MV, -1 * MV])
    written["log"] = "ngspice banner\nsupply high 2.4e-04\nsupply low 3.0e-11\n"

    # split the supply currents over two copies
    found = sizing.offset_job(folder / "offset", "tt", 1, 0.5, 2)
    assert found["offsets"] == pytest.approx([2 * MV, -1 * MV], abs=1e-6)
    assert (found["high"], found["low"]) == (pytest.approx(1.2e-4), pytest.approx(1.5e-11))
    print(f"offsets {found['offsets'] / MV} mV, {found['high'] * 1e6:.0f} uA with CP high and "
          f"{found['low'] * 1e12:.0f} pA with CP low per copy")


@pytest.mark.parametrize("log", ["ngspice banner\n", "supply high 2.4e-04\n", "supply high 2.4e-04\nsupply low nan\n"])
def test_offset_job_without_supply_lines_fails(fake_runs, log):
    folder, written = fake_runs
    written["offset.txt"] = offset_file([2 * MV, -1 * MV])
    written["log"] = log
    with pytest.raises(sizing.SizingError, match="no lines 'supply high' and 'supply low'"):
        sizing.offset_job(folder / "offset", "tt", 1, 0.5, 2)
    print(f"{log.strip()!r}: refused")


def test_nominal_job_with_a_state_missing_fails(fake_runs):
    folder, written = fake_runs
    states = sizing.nominal_states()
    path = sweep_file(folder / "nominal.txt", states, sizing.NOMINAL_VECTORS, rows=len(states) - 1)
    written["nominal.txt"] = path.read_text()
    with pytest.raises(sizing.SizingError, match=f"{len(states) - 1} sweep points where the states are"):
        sizing.nominal_job(folder / "nominal", "tt", UNIT, 1)
    print("one state short: refused")


def test_delay_job_without_output_fails(fake_runs):
    folder, _ = fake_runs
    with pytest.raises(measure.MeasureError, match="not found"):
        sizing.delay_job(folder / "delay", "tt", sizing.Design(UNIT), [0.0, 0.01])
    print("no output: refused")


def test_failed_jobs_stop_the_study():
    outcomes = {"devices tt": ({}, None, 1.0), "devices ss": (None, "ngspice exited 1", 1.0)}
    with pytest.raises(sizing.SizingError, match="devices ss: ngspice exited 1"):
        sizing.check_outcomes(outcomes, "the device sweeps")
    print("a failed job stops the study")


# the whole study on stand-in devices

STANDIN = {
    "UNIT_NFET_LENGTHS": (0.5,),
    "SCALES": (1, 2),
    "AREAS": (1, 4),
    "SAMPLES": 20,
    "OVERDRIVES": (2e-3, 8e-3),
    "DELAY_STATES": ((7, 1, 7), (7, 0, 7)),
}


@pytest.fixture(scope="module")
def standin_study(tmp_path_factory):
    """The study on level 1 stand-ins of nfet_01v8 and pfet_01v8, on one unit, two scales and two areas."""
    folder = tmp_path_factory.mktemp("sizing")
    kit = folder / "pdk"
    (kit / sizing.MODELS).parent.mkdir(parents=True)
    shutil.copy(CASES / "sizing_models.spice", kit / sizing.MODELS)
    (kit / sizing.KIT_INIT).parent.mkdir(parents=True)
    (kit / sizing.KIT_INIT).write_text("* stand-in start-up file\n")
    loads = []

    # stand in for the decoder, which needs the real kit and an extracted decoder
    def decoder_delays(loads_ff, workers=None, cp_high_ns=None):
        loads.extend(loads_ff)
        return {sizing.CORNERS[corner]: {"delay": [100e-12] * 8, "precharge": [200e-12] * 8}
                for corner in sizing.LOCKED}

    with pytest.MonkeyPatch.context() as patch, project_build(folder / "build"):
        patch.setenv("PDK_ROOT", str(kit))
        patch.setattr(sizing, "platform_site", lambda: (0.48, 3.33))
        patch.setattr(studies, "decoder_delays", decoder_delays)
        for name, value in STANDIN.items():
            patch.setattr(sizing, name, value)
        started = clock.monotonic()
        study = sizing.run_study(3, folder / "sizing.rst", folder / "sizes.toml")
        print(f"stand-in study in {clock.monotonic() - started:.0f} s")
    yield study, folder, kit, loads


def test_standin_study_writes_every_part(standin_study):
    study, folder, _, _ = standin_study
    text = (folder / "sizing.rst").read_text()
    assert text.startswith("Sizing of the threshold module\n")
    for heading in ("The module", "The unit", "The design space", "Margins of the chosen design", "Static current",
                    "Input capacitance", "Verdict delay", "Select lines stuck high", "Device parameters",
                    "Relations (3) and (4)", "The bound on k", "The pm_7 window of the paper's circuit",
                    "Table 3 of the checker paper", "The sizes file"):
        assert f"\n{heading}\n{'-' * len(heading)}\n" in text, heading
    tables = text.count(".. list-table::")
    assert tables == text.count(f"({sizing_report.COMMAND}, ")

    # check the sizes file and every candidate
    design = study["design"]
    with open(folder / "sizes.toml", "rb") as handle:
        sizes = tomllib.load(handle)
    assert len(sizes["devices"]) == len(sizing.module_devices(design))
    assert (sizes["unit"]["network_scale"], sizes["unit"]["comparator_area"]) == (design.scale, design.area)
    assert (folder / "sizes.toml").read_text() == sizing.sizes_text(design, sizing.module_devices(design))
    assert len(study["rows"]) == 4
    for row in study["rows"]:
        assert f"   * - {sizing_report.design_label(row['design'])}\n" in text
    print(f"{tables} tables; chose {design.text()} ({'meets' if study['qualified'] else 'misses'} the rule)")


def rst_messages(text):
    """What docutils reports on a page, warnings and errors."""
    stream = io.StringIO()
    docutils.core.publish_string(text, writer_name="null",
                                 settings_overrides={"warning_stream": stream, "report_level": 2, "halt_level": 5})
    return stream.getvalue()


def test_standin_page_is_clean_restructuredtext(standin_study):
    _, folder, _, _ = standin_study
    messages = rst_messages((folder / "sizing.rst").read_text())
    print(f"docutils: {messages or 'no messages'}")
    assert messages == ""


def test_standin_page_prints_no_infinite_figure(standin_study):
    study, folder, _, _ = standin_study
    text = (folder / "sizing.rst").read_text()
    assert "inf mV" not in text and "none in the sweep mV" not in text


def test_committed_page_is_clean_restructuredtext():
    text = (ROOT / "doc" / "sizing.rst").read_text()
    assert text.startswith("Sizing of the threshold module\n")
    assert rst_messages(text) == ""
    print("doc/sizing.rst: no messages")


def level1(kp, overdrive, drop, lambda_=0.2):
    """Level 1 current over the aspect at full gate drive, and gm over the current."""
    if drop < overdrive:
        current = kp * (overdrive * drop - drop ** 2 / 2) * (1 + lambda_ * drop)
        return current, 1 / (overdrive - drop / 2)
    return kp / 2 * overdrive ** 2 * (1 + lambda_ * drop), 2 / overdrive


def degenerated(kp, width, length, drop, overdrive=1.3):
    """Level 1 current through the stand-in's source and drain resistance of 100 ohm um."""
    resistance = 100 / width
    current = 0.0
    for _ in range(200):
        found = level1(kp, overdrive - current * resistance, drop - 2 * current * resistance)[0] * width / length
        current += 0.5 * (found - current)
    return current


def test_standin_replica_against_hand_values(standin_study):
    study, folder, _, _ = standin_study
    design = study["design"]
    unit = sizing.scaled_unit(design.unit, design.scale)

    # R where one whole pfet finger carries what one nfet unit does, both at full gate drive at tt
    low, high = 0.0, VDD
    for _ in range(60):
        level = (low + high) / 2
        if degenerated(70e-6, unit.p_width, unit.p_length, VDD - level) > \
                degenerated(200e-6, unit.n_width, unit.n_length, level):
            low = level
        else:
            high = level
    replica = sizing.REPLICA_UNITS * degenerated(200e-6, unit.n_width, unit.n_length, level)
    found = study["chosen"]["corners"]["tt"]["replica"]
    print(f"R {found:.4f} V against {level:.4f} V by hand")
    assert found == pytest.approx(level, abs=1e-3)

    # at m = 1, I high and W = 0 nothing pulls N down, so the network draws the replica's current alone
    path = folder / "build" / "sizing" / f"nominal_{sizing.unit_tag(design.unit, design.scale)}_tt" / "nominal.txt"
    n, r, network = sizing.read_states(path, sizing.nominal_states(), ["v(N)", "v(R)", "i(vnet)"])[(1, 1, 0)]
    print(f"network current {network * 1e6:.1f} uA at N = {n:.3f} V against {replica * 1e6:.1f} uA by hand")
    assert n == pytest.approx(VDD, abs=1e-3) and r == pytest.approx(level, abs=1e-3)
    assert network == pytest.approx(replica, rel=1e-3)


def test_standin_currents_with_cp_low(standin_study):
    study, _, _, _ = standin_study
    for corner, found in study["chosen"]["corners"].items():
        assert 0 <= found["idle"] < 1e-4 * found["static"], corner
        assert found["wrong_nominal"] == 0, corner
        comparator = study["chosen"]["comparator"][corner]
        assert abs(comparator["low"]) < 1e-4 * comparator["high"], corner
    tt = study["chosen"]["corners"]["tt"]
    print(f"tt: {tt['static'] * 1e6:.0f} uA with CP high and {tt['idle'] * 1e9:.3f} nA with CP low")


def test_standin_offset_against_hand_value(standin_study):
    study, _, _, _ = standin_study
    sigmas = {row["design"].area: row["corners"]["tt"]["offset_sigma"] for row in study["rows"]}

    # each pair side is three fingers of 4 mV um over the root of their area, the mirror adds its own
    # spread through gm_n over gm_p, and the currents are equal, so the gm ratio is the root of the betas
    width, length = sizing.PAIR
    side = 4e-3 / math.sqrt(width * length) / math.sqrt(sizing.PAIR_FINGERS)
    mirror = 4e-3 / math.sqrt(sizing.MIRROR[0] * sizing.MIRROR[1])
    ratio = math.sqrt(200 * sizing.MIRROR[0] / sizing.MIRROR[1] / (70 * sizing.PAIR_FINGERS * width / length))
    hand = math.hypot(side * math.sqrt(2), mirror * math.sqrt(2) * ratio)
    print(f"offset sigma {sigmas[1] / MV:.2f} mV at one times and {sigmas[4] / MV:.2f} mV at four, against "
          f"{hand / MV:.2f} mV by hand at one times")
    assert 0.67 < sigmas[1] / hand < 1.5

    # The same seed draws the same shifts, which four times the area halves.
    assert sigmas[4] == pytest.approx(sigmas[1] / 2, rel=0.05)


def test_standin_decoder_loads(standin_study):
    study, _, _, loads = standin_study
    capacitance = study["chosen"]["capacitance"]
    hand = [sizing.LINE_WIRE_FF + sizing.MODULES_ON_LINE * capacitance[f"D{line}"] * 1e15 for line in range(8)]
    print("line loads " + ", ".join(f"{load:.1f}" for load in loads) + " fF")
    assert loads == pytest.approx(hand)
    assert all(value > 0 for value in capacitance.values())


def test_standin_fits_against_hand_values(standin_study):
    study, _, _, _ = standin_study
    fits = study["fits"]["tt"]
    gates = np.linspace(0, VDD, 361)
    window = (sizing.FIT_WINDOW[0] * VDD, sizing.FIT_WINDOW[1] * VDD)

    # Level 1 at tnom gives the linear fit KP (1 + 0.2 * 0.05) and the model's threshold. In saturation the
    # source resistance takes its share, so the hand value fits the same window to currents worked out here.
    for kind, kp, vt in (("nfet", 200e-6, 0.5), ("pfet", 70e-6, -0.5)):
        currents = [degenerated(kp, 1.0, 0.5, VDD, gate - abs(vt)) if gate > abs(vt) + 0.01 else 0.0
                    for gate in gates]
        hand_kp, hand_vt = squarelaw.saturation_fit(gates, currents, 1 / 0.5, window)
        linear, saturated = fits[(kind, 0.5)]["linear"], fits[(kind, 0.5)]["saturation"]
        print(f"{kind}: linear {linear[0] * 1e6:.1f} uA/V^2 {linear[1]:.3f} V against {kp * 1.01 * 1e6:.1f} uA/V^2 "
              f"and {vt} V, saturation {saturated[0] * 1e6:.1f} uA/V^2 {saturated[1]:.3f} V against "
              f"{hand_kp * 1e6:.1f} uA/V^2 and {math.copysign(hand_vt, vt):.3f} V by hand")
        assert linear[0] == pytest.approx(kp * 1.01, rel=0.03)
        assert linear[1] == pytest.approx(vt, abs=0.01)
        assert saturated[0] == pytest.approx(hand_kp, rel=0.02)
        assert saturated[1] == pytest.approx(math.copysign(hand_vt, vt), abs=0.01)


def test_standin_inverter_against_hand_switching_point(standin_study):
    study, _, _, _ = standin_study

    # square-law switching point of an inverter whose pfet has twice the nfet's aspect
    root = math.sqrt(70 * sizing.PAPER_RATIO / 200)
    switching = (0.5 + root * (VDD - 0.5)) / (1 + root)
    low, high = study["inverters"][("tt", sizing.PAPER_RATIO)]
    print(f"V_ILMAX {low:.3f} V and V_IHMIN {high:.3f} V about a switching point of {switching:.3f} V by hand")
    assert low < switching < high
    assert high - low < 0.4


def output_curves(folder, corner, unit):
    waves = measure.read_wrdata(folder / "build" / "sizing" / f"devices_{corner}" / "output.txt")
    return (waves["v(x)"], waves[f"i(v{sizing.key_name(('pfet', unit.p_width, unit.p_length))})"],
            waves[f"i(v{sizing.key_name(('nfet', unit.n_width, unit.n_length))})"])


def node_level(voltage, pull_up, pull_down):
    """The node voltage at which the pull-up's current meets the pull-down's."""
    excess = pull_up - pull_down
    index = np.flatnonzero(excess <= 0)[0]
    return float(np.interp(0, [excess[index], excess[index - 1]], [voltage[index], voltage[index - 1]]))


def test_standin_window_against_the_unit_curves(standin_study):
    study, folder, _, _ = standin_study
    unit = study["unit"]
    voltage, whole, pull_down = output_curves(folder, "tt", unit)
    window = study["windows"]["tt"]

    # Level 1 currents scale with width, so each edge is the width at which the scaled unit puts N on its level.
    def edge(downs, level):
        low, high = 0.5, 40.0
        for _ in range(60):
            middle = (low + high) / 2
            if node_level(voltage, middle * whole, downs * pull_down) < level:
                low = middle
            else:
                high = middle
        return middle * unit.p_width

    low, high = edge(6, window["v_ih"]), edge(7, window["v_il"])
    print(f"window {window['low']:.3f} to {window['high']:.3f} um against {low:.3f} to {high:.3f} um from the curves")
    assert window["low"] == pytest.approx(low, rel=0.01)
    assert window["high"] == pytest.approx(high, rel=0.01)


def test_standin_simulated_ratio_against_hand_values(standin_study):
    study, folder, _, _ = standin_study
    unit = study["unit"]
    voltage, whole, pull_down = output_curves(folder, "tt", unit)
    data = {"v": voltage, "output": {("pfet", unit.p_width, unit.p_length): whole,
                                     ("nfet", unit.n_width, unit.n_length): pull_down}}

    # the nfet's current at N over the pfet's at VDD - N, both per unit aspect
    for level in (0.5, 1.0):
        pull_up = degenerated(70e-6, unit.p_width, unit.p_length, VDD - level) / (unit.p_width / unit.p_length)
        down = degenerated(200e-6, unit.n_width, unit.n_length, level) / (unit.n_width / unit.n_length)
        found = sizing.simulated_ratio(data, unit, level)
        print(f"ratio at {level} V: {found:.3f} against {down / pull_up:.3f} by hand")
        assert found == pytest.approx(down / pull_up, rel=0.03)


@pytest.mark.xfail(strict=True, reason="listed miss: the stand-in study's chosen design gives 3.221 ns against 3.288 ns in a "
                          "one-copy run (2.0%, against 1%); the study's run holds 13 copies, so ngspice's time steps "
                          "follow all of them, and the cause is not yet found")
def test_standin_verdict_delay_against_a_second_run(standin_study, tmp_path):
    study, _, kit, _ = standin_study
    design = study["design"]
    slowest = study["chosen"]["delays"]["tt"]["nominal"]["cp"]
    state = slowest["state"]
    assert math.isfinite(slowest["delay"])

    # The evaluation before leaves the module a few percent slower or faster, so only the first is compared.
    assert state == STANDIN["DELAY_STATES"][0]

    # time one evaluation with ngspice's own measure, Dm falling at 3 ns and CP rising at 6 ns
    with pytest.MonkeyPatch.context() as patch:
        patch.setenv("PDK_ROOT", str(kit))
        lines = sizing.deck_header("second run of one evaluation", "tt")
    levels = sizing.state_sources(state, VDD)
    lines += [f"vd{line} D{line} 0 {VDD}" for line in range(8) if line != state[0]]
    lines += [f"vd{state[0]} D{state[0]} 0 pwl(0 {VDD} 3n {VDD} 3.1n 0)", f"vcp CP 0 pwl(0 0 6n 0 6.1n {VDD})",
              f"vi I 0 {levels['vi']:g}"]
    lines += [f"vx{bit} X{bit} 0 {levels[f'vx{bit}']:g}" for bit in range(1, 8)]
    lines += [device.line() for device in sizing.module_devices(design)] + [f"cq Q 0 {sizing.Q_LOAD_FF}f"]
    end = 6 + sizing.EVALUATION_NS["tt"]
    lines += [".control", f"tran 10p {end:g}n 0 50p",
              f"meas tran verdict trig v(CP) val={VDD / 2} rise=1 targ v(Q) val={VDD / 2} cross=LAST",
              ".endc", ".end"]
    deck = tmp_path / "deck.sp"
    deck.write_text("\n".join(lines) + "\n")
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True,
                            stdin=subprocess.DEVNULL, timeout=120)
    measure.check_run(result.returncode, result.stdout + result.stderr, deck)
    second = float(re.search(r"^verdict\s*=\s*(\S+)", result.stdout, re.MULTILINE)[1])
    print(f"verdict delay {slowest['delay'] * 1e9:.3f} ns at {state} in the study against {second * 1e9:.3f} ns "
          f"in a second run")
    assert slowest["delay"] == pytest.approx(second, rel=0.01)


def test_committed_line_capacitance_against_gate_area():
    text = (ROOT / "doc" / "sizing.rst").read_text()
    with open(ROOT / "xschem" / "tc_bthr7_1_sizes.toml", "rb") as handle:
        devices = tomllib.load(handle)["devices"]
    area = sum(device["w"] * device["l"] for device in devices.values() if device["gate"] == "D7")
    estimate = area * 1e-12 * sizing.OXIDE_PERMITTIVITY / sizing.PFET_TOX
    measured = float(re.search(r"^   \* - D7\n     - (\S+)$", text, re.MULTILINE)[1]) * 1e-15

    # the measured charge lies under the gate's whole Cox, and within a factor of 2 of it
    print(f"D7 {measured * 1e15:.1f} fF measured against {estimate * 1e15:.1f} fF of gate area times Cox")
    assert estimate / 2 < measured < estimate
