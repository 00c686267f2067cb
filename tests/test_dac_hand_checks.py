import math
import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SPEC = ROOT / "build" / "signoff" / "ctdsm" / "spec"
CORNERS = ("tt", "ss_hot", "ff_cold", "ss_fastrc")
FIGURE = re.compile(r"^(\w+) = (\S+)\s*$")


def figures(path, name):
    """Every value printed as 'name = value' in one log of the sign-off run."""
    try:
        text = path.read_text()
    except OSError as error:
        raise RuntimeError(f"{path} is missing, so the hand check cannot run: {error}") from None
    values = []
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if match and match.group(1) == name:
            try:
                value = float(match.group(2))
            except ValueError:
                raise RuntimeError(f"{path}: unparsed value of {name}: {line!r}") from None
            if not math.isfinite(value):
                raise RuntimeError(f"{path}: {name} is {value}")
            values.append(value)
    if not values:
        raise RuntimeError(f"{path} holds no {name}")
    return values


# The full-scale current change from 0.6 V to 0.8 V against the output
# conductance at 0.7 V times 0.2 V over the full scale, from the same run.
@pytest.mark.parametrize("corner", CORNERS)
def test_output_slope_against_output_conductance(corner):
    log = SPEC / "dac" / corner / "run.log"
    (slope,) = figures(log, "output_slope_pct")
    (from_conductance,) = figures(log, "slope_from_gout_pct")
    assert from_conductance > 0, f"{corner}: the output conductance gives {from_conductance} %"
    assert 0.5 < slope / from_conductance < 2, f"{corner}: {slope} % against {from_conductance} %"


# Unit 0's charge per transition against C dV of its two switched nodes,
# from their capacitance at 100 MHz and their step between outputs in the
# same run.
@pytest.mark.parametrize("corner", CORNERS)
def test_charge_against_c_dv(corner):
    ratios = figures(SPEC / "dac_charge" / corner / "post.log", "charge_over_cdv")
    assert len(ratios) == 3, f"{corner}: {len(ratios)} places instead of 3"
    for ratio in ratios:
        assert 0.5 < ratio < 2, f"{corner}: charge over C dV is {ratio}"


def test_missing_log_fails(tmp_path):
    with pytest.raises(RuntimeError, match="missing"):
        figures(tmp_path / "run.log", "output_slope_pct")


@pytest.mark.parametrize("text", ["output_slope_pct = abc\n", "output_slope_pct = nan\n", "other = 1\n", ""])
def test_garbled_or_absent_figure_fails(tmp_path, text):
    log = tmp_path / "run.log"
    log.write_text(text)
    with pytest.raises(RuntimeError):
        figures(log, "output_slope_pct")
