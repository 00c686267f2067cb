import decimal
import itertools
import json
import os

import numpy as np
import pytest
from scipy import integrate

from gabbro.synthesis import d2c, loopfilter, ntf, topology

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
FIXTURE = os.path.join(ROOT, "tests", "fixtures", "thesis.json")
SIGNIFICANT = 4    # MATLAB's tf display: four significant digits, trailing zeros dropped


@pytest.fixture(scope="module")
def thesis():
    with open(FIXTURE, encoding="utf-8") as source:
        return json.load(source)


@pytest.fixture(scope="module")
def design():
    shape = ntf.design(3, 16, 2.0)
    numerator, denominator = loopfilter.loop_filter(shape)
    resonance = float(np.max(np.abs(np.angle(shape.zeros))))
    return numerator, denominator, resonance


def half_width(printed):
    """Half of the last printed digit of a coefficient shown to SIGNIFICANT digits; zero for an exact 0 or 1."""
    value = decimal.Decimal(printed)
    if value in (0, 1):
        return 0.0
    exponent = value.adjusted() - (SIGNIFICANT - 1)
    return 0.5 * 10.0 ** exponent


def normalised(numerator, denominator):
    return np.concatenate([np.asarray(numerator) / denominator[0], np.asarray(denominator) / denominator[0]])


@pytest.fixture(scope="module")
def rounding_box(thesis):
    """d2c of every vertex of the box that equation 3.4's printed digits leave open."""
    numerator = thesis["eq_3_4"]["numerator"]
    denominator = thesis["eq_3_4"]["denominator"]
    centre = np.array(numerator["value"] + denominator["value"], dtype=float)
    widths = np.array([half_width(p) for p in numerator["printed"] + denominator["printed"]])
    free = np.flatnonzero(widths)
    period = 1 / thesis["sample_rate_hz"]
    split = len(numerator["value"])
    results = []
    for signs in itertools.product((-1.0, 1.0), repeat=len(free)):
        point = centre.copy()
        point[free] += np.array(signs) * widths[free]
        results.append(normalised(*d2c.d2c(point[:split], point[split:], period)))
    nominal = normalised(*d2c.d2c(centre[:split], centre[split:], period))
    return np.min(results, axis=0), np.max(results, axis=0), nominal


# THESIS, EQUATION 3.4 TO 3.8
def test_half_width_of_printed_digits():
    assert half_width("2.253") == pytest.approx(5e-4)
    assert half_width("-2.8") == pytest.approx(5e-4)
    assert half_width("0.5389") == pytest.approx(5e-5)
    assert half_width("8.716e9") == pytest.approx(5e5)
    assert half_width("1") == 0.0 and half_width("0") == 0.0


def test_equation_3_8_inside_the_rounding_box(thesis, rounding_box):
    low, high, _ = rounding_box
    printed = normalised(thesis["eq_3_8"]["numerator"]["value"], thesis["eq_3_8"]["denominator"]["value"])
    # the printed 3.8 is itself rounded, so it may sit half a digit outside
    slack = np.array([half_width(p) for p in thesis["eq_3_8"]["numerator"]["printed"]
                      + thesis["eq_3_8"]["denominator"]["printed"]])
    assert np.all(printed >= low - slack), (printed, low)
    assert np.all(printed <= high + slack), (printed, high)


def test_fixed_coefficients_match(thesis, rounding_box):
    low, high, nominal = rounding_box
    printed = normalised(thesis["eq_3_8"]["numerator"]["value"], thesis["eq_3_8"]["denominator"]["value"])
    spread = (high - low) / 2 / np.maximum(np.abs(nominal), 1e-300)
    fixed = spread < 0.005
    assert np.count_nonzero(fixed) >= 6    # leading terms; the low-order denominator terms are not fixed
    assert nominal[fixed] == pytest.approx(printed[fixed], rel=0.005)


def test_unfixed_constant_term(rounding_box):
    low, high, nominal = rounding_box
    assert high[-1] / max(abs(low[-1]), 1e-300) > 2 or low[-1] < 0    # the rounding box does not fix it


# TIME-DOMAIN CHECK
def test_d2c_against_a_time_domain_run(design):
    numerator, denominator, _ = design
    from scipy import signal
    a, b, c, d = d2c.d2c_ss(*signal.tf2ss(np.trim_zeros(numerator, "f"), denominator), period=1.0)
    target = loopfilter.impulse(numerator, denominator, 11)[1:]

    def pulse(t, x, level):
        return a @ x + b[:, 0] * level

    options = dict(method="DOP853", rtol=1e-13, atol=1e-15)
    on = integrate.solve_ivp(pulse, (0, 1), np.zeros(len(a)), args=(1.0,), **options)
    off = integrate.solve_ivp(pulse, (1, 10), on.y[:, -1], args=(0.0,), t_eval=np.arange(1, 11), **options)
    samples = (c @ off.y)[0]
    assert samples == pytest.approx(target, rel=1e-9, abs=1e-9)


def test_round_trip(design):
    numerator, denominator, _ = design
    from scipy import signal
    a, b, c, d = signal.tf2ss(np.trim_zeros(numerator, "f"), denominator)
    ac, bc, _, _ = d2c.d2c_ss(a, b, c, d, 1.0)
    again, gamma = d2c.c2d_ss(ac, bc, 1.0)
    assert again == pytest.approx(a, abs=1e-11)
    assert gamma == pytest.approx(b, abs=1e-11)


def test_no_real_logarithm():
    with pytest.raises(ValueError):
        d2c.d2c([1.0], [1.0, 0.5])    # pole at z = -0.5


@pytest.mark.parametrize("numerator, denominator", [([1, 2, 3], [1, 2]), ([0, 0], [1, 0.5]), ([1], [0, 1])])
def test_bad_transfer_functions(numerator, denominator):
    with pytest.raises(ValueError):
        d2c.d2c(numerator, denominator)


# D2C AGAINST PULSE MATCHING
def matched_filter(design, tau, direct):
    """Coefficients, fit error and normalised transfer function of the ideal loop matched at tau."""
    numerator, denominator, resonance = design
    target = loopfilter.impulse(numerator, denominator, 12)[1:]
    coefficients, error = d2c.match(topology.ideal(resonance), target, tau, fit_samples=8, direct=direct)
    return coefficients, error, target, normalised(*d2c.continuous_filter(topology.ideal(resonance), coefficients))


def test_matching_at_zero_delay_is_d2c_of_l(design):
    numerator, denominator, _ = design
    coefficients, error, _, matched = matched_filter(design, 0.0, direct=False)
    assert error < 1e-12 and coefficients[3] == 0.0
    assert matched == pytest.approx(normalised(*d2c.d2c(numerator, denominator)), abs=1e-9)


def test_matching_at_one_period_is_d2c_of_z_l(design):
    numerator, denominator, _ = design
    coefficients, error, target, matched = matched_filter(design, 1.0, direct=True)
    assert error < 1e-12
    assert coefficients[3] == pytest.approx(target[0], rel=1e-12)    # direct path l(1)
    expected = normalised(*d2c.d2c(*loopfilter.factor_delay(numerator, denominator, 1)))
    assert matched == pytest.approx(expected, abs=1e-9)


def test_matched_coefficients_at_the_design_delay(design):
    numerator, denominator, resonance = design
    target = loopfilter.impulse(numerator, denominator, 12)[1:]
    coefficients, _ = d2c.match(topology.ideal(resonance), target, 0.65, fit_samples=8)
    assert coefficients == pytest.approx([0.180, 0.672, 1.418, 0.787], abs=1e-3)


def test_leaky_stages_leave_a_residual(design):
    numerator, denominator, resonance = design
    target = loopfilter.impulse(numerator, denominator, 12)[1:]
    leaky = topology.Loop(resonance=resonance, p1=0.02, p2=0.02, p3=0.1)
    coefficients, error = d2c.match(leaky, target, 0.65, fit_samples=8)
    assert 1e-4 < error < 0.05
    assert coefficients[0] > 0.180    # the leak must be made up by DAC1


@pytest.mark.parametrize("tau, fit", [(-0.1, 8), (1.1, 8), (0.65, 2), (0.65, 12)])
def test_bad_matching_arguments(design, tau, fit):
    numerator, denominator, resonance = design
    target = loopfilter.impulse(numerator, denominator, 11)[1:]
    with pytest.raises(ValueError):
        d2c.match(topology.ideal(resonance), target, tau, fit_samples=fit)


def test_garbled_target(design):
    _, _, resonance = design
    with pytest.raises(ValueError):
        d2c.match(topology.ideal(resonance), [1.0, np.nan, 2.0, 3.0, 4.0, 5.0], 0.65, fit_samples=6)
