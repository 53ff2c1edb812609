"""Measurements on ngspice output."""

import math
import re
from pathlib import Path

import numpy as np

# ngspice lines that make a run's results worthless
ERROR = re.compile(
    r"^\s*(error|fatal)\b(?!\s*=)|\berror:|simulation\(s\) aborted|interrupted due to error|"
    r"timestep too small|no such vector|no such command|is not available or has zero length|unable to open|could not find|unknown subckt|"
    r"too (few|many) parameters for subcircuit|is not a valid .* line, ignored|singular matrix",
    re.IGNORECASE)
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
DIRECTIONS = ("rise", "fall")


class MeasureError(Exception):
    pass


class Waves(dict):
    """Vectors by name, as ngspice wrote them, that name their file when one is missing."""

    def __init__(self, source, vectors):
        super().__init__(vectors)
        self.source = source

    def __missing__(self, name):
        raise MeasureError(f"{self.source}: no vector {name}")


def check_run(returncode, log_text, log):
    """Raise if ngspice exited non-zero or printed an error."""
    errors = [line.strip() for line in log_text.splitlines() if ERROR.search(line)]
    if errors:
        shown = "; ".join(errors[:3])
        raise MeasureError(f"ngspice reported '{shown}', see {log}")
    if returncode != 0:
        raise MeasureError(f"ngspice exited {returncode}, see {log}")


def read_wrdata(path):
    """Read a file that wrdata wrote with wr_vecnames and wr_singlescale set."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: not found")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines:
        raise MeasureError(f"{path}: empty")

    # check the header
    names = lines[0]
    if len(set(names)) != len(names):
        raise MeasureError(f"{path}: a vector name is repeated in the header")
    for name in names:
        if to_number(name) is not None:
            raise MeasureError(f"{path}: the header holds the number {name}, not a vector name")
    if len(lines) < 2:
        raise MeasureError(f"{path}: no data rows")

    # read the rows
    rows = []
    for number, words in enumerate(lines[1:], start=2):
        if len(words) != len(names):
            raise MeasureError(f"{path}: line {number} has {len(words)} values for {len(names)} vectors")
        values = [to_number(word) for word in words]
        if None in values:
            raise MeasureError(f"{path}: line {number} holds '{words[values.index(None)]}', not a number")
        rows.append(values)
    table = np.array(rows)
    return Waves(path, {name: table[:, column] for column, name in enumerate(names)})


def to_number(word):
    """A word as a finite number, or None."""
    try:
        value = float(word)
    except ValueError:
        return None
    return value if math.isfinite(value) else None


def printed_figures(log_text, names, log):
    """The last value of each 'name = number' line that a deck printed."""
    found = {}
    for line in log_text.splitlines():
        match = FIGURE.match(line)
        if match and match[1] in names:
            found[match[1]] = match[2]
    figures = {}
    for name in names:
        if name not in found:
            raise MeasureError(f"{log}: {name} was not printed")
        value = to_number(found[name])
        if value is None:
            raise MeasureError(f"{log}: {name} = {found[name]} is not a number")
        figures[name] = value
    return figures


def check_wave(time, wave, name):
    time = np.asarray(time, dtype=float)
    wave = np.asarray(wave, dtype=float)
    if time.ndim != 1 or time.shape != wave.shape:
        raise MeasureError(f"{name}: {wave.size} values against {time.size} times")
    if time.size < 2:
        raise MeasureError(f"{name}: fewer than two points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(wave))):
        raise MeasureError(f"{name}: holds a value that is not a number")
    if np.any(np.diff(time) < 0):
        raise MeasureError(f"{name}: time runs backwards")
    return time, wave


def crossing(time, wave, level, direction, after=None, name="wave"):
    """First time at or after 'after' that the wave passes level in the direction, linearly interpolated."""
    if direction not in DIRECTIONS:
        raise MeasureError(f"{name}: direction {direction} is not rise or fall")
    time, wave = check_wave(time, wave, name)
    start = time[0] if after is None else after
    before, behind = wave[:-1], wave[1:]
    if direction == "rise":
        passes = (before < level) & (behind >= level)
    else:
        passes = (before > level) & (behind <= level)
    for index in np.flatnonzero(passes & (time[1:] >= start)):
        share = (level - before[index]) / (behind[index] - before[index])
        moment = time[index] + share * (time[index + 1] - time[index])
        if moment >= start:
            return float(moment)
    raise MeasureError(f"{name} never {direction}s through {level:.4g} V after {start:.4g} s")


def crossings(time, wave, level, direction, name="wave"):
    """Every time that the wave passes level in the direction."""
    found = []
    after = None
    while True:
        try:
            moment = crossing(time, wave, level, direction, after, name)
        except MeasureError:
            return found
        found.append(moment)
        after = np.nextafter(moment, math.inf)


def delay(time, start_wave, start_level, start_direction, end_wave, end_level, end_direction,
          after=None, name="delay"):
    """Time from a crossing of one wave to the next crossing of another."""
    start = crossing(time, start_wave, start_level, start_direction, after, f"{name} start")
    end = crossing(time, end_wave, end_level, end_direction, start, f"{name} end")
    return end - start


def sample(time, wave, at, name="wave"):
    """The wave at a time inside the run, linearly interpolated."""
    time, wave = check_wave(time, wave, name)
    if not time[0] <= at <= time[-1]:
        raise MeasureError(f"{name}: {at:.4g} s is outside the run, {time[0]:.4g} s to {time[-1]:.4g} s")
    return float(np.interp(at, time, wave))


def _checked_set(values, name):
    values = [float(value) for value in values]
    if not values:
        raise MeasureError(f"{name}: nothing to take")
    if not all(math.isfinite(value) for value in values):
        raise MeasureError(f"{name}: holds a value that is not a number")
    return values


def worst(values, name="figure"):
    """The largest of a set, since every figure here is worse when larger."""
    return max(_checked_set(values, name))


def mean(values, name="figure"):
    values = _checked_set(values, name)
    return sum(values) / len(values)


def energy(time, current, voltage, start, stop, name="supply"):
    """Integral of current times voltage from start to stop, the current counted positive out of the supply."""
    time, current = check_wave(time, current, name)
    voltage = np.broadcast_to(np.asarray(voltage, dtype=float), time.shape)
    if not np.all(np.isfinite(voltage)):
        raise MeasureError(f"{name}: the voltage holds a value that is not a number")
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"{name}: window {start:.4g} s to {stop:.4g} s is not inside the run, "
                           f"{time[0]:.4g} s to {time[-1]:.4g} s")

    # cut the power at the window's edges
    power = current * voltage
    inside = (time > start) & (time < stop)
    edges = np.interp([start, stop], time, power)
    moments = np.concatenate(([start], time[inside], [stop]))
    powers = np.concatenate(([edges[0]], power[inside], [edges[1]]))
    return float(np.sum(0.5 * (powers[1:] + powers[:-1]) * np.diff(moments)))


def leakage(waves, source, voltage):
    """Power drawn from a voltage source at an operating point."""
    current = waves[f"i({source})"]
    if current.size != 1:
        raise MeasureError(f"{waves.source}: {current.size} rows where an operating point has one")
    return float(-current[0] * voltage)
