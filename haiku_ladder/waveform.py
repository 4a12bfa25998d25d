"""Reader of ngspice wrdata tables and sampling of the filter's output."""

import math
from pathlib import Path

import numpy as np

CLOCK_PERIOD = 100e-6
FIRST_RISE = 50e-6  # the bench clock's first rising edge, the start of phase 1
SAMPLE_LEAD = 1e-6  # samples are taken this long before each rising edge, late in phase 2


class WaveformError(ValueError):
    pass


def read_table(path, scale="time"):
    """Read a wrdata file written with wr_singlescale and wr_vecnames: {name: array}."""
    path = Path(path)
    if not path.is_file():
        raise WaveformError(f"{path}: no such waveform file")
    lines = path.read_text().splitlines()
    if len(lines) < 3:
        raise WaveformError(f"{path}: too few lines")
    names = lines[0].split()
    if not names or names[0] != scale:
        raise WaveformError(f"{path}: header does not start with {scale}")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise WaveformError(f"{path}:{number}: {len(fields)} columns, expected {len(names)}")
        try:
            row = [float(field) for field in fields]
        except ValueError as error:
            raise WaveformError(f"{path}:{number}: {error}") from error
        if not all(math.isfinite(value) for value in row):
            raise WaveformError(f"{path}:{number}: value not finite")
        rows.append(row)
    data = np.array(rows)
    if np.any(np.diff(data[:, 0]) <= 0):
        raise WaveformError(f"{path}: {scale} is not increasing")
    return {name: data[:, index] for index, name in enumerate(names)}


def sample(time, values, instants):
    """Linear interpolation at each instant, which must lie inside the record."""
    instants = np.asarray(instants)
    if instants.min() < time[0] or instants.max() > time[-1]:
        raise WaveformError(
            f"samples from {instants.min():.6g} s to {instants.max():.6g} s "
            f"lie outside the record ({time[0]:.6g} s to {time[-1]:.6g} s)")
    return np.interp(instants, time, values)


def window_mean(time, values, start, stop):
    """Time average from start to stop by the trapezoidal rule, with both ends interpolated."""
    if start >= stop:
        raise WaveformError(f"the window from {start:.6g} s to {stop:.6g} s is empty")
    ends = sample(time, values, [start, stop])
    inside = (time > start) & (time < stop)
    times = np.concatenate(([start], time[inside], [stop]))
    points = np.concatenate(([ends[0]], values[inside], [ends[1]]))
    return float(np.trapezoid(points, times) / (stop - start))


def phase2_instants(settle, count):
    """End-of-phase-2 sampling instants after the settling time."""
    first = math.ceil((settle - FIRST_RISE + SAMPLE_LEAD) / CLOCK_PERIOD - 1e-9)
    edges = FIRST_RISE + CLOCK_PERIOD * np.arange(first, first + count)
    return edges - SAMPLE_LEAD


def crossings(time, values, level, rising):
    """Times at which values cross level upward (rising) or downward, by linear interpolation."""
    above = values >= level
    index = np.flatnonzero(~above[:-1] & above[1:] if rising else above[:-1] & ~above[1:])
    fraction = (level - values[index]) / (values[index + 1] - values[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def high_pulses(time, values, level, start):
    """(rise, fall) of every pulse above level that rises at or after start and falls inside the record."""
    rises = crossings(time, values, level, rising=True)
    falls = crossings(time, values, level, rising=False)
    pulses = []
    for rise in rises[rises >= start]:
        later = falls[falls > rise]
        if len(later):
            pulses.append((rise, later[0]))
    return pulses


def clock_instants(time, clock, threshold, settle, count, period):
    """End-of-phase-2 sampling instants before count rising clock edges after the settling time."""
    edges = crossings(time, np.asarray(clock), threshold, rising=True)
    edges = edges[edges >= settle + SAMPLE_LEAD]
    if len(edges) < count:
        raise WaveformError(f"{len(edges)} rising clock edges after {settle:.6g} s, expected {count}")
    edges = edges[:count]
    spacing = np.diff(edges)
    if np.any(np.abs(spacing - period) > 1e-3 * period):
        worst = spacing[np.argmax(np.abs(spacing - period))]
        raise WaveformError(f"clock edges {worst:.6g} s apart, expected {period:.6g} s")
    return edges - SAMPLE_LEAD
