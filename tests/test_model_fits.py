import math

import numpy as np
import pytest

from pudrix.measure import MeasureError, admittance, cubic_term, excess_phase_pole, transconductance

FREQUENCY = np.logspace(5, 9, 81)
S = 2j * np.pi * FREQUENCY


def test_transconductance_at_the_lowest_point():
    assert transconductance(FREQUENCY, 300e-6 / (1 + S / 2e10)) == pytest.approx(300e-6, rel=1e-6)
    assert transconductance(FREQUENCY, 600e-6 + 0 * S) == pytest.approx(600e-6)
    with pytest.raises(MeasureError):
        transconductance(FREQUENCY, -300e-6 + 0 * S)
    assert transconductance(FREQUENCY, -3e-9 + 0 * S, signed=True) == pytest.approx(-3e-9)


def test_admittance_splits_conductance_and_capacitance():
    conductance, capacitance = admittance(FREQUENCY, 3e-6 + S * 100e-15, 20e6)
    assert conductance == pytest.approx(3e-6)
    assert capacitance == pytest.approx(100e-15, rel=1e-3)
    conductance, capacitance = admittance(FREQUENCY, 6e-6 - S * 50e-15, 20e6)
    assert (conductance, capacitance) == (pytest.approx(6e-6), pytest.approx(-50e-15, rel=1e-3))
    with pytest.raises(MeasureError):
        admittance(FREQUENCY, 3e-6 + S * 100e-15, 2e9)


def test_excess_phase_pole_of_known_poles():
    for pole in (500e6, 2e9):
        assert excess_phase_pole(FREQUENCY, 300e-6 / (1 + S / (2 * math.pi * pole)), 20e6) == pytest.approx(pole, rel=1e-3)


def test_excess_phase_pole_refuses_a_lead_and_a_wrong_sign():
    with pytest.raises(MeasureError):
        excess_phase_pole(FREQUENCY, 300e-6 * (1 + S / (2 * math.pi * 500e6)), 20e6)
    with pytest.raises(MeasureError):
        excess_phase_pole(FREQUENCY, -300e-6 / (1 + S / (2 * math.pi * 500e6)), 20e6)
    with pytest.raises(MeasureError):
        excess_phase_pole(FREQUENCY, np.full(FREQUENCY.size, 300e-6), 20e6)


def test_cubic_term_of_a_known_polynomial():
    x = np.linspace(-0.25, 0.25, 51)
    for a3 in (-0.5, 0.25):
        g1, fitted = cubic_term(x, 300e-6 * (x + a3 * x ** 3 + 0.1 * x ** 5) + 2e-6 + 1e-5 * x ** 2)
        assert g1 == pytest.approx(300e-6, rel=1e-9)
        assert fitted == pytest.approx(a3, rel=1e-6)


def test_cubic_term_of_a_hyperbolic_tangent_within_its_fifth_order_term():
    x = np.linspace(-0.05, 0.05, 101)
    _, fitted = cubic_term(x, np.tanh(x / 0.3))
    assert fitted == pytest.approx(-1 / 3 / 0.09, rel=1e-3)


def test_cubic_term_refuses_bad_sweeps():
    x = np.linspace(-0.25, 0.25, 51)
    with pytest.raises(MeasureError):
        cubic_term(np.linspace(-0.2, 0.25, 51), x)
    with pytest.raises(MeasureError):
        cubic_term(x, np.full(x.size, 1e-6))
    with pytest.raises(MeasureError):
        cubic_term(x[:5], x[:5])
    with pytest.raises(MeasureError):
        cubic_term(x, np.where(x > 0, np.nan, x))
