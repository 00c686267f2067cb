import json
import math
import os

import numpy
import pytest

from gabbro.synthesis import eld, trim

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
FIXTURE = os.path.join(ROOT, "tests", "fixtures", "thesis.json")

# ctdsm ladder inputs
DIRECT_PATH = 0.787   # matched direct path, LSB per LSB
LSB = 0.025           # quantizer step, V a side
SWING = 0.24          # VH - VL, V
TS = 3.125e-9
T3 = 10 * TS          # Rc Cc = Req Ceq
C_PER_OHM = 0.18e-15 / 1e3

# The thesis does not print the supply of its 180 nm BiCMOS process, so it
# is an input here. 1.8 V is the only value that reproduces Rc, R3, Cc and
# C3 of Table 9 at once (see test_table_9_needs_1v8).
SUPPLY = 1.8


@pytest.fixture(scope="module")
def table():
    with open(FIXTURE, encoding="utf-8") as source:
        return {key: entry["value"] for key, entry in json.load(source)["table_9"].items()}


def thesis_ladder(table, supply=SUPPLY):
    return eld.table_9(table["k"], table["f3db"], table["req"], supply)


@pytest.fixture(scope="module")
def ctdsm():
    return eld.design(DIRECT_PATH, LSB, SWING, T3, C_PER_OHM)


def elements(values):
    return values["rc"], values["cc"], values["r3"], values["c3"]


# THESIS TABLE 9
@pytest.mark.parametrize("name", ["rc", "r3", "cc", "c3"])
def test_table_9_reproduced(table, name):
    assert thesis_ladder(table)[name] == pytest.approx(table[name], rel=0.005)


def test_table_9_ceq_from_f3db(table):
    assert thesis_ladder(table)["ceq"] == pytest.approx(table["ceq"], rel=0.005)


def test_table_9_needs_1v8(table):
    def reproduces(supply):
        try:
            values = thesis_ladder(table, supply)
        except ValueError:
            return False
        return all(values[name] == pytest.approx(table[name], rel=0.005) for name in ("rc", "r3", "cc", "c3"))

    supplies = numpy.arange(0.9, 5.0, 0.001)
    good = [supply for supply in supplies if reproduces(supply)]
    assert good
    assert min(good) >= SUPPLY * 0.995 and max(good) <= SUPPLY * 1.005
    for supply in (1.0, 1.2, 1.5, 2.5, 3.3, 5.0):
        assert not reproduces(supply), supply


def test_table_9_pole_on_zero(table):
    zero, pole = eld.pole_zero(*elements(thesis_ladder(table)))
    assert pole == pytest.approx(zero, rel=1e-12)


# CTDSM DESIGN
def test_ctdsm_pole_on_zero(ctdsm):
    zero, pole = eld.pole_zero(*elements(ctdsm))
    assert pole == pytest.approx(zero, rel=1e-12)


def test_ctdsm_k_prime(ctdsm):
    assert ctdsm["k_prime"] == pytest.approx(DIRECT_PATH * LSB / SWING, rel=1e-15)
    assert ctdsm["k_prime"] == pytest.approx(0.082, abs=0.0005)


def test_ctdsm_rc_over_req(ctdsm):
    assert ctdsm["rc"] / ctdsm["req"] == pytest.approx(12.2, abs=0.05)


def test_ctdsm_cc_at_least(ctdsm):
    assert ctdsm["cc"] >= 0.237e-12


def test_ctdsm_ceq_at_least(ctdsm):
    assert ctdsm["ceq"] >= 2.9e-12


def test_ctdsm_time_constant(ctdsm):
    assert ctdsm["req"] * ctdsm["ceq"] == pytest.approx(T3, rel=1e-12)
    assert ctdsm["rc"] * ctdsm["cc"] == pytest.approx(T3, rel=1e-12)


def test_self_capacitance_at_fraction(ctdsm):
    assert ctdsm["self_capacitance"] == pytest.approx(0.1 * ctdsm["cc"], rel=1e-12)
    tighter = eld.design(DIRECT_PATH, LSB, SWING, T3, C_PER_OHM, fraction=0.05)
    assert tighter["self_capacitance"] == pytest.approx(0.05 * tighter["cc"], rel=1e-12)


def test_self_capacitance_limit_is_the_bound(ctdsm):
    req = eld.self_capacitance_limit(T3, ctdsm["k_prime"], C_PER_OHM)
    for scale, within in ((0.99, True), (1.01, False)):
        values = eld.ladder(req * scale, T3 / (req * scale), ctdsm["k_prime"])
        assert (C_PER_OHM * values["rc"] <= 0.1 * values["cc"]) == within


# TRANSFER
def test_transfer_flat_when_matched(ctdsm):
    s = 2j * math.pi * numpy.logspace(3, 12, 91)
    response = eld.transfer(*elements(ctdsm), s)
    assert numpy.allclose(response, ctdsm["k_prime"], rtol=1e-9, atol=0)


def test_transfer_not_flat_with_half_cc(ctdsm):
    rc, cc, r3, c3 = elements(ctdsm)
    low, high = eld.transfer(rc, cc / 2, r3, c3, 2j * math.pi * numpy.array([1e3, 1e12]))
    assert abs(low) == pytest.approx(ctdsm["k_prime"], rel=1e-6)
    assert abs(abs(high) / abs(low) - 1) > 0.1


def test_transfer_scalar(ctdsm):
    value = eld.transfer(*elements(ctdsm), 1e9 + 2e9j)
    assert isinstance(value, complex)
    assert value == pytest.approx(ctdsm["k_prime"], rel=1e-9)


# EQUIVALENT LOAD
@pytest.mark.parametrize("n", [1, 4, 8, 16])
def test_equivalent_inverts_ladder(n):
    req, ceq, ratio = 10e3, 3e-12, 0.5 / (n + 1)
    values = eld.ladder(req, ceq, ratio, n)
    assert eld.equivalent(*elements(values), n) == pytest.approx((req, ceq), rel=1e-12)
    zero, pole = eld.pole_zero(*elements(values), n)
    assert pole == pytest.approx(zero, rel=1e-12)
    assert eld.transfer(*elements(values), 0.0, n) == pytest.approx(ratio, rel=1e-12)


def test_equivalent_inverts_design(ctdsm):
    assert eld.equivalent(*elements(ctdsm)) == pytest.approx((ctdsm["req"], ctdsm["ceq"]), rel=1e-12)


# LIMITS
def test_ladder_at_n_k_prime_of_one():
    with pytest.raises(ValueError, match="k_prime must be below 1/n"):
        eld.ladder(10e3, 3e-12, 1 / 8)
    with pytest.raises(ValueError, match="k_prime must be below 1/n"):
        eld.ladder(10e3, 3e-12, 0.25, n=4)
    assert eld.ladder(10e3, 3e-12, math.nextafter(1 / 8, 0))["r3"] > 0


def test_design_past_n_k_prime_of_one():
    with pytest.raises(ValueError, match="k_prime"):
        eld.design(1.0, 0.03125, 0.25, T3, C_PER_OHM)


BAD = [0.0, -1.0, float("nan"), float("inf"), "x", None]

CALLS = {
    "k_prime": (eld.k_prime, {"direct_path": DIRECT_PATH, "lsb": LSB, "swing": SWING}),
    "ladder": (eld.ladder, {"req": 10e3, "ceq": 3e-12, "k_prime": 0.08}),
    "equivalent": (eld.equivalent, {"rc": 120e3, "cc": 0.25e-12, "r3": 29e3, "c3": 1e-12}),
    "pole_zero": (eld.pole_zero, {"rc": 120e3, "cc": 0.25e-12, "r3": 29e3, "c3": 1e-12}),
    "transfer": (eld.transfer, {"rc": 120e3, "cc": 0.25e-12, "r3": 29e3, "c3": 1e-12, "s": 1j}),
    "table_9": (eld.table_9, {"k": 0.1, "f3db": 30e6, "req": 2e3, "supply": 1.8}),
    "self_capacitance_limit": (eld.self_capacitance_limit,
                               {"t3": T3, "k_prime": 0.08, "c_per_ohm": C_PER_OHM, "fraction": 0.1}),
    "design": (eld.design, {"direct_path": DIRECT_PATH, "lsb": LSB, "swing": SWING, "t3": T3,
                            "c_per_ohm": C_PER_OHM, "fraction": 0.1}),
    "direct_path_after_trim": (eld.direct_path_after_trim, {"cc_factor": 1.0, "ceq_factor": 1.2}),
}

CASES = [(function, parameter, bad) for function, (_, arguments) in CALLS.items()
         for parameter in arguments if parameter != "s" for bad in BAD]


@pytest.mark.parametrize("function, parameter, bad", CASES)
def test_bad_input_raises(function, parameter, bad):
    call, arguments = CALLS[function]
    call(**arguments)
    with pytest.raises(ValueError, match=rf"^{parameter} must"):
        call(**dict(arguments, **{parameter: bad}))


@pytest.mark.parametrize("function", ["ladder", "equivalent", "pole_zero", "transfer", "table_9", "design"])
@pytest.mark.parametrize("n", [0, -8, 2.5, True, "8"])
def test_bad_n_raises(function, n):
    call, arguments = CALLS[function]
    with pytest.raises(ValueError, match="n must be an integer"):
        call(**dict(arguments, n=n))


@pytest.mark.parametrize("s", [float("nan"), complex(0, float("inf")), [1j, float("nan")]])
def test_transfer_bad_s_raises(s):
    call, arguments = CALLS["transfer"]
    with pytest.raises(ValueError, match="s must be finite"):
        call(**dict(arguments, s=s))


@pytest.mark.parametrize("bad", BAD)
def test_trimmed_bad_factor_raises(ctdsm, bad):
    with pytest.raises(ValueError, match="factor"):
        eld.trimmed(ctdsm, bad)


def test_trimmed_needs_capacitors():
    with pytest.raises(ValueError, match="c3"):
        eld.trimmed({"rc": 1e3, "cc": 1e-12, "r3": 1e3}, 1.1)


# TRIM (second review S5)
def test_fixed_cc_moves_direct_path():
    ratio = eld.direct_path_after_trim(1.0, 1.235)
    assert ratio == pytest.approx(0.81, abs=0.005)
    assert DIRECT_PATH * ratio == pytest.approx(0.64, abs=0.005)
    assert DIRECT_PATH * eld.direct_path_after_trim(1.0, 1 / 1.21) == pytest.approx(0.95, abs=0.005)


def test_cc_bank_at_the_matched_code():
    ceq_bank = trim.design(0.8, 1.25, 0.09)
    factors = ceq_bank.factors()
    code = trim.matched_code(0.81, factors)
    # A fixed Cc at RC times 0.81 moves the direct path by about 20 %.
    assert eld.direct_path_after_trim(1.0, factors[code]) == pytest.approx(0.8, abs=0.02)
    # A Cc bank of the same fixed part, units and off share holds it at every code.
    cc_bank = trim.Bank(ceq_bank.fixed, ceq_bank.unit, ceq_bank.alpha)
    assert cc_bank.factors() / factors == pytest.approx(1.0, rel=1e-12)


def test_fixed_cc_in_the_ladder(ctdsm):
    after = eld.trimmed(ctdsm, 1.235, cc_factor=1.0)
    assert after["cc"] == ctdsm["cc"]
    assert after["c3"] == pytest.approx(1.235 * ctdsm["c3"], rel=1e-12)
    assert after["ceq"] == pytest.approx(8 * after["cc"] + after["c3"], rel=1e-12)
    assert after["rc"] * after["cc"] < 0.95 * after["req"] * after["ceq"]


@pytest.mark.parametrize("factor", [1 / 1.21, 1.235])
def test_trimmed_keeps_direct_path(ctdsm, factor):
    after = eld.trimmed(ctdsm, factor)
    assert after is not ctdsm
    relative = eld.direct_path_after_trim(after["cc"] / ctdsm["cc"], after["ceq"] / ctdsm["ceq"])
    assert relative == pytest.approx(1.0, rel=1e-12)
    assert after["cc"] / after["ceq"] == pytest.approx(ctdsm["k_prime"], rel=1e-12)
    for name in ("rc", "r3", "req", "k_prime", "self_capacitance"):
        assert after[name] == ctdsm[name]
    assert after["ceq"] == pytest.approx(factor * ctdsm["ceq"], rel=1e-15)
    assert eld.equivalent(*elements(after)) == pytest.approx((after["req"], after["ceq"]), rel=1e-12)
    zero, pole = eld.pole_zero(*elements(after))
    assert pole == pytest.approx(zero, rel=1e-12)
    assert eld.transfer(*elements(after), 2j * math.pi * 1e11) == pytest.approx(ctdsm["k_prime"], rel=1e-9)


def test_study_ladder_pole_on_zero():
    with open(os.path.join(ROOT, "doc", "synthesis", "study.json"), encoding="utf-8") as source:
        study = json.load(source)
    chosen = study["ladder"]["chosen"]
    zero, pole = eld.pole_zero(chosen["rc"], chosen["cc"], chosen["r3"], chosen["c3"])
    assert pole == pytest.approx(zero, rel=1e-12)
    req, ceq = eld.equivalent(chosen["rc"], chosen["cc"], chosen["r3"], chosen["c3"])
    assert req * ceq == pytest.approx(study["ladder"]["t3_s"], rel=1e-12)
    assert ceq == pytest.approx(study["ladder"]["chosen_ceq"], rel=1e-12)


# DERIVATION
D0 = 0.7644           # matched direct path with the stage leaks
VH, VL, VCM = 0.82, 0.58, 0.70
CEQ = 3.3e-12         # next 0.1 pF above the self-capacitance bound


def node_voltage(values, taps, vcm=VCM):
    conductance = len(taps) / values["rc"] + 1 / values["r3"]
    return (sum(taps) / values["rc"] + vcm / values["r3"]) / conductance


def test_node_steps_by_direct_path_and_holds_common_mode():
    values = eld.ladder(T3 / CEQ, CEQ, eld.k_prime(D0, LSB, VH - VL))
    for code in range(9):
        positive = node_voltage(values, [VH] * code + [VL] * (8 - code))
        negative = node_voltage(values, [VL] * code + [VH] * (8 - code))
        assert (positive + negative) / 2 == pytest.approx(VCM, abs=1e-12)
        assert positive - VCM == pytest.approx((code - 4) * D0 * LSB, abs=1e-12)


def test_transfer_is_the_one_bit_divider(ctdsm):
    rc, cc, r3, c3 = elements(ctdsm)
    cc = cc / 2
    s = 2j * math.pi * numpy.logspace(4, 11, 29)
    own = rc / (1 + s * rc * cc)
    load = r3 / (1 + s * r3 * c3)
    rest = 1 / (7 / own + 1 / load)
    assert numpy.allclose(eld.transfer(rc, cc, r3, c3, s), rest / (rest + own), rtol=1e-12, atol=0)


def test_pole_at_the_equivalent_load(ctdsm):
    rc, cc, r3, c3 = elements(ctdsm)
    cc = cc / 2
    zero, pole = eld.pole_zero(rc, cc, r3, c3)
    req, ceq = eld.equivalent(rc, cc, r3, c3)
    assert zero == pytest.approx(1 / (rc * cc), rel=1e-12)
    assert pole == pytest.approx(1 / (req * ceq), rel=1e-12)
    assert abs(pole / zero - 1) > 0.1


def test_ratios_at_both_ends(ctdsm):
    rc, cc, r3, c3 = elements(ctdsm)
    ratio = ctdsm["k_prime"]
    assert r3 / rc == pytest.approx(ratio / (1 - 8 * ratio), rel=1e-12)
    assert cc / c3 == pytest.approx(ratio / (1 - 8 * ratio), rel=1e-12)
    assert r3 * c3 == pytest.approx(rc * cc, rel=1e-12)
    assert ctdsm["req"] == pytest.approx(ratio * rc, rel=1e-12)
    assert ctdsm["ceq"] == pytest.approx(cc / ratio, rel=1e-12)


def test_least_tap_swing():
    least = 8 * D0 * LSB
    assert least == pytest.approx(0.153, abs=0.0005)
    with pytest.raises(ValueError, match="k_prime must be below 1/n"):
        eld.design(D0, LSB, 0.999 * least, T3, C_PER_OHM)
    assert eld.design(D0, LSB, 1.001 * least, T3, C_PER_OHM)["c3"] > 0


def test_synthesis_ladder_from_its_inputs():
    with open(os.path.join(ROOT, "doc", "synthesis", "study.json"), encoding="utf-8") as source:
        study = json.load(source)["ladder"]
    bound = eld.design(D0, LSB, SWING, T3, study["rppd_f_per_ohm"])
    assert f"{bound['ceq']:.3g}" == "3.22e-12"
    assert f"{bound['k_prime']:.3g}" == "0.0796"
    chosen = eld.ladder(T3 / CEQ, CEQ, bound["k_prime"])
    printed = {"rc": "1.189e+05", "cc": "2.628e-13", "r3": "2.609e+04", "c3": "1.198e-12"}
    assert {name: f"{chosen[name]:.4g}" for name in printed} == printed
    assert chosen == pytest.approx(study["chosen"], rel=1e-4)
    assert study["rppd_f_per_ohm"] * chosen["rc"] <= 0.1 * chosen["cc"]


def test_bound_scales_with_tap_swing():
    buffered = eld.design(D0, LSB, SWING, T3, C_PER_OHM)
    rail = eld.design(D0, LSB, 5 * SWING, T3, C_PER_OHM)
    assert rail["ceq"] == pytest.approx(5 * buffered["ceq"], rel=1e-12)
    assert rail["rc"] == pytest.approx(buffered["rc"], rel=1e-12)
