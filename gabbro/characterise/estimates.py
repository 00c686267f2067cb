import math
import re

import numpy as np

from gabbro.characterise.post import number, spice_number

FIGURE_LINE = re.compile(r"^\s*([A-Za-z_][\w.()#,]*)\s+=\s*(.*?)\s*$")
ERROR_LINE = re.compile(r"error|aborted|timestep too small|not available|no such|singular|fatal", re.IGNORECASE)
PARAM_LINE = re.compile(r"^\s*\.param\s+(.*)$", re.IGNORECASE | re.MULTILINE)


# NGSPICE OUTPUT

def check_run(output, returncode=0):
    """Raise if ngspice failed or complained anywhere in its output."""
    if returncode != 0:
        raise RuntimeError(f"ngspice exited with {returncode}")
    for line in output.splitlines():
        if ERROR_LINE.search(line):
            raise RuntimeError(f"ngspice reported: {line.strip()}")


def parse_figures(output):
    """Every 'name = value' line of an ngspice run, as floats.

    A figure line whose value is not one finite number raises, and so does a
    name that appears twice.
    """
    figures = {}
    for line in output.splitlines():
        match = FIGURE_LINE.match(line)
        if not match:
            continue
        name, text = match.groups()
        value = number(text, line.strip())
        if name in figures:
            raise ValueError(f"figure {name} appears twice")
        figures[name] = value
    return figures


def require(figures, names):
    missing = [name for name in names if name not in figures]
    if missing:
        raise KeyError(f"figures missing from the run: {', '.join(missing)}")
    return {name: figures[name] for name in names}


def read_columns(text, columns=2):
    """Rows of numbers written by wrdata, as an array of shape (rows, columns)."""
    rows = []
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != columns:
            raise ValueError(f"line {number} has {len(fields)} fields, not {columns}: {line.strip()!r}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise ValueError(f"unparsed data line {number}: {line.strip()!r}") from None
        if not all(math.isfinite(value) for value in values):
            raise ValueError(f"line {number} holds a value that is not finite: {line.strip()!r}")
        rows.append(values)
    if not rows:
        raise ValueError("no data rows")
    return np.array(rows)


def deck_parameters(deck):
    """Plain numeric .param values of a deck; expressions in braces are skipped."""
    parameters = {}
    for match in PARAM_LINE.finditer(deck):
        for name, text in re.findall(r"(\w+)\s*=\s*([^\s{}]+)(?=\s|$)", match.group(1)):
            parameters[name] = spice_number(text)
    return parameters


# TRANSFER FIT

def fit_odd(x, y, order=5):
    """Least-squares odd polynomial y = a1 x + a3 x^3 + ..., as {1: a1, 3: a3, ...}."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.shape != y.shape or x.ndim != 1:
        raise ValueError("x and y must be vectors of one length")
    powers = list(range(1, order + 1, 2))
    if len(x) < 2 * len(powers):
        raise ValueError(f"{len(x)} points are too few for {len(powers)} odd terms")
    basis = np.column_stack([x ** power for power in powers])
    coefficients = np.linalg.lstsq(basis, y, rcond=None)[0]
    return dict(zip(powers, (float(c) for c in coefficients)))


def hd3_from_coefficients(coefficients, amplitude):
    """HD3 in dBc of an odd polynomial driven by a sine of the given amplitude (terms up to a5)."""
    unknown = set(coefficients) - {1, 3, 5}
    if unknown:
        raise ValueError(f"only a1, a3 and a5 are handled, not {sorted(unknown)}")
    a1 = coefficients[1]
    a3 = coefficients.get(3, 0.0)
    a5 = coefficients.get(5, 0.0)
    fundamental = a1 * amplitude + 0.75 * a3 * amplitude ** 3 + 0.625 * a5 * amplitude ** 5
    third = 0.25 * a3 * amplitude ** 3 + 0.3125 * a5 * amplitude ** 5
    if fundamental == 0 or third == 0:
        raise ValueError("the fundamental or the third harmonic is zero")
    return 20 * math.log10(abs(third) / abs(fundamental))


def coherent_record(times, values, start, periods, tone):
    """Samples on a uniform grid covering exactly periods cycles of tone from start."""
    times = np.asarray(times, dtype=float)
    values = np.asarray(values, dtype=float)
    step = np.diff(times)
    if len(step) == 0 or np.any(step <= 0) or np.ptp(step) > 1e-3 * step.mean():
        raise ValueError("the record is not on a uniform time grid")
    first = int(np.argmin(abs(times - start)))
    if abs(times[first] - start) > 1e-3 * step.mean():
        raise ValueError(f"no sample at {start} s")
    count = round(periods / tone / step.mean())
    if first + count > len(times):
        raise ValueError(f"the record holds {len(times) - first} samples from {start} s, {count} are needed")
    return values[first:first + count]


def harmonic_db(samples, periods, harmonic):
    """Level of a harmonic against the fundamental, in dB, from a coherent record."""
    spectrum = np.abs(np.fft.rfft(np.asarray(samples, dtype=float)))
    if harmonic * periods >= len(spectrum):
        raise ValueError(f"harmonic {harmonic} is above the Nyquist frequency of the record")
    fundamental = spectrum[periods]
    if fundamental == 0:
        raise ValueError("the record has no fundamental")
    return 20 * math.log10(spectrum[harmonic * periods] / fundamental)


# NOISE

def rss(values):
    return math.sqrt(sum(value ** 2 for value in values))


def required_density(amplitude, snr_db, bandwidth):
    """White input density (V/sqrt(Hz)) that gives snr_db for a sine of the given amplitude over bandwidth."""
    return math.sqrt(amplitude ** 2 / 2 / 10 ** (snr_db / 10) / bandwidth)


def noise_breakdown(figures, output_name, input_name, groups, flicker, tolerance=0.02):
    """Input-referred densities per group of devices, total and with flicker taken out.

    groups and flicker map a group name to the output noise vectors of its devices
    and of their flicker parts. The groups together must account for the total
    output noise within tolerance (relative, on the density).
    """
    total = require(figures, [output_name])[output_name]
    gain = total / require(figures, [input_name])[input_name]
    if not (total > 0 and gain > 0):
        raise ValueError(f"output noise {total} and gain {gain} must be positive")
    result = {"gain_s": gain, "input_density": figures[input_name], "groups": {}}
    squares = 0.0
    flicker_squares = 0.0
    for group, names in groups.items():
        density = rss(require(figures, names).values())
        part = rss(require(figures, flicker.get(group, [])).values())
        if part > density:
            raise ValueError(f"flicker of {group} exceeds its total")
        squares += density ** 2
        flicker_squares += part ** 2
        result["groups"][group] = {"input_density": density / gain,
                                   "input_thermal_density": math.sqrt(density ** 2 - part ** 2) / gain}
    accounted = math.sqrt(squares)
    if abs(accounted - total) > tolerance * total:
        raise ValueError(f"the groups account for {accounted:.4g} of {total:.4g} output noise")
    result["input_thermal_density"] = math.sqrt(total ** 2 - flicker_squares) / gain
    return result


# PASSIVES

def slope(short, long, short_size, long_size):
    """Increment per unit size between two drawn sizes, so that fixed end parts drop out."""
    if long_size <= short_size:
        raise ValueError(f"the long size {long_size} must exceed the short one {short_size}")
    increment = (long - short) / (long_size - short_size)
    if not increment > 0:
        raise ValueError(f"{long} at {long_size} is not above {short} at {short_size}")
    return increment


# ACROSS CORNERS

def extreme(values, greatest=True):
    """(key, value) of the greatest or least of a mapping; the first key wins a tie."""
    if not values:
        raise ValueError("no values to compare")
    best = None
    for key, value in values.items():
        if not math.isfinite(value):
            raise ValueError(f"{key} is {value}")
        if best is None or (value > best[1] if greatest else value < best[1]):
            best = (key, value)
    return best
