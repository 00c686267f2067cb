import os
import subprocess
import sys
import tempfile
import tomllib

import pytest

from gabbro.characterise.array import read_subckt, run_segment
from gabbro.characterise.matched import (MIRROR_ROLES, PAIR_ROLES, error_pct, mirror_error_pct, offset_mv,
                                         pair_offset_mv, plain_sensitivity, read_mirror, read_pair, sides, unit_deck,
                                         wiring_levels)

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")

with open(os.path.join(ROOT, "signoff", "primitives.limits.toml"), "rb") as limits:
    SPEC = {row["name"]: row for row in tomllib.load(limits)["spec"]}
PAIR_LIMIT = (SPEC["pair_offset"]["min"], SPEC["pair_offset"]["max"])       # mV
MIRROR_LIMIT = (SPEC["mirror_error"]["min"], SPEC["mirror_error"]["max"])   # %


def pair_values(vid=0.0, residual=0.0, da=100.0, db=100.0, s=0.28):
    return {"da_ua": da, "db_ua": db, "s_v": s, "vid_mv": vid, "residual_mv": residual}


def mirror_values(key="nmos", out=None, inp=100.0, level=0.51):
    return {"in_ua": inp, "out_ua": out if out is not None else (400.0 if key == "nmos" else 100.0), "in_v": level}


def log_of(bias, cells, tight=None):
    """A bench log with the given bias lines and per-cell values, the tight pass equal unless given."""
    lines = [f"{name} = {value!r}" for name, value in bias.items()]
    for suffix, table in (("", cells), ("_tight", tight or cells)):
        for key, values in table.items():
            for quantity, value in values.items():
                lines.append(f"{key}_{quantity}{suffix} = {value!r}")
    return "\n".join(lines) + "\n"


def pair_log(small=None, large=None, tight=None):
    return log_of({"vcm": 0.7, "vdrain": 0.8}, {"small": small or pair_values(), "large": large or pair_values()},
                  tight)


def mirror_log(nmos=None, pmos=None, tight=None):
    return log_of({"supply": 1.2}, {"nmos": nmos or mirror_values("nmos"), "pmos": pmos or mirror_values("pmos")},
                  tight)


def without(prefix):
    return lambda text: "".join(line + "\n" for line in text.splitlines() if not line.startswith(prefix))


# PAIR LOG
def test_read_pair():
    bias, found = read_pair(pair_log(small=pair_values(vid=0.05, residual=1e-5, da=100.01, db=99.99)))
    assert bias == {"vcm": 0.7, "vdrain": 0.8}
    assert found[""]["small"] == pair_values(vid=0.05, residual=1e-5, da=100.01, db=99.99)
    assert found["_tight"]["large"] == pair_values()


@pytest.mark.parametrize("change", [
    lambda text: text.replace("small_db_ua = 100.0\n", ""),
    lambda text: text.replace("small_db_ua_tight = 100.0\n", ""),
    without("large_"),
    without("vcm"),
    lambda text: text + "small_db_ua = 100.0\n",
    lambda text: text + "vdrain = 0.8\n",
    lambda text: text + "medium_da_ua = 100.0\n",
    lambda text: text.replace("small_db_ua = 100.0", "small_dc_ua = 100.0"),
    lambda text: text.replace("small_db_ua = 100.0", "small_db_ua = abc"),
    lambda text: text.replace("small_db_ua = 100.0", "small_db_ua 100.0"),
    lambda text: text.replace("small_db_ua = 100.0", "small_db_ua = nan"),
    lambda text: text.replace("small_db_ua = 100.0", "small_db_ua = inf"),
    lambda text: "",
], ids=["missing", "missing tight", "no large cell", "no common mode", "duplicate", "duplicate bias",
        "unknown cell", "unknown net", "unparsed", "no equals", "nan", "inf", "empty"])
def test_garbled_or_missing_pair_log_fails(change):
    with pytest.raises(ValueError):
        read_pair(change(pair_log()))


@pytest.mark.parametrize("values,reason", [
    (pair_values(da=9.9), "dead"), (pair_values(db=0.0), "dead"), (pair_values(da=-1.0), "dead"),
    (pair_values(residual=1.1e-4), "converge"), (pair_values(residual=-0.01), "converge"),
    (pair_values(s=0.0), "rail"), (pair_values(s=0.04), "rail"), (pair_values(s=0.79), "rail"),
])
def test_dead_or_unsettled_pair_fails(values, reason):
    with pytest.raises(ValueError, match=reason):
        read_pair(pair_log(large=values))
    with pytest.raises(ValueError, match=reason):
        read_pair(pair_log(tight={"small": values, "large": pair_values()}))


# MIRROR LOG
def test_read_mirror():
    supply, found = read_mirror(mirror_log(pmos=mirror_values("pmos", out=100.1, level=0.5)))
    assert supply == 1.2
    assert found[""]["pmos"] == {"in_ua": 100.0, "out_ua": 100.1, "in_v": 0.5}
    assert found["_tight"]["nmos"] == mirror_values("nmos")


@pytest.mark.parametrize("change", [
    lambda text: text.replace("nmos_out_ua = 400.0\n", ""),
    lambda text: text.replace("nmos_out_ua_tight = 400.0\n", ""),
    without("pmos_"),
    without("supply"),
    lambda text: text + "nmos_out_ua = 400.0\n",
    lambda text: text + "supply = 1.2\n",
    lambda text: text + "cmos_in_ua = 100.0\n",
    lambda text: text.replace("nmos_out_ua = 400.0", "nmos_tap_ua = 400.0"),
    lambda text: text.replace("nmos_out_ua = 400.0", "nmos_out_ua = 4oo"),
    lambda text: text.replace("nmos_out_ua = 400.0", "nmos_out_ua 400.0"),
    lambda text: text.replace("nmos_out_ua = 400.0", "nmos_out_ua = nan"),
    lambda text: text.replace("nmos_out_ua = 400.0", "nmos_out_ua = -inf"),
    lambda text: "",
], ids=["missing", "missing tight", "no pmos cell", "no supply", "duplicate", "duplicate supply",
        "unknown cell", "unknown net", "unparsed", "no equals", "nan", "inf", "empty"])
def test_garbled_or_missing_mirror_log_fails(change):
    with pytest.raises(ValueError):
        read_mirror(change(mirror_log()))


@pytest.mark.parametrize("key,values,reason", [
    ("nmos", mirror_values("nmos", out=39.9), "dead"), ("pmos", mirror_values("pmos", out=9.9), "dead"),
    ("pmos", mirror_values("pmos", out=-100.0), "dead"), ("nmos", mirror_values("nmos", inp=9.0), "dead"),
    ("nmos", mirror_values("nmos", level=0.0), "rail"), ("pmos", mirror_values("pmos", level=1.16), "rail"),
])
def test_dead_mirror_fails(key, values, reason):
    with pytest.raises(ValueError, match=reason):
        read_mirror(mirror_log(**{key: values}))


# FIGURES
def test_offset_steps_past_the_residual():
    # 0.2 mV reached with A still 0.0001 mV's worth ahead, so the balance lies 0.0001 mV lower
    assert offset_mv(pair_values(vid=0.2, residual=1e-4)) == pytest.approx(0.1999, rel=1e-12)


def test_offset_just_past_the_limit():
    assert offset_mv(pair_values(vid=0.2001)) > PAIR_LIMIT[1]
    assert offset_mv(pair_values(vid=-0.2001)) < PAIR_LIMIT[0]
    assert PAIR_LIMIT[0] < offset_mv(pair_values(vid=0.1999)) < PAIR_LIMIT[1]
    assert PAIR_LIMIT[0] < offset_mv(pair_values(vid=-0.1999)) < PAIR_LIMIT[1]


def test_swapped_sides_flip_the_offset():
    values = pair_values(vid=0.15, residual=2e-5, da=100.002, db=99.998)
    swapped = pair_values(vid=-0.15, residual=-2e-5, da=99.998, db=100.002)
    assert offset_mv(values) == pytest.approx(0.14998, rel=1e-12)
    assert offset_mv(swapped) == pytest.approx(-offset_mv(values), rel=1e-12)


def test_error_just_past_the_limit():
    assert error_pct(mirror_values("nmos", out=400.0 * 1.002001), 4) == pytest.approx(0.2001, rel=1e-9)
    assert error_pct(mirror_values("nmos", out=400.0 * 1.002001), 4) > MIRROR_LIMIT[1]
    assert error_pct(mirror_values("pmos", out=100.0 * 0.997999), 1) < MIRROR_LIMIT[0]
    assert MIRROR_LIMIT[0] < error_pct(mirror_values("nmos", out=400.0 * 1.001999), 4) < MIRROR_LIMIT[1]
    assert MIRROR_LIMIT[0] < error_pct(mirror_values("pmos", out=100.0 * 0.998001), 1) < MIRROR_LIMIT[1]


def test_output_above_its_ratio_is_positive():
    assert error_pct(mirror_values("nmos", out=401.0), 4) == pytest.approx(0.25, rel=1e-9)
    assert error_pct(mirror_values("nmos", out=399.0), 4) == pytest.approx(-0.25, rel=1e-9)
    # against the drawn ratio, not against the input alone
    assert error_pct(mirror_values("nmos", out=100.0), 4) == pytest.approx(-75.0, rel=1e-9)


# HAND CALCULATION FROM THE WIRING
PAIR = """.subckt pair ga gb da db s vss
XA1 da__1 ga s__1 vss nmos w=1u l=0.5u
XA2 da__1 ga__1 s__3 vss__1 nmos w=3u l=0.5u
XB1 db gb__1 s__2 vss nmos w=4u l=0.5u
XD1 vss vss vss vss__1 nmos w=1u l=0.5u
R1 s s__1 40
R2 s s__2 5
R3 s s__3 10
R4 da da__1 20
R5 gb gb__1 100
R6 ga ga__1 100
R7 vss vss__1 7
.ends
"""
PAIR_SENSITIVITY = {"gate": 20.0, "drain": 0.5, "source": -22.5, "bulk": 2.0}
PAIR_CURRENTS = {"a": 100e-6, "b": 100e-6}


def swap_sides(text):
    return text.replace("ga", "gx").replace("gb", "ga").replace("gx", "gb").replace(
        "da", "dx").replace("db", "da").replace("dx", "db")


def test_pair_by_hand():
    # XA1 and XA2 share A's 100 uA as 25 and 75 uA by width, so s__1 rises 1 mV
    # (25 uA in 40 ohm) and s__3 0.75 mV (75 uA in 10 ohm); both drains sit 2 mV
    # down at da__1 (100 uA in 20 ohm). B's 100 uA raises s__2 0.5 mV. The gates
    # and bodies carry no current.
    levels = wiring_levels(PAIR, "pair", PAIR_ROLES, PAIR_CURRENTS)
    assert [volts["source"] for _, volts in levels["a"]] == pytest.approx([1e-3, 0.75e-3], rel=1e-9)
    assert [volts["drain"] for _, volts in levels["a"]] == pytest.approx([-2e-3, -2e-3], rel=1e-9)
    assert levels["b"][0][1] == pytest.approx({"gate": 0.0, "drain": 0.0, "source": 0.5e-3, "bulk": 0.0}, abs=1e-15)
    # e(XA1) = -22.5 * 1e-3 + 0.5 * -2e-3 = -0.0235, e(XA2) = -22.5 * 0.75e-3 - 0.001 = -0.017875,
    # e_a = (1 * -0.0235 + 3 * -0.017875) / 4 = -0.01928125, e_b = -22.5 * 0.5e-3 = -0.01125,
    # offset = (e_b - e_a) / 20 = 0.4015625 mV: A is the weaker side, so ga must sit higher.
    assert pair_offset_mv(levels, PAIR_SENSITIVITY) == pytest.approx(0.4015625, rel=1e-9)
    # Source pieces alone times (gm + gmb)/Id = 20 + 2: e_a = (-0.022 - 3 * 0.0165) / 4 = -0.017875
    # and e_b = -0.011, so 0.34375 mV.
    plain = wiring_levels(PAIR, "pair", PAIR_ROLES, PAIR_CURRENTS, nets={"s"})
    assert pair_offset_mv(plain, plain_sensitivity(PAIR_SENSITIVITY, body=True),
                          terminals=("source",)) == pytest.approx(0.34375, rel=1e-9)


def test_pair_swapped_by_hand():
    levels = wiring_levels(swap_sides(PAIR), "pair", PAIR_ROLES, PAIR_CURRENTS)
    assert pair_offset_mv(levels, PAIR_SENSITIVITY) == pytest.approx(-0.4015625, rel=1e-9)


def test_pair_widths_by_hand():
    # no wiring, B 1.5 times as wide: ln(1.5) / 20 = 20.273 mV
    text = ".subckt pair ga gb da db s vss\nXA da ga s vss nmos w=2u l=1u\nXB db gb s vss nmos w=3u l=1u\n.ends\n"
    levels = wiring_levels(text, "pair", PAIR_ROLES, PAIR_CURRENTS)
    assert pair_offset_mv(levels, PAIR_SENSITIVITY) == pytest.approx(1e3 * 0.4054651081081644 / 20, rel=1e-9)


MIRROR = """.subckt mirror in out vss
XA1 in__1 in__2 vss__1 vss nmos w=8u l=1u
XB1 out in__2 vss__2 vss nmos w=16u l=1u
XB2 out__1 in vss__2 vss nmos w=16u l=1u
XD1 vss vss vss vss nmos w=4u l=1u
R1 in in__1 50
R2 in__1 in__2 1000
R3 vss vss__1 10
R4 vss vss__2 2
R5 out out__1 3
.ends
"""
MIRROR_SENSITIVITY = {"gate": 10.0, "drain": 0.2, "source": -10.5, "bulk": 0.3}
MIRROR_CURRENTS = {"a": 100e-6, "b": 400e-6}


def test_nmos_mirror_by_hand():
    # The input's 100 uA takes in__1 and the gate piece in__2 5 mV down (50 ohm; none
    # flows in R2). vss__1 rises 1 mV (100 uA in 10 ohm), vss__2 0.8 mV (400 uA in
    # 2 ohm), out__1 falls 0.6 mV (XB2's 200 uA in 3 ohm).
    # e_a = 10 * -5e-3 + 0.2 * -5e-3 - 10.5 * 1e-3 = -0.0615
    # e(XB1) = 10 * -5e-3 - 10.5 * 0.8e-3 = -0.0584, e(XB2) = 0.2 * -0.6e-3 - 0.0084 = -0.00852
    # e_b = -0.03346, so the output is 2.804 % over four times the input.
    levels = wiring_levels(MIRROR, "mirror", MIRROR_ROLES["nmos"], MIRROR_CURRENTS)
    assert mirror_error_pct(levels, MIRROR_SENSITIVITY, 4) == pytest.approx(2.804, rel=1e-9)
    # A gate current of 1e-4 of the drain current in all 40 um takes 5e-4 from the diode.
    assert mirror_error_pct(levels, MIRROR_SENSITIVITY, 4, gate_leak=1e-4) == \
        pytest.approx(100 * (1.02804 / 1.0005 - 1), rel=1e-9)
    # Source pieces alone times gm/Id = 10: e_a = -0.01, e_b = -0.008.
    plain = wiring_levels(MIRROR, "mirror", MIRROR_ROLES["nmos"], MIRROR_CURRENTS, nets={"vss"})
    assert mirror_error_pct(plain, plain_sensitivity(MIRROR_SENSITIVITY, body=False), 4,
                            terminals=("source",)) == pytest.approx(0.2, rel=1e-9)
    # The drawn ratio counts: read as 1:2, the same cell is 100 % over.
    assert mirror_error_pct(levels, MIRROR_SENSITIVITY, 2) == pytest.approx(100 * (2 * 1.02804 - 1), rel=1e-9)


PMOS_MIRROR = """.subckt mirror in out vdd
XA1 in__1 in__1 vdd__1 vdd pmos w=10u l=1u
XB1 out in vdd__2 vdd pmos w=10u l=1u
XD1 vdd vdd vdd vdd pmos w=5u l=1u
R1 in in__1 20
R2 vdd vdd__1 10
R3 vdd vdd__2 30
.ends
"""


def test_pmos_mirror_by_hand():
    # The diode's 100 uA leaves its drain into in, so in__1 sits 2 mV up; the sources
    # draw from vdd, so vdd__1 sits 1 mV and vdd__2 3 mV down. A PMOS unit's
    # d(ln |Id|)/dV has the other sign: gate -10, drain -0.2, source 10.5.
    # e_a = -10 * 2e-3 - 0.2 * 2e-3 + 10.5 * -1e-3 = -0.0309, e_b = 10.5 * -3e-3 = -0.0315,
    # so the output is 0.06 % short.
    sensitivity = {"gate": -10.0, "drain": -0.2, "source": 10.5, "bulk": -0.3}
    levels = wiring_levels(PMOS_MIRROR, "mirror", MIRROR_ROLES["pmos"], {"a": 100e-6, "b": 100e-6})
    assert levels["a"][0][1] == pytest.approx({"gate": 2e-3, "drain": 2e-3, "source": -1e-3, "bulk": 0.0}, abs=1e-15)
    assert mirror_error_pct(levels, sensitivity, 1) == pytest.approx(-0.06, rel=1e-9)


@pytest.mark.parametrize("change", [
    lambda text: text.replace(".ends", "XC da gb s vss nmos w=1u l=1u\n.ends"),
    lambda text: text.replace(".ends", "XC da ga vss vss nmos w=1u l=1u\n.ends"),
    lambda text: text.replace(".ends", "XC da ga s s nmos w=1u l=1u\n.ends"),
    lambda text: text.replace("XB1 db gb__1 s__2 vss", "XB1 db gb__1 s__9 vss"),
    lambda text: text.replace("R2 s s__2 5", "R2 s__1 s__2 5\nR8 s__2 s__9 5").replace("R1 s s__1", "R1 s__9 s__1"),
    lambda text: text.replace("XB1 db gb__1 s__2 vss nmos w=4u", "XB1 db gb__1 s__2 vss nmos l=4u"),
    lambda text: text.replace("XB1", "*XB1"),
    lambda text: text.replace(".subckt pair", ".subckt other"),
], ids=["gate on the other side", "source off the tail", "body off the rail", "piece without wiring",
        "floating pieces", "no width", "empty side", "no subcircuit"])
def test_unreadable_wiring_fails(change):
    with pytest.raises(ValueError):
        wiring_levels(change(PAIR), "pair", PAIR_ROLES, PAIR_CURRENTS)


def test_dummies_are_left_out():
    _, devices, _ = read_subckt(PAIR, "pair")
    found = sides(devices, PAIR_ROLES)
    assert {side: [d["name"] for d in members] for side, members in found.items()} == {"a": ["XA1", "XA2"],
                                                                                        "b": ["XB1"]}


# UNIT DECK
def test_unit_deck_signs():
    nmos = {"name": "XA1", "model": "sg13_lv_nmos", "params": ["w=10u", "l=0.5u", "ng=4"]}
    pmos = {"name": "XA1", "model": "sg13_lv_pmos", "params": ["w=10u", "l=1u", "ng=2"]}
    bias = {"gate": 0.7, "drain": 0.8, "source": 0.28, "bulk": 0.0}
    deck = unit_deck([".temp 27"], nmos, bias)
    assert "let current = -i(vd)" in deck and "Vs s 0 0.28" in deck and "dc vs 0.279 0.281" in deck
    deck = unit_deck([".temp 27"], pmos, bias)
    assert "let current = i(vd)" in deck and "let gate_leak = i(vg) / current" in deck


def test_pmos_unit_on_the_kit():
    # a PMOS unit of the pmos mirror at about its tt operating point
    header = [f".lib {PDK_ROOT}/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt", ".temp 27"]
    pmos = {"name": "XA1", "model": "sg13_lv_pmos", "params": ["w=10u", "l=1u", "ng=2"]}
    bias = {"gate": 0.5, "drain": 0.5, "source": 1.2, "bulk": 1.2}
    with tempfile.TemporaryDirectory() as scratch:
        result = run_segment(unit_deck(header, pmos, bias), scratch)
    assert 30e-6 < result["current"] < 70e-6
    sensitivity = result["sensitivity"]
    assert sensitivity["gate"] < -1 and sensitivity["source"] > 1 and sensitivity["drain"] < 0


# POST STEPS
def post(tmp_path, bench, text):
    if text is not None:
        (tmp_path / "run.log").write_text(text)
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    return subprocess.run([sys.executable, f"benches/{bench}.py"], cwd=ROOT, env=env, capture_output=True, text=True)


def printed(result, name):
    return [float(line.split("=")[1]) for line in result.stdout.splitlines() if line.startswith(f"{name} =")]


@pytest.mark.parametrize("small,large", [(0.2001, -0.05), (-0.05, 0.2001)])
def test_pair_post_step_prints_each_cell(tmp_path, small, large):
    result = post(tmp_path, "pair", pair_log(small=pair_values(vid=small), large=pair_values(vid=large)))
    assert result.returncode == 0, result.stderr
    assert printed(result, "offset_mv") == [pytest.approx(small, abs=1e-6), pytest.approx(large, abs=1e-6)]
    assert printed(result, "offset_shift_mv") == [0.0, 0.0]


@pytest.mark.parametrize("nmos,pmos", [(0.2001, -0.1), (-0.1, 0.2001)])
def test_mirror_post_step_prints_each_cell(tmp_path, nmos, pmos):
    text = mirror_log(nmos=mirror_values("nmos", out=400 * (1 + nmos / 100)),
                      pmos=mirror_values("pmos", out=100 * (1 + pmos / 100)))
    result = post(tmp_path, "mirror", text)
    assert result.returncode == 0, result.stderr
    assert printed(result, "error_pct") == [pytest.approx(nmos, abs=1e-6), pytest.approx(pmos, abs=1e-6)]


def test_post_steps_print_the_shift_between_passes(tmp_path):
    cells = {"small": pair_values(vid=0.1), "large": pair_values()}
    tight = {"small": pair_values(vid=0.10003), "large": pair_values()}
    result = post(tmp_path, "pair", pair_log(**cells, tight=tight))
    assert printed(result, "offset_shift_mv") == [pytest.approx(3e-5, rel=1e-2), 0.0]


@pytest.mark.parametrize("bench,text", [
    ("pair", None), ("pair", ""), ("pair", pair_log(large=pair_values(db=0.0))),
    ("pair", pair_log().replace("small_s_v = 0.28\n", "")),
    ("mirror", None), ("mirror", mirror_log(nmos=mirror_values("nmos", level=1.2))),
    ("mirror", mirror_log() + "nmos_in_v = 0.5\n"),
])
def test_post_step_fails_loudly(tmp_path, bench, text):
    result = post(tmp_path, bench, text)
    assert result.returncode != 0
    assert "offset_mv" not in result.stdout and "error_pct" not in result.stdout
