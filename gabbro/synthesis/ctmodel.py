"""Behavioural continuous-time loop, stepped exactly between clock edges."""

import math
from dataclasses import dataclass, replace

import numpy as np
from scipy import linalg

from gabbro.synthesis import simulate, topology

UNITS = 8              # DAC units and comparators
DIVERGED = 1e3         # a state this large (quantizer units) means the loop has diverged
SETTLE = 256           # periods dropped before a measurement


class Diverged(ValueError):
    """The loop's states grew without bound."""


@dataclass(frozen=True)
class Resolution:
    """Comparator resolution time against overdrive: delay + time_constant ln(reference / |overdrive|).

    Times are in clock periods and the overdrive in quantizer units. A
    comparison that has not resolved by the deadline (the falling edge less
    the SR latch's setup time) keeps the previous decision.
    """
    delay: float
    time_constant: float
    reference: float
    deadline: float

    def resolves(self, overdrive):
        return _resolves(self.delay, self.time_constant, self.reference, self.deadline, overdrive)


def _resolves(delay, time_constant, reference, deadline, overdrive):
    overdrive = np.maximum(np.abs(overdrive), 1e-300)
    time = delay + time_constant * np.log(np.maximum(reference / overdrive, 1.0))
    return time <= deadline


def _comparators(resolution):
    """Per-comparator (delay, time constant, reference, deadline) arrays from one Resolution or UNITS of them."""
    if isinstance(resolution, Resolution):
        resolution = (resolution,) * UNITS
    resolution = tuple(resolution)
    if len(resolution) != UNITS or not all(isinstance(r, Resolution) for r in resolution):
        raise ValueError(f"resolution must be one Resolution or {UNITS} of them")
    return tuple(np.array([getattr(r, name) for r in resolution], dtype=float)
                 for name in ("delay", "time_constant", "reference", "deadline"))


@dataclass(frozen=True)
class Transition:
    """DAC1's transition charge and output slope, in the form the DAC benches print them.

    charge[i] holds unit i's (rising, falling) charge in % of its period
    charge I Ts, measured with the outputs `difference` volts apart. A
    positive figure is charge that the unit takes from the higher output
    (or lends the lower one), the sense of a switched capacitor between the
    outputs, so it pulls them together whichever way the bit goes. The
    charge is taken as odd and linear in the output difference. slope[i] is
    unit i's current change in % between outputs at the ends of `span`
    volts. volts is stage 1's differential voltage per unit of x1.
    """
    charge: tuple                 # UNITS (rising, falling) pairs, %
    volts: float                  # V differential per unit of x1
    difference: float = 0.1       # V between the outputs at which charge was measured
    slope: tuple = (0.0,) * UNITS  # % over span
    span: float = 0.2             # V, outputs at 0.6 and 0.8 V

    def arrays(self):
        charge = np.asarray(self.charge, dtype=float)
        slope = np.asarray(self.slope, dtype=float)
        if charge.shape != (UNITS, 2) or slope.shape != (UNITS,):
            raise ValueError(f"charge must hold {UNITS} (rising, falling) pairs and slope {UNITS} values")
        for name in ("volts", "difference", "span"):
            value = getattr(self, name)
            if not math.isfinite(value) or value <= 0:
                raise ValueError(f"{name} must be positive, not {value!r}")
        if not (np.all(np.isfinite(charge)) and np.all(np.isfinite(slope))):
            raise ValueError("charge and slope must be finite")
        return charge / 100 * self.volts / self.difference, slope / 100 / self.span


def unsigned(percent, volts, slope=0.0):
    """Every unit with the same charge at both edges."""
    return Transition(charge=((percent, percent),) * UNITS, volts=volts, slope=(slope,) * UNITS)


def signed(percent, volts):
    """Every unit with opposite charges at its rising and falling edges."""
    return Transition(charge=((percent, -percent),) * UNITS, volts=volts)


KERNEL = 8             # periods of a unit's memory of its own transitions


@dataclass(frozen=True)
class Memory:
    """DAC1's memory of earlier transitions, in the form the DAC1 bench fits.

    kernel[i][k] is unit i's current change in % of its current k periods
    after one of its own transitions (k = 0 is the transition's own
    period). Every transition of unit i, rising or falling, also kicks a
    state that all units share (the array gate) by kick[i] % of every
    unit's current, and the state decays by exp(-1/tau) a period. With
    every kick zero there is no shared state and tau may be None.
    """
    kernel: tuple = ((0.0,) * KERNEL,) * UNITS    # %, UNITS rows of KERNEL periods
    kick: tuple = (0.0,) * UNITS                  # %
    tau: float = None                             # periods

    def arrays(self):
        """(kernel, kick) as fractions and the shared state's decay a period (0 with no kick)."""
        try:
            kernel = np.asarray(self.kernel, dtype=float)
            kick = np.asarray(self.kick, dtype=float)
        except (TypeError, ValueError):
            raise ValueError("kernel and kick must be numbers") from None
        if kernel.shape != (UNITS, KERNEL):
            raise ValueError(f"kernel must hold {UNITS} rows of {KERNEL} periods, not shape {kernel.shape}")
        if kick.shape != (UNITS,):
            raise ValueError(f"kick must hold {UNITS} values, not shape {kick.shape}")
        if not (np.all(np.isfinite(kernel)) and np.all(np.isfinite(kick))):
            raise ValueError("kernel and kick must be finite")
        if self.tau is not None:
            try:
                tau = float(self.tau)
            except (TypeError, ValueError):
                raise ValueError(f"tau must be a positive number of periods, not {self.tau!r}") from None
            if not math.isfinite(tau) or tau <= 0:
                raise ValueError(f"tau must be a positive number of periods, not {self.tau!r}")
        if not np.any(kick):
            return kernel / 100, kick / 100, 0.0
        if self.tau is None:
            raise ValueError("a shared state with a kick needs its time constant tau")
        return kernel / 100, kick / 100, math.exp(-1.0 / float(self.tau))

    def scales(self, bits):
        """Each unit's current change (a fraction) in every period of a run of decisions from rest.

        bits is (periods, UNITS) of 0 and 1, and every unit starts at 0
        before the first period.
        """
        bits = np.asarray(bits, dtype=float)
        if bits.ndim != 2 or bits.shape[1] != UNITS or not np.all((bits == 0) | (bits == 1)):
            raise ValueError(f"bits must be periods by {UNITS} zeros and ones")
        state = _MemoryState(self)
        previous = np.zeros(UNITS)
        result = np.empty_like(bits)
        for n, decisions in enumerate(bits):
            result[n] = state.step(decisions != previous)
            previous = decisions
        return result


class _MemoryState:
    """The last KERNEL transitions of every unit and the shared state."""

    def __init__(self, memory):
        self.kernel, self.kick, self.decay = memory.arrays()
        self.history = np.zeros((UNITS, KERNEL))
        self.shared = 0.0

    def step(self, toggled):
        """Each unit's current change in this period, given which units toggled at its edge."""
        self.history = np.roll(self.history, 1, axis=1)
        self.history[:, 0] = toggled
        self.shared = self.decay * self.shared + float(self.kick @ self.history[:, 0])
        return (self.kernel * self.history).sum(axis=1) + self.shared


@dataclass(frozen=True)
class Model:
    loop: topology.Loop
    dac: tuple                 # three arrays of UNITS unit weights (d_j (1 + e_ji))
    direct_capacitive: tuple   # UNITS per-bit steps through Cc (d0 (1 + e))
    direct_resistive: tuple    # UNITS per-bit DC gains through Rc
    input_gain: float          # b, gm1 into stage 1
    tau: float                 # DAC and ladder edge after the sample, in Ts
    thresholds: tuple = tuple(float(t) for t in (-7, -5, -3, -1, 1, 3, 5, 7))
    cubic: float = 0.0         # gm1 output is b (u - cubic u^3)
    noise: float = 0.0         # one-sided input noise density, units^2 per unit of fs
    tap_lag: float = 0.0       # time constant of the Cc steps from the tap buffers' resistance, Ts
    resolution: object = None  # one Resolution for every comparator, or UNITS of them
    transition: Transition = None   # DAC1 transition charge and output slope
    memory: Memory = None           # DAC1 memory of earlier transitions


def nominal(loop, coefficients, tau, **options):
    """A model with ideal units: every unit and ladder bit at its matched coefficient."""
    d1, d2, d3, d0 = (float(c) for c in coefficients)
    dac = tuple(np.full(UNITS, d) for d in (d1, d2, d3))
    direct = tuple(np.full(UNITS, d0))
    return Model(loop=loop, dac=dac, direct_capacitive=direct, direct_resistive=direct,
                 input_gain=d1, tau=tau, **options)


def corner(model, rc=1.0, gmr=1.0, direct=1.0, trim=1.0, cc_trim=None, input_gmr=1.0):
    """The model with RC times rc and the banks at trim, transconductors times gmr and the direct path times direct.

    Every integrator gain, leak and DAC coefficient scales as 1/(rc trim).
    The ladder is a ratio of like elements and does not move with RC. The
    step through Cc moves as cc_trim / trim, where cc_trim is the Cc bank's
    factor at the same code (trim itself by default, 1 for a fixed Cc).
    input_gmr moves gm1 alone, on top of gmr.
    """
    scale = rc * trim
    cc_trim = trim if cc_trim is None else cc_trim
    loop = model.loop.scaled(rc=scale, gmr=gmr)
    dac = tuple(np.asarray(d) / scale for d in model.dac)
    capacitive = np.asarray(model.direct_capacitive) * direct * cc_trim / trim
    resistive = np.asarray(model.direct_resistive) * direct
    return replace(model, loop=loop, dac=dac, direct_capacitive=tuple(capacitive),
                   direct_resistive=tuple(resistive), input_gain=model.input_gain * gmr * input_gmr / scale)


# INPUT TONES

def tone_components(tones, cubic):
    """Frequencies (rad per Ts) and (cos, sin) weights of u - cubic u^3 for tones of (amplitude, cycles per Ts, phase)."""
    terms = []
    for amplitude, frequency, phase in tones:
        c = amplitude * np.exp(1j * phase) / 2j
        omega = 2 * math.pi * frequency
        terms += [(omega, c), (-omega, np.conj(c))]
    components = {}

    def add(omega, c):
        key = round(omega, 12)
        components[key] = components.get(key, 0) + c

    for omega, c in terms:
        add(omega, c)
    if cubic:
        for (o1, c1) in terms:
            for (o2, c2) in terms:
                for (o3, c3) in terms:
                    add(o1 + o2 + o3, -cubic * c1 * c2 * c3)
    result = []
    for omega, c in components.items():
        if omega < 0 or abs(c) < 1e-15:
            continue
        if omega == 0:
            result.append((0.0, float(np.real(c)), 0.0))
        else:
            result.append((omega, 2 * float(np.real(c)), -2 * float(np.imag(c))))
    return sorted(result)


# EXACT STEPPING

def _system(model, components):
    """Continuous A and the input matrix B for the inputs (dac1, dac2, dac3, capacitive, resistive, noise)."""
    loop = model.loop
    lag = model.tap_lag > 0
    size = 3 + (1 if lag else 0) + 2 * len(components)
    a = np.zeros((size, size))
    a[:3, :3] = loop.a()
    if model.transition is not None:
        # Every unit sinks more from the higher output whichever side it
        # steers to, so the output slope is a leak on stage 1.
        _, slope = model.transition.arrays()
        a[0, 0] -= float(np.asarray(model.dac[0], dtype=float) @ slope) * model.transition.volts / 2
    b = np.zeros((size, 6))
    b[0, 0] = b[1, 1] = b[2, 2] = -1.0
    b[2, 3] = loop.p3       # Rc and Cc paths: x3 carries p3 (Sc - Sr), y loses Sc
    b[2, 4] = -loop.p3
    b[0, 5] = model.input_gain
    if lag:
        a[3, 3] = -1.0 / model.tap_lag
        b[3, 3] = 1.0 / model.tap_lag
    start = 4 if lag else 3
    for k, (omega, cos_weight, sin_weight) in enumerate(components):
        i = start + 2 * k
        a[i, i + 1] = -omega
        a[i + 1, i] = omega
        a[0, i] = model.input_gain * cos_weight
        a[0, i + 1] = model.input_gain * sin_weight
    return a, b, start


def _discrete(a, b, h):
    n, m = b.shape
    augmented = np.zeros((n + m, n + m))
    augmented[:n, :n] = a * h
    augmented[:n, n:] = b * h
    exponential = linalg.expm(augmented)
    return exponential[:n, :n], exponential[:n, n:]


@dataclass
class Result:
    v: np.ndarray              # output codes, -8 ... 8
    y: np.ndarray              # quantizer inputs at the samples
    states: np.ndarray         # x1, x2, x3 at the samples
    edge: np.ndarray           # stage 3 node just before and just after each DAC edge
    unresolved: int = 0        # comparisons that kept the previous decision
    diverged: bool = False

    def peaks(self, start=0):
        """Largest |x1|, |x2| and |stage 3 node| from sample start on, the node taken at the samples and at the edges."""
        if start >= len(self.v):
            raise ValueError(f"start {start} is past the run's {len(self.v)} samples")
        states = np.abs(self.states[start:]).max(axis=0)
        node = max(np.abs(self.y[start:]).max(), np.abs(self.edge[start:]).max())
        return np.array([states[0], states[1], node])


def run(model, tones, samples, seed=1):
    """Run the loop for samples clock periods from rest. tones: (amplitude, cycles per Ts, phase) in quantizer units.

    Each period splits at the DAC edge tau into two intervals of constant
    DAC and ladder inputs, and each interval is one matrix exponential, so
    the sampled states carry no integration error. The tones and gm1's
    third-order products come from oscillator states inside the same
    exponential.
    """
    if not 0 < model.tau < 1:
        raise ValueError(f"tau must lie in (0, 1) clock periods, not {model.tau}")
    if samples < 64:
        raise ValueError(f"samples must be at least 64, not {samples}")
    if len(model.dac) != 3 or any(len(d) != UNITS for d in model.dac):
        raise ValueError(f"dac must hold three arrays of {UNITS} units")
    if len(model.direct_capacitive) != UNITS or len(model.direct_resistive) != UNITS or len(model.thresholds) != UNITS:
        raise ValueError(f"the ladder and the thresholds must hold {UNITS} values each")
    components = tone_components(tones, model.cubic)
    a, b, start = _system(model, components)
    phi_before, gamma_before = _discrete(a, b, model.tau)
    phi_after, gamma_after = _discrete(a, b, 1 - model.tau)
    lag = model.tap_lag > 0

    state = np.zeros(len(a))
    for k in range(len(components)):
        state[start + 2 * k] = 1.0    # cos(0) = 1, sin(0) = 0

    weights = np.vstack([np.array([np.asarray(d, dtype=float) for d in model.dac]),
                         np.asarray(model.direct_capacitive, dtype=float),
                         np.asarray(model.direct_resistive, dtype=float)])
    before_code = gamma_before[:, :5] @ weights
    after_code = gamma_after[:, :5] @ weights
    thresholds = np.asarray(model.thresholds, dtype=float)
    capacitive = np.asarray(model.direct_capacitive, dtype=float)
    comparators = _comparators(model.resolution) if model.resolution is not None else None
    if model.transition is not None:
        charge, _ = model.transition.arrays()
        charge = charge * np.asarray(model.dac[0], dtype=float)[:, None]    # state step per unit of x1
    else:
        charge = None
    memory = _MemoryState(model.memory) if model.memory is not None else None
    unit_weights = np.asarray(model.dac[0], dtype=float)
    extra = np.zeros(UNITS)        # memory's current change of the pulse now on

    generator = np.random.default_rng(seed)
    if model.noise:
        draws = generator.standard_normal((samples, 2))
        draws[:, 0] *= math.sqrt(model.noise / (2 * model.tau))
        draws[:, 1] *= math.sqrt(model.noise / (2 * (1 - model.tau)))
    noise_before = gamma_before[:, 5]
    noise_after = gamma_after[:, 5]

    bits = np.zeros(UNITS)
    signs = 2 * bits - 1
    v = np.empty(samples)
    y = np.empty(samples)
    states = np.empty((samples, 3))
    edge = np.empty((samples, 2))
    unresolved = 0
    for n in range(samples):
        yn = state[2] - (state[3] if lag else capacitive @ signs)
        decisions = (yn > thresholds).astype(float)
        if comparators is not None:
            resolved = _resolves(*comparators, yn - thresholds)
            unresolved += int(np.count_nonzero(~resolved & (decisions != bits)))
            decisions = np.where(resolved, decisions, bits)
        new_signs = 2 * decisions - 1

        # state at the DAC edge, before the new code acts
        state = phi_before @ state + before_code @ signs
        if memory is not None:
            state += gamma_before[:, 0] * float((unit_weights * extra) @ signs)
        if model.noise:
            state += noise_before * draws[n, 0]
        node = state[2] - (state[3] if lag else 0.0)
        if lag:
            edge[n] = node, node
        else:
            edge[n] = node - capacitive @ signs, node - capacitive @ new_signs
        if charge is not None:
            rising = (decisions > bits)
            falling = (decisions < bits)
            state[0] -= state[0] * (charge[rising, 0].sum() + charge[falling, 1].sum())

        state = phi_after @ state + after_code @ new_signs
        if memory is not None:
            extra = memory.step(decisions != bits)
            state += gamma_after[:, 0] * float((unit_weights * extra) @ new_signs)
        if model.noise:
            state += noise_after * draws[n, 1]
        bits, signs = decisions, new_signs
        y[n] = yn
        v[n] = signs.sum()
        states[n] = state[:3]
        if n % 64 == 63 and not (np.abs(state[:3]).max() < DIVERGED):
            return Result(v[:n + 1], y[:n + 1], states[:n + 1], edge[:n + 1], unresolved, diverged=True)
    if not (np.abs(states).max() < DIVERGED):
        return Result(v, y, states, edge, unresolved, diverged=True)
    return Result(v, y, states, edge, unresolved)


def sndr(model, amplitude_dbfs=-3.0, samples=2 ** 15, frequency=None, osr=16, seed=1, settle=SETTLE):
    """In-band SNDR in dB of a coherent tone at the given level of the output full scale, and the run's result.

    The input amplitude is set so that the tone at the output (after the
    in-band STF of b/d1) is the given level of the full scale of 8 units.
    Raises Diverged if the loop diverges.
    """
    if frequency is None:
        frequency = 1 / (7 * 2 * osr)
    k = simulate.coherent_bin(samples, frequency)
    amplitude = 8 * 10 ** (amplitude_dbfs / 20) * float(np.sum(model.dac[0])) / UNITS / model.input_gain
    result = run(model, [(amplitude, k / samples, 0.0)], samples + settle, seed)
    if result.diverged:
        raise Diverged(f"the loop diverged after {len(result.v)} clock periods")
    return simulate.inband_snr(result.v[settle:], k, osr), result
