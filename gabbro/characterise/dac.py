"""Unit current mismatch of a current-steering DAC from the dac bench's log."""

import math
import re

from gabbro.characterise.post import unit_currents

UNIT_LINE = re.compile(r"^dac unit (\S+) current (\S+)\s*$")


def read_unit_currents(text, units=8):
    """Unit currents in amperes, in unit order, from the lines 'dac unit K current I'.

    Every unit from 0 to units - 1 must appear exactly once with a positive,
    finite current; anything else raises ValueError.
    """
    currents = {}
    for line in text.splitlines():
        if not line.startswith("dac unit"):
            continue
        match = UNIT_LINE.match(line.strip())
        if not match:
            raise ValueError(f"unparsed unit line: {line.strip()!r}")
        index_text, value_text = match.groups()
        try:
            index = int(index_text)
            value = float(value_text)
        except ValueError:
            raise ValueError(f"unparsed unit line: {line.strip()!r}") from None
        if not 0 <= index < units:
            raise ValueError(f"unit {index} is outside 0 to {units - 1}")
        if index in currents:
            raise ValueError(f"unit {index} appears twice")
        if not math.isfinite(value) or value <= 0:
            raise ValueError(f"unit {index} current {value!r} is not a positive number")
        currents[index] = value
    missing = [k for k in range(units) if k not in currents]
    if missing:
        raise ValueError(f"units missing from the log: {missing}")
    return [currents[k] for k in range(units)]


def unit_sigma_pct(currents):
    """Sample standard deviation (n - 1) of the unit currents about their own mean, in percent of the mean."""
    values = unit_currents(currents)
    # Deviations are taken relative to the mean, so that their squares cannot underflow for very small currents.
    mean = sum(values) / len(values)
    variance = sum((v / mean - 1) ** 2 for v in values) / (len(values) - 1)
    return 100.0 * math.sqrt(variance)
