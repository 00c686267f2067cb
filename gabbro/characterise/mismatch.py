"""Hand estimate of a current unit's mismatch from the kit's Pelgrom parameters and simulated sensitivities."""

import math
import os
import re
import subprocess
import tempfile

PARAMETERS = ("delvto", "factuo", "dw", "dl")


def read_kit_mismatch(text, device="sg13g2_lv_nmos"):
    """The mismatch parameters of device from the kit's mismatch library text.

    delvto (V um) and factuo (relative, um) scale as one over the root of
    the gate area, dw and dl (m) are absolute and per device.
    """
    values = {}
    for name in PARAMETERS:
        match = re.search(rf"^\s*\.param\s+{device}_{name}_mm\s*=\s*(\S+)\s*$", text, re.MULTILINE)
        if not match:
            raise ValueError(f"no parameter {device}_{name}_mm in the mismatch library")
        try:
            values[name] = float(match.group(1))
        except ValueError:
            raise ValueError(f"parameter {device}_{name}_mm is not a number: {match.group(1)!r}") from None
        if not math.isfinite(values[name]) or values[name] <= 0:
            raise ValueError(f"parameter {device}_{name}_mm must be positive, not {values[name]}")
    return values


def c4(n):
    """Mean of the n - 1 sample standard deviation over the true one, for normal samples."""
    if n < 2:
        raise ValueError(f"n must be at least 2, not {n}")
    return math.sqrt(2 / (n - 1)) * math.exp(math.lgamma(n / 2) - math.lgamma((n - 1) / 2))


def unit_sigma(sensitivities, w, l, parameters):
    """Relative sigma of a unit current built of equal devices w x l (um).

    sensitivities holds (dI/dVg)/I in 1/V for each device of the unit, so a
    threshold shift counts with its own device's weight. The mobility and
    width and length terms take the same weights normalised to a sum of one.
    """
    if not sensitivities or any(not math.isfinite(s) or s <= 0 for s in sensitivities):
        raise ValueError(f"sensitivities must be positive numbers, not {sensitivities}")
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


def sensitivity_deck(w, l, series, segments, current, drain, corner="mos_tt"):
    """ngspice deck: a diode reference and one unit, each unit device with its own gate source."""
    lines = ["* unit current sensitivity to each device's gate", f".lib cornerMOSlv.lib {corner}",
             f"Iref 0 ref {current:.6g}", f"Vd d 0 {drain:.6g}"]
    for segment in range(segments):
        nodes = ["ref"] + [f"r{segment}_{k}" for k in range(series - 1)] + ["0"]
        for k in range(series):
            lines.append(f"XR{segment}_{k} {nodes[k]} ref {nodes[k + 1]} 0 sg13_lv_nmos w={w:g}u l={l:g}u ng=1")
    index = 0
    for segment in range(segments):
        nodes = ["d"] + [f"u{segment}_{k}" for k in range(series - 1)] + ["0"]
        for k in range(series):
            lines.append(f"Vg{index} g{index} ref 0")
            lines.append(f"XU{index} {nodes[k]} g{index} {nodes[k + 1]} 0 sg13_lv_nmos w={w:g}u l={l:g}u ng=1")
            index += 1
    lines += [".control", "op", "let now = -i(vd)", 'echo "current base $&now"']
    for k in range(index):
        lines += [f"alter vg{k} dc = 1m", "op", "let now = -i(vd)", f'echo "current {k} $&now"', f"alter vg{k} dc = 0"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def parse_sensitivities(text, devices, step=1e-3):
    found = dict(re.findall(r"^current (\S+) (\S+)\s*$", text, re.MULTILINE))
    try:
        base = float(found["base"])
        shifted = [float(found[str(k)]) for k in range(devices)]
    except (KeyError, ValueError):
        raise ValueError("the sensitivity run did not print every current") from None
    if not base > 0:
        raise ValueError(f"the unit carries no current ({base})")
    return [(value - base) / base / step for value in shifted]


def run_sensitivities(w, l, series, segments, current, drain, pdk_root=None):
    """Run the sensitivity deck in its own folder with one thread and return (dI/dVg)/I per device."""
    pdk_root = pdk_root or os.environ.get("PDK_ROOT", "/opt/pdk")
    spiceinit = os.path.join(pdk_root, "ihp-sg13g2", "libs.tech", "ngspice", ".spiceinit")
    with tempfile.TemporaryDirectory() as folder:
        with open(spiceinit) as source, open(os.path.join(folder, ".spiceinit"), "w") as copy:
            copy.write(source.read())
        with open(os.path.join(folder, "unit.sp"), "w") as deck:
            deck.write(sensitivity_deck(w, l, series, segments, current, drain))
        env = dict(os.environ, PDK_ROOT=pdk_root, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
        result = subprocess.run(["ngspice", "-b", "unit.sp"], cwd=folder, env=env, capture_output=True, text=True,
                                timeout=300)
    if result.returncode != 0:
        raise RuntimeError(f"ngspice failed: {result.stderr[-500:]}")
    return parse_sensitivities(result.stdout, series * segments)
