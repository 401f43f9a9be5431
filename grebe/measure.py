"""Edges, periods and amplitudes of sampled waveforms"""

import os
import sys

import numpy as np

from .raw import RawError

# An absolute frequency is read in the fine-stepped window at a run's end (T1): its last 1.75 ns,
# at least 3 periods, at steps of at most 2.2 ps (over 72 runs the first 1.5 ns of the earlier
# 3 ns window read within 0.0024 % of all of it). At 2.2 ps throughout, gear reads the tank
# 0.04 % slow; the benches' paced windows take steps of 1.1 to 2.1 ps (0.02 % slow).
FREQUENCY_WINDOW = 1.75e-9
FREQUENCY_PERIODS = 3
SETTLED_STEP = 2.2e-12


class MeasureError(Exception):
    """A figure can't be measured: an edge, a clock or enough periods is missing."""


def vector(record, name):
    """A node's voltage from a record, whether ngspice wrote it as name or v(name)."""
    for key in (name, f"v({name})"):
        if key in record:
            return record[key]
    raise MeasureError(f"the record has no vector {name}")


def crossings(time, value, level, rising=True):
    """Times at which value crosses level, by linear interpolation, in one direction."""
    above = value > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = value[index], value[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def first_after(times, start, what):
    later = times[times > start]
    if not len(later):
        raise MeasureError(f"{what}: no edge after {start * 1e9:.3f} ns")
    return later[0]


def mean_period(edges, start, stop, what, least=4):
    """Mean period of the rising edges in [start, stop]; least is the fewest whole periods taken."""
    inside = edges[(edges >= start) & (edges <= stop)]
    if len(inside) < least + 1:
        raise MeasureError(f"{what}: {max(len(inside) - 1, 0)} periods between {start * 1e9:.2f} and "
                           f"{stop * 1e9:.2f} ns, {least} needed")
    return (inside[-1] - inside[0]) / (len(inside) - 1)


def frequency_window(time, edges, what):
    """Mean period of the rising edges in the last FREQUENCY_WINDOW of a run, where no step,
    the one across the window's start included, exceeds SETTLED_STEP."""
    stop = time[-1]
    start = stop - FREQUENCY_WINDOW
    first = max(int(np.searchsorted(time, start, side="right")) - 1, 0)
    steps = np.diff(time[first:])
    if time[0] > start or not len(steps):
        raise MeasureError(f"{what}: the run is shorter than its {FREQUENCY_WINDOW * 1e9:g} ns frequency window")
    largest = float(steps.max())
    if largest > SETTLED_STEP * (1 + 1e-6):
        raise MeasureError(f"{what}: a step of {largest * 1e12:.2f} ps in the frequency window from "
                           f"{start * 1e9:.2f} ns, over the settled {SETTLED_STEP * 1e12:g} ps")
    return mean_period(edges, start, stop, f"{what} in the frequency window", least=FREQUENCY_PERIODS)


def envelope(time, value, centre, edges):
    """Peak amplitude about centre in each period between consecutive rising edges: (times, amplitudes)."""
    if len(edges) < 2:
        raise MeasureError("envelope: fewer than two periods")
    index = np.searchsorted(time, edges)
    mids, amplitudes = [], []
    for start, stop in zip(index[:-1], index[1:]):
        piece = value[start:stop + 1] - centre[start:stop + 1]
        mids.append(0.5 * (time[start] + time[min(stop, len(time) - 1)]))
        amplitudes.append(0.5 * (piece.max() - piece.min()))
    return np.array(mids), np.array(amplitudes)


def amplitude_at(moment, mids, amplitudes):
    """The envelope at a moment: the last whole period that ended before it, else 0."""
    before = np.nonzero(mids <= moment)[0]
    return float(amplitudes[before[-1]]) if len(before) else 0.0


def worst(values, highest=True):
    """The worst of several figures, wherever it stands among them."""
    if not len(values):
        raise MeasureError("no figure to choose from")
    return max(values) if highest else min(values)


def report(tool, argv, default, measure):
    """Print the figures that measure(path) returns, one 'name = value' a line, or print none
    and return 1 where the input is missing or garbled or a figure can't be measured."""
    path = argv[0] if argv else os.path.join(os.environ.get("SIGNOFF_DIR", "."), default)
    try:
        values = measure(path)
    except (RawError, MeasureError) as error:
        print(f"{tool}: no figures: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0
