"""Restart figures of the whole circuit from the restart bench's raw file"""

import sys

import numpy as np

from . import raw
from .measure import MeasureError, amplitude_at, crossings, envelope, first_after, mean_period, report, vector, worst
from .wake import check, last_pulse, pulse_width, settling

# The bench releases once from the supply ramp, then after each of its power-down pulses, whose
# number the deck saves as v(npulses); the first is taken at a rising ck4 edge.
# The settled swing is the mean envelope over this window before the first pulse.
SETTLED_WINDOW_S = 5e-9


def figures(record):
    """Every figure of the restart bench, as {name: value}."""
    time = record["time"]
    vdd = vector(record, "vdd")
    half = 0.5 * float(np.median(vdd))
    pd_n, tank, ready, clk = (vector(record, name) for name in ("pd_n", "tank", "ready", "clk_out"))
    det, ck4, gate = (vector(record, name) for name in ("det", "ck4", "gate"))
    count = float(vector(record, "npulses")[0])
    if not (count >= 1 and count == round(count)):
        raise MeasureError(f"the record's pulse count {count:g} is not a whole number of at least one")
    pulses = int(round(count))

    releases = crossings(time, pd_n, half, rising=True)
    downs = crossings(time, pd_n, half, rising=False)
    if len(releases) != pulses + 1:
        raise MeasureError(f"{len(releases)} power-down releases in the record, {pulses + 1} needed")
    downs = downs[downs > releases[0]]
    if len(downs) != pulses:
        raise MeasureError(f"{len(downs)} power-down pulses after the first release, {pulses} needed")
    if np.any(downs > releases[1:]) or np.any(downs[1:] < releases[1:-1]):
        raise MeasureError("the power-down pulses and the releases do not alternate")

    # tank envelope about the supply
    tank_edges = crossings(time, tank - vdd, 0.0, rising=True)
    mids, swing = envelope(time, tank, vdd, tank_edges)

    clk_edges = crossings(time, clk, half, rising=True)
    clk_falls = crossings(time, clk, half, rising=False)
    ready_rises = crossings(time, ready, half, rising=True)
    det_rises = crossings(time, det, half, rising=True)

    # READY after every release, before the next pulse
    ready_at = []
    for index, release in enumerate(releases):
        end = downs[index] if index < pulses else time[-1]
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
    tank_period = mean_period(tank_edges, start, downs[0], "TANK in the settled window", least=4)

    # the tank at the first DET and at READY, and the gate's settling, after every release
    det_swing, ready_swing, settle = [], [], []
    for index, (release, t_ready) in enumerate(zip(releases, ready_at)):
        what = "the first release" if index == 0 else f"the release after pulse {index}"
        t_det = first_after(det_rises, release, f"DET after {what}")
        if t_det > t_ready:
            raise MeasureError(f"DET rose only after READY, after {what}")
        det_swing.append(amplitude_at(t_det, mids, swing))
        ready_swing.append(amplitude_at(t_ready, mids, swing))
        settle.append(settling(time, gate, release, t_ready, tank_period) - release)

    # the first pulse, taken while ck4 is high, cuts CLK_OUT's last pulse: against a whole one
    if np.interp(downs[0], time, ck4) < half:
        raise MeasureError("the first power-down came while ck4 was low")
    cut = last_pulse(clk_edges, clk_falls, downs[0], releases)
    cut_start = clk_edges[clk_edges < downs[0]][-1]
    whole = pulse_width(clk_edges, clk_falls, start, cut_start, "the settled window")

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
        "det_swing_v": worst(det_swing, highest=False),
        "ready_swing_v": worst(ready_swing, highest=False),
        "gate_settle_ns": worst(settle) * 1e9,
        "pd_pulse_ns": cut * 1e9,
        "pulse_ns": whole * 1e9,
        # the wake-up after each pulse, in the order of the pulses
        **{f"t_ready_pulse{index}_ns": value * 1e9 for index, value in enumerate(wake, start=1)},
    }


def main(argv=None):
    def measure(path):
        values = figures(raw.read(path))
        check(values)
        return values

    return report("grebe.restart", sys.argv[1:] if argv is None else argv, "restart.raw", measure)


if __name__ == "__main__":
    sys.exit(main())
