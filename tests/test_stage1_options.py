import math
import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import stage1_options as options  # noqa: E402

CORNERS = options.CORNERS


def corner(hd3=-75.0, load=0.1, half=0.12, tail=0.1, nominal=0.12, snr=66.0, supply=1.2):
    return {"hd3_fit_dbc": hd3, "hd3_fft_dbc": hd3, "load_margin_v": load, "half_swing_load_margin_v": half,
            "tail_margin_v": tail, "nominal_tail_margin_v": nominal, "snr_with_dac1_db": snr, "supply_ma": supply}


def corners(**changes):
    """Every corner comfortable, with changes as {corner: {figure: value}}."""
    return {name: corner(**changes.get(name, {})) for name in CORNERS}


# VERDICT
@pytest.mark.parametrize("hd3, meets", [(-70.01, True), (-69.99, False)])
def test_hd3_just_past_its_limit(hd3, meets):
    assert options.verdict(corners(ss_fastrc={"hd3": hd3}))["meets"] is meets


@pytest.mark.parametrize("margin, meets", [(0.0501, True), (0.0499, False)])
@pytest.mark.parametrize("figure", ["load", "tail"])
def test_margins_just_past_their_limit(figure, margin, meets):
    assert options.verdict(corners(ss_hot={figure: margin}))["meets"] is meets


def test_half_swing_margin_decides_only_the_half_swing_verdict():
    verdict = options.verdict(corners(ss_hot={"load": 0.03, "half": 0.06}))
    assert (verdict["meets"], verdict["meets_half_swing"]) == (False, True)


@pytest.mark.parametrize("first, second", [("tt", "ss_hot"), ("ss_hot", "tt")])
def test_worst_hd3_corner_in_both_orders(first, second):
    verdict = options.verdict(corners(**{first: {"hd3": -71.0}, second: {"hd3": -74.0}}))
    assert (verdict["worst_hd3_dbc"], verdict["worst_hd3_corner"]) == (-71.0, first)


@pytest.mark.parametrize("first, second", [("ff_cold", "ss_fastrc"), ("ss_fastrc", "ff_cold")])
def test_least_margin_in_both_orders(first, second):
    verdict = options.verdict(corners(**{first: {"tail": 0.06}, second: {"tail": 0.09}}))
    assert verdict["least_margins_v"]["tail_margin_v"] == 0.06


def test_missing_corner_fails():
    partial = corners()
    del partial["ss_hot"]
    with pytest.raises(KeyError):
        options.verdict(partial)


# RANKING
def option(name, snr, supply=1.6, meets=True):
    return {"name": name, "meets": meets, "corners": {"ss_hot": corner(snr=snr, supply=supply)}}


def test_best_three_ranks_by_snr_in_both_orders():
    today = option("today", 64.6, 1.2, meets=False)
    for order in ([option("a", 67.0), option("b", 68.0)], [option("b", 68.0), option("a", 67.0)]):
        best = options.best_three([today] + order + [option("c", 69.0, meets=False)], "meets")
        assert [b["name"] for b in best] == ["b", "a"]
        assert best[0]["gain_db"] == pytest.approx(3.4)
        assert best[0]["extra_current_ma"] == pytest.approx(0.4)


# FIGURES AGAINST HAND CALCULATIONS
def test_thermal_snr_by_hand():
    # 12.6 nV/rtHz over 10 MHz against a -3 dBFS tone of a 0.2 V full scale gives 68 dB.
    assert options.thermal_snr(12.59) == pytest.approx(68.0, abs=0.01)
    assert options.thermal_snr(2 * 12.59) == pytest.approx(68.0 - 6.02, abs=0.01)


def test_dac1_noise_by_hand():
    # Eight units of gm1 25 mV at gm/Id of 5, 4kT (2/3) gm each, referred through gm1.
    gm1 = 1.1e-3
    temperature = 398.15
    unit_gm = 5 * gm1 * 0.025
    expected = math.sqrt(8 * 4 * 1.380649e-23 * temperature * (2 / 3) * unit_gm) / gm1 * 1e9
    assert options.dac1_nv(gm1, "ss_hot") == pytest.approx(expected, rel=1e-12)
    assert options.dac1_nv(gm1, "ss_hot") == pytest.approx(3.7, abs=0.1)


def test_sizes_scale_with_the_tail_current():
    values = options.stage_parameters(1.2e-3, 0.9, "3840/2 R12", "1440/2 R5")
    assert values["w_pair"] == pytest.approx(2 * 320e-6)
    assert values["l_deg"] == pytest.approx(0.9 * 9e-6)
    assert values["w_load"] == pytest.approx(2 * 3840e-6)
    assert values["l_load"] == 2e-6
    assert values["ng_load"] == 768


# DECKS
def test_deck_without_the_parameter_fails(tmp_path, monkeypatch):
    template = tmp_path / "deck.sp"
    template.write_text("* test deck\n.param vcm=0.7\n.end\n")
    monkeypatch.setattr(options.kit, "DECKS", str(tmp_path))
    with pytest.raises(ValueError, match="tail_current"):
        options.write_deck(str(template), "out", {"tail_current": 1e-3})
    assert not (tmp_path / "out.sp").exists()


def test_deck_parameter_is_written(tmp_path, monkeypatch):
    template = tmp_path / "deck.sp"
    template.write_text("* test deck\n.param vcm=0.7 tail_current=0.6m\n.end\n")
    monkeypatch.setattr(options.kit, "DECKS", str(tmp_path))
    written = options.write_deck(str(template), "out", {"tail_current": 1e-3})
    assert written["tail_current"] == pytest.approx(1e-3)
    assert ".param vcm=0.7 tail_current=0.001" in (tmp_path / "out.sp").read_text()
