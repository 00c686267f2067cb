import math
import numbers

import numpy


def _positive(name, value):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise ValueError(f"{name} must be a positive finite number, not {value!r}") from None
    if not math.isfinite(number) or number <= 0:
        raise ValueError(f"{name} must be a positive finite number, not {value!r}")
    return number


def _outputs(n):
    if isinstance(n, bool) or not isinstance(n, numbers.Integral) or n < 1:
        raise ValueError(f"n must be an integer of at least 1, not {n!r}")
    return int(n)


def _elements(rc, cc, r3, c3, n):
    return (_positive("rc", rc), _positive("cc", cc), _positive("r3", r3), _positive("c3", c3),
            _outputs(n))


# DIVIDER RATIO
def k_prime(direct_path, lsb, swing):
    """k' = k / swing, where k = direct_path * lsb is the step per bit at the quantizer node (one side)."""
    direct_path = _positive("direct_path", direct_path)
    lsb = _positive("lsb", lsb)
    swing = _positive("swing", swing)
    return direct_path * lsb / swing


# LADDER
def ladder(req, ceq, k_prime, n=8):
    """Rc, Cc, R3 and C3 of an n-output ladder that loads the node as Req and Ceq (thesis eq. 5.14 to 5.17)."""
    req = _positive("req", req)
    ceq = _positive("ceq", ceq)
    k_prime = _positive("k_prime", k_prime)
    n = _outputs(n)
    rest = 1.0 - n * k_prime
    if rest <= 0:
        raise ValueError(f"k_prime must be below 1/n = {1.0 / n:g}, not {k_prime:g}")
    return {"rc": req / k_prime, "cc": k_prime * ceq, "r3": req / rest, "c3": rest * ceq}


def equivalent(rc, cc, r3, c3, n=8):
    """(Req, Ceq) seen by the stage 3 transconductor (eq. 5.10 and 5.11)."""
    rc, cc, r3, c3, n = _elements(rc, cc, r3, c3, n)
    return 1.0 / (n / rc + 1.0 / r3), n * cc + c3


def pole_zero(rc, cc, r3, c3, n=8):
    """(zero, pole) of k'(s) in rad/s (eq. 5.5)."""
    rc, cc, r3, c3, n = _elements(rc, cc, r3, c3, n)
    zero = 1.0 / (rc * cc)
    pole = 1.0 / (rc * r3 / (rc + n * r3) * (c3 + n * cc))
    return zero, pole


def transfer(rc, cc, r3, c3, s, n=8):
    """k'(s) from one bit's tap to the quantizer node (eq. 5.5), for a scalar or an array of complex s."""
    rc, cc, r3, c3, n = _elements(rc, cc, r3, c3, n)
    s = numpy.asarray(s, dtype=complex)
    if not numpy.all(numpy.isfinite(s)):
        raise ValueError("s must be finite")
    series = rc * r3 / (rc + n * r3)
    value = r3 / (rc + n * r3) * (1.0 + s * rc * cc) / (1.0 + s * series * (c3 + n * cc))
    return value[()] if value.ndim == 0 else value


# THESIS DESIGN
def table_9(k, f3db, req, supply, n=8):
    """The thesis's ladder from its k (volts per bit), f3dB and Req, with every bit driven from 0 and supply."""
    k = _positive("k", k)
    f3db = _positive("f3db", f3db)
    req = _positive("req", req)
    supply = _positive("supply", supply)
    ceq = 1.0 / (2.0 * math.pi * f3db * req)
    ratio = k / supply
    return {"req": req, "ceq": ceq, "k_prime": ratio, **ladder(req, ceq, ratio, n)}


# SELF-CAPACITANCE BOUND
def self_capacitance_limit(t3, k_prime, c_per_ohm, fraction=0.1):
    """Largest Req at Req * Ceq = t3 for which Rc's capacitance to substrate stays within fraction * Cc."""
    t3 = _positive("t3", t3)
    k_prime = _positive("k_prime", k_prime)
    c_per_ohm = _positive("c_per_ohm", c_per_ohm)
    fraction = _positive("fraction", fraction)
    return k_prime * math.sqrt(fraction * t3 / c_per_ohm)


def design(direct_path, lsb, swing, t3, c_per_ohm, n=8, fraction=0.1):
    """Ladder at the self-capacitance bound, with the taps swing volts apart."""
    ratio = k_prime(direct_path, lsb, swing)
    req = self_capacitance_limit(t3, ratio, c_per_ohm, fraction)
    ceq = t3 / req
    values = ladder(req, ceq, ratio, n)
    return {"req": req, "ceq": ceq, "k_prime": ratio, **values,
            "self_capacitance": float(c_per_ohm) * values["rc"]}


# TRIM
def trimmed(values, factor, cc_factor=None, n=8):
    """Ladder after a trim code that scales C3 by factor and every Cc by cc_factor (factor by default).

    With the Cc banks at the same code and ratios as C3, Cc, C3 and Ceq
    scale together and the resistors stay, so Rc Cc = Req Ceq and the
    direct path Cc / Ceq just after a DAC edge are both kept. A fixed Cc is
    cc_factor = 1.
    """
    factor = _positive("factor", factor)
    cc_factor = factor if cc_factor is None else _positive("cc_factor", cc_factor)
    n = _outputs(n)
    missing = [name for name in ("cc", "c3") if name not in values]
    if missing:
        raise ValueError(f"values must hold cc and c3, missing {', '.join(missing)}")
    result = dict(values)
    result["cc"] = values["cc"] * cc_factor
    result["c3"] = values["c3"] * factor
    if "ceq" in result:
        result["ceq"] = n * result["cc"] + result["c3"]
    return result


def direct_path_after_trim(cc_factor, ceq_factor):
    """Direct path just after a DAC edge, relative to nominal, when Cc and Ceq scale by these factors."""
    cc_factor = _positive("cc_factor", cc_factor)
    ceq_factor = _positive("ceq_factor", ceq_factor)
    return cc_factor / ceq_factor
