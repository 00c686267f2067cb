"""DAC1's memory in the nominal loop: the figure of the dac_memory row and the shapes of the study."""

import functools
import math

import numpy as np

from gabbro.synthesis import ctmodel, design

SAMPLES = 2 ** 15
LEVEL_DBFS = -3.0
TONES = (1 / 11, 1 / 7, 1 / 5, 1 / 3)    # of the band edge, each on its coherent bin
SETTLE_TAUS = 8                         # shared-state time constants dropped before a measurement


@functools.lru_cache(maxsize=1)
def nominal():
    """The designed loop at its design delay, with ideal units and no noise."""
    loop, coefficients = design.matched()
    return ctmodel.nominal(loop, coefficients, design.CHOICE.tau)


def settle(memory):
    """Periods dropped before a measurement, long enough for the shared state to reach its mean."""
    _, _, decay = memory.arrays()
    if decay == 0.0:
        return ctmodel.SETTLE
    return max(ctmodel.SETTLE, math.ceil(SETTLE_TAUS * float(memory.tau)))


@functools.lru_cache(maxsize=64)
def _plain(fraction, samples, periods):
    value, _ = ctmodel.sndr(nominal(), LEVEL_DBFS, samples, fraction / (2 * design.CHOICE.osr), settle=periods)
    return value


def cost(memory, samples=SAMPLES, tones=TONES):
    """The -3 dBFS SNDR of the nominal loop with no memory less that with memory, the mean over tones, in dB.

    Returns the mean and the loss at each tone. tones are fractions of the
    band edge. A loop that diverges raises ctmodel.Diverged.
    """
    if not isinstance(memory, ctmodel.Memory):
        raise ValueError(f"memory must be a ctmodel.Memory, not {type(memory).__name__}")
    tones = tuple(float(t) for t in tones)
    if not tones or not all(0 < t < 1 for t in tones):
        raise ValueError(f"tones must be fractions of the band edge in (0, 1), not {tones!r}")
    periods = settle(memory)
    model = ctmodel.replace(nominal(), memory=memory)
    losses = []
    for fraction in tones:
        value, _ = ctmodel.sndr(model, LEVEL_DBFS, samples, fraction / (2 * design.CHOICE.osr), settle=periods)
        losses.append(_plain(fraction, samples, periods) - value)
    return float(np.mean(losses)), losses


# STUDY SHAPES
def unit_kernel(spread, ratio=0.5, units=ctmodel.UNITS):
    """Every unit with the same geometric kernel after its own period, summing to spread % over the later periods.

    spread is the largest difference between two periods with the same old
    and new bit (every earlier period toggled against none), the figure the
    DAC1 bench prints. The transition's own period carries nothing, because
    that part is linear in the bits.
    """
    if not math.isfinite(spread) or not 0 < ratio < 1:
        raise ValueError(f"spread must be finite and ratio in (0, 1), not {spread!r} and {ratio!r}")
    tail = ratio ** np.arange(ctmodel.KERNEL - 1)
    row = (0.0,) + tuple(spread * tail / tail.sum())
    return ctmodel.Memory(kernel=(row,) * units)


def shared(kick, tau):
    """Only the shared state: every transition kicks every unit's current by kick %, decaying over tau periods."""
    return ctmodel.Memory(kick=(kick,) * ctmodel.UNITS, tau=tau)


def combined(spread, kick, tau):
    """The unit kernel of unit_kernel(spread) and the shared state of shared(kick, tau) together."""
    return ctmodel.Memory(kernel=unit_kernel(spread).kernel, kick=shared(kick, tau).kick, tau=tau)


# The DAC1 memory used where a study needs one at the dac_memory row: a unit
# kernel and a shared state at the built array gate's 70 periods, sized so
# that together they cost about the row's 1.0 dB on the nominal loop.
ROW_SPREAD = 0.35     # %
ROW_KICK = 0.002      # %
ROW_TAU = 70.0        # periods


def at_row():
    return combined(ROW_SPREAD, ROW_KICK, ROW_TAU)
