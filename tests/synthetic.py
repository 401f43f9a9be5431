"""Synthetic bench records with known answers, written from the cases in tests/cases"""

import json
from pathlib import Path

import numpy as np

from grebe import raw

CASES = Path(__file__).parent / "cases"


def case(name):
    return json.loads((CASES / f"{name}.json").read_text())


def sine_record(spec):
    """A tank sine about the supply: steps of step_s, then window_step_s over the last window_s,
    as the benches' paced windows take them. early_frequency_hz, where given, holds before the
    window, with the phase continuous."""
    stop, window = spec["duration_s"], spec["window_s"]
    count = int(round(window / spec["window_step_s"]))
    coarse = np.arange(0, stop - window - 0.5 * spec["step_s"], spec["step_s"])
    time = np.concatenate([coarse, np.linspace(stop - window, stop, count + 1)])
    frequency = spec["frequency_hz"]
    early = spec.get("early_frequency_hz", frequency)
    phase = 2 * np.pi * np.where(time < stop - window, early * time,
                                 early * (stop - window) + frequency * (time - (stop - window)))
    vdd = np.full_like(time, spec["vdd_v"])
    tank = vdd + spec["amplitude_v"] * np.sin(phase + 0.3)
    return {"time": time, "v(vdd)": vdd, "v(tank)": tank}


def wake_record(spec):
    """Supply, PD_N, TANK, DET, READY, CLK_OUT and the gate bias of a circuit that wakes as the case says."""
    f = spec["tank_hz"]
    step = 1 / f / spec["samples_per_period"]
    time = np.arange(0, spec["end_s"], step)
    vdd = spec["vdd_v"]
    high = lambda mask: np.where(mask, vdd, 0.0)
    running = np.zeros_like(time, dtype=bool)
    ready = np.zeros_like(time, dtype=bool)
    since = np.full_like(time, -1.0)
    for entry in spec["releases"]:
        stop = entry["power_down_s"] if entry["power_down_s"] is not None else np.inf
        on = (time >= entry["release_s"]) & (time < stop)
        running |= on
        since = np.where(on, time - entry["release_s"], since)
        ready |= on & (time >= entry["release_s"] + entry["ready_after_s"])

    # tank grows exponentially from a small seed, then limits
    seed = 1e-4
    grow = np.where(since >= 0, seed * np.exp(np.clip(since, 0, spec["growth_s"] * 10) / spec["growth_s"] * 3), 0.0)
    swing = np.minimum(grow, spec["final_swing_v"])
    phase = 2 * np.pi * f * time
    tank = vdd + swing * np.sin(phase)

    # divider output, gated by READY
    ck4 = (np.floor(phase / (2 * np.pi) / 2) % 2 == 0) & running
    # ck4 is high at the moment power-down is taken, as the bench arranges
    held = np.zeros_like(running)
    for entry in spec["releases"]:
        if entry["power_down_s"] is not None:
            held |= np.abs(time - entry["power_down_s"]) < 0.1e-9
    clk = ck4 & ready
    det = running & (swing >= spec["det_threshold_v"])
    gate = np.where(since >= 0, 0.75 * (1 - np.exp(-np.maximum(since, 0) / (spec["gate_settle_s"] / 5))), 0.0)
    return {"time": time, "v(vdd)": np.full_like(time, vdd), "v(pd_n)": high(running), "v(tank)": tank,
            "v(ready)": high(ready), "v(clk_out)": high(clk), "det": high(det), "ck4": high(ck4 | held), "gate": gate}


def write(path, record):
    raw.write(path, record)
    return path
