"""Wake-up figures of the whole circuit from the wake bench's raw file"""

import sys

import numpy as np

from . import raw
from .measure import MeasureError, amplitude_at, crossings, envelope, first_after, mean_period, report, vector

# The detector must not fire on a swing below this, so runt decisions are caught.
LEAST_DET_SWING_V = 0.12
FINAL_WINDOW_S = 10e-9
# Gate bias counts as settled within this of its running value.
SETTLE_V = 0.005


def figures(record):
    """Every figure of the wake bench, as {name: value}."""
    time = record["time"]
    vdd = vector(record, "vdd")
    half = 0.5 * float(np.median(vdd))
    pd_n, tank, ready, clk = (vector(record, name) for name in ("pd_n", "tank", "ready", "clk_out"))
    det, gate = vector(record, "det"), vector(record, "gate")

    releases = crossings(time, pd_n, half, rising=True)
    downs = crossings(time, pd_n, half, rising=False)
    if len(releases) != 1:
        raise MeasureError(f"{len(releases)} power-down releases in the record, 1 needed")
    if np.any(downs > releases[0]):
        raise MeasureError("PD_N falls again after the release, which the wake bench never does")
    release = releases[0]

    # tank envelope about the supply
    tank_edges = crossings(time, tank - vdd, 0.0, rising=True)
    mids, swing = envelope(time, tank, vdd, tank_edges)

    clk_edges = crossings(time, clk, half, rising=True)
    clk_falls = crossings(time, clk, half, rising=False)
    ready_rises = crossings(time, ready, half, rising=True)
    det_rises = crossings(time, det, half, rising=True)

    # READY, and the final window after it
    stop = time[-1]
    t_ready = first_after(ready_rises, release, "READY after the release")
    if t_ready > stop - FINAL_WINDOW_S:
        raise MeasureError(f"READY at {t_ready * 1e9:.2f} ns leaves less than the final "
                           f"{FINAL_WINDOW_S * 1e9:g} ns window before the end at {stop * 1e9:.2f} ns")

    # final period and ratio over the last window
    final = mean_period(clk_edges, stop - FINAL_WINDOW_S, stop, "CLK_OUT in the final window")
    tank_period = mean_period(tank_edges, stop - FINAL_WINDOW_S, stop, "TANK in the final window", least=16)

    after = clk_edges[clk_edges > t_ready]
    if len(after) < 2:
        raise MeasureError("CLK_OUT has fewer than two edges after READY")
    t_det = first_after(det_rises, release, "DET after the release")

    # edges while READY is low, over the whole record
    low = np.interp(clk_edges, time, ready) < half
    early = int(np.count_nonzero(low))

    return {
        "t_ready_ns": (t_ready - release) * 1e9,
        "period_err_pct": abs(after[1] - after[0] - final) / final * 100,
        "ratio": final / tank_period,
        "early_edges": early,
        "det_swing_v": amplitude_at(t_det, mids, swing),
        "ready_swing_v": amplitude_at(t_ready, mids, swing),
        "gate_settle_ns": (settling(time, gate, release, t_ready, tank_period) - release) * 1e9,
        "pulse_ns": pulse_width(clk_edges, clk_falls, stop - FINAL_WINDOW_S, stop) * 1e9,
    }


def last_pulse(rises, falls, down, releases):
    """Width of the last CLK_OUT high pulse that starts before the release after a power-down."""
    later = releases[releases > down]
    end = later[0] if len(later) else np.inf
    starts = rises[rises < end]
    if not len(starts):
        raise MeasureError("no CLK_OUT pulse before the power-down")
    start = starts[-1]
    return first_after(falls, start, "CLK_OUT falling at power-down") - start


def pulse_width(rises, falls, start, stop, what="the final window"):
    """Mean high time of the CLK_OUT pulses that rise and fall within [start, stop]."""
    widths = []
    for rise in rises[(rises >= start) & (rises <= stop)]:
        after = falls[falls > rise]
        if len(after) and after[0] <= stop:
            widths.append(after[0] - rise)
    if not widths:
        raise MeasureError(f"no whole CLK_OUT pulse in {what}")
    return float(np.mean(widths))


def settling(time, gate, start, stop, period):
    """The last moment in [start, stop] at which the period-averaged gate lies SETTLE_V from its value at stop."""
    inside = (time >= start) & (time <= stop)
    t, v = time[inside], gate[inside]
    if len(t) < 10:
        raise MeasureError("too few gate samples between release and READY")
    grid = np.arange(t[0], t[-1], period / 8)
    level = np.interp(grid, t, v)
    width = 8
    average = np.convolve(level, np.ones(width) / width, mode="valid")
    final = average[-1]
    outside = np.nonzero(np.abs(average - final) > SETTLE_V)[0]
    return grid[outside[-1] + width - 1] if len(outside) else start


def check(values):
    """Stop with an error where the detector fired on a runt swing (the restart bench's too)."""
    if values["det_swing_v"] < LEAST_DET_SWING_V:
        raise MeasureError(f"DET rose at a swing of {values['det_swing_v']:.3f} V, below {LEAST_DET_SWING_V} V")


def main(argv=None):
    def measure(path):
        values = figures(raw.read(path))
        check(values)
        return values

    return report("grebe.wake", sys.argv[1:] if argv is None else argv, "wake.raw", measure)


if __name__ == "__main__":
    sys.exit(main())
