"""RC trim of the loop capacitors: a fixed part and a binary bank of switched units."""

import math
from dataclasses import dataclass

import numpy as np

BITS = 3


@dataclass(frozen=True)
class Bank:
    """A unit whose switch is off still couples through the switch's off-state capacitance, so it adds alpha = C_off / (C_unit + C_off) of itself."""
    fixed: float     # fixed part, relative to the nominal capacitance
    unit: float      # least significant unit, relative to nominal
    alpha: float     # share of an off unit still in circuit

    def factors(self):
        """Capacitance over nominal at each code 0 ... 7."""
        codes = np.arange(2 ** BITS)
        on = codes * self.unit
        off = (2 ** BITS - 1 - codes) * self.unit * self.alpha
        return self.fixed + on + off


def design(smallest=0.8, largest=1.25, alpha=0.3):
    """A bank whose codes run from smallest to largest with the off units counted."""
    if not 0 <= alpha < 1:
        raise ValueError(f"alpha must lie in [0, 1), not {alpha}")
    if not 0 < smallest < largest:
        raise ValueError(f"the range must satisfy 0 < smallest < largest, not {smallest} and {largest}")
    top = 2 ** BITS - 1
    unit = (largest - smallest) / (top * (1 - alpha))
    fixed = largest - top * unit
    if fixed <= 0:
        raise ValueError(f"alpha {alpha} leaves no fixed part for the range {smallest} to {largest}")
    return Bank(fixed=fixed, unit=unit, alpha=alpha)


def matched_code(rc, factors):
    """The code whose factor brings rc times the factor nearest to one (on a log scale).

    A tie goes to the larger capacitance, because the loop is less stable
    with short time constants than with long ones.
    """
    factors = np.asarray(factors, dtype=float)
    if not math.isfinite(rc) or rc <= 0:
        raise ValueError(f"rc must be positive, not {rc!r}")
    if factors.ndim != 1 or len(factors) < 2 or not np.all(np.isfinite(factors)) or np.any(factors <= 0):
        raise ValueError("factors must be positive finite numbers, at least two")
    if np.any(np.diff(factors) <= 0):
        raise ValueError("factors must rise with the code")
    distance = np.abs(np.log(rc * factors))
    best = distance.min()
    candidates = np.flatnonzero(distance <= best * (1 + 1e-12) + 1e-15)
    return int(candidates.max())
