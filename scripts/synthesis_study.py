"""The ctdsm synthesis study, from doc/synthesis/kit_estimates.json into doc/synthesis/."""

import os

os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")
os.environ.setdefault("OMP_NUM_THREADS", "1")

import argparse  # noqa: E402
import json  # noqa: E402
import math  # noqa: E402
import subprocess  # noqa: E402
import sys  # noqa: E402
import time  # noqa: E402
from dataclasses import replace  # noqa: E402
from multiprocessing import Pool  # noqa: E402

import numpy as np  # noqa: E402

sys.path.insert(0, os.getcwd())

from gabbro.characterise import tone_gain  # noqa: E402
from gabbro.synthesis import calibration, ctmodel, design, eld, ntf, report, scaling, simulate, trim  # noqa: E402

OUT = "doc/synthesis"
KIT = os.path.join(OUT, "kit_estimates.json")
TS = 3.125e-9
FS = 1 / TS
UNIT = 0.025                    # V differential per quantizer unit
BOLTZMANN = 1.380649e-23
CORNERS = ("tt", "ss_hot", "ff_cold", "ss_fastrc")
TD = {"tt": 0.15, "ss_hot": 0.30, "ff_cold": 0.05, "ss_fastrc": 0.30}    # assumed until the delay bench exists
SAMPLES = 2 ** 15
SWITCH_SETTLING = 0.05          # a trim unit's R_on C_unit, in Ts
SWITCH_WIDTH = 4e-6             # the kit_estimates transmission gate
MINIMUM_WIDTH = 0.15e-6
TAP_BUFFER_OHM = 175.0
LADDER_MISMATCH = 0.01          # per-bit sigma of Rc and Cc
DAC_SIGMA = (0.001, 0.005, 0.005)
BETTER_DAC_SIGMA = (0.0007, 0.0025, 0.0025)
STAGE1_OPTIONS = os.path.join(OUT, "stage1_options.json")
STAGE1_VARIANTS = (("o37", DAC_SIGMA), ("o37", BETTER_DAC_SIGMA), ("o23", BETTER_DAC_SIGMA), ("o24", BETTER_DAC_SIGMA))
EVERY_CORNER = ("o37", "o23", "o24")    # with BETTER_DAC_SIGMA
PLAN_OTHER_SUPPLY = 3.1e-3      # stages 2 and 3, comparators, latches and clock, tap buffers, reference and bias
COMPARATOR_SIGMA_V = 0.004
DAC1_GM_OVER_ID = 5.0           # long-channel unit sources
SEEDS = range(1, 31)
CHARGE_ROW = 0.2                # dac_charge row, % of a unit's period charge with the outputs 0.1 V apart
SLOPE_ROW = 0.3                 # dac_output_slope row, % between outputs at 0.6 and 0.8 V
PLAN_STAGE1_PEAK = 0.2          # V differential, the plan's stage 1 swing for the transition-charge figures
CALIBRATION_RC = tuple(round(0.8 + 0.05 * i, 2) for i in range(10))
CALIBRATION_TD = (0.0, 0.05, 0.1, 0.15, 0.2, 0.25, 0.3, 0.35)
CALIBRATION_SEEDS = (1, 2, 3)
CHARGE_PERCENT = (0.05, 0.1, 0.2, 0.5, 1.0, 2.0, 5.0, 10.5)
SLOPE_PERCENT = (0.1, 0.3, 1.0, 3.0)


# KIT FIGURES
def kit_figures():
    with open(KIT, encoding="utf-8") as source:
        kit = json.load(source)
    figures = kit["figures"]
    tt = figures["tt"]
    corners = {}
    for name in CORNERS:
        corner = figures[name]
        rc = (corner["rppd"]["w0.5um"]["sheet_ohm_per_square"] / tt["rppd"]["w0.5um"]["sheet_ohm_per_square"]
              * corner["cmim"]["ff_per_um2"] / tt["cmim"]["ff_per_um2"])
        temperature = kit["corners"][name]["temperature_c"] + 273.15
        gm1 = corner["gm1"]["gm1_s"]
        dac1_unit = gm1 * UNIT
        dac_noise = 8 * 4 * BOLTZMANN * temperature * (2 / 3) * DAC1_GM_OVER_ID * dac1_unit
        stage1 = corner["noise"]["input_nv"] * 1e-9
        density = math.sqrt(stage1 ** 2 + dac_noise / gm1 ** 2)
        switch = corner["switch"]
        corners[name] = {
            "rc": rc,
            "resistor": corner["rppd"]["w0.5um"]["sheet_ohm_per_square"] / tt["rppd"]["w0.5um"]["sheet_ohm_per_square"],
            "gm1_s": gm1,
            "gm1_rdeg": corner["gm1"]["gm1_rdeg"],
            "hd3_dbc": corner["gm1"]["hd3_fft_dbc"],
            "cubic": -corner["gm1"]["cubic_per_v2"] * UNIT ** 2,
            "stage1_nv": stage1 * 1e9,
            "dac1_nv": math.sqrt(dac_noise) / gm1 * 1e9,
            "input_nv": density * 1e9,
            "noise_units": (density / UNIT) ** 2 * FS,
            "switch_product": switch["on_ohm"] * switch["off_ff"] * 1e-15,
            "switch_on_ohm": switch["on_ohm"],
            "switch_off_f": switch["off_ff"] * 1e-15,
            "rppd_ff_per_kohm": corner["rppd"]["w0.5um"]["cap_ff_per_kohm"],
            "cmim_ff_per_um2": corner["cmim"]["ff_per_um2"],
            "tau": 0.5 + TD[name],
        }
    return kit, corners


def thermal_snr(density_nv):
    signal = (0.2 * 10 ** (-3 / 20)) ** 2 / 2
    return 10 * math.log10(signal / ((density_nv * 1e-9) ** 2 * 10e6))


# RUNS
def base_model(tau=None, choice=design.CHOICE):
    loop, coefficients = design.matched(choice)
    model = ctmodel.nominal(loop, coefficients, choice.tau)
    return model if tau is None else replace(model, tau=tau)


def measure(model, samples=SAMPLES, seed=1):
    try:
        value, result = ctmodel.sndr(model, samples=samples, seed=seed)
        return {"sndr_db": round(value, 2), "peaks": [round(float(p), 3) for p in result.peaks(ctmodel.SETTLE)]}
    except ctmodel.Diverged:
        return {"sndr_db": None, "diverged": True}


def task_amplitude(h_inf, amplitude):
    shape = ntf.design(3, 16, h_inf)
    return h_inf, amplitude, round(simulate.sqnr(shape, amplitude), 2)


def task_robust(rc, tau, gmr, direct):
    model = ctmodel.corner(base_model(tau), rc=rc, gmr=gmr, direct=direct)
    return {"rc": rc, "tau": tau, "gmr": gmr, "direct": direct, **measure(model)}


def task_delay(tau):
    return {"tau": tau, **measure(base_model(tau))}


def task_leak(leak):
    choice = replace(design.CHOICE, p1=leak, p2=leak)
    loop, coefficients = design.matched(choice)
    return {"leak": leak, "coefficients": [float(c) for c in coefficients],
            **measure(ctmodel.nominal(loop, coefficients, choice.tau))}


def task_gain(h_inf, rc, tau):
    choice = replace(design.CHOICE, h_inf=h_inf)
    model = ctmodel.corner(base_model(tau, choice), rc=rc)
    return {"h_inf": h_inf, "rc": rc, "tau": tau, **measure(model)}


def task_startup(name, rc, tau, factor):
    model = ctmodel.corner(base_model(tau), rc=rc, trim=factor)
    return {"corner": name, "rc": rc, "tau": tau, "factor": factor, **measure(model)}


def row_transition(corner, stage1_volts):
    """Every DAC1 unit at the dac_charge and dac_output_slope rows, unsigned. A unit in volts follows rppd."""
    return ctmodel.unsigned(CHARGE_ROW, stage1_volts * corner["resistor"], slope=SLOPE_ROW)


def corner_model(corner, factor, tap_lag, stage1_volts, noise=True, cubic=True, transition=True, tau=None):
    model = replace(base_model(corner["tau"] if tau is None else tau), tap_lag=tap_lag,
                    noise=corner["noise_units"] if noise else 0.0, cubic=corner["cubic"] if cubic else 0.0,
                    transition=row_transition(corner, stage1_volts) if transition else None)
    return ctmodel.corner(model, rc=corner["rc"], trim=factor)


def task_corner(name, corner, factor, tap_lag, stage1_volts):
    quantization = measure(corner_model(corner, factor, tap_lag, stage1_volts, noise=False, cubic=False,
                                        transition=False))
    everything = measure(corner_model(corner, factor, tap_lag, stage1_volts))
    return {"corner": name, "factor": factor, "quantization": quantization, "all": everything}


def draws(seed, dac_sigma=DAC_SIGMA):
    """The seed's relative errors: DAC units, comparator offsets (quantizer units) and ladder bits."""
    generator = np.random.default_rng(seed)
    units = ctmodel.UNITS
    dac = [sigma * generator.standard_normal(units) for sigma in dac_sigma]
    offsets = generator.standard_normal(units) * COMPARATOR_SIGMA_V / UNIT
    capacitive = LADDER_MISMATCH * generator.standard_normal(units)
    resistive = LADDER_MISMATCH * generator.standard_normal(units)
    return {"dac": dac, "offsets": offsets, "capacitive": capacitive, "resistive": resistive}


MISMATCH_PARTS = ("dac1", "dac23", "offsets", "ladder")


def apply(model, errors, parts=MISMATCH_PARTS):
    """The model with the named parts of a seed's errors."""
    dac = [np.asarray(d, dtype=float) for d in model.dac]
    if "dac1" in parts:
        dac[0] = dac[0] * (1 + errors["dac"][0])
    if "dac23" in parts:
        dac[1] = dac[1] * (1 + errors["dac"][1])
        dac[2] = dac[2] * (1 + errors["dac"][2])
    model = replace(model, dac=tuple(dac))
    if "offsets" in parts:
        model = replace(model, thresholds=tuple(np.asarray(model.thresholds) + errors["offsets"]))
    if "ladder" in parts:
        model = replace(model,
                        direct_capacitive=tuple(np.asarray(model.direct_capacitive) * (1 + errors["capacitive"])),
                        direct_resistive=tuple(np.asarray(model.direct_resistive) * (1 + errors["resistive"])))
    return model


def draw(model, seed, dac_only=False, dac_sigma=DAC_SIGMA):
    return apply(model, draws(seed, dac_sigma), ("dac1",) if dac_only else MISMATCH_PARTS)


def task_mismatch(seed, corner, factor, tap_lag, stage1_volts, label="present", dac_sigma=DAC_SIGMA):
    alone = measure(draw(base_model(), seed, dac_only=True, dac_sigma=dac_sigma), seed=seed)
    everything = measure(draw(corner_model(corner, factor, tap_lag, stage1_volts), seed, dac_sigma=dac_sigma), seed=seed)
    return {"seed": seed, "design": label, "dac1_alone": alone, "all": everything}


# SNDR BUDGET
SHARES = ("td", "thermal", "dac1", "dac23", "hd3", "transition", "ladder", "offsets", "tap_buffers")


def budget_model(corner, factor, tap_lag, stage1_volts, seed, share, dac_sigma=DAC_SIGMA):
    """The ss_hot loop at its trim code and the design delay, with one share of the errors, 'quantization' for none or 'all'."""
    model = corner_model(corner, factor, tap_lag if share in ("tap_buffers", "all") else 0.0, stage1_volts,
                         noise=share in ("thermal", "all"), cubic=share in ("hd3", "all"),
                         transition=share in ("transition", "all"),
                         tau=corner["tau"] if share in ("td", "all") else design.CHOICE.tau)
    parts = tuple(part for part in MISMATCH_PARTS if share in (part, "all"))
    return apply(model, draws(seed, dac_sigma), parts)


def task_share(label, corner, factor, tap_lag, stage1_volts, seed, share, dac_sigma=DAC_SIGMA):
    return {"design": label, "seed": seed, "share": share,
            **measure(budget_model(corner, factor, tap_lag, stage1_volts, seed, share, dac_sigma), seed=seed)}


def power_sum(shares):
    """Each share's noise power over the tone's (from its run's SNDR less the quantization run's), and their sum in dB."""
    runs = {r["share"]: r for r in shares}
    noise = {name: 10 ** (-report.sndr_of(run) / 10) for name, run in runs.items()}
    quantization = noise["quantization"]
    parts = {name: noise[name] - quantization for name in SHARES}
    total = quantization + sum(parts.values())
    return {"quantization_db": -10 * math.log10(quantization),
            "shares_db": {name: (-10 * math.log10(value) if value > 0 else None) for name, value in parts.items()},
            "sum_db": -10 * math.log10(total), "all_db": report.sndr_of(runs["all"])}


def stage1_corner(corner, option, name="ss_hot"):
    """The corner's figures with stage 1 replaced by an option of benches/stage1_options.py.

    gm1's third-order term is taken from the option's HD3 at -3 dBFS as a
    compressive cubic, the sense of the present pair's fit.
    """
    figures = option["corners"][name]
    amplitude = 0.2 * 10 ** (-3 / 20)
    cubic_per_v2 = 4 * 10 ** (figures["hd3_fft_dbc"] / 20) / amplitude ** 2
    density = math.hypot(figures["input_nv"], figures["dac1_nv"]) * 1e-9
    return {**corner, "gm1_s": figures["gm1_ms"] * 1e-3, "hd3_dbc": figures["hd3_fft_dbc"],
            "cubic": cubic_per_v2 * UNIT ** 2, "stage1_nv": figures["input_nv"], "dac1_nv": figures["dac1_nv"],
            "input_nv": density * 1e9, "noise_units": (density / UNIT) ** 2 * FS}


def supply_estimate(stage1_tail, gm1, values):
    """Supply current at tt in A: stage 1 and the three DACs from the design, the other blocks from the plan's budget lines."""
    dacs = 8 * (gm1 * UNIT + values["dac2_unit"] + values["dac3_unit"])
    return 2 * stage1_tail + dacs + PLAN_OTHER_SUPPLY


def variants(corners, stage1_volts, values):
    """The designs whose SNDR budget the study writes: the present one and the changes that win it back."""
    with open(STAGE1_OPTIONS, encoding="utf-8") as source:
        options = {o["name"]: o for o in json.load(source)["options"]}
    present_supply = supply_estimate(0.6e-3, values["gm1"], values)
    result = [{"label": "present", "description": "the design above",
               "changes": {"supply estimate at tt": f"{present_supply * 1e3:.2f} mA"},
               "corner": corners["ss_hot"], "stage1_volts": stage1_volts, "dac_sigma": DAC_SIGMA}]
    for name, sigma in STAGE1_VARIANTS:
        option = options[name]
        hot = stage1_corner(corners["ss_hot"], option)
        tt = option["corners"]["tt"]
        scale = tt["gm1_ms"] * 1e-3 / values["gm1"]
        circuit = option["circuit"]
        worst = option["worst_hd3_dbc"]
        changes = {
            "stage 1": f"{option['current_ma']:g} mA a side (was 0.6), pair {circuit['pair']}, degeneration "
                       f"{circuit['degeneration']}, loads {circuit['loads']} with {circuit['load_resistors']} at their sources, "
                       f"tails {circuit['tails']} with {circuit['tail_resistors']}, W/L in um (stage 1 option {name})",
            "Gm1 at tt": f"{tt['gm1_ms']:.3f} mS (was {values['gm1'] * 1e3:.3f})",
            "HD3 of gm1": f"{hot['hd3_dbc']:.1f} dBc at ss_hot, {worst:.1f} dBc at {option['worst_hd3_corner']} (the worst corner)",
            "DAC1 unit": f"{values['dac1_unit'] * scale * 1e6:.2f} uA (was {values['dac1_unit'] * 1e6:.2f})",
            "C1": f"{values['c1'] * scale * 1e12:.2f} pF floating (was {values['c1'] * 1e12:.2f})",
            "R1": f"{values['r1'] / scale / 1e3:.1f} kOhm (was {values['r1'] / 1e3:.1f})",
            "input noise at ss_hot": f"{hot['input_nv']:.2f} nV/rtHz with DAC1 (was {corners['ss_hot']['input_nv']:.2f})",
            "supply estimate at tt": f"{supply_estimate(option['current_ma'] * 1e-3, tt['gm1_ms'] * 1e-3, values) * 1e3:.2f} mA "
                                     f"(was {present_supply * 1e3:.2f})"}
        if sigma != DAC_SIGMA:
            changes["DAC1 unit sigma"] = (f"{sigma[0] * 100:g} % (was {DAC_SIGMA[0] * 100:g}), "
                                          f"{(DAC_SIGMA[0] / sigma[0]) ** 2:.2f} times the gate area")
            changes["DAC2 and DAC3 unit sigma"] = (f"{sigma[1] * 100:g} % (was {DAC_SIGMA[1] * 100:g}), "
                                                   f"{(DAC_SIGMA[1] / sigma[1]) ** 2:.2f} times the gate area")
        result.append({"label": f"stage 1 option {name}" + (", DAC units matched better" if sigma != DAC_SIGMA else ""),
                       "description": "stage 1 at more current with degenerated loads and tails"
                                      + (", and DAC units of larger area" if sigma != DAC_SIGMA else ""),
                       "changes": changes, "corner": hot, "stage1_volts": stage1_volts, "dac_sigma": sigma})
    return result


# CALIBRATION
METRICS = {"ratio": calibration.ratio, "balanced": calibration.balanced}


def calibration_target(corner, metric):
    """The designed loop's metric: nominal cells, RC 1, the design delay, with the corner's noise and HD3."""
    model = replace(base_model(), noise=corner["noise_units"], cubic=corner["cubic"])
    return calibration.target(model, metric=METRICS[metric])


def task_search(rc, td, seed, factors, corner, targets):
    """Both metrics' searches on the same dout records."""
    model = replace(base_model(0.5 + td), noise=corner["noise_units"], cubic=corner["cubic"])
    records = {}

    def run(code):
        if code not in records:
            try:
                records[code] = calibration.record(ctmodel.corner(model, rc=rc, trim=factors[code]), seed=seed)
            except ctmodel.Diverged as error:
                records[code] = error
        if isinstance(records[code], Exception):
            raise records[code]
        return records[code]

    result = {"rc": rc, "td": td, "seed": seed}
    for name, metric in METRICS.items():
        try:
            code, values = calibration.search(run, targets[name], metric=metric)
        except calibration.Unstable:
            code, values = None, {}
        result[name] = {"code": code, "values": {str(k): v for k, v in values.items()}}
    return result


def task_calibrated(rc, td, code, factor, cc_factor=None):
    model = ctmodel.corner(base_model(0.5 + td), rc=rc, trim=factor, cc_trim=cc_factor)
    return {"rc": rc, "td": td, "code": code, "fixed_cc": cc_factor is not None, **measure(model)}


# TONE GAIN
TONE_FREQUENCY = 1 / 96        # near fB/3


def task_tone_gain(input_gmr, periods):
    """tone_gain of a short dout record at -3 dBFS, with the full scale of the corner and of the nominal cells.

    Also the in-phase and quadrature parts of the fit with no latency, from
    which the in-band STF's magnitude and phase follow.
    """
    model = ctmodel.corner(base_model(), input_gmr=input_gmr)
    amplitude = 8 * 10 ** (-3 / 20)
    samples = ctmodel.SETTLE + round(periods / TONE_FREQUENCY)
    result = ctmodel.run(model, [(amplitude, TONE_FREQUENCY, 0.0)], samples)
    codes = (result.v[ctmodel.SETTLE:] + 8) / 2
    phase = 2 * math.pi * TONE_FREQUENCY * ctmodel.SETTLE
    nominal_scale = 0.2
    volts = amplitude / 8 * nominal_scale
    figures = {"input_gmr": input_gmr, "periods": periods,
               "corner_full_scale": tone_gain.tone_gain(codes, TONE_FREQUENCY, volts, nominal_scale / input_gmr, phase=phase),
               "nominal_full_scale": tone_gain.tone_gain(codes, TONE_FREQUENCY, volts, nominal_scale, phase=phase)}
    in_phase = tone_gain.tone_gain(codes, TONE_FREQUENCY, volts, nominal_scale / input_gmr, phase=phase, delay=0.0)
    quadrature = tone_gain.tone_gain(codes, TONE_FREQUENCY, volts, nominal_scale / input_gmr, phase=phase,
                                     delay=1 / (4 * TONE_FREQUENCY))
    stf_phase = math.atan2(-quadrature, in_phase)
    return {**figures, "stf_magnitude": math.hypot(in_phase, quadrature), "stf_phase_deg": math.degrees(stf_phase),
            "latency_ts": -stf_phase / (2 * math.pi * TONE_FREQUENCY)}


# TRANSITION CHARGE
def task_charge(kind, percent, peak, volts):
    transition = (ctmodel.unsigned if kind == "unsigned" else ctmodel.signed)(percent, volts)
    return {"kind": kind, "percent": percent, "stage1_peak_v": peak, **measure(replace(base_model(), transition=transition))}


def task_slope(percent, volts):
    transition = ctmodel.unsigned(0.0, volts, slope=percent)
    return {"kind": "slope", "percent": percent, **measure(replace(base_model(), transition=transition))}


def opened(model, kind, k_prime, outputs=8):
    """The model with an Rc open, from the per-side conductance of the stage 3 node.

    Each side's node has G = 1/R3 + sum of 1/Rc over the connected bits. A
    bit's DC gain is its 1/Rc over G, and the node's pole is G/C. The
    differential values are the means of the two sides. The resonator's own
    gain stays, so its natural frequency moves with the pole.
    """
    connected = np.ones((2, outputs))
    if kind == "one_rc":
        connected[0, 0] = 0
    elif kind == "one_strap":
        connected[0, :] = 0
    elif kind == "both_straps":
        connected[:, :] = 0
    elif kind != "none":
        raise ValueError(f"unknown open {kind!r}")
    conductance = (1 - outputs * k_prime) + k_prime * connected.sum(axis=1)    # in units of 1/Req
    gain = k_prime * connected / conductance[:, None]                            # per side and bit
    resistive = np.asarray(model.direct_resistive) * gain.mean(axis=0) / k_prime
    loop = model.loop
    p3 = loop.p3 * conductance.mean()
    g = loop.g
    resonance = math.sqrt(g * loop.c2 + loop.p2 * p3)
    return replace(model, loop=replace(loop, p3=p3, resonance=resonance), direct_resistive=tuple(resistive))


def task_open(name, corner, factor, tap_lag, stage1_volts, kind, k_prime):
    model = opened(corner_model(corner, factor, tap_lag, stage1_volts), kind, k_prime)
    return {"corner": name, "open": kind, **measure(model)}


def task_spectrum():
    model = base_model()
    k = simulate.coherent_bin(SAMPLES, 1 / (7 * 32))
    amplitude = 8 * 10 ** (-3 / 20) * float(np.mean(model.dac[0])) / model.input_gain
    result = ctmodel.run(model, [(amplitude, k / SAMPLES, 0.0)], SAMPLES + 256)
    return simulate.spectrum(result.v[256:]).tolist(), k


# LADDER AND TRIM
def ladder_options(d0, corners, p3):
    worst_c = report.greatest({name: c["rppd_ff_per_kohm"] for name, c in corners.items()})[1] * 1e-18
    t3 = TS / p3
    buffered = eld.design(d0, UNIT, 0.24, t3, worst_c)    # one LSB is 50 mV, 25 mV a side
    rail = eld.design(d0, UNIT, 1.2, t3, worst_c)
    return {"rppd_f_per_ohm": worst_c, "t3_s": t3, "buffered": buffered, "rail": rail}


def trim_bank(corners):
    products = {name: c["switch_product"] for name, c in corners.items()}
    x = report.greatest(products)[1] / (SWITCH_SETTLING * TS)
    alpha = x / (1 + x)
    bank = trim.design(0.8, 1.25, alpha)
    per_corner = {}
    for name, c in corners.items():
        xc = c["switch_product"] / (SWITCH_SETTLING * TS)
        factors = trim.Bank(bank.fixed, bank.unit, xc / (1 + xc)).factors()
        code = trim.matched_code(c["rc"], factors)
        per_corner[name] = {"rc": c["rc"], "factors": factors.tolist(), "code": code,
                            "factor": float(factors[code]), "residual": float(c["rc"] * factors[code])}
    return bank, per_corner


def direct_paths(bank, corners, cc):
    """Direct path over its matched value at every code, with Cc banked beside Ceq and with a fixed Cc.

    Both banks take one switch per unit sized for R_on C_unit = SWITCH_SETTLING Ts, no narrower than
    the kit's least width, and the off share follows each corner's R_on C_off.
    """
    table = {}
    for name, c in corners.items():
        x = c["switch_product"] / (SWITCH_SETTLING * TS)
        ceq_factors = trim.Bank(bank.fixed, bank.unit, x / (1 + x)).factors()
        unit = bank.unit * cc
        width = max(SWITCH_WIDTH * c["switch_on_ohm"] * unit / (SWITCH_SETTLING * TS), MINIMUM_WIDTH)
        off = c["switch_off_f"] * width / SWITCH_WIDTH
        cc_factors = trim.Bank(bank.fixed, bank.unit, off / (unit + off)).factors()
        table[name] = {"cc_unit_f": unit, "switch_width_m": width,
                       "banked": (cc_factors / ceq_factors).tolist(), "fixed": (1 / ceq_factors).tolist()}
    return table


# REPORT
def commit():
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True, check=True).stdout.strip()
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], capture_output=True, text=True,
                           check=True).stdout.strip()
    return head + ("-dirty" if dirty else "")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--workers", type=int, default=os.cpu_count())
    arguments = parser.parse_args()
    start = time.time()
    revision = commit()
    kit, corners = kit_figures()
    loop, coefficients = design.matched()
    d1, d2, d3, d0 = (float(c) for c in coefficients)
    ladder = ladder_options(d0, corners, design.CHOICE.p3)
    bank, trims = trim_bank(corners)
    ceq = math.ceil(ladder["buffered"]["ceq"] * 1e13) / 1e13    # next 0.1 pF above the self-capacitance bound
    ladder_values = eld.ladder(TS / (design.CHOICE.p3 * ceq), ceq, ladder["buffered"]["k_prime"])
    tap_lag = TAP_BUFFER_OHM * 4 * ladder_values["cc"] / TS

    # Stage 1 volts per unit of x1 from the nominal loop's peaks, for the transition charge
    nominal_run = measure(base_model())
    levels = scaling.Levels(dac1_unit=corners["tt"]["gm1_s"] * UNIT, ceq=ceq)
    values = scaling.circuit(loop, coefficients, nominal_run["peaks"], levels)
    stage1_volts = values["volts_per_unit"][0]
    hot = corners["ss_hot"]
    hot_factor = trims["ss_hot"]["factor"]
    factors = bank.factors()

    with Pool(arguments.workers) as pool:
        targets = dict(zip(METRICS, pool.starmap(calibration_target, [(corners["tt"], name) for name in METRICS])))
        searches = pool.starmap_async(task_search, [(rc, td, seed, factors, hot, targets) for rc in CALIBRATION_RC
                                                    for td in CALIBRATION_TD for seed in CALIBRATION_SEEDS])
        amplitudes = pool.starmap(task_amplitude, [(h, a) for h in (1.5, 1.7, 2.0, 2.5)
                                                   for a in (-60, -40, -20, -12, -9, -6, -4, -3, -2, -1)])
        gains = pool.starmap(task_gain, [(h, rc, tau) for h in (1.5, 1.7, 2.0, 2.5)
                                         for rc, tau in ((1.0, 0.65), (0.96, 0.85), (1.04, 0.5), (1.04, 0.85))])
        delays = pool.map(task_delay, (0.5, 0.55, 0.65, 0.75, 0.8, 0.85))
        leaks = pool.map(task_leak, (0.0, 0.01, 0.02, 0.04, 0.08))
        robust = pool.starmap(task_robust, [(rc, tau, gmr, direct) for rc in (0.96, 1.0, 1.04)
                                            for tau in (0.5, 0.65, 0.85) for gmr in (0.95, 1.0, 1.05)
                                            for direct in (0.9, 1.0, 1.1)])
        startup = pool.starmap(task_startup, [(name, corners[name]["rc"], tau, 1.25) for name in CORNERS
                                              for tau in (0.5, 0.65, 0.85)])
        corner_runs = pool.starmap(task_corner, [(name, corners[name], trims[name]["factor"], tap_lag, stage1_volts)
                                                 for name in CORNERS])
        mismatch = pool.starmap(task_mismatch, [(seed, hot, hot_factor, tap_lag, stage1_volts) for seed in SEEDS])
        opens = pool.starmap(task_open, [(name, corners[name], trims[name]["factor"], tap_lag, stage1_volts, kind,
                                          ladder_values["cc"] / ceq)
                                         for name in CORNERS for kind in ("none", "one_rc", "one_strap", "both_straps")])
        charges = pool.starmap(task_charge, [(kind, percent, peak, volts) for kind in ("unsigned", "signed")
                                             for percent in CHARGE_PERCENT
                                             for peak, volts in ((PLAN_STAGE1_PEAK, PLAN_STAGE1_PEAK / nominal_run["peaks"][0]),
                                                                 (levels.stage1_peak, stage1_volts))])
        slopes = pool.starmap(task_slope, [(percent, stage1_volts) for percent in SLOPE_PERCENT])
        tone_gains = pool.starmap(task_tone_gain, [(gmr, periods) for gmr in (1.0, 0.89) for periods in (2, 4, 20)])
        budgets = {}
        for variant in variants(corners, stage1_volts, values):
            label, corner, volts, sigma = variant["label"], variant["corner"], variant["stage1_volts"], variant["dac_sigma"]
            runs = mismatch if label == "present" else pool.starmap(
                task_mismatch, [(seed, corner, hot_factor, tap_lag, volts, label, sigma) for seed in SEEDS])
            worst_seed = report.worst([{**r["all"], "seed": r["seed"]} for r in runs])["seed"]
            shares = pool.starmap(task_share, [(label, corner, hot_factor, tap_lag, volts, worst_seed, share, sigma)
                                               for share in ("quantization", "all") + SHARES])
            budgets[label] = {"description": variant["description"], "changes": variant["changes"],
                              "seed": worst_seed, "seeds": runs, "runs": shares, **power_sum(shares)}
        with open(STAGE1_OPTIONS, encoding="utf-8") as source:
            options = {o["name"]: o for o in json.load(source)["options"]}
        chosen = {option: pool.starmap(task_mismatch, [(seed, stage1_corner(corners[name], options[option], name),
                                                         trims[name]["factor"], tap_lag, stage1_volts, name, BETTER_DAC_SIGMA)
                                                        for name in CORNERS for seed in SEEDS])
                  for option in EVERY_CORNER}
        spectrum, signal_bin = pool.apply(task_spectrum)
        searches = searches.get()

        picks = {}
        for r in searches:
            matched = trim.matched_code(r["rc"], factors)
            for code in {matched} | {r[name]["code"] for name in METRICS} - {None}:
                picks[(r["rc"], r["td"], code)] = float(factors[code])
        calibrated = pool.starmap(task_calibrated, [(rc, td, code, factor) for (rc, td, code), factor in sorted(picks.items())])
        fixed_cc = pool.starmap(task_calibrated, [(rc, 0.15, code, float(factors[code]), 1.0) for rc in CALIBRATION_RC
                                                  for code in (trim.matched_code(rc, factors),)])

    # A unit in volts follows rppd, because the quantizer step is ibias times a resistor.
    swings = {r["corner"]: {name: peak * scale * corners[r["corner"]]["resistor"] for name, peak, scale in
                            zip(("stage1_v", "stage2_v", "quantizer_v"), r["all"]["peaks"], values["volts_per_unit"])}
              for r in corner_runs if not r["all"].get("diverged")}
    cost = {}
    for label, option in (("buffered", ladder["buffered"]), ("rail", ladder["rail"])):
        cost[label] = {"dac3_total_a": 8 * d3 * option["ceq"] * UNIT / TS,
                       "gm3_s": loop.c2 * option["ceq"] * UNIT / (values["volts_per_unit"][1] * TS),
                       "cap_area_um2": 2 * option["ceq"] * 1.25 / (corners["tt"]["cmim_ff_per_um2"] * 1e-15),
                       "buffer_a": 2 * 0.5e-3 if label == "buffered" else 0.0}
    ladder["cost"] = cost

    study = {
        "generated_by": "scripts/synthesis_study.py; do not edit",
        "commit": revision,
        "command": f"python scripts/synthesis_study.py --workers {arguments.workers}",
        "seconds": round(time.time() - start, 1),
        "choice": design.CHOICE.__dict__,
        "ntf": {"zeros": [[z.real, z.imag] for z in design.shape().zeros],
                "poles": [[p.real, p.imag] for p in design.shape().poles],
                "numerator": design.shape().numerator.tolist(), "denominator": design.shape().denominator.tolist()},
        "loop": {"c1": loop.c1, "c2": loop.c2, "g": loop.g, "resonance": loop.resonance,
                 "p1": loop.p1, "p2": loop.p2, "p3": loop.p3},
        "coefficients": {"d1": d1, "d2": d2, "d3": d3, "d0": d0},
        "corners": corners, "trim": {"bank": bank.__dict__, "corners": trims},
        "ladder": {**ladder, "chosen_ceq": ceq, "chosen": ladder_values, "tap_lag_ts": tap_lag},
        "amplitudes": amplitudes, "gains": gains, "delays": delays, "leaks": leaks, "robust": robust, "startup": startup,
        "corner_runs": corner_runs, "mismatch": mismatch, "opens": opens, "values": values, "swings": swings,
        "thermal_snr_db": {name: thermal_snr(c["input_nv"]) for name, c in corners.items()},
        "calibration": {"targets_db": targets, "factors": factors.tolist(), "searches": searches,
                        "calibrated": calibrated, "fixed_cc": fixed_cc},
        "direct_paths": direct_paths(bank, corners, ladder_values["cc"]),
        "transition": {"stage1_volts": stage1_volts, "charges": charges, "slopes": slopes},
        "tone_gain": tone_gains,
        "budget": budgets,
        "every_corner": {"dac_sigma": BETTER_DAC_SIGMA, "runs": chosen},
    }
    with open(os.path.join(OUT, "study.json"), "w", encoding="utf-8") as out:
        json.dump(study, out, indent=1, default=float)
    write_tables(study)
    plot(study, spectrum, signal_bin)
    print(f"study written in {study['seconds']} s at {study['commit']}")


def write_tables(study):
    lines = [f"Generated by `{study['command']}` at {study['commit']} from scripts/synthesis_study.py. Do not edit.", ""]

    lines += ["## SQNR against out-of-band gain", "",
              "| h_inf | peak SQNR (dB) at dBFS | -3 dBFS | ctmodel RC 1.0, tau 0.65 | RC 0.96, tau 0.85 | RC 1.04, tau 0.5 | RC 1.04, tau 0.85 |",
              "|---|---|---|---|---|---|---|"]
    for h in (1.5, 1.7, 2.0, 2.5):
        points = [(a, s) for hh, a, s in study["amplitudes"] if hh == h]
        best = max(points, key=lambda p: p[1])
        at3 = next(s for a, s in points if a == -3)
        runs = [report.label(r) for r in study["gains"] if r["h_inf"] == h]
        lines.append(f"| {h} | {best[1]:.1f} at {best[0]} | {at3:.1f} | " + " | ".join(runs) + " |")

    c = study["coefficients"]
    lines += ["", "## Matched coefficients", "",
              f"tau {study['choice']['tau']} Ts, leaks p1 {study['loop']['p1']}, p2 {study['loop']['p2']}, "
              f"p3 {study['loop']['p3']} per Ts, fitted over {study['choice']['fit_samples']} samples.", "",
              "| d1 | d2 | d3 | d0 (direct) | resonator g | resonance (rad/Ts) |", "|---|---|---|---|---|---|",
              f"| {c['d1']:.4f} | {c['d2']:.4f} | {c['d3']:.4f} | {c['d0']:.4f} | {study['loop']['g']:.5f} | {study['loop']['resonance']:.5f} |",
              "", "| tau (Ts) | SQNR at -3 dBFS (dB), coefficients matched at 0.65 |", "|---|---|"]
    lines += [f"| {r['tau']} | {report.label(r)} |" for r in study["delays"]]
    lines += ["", "| leak p1 = p2 (1/Ts) | d1, d2, d3, d0 matched again | SQNR at -3 dBFS (dB) |", "|---|---|---|"]
    lines += [f"| {r['leak']} | {', '.join(f'{c:.3f}' for c in r['coefficients'])} | {report.label(r)} |" for r in study["leaks"]]

    lines += ["", "## Robustness (quantization only)", "",
              "Residual RC after trim, tau = 0.5 Ts + td, Gm R of every transconductor, and the direct path.", "",
              "| RC | tau | least SQNR over Gm R 0.95 to 1.05 and direct 0.9 to 1.1 (dB) | at Gm R, direct |", "|---|---|---|---|"]
    for rc in (0.96, 1.0, 1.04):
        for tau in (0.5, 0.65, 0.85):
            runs = [r for r in study["robust"] if r["rc"] == rc and r["tau"] == tau]
            worst = report.worst(runs)
            lines.append(f"| {rc} | {tau} | {report.label(worst)} | {worst['gmr']}, {worst['direct']} |")
    below = [r for r in study["robust"] if report.sndr_of(r) < 66]
    lines += ["", f"Points under 66 dB: {len(below)} of {len(study['robust'])}."]
    for r in below:
        lines.append(f"- RC {r['rc']}, tau {r['tau']}, Gm R {r['gmr']}, direct {r['direct']}: {report.label(r)} dB")

    bank = study["trim"]["bank"]
    lines += ["", "## Trim", "",
              f"Fixed part {bank['fixed']:.4f}, LSB unit {bank['unit']:.4f} of nominal, off-state share {bank['alpha']:.4f}.", "",
              "| corner | RC factor | code | factor | RC after trim | start-up SQNR at tau 0.5, 0.65, 0.85 (dB) |", "|---|---|---|---|---|---|"]
    for name, t in study["trim"]["corners"].items():
        runs = [report.label(r) for r in study["startup"] if r["corner"] == name]
        lines.append(f"| {name} | {t['rc']:.4f} | {t['code']} | {t['factor']:.4f} | {t['residual']:.4f} | {', '.join(runs)} |")

    lines += ["", "## Corners", "",
              "| corner | tau | RC after trim | quantization (dB) | with noise and HD3 (dB) | input noise (nV/rtHz) | thermal SNR (dB) | HD3 of gm1 (dBc) |",
              "|---|---|---|---|---|---|---|---|"]
    for r in study["corner_runs"]:
        k = study["corners"][r["corner"]]
        lines.append(f"| {r['corner']} | {k['tau']} | {study['trim']['corners'][r['corner']]['residual']:.4f} | "
                     f"{report.label(r['quantization'])} | {report.label(r['all'])} | {k['input_nv']:.2f} | "
                     f"{study['thermal_snr_db'][r['corner']]:.1f} | {k['hd3_dbc']:.1f} |")

    alone = [r["dac1_alone"] for r in study["mismatch"]]
    everything = [r["all"] for r in study["mismatch"]]

    def least(runs):
        return report.label(report.worst(runs))

    lines += ["", "## Mismatch, 30 seeds", "",
              "| case | least SNDR (dB) | median (dB) |", "|---|---|---|",
              f"| DAC1 units at 0.1 % alone, nominal loop | {least(alone)} | {np.median([r['sndr_db'] for r in alone if not r.get('diverged')]):.1f} |",
              f"| everything at ss_hot | {least(everything)} | {np.median([r['sndr_db'] for r in everything if not r.get('diverged')]):.1f} |"]

    lines += ["", "## Rc opens (noise and HD3 on)", "", "| corner | none | one Rc | one side's strap | both straps |",
              "|---|---|---|---|---|"]
    for name in CORNERS:
        runs = {r["open"]: report.label(r) for r in study["opens"] if r["corner"] == name}
        lines.append(f"| {name} | {runs['none']} | {runs['one_rc']} | {runs['one_strap']} | {runs['both_straps']} |")

    v = study["values"]
    lad = study["ladder"]
    lines += ["", "## Circuit values", "", "| value | figure |", "|---|---|",
              f"| Gm1 | {v['gm1'] * 1e3:.3f} mS |", f"| C1 (floating, nominal code) | {v['c1'] * 1e12:.3f} pF |",
              f"| R1 (across stage 1) | {v['r1'] / 1e3:.1f} kOhm |", f"| DAC1 unit | {v['dac1_unit'] * 1e6:.2f} uA |",
              f"| gm2 | {v['gm2'] * 1e3:.3f} mS |", f"| C2 (floating) | {v['c2'] * 1e12:.3f} pF |",
              f"| R2 | {v['r2'] / 1e3:.1f} kOhm |", f"| DAC2 unit | {v['dac2_unit'] * 1e6:.2f} uA |",
              f"| resonator gm (stage 3 into 2) | {v['resonator_gm'] * 1e6:.2f} uS |",
              f"| gm3 | {v['gm3'] * 1e3:.3f} mS |", f"| Req, Ceq (a side) | {v['req'] / 1e3:.2f} kOhm, {v['ceq'] * 1e12:.2f} pF |",
              f"| DAC3 unit | {v['dac3_unit'] * 1e6:.2f} uA |",
              f"| Rc, Cc | {v['rc'] / 1e3:.1f} kOhm, {v['cc'] * 1e15:.1f} fF |", f"| R3, C3 | {v['r3'] / 1e3:.2f} kOhm, {v['c3'] * 1e12:.3f} pF |",
              f"| k', step a side | {v['k_prime']:.4f}, {v['eld_step'] * 1e3:.2f} mV |",
              f"| VH, VL | {v['vh']:.3f} V, {v['vl']:.3f} V |",
              f"| volts per unit (stages 1, 2, 3) | {', '.join(f'{s * 1e3:.2f} mV' for s in v['volts_per_unit'])} |",
              f"| tap buffer output resistance, tap lag | {TAP_BUFFER_OHM:.0f} Ohm, {lad['tap_lag_ts']:.4f} Ts |",
              "", "Peaks at -3 dBFS after start-up, the stage 3 node taken at the samples and on both sides of each DAC edge, with every unit scaled by the corner's rppd.", "",
              "| corner | stage 1 peak (V diff) | stage 2 peak | stage 3 (quantizer) node peak |", "|---|---|---|---|"]
    for name, s in study["swings"].items():
        lines.append(f"| {name} | {s['stage1_v']:.3f} | {s['stage2_v']:.3f} | {s['quantizer_v']:.3f} |")

    b, r = lad["buffered"], lad["rail"]
    lines += ["", "## Ladder scale", "",
              f"At the self-capacitance bound (Rc's capacitance a tenth of Cc, {lad['rppd_f_per_ohm'] * 1e18:.3f} fF per kOhm) and Rc Cc = {lad['t3_s'] * 1e9:.2f} ns.", "",
              "| taps | k' | Req | Ceq | Rc | Cc | R3 | C3 |", "|---|---|---|---|---|---|---|---|"]
    for label, x in (("buffered, 0.24 V", b), ("rails, 1.2 V", r)):
        lines.append(f"| {label} | {x['k_prime']:.4f} | {x['req'] / 1e3:.2f} kOhm | {x['ceq'] * 1e12:.2f} pF | "
                     f"{x['rc'] / 1e3:.1f} kOhm | {x['cc'] * 1e15:.1f} fF | {x['r3'] / 1e3:.2f} kOhm | {x['c3'] * 1e12:.2f} pF |")
    lines += ["", "| taps | DAC3 current, 8 units | gm3 | tap buffers | Ceq bank area, both sides at the top code |", "|---|---|---|---|---|"]
    for label, key in (("buffered, 0.24 V", "buffered"), ("rails, 1.2 V", "rail")):
        x = lad["cost"][key]
        lines.append(f"| {label} | {x['dac3_total_a'] * 1e6:.0f} uA | {x['gm3_s'] * 1e3:.2f} mS | {x['buffer_a'] * 1e3:.1f} mA | "
                     f"{x['cap_area_um2']:.0f} um2 |")
    lines += ["", "## Tone gain", "",
              f"Nominal loop at -3 dBFS, tone at {TONE_FREQUENCY:.5f} of fs, latency {tone_gain.LATENCY} Ts. The STF columns "
              "come from the same fit with no latency.", "",
              "| gm1 | periods | with the corner's full scale | with the nominal full scale | STF magnitude | STF phase | latency |",
              "|---|---|---|---|---|---|---|"]
    for r in study["tone_gain"]:
        lines.append(f"| {r['input_gmr']} | {r['periods']} | {r['corner_full_scale']:.3f} | {r['nominal_full_scale']:.3f} | "
                     f"{r['stf_magnitude']:.3f} | {r['stf_phase_deg']:.2f} deg | {r['latency_ts']:.2f} Ts |")
    lines += calibration_tables(study)
    lines += transition_tables(study)
    lines += budget_tables(study)
    with open(os.path.join(OUT, "tables.md"), "w", encoding="utf-8") as out:
        out.write("\n".join(lines) + "\n")


def calibration_picks(study, metric):
    """Per RC factor and td: the matched code, each seed's pick, the metric at the matched code and the least SQNR over the picks."""
    cal = study["calibration"]
    factors = cal["factors"]
    sqnr = {(r["rc"], r["td"], r["code"]): r for r in cal["calibrated"]}
    points = []
    for rc in CALIBRATION_RC:
        for td in CALIBRATION_TD:
            runs = [r[metric] for r in cal["searches"] if r["rc"] == rc and r["td"] == td]
            matched = trim.matched_code(rc, factors)
            picks = [r["code"] for r in runs]
            ratios = [r["values"].get(str(matched)) for r in runs]
            ratios = [x for x in ratios if x is not None]
            chosen = [sqnr[(rc, td, code)] for code in set(picks) if code is not None]
            worst = report.worst(chosen) if chosen else {"sndr_db": None, "diverged": True}
            off = max(abs(code - matched) if code is not None else 99 for code in picks)
            points.append({"rc": rc, "td": td, "matched": matched, "picks": picks, "ratios": ratios,
                           "worst": worst, "off": off,
                           "miss": off > 1 or report.sndr_of(worst) < 66})
    return points


METRIC_TITLES = {"ratio": "ratio (fB to 4 fB over fs/8 to fs/2)",
                 "balanced": "balanced (ratio plus fB to 2 fB over 2 fB to 4 fB)"}


def rc_td_grid(points, cell):
    """A table of RC factor rows and td columns, each cell written by cell(point)."""
    lines = ["| RC | " + " | ".join(f"td {td}" for td in CALIBRATION_TD) + " |", "|---|" + "---|" * len(CALIBRATION_TD)]
    for rc in CALIBRATION_RC:
        cells = [cell(next(x for x in points if x["rc"] == rc and x["td"] == td)) for td in CALIBRATION_TD]
        lines.append(f"| {rc} | " + " | ".join(cells) + " |")
    return lines


def calibration_tables(study):
    cal = study["calibration"]
    lines = ["", "## Calibration search on dout", "",
             f"Tone at {calibration.TONE_DBFS:g} dBFS on bin {calibration.tone_bin()} of {calibration.SAMPLES}, "
             f"ss_hot noise and HD3, seeds {', '.join(str(s) for s in CALIBRATION_SEEDS)}, both metrics on the same records. "
             f"Targets from the nominal cells (RC 1, tau {design.CHOICE.tau} Ts, tt noise and HD3, mean of four seeds): "
             + ", ".join(f"{name} {value:.2f} dB" for name, value in cal["targets_db"].items()) + ". Bank factors "
             + ", ".join(f"{f:.3f}" for f in cal["factors"]) + ".", "",
             "Each cell: the matched code, the codes the search picked over the seeds, and the least SQNR at -3 dBFS "
             "(quantization only) at those picks. A miss is a pick more than one step from the matched code or an SQNR under 66 dB."]
    for metric in METRICS:
        points = calibration_picks(study, metric)
        lines += ["", f"### {METRIC_TITLES[metric]}", ""]
        lines += rc_td_grid(points, lambda p: f"{p['matched']}: {','.join('-' if c is None else str(c) for c in p['picks'])}, "
                                              f"{report.label(p['worst'])}{' MISS' if p['miss'] else ''}")
        misses = [p for p in points if p["miss"]]
        lines += ["", f"Misses: {len(misses)} of {len(points)}.", "",
                  "Metric (dB) at the matched code, mean and spread (largest less least) over the seeds:", ""]
        lines += rc_td_grid(points, lambda p: f"{np.mean(p['ratios']):.2f} ({max(p['ratios']) - min(p['ratios']):.2f})"
                            if p["ratios"] else "unstable")

    lines += ["", "### Metric against the effective RC", "",
              "RC factor times the code's bank factor, rounded to 0.05, at td 0.15 Ts, mean over seeds and every code that lands there.", "",
              "| effective RC | " + " | ".join(METRICS) + " |", "|---|" + "---|" * len(METRICS)]
    curves = {}
    for metric in METRICS:
        for r in cal["searches"]:
            if r["td"] != 0.15:
                continue
            for code, value in r[metric]["values"].items():
                if value is not None:
                    effective = round(round(r["rc"] * cal["factors"][int(code)] / 0.05) * 0.05, 2)
                    curves.setdefault(effective, {}).setdefault(metric, []).append(value)
    for effective in sorted(curves):
        lines.append(f"| {effective} | " + " | ".join(f"{np.mean(curves[effective][m]):.2f}" if m in curves[effective]
                                                         else "unstable" for m in METRICS) + " |")

    paths = study["direct_paths"]
    d0 = study["coefficients"]["d0"]
    lines += ["", "## Direct path after trim", "",
              f"Direct path over its matched value ({d0:.4f}) at each code, Cc banked with Ceq and fixed.", "",
              "| corner | Cc LSB unit | its switch width | banked, codes 0 to 7 | fixed, codes 0 to 7 |", "|---|---|---|---|---|"]
    for name, t in paths.items():
        lines.append(f"| {name} | {t['cc_unit_f'] * 1e15:.2f} fF | {t['switch_width_m'] * 1e6:.2f} um | "
                     f"{', '.join(f'{x:.3f}' for x in t['banked'])} | {', '.join(f'{x:.3f}' for x in t['fixed'])} |")
    fixed = {r["rc"]: r for r in cal["fixed_cc"]}
    banked = {(r["rc"], r["code"]): r for r in cal["calibrated"] if r["td"] == 0.15}
    lines += ["", "| RC | matched code | fixed Cc direct path (tt) | SQNR banked (dB, td 0.15) | SQNR fixed Cc |", "|---|---|---|---|---|"]
    for rc in CALIBRATION_RC:
        code = trim.matched_code(rc, cal["factors"])
        lines.append(f"| {rc} | {code} | {paths['tt']['fixed'][code] * d0:.3f} | "
                     f"{report.label(banked[(rc, code)]) if (rc, code) in banked else 'not run'} | {report.label(fixed[rc])} |")
    return lines


def transition_tables(study):
    t = study["transition"]
    lines = ["", "## DAC1 transition charge", "",
             f"Every unit with the same charge, nominal loop, no noise. Stage 1 at {t['stage1_volts'] * 1e3:.2f} mV a unit "
             f"(the design's 0.1 V differential peak) and at the plan's {PLAN_STAGE1_PEAK} V.", "",
             "| charge (% of a unit's period charge at 0.1 V) | unsigned, 0.2 V stage 1 | signed, 0.2 V | unsigned, 0.1 V | signed, 0.1 V |",
             "|---|---|---|---|---|"]
    for percent in CHARGE_PERCENT:
        cells = []
        for kind, peak in (("unsigned", PLAN_STAGE1_PEAK), ("signed", PLAN_STAGE1_PEAK), ("unsigned", 0.1), ("signed", 0.1)):
            run = next(r for r in t["charges"] if r["kind"] == kind and r["percent"] == percent
                       and abs(r["stage1_peak_v"] - peak) < 1e-9)
            cells.append(report.label(run))
        lines.append(f"| {percent} | " + " | ".join(cells) + " |")
    lines += ["", "| output slope (% between 0.6 and 0.8 V, every unit) | SQNR (dB) |", "|---|---|"]
    lines += [f"| {r['percent']} | {report.label(r)} |" for r in t["slopes"]]
    return lines


def budget_tables(study):
    every = study["every_corner"]
    lines = ["", f"## Stage 1 options with DAC units at {', '.join(f'{x * 100:g}' for x in every['dac_sigma'])} % at every corner", "",
             f"{len(SEEDS)} seeds a corner with every error on, each corner at its own trim code, tau and stage 1 figures. "
             "Each cell: the least SNDR (dB), its seed, and the median.", "",
             "| stage 1 option | " + " | ".join(CORNERS) + " |", "|---|" + "---|" * len(CORNERS)]
    for option, runs in every["runs"].items():
        cells = []
        for name in CORNERS:
            at = [r for r in runs if r["design"] == name]
            worst = report.worst([{**r["all"], "seed": r["seed"]} for r in at])
            median = np.median([report.sndr_of(r["all"]) for r in at])
            cells.append(f"{report.label(worst)} (seed {worst['seed']}), {median:.1f}")
        lines.append(f"| {option} | " + " | ".join(cells) + " |")
    for label, b in study["budget"].items():
        least = report.worst([r["all"] for r in b["seeds"]])
        median = np.median([report.sndr_of(r["all"]) for r in b["seeds"]])
        lines += ["", f"## SNDR budget at ss_hot, {label} design", "",
                  f"{b['description'][0].upper()}{b['description'][1:]}."] + [f"- {k}: {v}" for k, v in b["changes"].items()] + [
                  "", f"Over {len(SEEDS)} seeds with every error on, the least SNDR is {report.label(least)} dB (seed {b['seed']}) "
                  f"and the median {median:.1f} dB. Each share is the noise power that "
                  "its error adds to the quantization run of that seed, from one run with that error alone.", "",
                  "| share | dB below the tone |", "|---|---|", f"| quantization after trim (tau {design.CHOICE.tau}) | {b['quantization_db']:.1f} |"]
        for name in SHARES:
            value = b["shares_db"][name]
            lines.append(f"| {name} | {'none measurable' if value is None else f'{value:.1f}'} |")
        lines += [f"| sum of powers | {b['sum_db']:.1f} |", f"| every error in one run | {b['all_db']:.1f} |"]
    return lines


def finish(figure, axes, xlabel, ylabel, name, legend=True):
    axes.set_xlabel(xlabel)
    axes.set_ylabel(ylabel)
    axes.grid(True)
    if legend:
        axes.legend()
    figure.tight_layout()
    figure.savefig(os.path.join(OUT, name), dpi=90)


def plot(study, spectrum, signal_bin):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, axes = pyplot.subplots(figsize=(6, 4))
    for h in (1.5, 1.7, 2.0, 2.5):
        points = sorted((a, s) for hh, a, s in study["amplitudes"] if hh == h)
        axes.plot([p[0] for p in points], [p[1] for p in points], marker="o", label=f"h_inf {h}")
    finish(figure, axes, "input (dBFS)", "SQNR (dB)", "sqnr_vs_amplitude.png")

    figure, axes = pyplot.subplots(figsize=(6, 4))
    power = np.asarray(spectrum)
    frequency = np.arange(len(power)) / (2 * (len(power) - 1))
    axes.semilogx(frequency[1:] * FS / 1e6, 10 * np.log10(power[1:] / power[signal_bin - 1:signal_bin + 2].sum()), linewidth=0.6)
    axes.axvline(10, color="grey", linestyle="--")
    finish(figure, axes, "frequency (MHz)", "dB relative to the tone", "spectrum.png", legend=False)

    figure, axes = pyplot.subplots(figsize=(6, 4))
    t = study["transition"]
    for kind, peak, marker in (("unsigned", PLAN_STAGE1_PEAK, "o"), ("signed", PLAN_STAGE1_PEAK, "s"),
                               ("unsigned", 0.1, "^"), ("signed", 0.1, "v")):
        runs = [r for r in t["charges"] if r["kind"] == kind and abs(r["stage1_peak_v"] - peak) < 1e-9]
        axes.semilogx([r["percent"] for r in runs], [r["sndr_db"] if r["sndr_db"] is not None else np.nan for r in runs],
                      marker=marker, label=f"{kind}, stage 1 at {peak} V")
    finish(figure, axes, "transition charge (% of a unit's period charge at 0.1 V)", "SQNR at -3 dBFS (dB)",
           "transition.png")

    figure, axes = pyplot.subplots(figsize=(6, 4))
    alone = [r["dac1_alone"]["sndr_db"] for r in study["mismatch"]]
    everything = [r["all"]["sndr_db"] for r in study["mismatch"]]
    seeds = [r["seed"] for r in study["mismatch"]]
    axes.plot(seeds, alone, "o", label="DAC1 at 0.1 % alone, nominal")
    axes.plot(seeds, everything, "s", label="everything at ss_hot")
    axes.axhline(60, color="red", linestyle="--")
    finish(figure, axes, "seed", "SNDR at -3 dBFS (dB)", "mismatch.png")


if __name__ == "__main__":
    main()
