"""The characteriser's benchmark: its comparison of two sets of runs."""

import pytest

from tallycheck import benchmark, studies
from tallycheck.characterise import Run

RUN = Run((("C1", True),), 0, 0)
OTHER = Run((("C1", True),), 0, 1)


def figures(delay, slew=100e-12, energy=10e-15, direction="fall"):
    outputs = {"D0": (direction, delay, slew)}
    return {"rise": {"outputs": outputs, "energy": energy}, "fall": {"outputs": {}, "energy": energy}}


@pytest.mark.parametrize("delay, within", [
    (100.59e-12, True),   # 0.59 ps off a 100 ps delay, 0.59%
    (100.61e-12, False),  # 0.61 ps and 0.61%
    (200.99e-12, True),   # 0.99 ps, but 0.495% of 200 ps
    (201.01e-12, False),  # 1.01 ps and 0.505%
])
def test_within_either_bound(delay, within):
    reference = {RUN: figures(200e-12 if delay > 150e-12 else 100e-12)}
    found = benchmark.differences({RUN: figures(delay)}, reference)
    print(f"{delay * 1e12:.2f} ps: score {found['delay']['score']:.3f}")
    assert (found["delay"]["score"] <= 1) is within


@pytest.mark.parametrize("order", [(1, 2), (2, 1)])
def test_largest_difference_in_either_order(order):
    # one run off by 1 ps, the other by 2 ps, on a 100 ps delay
    offsets = dict(zip((RUN, OTHER), order))
    results = {run: figures(100e-12 + offset * 1e-12) for run, offset in offsets.items()}
    reference = {run: figures(100e-12) for run in offsets}
    found = benchmark.differences(results, reference)
    print(found)
    assert found["delay"]["ps"] == pytest.approx(2.0)
    assert found["delay"]["share"] == pytest.approx(0.02)
    assert found["slew"]["ps"] == pytest.approx(0.0)


def test_energy_share():
    found = benchmark.differences({RUN: figures(1e-10, energy=11e-15)}, {RUN: figures(1e-10, energy=10e-15)})
    assert found["energy"]["share"] == pytest.approx(0.1)


def test_missing_run_raises():
    with pytest.raises(studies.StudyError, match="no run") as caught:
        benchmark.differences({}, {RUN: figures(1e-10)})
    print(caught.value)


def test_output_of_another_direction_raises():
    with pytest.raises(studies.StudyError, match="does not fall in both runs") as caught:
        benchmark.differences({RUN: figures(1e-10, direction="rise")}, {RUN: figures(1e-10)})
    print(caught.value)


def test_nothing_to_compare_raises():
    empty = {"rise": {"outputs": {}, "energy": 1e-15}, "fall": {"outputs": {}, "energy": 1e-15}}
    with pytest.raises(studies.StudyError, match="nothing to compare"):
        benchmark.differences({RUN: empty}, {RUN: empty})


def test_missing_netlist_names_the_command(tmp_path, monkeypatch):
    monkeypatch.setattr(benchmark.config, "build_dir", lambda: tmp_path)
    with pytest.raises(benchmark.characterise.CharacteriseError, match="tallycheck extract") as caught:
        benchmark.run_benchmark(1)
    print(caught.value)


@pytest.mark.parametrize("totals, expected", [((20.0, 15.0), 1), ((15.0, 20.0), 0)])
def test_least_takes_the_repeat_with_less_cpu(totals, expected):
    outcomes = [{"total": total, "load": 5.0, "results": {RUN: figures(1e-10)}} for total in totals]
    assert benchmark.least("C tt", outcomes) is outcomes[expected]


def test_repeats_that_differ_raise():
    outcomes = [{"total": 10.0, "load": 5.0, "results": {RUN: figures(delay)}} for delay in (1e-10, 1.1e-10)]
    with pytest.raises(studies.StudyError, match="repeats gave different figures"):
        benchmark.least("C tt", outcomes)


def test_points_each_is_the_mean_over_edges():
    found = figures(1e-10)
    found["rise"]["points"], found["fall"]["points"] = 100, 200
    assert benchmark.points_each({RUN: found}) == 150


def test_no_repeat_raises():
    with pytest.raises(benchmark.characterise.CharacteriseError, match="at least one repeat"):
        benchmark.run_benchmark(1, 0)
