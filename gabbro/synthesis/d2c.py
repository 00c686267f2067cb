"""Discrete-to-continuous conversion of a loop filter for an NRZ DAC pulse."""

import numpy as np
from scipy import linalg, signal

from gabbro.synthesis import topology

IMAG_TOLERANCE = 1e-9


def _real(matrix, what):
    if np.max(np.abs(np.imag(matrix))) > IMAG_TOLERANCE * max(1.0, np.max(np.abs(matrix))):
        raise ValueError(f"{what} has no real logarithm (a pole on the negative real axis)")
    return np.real(matrix)


def d2c_ss(a, b, c, d, period=1.0):
    """Continuous (A, B, C, D) whose zero-order-hold discretisation at the period is (a, b, c, d).

    This is impulse invariance for an NRZ pulse on [0, Ts], the MATLAB d2c of
    the thesis on a wide-bandwidth CT sigma-delta modulator, section 3.2.
    """
    a = np.atleast_2d(np.asarray(a, dtype=float))
    b = np.asarray(b, dtype=float).reshape(len(a), -1)
    if period <= 0:
        raise ValueError(f"period must be positive, not {period}")
    n, m = b.shape
    augmented = np.zeros((n + m, n + m))
    augmented[:n, :n] = a
    augmented[:n, n:] = b
    augmented[n:, n:] = np.eye(m)
    logarithm = _real(linalg.logm(augmented), "the discrete system") / period
    return logarithm[:n, :n], logarithm[:n, n:], np.atleast_2d(c), np.atleast_2d(d)


def c2d_ss(a, b, period=1.0):
    """Zero-order-hold discretisation of (A, B), the inverse of d2c_ss."""
    n, m = np.asarray(b).reshape(len(a), -1).shape
    augmented = np.zeros((n + m, n + m))
    augmented[:n, :n] = a
    augmented[:n, n:] = np.asarray(b).reshape(n, m)
    exponential = linalg.expm(augmented * period)
    return exponential[:n, :n], exponential[:n, n:]


def d2c(numerator, denominator, period=1.0):
    """Continuous transfer function (descending powers of s) of a discrete one (descending powers of z)."""
    numerator = np.asarray(numerator, dtype=float)
    denominator = np.asarray(denominator, dtype=float)
    if len(numerator) > len(denominator) or denominator[0] == 0:
        raise ValueError("the discrete transfer function must be proper with a non-zero leading denominator term")
    if not np.any(numerator):
        raise ValueError("the numerator is zero")
    numerator = np.trim_zeros(numerator, "f")
    a, b, c, d = signal.tf2ss(numerator, denominator)
    ac, bc, cc, dc = d2c_ss(a, b, c, d, period)
    continuous_numerator, continuous_denominator = signal.ss2tf(ac, bc, cc, dc)
    return continuous_numerator[0], continuous_denominator


# PULSE MATCHING

def _pulse_state(a, b, tau, t):
    """State at time t of x' = A x + b p(t) for a unit pulse p on [tau, tau + 1), from rest."""
    if t <= tau:
        return np.zeros(len(a))
    phi, gamma = c2d_ss(a, b, min(t - tau, 1.0))
    state = gamma[:, 0]
    if t > tau + 1:
        state = linalg.expm(a * (t - tau - 1)) @ state
    return state


def path_responses(loop, tau, samples):
    """Samples y(1), ..., y(samples) of each path (dac1, dac2, dac3, direct) for a unit NRZ pulse on [tau, tau + 1)."""
    if not 0 <= tau <= 1:
        raise ValueError(f"tau must lie in [0, 1] clock periods, not {tau}")
    if samples < 1:
        raise ValueError(f"samples must be at least 1, not {samples}")
    a = loop.a()
    responses = np.zeros((samples, 4))
    for n in range(1, samples + 1):
        for j in range(3):
            column = np.zeros((3, 1))
            column[j, 0] = 1.0
            responses[n - 1, j] = topology.C @ _pulse_state(a, column, tau, n)
        responses[n - 1, 3] = 1.0 if tau - 1e-12 <= n < tau + 1 - 1e-12 else 0.0
    return responses


def match(loop, target, tau, fit_samples=8, direct=True):
    """DAC coefficients (d1, d2, d3, d0) whose sampled pulse responses best equal the target l(1), l(2), ...

    This is the pulse-response matching of the thesis's section 3.4, for a
    pulse delayed by tau and stages with leaks.

    The fit is least squares over the first fit_samples samples; an exact
    match is expected for ideal integrators and a residual for leaky stages.
    Returns the coefficients and the largest error over the fitted samples.
    """
    target = np.asarray(target, dtype=float)
    if not 3 <= fit_samples <= len(target):
        raise ValueError(f"fit_samples must lie between 3 and the length of the target ({len(target)}), not {fit_samples}")
    if not np.all(np.isfinite(target)):
        raise ValueError("the target response must be finite")
    responses = path_responses(loop, tau, fit_samples)
    if not direct:
        responses = responses[:, :3]
    coefficients, *_ = np.linalg.lstsq(responses, target[:fit_samples], rcond=None)
    error = float(np.max(np.abs(responses @ coefficients - target[:fit_samples])))
    if not direct:
        coefficients = np.concatenate([coefficients, [0.0]])
    return coefficients, error


def continuous_filter(loop, coefficients):
    """Transfer function from the DAC pulse to y (sign dropped) of the loop with the given coefficients."""
    b = np.asarray(coefficients[:3], dtype=float).reshape(3, 1)
    numerator, denominator = signal.ss2tf(loop.a(), b, topology.C.reshape(1, 3), [[coefficients[3]]])
    return numerator[0], denominator
