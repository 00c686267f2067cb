import functools
import tempfile
from pathlib import Path

import pytest

from gabbro.characterise.array import corner_header, figures, read_subckt, run_segment
from gabbro.characterise.matched import (MIRROR_ROLES, MIRRORS, PAIR_ROLES, PAIRS, error_pct, mirror_error_pct,
                                         offset_mv, pair_offset_mv, plain_sensitivity, read_mirror, read_pair, sides,
                                         unit_deck, wiring_levels)

ROOT = Path(__file__).resolve().parent.parent
SPEC = ROOT / "build" / "signoff" / "primitives" / "spec"
CORNERS = ("tt", "ss_hot", "ff_cold")
BAND = (0.8, 1.25)      # hand over bench; a factor of 2 falls outside
RESOLUTION = {"pair": 0.01, "mirror": 0.01}     # mV and %, below which the bench's figure counts as zero
PRINTED = 2e-6          # the post steps print six decimals


def read(path):
    try:
        return path.read_text()
    except OSError as error:
        raise RuntimeError(f"{path} is missing, so the hand check cannot run: {error}") from None


def check_post(folder, name, index, count, bench):
    logged = figures(read(folder / "post.log"), name)
    if len(logged) != count or abs(logged[index] - bench) > PRINTED:
        raise RuntimeError(f"{folder}: post.log gives {name} {logged}, the run's log {bench}")


def unit(header, cell, roles, bias):
    """Current, gate leak and sensitivities of one side-A unit of the schematic at the bench's operating point."""
    _, devices, _ = read_subckt(read(ROOT / "cells" / f"{cell}.spice"), cell)
    device = sides(devices, roles)["a"][0]
    with tempfile.TemporaryDirectory() as scratch:
        return run_segment(unit_deck(header, device, bias), scratch)


@functools.cache
def pair_hand(corner, key):
    """The bench's offset and the hand calculation's, in mV, from one corner of the sign-off run."""
    folder = SPEC / "pair" / corner
    log = read(folder / "run.log")
    netlist = read(folder / "cells.spice")
    header = corner_header(read(folder / "run.sp"))
    cell = PAIRS[key]
    bias, found = read_pair(log)
    values = found[""][key]
    bench = offset_mv(values)
    check_post(folder, "offset_mv", list(PAIRS).index(key), len(PAIRS), bench)

    result = unit(header, cell, PAIR_ROLES,
                  {"gate": bias["vcm"], "drain": bias["vdrain"], "source": values["s_v"], "bulk": 0.0})
    sensitivity = result["sensitivity"]
    currents = {"a": values["da_ua"] * 1e-6, "b": values["db_ua"] * 1e-6}
    wiring = pair_offset_mv(wiring_levels(netlist, cell, PAIR_ROLES, currents), sensitivity)
    # The plain recipe: the tail node's pieces alone, each rise times (gm + gmb)/Id.
    plain = pair_offset_mv(wiring_levels(netlist, cell, PAIR_ROLES, currents, nets={PAIR_ROLES["source"]}),
                           plain_sensitivity(sensitivity, body=True), terminals=("source",))
    return dict(bench=bench, wiring=wiring, plain=plain)


@functools.cache
def mirror_hand(corner, key):
    """The bench's error and the hand calculation's, in %, from one corner of the sign-off run."""
    folder = SPEC / "mirror" / corner
    log = read(folder / "run.log")
    netlist = read(folder / "cells.spice")
    header = corner_header(read(folder / "run.sp"))
    cell, ratio = MIRRORS[key]
    roles = MIRROR_ROLES[key]
    supply, found = read_mirror(log)
    values = found[""][key]
    bench = error_pct(values, ratio)
    check_post(folder, "error_pct", list(MIRRORS).index(key), len(MIRRORS), bench)

    rail = 0.0 if roles["rail"] == "vss" else supply
    result = unit(header, cell, roles, {"gate": values["in_v"], "drain": values["in_v"], "source": rail, "bulk": rail})
    sensitivity = result["sensitivity"]
    currents = {"a": values["in_ua"] * 1e-6, "b": values["out_ua"] * 1e-6}
    wiring = mirror_error_pct(wiring_levels(netlist, cell, roles, currents), sensitivity, ratio, result["gate_leak"])
    # The plain recipe: the rail's source pieces alone, each rise times gm/Id.
    plain = mirror_error_pct(wiring_levels(netlist, cell, roles, currents, nets={roles["source"]}),
                             plain_sensitivity(sensitivity, body=False), ratio, terminals=("source",))
    return dict(bench=bench, wiring=wiring, plain=plain)


def agree(hand, bench, resolution):
    if abs(bench) > resolution:
        return BAND[0] < hand / bench < BAND[1]
    return abs(hand) < resolution


PAIR_CASES = [(corner, key) for corner in CORNERS for key in PAIRS]
MIRROR_CASES = [(corner, key) for corner in CORNERS for key in MIRRORS]


# Every wiring piece of the extracted cell: the tail node's and the drains'
# pieces, and the gates' and bodies', which carry no current.
@pytest.mark.parametrize("corner,key", PAIR_CASES)
def test_pair_wiring_against_the_bench(corner, key):
    result = pair_hand(corner, key)
    assert agree(result["wiring"], result["bench"], RESOLUTION["pair"]), \
        f"{corner} {key}: hand {result['wiring']:.4g} mV against {result['bench']:.4g} mV"


@pytest.mark.parametrize("corner,key", PAIR_CASES)
def test_pair_tail_wiring_alone_against_the_bench(corner, key):
    result = pair_hand(corner, key)
    assert agree(result["plain"], result["bench"], RESOLUTION["pair"]), \
        f"{corner} {key}: hand {result['plain']:.4g} mV against {result['bench']:.4g} mV"


# Every wiring piece, with the gate current that the input's port carries.
@pytest.mark.parametrize("corner,key", MIRROR_CASES)
def test_mirror_wiring_against_the_bench(corner, key):
    result = mirror_hand(corner, key)
    assert agree(result["wiring"], result["bench"], RESOLUTION["mirror"]), \
        f"{corner} {key}: hand {result['wiring']:.4g} % against {result['bench']:.4g} %"


@pytest.mark.parametrize("corner,key", MIRROR_CASES)
def test_mirror_source_wiring_alone_against_the_bench(corner, key):
    result = mirror_hand(corner, key)
    assert agree(result["plain"], result["bench"], RESOLUTION["mirror"]), \
        f"{corner} {key}: hand {result['plain']:.4g} % against {result['bench']:.4g} %"


def test_missing_log_fails(tmp_path):
    with pytest.raises(RuntimeError, match="missing"):
        read(tmp_path / "run.log")
