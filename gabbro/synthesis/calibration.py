"""RC trim calibration from dout alone: a tone at the input and the shape of dout's noise."""

import math

import numpy as np

from gabbro.synthesis import ctmodel, simulate

TONE_DBFS = -6.0
SAMPLES = 8192
OSR = 16
CODES = tuple(range(8))
SHAPE_BANDS = ((1, 4), (4, 16))     # fB to 4 fB over fs/8 to fs/2, in units of fB
SLOPE_BANDS = ((1, 2), (2, 4))      # fB to 2 fB over 2 fB to 4 fB


class Unstable(Exception):
    """The modulator did not run stable at a code, so the code cannot be chosen."""


def tone_bin(samples=SAMPLES, osr=OSR):
    """The odd bin nearest fB/3 whose third harmonic stays three bins clear of fB, so that gm1's HD3 stays out of the lower band."""
    band = samples // (2 * osr)
    k = simulate.coherent_bin(samples, 1 / (6 * osr))
    while 3 * k > band - 3:
        k -= 2
    if k < 1:
        raise ValueError(f"{samples} samples leave no bin for the tone below fB/3")
    return k


def _band_power(power, band, low, high):
    stop = high * band
    if stop == len(power) - 1:    # up to fs/2 itself
        stop += 1
    return power[low * band:stop].sum()


def ratio(dout, osr=OSR, bands=SHAPE_BANDS):
    """dout's power in the first band over its power in the second, in dB, with a Hann window.

    The bands are in units of fB, and the default is fB to 4 fB over fs/8
    to fs/2. A record with no power in the second band (a railed or stuck
    modulator) raises Unstable. A record that is not a finite
    one-dimensional sequence long enough for the bands raises ValueError.
    """
    try:
        record = np.asarray(dout, dtype=float)
    except (TypeError, ValueError):
        raise ValueError("dout must be a sequence of numbers") from None
    if record.ndim != 1 or not np.all(np.isfinite(record)):
        raise ValueError("dout must be a finite one-dimensional record")
    band = len(record) // (2 * osr)
    if band < 8:
        raise ValueError(f"dout holds {len(record)} samples, too few for a band of at least 8 bins at OSR {osr}")
    power = simulate.spectrum(record)
    (first_low, first_high), (second_low, second_high) = bands
    first = _band_power(power, band, first_low, first_high)
    second = _band_power(power, band, second_low, second_high)
    if not second > 1e-12 * power.sum():
        raise Unstable(f"dout holds no power between {second_low} and {second_high} fB")
    if not first > 0:
        raise ValueError(f"dout holds no power between {first_low} and {first_high} fB")
    return 10 * math.log10(first / second)


def balanced(dout, osr=OSR):
    """ratio plus the in-band slope ratio (fB to 2 fB over 2 fB to 4 fB), both in dB.

    A longer loop delay raises the first and lowers the second by about the
    same amount, while a longer RC raises both, so the sum follows RC alone.
    """
    return ratio(dout, osr) + ratio(dout, osr, SLOPE_BANDS)


def search(run, target, codes=CODES, samples=SAMPLES, osr=OSR, metric=balanced):
    """The code whose dout metric is closest to target (dB), and the metric of every code (None where unstable).

    run(code) returns the dout record of samples codes with the calibration
    tone at the input, or raises ctmodel.Diverged or Unstable. Codes run
    from the smallest capacitance to the largest, and a tie goes to the
    larger, because a loop with long time constants stays stable. The
    metric is balanced unless another is given, because the specified ratio
    alone takes a short loop delay for a large capacitance. The target must
    come from the same metric.
    """
    if not math.isfinite(target):
        raise ValueError(f"target must be a finite metric in dB, not {target!r}")
    codes = list(codes)
    if len(codes) < 2 or codes != sorted(set(codes)):
        raise ValueError("codes must be at least two distinct codes in rising order")
    ratios = {}
    for code in codes:
        try:
            record = run(code)
            if record is None or np.ndim(record) != 1 or len(record) != samples:
                raise ValueError(f"code {code}: run returned {type(record).__name__} "
                                 f"of {np.size(record) if record is not None else 0} samples, not {samples}")
            ratios[code] = metric(record, osr)
        except (ctmodel.Diverged, Unstable):
            ratios[code] = None
    stable = {code: value for code, value in ratios.items() if value is not None}
    if not stable:
        raise Unstable("no code ran stable")
    distance = {code: abs(value - target) for code, value in stable.items()}
    best = min(distance.values())
    chosen = max(code for code, value in distance.items() if value <= best + 1e-12)
    return chosen, ratios


# BEHAVIOURAL LOOP

def amplitude(model, dbfs=TONE_DBFS):
    """Input amplitude in quantizer units for a tone at dbfs of the output's full scale of eight units."""
    return ctmodel.UNITS * 10 ** (dbfs / 20) * float(np.mean(model.dac[0])) / model.input_gain


def record(model, seed=1, samples=SAMPLES, settle=ctmodel.SETTLE):
    """dout of the behavioural loop with the calibration tone, after settle periods, or Diverged."""
    k = tone_bin(samples)
    result = ctmodel.run(model, [(amplitude(model), k / samples, 0.0)], samples + settle, seed)
    if result.diverged:
        raise ctmodel.Diverged(f"the loop diverged after {len(result.v)} clock periods")
    return result.v[settle:]


def target(model, seeds=(1, 2, 3, 4), metric=balanced):
    """The designed loop's metric (balanced unless another is given), the mean over a few noise seeds."""
    return float(np.mean([metric(record(model, seed)) for seed in seeds]))
