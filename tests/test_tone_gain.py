import math

import numpy as np
import pytest

from gabbro.characterise import tone_gain as gain
from gabbro.synthesis import ctmodel, design

DAC1 = 8 * 31.77e-6
GM1 = 1.271e-3
FREQUENCY = 1 / 96
LEVEL = 10 ** (-3 / 20)
SCALE = gain.full_scale(DAC1, GM1)


@pytest.fixture(scope="module")
def model():
    loop, coefficients = design.matched()
    return ctmodel.nominal(loop, coefficients, design.CHOICE.tau)


def amplitude_units(model):
    return 8 * LEVEL * float(np.sum(model.dac[0])) / ctmodel.UNITS / model.input_gain


def record(model, amplitude, periods):
    """Counts of ones after settling, for a tone of amplitude quantizer units."""
    samples = ctmodel.SETTLE + round(periods / FREQUENCY)
    result = ctmodel.run(model, [(amplitude, FREQUENCY, 0.0)], samples)
    assert not result.diverged
    return (result.v[ctmodel.SETTLE:] + 8) / 2


def volts(amplitude):
    # volts per quantizer unit of the input are fixed by the nominal loop
    return amplitude / 8 * SCALE


def measure(codes, amplitude, scale, **options):
    # codes start at sample SETTLE, so the tone's phase there is carried over
    return gain.tone_gain(codes, FREQUENCY, amplitude, scale, phase=2 * math.pi * FREQUENCY * ctmodel.SETTLE, **options)


@pytest.fixture(scope="module")
def records(model):
    amplitude = amplitude_units(model)
    return amplitude, {periods: record(model, amplitude, periods) for periods in (2, 3, 4, 20)}


# BEHAVIOURAL LOOP
@pytest.mark.parametrize("periods", [2, 3, 4, 20])
def test_working_loop(records, periods):
    amplitude, codes = records
    assert measure(codes[periods], volts(amplitude), SCALE) == pytest.approx(1.0, abs=0.05)


def test_swapped_sign(records):
    amplitude, codes = records
    swapped = 8 - codes[3]
    assert measure(swapped, volts(amplitude), SCALE) == pytest.approx(-1.0, abs=0.1)


@pytest.mark.parametrize("code", [4, 8, 0])
def test_held_output(model, code):
    codes = np.full(288, code)
    assert measure(codes, volts(amplitude_units(model)), SCALE) == pytest.approx(0.0, abs=0.05)


def test_default_delay_matches_the_loop(records):
    # a quarter period more puts the cosine in the sine's place
    amplitude, codes = records
    quadrature = measure(codes[20], volts(amplitude), SCALE, delay=gain.LATENCY + 1 / (4 * FREQUENCY))
    assert abs(quadrature) < 0.02


# RESISTOR CORNER
def test_corner_full_scale(model):
    amplitude = amplitude_units(model)
    codes = record(ctmodel.corner(model, input_gmr=0.89), amplitude, 3)
    corner = measure(codes, volts(amplitude), gain.full_scale(DAC1, GM1 * 0.89))
    nominal = measure(codes, volts(amplitude), SCALE)
    assert corner == pytest.approx(1.0, abs=0.05)
    assert nominal == pytest.approx(0.89, abs=0.05)
    assert nominal < 0.9


# HAND CALCULATION
def test_synthetic_tone():
    # rounding to codes moves the fundamental, by about 1 % at 3.2 codes
    n = np.arange(960)
    angle = 2 * math.pi * FREQUENCY * n + 0.3
    expected = 0.16 / 0.2 * 8 / 2
    sine = np.round(4 + 3.2 * np.sin(angle))
    cosine = np.round(4 + 3.2 * np.cos(angle))
    assert gain.tone_gain(sine, FREQUENCY, 0.16, 0.2, phase=0.3, delay=0.0) == pytest.approx(3.2 / expected, abs=0.02)
    assert gain.tone_gain(cosine, FREQUENCY, 0.16, 0.2, phase=0.3, delay=0.0) == pytest.approx(0.0, abs=0.02)


# BAD INPUTS
FLAT = np.full(192, 4)


@pytest.mark.parametrize("dout, change, message", [
    (None, {}, "None"),
    ([], {}, "empty"),
    ("4444", {}, "numbers"),
    (["4", "4"], {}, "numbers"),
    ([[4, 4], [4]], {}, "numbers"),
    ([4, None] * 96, {}, "numbers"),
    (np.full((96, 2), 4), {}, "one-dimensional"),
    (np.full(191, 4), {}, "periods"),
    (np.r_[np.full(191, 4), np.nan], {}, "not finite"),
    (np.r_[np.full(191, 4), np.inf], {}, "not finite"),
    (np.r_[np.full(191, 4), 4.5], {}, "not an integer"),
    (np.r_[np.full(191, 4), -1], {}, "outside"),
    (np.r_[np.full(191, 4), 9], {}, "outside"),
    (FLAT, dict(frequency=0.0), "frequency"),
    (FLAT, dict(frequency=0.5), "frequency"),
    (FLAT, dict(frequency=-0.01), "frequency"),
    (FLAT, dict(frequency=float("nan")), "frequency"),
    (FLAT, dict(amplitude=0.0), "amplitude"),
    (FLAT, dict(amplitude=-0.1), "amplitude"),
    (FLAT, dict(amplitude=float("inf")), "amplitude"),
    (FLAT, dict(full_scale=0.0), "full_scale"),
    (FLAT, dict(full_scale=-0.2), "full_scale"),
    (FLAT, dict(full_scale=float("nan")), "full_scale"),
])
def test_bad_inputs(dout, change, message):
    arguments = dict(frequency=FREQUENCY, amplitude=0.1, full_scale=0.2) | change
    with pytest.raises(ValueError, match=message):
        gain.tone_gain(dout, **arguments)


def test_two_periods_exactly():
    assert gain.tone_gain(np.full(192, 4), FREQUENCY, 0.1, 0.2) == pytest.approx(0.0, abs=1e-9)
    with pytest.raises(ValueError, match="periods"):
        gain.tone_gain(np.full(191, 4), FREQUENCY, 0.1, 0.2)


# FULL SCALE
def test_full_scale():
    assert SCALE == pytest.approx(0.2, rel=1e-3)


@pytest.mark.parametrize("current, gm", [
    (0.0, GM1), (-DAC1, GM1), (float("nan"), GM1), (DAC1, 0.0), (DAC1, float("inf")), (None, GM1), ("0.25m", GM1),
])
def test_bad_full_scale(current, gm):
    with pytest.raises(ValueError):
        gain.full_scale(current, gm)
