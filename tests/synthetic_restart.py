"""Synthetic records of the restart bench, with known answers, from the cases in tests/cases"""

import numpy as np


def ck4_rises(spec, after):
    """The first rising ck4 edge after a moment: ck4 is high for two tank periods of every four."""
    period = 4 / spec["tank_hz"]
    return (np.floor(after / period + 1e-9) + 1) * period


def restart_schedule(spec):
    """Release, READY and power-down moments of the case, as the bench's logic would place them:
    the first power-down comes ck4_delay_s after the first rising ck4 edge once settle_s has
    passed from the first READY, the others wait_s after the READY before them."""
    releases, readies, downs = [], [], []
    release = spec["first_release_s"]
    for index, entry in enumerate(spec["releases"]):
        if index:
            if index == 1:
                down = ck4_rises(spec, readies[-1] + spec["settle_s"]) + spec["ck4_delay_s"]
            else:
                down = readies[-1] + spec["wait_s"]
            downs.append(down)
            release = down + entry["pulse_s"]
        releases.append(release)
        readies.append(release + entry["ready_after_s"])
    return releases, readies, downs


def restart_record(spec):
    """Supply, PD_N, TANK, READY, CLK_OUT, DET, ck4, the gate bias and the deck's pulse count (the
    case's "pulses") of a circuit that restarts as the case says.

    After each release the swing grows from a small seed and holds at the release's swing_v,
    except after the first release, whose swing holds at swing_v until its READY and then
    moves to settled_swing_v within one growth time. DET is high while the swing is at least
    the release's det_threshold_v (the case's, where the release gives none), and the gate
    settles exponentially after each release, to within 5 mV after its gate_settle_s (the
    case's where the release gives none)."""
    f = spec["tank_hz"]
    vdd = spec["vdd_v"]
    releases, readies, downs = restart_schedule(spec)
    end = readies[-1] + spec["tail_s"]
    time = np.arange(0, end, 1 / f / spec["samples_per_period"])

    running = np.zeros_like(time, dtype=bool)
    ready = np.zeros_like(time, dtype=bool)
    det = np.zeros_like(time, dtype=bool)
    swing = np.zeros_like(time)
    gate = np.zeros_like(time)
    stops = downs + [np.inf]
    for index, entry in enumerate(spec["releases"]):
        on = (time >= releases[index]) & (time < stops[index])
        running |= on
        ready |= on & (time >= readies[index])
        since = np.maximum(time - releases[index], 0)
        level = np.full_like(time, entry["swing_v"])
        if index == 0:
            after = np.clip((time - readies[0]) / spec["growth_s"], 0, 1)
            level = level + (spec["settled_swing_v"] - level) * after
        grown = np.minimum(1e-4 * np.exp(np.minimum(since / spec["growth_s"] * 3, 50)), level)
        swing = np.where(on, grown, swing)
        det |= on & (grown >= entry.get("det_threshold_v", spec["det_threshold_v"]))
        settle = entry.get("gate_settle_s", spec["gate_settle_s"])
        gate = np.where(on, 0.75 * (1 - np.exp(-since / (settle / 5))), gate)

    phase = 2 * np.pi * f * time
    tank = vdd + swing * np.sin(phase)
    ck4 = (np.floor(phase / (2 * np.pi) / 2) % 2 == 0) & running
    high = lambda mask: np.where(mask, vdd, 0.0)
    return {"time": time, "v(vdd)": np.full_like(time, vdd), "v(pd_n)": high(running), "v(tank)": tank,
            "v(ready)": high(ready), "v(clk_out)": high(ck4 & ready), "det": high(det), "ck4": high(ck4),
            "gate": gate, "v(npulses)": np.full_like(time, float(spec["pulses"]))}
