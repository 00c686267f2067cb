import math
from dataclasses import replace

import numpy as np
import pytest

from gabbro.synthesis import ctmodel, d2c, loopfilter, ntf, simulate, topology


@pytest.fixture(scope="module")
def shape():
    return ntf.design(3, 16, 2.0)


@pytest.fixture(scope="module")
def matched(shape):
    numerator, denominator = loopfilter.loop_filter(shape)
    target = loopfilter.impulse(numerator, denominator, 12)[1:]
    loop = topology.ideal(float(np.max(np.abs(np.angle(shape.zeros)))))
    coefficients, _ = d2c.match(loop, target, 0.65, fit_samples=8)
    return ctmodel.nominal(loop, coefficients, 0.65)


# IDEAL LOOP AGAINST THE DISCRETE-TIME MODULATOR
def test_ideal_loop_gives_the_discrete_sqnr(shape, matched):
    continuous, _ = ctmodel.sndr(matched)
    assert continuous == pytest.approx(simulate.sqnr(shape, -3), abs=1.0)


def test_sampled_quantizer_input_stays_in_range(matched):
    _, result = ctmodel.sndr(matched, samples=4096)
    assert np.max(np.abs(result.y)) < 9
    assert set(np.unique(result.v)) <= set(range(-8, 9, 2))


def test_no_direct_path_diverges(matched):
    open_ladder = replace(matched, direct_capacitive=tuple(np.zeros(8)), direct_resistive=tuple(np.zeros(8)))
    with pytest.raises(ctmodel.Diverged):
        ctmodel.sndr(open_ladder, samples=4096)


# INPUT TONES
def test_cubic_of_one_tone():
    # u - c u^3 for A sin: (A - 3 c A^3 / 4) sin(w t) + (c A^3 / 4) sin(3 w t)
    components = ctmodel.tone_components([(2.0, 0.01, 0.0)], cubic=0.01)
    assert len(components) == 2
    (w1, cos1, sin1), (w3, cos3, sin3) = components
    assert w3 == pytest.approx(3 * w1)
    assert (cos1, sin1) == pytest.approx((0.0, 2.0 - 3 * 0.01 * 8 / 4), abs=1e-12)
    assert (cos3, sin3) == pytest.approx((0.0, 0.01 * 8 / 4), abs=1e-12)


def test_third_harmonic_in_the_output(matched):
    cubic = 1e-3
    samples = 2 ** 14
    k = simulate.coherent_bin(samples, 1 / (7 * 32))
    amplitude = 8 * 10 ** (-3 / 20)
    result = ctmodel.run(replace(matched, cubic=cubic), [(amplitude, k / samples, 0.0)], samples)
    power = simulate.spectrum(result.v)
    third = power[3 * k - 1:3 * k + 2].sum()
    fundamental = power[k - 1:k + 2].sum()
    expected = (cubic * amplitude ** 3 / 4) ** 2 / amplitude ** 2
    assert 10 * math.log10(third / fundamental) == pytest.approx(10 * math.log10(expected), abs=1.0)


# NOISE SIZING
def test_input_noise_density(matched):
    # One-sided density S (units^2 per fs) puts S / (2 OSR) in band, so the
    # SNR of a -3 dBFS tone is A^2/2 over that, about 50 dB here.
    amplitude = 8 * 10 ** (-3 / 20)
    density = amplitude ** 2 / 2 / 10 ** 5.0 * 32
    snr, _ = ctmodel.sndr(replace(matched, noise=density), samples=2 ** 14)
    assert snr == pytest.approx(50.0, abs=1.0)


# COMPARATOR DEADLINE
def test_slow_comparator_keeps_old_decisions(matched):
    slow = ctmodel.Resolution(delay=0.1, time_constant=0.3, reference=1.0, deadline=0.45)
    fast = ctmodel.Resolution(delay=0.1, time_constant=0.01, reference=1.0, deadline=0.45)
    sndr_slow, result_slow = ctmodel.sndr(replace(matched, resolution=slow), samples=2 ** 13)
    sndr_fast, result_fast = ctmodel.sndr(replace(matched, resolution=fast), samples=2 ** 13)
    sndr_ideal, _ = ctmodel.sndr(matched, samples=2 ** 13)
    assert result_slow.unresolved > result_fast.unresolved
    assert sndr_fast == pytest.approx(sndr_ideal, abs=0.5)
    assert sndr_slow < sndr_fast - 2


def test_resolution_time():
    comparator = ctmodel.Resolution(delay=0.1, time_constant=0.05, reference=1.0, deadline=0.45)
    # resolves while 0.1 + 0.05 ln(1 / od) <= 0.45, so down to od = exp(-7)
    assert comparator.resolves(np.array([2.0, math.exp(-6.99), math.exp(-7.01), 0.0])).tolist() == [True, True, False, False]


# CORNERS
def test_corner_scales_every_coefficient(matched):
    slow = ctmodel.corner(matched, rc=1.25)
    assert np.asarray(slow.dac) == pytest.approx(np.asarray(matched.dac) / 1.25)
    assert slow.input_gain == pytest.approx(matched.input_gain / 1.25)
    assert slow.loop.c1 == pytest.approx(matched.loop.c1 / 1.25)
    assert slow.direct_capacitive == pytest.approx(matched.direct_capacitive)


def test_fixed_cc_moves_the_direct_step(matched):
    fixed = ctmodel.corner(matched, rc=0.81, trim=1.235, cc_trimmed=False)
    assert np.asarray(fixed.direct_capacitive) == pytest.approx(np.asarray(matched.direct_capacitive) / 1.235)
    assert fixed.direct_resistive == pytest.approx(matched.direct_resistive)


# BAD INPUTS
@pytest.mark.parametrize("change", [
    dict(tau=0.0), dict(tau=1.0), dict(dac=(np.ones(8), np.ones(8))), dict(thresholds=(1.0, 2.0)),
    dict(direct_capacitive=tuple(np.ones(7))),
])
def test_bad_models(matched, change):
    with pytest.raises(ValueError):
        ctmodel.run(replace(matched, **change), [(1.0, 0.01, 0.0)], 128)


def test_too_short(matched):
    with pytest.raises(ValueError):
        ctmodel.run(matched, [(1.0, 0.01, 0.0)], 10)


# PEAKS
def test_peaks_in_both_orders():
    states = np.array([[1.0, -5.0, 2.0], [-3.0, 4.0, 0.5]])
    early = ctmodel.Result(v=np.zeros(2), y=np.array([0.5, -2.5]), states=states, edge=np.array([[1.0, -3.5], [0.2, 0.1]]))
    late = ctmodel.Result(v=np.zeros(2), y=np.array([-2.5, 0.5]), states=states[::-1], edge=np.array([[0.2, 0.1], [1.0, -3.5]]))
    for result in (early, late):
        assert result.peaks().tolist() == [3.0, 5.0, 3.5]
    assert late.peaks(1).tolist() == [1.0, 5.0, 3.5]
    with pytest.raises(ValueError):
        early.peaks(2)


def test_design_delay_out_of_range():
    from gabbro.synthesis import design
    for tau in (0.0, 1.0, float("nan")):
        with pytest.raises(ValueError):
            design.matched(tau=tau)
