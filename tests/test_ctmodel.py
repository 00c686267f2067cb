import math
from dataclasses import replace

import numpy as np
import pytest

from gabbro.synthesis import ctmodel, d2c, loopfilter, ntf, simulate, topology


@pytest.fixture(scope="module")
def shape():
    return ntf.design(3, 16, 2.0)


@pytest.fixture(scope="module")
def matched(shape):
    numerator, denominator = loopfilter.loop_filter(shape)
    target = loopfilter.impulse(numerator, denominator, 12)[1:]
    loop = topology.ideal(float(np.max(np.abs(np.angle(shape.zeros)))))
    coefficients, _ = d2c.match(loop, target, 0.65, fit_samples=8)
    return ctmodel.nominal(loop, coefficients, 0.65)


# IDEAL LOOP AGAINST THE DISCRETE-TIME MODULATOR
def test_ideal_loop_gives_the_discrete_sqnr(shape, matched):
    continuous, _ = ctmodel.sndr(matched)
    assert continuous == pytest.approx(simulate.sqnr(shape, -3), abs=1.0)


def test_sampled_quantizer_input_stays_in_range(matched):
    _, result = ctmodel.sndr(matched, samples=4096)
    assert np.max(np.abs(result.y)) < 9
    assert set(np.unique(result.v)) <= set(range(-8, 9, 2))


def test_no_direct_path_diverges(matched):
    open_ladder = replace(matched, direct_capacitive=tuple(np.zeros(8)), direct_resistive=tuple(np.zeros(8)))
    with pytest.raises(ctmodel.Diverged):
        ctmodel.sndr(open_ladder, samples=4096)


# INPUT TONES
def test_cubic_of_one_tone():
    # u - c u^3 for A sin: (A - 3 c A^3 / 4) sin(w t) + (c A^3 / 4) sin(3 w t)
    components = ctmodel.tone_components([(2.0, 0.01, 0.0)], cubic=0.01)
    assert len(components) == 2
    (w1, cos1, sin1), (w3, cos3, sin3) = components
    assert w3 == pytest.approx(3 * w1)
    assert (cos1, sin1) == pytest.approx((0.0, 2.0 - 3 * 0.01 * 8 / 4), abs=1e-12)
    assert (cos3, sin3) == pytest.approx((0.0, 0.01 * 8 / 4), abs=1e-12)


def test_third_harmonic_in_the_output(matched):
    cubic = 1e-3
    samples = 2 ** 14
    k = simulate.coherent_bin(samples, 1 / (7 * 32))
    amplitude = 8 * 10 ** (-3 / 20)
    result = ctmodel.run(replace(matched, cubic=cubic), [(amplitude, k / samples, 0.0)], samples)
    power = simulate.spectrum(result.v)
    third = power[3 * k - 1:3 * k + 2].sum()
    fundamental = power[k - 1:k + 2].sum()
    expected = (cubic * amplitude ** 3 / 4) ** 2 / amplitude ** 2
    assert 10 * math.log10(third / fundamental) == pytest.approx(10 * math.log10(expected), abs=1.0)


# NOISE SIZING
def test_input_noise_density(matched):
    # One-sided density S (units^2 per fs) puts S / (2 OSR) in band, so the
    # SNR of a -3 dBFS tone is A^2/2 over that, about 50 dB here.
    amplitude = 8 * 10 ** (-3 / 20)
    density = amplitude ** 2 / 2 / 10 ** 5.0 * 32
    snr, _ = ctmodel.sndr(replace(matched, noise=density), samples=2 ** 14)
    assert snr == pytest.approx(50.0, abs=1.0)


# COMPARATOR DEADLINE
def test_slow_comparator_keeps_old_decisions(matched):
    slow = ctmodel.Resolution(delay=0.1, time_constant=0.3, reference=1.0, deadline=0.45)
    fast = ctmodel.Resolution(delay=0.1, time_constant=0.01, reference=1.0, deadline=0.45)
    sndr_slow, result_slow = ctmodel.sndr(replace(matched, resolution=slow), samples=2 ** 13)
    sndr_fast, result_fast = ctmodel.sndr(replace(matched, resolution=fast), samples=2 ** 13)
    sndr_ideal, _ = ctmodel.sndr(matched, samples=2 ** 13)
    assert result_slow.unresolved > result_fast.unresolved
    assert sndr_fast == pytest.approx(sndr_ideal, abs=0.5)
    assert sndr_slow < sndr_fast - 2


def test_resolution_time():
    comparator = ctmodel.Resolution(delay=0.1, time_constant=0.05, reference=1.0, deadline=0.45)
    # resolves while 0.1 + 0.05 ln(1 / od) <= 0.45, so down to od = exp(-7)
    assert comparator.resolves(np.array([2.0, math.exp(-6.99), math.exp(-7.01), 0.0])).tolist() == [True, True, False, False]


def test_one_slow_comparator_among_fast_ones(matched):
    fast = ctmodel.Resolution(delay=0.1, time_constant=0.01, reference=1.0, deadline=0.45)
    never = ctmodel.Resolution(delay=0.5, time_constant=0.01, reference=1.0, deadline=0.45)
    mixed = (fast,) * 3 + (never,) + (fast,) * 4
    result = ctmodel.run(replace(matched, resolution=mixed), [(4.0, 0.01, 0.0)], 512)
    assert result.unresolved > 0
    all_fast = ctmodel.run(replace(matched, resolution=(fast,) * 8), [(4.0, 0.01, 0.0)], 512)
    assert all_fast.unresolved == 0
    with pytest.raises(ValueError):
        ctmodel.run(replace(matched, resolution=(fast,) * 7), [(4.0, 0.01, 0.0)], 64)


# DAC1 TRANSITION CHARGE AND OUTPUT SLOPE
FAR = 100.0    # a threshold that no quantizer input reaches


def one_unit(matched, level=3.0):
    """matched with comparator 0 at zero and the rest never rising, driven by a DC input of level units."""
    thresholds = (0.0,) + (FAR,) * 7
    return replace(matched, thresholds=thresholds), [(level, 0.0, math.pi / 2)]


def first_edge_x1(model, level):
    # From rest with every bit low (v = -8) until the first edge at tau.
    p1, tau, d1 = model.loop.p1, model.tau, float(model.dac[0][0])
    drive = model.input_gain * level + 8 * d1
    return drive * tau if p1 == 0 else drive * (1 - math.exp(-p1 * tau)) / p1


@pytest.mark.parametrize("rising, falling", [(0.2, 0.0), (10.5, 3.0)])
def test_one_unit_toggling_against_a_hand_step(matched, rising, falling):
    model, tones = one_unit(matched)
    x1 = first_edge_x1(model, 3.0)
    volts = 0.1 / x1                  # the outputs exactly 0.1 V apart at the edge
    transition = ctmodel.Transition(charge=((rising, falling),) + ((0.0, 0.0),) * 7, volts=volts)
    plain = ctmodel.run(model, tones, 64)
    charged = ctmodel.run(replace(model, transition=transition), tones, 64)
    assert plain.v[0] == -6            # unit 0 rose at the first edge, alone
    # The rising unit moves x1 toward zero by its charge share of one unit's period step d1.
    step = -rising / 100 * float(model.dac[0][0])
    decay = math.exp(-model.loop.p1 * (1 - model.tau))
    assert charged.states[0, 0] - plain.states[0, 0] == pytest.approx(step * decay, rel=1e-9)


def test_charge_scales_with_the_output_difference(matched):
    model, tones = one_unit(matched)
    x1 = first_edge_x1(model, 3.0)
    plain = ctmodel.run(model, tones, 64).states[0, 0]
    steps = []
    for volts in (0.05 / x1, 0.1 / x1, -0.1 / x1):
        if volts < 0:
            continue
        transition = ctmodel.Transition(charge=((1.0, 1.0),) * 8, volts=volts)
        steps.append(ctmodel.run(replace(model, transition=transition), tones, 64).states[0, 0] - plain)
    assert steps[1] == pytest.approx(2 * steps[0], rel=1e-9)
    assert steps[0] < 0


def test_output_slope_is_a_stage_1_leak(matched):
    # While every bit stays low, x1 charges toward (b u + 8 d1) / (p1 + leak).
    model = replace(matched, thresholds=(FAR,) * 8)
    tones = [(3.0, 0.0, math.pi / 2)]
    volts = 0.02
    transition = ctmodel.Transition(charge=((0.0, 0.0),) * 8, volts=volts, slope=(0.3,) * 8)
    leak = 8 * float(model.dac[0][0]) * 0.3 / 100 / 0.2 * volts / 2
    drive = model.input_gain * 3.0 + 8 * float(model.dac[0][0])
    rate = model.loop.p1 + leak
    result = ctmodel.run(replace(model, transition=transition), tones, 64)
    held = int(np.argmax(result.v != -8))     # until y first reaches a threshold
    assert held >= 3
    n = np.arange(1, held + 1)
    assert result.states[:held, 0] == pytest.approx(drive * (1 - np.exp(-rate * n)) / rate, rel=1e-9)


@pytest.mark.parametrize("change", [
    dict(charge=((0.2, 0.2),) * 7), dict(slope=(0.1,) * 9), dict(volts=0.0), dict(difference=-0.1),
    dict(charge=((math.nan, 0.2),) * 8),
])
def test_bad_transitions(matched, change):
    transition = replace(ctmodel.unsigned(0.2, 0.04), **change)
    with pytest.raises(ValueError):
        ctmodel.run(replace(matched, transition=transition), [(1.0, 0.01, 0.0)], 64)


# Stage 1 at 0.2 V differential peak at -3 dBFS, as in the plan's DAC units section.
@pytest.fixture(scope="module")
def plan_swing(matched):
    value, result = ctmodel.sndr(matched)
    return value, 0.2 / result.peaks(ctmodel.SETTLE)[0]


# The plan's corrected figures: about 46.5 dB at 10.5 % and 0.7 dB of cost at 0.2 %.
def test_plan_transition_charge_of_the_first_dac1(matched, plan_swing):
    _, volts = plan_swing
    value, _ = ctmodel.sndr(replace(matched, transition=ctmodel.unsigned(10.5, volts)))
    assert value == pytest.approx(46.5, abs=1.0)


def test_plan_cost_of_the_charge_row(matched, plan_swing):
    base, volts = plan_swing
    value, _ = ctmodel.sndr(replace(matched, transition=ctmodel.unsigned(0.2, volts)))
    assert base - value == pytest.approx(0.7, abs=1.0)


def test_unsigned_charge_costs_more_than_signed(matched, plan_swing):
    _, volts = plan_swing
    unsigned, _ = ctmodel.sndr(replace(matched, transition=ctmodel.unsigned(10.5, volts)))
    signed, _ = ctmodel.sndr(replace(matched, transition=ctmodel.signed(10.5, volts)))
    assert unsigned < signed - 5



# DAC1 MEMORY
def no_bits(periods):
    return np.zeros((periods, 8))


def test_one_kick_decays_against_a_hand_figure():
    memory = ctmodel.Memory(kick=(0.01,) + (0.0,) * 7, tau=70.0)
    bits = no_bits(40)
    bits[2:, 0] = 1                   # unit 0 rises at period 2 and stays
    scales = memory.scales(bits)
    assert np.all(scales[:2] == 0)
    # 0.01 % of every unit's current, 0.8669 of it ten periods later (exp(-10/70))
    assert scales[2] == pytest.approx(np.full(8, 1e-4), rel=1e-12)
    assert scales[12] == pytest.approx(np.full(8, 0.86688e-4), rel=1e-5)
    assert scales[39] / scales[38] == pytest.approx(math.exp(-1 / 70), rel=1e-12)


def test_kernel_follows_each_unit_own_transitions():
    kernel = np.zeros((8, 8))
    kernel[3] = [0.5, 0.4, 0.3, 0.2, 0.1, 0.05, 0.02, 0.01]
    bits = no_bits(20)
    bits[4:, 3] = 1                   # unit 3 rises at 4
    bits[6:, 3] = 0                   # and falls at 6
    scales = ctmodel.Memory(kernel=kernel).scales(bits) * 100
    assert scales[:, [0, 1, 2, 4, 5, 6, 7]] == pytest.approx(0.0, abs=0)
    expected = np.zeros(20)
    for start in (4, 6):
        expected[start:start + 8] += kernel[3]
    assert scales[:, 3] == pytest.approx(expected, rel=1e-12)


@pytest.mark.parametrize("kicks", [(0.02, 0.005), (0.005, 0.02)])
def test_unequal_kicks_on_two_units(kicks):
    tau = 10.0
    memory = ctmodel.Memory(kick=kicks + (0.0,) * 6, tau=tau)
    bits = no_bits(8)
    bits[1:, 0] = 1                   # unit 0 rises at 1
    bits[4:, 1] = 1                   # unit 1 rises at 4
    shared = memory.scales(bits)[:, 5] * 100
    assert shared[3] == pytest.approx(kicks[0] * math.exp(-2 / tau), rel=1e-12)
    assert shared[4] == pytest.approx(kicks[0] * math.exp(-3 / tau) + kicks[1], rel=1e-12)


def test_zero_kick_is_no_shared_state(matched):
    tones = [(4.0, 0.01, 0.0)]
    quiet = ctmodel.Memory(kick=(0.0,) * 8, tau=None)
    assert quiet.arrays()[2] == 0.0
    plain = ctmodel.run(matched, tones, 256)
    with_memory = ctmodel.run(replace(matched, memory=quiet), tones, 256)
    assert np.array_equal(plain.states, with_memory.states)


def test_own_period_kernel_against_a_hand_step(matched):
    # Unit 0 rises alone at the first edge and its current is 1 % larger for the rest of that period.
    model, tones = one_unit(matched)
    kernel = np.zeros((8, 8))
    kernel[0, 0] = 1.0
    plain = ctmodel.run(model, tones, 64)
    remembered = ctmodel.run(replace(model, memory=ctmodel.Memory(kernel=kernel)), tones, 64)
    assert plain.v[0] == -6
    step = -0.01 * float(model.dac[0][0]) * (1 - model.tau)
    assert remembered.states[0, 0] - plain.states[0, 0] == pytest.approx(step, rel=1e-9)


GOOD_KERNEL = ((0.1,) * 8,) * 8


@pytest.mark.parametrize("change", [
    dict(kernel=((0.1,) * 7,) * 8), dict(kernel=((0.1,) * 9,) * 8), dict(kernel=((0.1,) * 8,) * 7),
    dict(kernel=((math.nan,) + (0.1,) * 7,) * 8), dict(kick=(math.inf,) + (0.0,) * 7, tau=5.0),
    dict(kick=(0.01,) * 7, tau=5.0), dict(kick=(0.01,) * 8, tau=None), dict(kick=(0.01,) * 8, tau=0.0),
    dict(kick=(0.01,) * 8, tau=-3.0), dict(kick=(0.01,) * 8, tau=math.nan), dict(kick=(0.0,) * 8, tau=-1.0),
    dict(kernel="garbled"),
])
def test_bad_memory(matched, change):
    memory = replace(ctmodel.Memory(kernel=GOOD_KERNEL), **change)
    with pytest.raises(ValueError):
        ctmodel.run(replace(matched, memory=memory), [(1.0, 0.01, 0.0)], 64)


@pytest.mark.parametrize("bits", [np.zeros((4, 7)), np.full((4, 8), 2.0), np.zeros(8)])
def test_bad_bits(bits):
    with pytest.raises(ValueError):
        ctmodel.Memory().scales(bits)


# One memory case against a second simulation: the designed loop integrated
# interval by interval with DOP853, the memory summed directly from the
# transitions rather than stepped.
def direct_run(model, kernel, kick, tau, amplitude, frequency, periods):
    from scipy.integrate import solve_ivp

    loop = model.loop
    a = loop.a()
    d1, d2, d3 = (np.asarray(d, dtype=float) for d in model.dac)
    capacitive = np.asarray(model.direct_capacitive)
    resistive = np.asarray(model.direct_resistive)
    thresholds = np.asarray(model.thresholds)
    omega = 2 * math.pi * frequency

    def interval(x, start, stop, signs, scale):
        drive = np.array([-(d1 * (1 + scale)) @ signs, -d2 @ signs, -d3 @ signs + loop.p3 * (capacitive - resistive) @ signs])

        def slope(t, state):
            return a @ state + drive + np.array([model.input_gain * amplitude * math.sin(omega * t), 0.0, 0.0])
        return solve_ivp(slope, (start, stop), x, method="DOP853", rtol=1e-12, atol=1e-13).y[:, -1]

    x = np.zeros(3)
    bits = np.zeros(8)
    signs = -np.ones(8)
    scale = np.zeros(8)
    toggles = []
    samples = np.empty((periods, 3))
    for n in range(periods):
        decisions = (x[2] - capacitive @ signs > thresholds).astype(float)
        toggles.append(decisions != bits)
        x = interval(x, n, n + model.tau, signs, scale)
        scale = np.zeros(8)
        for m, toggled in enumerate(toggles[-8:][::-1]):
            scale += np.asarray(kernel)[:, m] / 100 * toggled
        scale += sum(np.asarray(kick) @ t / 100 * math.exp(-(n - m) / tau) for m, t in enumerate(toggles))
        signs = 2 * decisions - 1
        x = interval(x, n + model.tau, n + 1, signs, scale)
        bits = decisions
        samples[n] = x
    return samples


def test_memory_against_a_direct_integration():
    from gabbro.synthesis import memory
    model = memory.nominal()
    kernel = np.outer(np.linspace(0.5, 1.5, 8), [0.3, 1.0, 0.6, 0.4, 0.2, 0.1, 0.05, 0.02])
    kick = tuple(np.linspace(0.01, 0.03, 8))
    tau = 7.0
    amplitude, frequency, periods = 3.0, 1 / 160, 120
    remembered = ctmodel.Memory(kernel=tuple(map(tuple, kernel)), kick=kick, tau=tau)
    tones = [(amplitude, frequency, 0.0)]
    stepped = ctmodel.run(replace(model, memory=remembered), tones, periods).states
    plain = ctmodel.run(model, tones, periods).states
    direct = direct_run(model, kernel, kick, tau, amplitude, frequency, periods)
    effect = np.abs(stepped - plain).max()
    assert effect > 1e-3
    assert np.abs(stepped - direct).max() < 1e-3 * effect


def test_cost_of_a_kernel_within_its_own_period():
    from gabbro.synthesis import memory
    own = np.zeros((8, 8))
    own[:, 0] = 1.6
    later = np.roll(own, 1, axis=1)
    cost, losses = memory.cost(ctmodel.Memory(kernel=own))
    assert cost == pytest.approx(np.mean(losses), rel=1e-12) and len(losses) == 4
    assert cost <= 0.3
    assert memory.cost(ctmodel.Memory(kernel=later))[0] > 1.0


def test_cost_of_no_memory_is_zero():
    from gabbro.synthesis import memory
    assert memory.cost(ctmodel.Memory(), tones=(1 / 7,))[0] == 0.0


@pytest.mark.parametrize("bad", [None, "memory", dict(kick=(0.01,) * 8)])
def test_cost_needs_a_memory(bad):
    from gabbro.synthesis import memory
    with pytest.raises(ValueError):
        memory.cost(bad)


@pytest.mark.parametrize("tones", [(), (0.0,), (1.2,), (math.nan,)])
def test_cost_needs_tones_in_band(tones):
    from gabbro.synthesis import memory
    with pytest.raises(ValueError):
        memory.cost(ctmodel.Memory(), tones=tones)


# CORNERS
def test_corner_scales_every_coefficient(matched):
    slow = ctmodel.corner(matched, rc=1.25)
    assert np.asarray(slow.dac) == pytest.approx(np.asarray(matched.dac) / 1.25)
    assert slow.input_gain == pytest.approx(matched.input_gain / 1.25)
    assert slow.loop.c1 == pytest.approx(matched.loop.c1 / 1.25)
    assert slow.direct_capacitive == pytest.approx(matched.direct_capacitive)


def test_fixed_cc_moves_the_direct_step(matched):
    fixed = ctmodel.corner(matched, rc=0.81, trim=1.235, cc_trim=1.0)
    assert np.asarray(fixed.direct_capacitive) == pytest.approx(np.asarray(matched.direct_capacitive) / 1.235)
    assert fixed.direct_resistive == pytest.approx(matched.direct_resistive)


# BAD INPUTS
@pytest.mark.parametrize("change", [
    dict(tau=0.0), dict(tau=1.0), dict(dac=(np.ones(8), np.ones(8))), dict(thresholds=(1.0, 2.0)),
    dict(direct_capacitive=tuple(np.ones(7))),
])
def test_bad_models(matched, change):
    with pytest.raises(ValueError):
        ctmodel.run(replace(matched, **change), [(1.0, 0.01, 0.0)], 128)


def test_too_short(matched):
    with pytest.raises(ValueError):
        ctmodel.run(matched, [(1.0, 0.01, 0.0)], 10)


# PEAKS
def test_peaks_in_both_orders():
    states = np.array([[1.0, -5.0, 2.0], [-3.0, 4.0, 0.5]])
    early = ctmodel.Result(v=np.zeros(2), y=np.array([0.5, -2.5]), states=states, edge=np.array([[1.0, -3.5], [0.2, 0.1]]))
    late = ctmodel.Result(v=np.zeros(2), y=np.array([-2.5, 0.5]), states=states[::-1], edge=np.array([[0.2, 0.1], [1.0, -3.5]]))
    for result in (early, late):
        assert result.peaks().tolist() == [3.0, 5.0, 3.5]
    assert late.peaks(1).tolist() == [1.0, 5.0, 3.5]
    with pytest.raises(ValueError):
        early.peaks(2)


def test_design_delay_out_of_range():
    from gabbro.synthesis import design
    for tau in (0.0, 1.0, float("nan")):
        with pytest.raises(ValueError):
            design.matched(tau=tau)


def test_cost_of_a_diverged_loop_is_no_number(monkeypatch):
    from gabbro.synthesis import memory

    def diverged(*arguments, **options):
        raise ctmodel.Diverged("the loop diverged after 300 clock periods")
    monkeypatch.setattr(memory.ctmodel, "sndr", diverged)
    with pytest.raises(ctmodel.Diverged):
        memory.cost(ctmodel.Memory(), tones=(1 / 7,))
