import os
import re
import subprocess

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
UNIT = 17.25e-6
PERIOD = 3.125e-9

# A stand-in for ctdsm_dac1 built from ideal sources: unit 0 follows d0 with
# no delay, plus an optional charge kick into outp at every edge of d0, and
# units 1 to 7 sink into outn. Its common node takes the voltage of the
# output it is steered to.
STAND_IN = """
.subckt ctdsm_dac1 ibias outp outn d0 d1 d2 d3 d4 d5 d6 d7 db0 db1 db2 db3 db4 db5 db6 db7 vss
Rbias ibias vss 36k
Bunitp outp vss I = {unit} * v(d0) / {vdd}
Bunitn outn vss I = {unit} * v(db0) / {vdd}
Bkick outp vss I = {kick} / {vdd} * abs(ddt(v(d0)))
Brest outn vss I = 7 * {unit}
Bnode xu0_u vss V = (v(outp) * v(d0) + v(outn) * v(db0)) / {vdd}
.ends
"""


def run_deck(tmp_path, kick):
    deck = open(os.path.join(ROOT, "benches", "dac_charge.sp")).read()
    title, body = deck.split("\n", 1)
    stand_in = STAND_IN.replace("{unit}", repr(UNIT)).replace("{kick}", repr(kick)).replace("{vdd}", "1.2")
    text = f"{title}\n.param vdd=1.2\n{stand_in}\n{body}"
    (tmp_path / "charge.sp").write_text(text)
    result = subprocess.run(["ngspice", "-b", "charge.sp"], cwd=tmp_path, capture_output=True, text=True,
                            timeout=300, env=dict(os.environ, OMP_NUM_THREADS="1"))
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    figures = dict(re.findall(r"^(\w+) = (\S+)$", result.stdout, re.MULTILINE))
    for name in ("unit_charge_fc", "transition_error_fc", "transition_error_pct", "node_step_mv"):
        assert name in figures, f"{name} missing from the deck's output"
    return {name: float(value) for name, value in figures.items()}


def test_ideal_unit_has_no_transition_error(tmp_path):
    figures = run_deck(tmp_path, 0.0)
    assert figures["unit_charge_fc"] == pytest.approx(UNIT * PERIOD * 1e15, rel=1e-3)
    assert abs(figures["transition_error_fc"]) < 0.01


def test_kick_at_every_edge_is_counted_once_with_its_sign(tmp_path):
    # a kick drawn from outp is charge the unit sinks from outp, which the
    # differential figure counts as positive
    figures = run_deck(tmp_path, 2e-15)
    assert figures["transition_error_fc"] == pytest.approx(2.0, rel=0.02)
    assert figures["transition_error_pct"] == pytest.approx(100 * 2e-15 / (UNIT * PERIOD), rel=0.02)
    figures = run_deck(tmp_path, -2e-15)
    assert figures["transition_error_fc"] == pytest.approx(-2.0, rel=0.02)


def test_node_step_has_the_sign_of_the_outputs(tmp_path):
    # steered to outp (0.75 V) against outn (0.65 V)
    figures = run_deck(tmp_path, 0.0)
    assert figures["node_step_mv"] == pytest.approx(100.0, rel=1e-3)
