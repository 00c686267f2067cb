import math
import os

import numpy as np
import pytest

from gabbro.characterise import estimates
from gabbro.characterise.post import spice_number

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DECKS = os.path.join(ROOT, "benches", "estimates")

RUN = """
Circuit: * stage 1 input pair, dc transfer and distortion
Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
 Reference value :  1.00032e-06
No. of Data Rows : 1
rdeg_ohm = 1.198040e+03
tail_gate_v         =  3.668964e-01
onoise_n.xlp.nsg13_lv_pmos = 1.133458e-11
Note: Simulation executed from .control section
"""


def sine(amplitude, periods, points):
    return amplitude * np.sin(2 * np.pi * periods * np.arange(points) / points)


# FIGURE LINES
def test_reads_figure_lines():
    figures = estimates.parse_figures(RUN)
    assert figures == {"rdeg_ohm": 1198.04, "tail_gate_v": 0.3668964, "onoise_n.xlp.nsg13_lv_pmos": 1.133458e-11}


def test_missing_figure_raises():
    figures = estimates.parse_figures(RUN)
    assert estimates.require(figures, ["rdeg_ohm"]) == {"rdeg_ohm": 1198.04}
    with pytest.raises(KeyError, match="vgs_v"):
        estimates.require(figures, ["rdeg_ohm", "vgs_v"])


@pytest.mark.parametrize("line", [
    "rdeg_ohm = 1.19.8e+03",
    "rdeg_ohm = 1.2k",
    "rdeg_ohm = ",
    "rdeg_ohm = nan",
    "rdeg_ohm = -nan",
    "rdeg_ohm = inf",
    "rdeg_ohm = 1.0 2.0",
])
def test_garbled_figure_raises(line):
    with pytest.raises(ValueError):
        estimates.parse_figures(RUN + line + "\n")


def test_repeated_figure_raises():
    with pytest.raises(ValueError, match="twice"):
        estimates.parse_figures(RUN + "rdeg_ohm = 1.2e3\n")


@pytest.mark.parametrize("line", [
    "Error: no such vector idiff",
    "PPerror: syntax error in line segment",
    "doAnalyses: TRAN:  Timestep too small; time = 3.4e-06, timestep = 6.25e-22: trouble with node \"vdn#branch\"",
    "tran simulation(s) aborted",
    "Warning from checkvalid: vector i(vdn) is not available or has zero length.",
    "ERROR: fatal error in ngspice, exit(1)",
])
def test_ngspice_error_raises(line):
    estimates.check_run(RUN)
    with pytest.raises(RuntimeError):
        estimates.check_run(RUN + line + "\n")


def test_ngspice_exit_status_raises():
    with pytest.raises(RuntimeError, match="exited"):
        estimates.check_run(RUN, returncode=1)


# DATA FILES
def test_reads_columns():
    data = estimates.read_columns(" 1.0e-06  2.5e-04 \n 2.0e-06 -2.5e-04 \n")
    assert data.shape == (2, 2)
    assert data[1, 1] == -2.5e-4


@pytest.mark.parametrize("text", ["1.0 2.0\n3.0 x\n", "1.0 2.0\n3.0\n", "1.0 nan\n", ""])
def test_garbled_columns_raise(text):
    with pytest.raises(ValueError):
        estimates.read_columns(text)


def test_spice_numbers():
    assert spice_number("320u") == pytest.approx(320e-6)
    assert spice_number("0.6m") == pytest.approx(0.6e-3)
    assert spice_number("1meg") == pytest.approx(1e6)
    assert spice_number("1MEG") == pytest.approx(1e6)
    assert spice_number("0.1414") == pytest.approx(0.1414)
    assert spice_number("2.5e-3") == pytest.approx(2.5e-3)
    assert spice_number("-4.7k") == pytest.approx(-4.7e3)


@pytest.mark.parametrize("text", ["1.2.3u", "", "u", "1uF", "nan", "inf", "1e", "1 u"])
def test_garbled_spice_numbers_fail(text):
    with pytest.raises(ValueError):
        spice_number(text)


def test_decks_share_the_stage_sizes():
    with open(os.path.join(DECKS, "gm1.sp")) as text:
        gm1 = estimates.deck_parameters(text.read())
    with open(os.path.join(DECKS, "noise.sp")) as text:
        noise = estimates.deck_parameters(text.read())
    shared = ["vcm", "tail_current", "w_pair", "l_pair", "ng_pair", "w_deg", "l_deg"]
    assert {name: gm1[name] for name in shared} == {name: noise[name] for name in shared}
    assert gm1["amplitude"] == pytest.approx(0.2 / math.sqrt(2), rel=1e-3)


# TRANSFER FIT
def test_fit_returns_known_cubic():
    x = np.linspace(-0.2, 0.2, 201)
    y = 1.27e-3 * x - 3.5e-5 * x ** 3
    coefficients = estimates.fit_odd(x, y, order=5)
    assert coefficients[1] == pytest.approx(1.27e-3, rel=1e-9)
    assert coefficients[3] == pytest.approx(-3.5e-5, rel=1e-7)
    assert abs(coefficients[5]) < 1e-12


def test_fit_returns_known_quintic_under_noise():
    rng = np.random.default_rng(7)
    x = np.linspace(-0.2, 0.2, 201)
    y = 1.2e-3 * x - 2e-5 * x ** 3 - 3e-5 * x ** 5 + rng.normal(0, 1e-12, x.size)
    coefficients = estimates.fit_odd(x, y, order=5)
    assert coefficients[1] == pytest.approx(1.2e-3, rel=1e-6)
    assert coefficients[3] == pytest.approx(-2e-5, rel=1e-2)


@pytest.mark.parametrize("a5", [0.0, -3e-5])
def test_hd3_formula_against_fft(a5):
    a1, a3, amplitude, periods, points = 1.27e-3, -3.5e-5, 0.1414, 16, 16384
    x = sine(amplitude, periods, points)
    y = a1 * x + a3 * x ** 3 + a5 * x ** 5
    spectrum = np.abs(np.fft.rfft(y))
    expected = 20 * math.log10(spectrum[3 * periods] / spectrum[periods])
    assert estimates.hd3_from_coefficients({1: a1, 3: a3, 5: a5}, amplitude) == pytest.approx(expected, abs=1e-6)
    assert estimates.harmonic_db(y, periods, 3) == pytest.approx(expected, abs=1e-9)


def test_hd3_formula_matches_the_textbook_cubic():
    a1, a3, amplitude = 1.0, -0.02, 0.1414
    textbook = abs(a3) * amplitude ** 2 / (4 * abs(a1 + 0.75 * a3 * amplitude ** 2))
    assert estimates.hd3_from_coefficients({1: a1, 3: a3}, amplitude) == pytest.approx(20 * math.log10(textbook))


def test_hd3_formula_refuses_a_pure_line():
    with pytest.raises(ValueError):
        estimates.hd3_from_coefficients({1: 1e-3, 3: 0.0, 5: 0.0}, 0.1414)


def test_coherent_record_picks_whole_periods():
    step = 1e-6 / 1024
    times = 1e-6 + step * np.arange(16 * 1024 + 1)
    values = np.arange(times.size, dtype=float)
    record = estimates.coherent_record(times, values, 1e-6, 16, 1e6)
    assert record.size == 16 * 1024
    assert record[0] == 0 and record[-1] == 16 * 1024 - 1
    with pytest.raises(ValueError):
        estimates.coherent_record(times[:1000], values[:1000], 1e-6, 16, 1e6)
    uneven = times.copy()
    uneven[5] += step / 3
    with pytest.raises(ValueError):
        estimates.coherent_record(uneven, values, 1e-6, 16, 1e6)


# NOISE
def test_required_density():
    assert estimates.required_density(0.1414, 68, 10e6) == pytest.approx(12.6e-9, rel=2e-3)


def noise_figures():
    return {"onoise_spectrum": math.sqrt(3.0 ** 2 + 4.0 ** 2) * 1e-12, "inoise_spectrum": 5e-12 / 1.25e-3,
            "a": 3e-12, "b": 4e-12, "a_flicker": 1.8e-12}


def test_noise_breakdown():
    result = estimates.noise_breakdown(noise_figures(), "onoise_spectrum", "inoise_spectrum",
                                       {"first": ["a"], "second": ["b"]}, {"first": ["a_flicker"]})
    assert result["gain_s"] == pytest.approx(1.25e-3)
    assert result["groups"]["first"]["input_density"] == pytest.approx(3e-12 / 1.25e-3)
    assert result["groups"]["first"]["input_thermal_density"] == pytest.approx(2.4e-12 / 1.25e-3)
    assert result["groups"]["second"]["input_thermal_density"] == pytest.approx(4e-12 / 1.25e-3)
    assert result["input_thermal_density"] == pytest.approx(math.sqrt(25 - 1.8 ** 2) * 1e-12 / 1.25e-3)


def test_noise_breakdown_raises_on_missing_or_unaccounted_noise():
    with pytest.raises(KeyError):
        estimates.noise_breakdown(noise_figures(), "onoise_spectrum", "inoise_spectrum",
                                  {"first": ["a"], "second": ["c"]}, {})
    with pytest.raises(KeyError):
        estimates.noise_breakdown(noise_figures(), "onoise_spectrum", "inoise_spectrum",
                                  {"first": ["a"], "second": ["b"]}, {"first": ["b_flicker"]})
    with pytest.raises(ValueError, match="account"):
        estimates.noise_breakdown(noise_figures(), "onoise_spectrum", "inoise_spectrum", {"first": ["a"]}, {})


# PASSIVES
def test_slope_drops_the_ends():
    assert estimates.slope(140 + 50 * 254, 140 + 100 * 254, 50, 100) == pytest.approx(254)
    with pytest.raises(ValueError):
        estimates.slope(2.0, 1.0, 50, 100)
    with pytest.raises(ValueError):
        estimates.slope(1.0, 2.0, 100, 50)


# EXTREMES
@pytest.mark.parametrize("values", [{"tt": 1.27, "ss_hot": 1.10}, {"ss_hot": 1.10, "tt": 1.27}])
def test_extreme_in_both_orders(values):
    assert estimates.extreme(values, greatest=True) == ("tt", 1.27)
    assert estimates.extreme(values, greatest=False) == ("ss_hot", 1.10)


def test_extreme_of_negative_levels_in_both_orders():
    for values in ({"tt": -77.0, "ss_fastrc": -73.3}, {"ss_fastrc": -73.3, "tt": -77.0}):
        assert estimates.extreme(values, greatest=True) == ("ss_fastrc", -73.3)
        assert estimates.extreme(values, greatest=False) == ("tt", -77.0)


def test_extreme_refuses_empty_or_nan():
    with pytest.raises(ValueError):
        estimates.extreme({})
    with pytest.raises(ValueError):
        estimates.extreme({"tt": 1.0, "ss_hot": float("nan")})
