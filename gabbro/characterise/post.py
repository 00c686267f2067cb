import math
import os
import sys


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
