"""Sizing study tests on synthetic data and on stand-in level 1 devices."""

import io
import math
import re
import shutil
import subprocess
import tomllib
from pathlib import Path

import docutils.core
import numpy as np
import pytest

from conftest import project_build
from tallycheck import measure, sizing, sizing_report, squarelaw

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
VDD = 1.8
UNIT = sizing.Unit(0.84, 0.18, 0.7, 0.5)


# devices and the row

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
    assert len({device.name for device in sizing.module_devices(UNIT)}) == len(sizing.module_devices(UNIT))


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


def test_row_width_against_hand_value():
    devices = [
        sizing.Device("A", "pfet", "N", "G", "VPWR", "VPB", 1.0, 0.15, "one"),
        sizing.Device("B", "pfet", "N", "G", "VPWR", "VPB", 1.0, 0.15, "one"),
        sizing.Device("C", "pfet", "N", "G", "VPWR", "VPB", 1.0, 0.5, "two"),
        sizing.Device("D", "nfet", "N", "G", "VGND", "VNB", 1.0, 1.0, "one"),
    ]

    # pfets: 0.28 + 0.43 + 0.43 + 0.56 + 0.78 + 0.28, nfets: 0.28 + 1.28 + 0.28
    widths = sizing.row_widths(devices)
    print(f"rows {widths}, against 2.76 and 1.84 um by hand")
    assert widths["pfet"] == pytest.approx(2.76)
    assert widths["nfet"] == pytest.approx(1.84)
    assert sizing.module_sites(devices, 0.48) == 6


def test_strips_against_hand_counts():
    def finger(drain, source):
        return sizing.Device("A", "pfet", drain, "G", source, "VPB", 1.0, 0.15, "one")

    # a trail covers N-VPWR-N-VPWR; three drains on one source leave four odd nets; apart sets need their own
    cases = [
        ([finger("N", "VPWR")] * 4, 1),
        ([finger("X", "VPWR"), finger("Y", "VPWR"), finger("Z", "VPWR")], 2),
        ([finger("X", "VPWR"), finger("Y", "VGND")], 2),
        ([finger("MIR", "TAIL")] * 3 + [finger("CMP", "TAIL")] * 3 + [finger("TAIL", "VPWR"), finger("BIAS", "VPWR")], 2),
    ]
    for fingers, count in cases:
        assert sizing.strips(fingers) == count
    wide = sizing.row_widths(cases[1][0])["pfet"]
    print(f"three drains on one source take {wide:.2f} um against 0.56 + 3 * 0.43 + 0.56 = 2.41 um by hand")
    assert wide == pytest.approx(2.41)


def test_sites_just_past_the_limit():
    finger = sizing.Device("A", "pfet", "N", "G", "VPWR", "VPB", 1.0, 0.15, "one")

    # 61 fingers of 0.43 um and the two edges make 26.79 um, and a longer one 26.89 um
    fits = [finger] * 61
    wider = fits[:-1] + [sizing.Device("B", "pfet", "N", "G", "VPWR", "VPB", 1.0, 0.25, "one")]
    print(f"{max(sizing.row_widths(fits).values()):.2f} um and {max(sizing.row_widths(wider).values()):.2f} um")
    assert sizing.module_sites(fits, 0.48) == 56
    assert sizing.module_sites(wider, 0.48) == 57


def test_row_pitches_are_those_of_the_layout():
    text = (ROOT / "layout" / "tc.tcl").read_text()
    pitch = dict(re.findall(r"^\s+(edge|break|finger)\s+([\d.]+)\s*$", text, re.MULTILINE))
    print(f"layout/tc.tcl pitches {pitch}")
    assert float(pitch["edge"]) == sizing.ROW_EDGE
    assert float(pitch["break"]) == sizing.ROW_BREAK
    assert float(pitch["finger"]) == pytest.approx(0.15 + 2 * sizing.CONTACT_TO_GATE)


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
    assert levels["vi"] == 0
    assert sizing.state_sources((3, 1, 0), VDD)["vi"] == VDD


def test_delay_sources_follow_the_schedule():
    lines = sizing.delay_sources("tt")
    waves = {}
    for line in lines:
        name, _, _, text = line.split(" ", 3)
        numbers = re.findall(r"([\d.]+)n ([\d.]+)", text)
        waves[name] = (np.array([float(time) for time, _ in numbers]), np.array([float(level) for _, level in numbers]))
    for name, (times, _) in waves.items():
        assert np.all(np.diff(times) > 0), f"{name} does not run forward in time"

    # each D line is low in the middle of its own evaluations only
    for state, fall, end in sizing.delay_schedule("tt"):
        middle = (fall + end) / 2 * 1e9
        for line in range(8):
            level = np.interp(middle, *waves[f"vd{line}"])
            assert level == pytest.approx(0 if line == state[0] else VDD)
        assert np.interp(middle, *waves["vi"]) == pytest.approx(VDD if state[1] else 0)
    print(f"{len(lines)} sources over {len(sizing.delay_schedule('tt'))} evaluations")


def state_lines(states, count, skip=None, twice=None, garble=None):
    lines = []
    for state in states:
        if state == skip:
            continue
        values = " ".join(f"{0.1 * index:.3f}" for index in range(count))
        if state == garble:
            values = values.replace("0.100", "nan", 1)
        lines.append(f"state {' '.join(str(value) for value in state)} {values}")
        if state == twice:
            lines.append(lines[-1])
    return "\n".join(["ngspice banner"] + lines) + "\n"


def test_parse_states():
    states = sizing.boundary_states()
    found = sizing.parse_states(state_lines(states, 4), states, 4, "run.log")
    assert len(found) == 30 and found[(7, 0, 7)] == pytest.approx([0, 0.1, 0.2, 0.3])


@pytest.mark.parametrize("change, text", [
    ({"skip": (7, 0, 7)}, "1 states missing"),
    ({"twice": (2, 1, 1)}, "given twice"),
    ({"garble": (4, 0, 4)}, "does not hold 4 numbers"),
])
def test_bad_state_lines_fail(change, text):
    states = sizing.boundary_states()
    with pytest.raises(sizing.SizingError, match=text):
        sizing.parse_states(state_lines(states, 4, **change), states, 4, "run.log")
    print(f"{change}: refused")


def test_wrong_count_and_stray_states_fail():
    states = sizing.boundary_states()
    with pytest.raises(sizing.SizingError, match="does not hold 4 numbers"):
        sizing.parse_states(state_lines(states, 3), states, 4, "run.log")
    with pytest.raises(sizing.SizingError, match="not asked for"):
        sizing.parse_states(state_lines(states + [(0, 0, 5)], 4), states, 4, "run.log")
    with pytest.raises(sizing.SizingError, match="garbled"):
        sizing.parse_states(state_lines(states, 4) + "state 1 x\n", states, 4, "run.log")


# the screen

def linear_devices(voltage, whole=100e-6, conductance=200e-6):
    """A pull-up that falls linearly to zero at VDD and a pull-down of fixed conductance."""
    pull_up = whole * (1 - voltage / VDD)
    return pull_up, pull_up / 2, conductance * voltage


def test_solve_level_against_hand_value():
    voltage = np.linspace(0, VDD, 901)
    whole, _, pull_down = linear_devices(voltage)

    # 100 uA (1 - V / 1.8) = 2 * 200 uA/V * V gives V = 100 / (100 / 1.8 + 400)
    found = sizing.solve_level(voltage, whole, 2 * pull_down)
    print(f"level {found:.5f} V against {100 / (100 / VDD + 400):.5f} V by hand")
    assert found == pytest.approx(100 / (100 / VDD + 400), abs=1e-5)
    assert sizing.solve_level(voltage, whole, 0 * pull_down) == VDD


@pytest.mark.parametrize("change, text", [
    ("negative", "pull-down wins at 0 V"),
    ("nan", "not a number"),
])
def test_solve_level_refuses_bad_curves(change, text):
    voltage = np.linspace(0, VDD, 901)
    whole, _, pull_down = linear_devices(voltage)
    if change == "negative":
        whole = whole - 1e-3
    else:
        whole = whole.copy()
        whole[300] = np.nan
    with pytest.raises(sizing.SizingError, match=text):
        sizing.solve_level(voltage, whole, pull_down)


def test_screen_levels_against_hand_values():
    voltage = np.linspace(0, VDD, 1801)
    whole, half, pull_down = linear_devices(voltage)
    levels = sizing.screen_levels(voltage, whole, half, pull_down)

    # m = 7 with the I pin low: 7.5 whole units of 100 uA (1 - V / 1.8) against 7 pull-downs of 200 uA/V
    def hand(units, downs):
        return 100 * units / (100 * units / VDD + 200 * downs)

    n, r = levels[(7, 0, 7)]
    print(f"N {n:.5f} V and R {r:.5f} V against {hand(7.5, 7):.5f} V and {hand(1, 1):.5f} V by hand")
    assert n == pytest.approx(hand(7.5, 7), abs=1e-5)
    assert r == pytest.approx(hand(1, 1), abs=1e-5)
    assert levels[(0, 1, 0)][0] == pytest.approx(hand(0.5, 1), abs=1e-5)
    assert levels[(3, 1, 0)][0] == VDD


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


def screen_row(least, sites=40, in_range=True):
    unit = sizing.Unit(0.84, 0.15, 0.42, least)
    return {"unit": unit, "least": {"tt": least, "ss": least + 1}, "replica": {"tt": 0.4, "ss": 0.5},
            "sites": sites, "in_range": in_range}


def test_choose_takes_the_largest_least_margin_in_either_order():
    rows = [screen_row(0.02), screen_row(0.04), screen_row(0.03)]
    for order in (rows, rows[::-1]):
        assert sizing.choose(order)["unit"].n_length == 0.04
    print("the largest least margin wins in both orders")


def test_choose_keeps_to_the_row_and_the_range():
    rows = [screen_row(0.05, sites=57), screen_row(0.045, in_range=False), screen_row(0.02, sites=56),
            screen_row(0.01)]
    assert sizing.choose(rows)["unit"].n_length == 0.02
    with pytest.raises(sizing.SizingError, match="no candidate unit fits"):
        sizing.choose(rows[:2])


# waves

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


def test_verdict_delays_against_hand_values():
    schedule = [((7, 0, 7), 4.05e-9, 24e-9), ((7, 1, 7), 28.05e-9, 48e-9), ((7, 1, 6), 52.05e-9, 72e-9)]
    time = np.linspace(0, 72e-9, 72001)

    # Q falls 1.2 ns into the first evaluation, rises 0.5 ns into the second and stays low in the third
    output = np.interp(time, [0, 5.2e-9, 5.3e-9, 28.5e-9, 28.6e-9, 50e-9, 50.1e-9],
                       [VDD, VDD, 0, 0, VDD, VDD, 0])
    found = sizing.verdict_delays(time, output, schedule, VDD, "Q")
    print(f"delays {[round(value * 1e9, 3) for value in found]} ns against 1.2, 0.5 and 0 by hand")
    assert found == pytest.approx([1.2e-9, 0.5e-9, 0.0], abs=2e-12)


def test_verdict_that_never_settles_fails():
    schedule = [((7, 0, 7), 4.05e-9, 24e-9)]
    time = np.linspace(0, 24e-9, 2401)
    with pytest.raises(sizing.SizingError, match="should be low"):
        sizing.verdict_delays(time, np.full(2401, VDD / 2), schedule, VDD, "Q")
    with pytest.raises(sizing.SizingError, match="fewer than two time points"):
        sizing.verdict_delays(np.array([0, 2e-9, 30e-9]), np.zeros(3), schedule, VDD, "Q")


# analysis

def test_mismatch_picks_the_least_in_either_order():
    states = [(6, 0, 7), (7, 1, 7)]
    margin_table = {"tt": {"table": {"states": {(6, 0, 7): 0.040, (7, 1, 7): 0.050}}}}
    offsets = np.array([0.002, -0.002, 0.0, 0.004])

    # N - R spreads 4 mV in the first state and 10 mV in the second
    spread = {(6, 0, 7): np.array([-0.004, 0.004, 0.0, 0.0]) * math.sqrt(1.5),
              (7, 1, 7): np.array([-0.010, 0.010, 0.0, 0.0]) * math.sqrt(1.5)}

    # with every D high, N - R of 1 mV in each sample lies below the offset in two samples of four
    stuck = {state: (np.full(4, 0.501), np.full(4, 0.5)) for state in sizing.stuck_states()}
    for order in (states, states[::-1]):
        samples = {state: (0.5 + spread[state] - margin_table["tt"]["table"]["states"][state], np.full(4, 0.5))
                   for state in order}
        results = {"mismatch tt": {**samples, **stuck}, "offset tt": offsets}
        found = sizing.mismatch(results, margin_table, corners=("tt",))["tt"]

        # offset sigma 2.58 mV, mean 1 mV: (40 - 1) / (4 + 2.58) = 5.93 and (50 - 1) / (10 + 2.58) = 3.89
        sigma = float(np.std(offsets, ddof=1))
        assert found["least"] == (7, 1, 7)
        assert found["states"][(7, 1, 7)]["in_sigma"] == pytest.approx((0.050 - 0.001) / (0.010 + sigma))
        assert found["states"][(6, 0, 7)]["in_sigma"] == pytest.approx((0.040 - 0.001) / (0.004 + sigma))
        assert (found["wrong"], found["decisions"]) == (0, 8)
        assert all(found["stuck"][state] == pytest.approx(0.5) for state in sizing.stuck_states())
    print(f"least in sigma {found['states'][(7, 1, 7)]['in_sigma']:.3f} at (7, 1, 7) in both orders")


def test_delays_pick_the_slowest():
    schedule = [state for state, _, _ in sizing.delay_schedule("tt")]
    for slow in (0, len(schedule) - 1):
        values = [1e-9] * len(schedule)
        values[slow] = 3e-9
        run = {"currents": [2e-5, 3e-5, 1e-5], "delays": [values] * 3}
        found = sizing.delays({"delay tt": run, "delay ss": run})
        assert found[("tt", 1.0)]["delay"] == 3e-9 and found[("tt", 1.0)]["state"] == schedule[slow]
        assert found[("ss", 0.5)]["current"] == 3e-5
    print("the slowest evaluation is found first and last")


def test_spec_bounds_come_from_the_locked_limits(tmp_path, monkeypatch):
    assert sizing.spec_bound("threshold_margin", "min") == 50
    assert sizing.spec_bound("static_current", "max") == 100
    with pytest.raises(sizing.config.ConfigError, match="no single spec row"):
        sizing.spec_bound("threshold_margin", "max")
    monkeypatch.setenv("TALLYCHECK_ROOT", str(tmp_path))
    with pytest.raises(sizing.config.ConfigError, match="not found"):
        sizing.spec_bound("threshold_margin", "min")


def test_committed_sizes_are_the_writers():
    path = ROOT / "xschem" / "tc_bthr7_1_sizes.toml"
    text = path.read_text()
    with open(path, "rb") as handle:
        unit_table = tomllib.load(handle)["unit"]
    unit = sizing.Unit(unit_table["pfet_width"], unit_table["pfet_length"], unit_table["nfet_width"],
                       unit_table["nfet_length"])
    assert unit_table["replica_units"] == sizing.REPLICA_UNITS
    assert text == sizing.sizes_text(unit, sizing.module_devices(unit))
    assert f"chosen unit\n     - {unit.text()}\n" in (ROOT / "doc" / "sizing.rst").read_text()
    print(f"{path.name} holds {len(sizing.module_devices(unit))} devices of {unit.text()}")


# jobs on missing and garbled ngspice output

@pytest.fixture
def fake_runs(tmp_path, monkeypatch):
    """Runs that write the files that a test puts in place of ngspice's."""
    written = {}

    def run_deck(text, folder):
        folder.mkdir(parents=True, exist_ok=True)
        for name, content in written.items():
            (folder / name).write_text(content)
        return written.get("log", "")

    monkeypatch.setattr(sizing, "run_deck", run_deck)
    return tmp_path, written


def test_device_job_without_output_fails(fake_runs):
    folder, _ = fake_runs
    with pytest.raises(measure.MeasureError, match="not found"):
        sizing.device_job(folder / "devices", "tt")


def test_device_job_with_garbled_output_fails(fake_runs):
    folder, written = fake_runs
    written["transfer.txt"] = "v-sweep v(g)\n0 0\n0.005 zero\n"
    with pytest.raises(measure.MeasureError, match="not a number"):
        sizing.device_job(folder / "devices", "tt")


def test_window_job_with_a_sweep_fails(fake_runs):
    folder, written = fake_runs
    names = [f"v(n{on}_{index})" for index in range(len(sizing.window_widths(UNIT))) for on in (6, 7)]
    written["window.txt"] = " ".join(names) + "\n" + " ".join(["0.5"] * len(names)) + "\n" \
        + " ".join(["0.6"] * len(names)) + "\n"
    with pytest.raises(sizing.SizingError, match="2 rows where an operating point has one"):
        sizing.window_job(folder / "window", "tt", UNIT)


def test_delay_job_without_bias_line_fails(fake_runs):
    folder, written = fake_runs
    written["log"] = "ngspice banner\n"
    with pytest.raises(sizing.SizingError, match="no line 'bias'"):
        sizing.delay_job(folder / "delay", "tt", UNIT)


def test_module_job_with_a_state_missing_fails(fake_runs):
    folder, written = fake_runs
    written["log"] = state_lines(sizing.all_states() + sizing.stuck_states(), 4, skip=(0, 0, 0))
    with pytest.raises(sizing.SizingError, match="1 states missing"):
        sizing.module_job(folder / "module", "tt", UNIT)


def test_failed_jobs_stop_the_study():
    outcomes = {"devices tt": ({}, None, 1.0), "devices ss": (None, "ngspice exited 1", 1.0)}
    with pytest.raises(sizing.SizingError, match="devices ss: ngspice exited 1"):
        sizing.check_outcomes(outcomes, "the device sweeps")


# the whole study on stand-in devices

@pytest.fixture(scope="module")
def standin_study(tmp_path_factory):
    """The study on level 1 stand-ins of nfet_01v8 and pfet_01v8, with 20 mismatch samples."""
    folder = tmp_path_factory.mktemp("sizing")
    kit = folder / "pdk"
    (kit / sizing.MODELS).parent.mkdir(parents=True)
    shutil.copy(CASES / "sizing_models.spice", kit / sizing.MODELS)
    (kit / sizing.KIT_INIT).parent.mkdir(parents=True)
    (kit / sizing.KIT_INIT).write_text("* stand-in start-up file\n")
    with pytest.MonkeyPatch.context() as patch, project_build(folder / "build"):
        patch.setenv("PDK_ROOT", str(kit))
        patch.setattr(sizing, "site_width", lambda: 0.48)
        patch.setattr(sizing, "SAMPLES", 20)
        study = sizing.run_study(2, folder / "sizing.rst", folder / "sizes.toml")
        yield study, folder, kit


def test_standin_study_writes_every_part(standin_study):
    study, folder, _ = standin_study
    text = (folder / "sizing.rst").read_text()
    for heading in ("Device parameters", "Relations (3) and (4)", "The bound on k", "The pm_7 window of the paper's",
                    "The replica design", "Margins", "Mismatch", "Static current and verdict delay",
                    "Table 3 of the checker paper", "The sizes file"):
        assert f"\n{heading}" in text, heading
    assert text.count(".. list-table::") == text.count(f"({sizing_report.COMMAND}, ")
    with open(folder / "sizes.toml", "rb") as handle:
        devices = tomllib.load(handle)["devices"]
    assert len(devices) == len(sizing.module_devices(study["unit"]))
    print(f"stand-in study chose {study['unit'].text()} in {study['seconds']:.0f} s")


def rst_messages(text):
    """What docutils reports on a page, warnings and errors."""
    stream = io.StringIO()
    docutils.core.publish_string(text, writer_name="null",
                                 settings_overrides={"warning_stream": stream, "report_level": 2, "halt_level": 5})
    return stream.getvalue()


def test_standin_page_is_clean_restructuredtext(standin_study):
    _, folder, _ = standin_study
    messages = rst_messages((folder / "sizing.rst").read_text())
    print(f"docutils: {messages or 'no messages'}")
    assert messages == ""


def test_committed_page_is_clean_restructuredtext():
    text = (ROOT / "doc" / "sizing.rst").read_text()
    assert text.startswith("Sizing of the threshold module\n")
    assert rst_messages(text) == ""


def test_standin_fits_against_hand_values(standin_study):
    study, _, _ = standin_study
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
    study, _, _ = standin_study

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


def test_standin_window_against_the_unit_curves(standin_study):
    study, folder, _ = standin_study
    unit = study["unit"]
    voltage, whole, pull_down = output_curves(folder, "tt", unit)
    window = study["windows"]["tt"]

    # Level 1 currents scale with width, so each edge is the width at which the scaled unit puts N on its level.
    def edge(downs, level):
        low, high = 0.5, 40.0
        for _ in range(60):
            middle = (low + high) / 2
            if sizing.solve_level(voltage, middle * whole, downs * pull_down) < level:
                low = middle
            else:
                high = middle
        return middle * unit.p_width

    low, high = edge(6, window["v_ih"]), edge(7, window["v_il"])
    print(f"window {window['low']:.3f} to {window['high']:.3f} um against {low:.3f} to {high:.3f} um from the curves")
    assert window["low"] == pytest.approx(low, rel=0.01)
    assert window["high"] == pytest.approx(high, rel=0.01)


def test_standin_margins_agree_with_the_screen(standin_study):
    study, _, _ = standin_study
    for corner, found in study["margins"].items():
        assert found["table"]["worst"][0] == pytest.approx(found["screened"], abs=0.5e-3), corner
        assert found["wrong"] == []
    print("module margins within 0.5 mV of the screen, and every Q right")


def module_levels(folder, corner, state):
    """N and R that the module run echoed for a state."""
    log = (folder / "build" / "sizing" / f"module_{corner}" / "run.log").read_text()
    found = sizing.parse_states(log, sizing.all_states() + sizing.stuck_states(), 4, "run.log")[state]
    return found[0], found[1]


def test_standin_static_current_against_the_curves(standin_study):
    study, folder, _ = standin_study
    unit = study["unit"]
    voltage, _, pull_down = output_curves(folder, "tt", unit)
    found = study["margins"]["tt"]
    state = found["supply_state"]

    # the pull-downs at N and at R, and the comparator's bias branch and tail
    n, r = module_levels(folder, "tt", state)
    downs = state[2] + (1 if state[0] == 0 else 0)
    hand = downs * np.interp(n, voltage, pull_down) + sizing.REPLICA_UNITS * np.interp(r, voltage, pull_down)
    hand += study["delays"][("tt", sizing.BIAS_LENGTHS[0])]["current"]
    print(f"static current {found['supply'] * 1e6:.1f} uA at {state} against {hand * 1e6:.1f} uA from the curves")
    assert found["supply"] == pytest.approx(hand, rel=0.03)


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


def test_standin_simulated_ratio_against_hand_values(standin_study):
    study, folder, _ = standin_study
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


def test_standin_offset_against_hand_value(standin_study):
    study, _, _ = standin_study

    # each pair side is three fingers of 4 mV um over the root of their area, the mirror adds its own
    # spread through gm_n over gm_p, and the currents are equal, so the gm ratio is the root of the betas
    width, length = sizing.PAIR
    side = 4e-3 / math.sqrt(width * length) / math.sqrt(sizing.PAIR_FINGERS)
    mirror = 4e-3 / math.sqrt(sizing.MIRROR[0] * sizing.MIRROR[1])
    ratio = math.sqrt(200 * sizing.MIRROR[0] / sizing.MIRROR[1] / (70 * sizing.PAIR_FINGERS * width / length))
    hand = math.hypot(side * math.sqrt(2), mirror * math.sqrt(2) * ratio)
    found = study["mismatch"]["tt"]["offset_sigma"]
    print(f"offset sigma {found * 1e3:.2f} mV against {hand * 1e3:.2f} mV by hand")
    assert 0.67 < found / hand < 1.5


def test_standin_spread_of_n_less_r_against_hand_value(standin_study):
    study, folder, _ = standin_study
    unit = study["unit"]
    voltage, whole, pull_down = output_curves(folder, "tt", unit)
    half = measure.read_wrdata(folder / "build" / "sizing" / "devices_tt" / "output.txt")[
        f"i(v{sizing.key_name(('pfet', unit.half_width, unit.p_length))})"]
    state = (7, 0, 7)
    n, r = module_levels(folder, "tt", state)

    # Each device moves its node by gm sigma_Vt over the node's conductance, with gm from level 1.
    def node_sigma(level, pull_ups, downs):
        slope = lambda wave: float(np.interp(level + 1e-3, voltage, wave) - np.interp(level - 1e-3, voltage, wave)) / 2e-3
        conductance = -sum(count * slope(wave) for count, wave, _ in pull_ups) + downs * slope(pull_down)
        spread = 0.0
        for count, wave, width in pull_ups:
            current = float(np.interp(level, voltage, wave))
            spread += count * (current * level1(70e-6, 1.3, VDD - level)[1] * 4e-3 / math.sqrt(width * unit.p_length)) ** 2
        current = float(np.interp(level, voltage, pull_down))
        spread += downs * (current * level1(200e-6, 1.3, level)[1] * 4e-3 / math.sqrt(unit.n_width * unit.n_length)) ** 2
        return math.sqrt(spread) / conductance

    hand = math.hypot(node_sigma(n, [(7, whole, unit.p_width), (1, half, unit.half_width)], 7),
                      node_sigma(r, [(sizing.REPLICA_UNITS, whole, unit.p_width)], sizing.REPLICA_UNITS))
    found = study["mismatch"]["tt"]["states"][state]["sigma"]
    print(f"sigma of N - R at {state}: {found * 1e3:.2f} mV against {hand * 1e3:.2f} mV by hand")
    assert 0.67 < found / hand < 1.5


def test_standin_verdict_delay_against_a_second_run(standin_study, tmp_path):
    study, _, kit = standin_study
    unit = study["unit"]
    slowest = study["delays"][("tt", sizing.BIAS_LENGTHS[0])]
    assert slowest["state"] == (7, 0, 7)

    # one evaluation of m = 7, I low and W = 7 from its precharge state, timed by ngspice's own measure
    with pytest.MonkeyPatch.context() as patch:
        patch.setenv("PDK_ROOT", str(kit))
        lines = sizing.deck_header("second run of one evaluation", "tt")
    lines += [f"vd{line} D{line} 0 {VDD}" for line in range(7)]
    lines += [f"vd7 D7 0 pwl(0 {VDD} 4n {VDD} 4.1n 0)", "vi I 0 0"]
    lines += [f"vx{bit} X{bit} 0 {VDD}" for bit in range(1, 8)]
    lines += [device.line() for device in sizing.module_devices(unit)] + [f"cq Q 0 {sizing.Q_LOAD_FF}f"]
    lines += [".control", "tran 10p 24n 0 50p",
              f"meas tran verdict trig v(D7) val={VDD / 2} fall=1 targ v(Q) val={VDD / 2} cross=LAST",
              ".endc", ".end"]
    deck = tmp_path / "deck.sp"
    deck.write_text("\n".join(lines) + "\n")
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True,
                            stdin=subprocess.DEVNULL, timeout=120)
    measure.check_run(result.returncode, result.stdout + result.stderr, deck)
    second = float(re.search(r"^verdict\s*=\s*(\S+)", result.stdout, re.MULTILINE)[1])
    print(f"verdict delay {slowest['delay'] * 1e9:.3f} ns in the study against {second * 1e9:.3f} ns in a second run")
    assert slowest["delay"] == pytest.approx(second, rel=0.05)
