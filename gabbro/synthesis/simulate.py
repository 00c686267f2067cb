"""Discrete-time modulator with a multi-level quantizer, and in-band SQNR with a Hann window."""

import math

import numpy as np
from scipy import signal

LEVELS = 9
DC_BINS = 2    # bins 0 and 1 hold the Hann window's image of DC


def quantize(y, levels=LEVELS):
    """Mid-tread quantizer on the odd integers: outputs -(levels-1), ..., levels-1 in steps of 2."""
    if levels < 2 or levels % 2 == 0:
        raise ValueError(f"levels must be odd and at least 3, not {levels}")
    top = levels - 1
    return np.clip(2 * np.floor(np.asarray(y) / 2 + 0.5), -top, top)


def loop_state_space(ntf):
    """State space of G = 1/NTF - 1, strictly proper because NTF(inf) = 1."""
    numerator, denominator = ntf.numerator, ntf.denominator
    g_numerator = (denominator - numerator)[1:]    # the leading terms cancel
    a, b, c, d = signal.tf2ss(g_numerator, numerator)
    if abs(float(np.squeeze(d))) > 1e-12:
        raise ValueError("1/NTF - 1 is not strictly proper; the NTF must be monic")
    return a, b[:, 0], c[0, :]


def simulate(u, ntf, levels=LEVELS):
    """Output codes v and quantizer inputs y for the input sequence u.

    y(n) = u(n) + G (u - v) gives V = U + NTF E, so the STF is one.
    """
    u = np.asarray(u, dtype=float)
    if u.ndim != 1 or not np.all(np.isfinite(u)):
        raise ValueError("u must be a finite one-dimensional sequence")
    a, b, c = loop_state_space(ntf)
    x = np.zeros(len(b))
    v = np.empty_like(u)
    y = np.empty_like(u)
    top = levels - 1
    for n, un in enumerate(u):
        yn = un + c @ x
        vn = min(max(2 * math.floor(yn / 2 + 0.5), -top), top)
        x = a @ x + b * (un - vn)
        y[n] = yn
        v[n] = vn
    return v, y


def sine(samples, cycles, amplitude, phase=0.0):
    """A coherent tone of the given number of cycles in the record."""
    n = np.arange(samples)
    return amplitude * np.sin(2 * math.pi * cycles * n / samples + phase)


def coherent_bin(samples, frequency):
    """The nearest odd bin to frequency (in units of the sample rate), so that the tone is coherent and prime to a power of two."""
    k = int(round(frequency * samples))
    if k % 2 == 0:
        k += 1
    return k


def spectrum(v):
    """One-sided power spectrum with a Hann window, scaled so that a sine of peak A sums to A^2/2 over its bins."""
    v = np.asarray(v, dtype=float)
    if v.ndim != 1 or len(v) < 64 or not np.all(np.isfinite(v)):
        raise ValueError("v must be a finite record of at least 64 samples")
    n = len(v)
    window = np.hanning(n + 1)[:n]
    x = np.fft.rfft(v * window)
    return 2 * np.abs(x) ** 2 / (n * np.sum(window ** 2))


def inband_snr(v, signal_bin, osr, harmonics_count=True):
    """In-band SNR (or SNDR) in dB: the tone's three Hann bins against every other in-band bin above DC.

    Harmonics inside the band count as noise, so the figure is an SNDR.
    """
    power = spectrum(v)
    n = len(v)
    band = int(n // (2 * osr))
    if not DC_BINS + 1 <= signal_bin <= band - 2:
        raise ValueError(f"signal bin {signal_bin} is outside the band above DC (bins {DC_BINS + 1} to {band - 2})")
    tone = power[signal_bin - 1:signal_bin + 2].sum()
    noise = power[DC_BINS:band + 1].sum() - tone
    if tone <= 0 or noise <= 0:
        raise ValueError("no tone or no noise in band")
    return 10 * math.log10(tone / noise)


def sqnr(ntf, amplitude_dbfs, samples=2 ** 15, frequency=None, levels=LEVELS):
    """SQNR in dB of the discrete-time modulator at a tone amplitude in dBFS (0 dBFS is a peak of levels - 1)."""
    if frequency is None:
        frequency = 1 / (7 * 2 * ntf.osr)
    k = coherent_bin(samples, frequency)
    u = sine(samples, k, (levels - 1) * 10 ** (amplitude_dbfs / 20))
    v, _ = simulate(u, ntf, levels)
    return inband_snr(v, k, ntf.osr)
