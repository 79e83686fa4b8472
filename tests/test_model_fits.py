import math

import numpy as np
import pytest

from pudrix.measure import (MeasureError, admittance, cubic_term, excess_phase_pole, offset, rational_error, rational_fit,
                            rational_response, transconductance)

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


def test_offset_at_zero_of_a_transfer_curve():
    x = np.linspace(-0.25, 0.25, 51)
    assert offset(x, 300e-6 * x + 2e-6) == pytest.approx(2e-6)
    assert offset(x, 300e-6 * x - 2e-6) == pytest.approx(-2e-6)
    assert offset(np.linspace(-0.2, 0.3, 7), np.linspace(-0.2, 0.3, 7) + 1e-6) == pytest.approx(1e-6)


def test_offset_refuses_a_sweep_that_misses_zero_or_a_bad_curve():
    with pytest.raises(MeasureError):
        offset(np.linspace(0.01, 0.25, 11), np.ones(11))
    with pytest.raises(MeasureError):
        offset(np.linspace(-0.25, 0.25, 11), np.ones(10))
    with pytest.raises(MeasureError):
        offset(np.linspace(-0.25, 0.25, 11), np.full(11, np.nan))


BAND = (1e5, 5e7)
NUMERATOR = [0.1e-6, 0.9e-6, 0.3e-6, -0.02e-6, 0.001e-6]
DENOMINATOR = [1.0, 0.8, 0.12, 0.004, 0.00003]


def test_rational_fit_returns_a_known_fourth_order_function():
    response = rational_response(FREQUENCY, NUMERATOR, DENOMINATOR, 1e6)
    numerator, denominator = rational_fit(FREQUENCY, response, 4, *BAND, 1e6)
    assert denominator == pytest.approx(DENOMINATOR, rel=1e-4)
    assert numerator == pytest.approx(NUMERATOR, rel=1e-4)
    assert rational_error(FREQUENCY, response, numerator, denominator, *BAND, 1e6) < 1e-6
    numerator, _ = rational_fit(FREQUENCY, -response, 4, *BAND, 1e6)
    assert numerator == pytest.approx([-value for value in NUMERATOR], rel=1e-4)


def test_rational_response_of_one_pole():
    assert rational_response([1e6], [2.0, 0.0], [1.0, 1.0], 1e6)[0] == pytest.approx(1 - 1j)
    assert rational_response([2e6], [0.0, 1.0], [1.0], 1e6)[0] == pytest.approx(2j)


def test_rational_fit_reflects_a_right_half_plane_pole_and_says_how_far_it_misses():
    # only a stable pole can run in a transient, and no first-order numerator gives back the lost phase
    response = 1e-6 / (1 - 1j * FREQUENCY / 3e6)
    numerator, denominator = rational_fit(FREQUENCY, response, 1, *BAND, 1e6)
    assert denominator == pytest.approx([1, 1 / 3], rel=1e-3)
    assert rational_error(FREQUENCY, response, numerator, denominator, *BAND, 1e6) > 0.5


def test_rational_error_of_a_fit_ten_percent_high():
    response = rational_response(FREQUENCY, NUMERATOR, DENOMINATOR, 1e6)
    error = rational_error(FREQUENCY, response, [1.1 * value for value in NUMERATOR], DENOMINATOR, *BAND, 1e6)
    assert 0.09 < error <= 0.1
    with pytest.raises(MeasureError):
        rational_error(FREQUENCY, response, NUMERATOR, DENOMINATOR, 2e9, 3e9, 1e6)


def test_rational_fit_refuses_bad_input():
    response = rational_response(FREQUENCY, NUMERATOR, DENOMINATOR, 1e6)
    with pytest.raises(MeasureError):
        rational_fit(FREQUENCY, np.abs(response), 2, *BAND, 1e6)
    with pytest.raises(MeasureError):
        rational_fit(FREQUENCY, response, 2, 1e4, 5e7, 1e6)
    with pytest.raises(MeasureError):
        rational_fit(FREQUENCY, response, 0, *BAND, 1e6)
    with pytest.raises(MeasureError):
        rational_fit(FREQUENCY, response, 20, 1e6, 2e6, 1e6)
    with pytest.raises(MeasureError):
        rational_fit(FREQUENCY, 0 * response, 2, *BAND, 1e6)
    with pytest.raises(MeasureError):
        rational_fit(FREQUENCY, np.where(FREQUENCY > 1e7, np.nan, response), 2, *BAND, 1e6)
