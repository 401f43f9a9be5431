"""The core model's describing function, its fit, and the Verilog-A against the Python"""

import math
from pathlib import Path

import numpy as np
import pytest

from grebe import model

ROOT = Path(__file__).resolve().parent.parent


def test_eq10_meets_the_rails_at_the_conduction_edges():
    # eq. 10's form is continuous: 0 at v_in = 1 and 1 at v_in = -1, with no step
    assert model.id2_norm(1.0) == pytest.approx(0.0, abs=1e-12)
    assert model.id2_norm(-1.0) == pytest.approx(1.0, abs=1e-12)
    assert model.id2_norm(1.0 - 1e-9) == pytest.approx(0.0, abs=1e-4)
    assert model.id2_norm(0.0) == pytest.approx(0.5)
    assert model.id2_norm(3.0) == 0.0 and model.id2_norm(-3.0) == 1.0


def test_small_drive_gives_the_linear_fundamental():
    # I_d2 = 1/2 - v_in / sqrt(2) near the centre, so I_1 = -a / sqrt(2)
    i_dc, i_1 = model.fourier_terms(0.01)
    assert i_dc == pytest.approx(0.5, abs=1e-9)
    assert i_1 == pytest.approx(-0.01 / math.sqrt(2), rel=1e-3)


def test_hard_drive_gives_the_square_wave_fundamental():
    # a square wave between 0 and I_B: DC 1/2, fundamental 2/pi
    i_dc, i_1 = model.fourier_terms(1e4)
    assert i_dc == pytest.approx(0.5, abs=1e-6)
    assert i_1 == pytest.approx(-2 / math.pi, rel=1e-3)


def test_fourier_terms_match_a_fine_numerical_integral():
    theta = np.linspace(0.0, 2 * math.pi, 200001)
    for a in (0.5, 1.0, 1.3, 2.5, 6.0):
        current = model.id2_norm(a * np.cos(theta))
        i_dc = np.trapezoid(current, theta) / (2 * math.pi)
        i_1 = np.trapezoid(current * np.cos(theta), theta) / math.pi
        assert model.fourier_terms(a) == pytest.approx((i_dc, i_1), abs=2e-5)


def test_describing_function_amplitude_balances_the_tank():
    p = {"ib": 1e-3, "vmax": 0.15, "kdiv": 0.85, "gds2": 3e-4, "gload": 5e-5, "grb1": 1e-5}
    v_out = model.df_amplitude(p)
    g_tank = 1 / model.R_TANK + 3e-4 + 5e-5 + 1e-5
    assert model.df_conductance(v_out, 1e-3, 0.15, 0.85) == pytest.approx(g_tank, rel=1e-6)
    # a square-wave current bounds it: 2/pi I_B over the tank's conductance
    assert v_out < 2 / math.pi * 1e-3 / g_tank


def test_a_core_too_weak_to_start_gives_no_amplitude():
    p = {"ib": 1e-5, "vmax": 0.15, "kdiv": 0.85, "gds2": 3e-4, "gload": 5e-5, "grb1": 1e-5}
    assert model.df_amplitude(p) == 0.0


def sweep(i_b, v_max, offset, noise=0.0, seed=7):
    v_i = np.arange(-0.6, 0.6001, 0.005)
    rng = np.random.default_rng(seed)
    return v_i, i_b * model.id2_norm((v_i - offset) / v_max) + noise * rng.standard_normal(len(v_i))


def test_fit_recovers_a_known_pair():
    v_i, i_d2 = sweep(1.02e-3, 0.148, 0.003, noise=2e-7)
    i_b, v_max, offset = model.fit_pair(v_i, i_d2)
    assert i_b == pytest.approx(1.02e-3, rel=2e-3)
    assert v_max == pytest.approx(0.148, rel=5e-3)
    assert offset == pytest.approx(0.003, abs=5e-4)


@pytest.mark.parametrize("garble", ["nan", "short", "flat", "reversed", "not_eq10"])
def test_fit_refuses_a_garbled_sweep(garble):
    v_i, i_d2 = sweep(1.02e-3, 0.148, 0.0)
    if garble == "nan":
        i_d2[40] = float("nan")
    elif garble == "short":
        v_i, i_d2 = v_i[:5], i_d2[:5]
    elif garble == "flat":
        i_d2 = np.full_like(i_d2, 0.5e-3)
    elif garble == "reversed":
        i_d2 = i_d2[::-1]
    elif garble == "not_eq10":
        i_d2 = 1.02e-3 * (v_i < 0.3)
    with pytest.raises(model.ModelError):
        model.fit_pair(v_i, i_d2)


def test_quadratic_fit_through_six_points():
    points = list(model.STAR) + [(1.08, -40.0)]
    truth = np.array([1.0, 0.2, -3e-3, 0.5, 1e-5, 2e-3])
    values = [model.poly_value(truth, v, t) for v, t in points]
    assert model.fit_poly(points, values) == pytest.approx(truth, rel=1e-6, abs=1e-12)


def test_phasor_of_a_known_sine():
    time = np.linspace(0, 4e-9, 4001)
    value = 0.3 * np.cos(2 * math.pi * 2.5e9 * time + 0.4) + 0.1
    ph = model.phasor(time, value, 2.5e9, 4)
    assert abs(ph) == pytest.approx(0.3, rel=1e-4)
    assert np.angle(ph) == pytest.approx(0.4, abs=1e-3)


def test_phasor_on_uneven_steps():
    # steps of 1.1 to 2.1 ps, as in the paced window, with the window's start between two steps
    rng = np.random.default_rng(3)
    time = np.concatenate([[0.0], np.cumsum(rng.uniform(1.1e-12, 2.1e-12, 3000))])
    value = 0.3 * np.cos(2 * math.pi * 2.5e9 * time + 0.4) + 0.1
    ph = model.phasor(time, value, 2.5e9, 4)
    assert abs(ph) == pytest.approx(0.3, rel=1e-4)
    assert np.angle(ph) == pytest.approx(0.4, abs=1e-3)


def test_phasor_over_a_coarse_step_fails():
    # 4 ps, the driven run's step outside its paced window
    time = np.linspace(0, 4e-9, 1001)
    value = 0.3 * np.cos(2 * math.pi * 2.5e9 * time)
    with pytest.raises(model.ModelError, match="step"):
        model.phasor(time, value, 2.5e9, 4)


def test_verilog_a_agrees_with_the_describing_function(tmp_path, monkeypatch):
    osdi = ROOT / "build/model/grebe_core.osdi"
    assert osdi.exists(), "make model first"
    (tmp_path / ".spiceinit").write_text(f"set num_threads=1\nosdi {osdi}\n")
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(tmp_path))
    p = {"ib": 1.02e-3, "vmax": 0.148, "kdiv": 0.86, "gds2": 3e-4, "grb1": 1.2e-5, "gload": 5e-5,
         "ctank": 8e-13}
    card = model.model_card("core", {key: [p[key], 0, 0, 0, 0, 0] for key in model.PARAMETERS})
    figures = model.run_model(tmp_path / "run", card, 1.2, 27.0)
    assert figures["swing_v"] == pytest.approx(model.df_amplitude(p), rel=5e-3)
    f_lc = 1 / (2 * math.pi * math.sqrt(model.L_TANK * p["ctank"])) / 1e9
    # the deck's settled step reads within 0.02 % of the tank's own frequency (0.034 % low at 4 ps)
    assert figures["f_ghz"] == pytest.approx(f_lc, rel=2e-4)
    assert figures["idd_ma"] == pytest.approx(1.02, rel=1e-2)


def test_comparison_deck_takes_the_runs_reference_current(tmp_path, monkeypatch):
    # a run that sets iref (signoff sim --at iref=55u) must reach the osc deck's transistors too
    header = tmp_path / "header.spice"
    header.write_text("* run at tt\n.temp 27\n.param vdd=1.2\n.param iref=55u\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    deck = model.deck_transistors(1.2, 27.0).splitlines()
    irefs = [line for line in deck if line.strip().lower().startswith(".param iref")]
    trims = [line for line in deck if line.strip().lower().startswith(".param trim")]
    assert irefs[-1].replace(" ", "").lower() == ".paramiref=55u"
    assert trims == [".param trim=0"]
    assert any(line.startswith("iref VDD IREF dc {iref}") for line in deck)
