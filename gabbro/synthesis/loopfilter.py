"""Discrete-time loop filter L(z) = 1/NTF - 1 and the factoring of a delay z^-k."""

import numpy as np
from scipy import signal


def loop_filter(ntf):
    """Numerator and denominator of L(z) = 1/NTF - 1 in descending powers of z, with equal lengths."""
    numerator, denominator = ntf.numerator, ntf.denominator
    difference = denominator - numerator
    difference[0] = 0.0    # both are monic, so the leading terms cancel exactly
    return difference, numerator.copy()


def relative_degree(numerator, denominator):
    """Degree of the denominator less that of the numerator (leading zeros of the numerator ignored)."""
    numerator = np.trim_zeros(np.asarray(numerator, dtype=float), "f")
    if len(numerator) == 0:
        raise ValueError("the numerator is zero")
    return (len(denominator) - 1) - (len(numerator) - 1)


def factor_delay(numerator, denominator, k):
    """z^k L(z), the filter left once z^-k is factored out of L(z).

    Raises if z^k L(z) would be improper, since a causal filter cannot hold more
    than the delay that L(z) has.
    """
    if not isinstance(k, int) or k < 0:
        raise ValueError(f"k must be a non-negative integer, not {k!r}")
    if relative_degree(numerator, denominator) < k:
        raise ValueError(f"L(z) has a relative degree of {relative_degree(numerator, denominator)}, so z^-{k} cannot be factored out")
    shifted = np.concatenate([np.asarray(numerator, dtype=float), np.zeros(k)])
    return shifted[k:], np.asarray(denominator, dtype=float).copy()


def impulse(numerator, denominator, samples):
    """h(0), ..., h(samples - 1) of a discrete-time transfer function in descending powers of z."""
    numerator = np.asarray(numerator, dtype=float)
    denominator = np.asarray(denominator, dtype=float)
    if len(numerator) > len(denominator):
        raise ValueError("the transfer function is improper")
    numerator = np.concatenate([np.zeros(len(denominator) - len(numerator)), numerator])
    pulse = np.zeros(samples)
    pulse[0] = 1.0
    return signal.lfilter(numerator, denominator, pulse)
