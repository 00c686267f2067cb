import math
import os
import re
import subprocess

import pytest

from gabbro.characterise import dac_charge
from gabbro.characterise.dac_charge import BITS, PLACES, evaluate, read_log

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
UNIT = 42.3e-6
PERIOD = 3.125e-9


# SYNTHETIC LOGS

def period_charges(unit_charge, error, delay=0.0, others=7):
    """Differential charge of each measured period for one toggling unit and `others` units on outn.

    A unit on outp adds unit_charge, on outn takes it away. delay moves the
    part of a period's charge that follows an edge into the next period, and
    error is added at every edge.
    """
    values = []
    for k in range(1, len(BITS)):
        old, new = BITS[k - 1], BITS[k]
        level = lambda bit: unit_charge if bit else -unit_charge  # noqa: E731
        q = delay * level(old) + (1 - delay) * level(new) - others * unit_charge
        if old != new:
            q += error
        values.append(q)
    return values


def synthetic_log(errors=None, units=8, unit_charge=UNIT * PERIOD, drop=None, extra=""):
    errors = errors or {}
    lines = [f"setup iunit={UNIT} period={PERIOD}"]
    for place in PLACES:
        lines.append(f"cap unit=0 low={place} segment0=3e-14 segment1=3e-14")
        lines.append(f"node unit=0 low={place} segment0=0.420 0.413 segment1=0.420 0.413")
        for unit in range(units):
            charge = unit_charge(unit) if callable(unit_charge) else unit_charge
            for k, q in enumerate(period_charges(charge, errors.get(unit, 0.0), delay=0.02), start=1):
                line = f"charge unit={unit} low={place} period={k} q={q:.9e}"
                if line != drop:
                    lines.append(line)
    return "\n".join(lines) + "\n" + extra


def test_charge_per_transition_against_a_hand_figure():
    # 0.5 fC at each edge of unit 3 is 0.378 % of 42.3 uA over 3.125 ns
    rows, _ = evaluate(read_log(synthetic_log({3: 0.5e-15})))
    for row in rows:
        expected = 100 * 0.5e-15 / (UNIT * PERIOD) if row["unit"] == 3 else 0.0
        assert row["charge_pct"] == pytest.approx(expected, abs=1e-6)
        assert row["unit_fc"] == pytest.approx(UNIT * PERIOD * 1e15, rel=1e-9)


def test_sign_of_the_charge_is_kept():
    rows, _ = evaluate(read_log(synthetic_log({2: -0.3e-15})))
    assert min(r["charge_pct"] for r in rows) == pytest.approx(-100 * 0.3e-15 / (UNIT * PERIOD), rel=1e-6)


def test_delay_alone_gives_no_charge():
    rows, _ = evaluate(read_log(synthetic_log()))
    assert max(abs(r["charge_pct"]) for r in rows) < 1e-9


def test_c_dv_check_of_unit_0():
    # C dV = 2 x 30 fF x 7 mV = 0.42 fC
    _, checks = evaluate(read_log(synthetic_log({0: 0.42e-15})))
    for check in checks:
        assert check["predicted_fc"] == pytest.approx(0.42, rel=1e-6)
        assert check["ratio"] == pytest.approx(1.0, rel=1e-6)


# FAILURES

def test_dead_unit_fails():
    text = synthetic_log(unit_charge=lambda u: 0.0 if u == 5 else UNIT * PERIOD)
    with pytest.raises(ValueError, match="unit 5 .* dead"):
        evaluate(read_log(text))


@pytest.mark.parametrize("share, fails", [(0.49, True), (0.51, False), (1.49, False), (1.51, True)])
def test_unit_charge_just_past_each_live_limit(share, fails):
    text = synthetic_log(unit_charge=lambda u: share * UNIT * PERIOD if u == 1 else UNIT * PERIOD)
    if fails:
        with pytest.raises(ValueError, match="unit 1"):
            evaluate(read_log(text))
    else:
        evaluate(read_log(text))


def test_missing_period_fails():
    text = synthetic_log()
    line = next(l for l in text.splitlines() if l.startswith("charge unit=6 low=0.65 period=4 "))
    with pytest.raises(ValueError, match="missing"):
        read_log(synthetic_log(drop=line))


@pytest.mark.parametrize("bad", [
    "charge unit=2 low=0.6 period=3 q=",                 # empty value, as ngspice prints a failed measure
    "charge unit=2 low=0.6 period=3 q=abc",
    "charge unit=2 low=0.6 q=1e-13",
    "node unit=0 low=0.6 segment0=0.42 segment1=0.42 0.41",
    "cap unit=0 low=0.6 segment0= segment1=3e-14",
    "charge unit=9 low=0.6 period=3 q=1e-13",
    "charge unit=2 low=0.62 period=3 q=1e-13",
    "charge unit=2 low=0.6 period=3 q=nan",
    "setup iunit=inf period=3.125e-9",
])
def test_garbled_line_fails(bad):
    with pytest.raises(ValueError):
        read_log(synthetic_log() + bad + "\n")


def test_duplicate_line_fails():
    text = synthetic_log()
    line = next(l for l in text.splitlines() if l.startswith("charge unit=0 low=0.7 period=1 "))
    with pytest.raises(ValueError, match="twice"):
        read_log(text + line + "\n")


@pytest.mark.parametrize("line", [
    "cap unit=0 low=0.6 segment0=3e-14 segment1=0",
    "cap unit=0 low=0.6 segment0=0.9e-15 segment1=3e-14",
    "node unit=0 low=0.6 segment0=0.42 0.41 segment1=0 0",
    "node unit=0 low=0.6 segment0=0.42 0.049 segment1=0.42 0.41",
])
def test_node_that_reads_as_absent_fails(line):
    place_lines = [l for l in synthetic_log().splitlines() if not l.startswith(line.split(" ")[0] + " unit=0 low=0.6 ")]
    with pytest.raises(ValueError, match="missing"):
        read_log("\n".join(place_lines) + "\n" + line + "\n")


@pytest.mark.parametrize("keyword", ["node", "cap", "setup"])
def test_missing_section_fails(keyword):
    text = "\n".join(l for l in synthetic_log().splitlines() if not l.startswith(keyword))
    with pytest.raises(ValueError):
        read_log(text)


def test_history_is_the_largest_spread_of_equal_periods():
    # period 5 (old 0, new 0) moved by 0.03 % of a unit's charge, in both directions
    for sign in (1, -1):
        text = synthetic_log()
        line = next(l for l in text.splitlines() if l.startswith("charge unit=4 low=0.6 period=5 "))
        q = float(line.split("q=")[1]) + sign * 0.03 / 100 * UNIT * PERIOD
        text = text.replace(line, f"charge unit=4 low=0.6 period=5 q={q:.12e}")
        rows, _ = evaluate(read_log(text))
        history = {(r["unit"], r["place"]): r["history_pct"] for r in rows}
        assert history[(4, 0.6)] == pytest.approx(0.03, rel=1e-3)
        assert max(v for k, v in history.items() if k != (4, 0.6)) < 1e-9


# THE DECK ON A STAND-IN

# ctdsm_dac1 built from ideal sources: every unit follows its bits with no
# delay, unit 0 adds a kick into outp at every edge of d0, and unit 0's two
# switched nodes sit on 30 fF behind 1 kOhm. unit_scale scales unit 5.
STAND_IN = """
.subckt ctdsm_dac1 ibias outp outn d0 d1 d2 d3 d4 d5 d6 d7 db0 db1 db2 db3 db4 db5 db6 db7 vh vc vss
Rc vc vss 1meg
Rbias ibias vss 10k
Rh vh vss 1meg
{units}
Bkick outp vss I = {kick} / {vdd} * abs(ddt(v(d0)))
{nodes}
.ends
"""


def stand_in(kick, unit_scale=1.0, nodes=("xu0_u0", "xu0_u1")):
    units = []
    for k in range(8):
        scale = unit_scale if k == 5 else 1.0
        units.append(f"Bp{k} outp vss I = {UNIT * scale!r} * v(d{k}) / 1.2")
        units.append(f"Bn{k} outn vss I = {UNIT * scale!r} * v(db{k}) / 1.2")
    node_lines = []
    for index, node in enumerate(nodes):
        node_lines.append(f"Bsrc{index} src{index} vss V = (v(outp) * v(d0) + v(outn) * v(db0)) / 1.2 - 0.3")
        node_lines.append(f"Rn{index} src{index} {node} 1k")
        node_lines.append(f"Cn{index} {node} vss 30f")
    return (STAND_IN.replace("{units}", "\n".join(units)).replace("{nodes}", "\n".join(node_lines))
            .replace("{kick}", repr(kick)).replace("{vdd}", "1.2"))


def run_deck(tmp_path, subcircuit):
    deck = open(os.path.join(ROOT, "benches", "dac_charge.sp")).read()
    title, body = deck.split("\n", 1)
    text = f"{title}\n.param vdd=1.2\n{subcircuit}\n{body}"
    (tmp_path / "charge.sp").write_text(text)
    result = subprocess.run(["ngspice", "-b", "charge.sp"], cwd=tmp_path, capture_output=True, text=True,
                            timeout=600, env=dict(os.environ, OMP_NUM_THREADS="1"))
    return result.returncode, result.stdout + result.stderr


def test_deck_measures_a_kick_at_every_edge(tmp_path):
    status, log = run_deck(tmp_path, stand_in(0.5e-15))
    assert status == 0, log[-2000:]
    rows, checks = evaluate(read_log(log))
    for row in rows:
        expected = 100 * 0.5e-15 / (UNIT * PERIOD) if row["unit"] == 0 else 0.0
        assert row["charge_pct"] == pytest.approx(expected, abs=0.002), row
    for check in checks:
        # the stand-in's nodes follow the outputs, 0.1 V apart, on 30 fF each
        assert check["predicted_fc"] == pytest.approx(6.0, rel=0.01)


def test_deck_fails_on_a_dead_unit(tmp_path):
    status, log = run_deck(tmp_path, stand_in(0.0, unit_scale=0.0))
    assert status == 0, log[-2000:]
    with pytest.raises(ValueError, match="unit 5 .* dead"):
        evaluate(read_log(log))


def test_deck_fails_on_a_missing_node(tmp_path):
    status, log = run_deck(tmp_path, stand_in(0.0, nodes=("xu0_u0", "xu0_other")))
    with pytest.raises(ValueError):
        if status != 0:
            raise ValueError(f"ngspice exit {status}")
        read_log(log)
