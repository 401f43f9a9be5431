"""Trim code order, the bank's figures, the search and the latch check against known answers"""

import math

import numpy as np
import pytest

from grebe import raw, trim

C_TANK = 800e-15
UNIT = 2.0e-15


def bank(weights=(1, 2, 4, 8, 16, 32), unit=UNIT, floor=80e-15, g_unit=0.8e-6):
    """A bank whose bit k adds weights[k] units: capacitance and conductance in signed code order."""
    c, g = [], []
    for code in trim.CODES:
        on = trim.switches(code)
        c.append(floor + unit * sum(w for w, state in zip(weights, on) if state))
        g.append(20e-6 + g_unit * sum(w for w, state in zip(weights, on) if state))
    return np.array(c), np.array(g)


def values_of(c, g, vdd=None):
    """The AC run's printed values for a bank."""
    values = {}
    for code, cap, cond in zip(trim.CODES, c, g):
        key = f"{trim.units_on(code):02d}"
        values[f"c_u{key}"], values[f"g_u{key}"] = cap, cond
        if vdd is not None:
            for bit, state in enumerate(trim.switches(code)):
                values[f"s{bit}_u{key}"] = vdd * state
    return values


# code order

def test_code_order():
    assert trim.pins(0) == (0, 0, 0, 0, 0, 0)
    assert trim.pins(-32) == (0, 0, 0, 0, 0, 1)
    assert trim.pins(31) == (1, 1, 1, 1, 1, 0)
    assert trim.pins(-1) == (1, 1, 1, 1, 1, 1)
    assert trim.switches(0) == (0, 0, 0, 0, 0, 1)
    assert trim.switches(-32) == (0,) * 6
    assert trim.units_on(-32) == 0 and trim.units_on(0) == 32 and trim.units_on(31) == 63
    # the switches are the pins with the MSB inverted, at every code
    for code in trim.CODES:
        p, s = trim.pins(code), trim.switches(code)
        assert s[:5] == p[:5] and s[5] == 1 - p[5]
        assert trim.units_on(code) == code + 32
    with pytest.raises(trim.TrimError):
        trim.pins(32)
    with pytest.raises(trim.TrimError):
        trim.switches(-33)


# the bank's figures

def test_a_known_bank_is_recovered():
    c, g = trim.bank_table(values_of(*bank(), vdd=1.2), vdd=1.2)
    figures = trim.bank_figures(c, g, C_TANK)
    centre = 80e-15 + 32 * UNIT
    assert figures["down_pct"] == pytest.approx(100 * (math.sqrt(C_TANK / (C_TANK + 31 * UNIT)) - 1), rel=1e-9)
    assert figures["up_pct"] == pytest.approx(100 * (math.sqrt(C_TANK / (C_TANK - 32 * UNIT)) - 1), rel=1e-9)
    # the largest step is the first, where the tank is smallest
    first = C_TANK - 32 * UNIT
    assert figures["step_pct"] == pytest.approx(100 * (1 - math.sqrt(first / (first + UNIT))), rel=1e-9)
    assert figures["monotonic"] == 1
    assert figures["lsb_ff"] == pytest.approx(UNIT * 1e15)
    assert figures["centre_ff"] == pytest.approx(centre * 1e15)
    assert figures["load_kohm"] == pytest.approx(1e-3 / (20e-6 + 63 * 0.8e-6))
    # a unit of twice the size is seen
    doubled = trim.bank_figures(*bank(unit=2 * UNIT), C_TANK)
    assert doubled["down_pct"] < 1.8 * figures["down_pct"]
    assert doubled["step_pct"] > 1.8 * figures["step_pct"]


@pytest.mark.parametrize("heavy", [1, 5])
def test_the_largest_step_is_found_wherever_it_lies(heavy):
    weights = [1, 2, 4, 8, 16, 32]
    weights[heavy] += 1.5
    figures = trim.bank_figures(*bank(weights=weights), C_TANK)
    f = trim.relative_frequency(bank(weights=weights)[0], C_TANK)
    steps = np.abs(np.diff(f) / f[:-1]) * 100
    assert figures["step_pct"] == pytest.approx(steps.max())
    carry = trim.CODES.index(2 ** heavy - 32) - 1
    assert int(np.argmax(steps)) == carry


def test_a_non_monotonic_bank_is_refused():
    weights = (1, 2, 4, 8, 16, 29)
    c, g = bank(weights=weights)
    assert trim.bank_figures(c, g, C_TANK)["monotonic"] == 0
    with pytest.raises(trim.TrimError, match="does not fall"):
        trim.search(C_TANK, c, 5e-9)


def test_a_bank_wired_backwards_is_not_monotonic():
    c, g = bank()
    assert trim.bank_figures(c[::-1].copy(), g, C_TANK)["monotonic"] == 0


@pytest.mark.parametrize("damage", ["missing", "nan", "negative", "gate"])
def test_a_garbled_ac_sweep_fails(damage):
    values = values_of(*bank(), vdd=1.2)
    if damage == "missing":
        del values["c_u17"]
    elif damage == "nan":
        values["g_u40"] = float("nan")
    elif damage == "negative":
        values["c_u03"] = -1e-15
    else:
        values["s2_u05"] = 0.6
    with pytest.raises(trim.TrimError):
        trim.bank_table(values, vdd=1.2)


# the search

def test_search_finds_the_nearest_code():
    c, _ = bank()
    # a core that puts the centre code 1 % high with 5 nH
    c_core = 1 / ((2 * math.pi * 2.525e9) ** 2 * 5e-9)
    code, f = trim.search(c_core, c, 5e-9)
    total = c_core + c - c[trim.CODES.index(0)]
    f_all = 1 / (2 * math.pi * np.sqrt(5e-9 * total))
    assert code == trim.CODES[int(np.argmin(abs(f_all - 2.5e9)))]
    assert code > 0 and abs(f - 2.5e9) / 2.5e9 < 0.001
    # a larger inductor needs less capacitance: a lower code
    low, _ = trim.search(c_core, c, 5.1e-9)
    high, _ = trim.search(c_core, c, 4.9e-9)
    assert low < code < high


# the latch run

def test_latch_check_counts_wrong_gates():
    vdd = 1.2
    _, checks = trim.pd_schedule(-32)
    good = {}
    for index, (_, _, levels, running) in enumerate(checks):
        for bit, level in enumerate(levels):
            good[f"s{bit}_c{index}"] = vdd * level
        good[f"pdbt_c{index}"] = vdd * running
    assert trim.latch_errors(good, -32, vdd)[0] == 0
    # held: the code changed while running must not reach the gates
    held = dict(good, **{f"s0_c2": vdd})
    count, words = trim.latch_errors(held, -32, vdd)
    assert count == 1 and "held" in words[0]
    missing = dict(good)
    del missing["pdbt_c1"]
    with pytest.raises(trim.TrimError):
        trim.latch_errors(missing, -32, vdd)


def test_pd_schedule_turns_every_pin_over():
    for code in trim.PD_CODES:
        events, checks = trim.pd_schedule(code)
        first, second = (levels for _, levels in events["pins"])
        assert all(a != b for a, b in zip(first, second))
        assert checks[1][2] == trim.switches(code)


# the window's frequency

def paced_record(frequency, stop_ns, amplitude=0.4):
    start, _ = trim.WINDOW_NS
    time = np.concatenate([np.arange(0, start * 1e-9, 10e-12), np.arange(start * 1e-9, stop_ns * 1e-9, 1.5e-12)])
    return {"time": time, "v(vdd)": np.full_like(time, 1.2),
            "v(tank)": 1.2 + amplitude * np.sin(2 * math.pi * frequency * time + 0.2)}


def test_window_frequency_of_a_known_sine(tmp_path):
    path = tmp_path / "run.raw"
    raw.write(path, paced_record(2.4987e9, trim.WINDOW_NS[1]))
    figures = trim.window_figures(path)
    assert figures["f_hz"] == pytest.approx(2.4987e9, rel=2e-6)
    assert figures["swing_v"] == pytest.approx(0.4, rel=2e-3)


def test_window_cut_short_or_garbled_fails(tmp_path):
    path = tmp_path / "short.raw"
    raw.write(path, paced_record(2.5e9, trim.WINDOW_NS[0] + 2))
    with pytest.raises(trim.TrimError):
        trim.window_figures(path)
    garbled = tmp_path / "garbled.raw"
    garbled.write_bytes(path.read_bytes()[:300])
    with pytest.raises(trim.TrimError):
        trim.window_figures(garbled)


# the extreme codes' swing

@pytest.mark.parametrize("order", [(0.31, 0.47), (0.47, 0.31)])
def test_extreme_swing_picks_the_least_and_the_greatest(order):
    low_code, high_code = trim.EXTREME_CODES
    results = {low_code: {"swing_v": order[0], "f_hz": 2.60e9}, high_code: {"swing_v": order[1], "f_hz": 2.39e9}}
    figures = trim.extreme_figures(results)
    assert figures["extreme_swing_min_v"] == 0.31 and figures["extreme_swing_max_v"] == 0.47
    assert figures["swing_m32_v"] == order[0] and figures["swing_p31_v"] == order[1]
    assert figures["f_m32_ghz"] == pytest.approx(2.60) and figures["f_p31_ghz"] == pytest.approx(2.39)


@pytest.mark.parametrize("damage", ["missing", "nan", "no swing", "zero frequency"])
def test_extreme_swing_without_a_run_fails(damage):
    results = {-32: {"swing_v": 0.42, "f_hz": 2.6e9}, 31: {"swing_v": 0.43, "f_hz": 2.4e9}}
    if damage == "missing":
        del results[31]
    elif damage == "nan":
        results[-32]["swing_v"] = float("nan")
    elif damage == "no swing":
        del results[31]["swing_v"]
    else:
        results[31]["f_hz"] = 0.0
    with pytest.raises(trim.TrimError):
        trim.extreme_figures(results)


def test_code_names():
    assert trim.code_name(-32) == "m32" and trim.code_name(31) == "p31" and trim.code_name(0) == "p0"
    with pytest.raises(trim.TrimError):
        trim.code_name(40)


# the code table

def test_code_table_of_a_known_bank(tmp_path):
    c, g = bank()
    path = tmp_path / "codes.csv"
    trim.write_codes(path, c, g, C_TANK)
    rows = path.read_text().splitlines()
    assert rows[0] == "code,c_bank_ff,g_bank_us,f_rel" and len(rows) == 65
    table = {int(r.split(",")[0]): [float(x) for x in r.split(",")[1:]] for r in rows[1:]}
    assert table[0][2] == pytest.approx(1.0)
    # code +31 holds 31 units more than the centre, code -32 holds 32 fewer
    assert table[31][0] - table[0][0] == pytest.approx(31 * UNIT * 1e15, abs=1e-3)
    assert table[31][2] == pytest.approx(math.sqrt(C_TANK / (C_TANK + 31 * UNIT)), abs=1e-6)
    assert table[-32][2] == pytest.approx(math.sqrt(C_TANK / (C_TANK - 32 * UNIT)), abs=1e-6)
    assert table[31][1] > table[-32][1]
