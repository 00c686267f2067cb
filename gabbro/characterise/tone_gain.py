"""In-phase gain of the input tone in a loop's output codes, against the full scale of its corner."""

import math

import numpy as np

LEVELS = 8             # thermometer bits, codes 0 ... 8
LATENCY = 1.2          # in-band STF phase of the designed loop, 1.18 Ts at fB/3
MINIMUM_PERIODS = 2


def _positive(name, value):
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise ValueError(f"{name} must be a positive number, not {value!r}") from None
    if not math.isfinite(value) or value <= 0:
        raise ValueError(f"{name} must be positive and finite, not {value!r}")
    return value


def _finite(name, value):
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise ValueError(f"{name} must be a number, not {value!r}") from None
    if not math.isfinite(value):
        raise ValueError(f"{name} must be finite, not {value!r}")
    return value


def full_scale(dac1_current, gm1):
    """Input full scale in V differential peak: DAC1's full-scale current (A, all units) over Gm1 (S)."""
    return _positive("dac1_current", dac1_current) / _positive("gm1", gm1)


def _read_codes(dout, levels=LEVELS):
    """The record as a float array, after checking that every code is an integer from 0 to levels."""
    if dout is None:
        raise ValueError("the dout record is None")
    try:
        codes = np.asarray(dout)
    except (TypeError, ValueError):
        raise ValueError("the dout record cannot be read as numbers") from None
    if codes.dtype.kind not in "iuf":
        raise ValueError(f"the dout record cannot be read as numbers (dtype {codes.dtype})")
    if codes.ndim != 1:
        raise ValueError(f"the dout record must be one-dimensional, not of shape {codes.shape}")
    if codes.size == 0:
        raise ValueError("the dout record is empty")
    codes = codes.astype(float)

    bad = ~np.isfinite(codes)
    if bad.any():
        index = int(np.flatnonzero(bad)[0])
        raise ValueError(f"code {index} is not finite ({codes[index]})")
    bad = codes != np.round(codes)
    if bad.any():
        index = int(np.flatnonzero(bad)[0])
        raise ValueError(f"code {index} is not an integer ({codes[index]})")
    bad = (codes < 0) | (codes > levels)
    if bad.any():
        index = int(np.flatnonzero(bad)[0])
        raise ValueError(f"code {index} is {codes[index]:g}, outside 0 to {levels}")
    return codes


def tone_gain(dout, frequency, amplitude, full_scale, phase=0.0, delay=LATENCY, levels=LEVELS):
    """In-phase amplitude of the tone in dout over the amplitude expected from the input.

    dout[n] is the count of ones in the thermometer code taken at clock
    period n, counted from the tone's phase reference. The input is
    amplitude sin(2 pi frequency n + phase) in V differential peak, and 0
    dBFS spans the whole 0 ... levels range. The fit is a least-squares
    constant, sine and cosine against the tone delayed by delay periods. A
    loop held at one code gives 0 and a loop with its sign swapped gives
    about -1.
    """
    if isinstance(levels, bool) or not isinstance(levels, (int, np.integer)) or levels < 1:
        raise ValueError(f"levels must be a positive integer, not {levels!r}")
    codes = _read_codes(dout, levels)
    frequency = _finite("frequency", frequency)
    if not 0 < frequency < 0.5:
        raise ValueError(f"frequency must lie in (0, 0.5) cycles per clock period, not {frequency}")
    amplitude = _positive("amplitude", amplitude)
    full_scale = _positive("full_scale", full_scale)
    phase = _finite("phase", phase)
    delay = _finite("delay", delay)

    # allow for rounding in the product so that exactly two periods pass
    periods = len(codes) * frequency
    if periods < MINIMUM_PERIODS * (1 - 1e-9):
        raise ValueError(f"the record of {len(codes)} codes holds {periods:.3g} periods of the tone, "
                         f"fewer than {MINIMUM_PERIODS}")

    angle = 2 * math.pi * frequency * (np.arange(len(codes)) - delay) + phase
    basis = np.column_stack([np.ones(len(codes)), np.sin(angle), np.cos(angle)])
    weights, *_ = np.linalg.lstsq(basis, codes, rcond=None)
    expected = amplitude / full_scale * levels / 2
    return float(weights[1] / expected)
