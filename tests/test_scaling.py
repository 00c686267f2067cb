import math

import numpy as np
import pytest

from gabbro.synthesis import scaling, topology, trim

LOOP = topology.Loop(resonance=0.152, p1=0.02, p2=0.02, p3=0.1)
COEFFICIENTS = (0.33, 0.71, 1.50, 0.76)
PEAKS = (4.4, 9.2, 12.4)


@pytest.fixture(scope="module")
def values():
    return scaling.circuit(LOOP, COEFFICIENTS, PEAKS)


# SCALING
def test_gm1_from_the_full_scale(values):
    # 8 units of 25 mV is 0.2 V, and 8 DAC1 units of 17.25 uA must balance it
    assert values["gm1"] * 0.2 == pytest.approx(8 * 17.25e-6)


def test_circuit_equations_give_back_the_loop(values):
    # Differential node equations written from the circuit values, in volts and seconds
    ts = 3.125e-9
    s1, s2, s3 = values["volts_per_unit"]
    physical = np.array([
        [-1 / (values["r1"] * values["c1"]), 0, 0],
        [values["gm2"] / (2 * values["c2"]), -1 / (values["r2"] * values["c2"]), -values["resonator_gm"] / (2 * values["c2"])],
        [0, values["gm3"] / values["ceq"], -1 / (values["req"] * values["ceq"])],
    ])
    scale = np.diag([s1, s2, s3])
    assert np.linalg.inv(scale) @ physical @ scale * ts == pytest.approx(LOOP.a(), rel=1e-12, abs=1e-15)
    dac = np.array([values["dac1_unit"] / (2 * values["c1"]), values["dac2_unit"] / (2 * values["c2"]),
                    values["dac3_unit"] / values["ceq"]]) * ts / np.array([s1, s2, s3])
    assert dac == pytest.approx(COEFFICIENTS[:3], rel=1e-12)
    assert values["gm1"] * 0.025 / (2 * values["c1"]) * ts / s1 == pytest.approx(COEFFICIENTS[0], rel=1e-12)


def test_stage_swing(values):
    s1, s2, s3 = values["volts_per_unit"]
    assert s1 * PEAKS[0] == pytest.approx(0.1)
    assert s2 * PEAKS[1] == pytest.approx(0.16)
    assert s3 == 0.025


def test_ladder_step_and_taps(values):
    assert values["eld_step"] == pytest.approx(0.76 * 0.025)
    assert values["k_prime"] * (values["vh"] - values["vl"]) == pytest.approx(values["eld_step"])
    assert values["rc"] * values["cc"] == pytest.approx(values["req"] * values["ceq"])
    assert (values["vh"] + values["vl"]) / 2 == pytest.approx(0.7)


@pytest.mark.parametrize("coefficients, peaks, loop", [
    ((0.33, 0.71, -1.5, 0.76), PEAKS, LOOP), ((0.33, 0.71, 1.5, 0.76), (0.0, 9.2), LOOP),
    ((0.33, 0.71, 1.5, 0.76), (math.nan, 9.2), LOOP), ((0.33, 0.71, 1.5, 0.76), (4.4,), LOOP),
    ((0.33, 0.71, 1.5, 0.76), PEAKS, topology.Loop(resonance=0.152)),
])
def test_bad_inputs(coefficients, peaks, loop):
    with pytest.raises(ValueError):
        scaling.circuit(loop, coefficients, peaks)


def test_bad_levels():
    with pytest.raises(ValueError):
        scaling.Levels(ceq=0.0)


# TRIM BANK
def test_bank_covers_the_range_with_off_units_counted():
    bank = trim.design(0.8, 1.25, alpha=0.3)
    factors = bank.factors()
    assert factors[0] == pytest.approx(0.8) and factors[-1] == pytest.approx(1.25)
    assert np.all(np.diff(factors) == pytest.approx(bank.unit * 0.7))
    # a bank sized without alpha ends high at code 0
    naive = trim.Bank(fixed=1.25 - 7 * 0.45 / 7, unit=0.45 / 7, alpha=0.3)
    assert naive.factors()[0] > 0.8 + 0.1


def test_matched_code_both_orders():
    factors = [0.8, 0.9, 1.0, 1.1]
    assert trim.matched_code(1 / 0.9, factors) == 1
    assert trim.matched_code(1 / 1.0, factors) == 2
    assert trim.matched_code(1 / 0.91, factors) == 1    # nearer the lower code
    assert trim.matched_code(1 / 0.99, factors) == 2    # nearer the upper code


def test_matched_code_tie_takes_the_larger_capacitance():
    factors = [0.8, 1.25]
    assert trim.matched_code(1 / math.sqrt(0.8 * 1.25), factors) == 1


@pytest.mark.parametrize("rc, factors", [
    (0.0, [0.8, 1.0]), (math.nan, [0.8, 1.0]), (1.0, [1.0]), (1.0, [1.0, 0.9]), (1.0, [0.8, math.nan]), (1.0, [-1.0, 1.0]),
])
def test_matched_code_bad_inputs(rc, factors):
    with pytest.raises(ValueError):
        trim.matched_code(rc, factors)


@pytest.mark.parametrize("smallest, largest, alpha", [(0.8, 1.25, 1.0), (1.3, 1.25, 0.3), (0.1, 1.25, 0.95)])
def test_bank_bad_inputs(smallest, largest, alpha):
    with pytest.raises(ValueError):
        trim.design(smallest, largest, alpha)
