"""Hand estimate of a current unit's mismatch from the kit's Pelgrom parameters and simulated sensitivities."""

import json
import math
import os
import re
import subprocess
import tempfile

from spicelib import RawRead
from spicelib.sim.simulator import SpiceSimulatorError
from spicelib.simulators.ngspice_simulator import NGspiceSimulator

from gabbro.characterise.estimates import check_run

PARAMETERS = ("delvto", "factuo", "dw", "dl")
STEP = 1e-3           # gate offset of each shifted copy, V
RUN_TIMEOUT = 300     # s
SHIFTED = re.compile(r"^i\(vshift(\d+)\)$")
WARNING_LINE = re.compile(r"^\s*warning\b|\bignored\b", re.IGNORECASE)


class KitNGspice(NGspiceSimulator):
    # spicelib passes -D ngbehavior=kiltpsa by default, and under it ngspice cannot find
    # the sections of the kit's cornerMOSlv.lib. Run without a mode, as the benches do.
    _compatibility_mode = None


# KIT PARAMETERS
def read_kit_mismatch(text, device="sg13g2_lv_nmos"):
    """The mismatch parameters of device from the kit's mismatch library text.

    delvto (V um) and factuo (relative, um) scale as one over the root of
    the gate area, dw and dl (m) are absolute and per device.
    """
    values = {}
    for name in PARAMETERS:
        matches = re.findall(rf"^\s*\.param\s+{device}_{name}_mm\s*=\s*(\S+)\s*$", text, re.MULTILINE)
        if not matches:
            raise ValueError(f"no parameter {device}_{name}_mm in the mismatch library")
        if len(matches) > 1:
            raise ValueError(f"parameter {device}_{name}_mm is set {len(matches)} times in the mismatch library")
        try:
            values[name] = float(matches[0])
        except ValueError:
            raise ValueError(f"parameter {device}_{name}_mm is not a number: {matches[0]!r}") from None
        if not math.isfinite(values[name]) or values[name] <= 0:
            raise ValueError(f"parameter {device}_{name}_mm must be positive, not {values[name]}")
    return values


def read_kit_library(path, device="sg13g2_lv_nmos"):
    try:
        with open(path) as text:
            return read_kit_mismatch(text.read(), device)
    except OSError as error:
        raise ValueError(f"cannot read the kit's mismatch library: {error}") from None


# ESTIMATE
def c4(n):
    """Mean of the n - 1 sample standard deviation over the true one, for normal samples."""
    if n < 2:
        raise ValueError(f"n must be at least 2, not {n}")
    return math.sqrt(2 / (n - 1)) * math.exp(math.lgamma(n / 2) - math.lgamma((n - 1) / 2))


def check_sensitivities(sensitivities):
    if not sensitivities or any(not math.isfinite(s) or s <= 0 for s in sensitivities):
        raise ValueError(f"sensitivities must be positive numbers, not {sensitivities}")


def unit_sigma(sensitivities, w, l, parameters):
    """Relative sigma of a unit current built of equal devices w x l (um).

    sensitivities holds (dI/dVg)/I in 1/V for each device of the unit, so a
    threshold shift counts with its own device's weight. The mobility and
    width and length terms take the same weights normalised to a sum of one.
    """
    check_sensitivities(sensitivities)
    if w <= 0 or l <= 0:
        raise ValueError(f"w and l must be positive, not {w} and {l}")
    root_area = math.sqrt(w * l)
    sigma_vt = parameters["delvto"] / root_area
    sigma_beta = parameters["factuo"] / root_area
    sigma_shape = math.hypot(parameters["dw"] / (w * 1e-6), parameters["dl"] / (l * 1e-6))
    total = sum(sensitivities)
    weights = [s / total for s in sensitivities]
    threshold = math.sqrt(sum((s * sigma_vt) ** 2 for s in sensitivities))
    mobility = math.sqrt(sum((q * sigma_beta) ** 2 for q in weights))
    shape = math.sqrt(sum((q * sigma_shape) ** 2 for q in weights))
    return math.sqrt(threshold ** 2 + mobility ** 2 + shape ** 2)


def equal_weight_sigma(sensitivities, w, l, parameters):
    """unit_sigma with every device given the mean sensitivity, which ignores where it sits in the stack."""
    check_sensitivities(sensitivities)
    mean = sum(sensitivities) / len(sensitivities)
    return unit_sigma([mean] * len(sensitivities), w, l, parameters)


# AGAINST THE DAC BENCH
def bench_error(units, samples):
    """Relative standard error of the bench figure, the mean over samples of the sample sigma of units currents.

    Each sample sigma has a mean of c4 times the true sigma and a variance of
    (1 - c4^2) times its square.
    """
    if not isinstance(samples, int) or samples < 1:
        raise ValueError(f"samples must be a positive integer, not {samples!r}")
    factor = c4(units)
    return math.sqrt(1 - factor ** 2) / factor / math.sqrt(samples)


def within(measured, estimate, band):
    """Whether measured lies within the relative band of estimate."""
    if not all(math.isfinite(value) and value > 0 for value in (measured, estimate, band)):
        raise ValueError(f"measured, estimate and band must be positive numbers, not {measured}, {estimate}, {band}")
    return abs(measured / estimate - 1) <= band


def nearer(measured, first, second):
    """Whether measured lies strictly nearer first than second."""
    if not all(math.isfinite(value) for value in (measured, first, second)):
        raise ValueError(f"measured, first and second must be numbers, not {measured}, {first}, {second}")
    return abs(measured - first) < abs(measured - second)


def read_bench_figure(path, figure="spec.dac_mismatch"):
    """One figure of a signoff report, which must be a positive number."""
    try:
        with open(path) as report:
            value = json.load(report)["figures"][figure]
    except OSError as error:
        raise ValueError(f"cannot read the signoff report: {error}") from None
    except (json.JSONDecodeError, KeyError, TypeError) as error:
        raise ValueError(f"{path} holds no figure {figure}: {error!r}") from None
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise ValueError(f"{path}: {figure} must be a positive number, not {value!r}")
    return float(value)


# SENSITIVITY RUN
def sensitivity_deck(w, l, series, segments, current, drain, corner="mos_tt", step=STEP):
    """ngspice deck of a diode reference, the unit, and a copy of the unit for each device with that
    device's gate raised by step, so that one operating point gives every current.
    """
    for name, value in (("series", series), ("segments", segments)):
        if not isinstance(value, int) or value < 1:
            raise ValueError(f"{name} must be a positive integer, not {value!r}")
    devices = series * segments
    size = f"sg13_lv_nmos w={w:g}u l={l:g}u ng=1"
    lines = ["* unit current sensitivity to each device's gate", f".lib cornerMOSlv.lib {corner}",
             f"Iref 0 ref {current:.6g}"]
    for segment in range(segments):
        nodes = ["ref"] + [f"r{segment}_{k}" for k in range(series - 1)] + ["0"]
        for k in range(series):
            lines.append(f"XR{segment}_{k} {nodes[k]} ref {nodes[k + 1]} 0 {size}")

    copies = ["base"] + [f"shift{index}" for index in range(devices)]
    for copy in copies:
        lines.append(f"V{copy} {copy}_d 0 {drain:.6g}")
        if copy != "base":
            lines.append(f"V{copy}_g {copy}_g ref {step:.6g}")
        index = 0
        for segment in range(segments):
            nodes = [f"{copy}_d"] + [f"{copy}_{segment}_{k}" for k in range(series - 1)] + ["0"]
            for k in range(series):
                gate = f"{copy}_g" if copy == f"shift{index}" else "ref"
                lines.append(f"X{copy}_{index} {nodes[k]} {gate} {nodes[k + 1]} 0 {size}")
                index += 1

    lines += [".save " + " ".join(f"i(v{copy})" for copy in copies), ".op", ".end"]
    return "\n".join(lines) + "\n"


def read_operating_point(path):
    """Every vector of a binary ngspice operating-point raw file, by name.

    A file that does not read, holds anything but one real point, repeats a
    name or holds a value that is not finite raises ValueError.
    """
    try:
        with open(path, "rb") as handle:
            data = handle.read()
    except OSError as error:
        raise ValueError(f"cannot read the raw file: {error}") from None

    # spicelib 1.6 loops forever on an ASCII raw file with anything after its values, so only
    # binary files are taken. ngspice writes binary unless filetype is set to ascii.
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise ValueError(f"{path} is not a binary ngspice raw file")
    try:
        raw = RawRead(path, dialect="ngspice", verbose=False)
        plots, points, names = raw.get_nr_plots(), raw.get_len(), raw.get_trace_names()
    except Exception as error:
        raise ValueError(f"{path} does not read as an ngspice raw file: {error}") from None
    values_size = len(data) - marker - len(b"Binary:\n")
    if plots != 1 or points != 1 or values_size != 8 * len(names):
        raise ValueError(f"{path} holds {plots} plots of {points} points in {values_size} bytes, "
                         f"not one operating point of {len(names)} real values")
    repeated = sorted({name for name in names if names.count(name) > 1})
    if repeated:
        raise ValueError(f"{path} holds {', '.join(repeated)} more than once")

    values = {}
    for name in names:
        value = float(raw.get_trace(name).get_wave()[0])
        if not math.isfinite(value):
            raise ValueError(f"{path}: {name} is {value}")
        values[name] = value
    return values


def parse_sensitivities(path, devices, step=STEP):
    """(dI/dVg)/I in 1/V for each device, from the raw file of sensitivity_deck."""
    values = read_operating_point(path)
    shifted = {int(match.group(1)) for match in map(SHIFTED.match, values) if match}
    missing = [name for name in ["i(vbase)"] + [f"i(vshift{k})" for k in range(devices)] if name not in values]
    if missing:
        raise ValueError(f"{path} lacks {', '.join(missing)}")
    extra = sorted(index for index in shifted if index >= devices)
    if extra:
        raise ValueError(f"{path} holds shifted copies {extra} beyond the {devices} devices")

    # The supply's branch current flows into its positive node, so a unit that sinks current reads negative.
    base = -values["i(vbase)"]
    if not base > 0:
        raise ValueError(f"the unit carries no current ({base})")
    sensitivities = []
    for k in range(devices):
        current = -values[f"i(vshift{k})"]
        if not current > 0:
            raise ValueError(f"copy {k} carries no current ({current})")
        sensitivities.append((current - base) / base / step)
    return sensitivities


def kit_spiceinit(pdk_root):
    """The kit's .spiceinit with its paths written out and ngspice held to one thread.

    spicelib passes no environment of its own to ngspice, so the kit's paths
    are written into the copy instead of being left to PDK_ROOT and PDK.
    """
    path = os.path.join(pdk_root, "ihp-sg13g2", "libs.tech", "ngspice", ".spiceinit")
    try:
        with open(path) as source:
            text = source.read()
    except OSError as error:
        raise RuntimeError(f"cannot read the kit's .spiceinit: {error}") from None
    text = text.replace("$PDK_ROOT", pdk_root).replace("$PDK", "ihp-sg13g2")
    return text + "\nset num_threads=1\n"


def run_deck(text, folder, pdk_root=None, timeout=RUN_TIMEOUT):
    """Run a deck through spicelib in folder and return the path of its raw file.

    A run that exits with an error, reports one in its log or writes no raw
    file raises RuntimeError.
    """
    pdk_root = pdk_root or os.environ.get("PDK_ROOT", "/opt/pdk")
    with open(os.path.join(folder, ".spiceinit"), "w") as spiceinit:
        spiceinit.write(kit_spiceinit(pdk_root))
    deck = os.path.join(folder, "unit.sp")
    with open(deck, "w") as handle:
        handle.write(text)

    try:
        returncode = KitNGspice.run(deck, timeout=timeout, cwd=folder, exe_log=True)
    except subprocess.TimeoutExpired:
        raise RuntimeError(f"ngspice ran longer than {timeout} s") from None
    except SpiceSimulatorError as error:
        raise RuntimeError(f"ngspice did not start: {error}") from None
    log = ""
    for name in ("unit.log", "unit.exe.log"):
        if os.path.exists(os.path.join(folder, name)):
            with open(os.path.join(folder, name), errors="replace") as handle:
                log += handle.read()
    try:
        check_run(log, returncode)
        for line in log.splitlines():
            if WARNING_LINE.search(line):
                raise RuntimeError(f"ngspice reported: {line.strip()}")
    except RuntimeError as error:
        raise RuntimeError(f"{error}\n{log[-1000:]}") from None
    raw = os.path.join(folder, "unit.raw")
    if not os.path.exists(raw):
        raise RuntimeError("ngspice wrote no raw file")
    return raw


def run_sensitivities(w, l, series, segments, current, drain, pdk_root=None, corner="mos_tt"):
    """(dI/dVg)/I in 1/V for each device of a unit, from one operating point of sensitivity_deck."""
    deck = sensitivity_deck(w, l, series, segments, current, drain, corner)
    with tempfile.TemporaryDirectory(prefix="gabbro_mismatch_") as folder:
        raw = run_deck(deck, folder, pdk_root)
        return parse_sensitivities(raw, series * segments)
