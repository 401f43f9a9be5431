"""Edges, periods and amplitudes of sampled waveforms"""

import os
import sys

import numpy as np

from .raw import RawError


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
