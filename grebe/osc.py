"""Swing and frequency of the free-running tank from the osc bench's raw file"""

import sys

import numpy as np

from . import raw
from .measure import crossings, envelope, mean_period, report, vector

# The tank has settled by the last quarter of the run; measure there.
WINDOW_SHARE = 0.25


def figures(record):
    time = record["time"]
    vdd, tank = vector(record, "vdd"), vector(record, "tank")
    start = time[-1] - WINDOW_SHARE * (time[-1] - time[0])
    edges = crossings(time, tank - vdd, 0.0, rising=True)
    period = mean_period(edges, start, time[-1], "TANK in the last quarter", least=10)
    late = edges[edges >= start]
    _, swing = envelope(time, tank, vdd, late)
    return {"swing_v": float(np.mean(swing)), "f_ghz": 1e-9 / period}


def main(argv=None):
    return report("grebe.osc", sys.argv[1:] if argv is None else argv, "osc.raw",
                  lambda path: figures(raw.read(path)))


if __name__ == "__main__":
    sys.exit(main())
