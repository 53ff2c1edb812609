"""Measurement tests on synthetic waveforms and small ngspice runs."""

import re
import shutil
import subprocess

import numpy as np
import pytest

from tallycheck import measure, studies

VDD = 1.8


def ramp(time, points):
    """A piecewise-linear wave through (time, value) points, flat outside them."""
    moments, values = zip(*points)
    return np.interp(time, moments, values)


def run_ngspice(folder, text):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    deck = folder / "deck.sp"
    deck.write_text(text)
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True,
                            stdin=subprocess.DEVNULL, timeout=60)
    log = result.stdout + result.stderr
    measure.check_run(result.returncode, log, folder / "run.log")
    return log


# crossings and delays

def test_delay_against_hand_value():
    time = np.linspace(0, 2e-9, 2001)
    cp = ramp(time, [(1.0e-9, 0), (1.1e-9, VDD)])
    line = ramp(time, [(1.2e-9, VDD), (1.4e-9, 0)])

    # CP passes 0.9 V at 1.05 ns and the line at 1.3 ns
    found = measure.delay(time, cp, VDD / 2, "rise", line, VDD / 2, "fall")
    print(f"delay {found * 1e12:.3f} ps against 250 ps by hand")
    assert found * 1e12 == pytest.approx(250, abs=1e-3)


def test_crossing_interpolates_between_points():
    time = np.array([0.0, 1e-9, 2e-9])
    wave = np.array([0.0, 0.0, 1.0])
    found = measure.crossing(time, wave, 0.25, "rise")
    print(f"crossing at {found * 1e9:.4f} ns")
    assert found * 1e9 == pytest.approx(1.25)


def test_crossing_after_a_given_time():
    time = np.linspace(0, 4e-9, 4001)
    wave = ramp(time, [(0.5e-9, 0), (0.6e-9, VDD), (1.5e-9, VDD), (1.6e-9, 0), (2.5e-9, 0), (2.6e-9, VDD)])
    first = measure.crossing(time, wave, VDD / 2, "rise")
    second = measure.crossing(time, wave, VDD / 2, "rise", after=1e-9)
    falling = measure.crossing(time, wave, VDD / 2, "fall")
    print(f"rises at {first * 1e9:.3f} ns and {second * 1e9:.3f} ns, falls at {falling * 1e9:.3f} ns")
    assert first * 1e9 == pytest.approx(0.55)
    assert second * 1e9 == pytest.approx(2.55)
    assert falling * 1e9 == pytest.approx(1.55)
    assert np.array(measure.crossings(time, wave, VDD / 2, "rise")) * 1e9 == pytest.approx([0.55, 2.55])


@pytest.mark.parametrize("direction, level, after", [
    ("fall", VDD / 2, None),
    ("rise", 1.1 * VDD, None),
    ("rise", VDD / 2, 1.5e-9),
])
def test_no_crossing_raises(direction, level, after):
    time = np.linspace(0, 2e-9, 201)
    wave = ramp(time, [(0.5e-9, 0), (0.6e-9, VDD)])
    with pytest.raises(measure.MeasureError, match="never"):
        measure.crossing(time, wave, level, direction, after)
    print(f"no {direction} through {level:.2f} V after {after}: raised")


def test_delay_whose_end_never_comes_raises():
    time = np.linspace(0, 2e-9, 201)
    cp = ramp(time, [(0.5e-9, 0), (0.6e-9, VDD)])
    line = np.full_like(time, VDD)
    with pytest.raises(measure.MeasureError, match="never falls"):
        measure.delay(time, cp, VDD / 2, "rise", line, VDD / 2, "fall")


def test_bad_waves_raise():
    with pytest.raises(measure.MeasureError, match="direction"):
        measure.crossing([0, 1], [0, 1], 0.5, "up")
    with pytest.raises(measure.MeasureError, match="values against"):
        measure.crossing([0, 1, 2], [0, 1], 0.5, "rise")
    with pytest.raises(measure.MeasureError, match="backwards"):
        measure.crossing([0, 2, 1], [0, 1, 2], 0.5, "rise")
    with pytest.raises(measure.MeasureError, match="outside the run"):
        measure.sample([0, 1], [0, 1], 2)


# worst and mean

@pytest.mark.parametrize("values", [
    [3e-10, 1e-10, 2e-10],
    [1e-10, 2e-10, 3e-10],
])
def test_worst_either_order(values):
    print(f"worst of {values}: {measure.worst(values)}")
    assert measure.worst(values) == 3e-10
    assert measure.mean(values) * 1e10 == pytest.approx(2)


@pytest.mark.parametrize("values", [[], [1.0, float("nan")], [float("inf")]])
def test_worst_of_nothing_raises(values):
    with pytest.raises(measure.MeasureError):
        measure.worst(values)
    with pytest.raises(measure.MeasureError):
        measure.mean(values)


# reading ngspice output

def test_read_wrdata(tmp_path):
    path = tmp_path / "waves.txt"
    path.write_text(" time v(d0) i(vdut)\n 0.0 1.8 -1e-9\n 1e-9 1.7 -2e-9\n")
    waves = measure.read_wrdata(path)
    assert list(waves) == ["time", "v(d0)", "i(vdut)"]
    assert waves["v(d0)"] == pytest.approx([1.8, 1.7])
    with pytest.raises(measure.MeasureError, match=r"no vector v\(d1\)"):
        waves["v(d1)"]


@pytest.mark.parametrize("text, message", [
    (None, "not found"),
    ("", "empty"),
    ("\n  \n", "empty"),
    (" time v(d0)\n", "no data rows"),
    (" 0.0 1.8\n 1e-9 1.7\n", "not a vector name"),
    (" time v(d0)\n 0.0 1.8\n 1e-9\n", "1 values for 2 vectors"),
    (" time v(d0)\n 0.0 1.8\n 1e-9 1.7 0.3\n", "3 values for 2 vectors"),
    (" time v(d0)\n 0.0 1.8\n 1e-9 1.7e\n", "not a number"),
    (" time v(d0)\n 0.0 nan\n", "not a number"),
    (" time v(d0) v(d0)\n 0.0 1.8 1.8\n", "repeated"),
])
def test_bad_wrdata_raises(tmp_path, text, message):
    path = tmp_path / "waves.txt"
    if text is not None:
        path.write_text(text)
    with pytest.raises(measure.MeasureError, match=message):
        measure.read_wrdata(path)
    print(f"{text!r}: raised '{message}'")


@pytest.mark.parametrize("returncode, text, message", [
    (1, "Circuit: test\n", "exited 1"),
    (0, "Error: Could not find include file nofile.spice\n", "Could not find"),
    (0, "doAnalyses: TRAN:  Timestep too small; time = 1e-9\n", "Timestep too small"),
    (0, "Error: no such vector v(d9)\n", "no such vector"),
    (0, "tran simulation(s) aborted\n", "aborted"),
])
def test_failed_run_raises(returncode, text, message):
    with pytest.raises(measure.MeasureError, match=message):
        measure.check_run(returncode, text, "run.log")


def test_clean_run_passes():
    measure.check_run(0, "Circuit: test\nNote: No compatibility mode selected!\ndroop_mv = 1.5\n", "run.log")


def test_missing_include_fails_in_ngspice(tmp_path):
    with pytest.raises(measure.MeasureError, match="(?i)error"):
        run_ngspice(tmp_path, "missing include\n.include nofile.spice\nv1 a 0 1\nr1 a 0 1k\n"
                              ".control\nop\n.endc\n.end\n")


@pytest.mark.parametrize("text, message", [
    ("droop_mv = 1.5\nworst_code = 3\n", "worst_line was not printed"),
    ("droop_mv = 1.5\nworst_code = 3\nworst_line = x\n", "is not a number"),
])
def test_printed_figures(text, message):
    names = ("droop_mv", "worst_code", "worst_line")
    with pytest.raises(measure.MeasureError, match=message):
        measure.printed_figures(text, names, "run.log")
    figures = measure.printed_figures("droop_mv = 9\n" + text.replace("= x", "= 5") + "worst_line = 6\n",
                                      names, "run.log")
    assert figures == {"droop_mv": 1.5, "worst_code": 3, "worst_line": 6}


# energy and leakage

SWITCHED_LOAD = """energy of one charge and discharge of a load
vsup sup 0 {vdd}
vup up 0 pulse(0 1 0.2n 10p 10p 1n 3n)
vdown down 0 pulse(1 0 0.2n 10p 10p 1n 3n)
sup sup out up 0 switch
sdown out 0 down 0 switch
.model switch sw vt=0.5 ron=1k roff=1e15
cload out 0 100f
vleak leak 0 1.2
rleak leak 0 1meg
.control
set wr_vecnames
set wr_singlescale
op
wrdata op.txt i(vsup) i(vleak)
tran 1p 3n 0 2p
wrdata tran.txt v(out) i(vsup)
.endc
.end
"""


def test_energy_per_cycle_is_cv2(tmp_path):
    run_ngspice(tmp_path, SWITCHED_LOAD.replace("{vdd}", str(VDD)))
    waves = measure.read_wrdata(tmp_path / "tran.txt")
    time = waves["time"]
    drawn = measure.energy(time, -waves["i(vsup)"], VDD, 0, 3e-9)
    expected = 100e-15 * VDD ** 2
    print(f"energy per cycle {drawn * 1e15:.2f} fJ against C V^2 = {expected * 1e15:.2f} fJ")
    assert drawn * 1e15 == pytest.approx(expected * 1e15, rel=0.01)

    # the charge is all drawn while the load rises
    rising = measure.energy(time, -waves["i(vsup)"], VDD, 0, 1.1e-9)
    assert rising * 1e15 == pytest.approx(expected * 1e15, rel=0.01)
    assert measure.energy(time, -waves["i(vsup)"], VDD, 1.5e-9, 3e-9) * 1e15 == pytest.approx(0, abs=0.3)

    # leakage at the operating point
    point = measure.read_wrdata(tmp_path / "op.txt")
    power = measure.leakage(point, "vleak", 1.2)
    print(f"leakage {power * 1e6:.4f} uW against 1.44 uW")
    assert power * 1e6 == pytest.approx(1.44, rel=1e-6)
    with pytest.raises(measure.MeasureError, match="no vector"):
        measure.leakage(point, "vnone", 1.2)
    with pytest.raises(measure.MeasureError, match="where an operating point has one"):
        measure.leakage(waves, "vsup", VDD)


def test_energy_by_hand():
    time = np.linspace(0, 1e-9, 1001)
    current = ramp(time, [(0.2e-9, 0), (0.3e-9, 1e-3), (0.5e-9, 1e-3), (0.6e-9, 0)])
    found = measure.energy(time, current, 2.0, 0, 1e-9)
    print(f"energy {found * 1e15:.4f} fJ against 600 fJ")
    assert found * 1e15 == pytest.approx(600, rel=1e-9)

    # a window edge between two points
    assert measure.energy(time, np.ones_like(time), 1.0, 0.1234e-9, 0.5e-9) * 1e9 == pytest.approx(0.3766, rel=1e-9)


@pytest.mark.parametrize("start, stop", [(-1e-9, 1e-9), (0, 2e-9), (0.5e-9, 0.5e-9), (0.6e-9, 0.5e-9)])
def test_energy_window_outside_raises(start, stop):
    time = np.linspace(0, 1e-9, 11)
    with pytest.raises(measure.MeasureError, match="window"):
        measure.energy(time, np.ones_like(time), 1.0, start, stop)


# precharge limit

def precharge_waves(seconds):
    """CP falling through 50% at 2 ns and the line reaching 90% of VPWR the given time later."""
    time = np.linspace(0, 5e-9, 50001)
    cp = ramp(time, [(1.95e-9, VDD), (2.05e-9, 0)])
    line = ramp(time, [(2.0e-9, 0), (2.0e-9 + seconds / 0.9, VDD)])
    return time, cp, line


@pytest.mark.parametrize("seconds, passes", [(0.599e-9, True), (0.601e-9, False)])
def test_precharge_limit(seconds, passes):
    time, cp, line = precharge_waves(seconds)
    found = studies.precharge_time(time, cp, line, VDD, 1e-9, "D7")
    print(f"precharge {found * 1e9:.4f} ns, set to {seconds * 1e9:.3f} ns")
    assert found * 1e9 == pytest.approx(seconds * 1e9, abs=1e-5)
    for times in ([0.3e-9, found], [found, 0.3e-9]):
        slowest, misses = studies.check_precharge(times, "ss_100C_1v60")
        assert slowest == found
        if passes:
            assert misses == []
        else:
            assert len(misses) == 1 and re.search(r"0\.601 ns, over the limit of 0\.60 ns", misses[0])


def test_precharge_that_never_ends_raises():
    time, cp, line = precharge_waves(0.5e-9)
    with pytest.raises(measure.MeasureError, match="never rises"):
        studies.precharge_time(time, cp, np.minimum(line, 0.8 * VDD), VDD, 1e-9, "D7")
