import importlib.util
import os

import numpy as np
import pytest

from gabbro.synthesis import memory

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "scripts", "calibration_draw.py")

spec = importlib.util.spec_from_file_location("calibration_draw", SCRIPT)
calibration_draw = importlib.util.module_from_spec(spec)
spec.loader.exec_module(calibration_draw)

QUIET = {"noise_units": 0.0, "cubic": 0.0}


# DRAW
def test_draws_repeat_with_the_seed():
    assert calibration_draw.draw(5) == calibration_draw.draw(5)
    assert calibration_draw.draw(5) != calibration_draw.draw(6)
    assert calibration_draw.draw(5, seed=1) != calibration_draw.draw(5)
    assert calibration_draw.SEED == 20261222


def test_draws_stay_in_their_ranges():
    cases = [calibration_draw.draw(index) for index in range(calibration_draw.CASES)]

    def spread(name):
        values = [c[name] for c in cases]
        return min(values), max(values)

    for name, low, high in (("rc", 0.78, 1.27), ("td", 0.0, 0.38), ("input_gmr", 0.9, 1.1), ("gmr", 0.95, 1.05),
                            ("direct", 0.9, 1.1), ("p1_factor", 0.5, 2.0), ("p2_factor", 0.5, 2.0)):
        least, largest = spread(name)
        assert low <= least and largest <= high, name
        assert least < low + 0.1 * (high - low) and largest > high - 0.1 * (high - low), name
    for index, sigma in enumerate((0.001, 0.005, 0.005)):
        errors = np.array([c["dac"][index] for c in cases])
        assert errors.shape == (calibration_draw.CASES, 8)
        assert np.std(errors) == pytest.approx(sigma, rel=0.1)
    assert len({c["noise_seed"] for c in cases}) == len(cases)


def test_case_model_carries_the_draw():
    case = calibration_draw.draw(3)
    base = calibration_draw.designed()
    model = calibration_draw.case_model(case, QUIET)
    assert model.tau == pytest.approx(0.5 + case["td"])
    assert model.loop.p1 == pytest.approx(base.loop.p1 * case["p1_factor"])
    assert model.loop.p2 == pytest.approx(base.loop.p2 * case["p2_factor"])
    assert model.loop.resonance == base.loop.resonance and model.loop.p3 == base.loop.p3
    assert model.memory == memory.at_row()
    assert np.allclose(model.dac[0], np.asarray(base.dac[0]) * (1 + np.asarray(case["dac"][0])))

    factor = 1.057
    scale = case["rc"] * factor
    trimmed = calibration_draw.trimmed(model, case, factor)
    assert trimmed.loop.p1 == pytest.approx(base.loop.p1 * case["p1_factor"] / scale)
    assert trimmed.input_gain == pytest.approx(base.input_gain * case["gmr"] * case["input_gmr"] / scale)
    assert np.allclose(trimmed.direct_resistive, np.asarray(base.direct_resistive) * case["direct"])


# MISSES
@pytest.mark.parametrize("pick, steps, miss", [(3, 0, False), (2, 1, False), (4, 1, False), (1, 2, True),
                                               (5, 2, True), (0, 3, True), (7, 4, True), (None, None, True)])
def test_a_miss_is_two_steps_either_way(pick, steps, miss):
    assert calibration_draw.off(pick, 3) == steps
    assert calibration_draw.is_miss(pick, 3) == miss


def result(matched, ratio, balanced, sndr, quiet):
    return {"matched": matched, "sndr_db": sndr, "quiet_db": quiet,
            **{name: {"code": code, "off": calibration_draw.off(code, matched),
                      "miss": calibration_draw.is_miss(code, matched)}
               for name, code in (("ratio", ratio), ("balanced", balanced))}}


def test_summary_counts():
    cases = [result(3, 5, 3, {"3": 63.0, "5": 59.0}, {"3": 68.0, "5": 61.0}),
             result(0, 1, None, {"0": 62.0, "1": 62.5}, {"0": 65.0, "1": 67.0})]
    totals = calibration_draw.summary(cases)
    ratio, balanced = totals["metrics"]["ratio"], totals["metrics"]["balanced"]
    assert ratio["misses"] == 1 and balanced["misses"] == 1
    assert ratio["off"] == {"1": 1, "2": 1} and balanced["off"] == {"0": 1} and balanced["unstable"] == 1
    assert ratio["sndr_db"] == {"least_db": 59.0, "under_floor": 2}
    assert ratio["quiet_db"] == {"least_db": 61.0, "under_floor": 1}
    assert ratio["largest_loss_db"] == pytest.approx(4.0)
    assert balanced["sndr_db"]["least_db"] is None and balanced["largest_loss_db"] is None
    assert totals["matched"]["quiet_db"] == {"least_db": 65.0, "under_floor": 1}
    assert totals["matched"]["sndr_db"] == {"least_db": 62.0, "under_floor": 2}
