import json
import math
import os
import runpy
import struct
import tomllib

import pytest

from gabbro.blocks.dac import DAC1
from gabbro.characterise import mismatch

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
LIBRARY = os.path.join(PDK_ROOT, "ihp-sg13g2", "libs.tech", "ngspice", "models", "sg13g2_moslv_mismatch.lib")
REPORT = os.path.join(ROOT, "build", "signoff", "ctdsm", "report.json")
LIMITS = os.path.join(ROOT, "signoff", "ctdsm.limits.toml")
ERRORS = 3    # agreement band with the dac bench, in standard errors of its figure

PARAMETERS = {"delvto": 0.0039, "factuo": 0.005, "dw": 4e-9, "dl": 2e-9}
TEXT = """* ngspice mismatch parameters
.param sg13g2_lv_nmos_delvto_mm  = 0.0039
.param sg13g2_lv_nmos_factuo_mm  = 0.005
.param sg13g2_lv_nmos_dw_mm      = 4e-9
.param sg13g2_lv_nmos_dl_mm      = 2e-9
"""


def estimate_of(dac=DAC1, pdk_root=None):
    return runpy.run_path(os.path.join(ROOT, "benches", "dac_estimate.py"))["estimate"](dac, pdk_root=pdk_root)


def raw_header(values, points=1):
    lines = ["Title: * unit current sensitivity to each device's gate", "Date: Thu Jan  1 00:00:01  1970",
             "Command: ngspice-45", "Plotname: Operating Point", "Flags: real",
             f"No. Variables: {len(values)}", f"No. Points: {points}", "Variables:"]
    lines += [f"\t{k}\t{name}\t{'current' if name.startswith('i(') else 'voltage'}"
              for k, (name, _) in enumerate(values)]
    return "\n".join(lines) + "\n"


def raw_bytes(values, points=1):
    """A binary ngspice operating-point raw file of the named values, in the order given."""
    data = b"".join(struct.pack("<d", float(value)) for _ in range(points) for _, value in values)
    return (raw_header(values, points) + "Binary:\n").encode() + data


def write_raw(path, values, points=1):
    path.write_bytes(raw_bytes(values, points))
    return str(path)


# base 20 uA, device 0 up by 2 /V and device 1 by 0.5 /V for a 1 mV step
RAW = [("i(vbase)", "-2.0e-05"), ("i(vshift0)", "-2.004e-05"), ("i(vshift1)", "-2.001e-05")]


def replaced(name, value):
    return [(n, value if n == name else v) for n, v in RAW]


# KIT PARAMETERS
def test_reads_the_kit_library():
    values = mismatch.read_kit_library(LIBRARY)
    assert values == {"delvto": 0.0039, "factuo": 0.005, "dw": 4e-9, "dl": 2e-9}
    assert mismatch.read_kit_library(LIBRARY, "sg13g2_lv_pmos")["delvto"] == 0.0022


def test_reads_a_library_at_the_limit():
    assert mismatch.read_kit_mismatch(TEXT.replace("0.0039", "1e-300"))["delvto"] == 1e-300


@pytest.mark.parametrize("broken", [
    TEXT.replace(".param sg13g2_lv_nmos_dl_mm      = 2e-9\n", ""),
    TEXT.replace("sg13g2_lv_nmos", "sg13g2_lv_pmos"),
    TEXT.replace("0.0039", "0.00x9"),
    TEXT.replace("0.0039", "-0.0039"),
    TEXT.replace("0.0039", "0"),
    TEXT.replace("0.0039", "inf"),
    TEXT.replace("0.0039", "nan"),
    TEXT.replace("0.0039", "0.0039 * 2"),
    TEXT + ".param sg13g2_lv_nmos_delvto_mm  = 0.0039\n",
    TEXT + ".param sg13g2_lv_nmos_delvto_mm  = 0.0050\n",
    "",
])
def test_refuses_garbled_library(broken):
    with pytest.raises(ValueError):
        mismatch.read_kit_mismatch(broken)


def test_refuses_missing_library(tmp_path):
    with pytest.raises(ValueError, match="cannot read"):
        mismatch.read_kit_library(str(tmp_path / "sg13g2_moslv_mismatch.lib"))


def test_estimate_fails_without_the_kit_library(tmp_path):
    with pytest.raises(ValueError, match="cannot read"):
        estimate_of(pdk_root=str(tmp_path))


def test_estimate_fails_on_a_garbled_kit_library(tmp_path):
    models = tmp_path / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    models.mkdir(parents=True)
    (models / "sg13g2_moslv_mismatch.lib").write_text(TEXT.replace("0.0039", "0.00x9"))
    with pytest.raises(ValueError, match="not a number"):
        estimate_of(pdk_root=str(tmp_path))


# HAND CASES
def test_c4():
    assert mismatch.c4(2) == pytest.approx(math.sqrt(2 / math.pi), rel=1e-12)
    assert mismatch.c4(8) == pytest.approx(0.9650, abs=1e-4)
    with pytest.raises(ValueError):
        mismatch.c4(1)


def test_equal_devices_reduce_to_pelgrom():
    # one device of 64 um2 at gm/Id of 5/V: threshold term 5 * 3.9 mV / 8 = 0.24375 %
    sigma = mismatch.unit_sigma([5.0], 8.0, 8.0, PARAMETERS)
    mobility = 0.005 / 8
    shape = math.hypot(4e-9 / 8e-6, 2e-9 / 8e-6)
    assert sigma == pytest.approx(math.sqrt(0.0024375 ** 2 + mobility ** 2 + shape ** 2), rel=1e-12)


def test_four_equal_devices_halve_the_sigma():
    one = mismatch.unit_sigma([4.0], 8.0, 8.0, PARAMETERS)
    four = mismatch.unit_sigma([1.0] * 4, 8.0, 8.0, PARAMETERS)
    assert four == pytest.approx(one / 2, rel=1e-12)


def test_weighted_against_equal_weight():
    # Two 8 x 8 devices at 3 /V and 1 /V. Weighted, the threshold term is sqrt(3^2 + 1^2) * 0.4875 mV
    # and the weights are 0.75 and 0.25. Equal-weight gives both 2 /V and weights of 0.5, which takes
    # every squared term to 0.8 of its weighted value, so the estimate drops by 10.6 %.
    sigma_vt = 0.0039 / 8
    other = math.hypot(0.005 / 8, math.hypot(4e-9 / 8e-6, 2e-9 / 8e-6))
    weighted = math.sqrt(10 * sigma_vt ** 2 + (0.75 ** 2 + 0.25 ** 2) * other ** 2)
    equal = math.sqrt(8 * sigma_vt ** 2 + 0.5 * other ** 2)
    assert mismatch.unit_sigma([3.0, 1.0], 8.0, 8.0, PARAMETERS) == pytest.approx(weighted, rel=1e-12)
    assert mismatch.equal_weight_sigma([3.0, 1.0], 8.0, 8.0, PARAMETERS) == pytest.approx(equal, rel=1e-12)
    assert equal / weighted == pytest.approx(math.sqrt(0.8), rel=1e-12)


def test_equal_weight_is_the_weighted_sigma_of_equal_devices():
    assert mismatch.equal_weight_sigma([2.0, 2.0], 8.0, 8.0, PARAMETERS) == \
        mismatch.unit_sigma([2.0, 2.0], 8.0, 8.0, PARAMETERS)


def test_weights_in_both_orders():
    weights = [1.06, 0.51, 0.39, 0.32]
    for sigma in (mismatch.unit_sigma, mismatch.equal_weight_sigma):
        assert sigma(weights, 8.0, 8.0, PARAMETERS) == pytest.approx(
            sigma(list(reversed(weights)), 8.0, 8.0, PARAMETERS), rel=1e-15)


def test_smallest_sensitivity_is_taken():
    assert mismatch.unit_sigma([1e-12], 8.0, 8.0, PARAMETERS) > 0


@pytest.mark.parametrize("sensitivities", [[], [0.0], [1.0, -0.5], [float("nan")], [float("inf")], [1.0, -1e-12]])
def test_refuses_bad_sensitivities(sensitivities):
    for sigma in (mismatch.unit_sigma, mismatch.equal_weight_sigma):
        with pytest.raises(ValueError):
            sigma(sensitivities, 8.0, 8.0, PARAMETERS)


def test_smallest_size_is_taken():
    assert mismatch.unit_sigma([1.0], 1e-12, 1e-12, PARAMETERS) > 0


@pytest.mark.parametrize("w, l", [(0.0, 8.0), (8.0, 0.0), (-8.0, 8.0), (8.0, -1e-12)])
def test_refuses_bad_sizes(w, l):
    with pytest.raises(ValueError):
        mismatch.unit_sigma([1.0], w, l, PARAMETERS)


# BENCH COMPARISON RULES
def test_bench_error():
    # c4(8) = 0.96503, so one sample sigma spreads by sqrt(1 - c4^2) / c4 = 27.16 % of its mean
    assert mismatch.bench_error(8, 1) == pytest.approx(0.27164, abs=1e-5)
    assert mismatch.bench_error(8, 30) == pytest.approx(0.27164 / math.sqrt(30), abs=1e-5)
    for units, samples in ((8, 0), (1, 30), (8, 30.0)):
        with pytest.raises(ValueError):
            mismatch.bench_error(units, samples)


@pytest.mark.parametrize("measured, inside", [
    (1 + 0.1 * (1 - 1e-9), True), (1 + 0.1 * (1 + 1e-9), False),
    (1 - 0.1 * (1 - 1e-9), True), (1 - 0.1 * (1 + 1e-9), False),
])
def test_within_at_both_edges(measured, inside):
    assert mismatch.within(measured, 1.0, 0.1) is inside


@pytest.mark.parametrize("values", [(float("nan"), 1.0, 0.1), (1.0, 0.0, 0.1), (1.0, 1.0, -0.1), (-1.0, 1.0, 0.1)])
def test_within_refuses_bad_numbers(values):
    with pytest.raises(ValueError):
        mismatch.within(*values)


def test_nearer_in_both_orders():
    assert mismatch.nearer(1.0, 0.99, 1.02)
    assert not mismatch.nearer(1.0, 1.02, 0.99)
    assert mismatch.nearer(1.0, 1.01, 0.98)
    assert not mismatch.nearer(1.0, 0.98, 1.01)
    assert not mismatch.nearer(1.0, 0.98, 1.02)
    assert not mismatch.nearer(1.0, 0.99, 0.99)
    with pytest.raises(ValueError):
        mismatch.nearer(float("nan"), 0.99, 1.02)


def test_reads_the_bench_figure(tmp_path):
    report = tmp_path / "report.json"
    report.write_text(json.dumps({"figures": {"spec.dac_mismatch": 0.0928}}))
    assert mismatch.read_bench_figure(str(report)) == 0.0928


@pytest.mark.parametrize("text", [
    "",
    "{\"figures\": ",
    json.dumps({"figures": {}}),
    json.dumps({"verdict": "OPEN"}),
    json.dumps({"figures": {"spec.dac_mismatch": "0.0928"}}),
    json.dumps({"figures": {"spec.dac_mismatch": None}}),
    json.dumps({"figures": {"spec.dac_mismatch": True}}),
    json.dumps({"figures": {"spec.dac_mismatch": 0.0}}),
    json.dumps({"figures": {"spec.dac_mismatch": -0.0928}}),
    "{\"figures\": {\"spec.dac_mismatch\": NaN}}",
    "{\"figures\": {\"spec.dac_mismatch\": Infinity}}",
])
def test_refuses_a_garbled_report(tmp_path, text):
    report = tmp_path / "report.json"
    report.write_text(text)
    with pytest.raises(ValueError):
        mismatch.read_bench_figure(str(report))


def test_refuses_a_missing_report(tmp_path):
    with pytest.raises(ValueError, match="cannot read"):
        mismatch.read_bench_figure(str(tmp_path / "report.json"))


# RAW FILE
def test_parses_sensitivities(tmp_path):
    assert mismatch.parse_sensitivities(write_raw(tmp_path / "a.raw", RAW), 2) == pytest.approx([2.0, 0.5], rel=1e-9)
    assert mismatch.parse_sensitivities(write_raw(tmp_path / "b.raw", list(reversed(RAW))), 2) == \
        pytest.approx([2.0, 0.5], rel=1e-9)


def test_parses_sensitivities_beside_other_vectors(tmp_path):
    path = write_raw(tmp_path / "unit.raw", RAW + [("v(ref)", "0.43")])
    assert mismatch.parse_sensitivities(path, 2) == pytest.approx([2.0, 0.5], rel=1e-9)


@pytest.mark.parametrize("values", [
    RAW + [("i(vshift0)", "-2.004e-05")],           # device 0 twice, same value
    RAW + [("i(vshift1)", "-2.002e-05")],           # device 1 twice, another value
    RAW + [("i(vbase)", "-2.0e-05")],
])
def test_refuses_a_repeated_vector(tmp_path, values):
    with pytest.raises(ValueError, match="more than once"):
        mismatch.parse_sensitivities(write_raw(tmp_path / "unit.raw", values), 2)


@pytest.mark.parametrize("values", [
    replaced("i(vshift1)", "nan"),
    replaced("i(vshift0)", "inf"),
    replaced("i(vbase)", "-inf"),
    RAW[:2],                                        # device 1 missing
    RAW[1:],                                        # base missing
    RAW + [("i(vshift2)", "-2.0e-05")],             # a device beyond the unit
    replaced("i(vbase)", "0"),
    replaced("i(vbase)", "2.0e-05"),                # current the wrong way
    replaced("i(vshift0)", "0"),
])
def test_refuses_garbled_sensitivity_run(tmp_path, values):
    with pytest.raises(ValueError):
        mismatch.parse_sensitivities(write_raw(tmp_path / "unit.raw", values), 2)


@pytest.mark.parametrize("data", [
    raw_bytes(RAW, points=2),
    raw_bytes(RAW) * 2,                      # two plots
    raw_bytes(RAW)[:-4],                     # truncated
    raw_bytes(RAW) + b"\x00" * 8,            # a value too many
    raw_bytes(RAW) + b"junk\n",
])
def test_refuses_anything_but_one_point(tmp_path, data):
    path = tmp_path / "unit.raw"
    path.write_bytes(data)
    with pytest.raises(ValueError):
        mismatch.parse_sensitivities(str(path), 2)


ASCII = raw_header(RAW) + "Values:\n0\t-2.0e-05\n\t-2.004e-05\n\t-2.001e-05\n"


@pytest.mark.parametrize("text", [
    "",
    "current base 2.0E-05\ncurrent 0 2.004E-05\ncurrent 1 2.001E-05\n",
    ASCII,
    ASCII + ASCII,                           # spicelib's reader never returns on this one
])
def test_refuses_a_file_that_is_no_binary_raw_file(tmp_path, text):
    path = tmp_path / "unit.raw"
    path.write_text(text)
    with pytest.raises(ValueError):
        mismatch.parse_sensitivities(str(path), 2)


def test_refuses_a_missing_raw_file(tmp_path):
    with pytest.raises(ValueError, match="cannot read"):
        mismatch.parse_sensitivities(str(tmp_path / "unit.raw"), 2)


# NGSPICE THROUGH SPICELIB
def run(tmp_path, deck):
    return mismatch.run_deck(deck, str(tmp_path), PDK_ROOT)


def test_spiceinit_holds_one_thread_and_the_kit_paths():
    text = mismatch.kit_spiceinit(PDK_ROOT)
    assert "set num_threads=1" in text.splitlines()
    assert "$PDK" not in text
    assert os.path.join(PDK_ROOT, "ihp-sg13g2", "libs.tech", "ngspice", "osdi", "psp103.osdi") in text


def test_run_gives_the_unit_sensitivities():
    sensitivities = mismatch.run_sensitivities(8.0, 8.0, 2, 2, 17.25e-6, 0.5, PDK_ROOT)
    assert len(sensitivities) == 4
    assert sensitivities[:2] == pytest.approx(sensitivities[2:], rel=1e-6)
    assert sensitivities[0] > 1.5 * sensitivities[1] > 0


def test_ngspice_error_raises(tmp_path):
    deck = mismatch.sensitivity_deck(8.0, 8.0, 2, 1, 17.25e-6, 0.5).replace("sg13_lv_nmos", "sg13_lv_nmoz", 1)
    with pytest.raises(RuntimeError, match="exited"):
        run(tmp_path, deck)


def test_ngspice_warning_raises(tmp_path):
    # ngspice skips an instance line it cannot read, warns and still exits 0 with a raw file
    deck = mismatch.sensitivity_deck(8.0, 8.0, 2, 1, 17.25e-6, 0.5).replace(".op", "Rbroken ref\n.op")
    with pytest.raises(RuntimeError, match="not a valid"):
        run(tmp_path, deck)


def test_run_without_analysis_raises(tmp_path):
    deck = mismatch.sensitivity_deck(8.0, 8.0, 2, 1, 17.25e-6, 0.5).replace(".op\n", "")
    with pytest.raises(RuntimeError, match="no raw file"):
        run(tmp_path, deck)


def test_raw_file_without_the_vector_raises(tmp_path):
    # ngspice drops a .save of a vector that does not exist without a word
    deck = mismatch.sensitivity_deck(8.0, 8.0, 2, 1, 17.25e-6, 0.5).replace(" i(vshift1)", " i(vnone)")
    raw = run(tmp_path, deck)
    with pytest.raises(ValueError, match=r"lacks i\(vshift1\)"):
        mismatch.parse_sensitivities(raw, 2)


def test_run_without_the_kit_raises(tmp_path):
    with pytest.raises(RuntimeError, match="spiceinit"):
        mismatch.run_sensitivities(8.0, 8.0, 2, 1, 17.25e-6, 0.5, str(tmp_path))


@pytest.mark.parametrize("series, segments", [(0, 2), (2, 0), (2.0, 2)])
def test_deck_refuses_bad_counts(series, segments):
    with pytest.raises(ValueError):
        mismatch.sensitivity_deck(8.0, 8.0, series, segments, 17.25e-6, 0.5)


# AGAINST THE DAC BENCH
# The bench figure is the mean over the dac_mismatch samples of the sample sigma of the units. Every
# test here fails when the report of the last `signoff run signoff/ctdsm.toml` is missing or garbled.
def bench_figure():
    try:
        return mismatch.read_bench_figure(REPORT)
    except ValueError as error:
        pytest.fail(f"{error}. The figure comes from a whole `signoff run signoff/ctdsm.toml` (make, or make test "
                    "when the report is missing).")


@pytest.fixture(scope="module")
def estimate():
    return estimate_of()


@pytest.fixture(scope="module")
def band():
    with open(LIMITS, "rb") as limits:
        rows = [row for row in tomllib.load(limits)["spec"] if row["name"] == "dac_mismatch"]
    assert len(rows) == 1, f"{LIMITS} holds {len(rows)} dac_mismatch rows"
    return ERRORS * mismatch.bench_error(DAC1["units"], rows[0]["samples"])


def test_estimate_matches_the_dac_bench(estimate, band):
    measured = bench_figure()
    expected = estimate["weighted_expected_pct"]
    assert mismatch.within(measured, expected, band), \
        f"dac bench {measured:.4g} % against the weighted estimate {expected:.4g} % (band {100 * band:.3g} %)"


def test_bench_is_nearer_the_weighted_estimate(estimate):
    measured = bench_figure()
    weighted, equal = estimate["weighted_expected_pct"], estimate["equal_expected_pct"]
    assert mismatch.nearer(measured, weighted, equal), \
        f"dac bench {measured:.4g} % against weighted {weighted:.4g} % and equal-weight {equal:.4g} %"


def test_bench_tells_weighted_from_equal_weight(estimate, band):
    # The equal-weight estimate must fall outside the band that the bench figure has to meet,
    # or else the bench comparison cannot reject it.
    weighted, equal = estimate["weighted_expected_pct"], estimate["equal_expected_pct"]
    assert not mismatch.within(equal, weighted, band), \
        f"equal-weight {equal:.4g} % lies {100 * abs(equal / weighted - 1):.3g} % from weighted {weighted:.4g} %, " \
        f"inside the band of {100 * band:.3g} %"
