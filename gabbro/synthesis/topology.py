"""The ctdsm loop filter: three stages in feedback form with a resonator from stage 3 into stage 2."""

import math
from dataclasses import dataclass, replace

import numpy as np

@dataclass(frozen=True)
class Loop:
    """Stage gains and leaks in clock periods (Ts = 1) and quantizer units (thresholds at the odd integers).

        x1' = -p1 x1 + b u - d1 v
        x2' = c1 x1 - p2 x2 - g x3 - d2 v
        x3' = c2 x2 - p3 x3 - d3 v
        y   = x3 - d0 v

    v is the DAC pulse and d0 the direct path of the ELD ladder.
    """
    c1: float = 1.0         # stage 1 to stage 2 gain per Ts
    c2: float = 1.0         # stage 2 to stage 3 gain per Ts
    resonance: float = 0.0  # natural frequency of the stage 2 and 3 pair, rad per Ts
    p1: float = 0.0         # leaks, 1/(R C) in units of 1/Ts
    p2: float = 0.0
    p3: float = 0.0

    def __post_init__(self):
        for name in ("c1", "c2"):
            value = getattr(self, name)
            if not math.isfinite(value) or value <= 0:
                raise ValueError(f"{name} must be positive, not {value!r}")
        for name in ("resonance", "p1", "p2", "p3"):
            value = getattr(self, name)
            if not math.isfinite(value) or value < 0:
                raise ValueError(f"{name} must be zero or positive, not {value!r}")
        if self.resonance ** 2 < self.p2 * self.p3:
            raise ValueError("the leaks of stages 2 and 3 are too large for the resonance")

    @property
    def g(self):
        """Resonator gain from stage 3 into stage 2, so that the pair's natural frequency is the resonance."""
        return (self.resonance ** 2 - self.p2 * self.p3) / self.c2

    def a(self):
        return np.array([[-self.p1, 0.0, 0.0],
                         [self.c1, -self.p2, -self.g],
                         [0.0, self.c2, -self.p3]])

    def scaled(self, rc=1.0, gmr=1.0):
        """The loop with every time constant times rc and every transconductor's gain times gmr.

        Integrator gains and leaks scale as 1/rc. The inter-stage gains also
        follow Gm R, and the resonance keeps its place relative to them.
        """
        if rc <= 0 or gmr <= 0:
            raise ValueError(f"rc and gmr must be positive, not {rc} and {gmr}")
        return replace(self, c1=self.c1 * gmr / rc, c2=self.c2 * gmr / rc,
                       resonance=self.resonance * gmr / rc,
                       p1=self.p1 / rc, p2=self.p2 / rc, p3=self.p3 / rc)


def ideal(resonance):
    """Integrators with no leak and unit gains, the reference for the d2c checks."""
    return Loop(resonance=resonance)


C = np.array([0.0, 0.0, 1.0])
