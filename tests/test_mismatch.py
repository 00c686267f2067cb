import json
import math
import os
import runpy

import pytest

from gabbro.characterise import mismatch

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
LIBRARY = os.path.join(PDK_ROOT, "ihp-sg13g2", "libs.tech", "ngspice", "models", "sg13g2_moslv_mismatch.lib")
REPORT = os.path.join(ROOT, "build", "signoff", "ctdsm", "report.json")

TEXT = """* ngspice mismatch parameters
.param sg13g2_lv_nmos_delvto_mm  = 0.0039
.param sg13g2_lv_nmos_factuo_mm  = 0.005
.param sg13g2_lv_nmos_dw_mm      = 4e-9
.param sg13g2_lv_nmos_dl_mm      = 2e-9
"""


# KIT PARAMETERS
def test_reads_the_kit_library():
    with open(LIBRARY) as text:
        values = mismatch.read_kit_mismatch(text.read())
    assert values == {"delvto": 0.0039, "factuo": 0.005, "dw": 4e-9, "dl": 2e-9}
    with open(LIBRARY) as text:
        assert mismatch.read_kit_mismatch(text.read(), "sg13g2_lv_pmos")["delvto"] == 0.0022


@pytest.mark.parametrize("broken", [
    TEXT.replace(".param sg13g2_lv_nmos_dl_mm      = 2e-9\n", ""),
    TEXT.replace("0.0039", "0.00x9"),
    TEXT.replace("0.0039", "-0.0039"),
    "",
])
def test_refuses_garbled_library(broken):
    with pytest.raises(ValueError):
        mismatch.read_kit_mismatch(broken)


# HAND CASES
def test_c4():
    assert mismatch.c4(2) == pytest.approx(math.sqrt(2 / math.pi), rel=1e-12)
    assert mismatch.c4(8) == pytest.approx(0.9650, abs=1e-4)
    with pytest.raises(ValueError):
        mismatch.c4(1)


def test_equal_devices_reduce_to_pelgrom():
    # one device of 64 um2 at gm/Id of 5/V: threshold term 5 * 3.9 mV / 8 = 0.24375 %
    parameters = {"delvto": 0.0039, "factuo": 0.005, "dw": 4e-9, "dl": 2e-9}
    sigma = mismatch.unit_sigma([5.0], 8.0, 8.0, parameters)
    mobility = 0.005 / 8
    shape = math.hypot(4e-9 / 8e-6, 2e-9 / 8e-6)
    assert sigma == pytest.approx(math.sqrt(0.0024375 ** 2 + mobility ** 2 + shape ** 2), rel=1e-12)


def test_four_equal_devices_halve_the_sigma():
    parameters = {"delvto": 0.0039, "factuo": 0.005, "dw": 4e-9, "dl": 2e-9}
    one = mismatch.unit_sigma([4.0], 8.0, 8.0, parameters)
    four = mismatch.unit_sigma([1.0] * 4, 8.0, 8.0, parameters)
    assert four == pytest.approx(one / 2, rel=1e-12)


def test_weights_in_both_orders():
    parameters = {"delvto": 0.0039, "factuo": 0.005, "dw": 4e-9, "dl": 2e-9}
    weights = [1.06, 0.51, 0.39, 0.32]
    assert mismatch.unit_sigma(weights, 8.0, 8.0, parameters) == \
        mismatch.unit_sigma(list(reversed(weights)), 8.0, 8.0, parameters)


@pytest.mark.parametrize("sensitivities", [[], [0.0], [1.0, -0.5], [float("nan")]])
def test_refuses_bad_sensitivities(sensitivities):
    with pytest.raises(ValueError):
        mismatch.unit_sigma(sensitivities, 8.0, 8.0, {"delvto": 1, "factuo": 1, "dw": 1, "dl": 1})


def test_refuses_incomplete_sensitivity_run():
    text = "current base 1.7E-05\ncurrent 0 1.71E-05\n"
    with pytest.raises(ValueError):
        mismatch.parse_sensitivities(text, 2)
    with pytest.raises(ValueError):
        mismatch.parse_sensitivities("current base 0\ncurrent 0 1e-9\n", 1)


# AGAINST THE DAC BENCH
def test_estimate_matches_the_dac_bench():
    """The hand estimate and the 30-sample mean of the dac bench agree within 20 %.

    Reads the figure of the last `signoff run signoff/ctdsm.toml` (make runs it
    before make test), so it fails when that report is missing.
    """
    assert os.path.exists(REPORT), f"{REPORT} is missing; run make (signoff run signoff/ctdsm.toml) first"
    with open(REPORT) as report:
        measured = json.load(report)["figures"]["spec.dac_mismatch"]
    estimate = runpy.run_path(os.path.join(ROOT, "benches", "dac_estimate.py"))["estimate"]
    _, sigma, expected = estimate()
    assert 0.8 < measured / expected < 1.25, f"dac bench {measured:.4g} % against estimate {expected:.4g} %"
