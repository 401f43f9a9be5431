"""Restart figures of the whole circuit from the restart bench's raw file"""

import sys

import numpy as np

from . import raw
from .measure import MeasureError, amplitude_at, crossings, envelope, first_after, report, vector, worst

# The bench releases once from the supply ramp, then after this many power-down pulses.
PULSES = 4
# The settled swing is the mean envelope over this window before the first pulse.
SETTLED_WINDOW_S = 5e-9


def figures(record):
    """Every figure of the restart bench, as {name: value}."""
    time = record["time"]
    vdd = vector(record, "vdd")
    half = 0.5 * float(np.median(vdd))
    pd_n, tank, ready, clk = (vector(record, name) for name in ("pd_n", "tank", "ready", "clk_out"))

    releases = crossings(time, pd_n, half, rising=True)
    downs = crossings(time, pd_n, half, rising=False)
    if len(releases) != PULSES + 1:
        raise MeasureError(f"{len(releases)} power-down releases in the record, {PULSES + 1} needed")
    downs = downs[downs > releases[0]]
    if len(downs) != PULSES:
        raise MeasureError(f"{len(downs)} power-down pulses after the first release, {PULSES} needed")
    if np.any(downs > releases[1:]) or np.any(downs[1:] < releases[1:-1]):
        raise MeasureError("the power-down pulses and the releases do not alternate")

    # tank envelope about the supply
    tank_edges = crossings(time, tank - vdd, 0.0, rising=True)
    mids, swing = envelope(time, tank, vdd, tank_edges)

    clk_edges = crossings(time, clk, half, rising=True)
    ready_rises = crossings(time, ready, half, rising=True)

    # READY after every release, before the next pulse
    ready_at = []
    for index, release in enumerate(releases):
        end = downs[index] if index < PULSES else time[-1]
        what = "the first release" if index == 0 else f"the release after pulse {index}"
        t_ready = first_after(ready_rises, release, f"READY after {what}")
        if t_ready > end:
            raise MeasureError(f"READY never rose after {what}")
        ready_at.append(t_ready)

    # settled swing, over the last window before the first pulse
    start = downs[0] - SETTLED_WINDOW_S
    if start < ready_at[0]:
        raise MeasureError("the first pulse comes less than the settled window after the first READY")
    window = (mids >= start) & (mids <= downs[0])
    if np.count_nonzero(window) < 4:
        raise MeasureError("fewer than four tank periods in the settled window before the first pulse")
    settled = float(np.mean(swing[window]))

    wake = [t_ready - release for t_ready, release in zip(ready_at[1:], releases[1:])]
    deviation = [abs(amplitude_at(t_ready, mids, swing) / settled - 1) * 100 for t_ready in ready_at]

    # edges while READY is low, over the whole record
    low = np.interp(clk_edges, time, ready) < half
    early = int(np.count_nonzero(low))

    return {
        "t_ready_ns": worst(wake) * 1e9,
        "early_edges": early,
        "swing_dev_pct": worst(deviation),
        "settled_swing_v": settled,
        "pulse_min_ns": worst(releases[1:] - downs, highest=False) * 1e9,
        "pulse_max_ns": worst(releases[1:] - downs) * 1e9,
        # the wake-up after each pulse, in the order of the pulses
        **{f"t_ready_pulse{index}_ns": value * 1e9 for index, value in enumerate(wake, start=1)},
    }


def main(argv=None):
    return report("grebe.restart", sys.argv[1:] if argv is None else argv, "restart.raw",
                  lambda path: figures(raw.read(path)))


if __name__ == "__main__":
    sys.exit(main())
