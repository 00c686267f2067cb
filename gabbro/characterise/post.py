import math
import os
import re
import sys

SPICE_NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?", re.IGNORECASE)
SPICE_SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def run_log(step):
    """(path, text) of run.log in $SIGNOFF_DIR; a missing folder or file ends the step with an error."""
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        sys.exit(f"{step}: SIGNOFF_DIR is not set")
    path = os.path.join(folder, "run.log")
    try:
        with open(path) as log:
            return path, log.read()
    except OSError as error:
        sys.exit(f"{step}: {path}: {error}")


def number(text, line):
    """A finite float from text, or ValueError quoting the log line it came from."""
    try:
        value = float(text)
    except ValueError:
        raise ValueError(f"unparsed line: {line!r}") from None
    if not math.isfinite(value):
        raise ValueError(f"not a finite number in line: {line!r}")
    return value


def unit_currents(currents):
    """The currents as floats, at least two and every one positive and finite, or ValueError."""
    values = [float(c) for c in currents]
    if len(values) < 2:
        raise ValueError(f"at least two unit currents are needed, not {len(values)}")
    if not all(math.isfinite(v) and v > 0 for v in values):
        raise ValueError(f"unit currents must be positive numbers, not {values}")
    return values


def spice_number(text):
    """A SPICE value such as 320u, 1meg or 2.5e-3 as a float, or ValueError."""
    match = SPICE_NUMBER.fullmatch(text.strip())
    if not match:
        raise ValueError(f"not a SPICE number: {text!r}")
    value, scale = match.groups()
    return float(value) * SPICE_SCALE.get((scale or "").lower(), 1.0)


def check_complete(found, expected):
    """Raise ValueError unless every pass of a log holds every name of every cell.

    found is {pass: {key: {name: value}}}, as a log reader fills it, with the
    tight pass keyed "_tight", and expected is {key: (cell, names)}.
    """
    for tight, tables in found.items():
        where = " in the tight pass" if tight else ""
        for key, (cell, names) in expected.items():
            missing = [name for name in names if name not in tables[key]]
            if len(missing) == len(names):
                raise ValueError(f"{cell} is missing from the log{where}")
            if missing:
                raise ValueError(f"{cell}: {missing} are missing{where}")
