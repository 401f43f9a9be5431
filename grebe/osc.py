"""Swing and frequency of the free-running tank from the osc bench's raw file"""

import sys

import numpy as np

from . import raw
from .measure import crossings, envelope, frequency_window, mean_period, report, vector

# The tank has settled by the last quarter of the run; measure the swing there.
WINDOW_SHARE = 0.25


def frequency(record):
    """The tank frequency in GHz, from the fine-stepped window at the run's end alone."""
    time = record["time"]
    edges = crossings(time, vector(record, "tank") - vector(record, "vdd"), 0.0, rising=True)
    return 1e-9 / frequency_window(time, edges, "TANK")


def figures(record):
    time = record["time"]
    vdd, tank = vector(record, "vdd"), vector(record, "tank")
    edges = crossings(time, tank - vdd, 0.0, rising=True)
    start = time[-1] - WINDOW_SHARE * (time[-1] - time[0])
    mean_period(edges, start, time[-1], "TANK in the last quarter", least=10)
    late = edges[edges >= start]
    _, swing = envelope(time, tank, vdd, late)
    return {"swing_v": float(np.mean(swing)), "f_ghz": frequency(record)}


def main(argv=None):
    return report("grebe.osc", sys.argv[1:] if argv is None else argv, "osc.raw",
                  lambda path: figures(raw.read(path)))


if __name__ == "__main__":
    sys.exit(main())
