import functools
import tempfile
from pathlib import Path

import pytest

from gabbro.characterise.array import (CELLS, corner_header, figure, figures, predict, read_subckt, read_units,
                                       run_segment, segment_deck, segments, spread_pct, wiring_drops)

ROOT = Path(__file__).resolve().parent.parent
SPEC = ROOT / "build" / "signoff" / "primitives" / "spec" / "array"
CORNERS = ("tt", "ss_hot", "ff_cold")
REFERENCE = {"small": None, "mirror": "vb"}
BAND = (0.8, 1.25)      # hand over bench; a factor of 2 falls outside


def read(path):
    try:
        return path.read_text()
    except OSError as error:
        raise RuntimeError(f"{path} is missing, so the hand check cannot run: {error}") from None


def schematic_segment(cell):
    ports, devices, _ = read_subckt(read(ROOT / "cells" / f"{cell}.spice"), cell)
    return segments(devices, ports)[0]["devices"]


@functools.cache
def hand(corner, key):
    """The bench's spread and the hand calculation's, from one corner of the sign-off run."""
    folder = SPEC / corner
    log = read(folder / "run.log")
    netlist = read(folder / "cells.spice")
    header = corner_header(read(folder / "run.sp"))
    cell, nets = CELLS[key]
    units = read_units(log)[""][key]
    bench = spread_pct([units[net] for net in nets])
    logged = figures(read(folder / "post.log"), "spread_pct")
    if len(logged) != len(CELLS) or abs(logged[list(CELLS).index(key)] / bench - 1) > 1e-4:
        raise RuntimeError(f"{corner} {key}: post.log gives {logged}, the unit currents {bench}")

    with tempfile.TemporaryDirectory() as scratch:
        segment = run_segment(segment_deck(header, schematic_segment(cell), figure(log, f"{key}_vb"),
                                           figure(log, "mirror_vb")), scratch)
    sensitivity = segment["sensitivity"]
    _, wiring = predict(wiring_drops(netlist, cell, segment["current"]), sensitivity, REFERENCE[key],
                        segment["gate_leak"])
    # The plain recipe: the source pieces alone, each rise times gm/Id.
    source_only = {"gate": 0.0, "drain": 0.0, "source": -sensitivity["gate"], "bulk": 0.0}
    _, source = predict(wiring_drops(netlist, cell, segment["current"], nets={"vss"}), source_only, REFERENCE[key])
    return dict(bench=bench, wiring=wiring, source=source)


CASES = [(corner, key) for corner in CORNERS for key in CELLS]


# Every wiring piece of the extracted cell: source, drain and gate drops
# (the mirror's diode current runs in its gate wiring), body effect, and
# for the mirror the gate current that the diode's port carries.
@pytest.mark.parametrize("corner,key", CASES)
def test_wiring_against_the_bench(corner, key):
    result = hand(corner, key)
    ratio = result["wiring"] / result["bench"]
    assert BAND[0] < ratio < BAND[1], f"{corner} {key}: hand {result['wiring']:.3g} % against {result['bench']:.3g} %"


# The source wiring alone, times gm/Id.
@pytest.mark.parametrize("corner,key", CASES)
def test_source_wiring_alone_against_the_bench(corner, key):
    result = hand(corner, key)
    ratio = result["source"] / result["bench"]
    assert BAND[0] < ratio < BAND[1], f"{corner} {key}: hand {result['source']:.3g} % against {result['bench']:.3g} %"


def test_missing_log_fails(tmp_path):
    with pytest.raises(RuntimeError, match="missing"):
        read(tmp_path / "run.log")
