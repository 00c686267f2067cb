"""High-pass noise transfer functions with zeros spread over the band."""

import math
from dataclasses import dataclass

import numpy as np
from numpy.polynomial import legendre
from scipy import signal

GRID = 8192    # frequency points on [0, pi] for the out-of-band gain


@dataclass(frozen=True)
class NTF:
    zeros: tuple
    poles: tuple
    osr: float

    @property
    def numerator(self):
        return np.real(np.poly(self.zeros))

    @property
    def denominator(self):
        return np.real(np.poly(self.poles))

    def response(self, w):
        """NTF at z = exp(j w), w in rad per sample."""
        z = np.exp(1j * np.asarray(w, dtype=float))
        return np.polyval(self.numerator, z) / np.polyval(self.denominator, z)

    def h_inf(self):
        w = np.linspace(0, math.pi, GRID)
        return float(np.max(np.abs(self.response(w))))

    def inband_power_gain(self, points=4096):
        """Mean of |NTF|^2 over the band [0, pi/OSR], the share of white noise that stays in band times OSR."""
        w = np.linspace(0, math.pi / self.osr, points)
        return float(np.trapezoid(np.abs(self.response(w)) ** 2, w) / (math.pi / self.osr))


def _check(order, osr, h_inf):
    if not isinstance(order, int) or not 1 <= order <= 8:
        raise ValueError(f"order must be an integer from 1 to 8, not {order!r}")
    if not math.isfinite(osr) or osr < 2:
        raise ValueError(f"osr must be at least 2, not {osr!r}")
    if not math.isfinite(h_inf) or not 1 < h_inf <= 4:
        raise ValueError(f"h_inf must lie in (1, 4], not {h_inf!r}")


def optimal_zeros(order, osr):
    """Zero angles (rad per sample) that minimise the in-band noise of |NTF| ~ prod |w - w_i|.

    The minimum of the integral of p(x)^2 over [-1, 1] for a monic p is the
    Legendre polynomial, so the zeros sit at its roots scaled to the band edge
    (0 and +-sqrt(3/5) of the band for order 3).
    """
    roots = np.sort(legendre.leggauss(order)[0])
    return roots * math.pi / osr


def _with_poles(angles, cutoff, order, osr):
    _, poles, _ = signal.butter(order, cutoff, btype="high", output="zpk")
    zeros = np.exp(1j * angles)
    return NTF(tuple(zeros), tuple(poles), float(osr))


def design(order, osr, h_inf, spread=True):
    """Monic high-pass NTF (NTF(inf) = 1) with Butterworth poles placed for the out-of-band gain h_inf.

    The poles are those of a maximally flat high-pass whose cutoff is set by
    bisection until the largest gain on the unit circle equals h_inf.
    """
    _check(order, osr, h_inf)
    angles = optimal_zeros(order, osr) if spread else np.zeros(order)

    # Poles inside the band peak the NTF against the spread zeros, so the
    # search runs on the rising branch above the cutoff of least gain.
    cutoffs = np.geomspace(1e-3, 0.999, 400)
    gains = [_with_poles(angles, cutoff, order, osr).h_inf() for cutoff in cutoffs]
    start = int(np.argmin(gains))
    low, high = cutoffs[start], cutoffs[-1]
    if not gains[start] < h_inf < gains[-1]:
        raise ValueError(f"h_inf {h_inf} is outside the reachable range {gains[start]:.3f} to {gains[-1]:.3f}")
    for _ in range(60):
        middle = 0.5 * (low + high)
        if _with_poles(angles, middle, order, osr).h_inf() < h_inf:
            low = middle
        else:
            high = middle
    return _with_poles(angles, 0.5 * (low + high), order, osr)


def expected_sqnr(ntf, amplitude, step=2.0):
    """Linear-model SQNR in dB of a sine of the given peak amplitude.

    The quantization error is taken as white and uniform over one step, so its
    power is step^2/12, and the share that stays in band is the mean of
    |NTF|^2 over the band over OSR.
    """
    noise = step ** 2 / 12 * ntf.inband_power_gain() / ntf.osr
    return 10 * math.log10(amplitude ** 2 / 2 / noise)
