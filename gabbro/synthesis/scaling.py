"""Loop coefficients to transconductances, resistors, capacitors and DAC currents."""

import math
from dataclasses import dataclass

from gabbro.synthesis import eld


@dataclass(frozen=True)
class Levels:
    unit: float = 0.025            # V differential per quantizer unit
    ts: float = 3.125e-9           # clock period
    dac1_unit: float = 17.25e-6    # DAC1 unit current, which sets Gm1 for the full scale
    stage1_peak: float = 0.1       # V differential at -3 dBFS, nominal loop
    stage2_peak: float = 0.16
    c2: float = 1.5e-12            # floating C2
    ceq: float = 3.0e-12           # per side
    tap_swing: float = 0.24        # VH - VL
    common_mode: float = 0.7
    outputs: int = 8

    def __post_init__(self):
        for name, value in self.__dict__.items():
            if not math.isfinite(value) or value <= 0:
                raise ValueError(f"{name} must be positive, not {value!r}")


def circuit(loop, coefficients, peaks, levels=Levels()):
    """Circuit values of the loop at the nominal corner.

    Voltages are differential, and one quantizer unit is 25 mV at the
    quantizer and at the input. C1 and C2 float between the two sides, so a
    differential current i_p - i_n charges them as (i_p - i_n) / (2 C),
    while the stage 3 node has Req and Ceq on each side and charges as
    (i_p - i_n) / Ceq. A DAC code v (the sum of +-1 over the units) is a
    differential current of v unit currents.

    peaks holds the largest |x1| and |x2| of the nominal loop at -3 dBFS in
    quantizer units. Stage 1 and 2 are scaled to their peak voltages, stage 3
    is the quantizer's own node, at one unit per 25 mV.
    """
    d1, d2, d3, d0 = (float(c) for c in coefficients)
    if min(d1, d2, d3, d0) <= 0:
        raise ValueError(f"every coefficient must be positive, not {coefficients}")
    if loop.p3 <= 0:
        raise ValueError("stage 3 must have its ladder's leak (p3 > 0), since Req Ceq sets the ladder")
    if len(peaks) < 2 or min(peaks[:2]) <= 0 or not all(math.isfinite(p) for p in peaks[:2]):
        raise ValueError(f"peaks must hold positive |x1| and |x2|, not {peaks}")
    ts = levels.ts
    s1 = levels.stage1_peak / peaks[0]           # V per unit of x1
    s2 = levels.stage2_peak / peaks[1]
    s3 = levels.unit

    gm1 = levels.dac1_unit / levels.unit
    c1 = levels.dac1_unit * ts / (2 * d1 * s1)
    dac2_unit = d2 * 2 * levels.c2 * s2 / ts
    gm2 = loop.c1 * 2 * levels.c2 * s2 / (s1 * ts)
    resonator = loop.g * 2 * levels.c2 * s2 / (s3 * ts)
    req = ts / (loop.p3 * levels.ceq)
    gm3 = loop.c2 * levels.ceq * s3 / (s2 * ts)
    dac3_unit = d3 * levels.ceq * s3 / ts
    r1 = ts / (loop.p1 * c1) if loop.p1 > 0 else math.inf
    r2 = ts / (loop.p2 * levels.c2) if loop.p2 > 0 else math.inf

    step = d0 * levels.unit                      # per bit, one side: 2 d0 units differential over 2 sides
    k_prime = eld.k_prime(d0, levels.unit, levels.tap_swing)
    ladder = eld.ladder(req, levels.ceq, k_prime, levels.outputs)
    half = levels.tap_swing / 2
    return {
        "volts_per_unit": (s1, s2, s3),
        "gm1": gm1, "c1": c1, "r1": r1, "dac1_unit": levels.dac1_unit,
        "gm2": gm2, "c2": levels.c2, "r2": r2, "dac2_unit": dac2_unit, "resonator_gm": resonator,
        "gm3": gm3, "req": req, "ceq": levels.ceq, "dac3_unit": dac3_unit,
        "rc": ladder["rc"], "cc": ladder["cc"], "r3": ladder["r3"], "c3": ladder["c3"],
        "k_prime": k_prime, "eld_step": step,
        "vh": levels.common_mode + half, "vl": levels.common_mode - half,
    }
