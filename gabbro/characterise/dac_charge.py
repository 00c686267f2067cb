"""Charge per transition of each DAC unit, from the dac_charge bench's log."""

import re

from gabbro.characterise.post import number

BITS = (0, 0, 1, 1, 0, 0, 1, 0, 1, 1, 0, 0)     # each unit's pattern, one bit a period
PERIODS = len(BITS) - 1                          # periods 1 to 11 are measured
PLACES = (0.6, 0.65, 0.7)                        # outn; outp is 0.1 V above
UNITS = 8
LIVE = (0.5, 1.5)                                # unit charge over iunit * period
LEAST_CAP = 1e-15                                # F, a switched node's capacitance
NODE_RANGE = (0.05, 1.5)                         # V, a switched node's voltage

SETUP = re.compile(r"^setup iunit=(\S+) period=(\S+)$")
CHARGE = re.compile(r"^charge unit=(\S+) low=(\S+) period=(\S+) q=(\S+)$")
CAP = re.compile(r"^cap unit=0 low=(\S+) segment0=(\S+) segment1=(\S+)$")
NODE = re.compile(r"^node unit=0 low=(\S+) segment0=(\S+) (\S+) segment1=(\S+) (\S+)$")
KEYWORDS = ("setup", "charge", "cap", "node")


def _place(text, line):
    value = number(text, line)
    for place in PLACES:
        if abs(value - place) < 1e-9:
            return place
    raise ValueError(f"place {value} is not one of {PLACES}: {line!r}")


def _index(text, limit, name, line):
    value = number(text, line)
    if value != int(value) or not 0 <= value < limit:
        raise ValueError(f"{name} {text} is outside 0 to {limit - 1}: {line!r}")
    return int(value)


def read_log(text, units=UNITS):
    """The bench's setup, period charges, node capacitances and node voltages.

    Every line that starts with one of the bench's keywords must parse, and
    every unit, place and period must appear exactly once; anything else
    raises ValueError.
    """
    setup = None
    charges = {}
    caps = {}
    nodes = {}
    for raw in text.splitlines():
        line = raw.strip()
        if not line.startswith(KEYWORDS):
            continue
        if match := SETUP.match(line):
            if setup is not None:
                raise ValueError("the setup line appears twice")
            setup = tuple(number(g, line) for g in match.groups())
            if min(setup) <= 0:
                raise ValueError(f"setup values must be positive: {line!r}")
        elif match := CHARGE.match(line):
            unit = _index(match.group(1), units, "unit", line)
            place = _place(match.group(2), line)
            period = _index(match.group(3), PERIODS + 1, "period", line)
            if period == 0:
                raise ValueError(f"period 0 is not measured: {line!r}")
            key = (unit, place, period)
            if key in charges:
                raise ValueError(f"unit {unit} at {place} V period {period} appears twice")
            charges[key] = number(match.group(4), line)
        elif match := CAP.match(line):
            place = _place(match.group(1), line)
            if place in caps:
                raise ValueError(f"the capacitance at {place} V appears twice")
            caps[place] = tuple(number(g, line) for g in match.groups()[1:])
            # ngspice leaves a node that the netlist lacks at 0 V with no capacitance
            if min(caps[place]) < LEAST_CAP:
                raise ValueError(f"a switched node has under {LEAST_CAP:g} F, so it is missing: {line!r}")
        elif match := NODE.match(line):
            place = _place(match.group(1), line)
            if place in nodes:
                raise ValueError(f"the node voltages at {place} V appear twice")
            nodes[place] = tuple(number(g, line) for g in match.groups()[1:])
            if not all(NODE_RANGE[0] <= v <= NODE_RANGE[1] for v in nodes[place]):
                raise ValueError(f"a switched node lies outside {NODE_RANGE} V, so it is missing: {line!r}")
        else:
            raise ValueError(f"unparsed line: {line!r}")

    if setup is None:
        raise ValueError("no setup line in the log")
    missing = [(u, p, k) for u in range(units) for p in PLACES for k in range(1, PERIODS + 1)
               if (u, p, k) not in charges]
    if missing:
        raise ValueError(f"{len(missing)} period charges missing from the log, first {missing[0]}")
    for name, table in (("capacitance", caps), ("node voltage", nodes)):
        absent = [p for p in PLACES if p not in table]
        if absent:
            raise ValueError(f"no {name} line at {absent}")
    return dict(iunit=setup[0], period=setup[1], charges=charges, caps=caps, nodes=nodes)


def transition(charges, unit, place):
    """Unit charge and the charge that each transition adds, in coulombs, from the period charges.

    A period's charge by its old and new bit is averaged over its repeats. A
    pure delay cancels in (q01 + q10 - q00 - q11) / 2, which is what each
    transition adds or loses, and (q11 - q00) / 2 is the unit's period charge.
    Returns (unit, error, spread), spread being the largest difference
    between repeats of one pair of bits.
    """
    groups = {}
    for k in range(1, PERIODS + 1):
        groups.setdefault((BITS[k - 1], BITS[k]), []).append(charges[(unit, place, k)])
    mean = {pair: sum(values) / len(values) for pair, values in groups.items()}
    spread = max(max(values) - min(values) for values in groups.values())
    unit_charge = (mean[(1, 1)] - mean[(0, 0)]) / 2
    error = (mean[(0, 1)] + mean[(1, 0)] - mean[(0, 0)] - mean[(1, 1)]) / 2
    return unit_charge, error, spread


def evaluate(log, units=UNITS):
    """charge_pct and history_pct of every unit and place, and the C dV check on unit 0.

    history_pct is the largest difference between periods with the same old
    and new bit, in % of the unit's charge, so it holds what the unit
    remembers of bits before the last one. Raises ValueError for a unit whose
    period charge is outside LIVE times iunit * period (dead, doubled or
    miswired).
    """
    expected = log["iunit"] * log["period"]
    rows = []
    for place in PLACES:
        for unit in range(units):
            unit_charge, error, spread = transition(log["charges"], unit, place)
            ratio = unit_charge / expected
            if not LIVE[0] <= ratio <= LIVE[1]:
                raise ValueError(f"unit {unit} at {place} V carries {ratio:.3g} of iunit * period: "
                                 "dead or miswired")
            rows.append(dict(unit=unit, place=place, unit_fc=unit_charge * 1e15, error_fc=error * 1e15,
                             charge_pct=100 * error / unit_charge, history_pct=100 * spread / unit_charge))
    checks = []
    for place in PLACES:
        cap0, cap1 = log["caps"][place]
        high0, low0, high1, low1 = log["nodes"][place]
        predicted = cap0 * (high0 - low0) + cap1 * (high1 - low1)
        measured = next(r["error_fc"] for r in rows if r["unit"] == 0 and r["place"] == place) * 1e-15
        if predicted <= 0:
            raise ValueError(f"C dV of unit 0 at {place} V is {predicted:.3g} C, not positive")
        checks.append(dict(place=place, predicted_fc=predicted * 1e15, measured_fc=measured * 1e15,
                           ratio=measured / predicted))
    return rows, checks
