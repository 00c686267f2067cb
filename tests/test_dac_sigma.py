import math
import os
import subprocess
import sys

import pytest

from gabbro.characterise.dac import read_unit_currents, unit_sigma_pct

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def log_of(currents):
    return "\n".join(f"dac unit {k} current {value:.6E}" for k, value in enumerate(currents)) + "\n"


# SIGMA OF KNOWN CURRENTS
def test_sigma_of_known_currents():
    currents = [1e-6, 2e-6, 3e-6, 4e-6, 5e-6, 6e-6, 7e-6, 8e-6]
    # mean 4.5 uA, sum of squared deviations 42 uA^2 over 7, so sigma = sqrt(6) uA
    assert unit_sigma_pct(currents) == pytest.approx(100 * math.sqrt(6) / 4.5, rel=1e-12)


def test_sigma_uses_n_minus_one():
    assert unit_sigma_pct([1.0, 3.0]) == pytest.approx(100 * math.sqrt(2) / 2, rel=1e-12)


def test_sigma_same_in_both_orders():
    currents = [17.2e-6, 17.31e-6, 17.25e-6, 17.19e-6, 17.4e-6, 17.22e-6, 17.28e-6, 17.1e-6]
    assert unit_sigma_pct(currents) == unit_sigma_pct(list(reversed(currents)))


def test_one_doubled_unit():
    currents = [17.25e-6] * 7 + [34.5e-6]
    # mean 9/8 I, deviations -1/8 I (7 times) and 7/8 I, variance (7/64 + 49/64) I^2 / 7 = I^2 / 8
    assert unit_sigma_pct(currents) == pytest.approx(100 * math.sqrt(1 / 8) / (9 / 8), rel=1e-12)


def test_sigma_of_the_smallest_currents():
    assert unit_sigma_pct([1e-300, 3e-300]) == pytest.approx(100 * math.sqrt(2) / 2, rel=1e-12)


@pytest.mark.parametrize("currents", [[], [1e-6], [1e-6, -1e-6], [1e-6, float("nan")], [0.0, 1e-6], [1e-6, -1e-300],
                                      [1e-6, float("inf")], [float("inf"), 1e-6]])
def test_sigma_refuses_bad_currents(currents):
    with pytest.raises(ValueError):
        unit_sigma_pct(currents)


# LOG PARSING
def test_read_at_the_limits():
    currents = [1e-300] + [17e-6] * 7
    assert read_unit_currents(log_of(currents)) == currents
    assert read_unit_currents(log_of([17e-6] * 2), units=2) == [17e-6] * 2


def test_read_in_unit_order():
    currents = [17.0e-6 + k * 1e-8 for k in range(8)]
    lines = log_of(currents).splitlines()
    text = "\n".join(reversed(lines)) + "\nibias_v = 0.62\n"
    assert read_unit_currents(text) == pytest.approx(currents, rel=1e-6)


@pytest.mark.parametrize("broken", [
    "",                                                      # no unit at all
    log_of([17e-6] * 7),                                     # unit 7 missing
    log_of([17e-6] * 8) + "dac unit 3 current 1.7E-05\n",    # unit 3 twice
    log_of([17e-6] * 8).replace("current 1.700000E-05\n", "current nan\n", 1),
    log_of([17e-6] * 8).replace("current 1.700000E-05\n", "current -1.7E-05\n", 1),
    log_of([17e-6] * 8).replace("current 1.700000E-05\n", "current 1.7E-0x\n", 1),
    log_of([17e-6] * 8).replace("dac unit 2 current", "dac unit two current", 1),
    log_of([17e-6] * 8).replace("dac unit 5 current 1.700000E-05", "dac unit 5 current", 1),
    log_of([17e-6] * 8) + "dac unit 8 current 1.7E-05\n",    # a ninth unit
    log_of([17e-6] * 8) + "dac unit -1 current 1.7E-05\n",   # an index below the first
    log_of([17e-6] * 8).replace("current 1.700000E-05\n", "current 0\n", 1),
    log_of([17e-6] * 8).replace("current 1.700000E-05\n", "current -1e-300\n", 1),
    log_of([17e-6] * 8).replace("current 1.700000E-05\n", "current inf\n", 1),
    log_of([17e-6] * 8).replace("dac unit 4 current 1.700000E-05", "dac unit 4.0 current 1.700000E-05", 1),
])
def test_read_refuses_garbled_logs(broken):
    with pytest.raises(ValueError):
        read_unit_currents(broken)


# POST STEP
def run_post(folder, env_extra=None):
    env = {k: v for k, v in os.environ.items() if k != "SIGNOFF_DIR"}
    if folder is not None:
        env["SIGNOFF_DIR"] = str(folder)
    return subprocess.run([sys.executable, "benches/dac_sigma.py"], cwd=ROOT, env=env, capture_output=True, text=True)


def test_post_prints_the_figure(tmp_path):
    currents = [1e-6, 2e-6, 3e-6, 4e-6, 5e-6, 6e-6, 7e-6, 8e-6]
    (tmp_path / "run.log").write_text(log_of(currents))
    result = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(figures["unit_sigma_pct"]) == pytest.approx(100 * math.sqrt(6) / 4.5, rel=1e-5)
    assert float(figures["unit_mean_ua"]) == pytest.approx(4.5, rel=1e-5)


def test_post_fails_without_log(tmp_path):
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "unit_sigma_pct" not in result.stdout


def test_post_fails_on_garbled_log(tmp_path):
    (tmp_path / "run.log").write_text(log_of([17e-6] * 7))
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "unit_sigma_pct" not in result.stdout


def test_post_fails_on_a_missing_folder(tmp_path):
    result = run_post(tmp_path / "missing")
    assert result.returncode != 0
    assert "unit_sigma_pct" not in result.stdout


def test_post_fails_without_folder():
    result = run_post(None)
    assert result.returncode != 0
