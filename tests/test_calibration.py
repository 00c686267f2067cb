import math
from dataclasses import replace

import numpy as np
import pytest

from gabbro.synthesis import calibration, ctmodel, design, simulate, trim

SAMPLES = calibration.SAMPLES
LOW_BIN = 3 * SAMPLES // 32 + 1      # inside fB ... 4 fB
HIGH_BIN = SAMPLES // 4 + 1          # inside fs/8 ... fs/2
FIRST_BIN = 3 * SAMPLES // 64 + 1    # inside fB ... 2 fB
SECOND_BIN = 3 * SAMPLES // 32 + 1   # inside 2 fB ... 4 fB


def two_tones(low_db):
    """A record whose ratio is low_db: one tone in each band, the upper of unit amplitude."""
    n = np.arange(SAMPLES)
    low = 10 ** (low_db / 20) * np.sin(2 * math.pi * LOW_BIN * n / SAMPLES)
    return low + np.sin(2 * math.pi * HIGH_BIN * n / SAMPLES + 0.3)


def shaped(ratio_db, slope_db):
    """A record whose ratio is ratio_db and whose slope ratio is slope_db, from three tones."""
    n = np.arange(SAMPLES)
    second = 10 ** (ratio_db / 10) / (1 + 10 ** (slope_db / 10))
    first = second * 10 ** (slope_db / 10)
    return (math.sqrt(first) * np.sin(2 * math.pi * FIRST_BIN * n / SAMPLES + 0.1)
            + math.sqrt(second) * np.sin(2 * math.pi * SECOND_BIN * n / SAMPLES + 0.2)
            + np.sin(2 * math.pi * HIGH_BIN * n / SAMPLES + 0.3))


def runner(table):
    """run(code) for the search from a table of code to a ratio in dB, a (ratio, slope ratio) pair, an exception, or a record."""
    def run(code):
        entry = table[code]
        if isinstance(entry, Exception):
            raise entry
        if isinstance(entry, (int, float)):
            return two_tones(entry)
        if isinstance(entry, tuple):
            return shaped(*entry)
        return entry
    return run


FAR = {code: -40.0 for code in calibration.CODES}


@pytest.fixture(scope="module")
def model():
    loop, coefficients = design.matched()
    return ctmodel.nominal(loop, coefficients, design.CHOICE.tau)


# RATIO
def test_ratio_of_two_tones():
    assert calibration.ratio(two_tones(-12.0)) == pytest.approx(-12.0, abs=0.01)
    assert calibration.ratio(two_tones(3.0)) == pytest.approx(3.0, abs=0.01)


def ntf_ratio(first, second):
    """White quantization noise shaped by the designed |NTF|^2, summed over two bands in units of fB."""
    shape = design.shape()
    w = np.linspace(0, math.pi, 400001)
    z = np.exp(1j * w)
    power = np.abs(np.polyval(shape.numerator, z) / np.polyval(shape.denominator, z)) ** 2
    band = math.pi / 16

    def total(low, high):
        return power[(w >= low * band) & (w < high * band)].sum()

    return 10 * math.log10(total(*first) / total(*second))


def test_ratio_against_the_ntf(model):
    hand = ntf_ratio((1, 4), (4, 17))
    assert hand == pytest.approx(-13.1, abs=0.1)
    assert calibration.ratio(calibration.record(model)) == pytest.approx(hand, abs=1.5)


def test_slope_ratio_against_the_ntf():
    # The discrete-time modulator realises the designed NTF exactly, while
    # the leaks of the continuous loop move its in-band zeros.
    hand = ntf_ratio((1, 2), (2, 4))
    n = np.arange(SAMPLES + 256)
    tone = 8 * 10 ** (calibration.TONE_DBFS / 20) * np.sin(2 * math.pi * calibration.tone_bin() / SAMPLES * n)
    v, _ = simulate.simulate(tone, design.shape())
    assert calibration.ratio(v[256:], bands=calibration.SLOPE_BANDS) == pytest.approx(hand, abs=1.0)
    assert hand == pytest.approx(-20.2, abs=0.2)


def test_tone_bin_needs_enough_samples():
    with pytest.raises(ValueError):
        calibration.tone_bin(64)


def test_tone_bin_keeps_the_third_harmonic_below_the_band():
    k = calibration.tone_bin()
    assert 3 * k <= SAMPLES // 32 - 3
    assert abs(k / SAMPLES - 1 / 96) < 3 / SAMPLES
    assert k % 2 == 1


@pytest.mark.parametrize("record", [
    None, [], "garbage", [[1.0, 2.0]] * 600, np.full(SAMPLES, np.nan), np.ones(100),
    ["a"] * SAMPLES,
])
def test_garbled_records_fail(record):
    with pytest.raises(ValueError):
        calibration.ratio(record)


def test_railed_record_is_unstable():
    with pytest.raises(calibration.Unstable):
        calibration.ratio(np.full(SAMPLES, 8.0))


# SEARCH
# These tables hold the ratio alone, so their searches name it.
def test_closest_code_wins():
    table = {**FAR, 2: -12.0, 5: -13.5}
    assert calibration.search(runner(table), -12.3, metric=calibration.ratio)[0] == 2
    table = {**FAR, 2: -13.5, 5: -12.0}
    assert calibration.search(runner(table), -12.3, metric=calibration.ratio)[0] == 5


def test_tie_goes_to_the_larger_capacitance():
    table = {**FAR, 2: -12.0, 5: -12.0}
    assert calibration.search(runner(table), -12.3, metric=calibration.ratio)[0] == 5
    _, ratios = calibration.search(runner({**FAR, 2: -13.0, 5: -11.0}), 0.0, metric=calibration.ratio)
    target = (ratios[2] + ratios[5]) / 2
    assert calibration.search(runner({**FAR, 2: -13.0, 5: -11.0}), target, metric=calibration.ratio)[0] == 5


def test_diverged_and_railed_codes_are_never_chosen():
    table = {**FAR, 3: ctmodel.Diverged("diverged"), 4: np.full(SAMPLES, -8.0), 6: -11.0}
    code, ratios = calibration.search(runner(table), -12.3, metric=calibration.ratio)
    assert code == 6
    assert ratios[3] is None and ratios[4] is None


def test_no_stable_code_fails():
    table = {code: ctmodel.Diverged("diverged") for code in calibration.CODES}
    with pytest.raises(calibration.Unstable):
        calibration.search(runner(table), -12.3)


@pytest.mark.parametrize("bad", [None, np.array([]), two_tones(-12.0)[:-1], np.full(SAMPLES, np.nan),
                                 np.array(["x"] * SAMPLES), np.zeros((SAMPLES, 2))])
def test_a_run_that_returns_garbage_fails(bad):
    table = {**FAR, 4: bad}
    with pytest.raises(ValueError):
        calibration.search(runner(table), -12.3)


@pytest.mark.parametrize("codes", [[3], [4, 2], [1, 1, 2]])
def test_bad_codes(codes):
    with pytest.raises(ValueError):
        calibration.search(runner(FAR), -12.3, codes=codes)


def test_bad_target():
    with pytest.raises(ValueError):
        calibration.search(runner(FAR), math.nan)


# DEFAULT METRIC
# Code 2 matches the ratio's target and code 5 the balanced metric's, as a
# short loop delay does at a large RC.
DELAYED = {**{code: (-40.0, -40.0) for code in calibration.CODES}, 2: (-12.35, -26.0), 5: (-11.0, -24.6)}


def test_shaped_records():
    record = shaped(-11.0, -24.6)
    assert calibration.ratio(record) == pytest.approx(-11.0, abs=0.01)
    assert calibration.ratio(record, bands=calibration.SLOPE_BANDS) == pytest.approx(-24.6, abs=0.01)
    assert calibration.balanced(record) == pytest.approx(-35.6, abs=0.02)


def test_search_defaults_to_balanced():
    code, values = calibration.search(runner(DELAYED), -35.58)
    assert code == 5
    assert values[5] == pytest.approx(-35.6, abs=0.02)
    assert calibration.search(runner(DELAYED), -35.58, metric=calibration.balanced)[0] == 5
    assert calibration.search(runner(DELAYED), -35.58, metric=calibration.ratio)[0] == 7


def test_search_with_the_ratio_keeps_its_pick():
    code, values = calibration.search(runner(DELAYED), -12.35, metric=calibration.ratio)
    assert code == 2
    assert values[2] == pytest.approx(-12.35, abs=0.01)
    assert values[5] == pytest.approx(-11.0, abs=0.01)
    assert calibration.search(runner(DELAYED), -12.35)[0] == 5


def test_target_defaults_to_balanced(monkeypatch):
    monkeypatch.setattr(calibration, "record", lambda model, seed: shaped(-11.0 - seed, -24.6))
    assert calibration.target(None, seeds=(1, 3)) == pytest.approx(-35.6 - 2.0, abs=0.03)
    assert calibration.target(None, seeds=(1, 3), metric=calibration.ratio) == pytest.approx(-13.0, abs=0.02)


# BEHAVIOURAL LOOP
@pytest.mark.parametrize("metric, lands", [(calibration.ratio, False), (calibration.balanced, True)])
def test_short_delay_at_slow_rc(model, metric, lands):
    # At RC times 1.25 and td = 0 the short delay moves ratio by several
    # codes' worth, and balanced cancels it.
    bank = trim.design(0.8, 1.25, 0.09)
    factors = bank.factors()
    target = calibration.target(model, seeds=(1,), metric=metric)
    short = replace(model, tau=0.5)

    def run(code):
        return calibration.record(ctmodel.corner(short, rc=1.25, trim=factors[code]))

    code, _ = calibration.search(run, target, metric=metric)
    assert (abs(code - trim.matched_code(1.25, factors)) <= 1) == lands


def test_search_on_the_loop_lands_near_the_matched_code(model):
    bank = trim.design(0.8, 1.25, 0.09)
    factors = bank.factors()
    target = calibration.target(model, seeds=(1,), metric=calibration.ratio)
    rc = 0.9

    def run(code):
        return calibration.record(ctmodel.corner(model, rc=rc, trim=factors[code]))

    code, _ = calibration.search(run, target, metric=calibration.ratio)
    assert abs(code - trim.matched_code(rc, factors)) <= 1
