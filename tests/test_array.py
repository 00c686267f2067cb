import os
import subprocess
import sys

import pytest

from gabbro.characterise.array import figure, predict, read_subckt, read_units, spread_pct, wiring_drops

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
LIMIT = 0.1    # array_spread, %

NETS = {"mirror": ("vb", "o1", "o2"), "small": ("o1", "o2")}


def log_of(small=(20.0, 20.0), mirror=(20.0, 20.0, 20.0), tight=None):
    """A bench log with the given unit currents (uA), the tight pass equal unless given."""
    lines = ["mirror_vb = 7.108648577531e-01", "small_vb = 5.977992641023e-01"]
    values = {"small": small, "mirror": mirror}
    for suffix, table in (("", values), ("_tight", tight or values)):
        for key, nets in NETS.items():
            for net, value in zip(nets, table[key]):
                lines.append(f"{key}_{net}_unit_ua{suffix} = {value!r}")
    return "\n".join(lines) + "\n"


# SPREAD
def test_spread_of_known_currents():
    # mean 20, largest less smallest 0.03
    assert spread_pct([20.0, 19.99, 20.02, 19.99]) == pytest.approx(100 * 0.03 / 20.0, rel=1e-9)


@pytest.mark.parametrize("order", [(19.99, 20.01), (20.01, 19.99)])
def test_largest_and_smallest_in_either_order(order):
    assert spread_pct(order) == pytest.approx(100 * 0.02 / 20.0, rel=1e-9)


@pytest.mark.parametrize("currents", [[20.0, 20.001, 19.9995], [19.9995, 20.0, 20.001], [20.001, 19.9995, 20.0]])
def test_three_units_in_every_order(currents):
    assert spread_pct(currents) == pytest.approx(100 * 0.0015 / (sum(currents) / 3), rel=1e-9)


def test_just_past_the_limit():
    # 0.1001 % of the mean apart
    low = 20.0
    high = low * (1 + 0.001001 / (1 - 0.001001 / 2))
    assert spread_pct([low, high]) == pytest.approx(0.1001, rel=1e-9)
    assert spread_pct([low, high]) > LIMIT
    assert spread_pct([low, low * 1.0009]) < LIMIT


@pytest.mark.parametrize("currents", [[], [20.0], [20.0, 0.0], [20.0, -1.0], [20.0, float("nan")],
                                      [float("inf"), 20.0]])
def test_spread_refuses_bad_currents(currents):
    with pytest.raises(ValueError):
        spread_pct(currents)


# LOG
def test_read_every_net():
    units = read_units(log_of(small=(19.99, 20.01), mirror=(20.0, 20.002, 20.001)))
    assert units[""]["small"] == {"o1": 19.99, "o2": 20.01}
    assert units["_tight"]["mirror"] == {"vb": 20.0, "o1": 20.002, "o2": 20.001}


@pytest.mark.parametrize("change", [
    lambda text: text.replace("small_o2_unit_ua = 20.0\n", ""),
    lambda text: text.replace("small_o2_unit_ua_tight = 20.0\n", ""),
    lambda text: text + "small_o2_unit_ua = 20.0\n",
    lambda text: text.replace("mirror_o1_unit_ua = 20.0", "mirror_o1_unit_ua = abc"),
    lambda text: text.replace("mirror_o1_unit_ua = 20.0", "mirror_o1_unit_ua = nan"),
    lambda text: text.replace("mirror_o1_unit_ua = 20.0", "mirror_o1_unit_ua = inf"),
    lambda text: text.replace("mirror_o1_unit_ua = 20.0", "mirror_o1_unit_ua 20.0"),
    lambda text: text.replace("mirror_o1_unit_ua = 20.0", "mirror_o3_unit_ua = 20.0"),
    lambda text: text + "large_o1_unit_ua = 20.0\n",
    lambda text: "".join(line + "\n" for line in text.splitlines() if not line.startswith("mirror_")),
    lambda text: "".join(line + "\n" for line in text.splitlines() if not line.startswith("small_")),
    lambda text: "",
], ids=["missing", "missing tight", "duplicate", "unparsed", "nan", "inf", "no equals", "unknown net",
        "unknown cell", "no mirror cell", "no small cell", "empty"])
def test_garbled_or_missing_input_fails(change):
    with pytest.raises(ValueError):
        read_units(change(log_of()))


@pytest.mark.parametrize("mirror", [(20.0, 0.0, 20.0), (20.0, 20.0, -0.1), (20.0, 1.9, 20.0)])
def test_dead_unit_fails(mirror):
    with pytest.raises(ValueError, match="dead"):
        read_units(log_of(mirror=mirror))


def test_figure_must_be_printed_once():
    assert figure("a = 1\nb = 2\n", "b") == 2
    for text in ("a = 1\n", "b = 1\nb = 2\n", "b = x\n"):
        with pytest.raises(ValueError):
            figure(text, "b")


# HAND CALCULATION FROM THE WIRING
LADDER = """.subckt ladder vb o1 o2 vss
XA2 o1 vb a vss__1 nmos w=1u l=1u
XA1 a vb vss__1 vss__1 nmos w=1u l=1u
XB1 o2 vb vss__2 vss__2 nmos w=1u l=1u
XD vss vss vss vss nmos w=1u l=1u
R1 vss vss__1 10
R2 vss__1 vss__2 10
.ends
"""


def test_ladder_by_hand():
    # 2 mA through R1 and 1 mA through R2, so the sources sit at 20 mV and 30 mV
    found = wiring_drops(LADDER, "ladder", 1e-3)
    assert sorted((s["net"], len(s["devices"])) for s in found) == [("o1", 2), ("o2", 1)]
    assert {s["net"]: s["source"] for s in found} == pytest.approx({"o1": 0.02, "o2": 0.03}, rel=1e-9)
    sensitivity = {"gate": 5.0, "drain": 0.0, "source": -5.0, "bulk": 0.0}
    # 10 % and 15 % lost, the servo takes back the mean of 12.5 %
    nets, spread = predict(found, sensitivity)
    assert nets == pytest.approx({"o1": 2.5, "o2": -2.5}, rel=1e-9)
    assert spread == pytest.approx(5.0, rel=1e-9)
    # a diode on o1 holds its own segment
    nets, spread = predict(found, sensitivity, reference="o1", gate_leak=1e-3)
    assert nets == pytest.approx({"o1": 0.0, "o2": -5.0 - 0.2}, rel=1e-9)


# A resistor value takes SPICE's scale letters (Magic writes a substrate tie as 1m).
def test_resistor_values_take_scale_letters():
    text = LADDER.replace("R2 vss__1 vss__2 10", "R2 vss__1 vss__2 10m")
    _, _, resistors = read_subckt(text, "ladder")
    assert resistors == [("vss", "vss__1", 10.0), ("vss__1", "vss__2", pytest.approx(0.01))]


@pytest.mark.parametrize("value", ["ten", "0", "-5", "nan", "10ohm"])
def test_garbled_resistor_fails(value):
    with pytest.raises(ValueError, match="R2"):
        read_subckt(LADDER.replace("R2 vss__1 vss__2 10", f"R2 vss__1 vss__2 {value}"), "ladder")


# POST STEP
def post(tmp_path, text):
    if text is not None:
        (tmp_path / "run.log").write_text(text)
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    return subprocess.run([sys.executable, "benches/array.py"], cwd=ROOT, env=env, capture_output=True, text=True)


def test_post_step_prints_each_cell(tmp_path):
    low = 20.0
    high = low * (1 + 0.001001 / (1 - 0.001001 / 2))
    result = post(tmp_path, log_of(small=(high, low), mirror=(20.0, 20.0, 20.0)))
    assert result.returncode == 0, result.stderr
    spreads = [float(line.split("=")[1]) for line in result.stdout.splitlines() if line.startswith("spread_pct =")]
    assert spreads == [pytest.approx(0.1001, rel=1e-5), 0.0]


@pytest.mark.parametrize("text", [None, "", "small_o1_unit_ua = 20.0\n", log_of(small=(20.0, 0.0))])
def test_post_step_fails_loudly(tmp_path, text):
    result = post(tmp_path, text)
    assert result.returncode != 0
    assert "spread_pct" not in result.stdout
