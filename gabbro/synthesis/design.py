"""The chosen ctdsm loop: NTF, delay, stage leaks and the matched coefficients."""

import functools
import math
from dataclasses import dataclass

import numpy as np

from gabbro.synthesis import d2c, loopfilter, ntf, topology


@dataclass(frozen=True)
class Choice:
    order: int = 3
    osr: int = 16
    h_inf: float = 2.0
    tau: float = 0.65         # 0.5 Ts to the releasing edge plus td of 0.15 Ts
    p1: float = 0.02          # stage 1 leak, R1 C1 = 50 Ts
    p2: float = 0.02          # stage 2 leak, R2 C2 = 50 Ts
    p3: float = 0.1           # stage 3, Req Ceq = Rc Cc = 10 Ts
    fit_samples: int = 8


CHOICE = Choice()


@functools.lru_cache(maxsize=16)
def shape(choice=CHOICE):
    return ntf.design(choice.order, choice.osr, choice.h_inf)


def target(choice=CHOICE, samples=16):
    """l(1), l(2), ... of L(z) = 1/NTF - 1."""
    numerator, denominator = loopfilter.loop_filter(shape(choice))
    return loopfilter.impulse(numerator, denominator, samples + 1)[1:]


def loop(choice=CHOICE):
    resonance = float(np.max(np.abs(np.angle(shape(choice).zeros))))
    return topology.Loop(resonance=resonance, p1=choice.p1, p2=choice.p2, p3=choice.p3)


def matched(choice=CHOICE, tau=None):
    """The loop and its (d1, d2, d3, d0), matched at tau (the design delay by default)."""
    tau = choice.tau if tau is None else tau
    if not 0 < tau < 1 or not math.isfinite(tau):
        raise ValueError(f"tau must lie in (0, 1) clock periods, not {tau!r}")
    filter_loop = loop(choice)
    coefficients, _ = d2c.match(filter_loop, target(choice), tau, choice.fit_samples)
    return filter_loop, coefficients
