import math

import numpy as np
import pytest

from gabbro.synthesis import loopfilter, ntf, simulate


@pytest.fixture(scope="module")
def design():
    return ntf.design(3, 16, 2.0)


# NTF
def test_out_of_band_gain(design):
    assert design.h_inf() == pytest.approx(2.0, rel=1e-6)


def test_zeros_spread_over_the_band(design):
    angles = np.sort(np.angle(design.zeros))
    edge = math.pi / 16
    assert angles == pytest.approx([-math.sqrt(3 / 5) * edge, 0.0, math.sqrt(3 / 5) * edge], abs=1e-12)
    assert np.abs(design.zeros) == pytest.approx(1.0)


def test_realisable_and_stable(design):
    assert design.numerator[0] == 1.0 and design.denominator[0] == 1.0
    assert np.max(np.abs(design.poles)) < 1
    assert abs(design.response(1e9 * 0)) < 1e-12    # zero at DC


def test_zeros_at_dc_without_spread():
    plain = ntf.design(3, 16, 2.0, spread=False)
    assert np.allclose(plain.zeros, 1.0)
    assert plain.h_inf() == pytest.approx(2.0, rel=1e-6)


def test_higher_gain_means_less_inband_noise():
    assert ntf.design(3, 16, 1.5).inband_power_gain() > ntf.design(3, 16, 2.5).inband_power_gain()
    assert ntf.design(3, 16, 2.5).inband_power_gain() < ntf.design(3, 16, 1.5).inband_power_gain()


@pytest.mark.parametrize("order, osr, h_inf", [
    (0, 16, 2.0), (9, 16, 2.0), (3.0, 16, 2.0), (3, 1.5, 2.0), (3, float("nan"), 2.0),
    (3, 16, 1.0), (3, 16, 4.01), (3, 16, float("nan")),
])
def test_bad_parameters(order, osr, h_inf):
    with pytest.raises(ValueError):
        ntf.design(order, osr, h_inf)


# QUANTIZER AND SIMULATION
def test_quantizer_thresholds_on_odd_integers():
    y = np.array([-100, -7.001, -6.999, -1.0001, -0.9999, 0.9999, 1.0001, 6.999, 7.001, 100])
    assert list(simulate.quantize(y)) == [-8, -8, -6, -2, 0, 0, 2, 6, 8, 8]
    with pytest.raises(ValueError):
        simulate.quantize(y, levels=8)


def test_stf_is_one(design):
    u = simulate.sine(4096, 37, 3.0)
    v, y = simulate.simulate(u, design)
    assert np.all(np.abs(y - v) <= 1 + 1e-12)    # no overload at this level
    assert simulate.inband_snr(v, 37, 16) > 50


def test_snr_of_a_known_sine_and_noise():
    # White noise of variance s2 puts s2/OSR in band, so SNR = A^2/2 / (s2/OSR)
    generator = np.random.default_rng(5)
    samples, amplitude, variance = 2 ** 16, 1.0, 1e-3
    k = simulate.coherent_bin(samples, 1 / 100)
    v = simulate.sine(samples, k, amplitude) + generator.standard_normal(samples) * math.sqrt(variance)
    expected = 10 * math.log10(amplitude ** 2 / 2 / (variance / 16))
    assert simulate.inband_snr(v, k, 16) == pytest.approx(expected, abs=0.3)


def test_sqnr_against_the_linear_model(design):
    amplitude = 8 * 10 ** (-3 / 20)
    assert simulate.sqnr(design, -3) == pytest.approx(ntf.expected_sqnr(design, amplitude), abs=1.5)


def test_sqnr_against_the_textbook_formula():
    # NTF = (1 - z^-1)^2: in-band noise (step^2/12) pi^4 / (5 OSR^5)
    second = ntf.NTF(zeros=(1.0, 1.0), poles=(0.0, 0.0), osr=16.0)
    amplitude = 8 * 10 ** (-6 / 20)
    noise = 4 / 12 * math.pi ** 4 / (5 * 16 ** 5)
    expected = 10 * math.log10(amplitude ** 2 / 2 / noise)
    assert simulate.sqnr(second, -6) == pytest.approx(expected, abs=1.5)


@pytest.mark.parametrize("record", [np.zeros(10), np.full(1024, np.nan), np.zeros((2, 512))])
def test_garbled_record(record):
    with pytest.raises(ValueError):
        simulate.inband_snr(record, 5, 16)


def test_tone_outside_the_band():
    v = simulate.sine(4096, 201, 1.0)
    with pytest.raises(ValueError):
        simulate.inband_snr(v, 201, 16)
    with pytest.raises(ValueError):
        simulate.inband_snr(v, 1, 16)


def test_no_noise_at_all():
    with pytest.raises(ValueError):
        simulate.inband_snr(np.zeros(4096), 11, 16)


# LOOP FILTER
def test_loop_filter_is_one_over_ntf_less_one(design):
    numerator, denominator = loopfilter.loop_filter(design)
    z = np.exp(1j * np.array([0.3, 1.1, 2.9]))
    loop = np.polyval(numerator, z) / np.polyval(denominator, z)
    assert loop == pytest.approx(1 / design.response(np.angle(z)) - 1, rel=1e-10)
    assert loopfilter.relative_degree(numerator, denominator) == 1


def test_factoring_one_delay(design):
    numerator, denominator = loopfilter.loop_filter(design)
    shifted, same = loopfilter.factor_delay(numerator, denominator, 1)
    plain = loopfilter.impulse(numerator, denominator, 12)
    advanced = loopfilter.impulse(shifted, same, 11)
    assert plain[0] == 0.0
    assert advanced == pytest.approx(plain[1:], rel=1e-12)


@pytest.mark.parametrize("k", [2, -1, 1.0])
def test_factoring_too_much_delay(design, k):
    numerator, denominator = loopfilter.loop_filter(design)
    with pytest.raises(ValueError):
        loopfilter.factor_delay(numerator, denominator, k)
