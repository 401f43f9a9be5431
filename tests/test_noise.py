"""Phase-noise estimate against hand values"""

import math

import pytest

from grebe.noise import estimate_dbc


def test_hand_value():
    # |Z| = 1000 * 2e9 / (2 * 10 * 1e6) = 1e5 ohm; 1e-22 * 1e10 / 1 V^2 = 1e-12
    assert estimate_dbc(1e-22, 1.0, 1000, 10, 2e9, 1e6) == pytest.approx(-120.0, abs=1e-9)


def test_tank_alone_is_leeson():
    # in2 = 4kT/R alone: L = 2kT/P (f0 / (2 Q offset))^2 with P = A^2 / (2R)
    kt, r, q, f0, offset, amp = 1.380649e-23 * 300, 940, 12, 2.5e9, 1e6, 0.44
    leeson = 10 * math.log10(2 * kt / (amp ** 2 / (2 * r)) * (f0 / (2 * q * offset)) ** 2)
    assert estimate_dbc(4 * kt / r, amp, r, q, f0, offset) == pytest.approx(leeson, abs=1e-9)


def test_slopes():
    base = estimate_dbc(1e-22, 0.5, 700, 9, 2.5e9, 1e6)
    assert estimate_dbc(1e-22, 0.5, 700, 9, 2.5e9, 1e7) == pytest.approx(base - 20, abs=1e-9)
    assert estimate_dbc(1e-22, 1.0, 700, 9, 2.5e9, 1e6) == pytest.approx(base - 6.0206, abs=1e-3)
    assert estimate_dbc(2e-22, 0.5, 700, 9, 2.5e9, 1e6) == pytest.approx(base + 3.0103, abs=1e-3)
