import math

import numpy as np
import pytest

from retsa.model import (DelayCurve, Dll, DllParameters, LineBands, LoopParameters, ModelError, Regulator, bandwidth,
                         closed_loop_poles, is_stable, open_loop, phase_margin, simulate)

NS = 1e-9
PS = 1e-12
MHZ = 1e6
TWO_PI = 2 * math.pi

# A regulator like the measured ones: a complex pair near 40 MHz, a real pole near 100 MHz,
# the lag zero near 21 MHz and a far right-half-plane zero.
MEASURED_LIKE = Regulator(1.19,
                          poles=(TWO_PI * -95e6, TWO_PI * (-33e6 + 21e6j), TWO_PI * (-33e6 - 21e6j)),
                          zeros=(TWO_PI * -21e6, TWO_PI * 1.2e9))


def loop(gain, period=6 * NS, regulator=Regulator(1.25), delay=0.0, capacitance=5e-12, line_gain=1.6):
    """Parameters whose loop gain G = Icp k s T / C equals gain."""
    current = gain * capacitance / (regulator.gain * line_gain * period)
    return LoopParameters(period, current, capacitance, line_gain, regulator, delay)


# FIRST-ORDER LOOP

def test_hand_computed_loop():
    # Icp 100 uA, k 1.25, s 1.6 /V, T 6 ns, C 5 pF: G = 0.24.
    params = LoopParameters(6 * NS, 100e-6, 5e-12, 1.6, Regulator(1.25))
    assert params.loop_gain == pytest.approx(0.24)

    # L = G/(z - 1), so the closed loop G/(z - 1 + G) is -3 dB where
    # cos(wT) = (2 - 2G - G^2)/(2(1 - G)) = 1.4624/1.52, wT = 0.27618, f = 7.326 MHz.
    assert bandwidth(params) == pytest.approx(7.326 * MHZ, abs=0.001 * MHZ)

    # |L| = 1 where 2 sin(wT/2) = G, and the margin is 90 degrees less half of wT there.
    margin, crossover = phase_margin(params)
    assert crossover == pytest.approx(2 * math.asin(0.12) / (TWO_PI * 6 * NS), rel=1e-9)
    assert margin == pytest.approx(90 - math.degrees(math.asin(0.12)), abs=1e-9)


@pytest.mark.parametrize("gain", [0.02, 0.2, 0.5, 0.8])
def test_first_order_against_formula(gain):
    params = loop(gain)
    expected = math.acos((2 - 2 * gain - gain ** 2) / (2 * (1 - gain))) / (TWO_PI * params.period)
    assert bandwidth(params) == pytest.approx(expected, rel=1e-9)
    assert phase_margin(params)[0] == pytest.approx(90 - math.degrees(math.asin(gain / 2)), abs=1e-9)
    np.testing.assert_allclose(sorted(np.abs(closed_loop_poles(params))), [0, abs(1 - gain)], atol=1e-12)


def test_bandwidth_past_half_the_reference():
    # G = 1.2 puts the closed-loop pole at z = -0.2, and |G/(z - 1 + G)| is 1.5 at z = -1.
    assert bandwidth(loop(1.2)) == pytest.approx(0.5 / (6 * NS))


def test_first_order_decay():
    trajectory = simulate(loop(0.3), 6, offset=100e-12)
    np.testing.assert_allclose(trajectory.error, 100e-12 * 0.7 ** np.arange(6), rtol=1e-12)


# SCALING

@pytest.mark.parametrize("regulator, delay", [(Regulator(1.25), 0.0), (MEASURED_LIKE, 1.1 * NS)])
def test_twice_the_current_twice_the_bandwidth(regulator, delay):
    base = loop(0.02, regulator=regulator, delay=delay)
    doubled = LoopParameters(base.period, 2 * base.pump_current, base.capacitance, base.line_gain, regulator, delay)
    halved = LoopParameters(base.period, base.pump_current, base.capacitance / 2, base.line_gain, regulator, delay)
    assert bandwidth(doubled) / bandwidth(base) == pytest.approx(2, rel=0.02)
    assert bandwidth(halved) == pytest.approx(bandwidth(doubled), rel=1e-12)


def test_bandwidth_does_not_follow_the_period():
    # f_bw ~ Icp k s / (2 pi C) whatever T is, at small loop gain
    slow = LoopParameters(8 * NS, 50e-6, 5e-12, 1.6, Regulator(1.25))
    fast = LoopParameters(5 * NS, 50e-6, 5e-12, 1.6, Regulator(1.25))
    continuous = 50e-6 * 1.25 * 1.6 / (TWO_PI * 5e-12)
    assert bandwidth(slow) == pytest.approx(bandwidth(fast), rel=0.05)
    assert bandwidth(slow) == pytest.approx(continuous, rel=0.1)
    assert bandwidth(fast) == pytest.approx(continuous, rel=0.1)


# SIGN AND STABILITY

def test_wrong_line_sign_is_unstable():
    params = LoopParameters(6 * NS, 100e-6, 5e-12, -1.6, MEASURED_LIKE, 1 * NS)
    assert not is_stable(params)
    assert np.max(np.abs(closed_loop_poles(params))) > 1
    with pytest.raises(ModelError, match="unstable"):
        bandwidth(params)
    with pytest.raises(ModelError, match="negative"):
        phase_margin(params)
    error = simulate(params, 30, offset=1e-12).error
    assert abs(error[-1]) > 100 * abs(error[0])


def test_too_much_gain_is_unstable():
    assert is_stable(loop(1.9))
    assert not is_stable(loop(2.1))


def test_delay_and_regulator_cost_margin():
    plain = phase_margin(loop(0.3))[0]
    late = phase_margin(loop(0.3, delay=1.5 * NS))[0]
    regulated = phase_margin(loop(0.3, regulator=MEASURED_LIKE, delay=1.5 * NS))[0]
    assert plain > late > regulated > 45


# CYCLE MODEL AGAINST THE Z DOMAIN

def step_response(regulator, period, delay, windows, steps_per_period=2000):
    """Window means of the unit-gain step response, integrated from a state-space form by RK4,
    independent of the residues that the model uses."""
    scale = TWO_PI * 1e8
    numerator = np.poly(np.array(regulator.zeros) / scale).real if regulator.zeros else np.array([1.0])
    denominator = np.poly(np.array(regulator.poles) / scale).real
    numerator = numerator * denominator[-1] / numerator[-1]
    order = denominator.size - 1
    a = denominator / denominator[0]
    b = np.concatenate([np.zeros(order + 1 - numerator.size), numerator / denominator[0]])
    matrix = np.zeros((order, order))
    matrix[:-1, 1:] = np.eye(order - 1)
    matrix[-1] = -a[:0:-1]
    output = b[:0:-1] - b[0] * a[:0:-1]

    dt = period / steps_per_period * scale
    state = np.zeros(order)
    derivative = lambda x: matrix @ x + np.eye(order)[-1]
    samples = [0.0]
    total = windows * steps_per_period
    for _ in range(total):
        k1 = derivative(state)
        k2 = derivative(state + dt / 2 * k1)
        k3 = derivative(state + dt / 2 * k2)
        k4 = derivative(state + dt * k3)
        state = state + dt / 6 * (k1 + 2 * k2 + 2 * k3 + k4)
        samples.append(output @ state + b[0])
    samples = np.array(samples)
    time = np.arange(total + 1) * period / steps_per_period
    shifted = np.interp(time - delay, time, samples, left=0.0)
    means = []
    for m in range(windows):
        part = slice(m * steps_per_period, (m + 1) * steps_per_period + 1)
        values = shifted[part]
        means.append(np.sum((values[1:] + values[:-1]) / 2) / steps_per_period)
    return np.array(means)


def test_cycle_model_matches_z_domain():
    params = LoopParameters(5 * NS, 90e-6, 5.2e-12, 1.8, MEASURED_LIKE, 1.1 * NS)
    cycles = 12
    means = step_response(params.regulator, params.period, params.delay, cycles)

    # e[n+1] = offset - G sum_j means[n - j] e[j], written out
    gain = params.loop_gain
    expected = [1e-12]
    for n in range(cycles - 1):
        expected.append(1e-12 - gain * sum(means[n - j] * expected[j] for j in range(n + 1)))
    trajectory = simulate(params, cycles, offset=1e-12)
    np.testing.assert_allclose(trajectory.error, expected, rtol=1e-6, atol=1e-20)

    # L(z) = G sum_m means[m - 1] z^-m, which converges for |z| > 1
    z = 2.0 * np.exp(0.4j)
    series = gain * np.sum(means * z ** -np.arange(1, cycles + 1))
    tail = gain * means[-1] * z ** -(cycles + 1) / (1 - 1 / z)
    assert open_loop(params, z) == pytest.approx(series + tail, rel=1e-5)


def test_regulator_output_follows_vctrl():
    params = loop(0.2, regulator=MEASURED_LIKE, delay=1 * NS)
    trajectory = simulate(params, 200, offset=50e-12)
    assert abs(trajectory.error[-1]) < 1e-18
    # The pump has moved vctrl by the offset over D s k, and vreg sits at k times that.
    assert trajectory.vctrl[-1] == pytest.approx(50e-12 / (params.period * params.line_gain * 1.19), rel=1e-6)
    assert trajectory.vreg[-1] == pytest.approx(1.19 * trajectory.vctrl[-1], rel=1e-6)


def test_reference_phase_step_is_one_comparison():
    # A first-order loop sees the late edge once, at -50 ps, and then its own correction,
    # which starts at G times the step and shrinks by 1 - G a cycle.
    gain = 0.4
    reference = np.array([0, 0, 0, 50e-12, 50e-12, 50e-12, 50e-12])
    error = simulate(loop(gain), reference.size, reference=reference).error
    expected = [0, 0, 0, -50e-12] + [gain * 50e-12 * (1 - gain) ** m for m in range(3)]
    np.testing.assert_allclose(error, expected, rtol=1e-12, atol=1e-24)


def test_phase_step_matches_a_one_cycle_disturbance():
    params = LoopParameters(6 * NS, 160e-6, 5.2e-12, 1.9, MEASURED_LIKE, 0.9 * NS)
    reference = np.where(np.arange(12) >= 4, 50e-12, 0.0)
    stepped = simulate(params, 12, reference=reference).error
    # The same comparison made 50 ps short through the delay of the edge before it
    disturbance = np.zeros(12)
    disturbance[3] = -50e-12
    disturbed = simulate(params, 12, disturbance=disturbance).error
    np.testing.assert_allclose(stepped, disturbed, rtol=1e-9, atol=1e-24)


# REGULATOR

def test_single_pole_step():
    pole = -TWO_PI * 50e6
    regulator = Regulator(1.2, poles=(pole,))
    assert regulator.step_residues() == pytest.approx([-1])
    assert regulator.response(0) == pytest.approx(1.2)
    assert abs(regulator.response(-1j * pole)) == pytest.approx(1.2 / math.sqrt(2))


def test_step_starts_from_zero():
    assert 1 + np.sum(MEASURED_LIKE.step_residues()) == pytest.approx(0, abs=1e-12)


# BAD PARAMETERS

@pytest.mark.parametrize("poles, zeros, message", [
    ((TWO_PI * 10e6,), (), "left half plane"),
    ((TWO_PI * (-10e6 + 5e6j),), (), "conjugation"),
    ((-1e8, -1e8), (), "coincide"),
    ((-1e8,), (-1e9, -2e9), "zeros and only"),
    ((float("nan"),), (), "not finite"),
])
def test_bad_regulator(poles, zeros, message):
    with pytest.raises(ModelError, match=message):
        Regulator(1.2, poles=poles, zeros=zeros)


@pytest.mark.parametrize("field, value, message", [
    ("period", 0.0, "period"),
    ("pump_current", float("nan"), "pump current"),
    ("capacitance", -5e-12, "capacitance"),
    ("line_gain", 0.0, "line gain"),
    ("delay", 6 * NS, "delay"),
    ("regulator", 1.25, "Regulator"),
])
def test_bad_parameters(field, value, message):
    values = dict(period=6 * NS, pump_current=100e-6, capacitance=5e-12, line_gain=1.6,
                  regulator=Regulator(1.25), delay=0.0)
    values[field] = value
    with pytest.raises(ModelError, match=message):
        LoopParameters(**values)


def test_bad_simulation_input():
    with pytest.raises(ModelError, match="cycles"):
        simulate(loop(0.2), 0)
    with pytest.raises(ModelError, match="disturbance"):
        simulate(loop(0.2), 4, disturbance=[0.0, 1e-12, float("nan"), 0.0])
    with pytest.raises(ModelError, match="reference"):
        simulate(loop(0.2), 4, reference=[0.0, 50e-12, 50e-12])


# BAND CURVES

VTOP, VBOT = 1.077, 0.838
# Bands 3 to 6 of the tt line deck at vbot, the middle level and vtop, band 7 at vtop alone
TT_BANDS = {
    3: (7.487, 5.610, 4.455),
    4: (8.222, 6.165, 4.895),
    5: (9.281, 6.946, 5.519),
    6: (10.191, 7.626, 6.060),
}


def tt_line(vbot=VBOT):
    levels = (VBOT, 0.5 * (VBOT + VTOP), VTOP)
    curves = {band: DelayCurve(levels, tuple(value * NS for value in delays)) for band, delays in TT_BANDS.items()}
    curves[7] = DelayCurve((VTOP,), (6.703 * NS,))
    return LineBands(VTOP, vbot, curves)


def test_curve_passes_its_levels_and_falls_between():
    curve = tt_line().curves[5]
    for vctrl, delay in zip(curve.vctrl, curve.delay):
        assert curve.at(vctrl) == pytest.approx(delay, rel=1e-12)
    samples = [curve.at(vctrl) for vctrl in np.linspace(VBOT, VTOP, 25)]
    assert all(later < earlier for earlier, later in zip(samples, samples[1:]))


def test_curve_of_one_level():
    curve = tt_line().curves[7]
    assert curve.at(VTOP) == 6.703 * NS
    with pytest.raises(ModelError, match="outside"):
        curve.at(1.0)


@pytest.mark.parametrize("levels, delays, message", [
    ((0.8, 0.9, 1.0), (5 * NS, 6 * NS, 7 * NS), "do not fall"),
    ((0.8, 0.8, 1.0), (7 * NS, 6 * NS, 5 * NS), "repeat"),
    ((0.8, 0.9), (7 * NS,), "one delay each"),
    ((0.8, math.nan, 1.0), (7 * NS, 6 * NS, 5 * NS), "not finite"),
    ((0.8, 0.9, 1.0), (7 * NS, -6 * NS, 5 * NS), "finite positive"),
])
def test_bad_curves(levels, delays, message):
    with pytest.raises(ModelError, match=message):
        DelayCurve(levels, delays)


def test_curve_outside_its_levels_fails():
    with pytest.raises(ModelError, match="outside"):
        tt_line().delay(4, 1.2)
    with pytest.raises(ModelError, match="band 2 was not measured"):
        tt_line().delay(2, VTOP)


@pytest.mark.parametrize("period, expected", [
    (8.0, (7, 6)), (6.0, (5, 4)), (5.0, (4, 3)),
    (6.060 * 0.995, (5, 4)), (6.060 * 1.005, (6, 5)), (5.519 * 0.995, (4, 3)), (6.703 * 0.995, (6, 5)),
])
def test_band_rule(period, expected):
    assert tt_line().choose(period * NS) == expected


def test_band_rule_falls_back_to_b_star_when_its_neighbour_cannot_reach():
    # With the clamp raised to 1.0 V band 5 reaches only about 6.3 ns
    assert tt_line(vbot=1.0).choose(6.5 * NS) == (6, 6)


# LARGE SIGNAL

def dll(period, vbot=VBOT, gain=100e-6):
    return Dll(DllParameters(tt_line(vbot), 5e-12, (gain,) * 8), period)


def run(model, cycles, band, preset=False, gate=True, start=True):
    for _ in range(cycles):
        model.cycle(enable=True, preset=preset, gate=gate, start=start, band=band, code=4)


def test_one_pump_step():
    model = dll(6 * NS)
    run(model, 4, band=4, gate=False, start=False, preset=True)
    run(model, 2, band=4, start=True, gate=False, preset=True)
    run(model, 1, band=4, preset=True)  # first edge enters, ignored
    model.cycle(enable=True, preset=False, gate=True, start=True, band=4, code=4)
    error = 4.895 * NS - 6 * NS
    assert model.error == pytest.approx(error, rel=1e-3)
    assert model.vctrl == pytest.approx(VTOP + 100e-6 * error / 5e-12, rel=1e-6)  # vctrl falls, the line slows


def test_acquires_and_reads_lockok():
    model = dll(6 * NS)
    run(model, 4, band=4, gate=False, start=False, preset=True)
    run(model, 2, band=4, gate=False, preset=True)
    run(model, 40, band=4)
    assert abs(model.error) < 1 * PS
    assert model.lockok and not model.harmonic
    assert tt_line().delay(4, model.vctrl) == pytest.approx(6 * NS, abs=1 * PS)


@pytest.mark.parametrize("period, early", [(5.0, True), (4.8, False)])
def test_early_with_an_empty_line(period, early):
    model = dll(period * NS)
    run(model, 4, band=4, gate=False, start=False, preset=True)
    run(model, 2, band=4, gate=False, preset=True)
    run(model, 2, band=4, preset=True)
    assert model.early is early


def test_edge_left_in_the_line_reads_early():
    # start rises after gate opened, so an older edge beats the next tap0 whatever the delay
    model = dll(4 * NS)
    run(model, 4, band=6, gate=False, start=False, preset=True)
    run(model, 2, band=6, start=False, preset=True)
    run(model, 2, band=6, preset=True)
    assert model.early is True


def test_clamp_holds_a_band_that_cannot_reach():
    model = dll(6.5 * NS, vbot=1.0)
    run(model, 2, band=5, gate=False, preset=True)
    run(model, 60, band=5)
    assert model.vctrl == 1.0
    assert not model.lockok and model.error < -80 * PS


def test_stopped_reference_presets():
    model = dll(6 * NS)
    run(model, 2, band=4, gate=False, preset=True)
    run(model, 40, band=4)
    model.stop(2e-6)
    assert model.vctrl == VTOP and not model.refok and not model.lockok
    run(model, 1, band=4)
    assert model.refok
    short = dll(6 * NS)
    short.stop(10e-9)
    assert short.refok


def test_slow_reference_drops_refok():
    model = dll(30 * NS)
    run(model, 1, band=4, gate=False, start=False)
    assert not model.refok and model.vctrl == VTOP


def test_harmonic_is_flagged():
    model = dll(5.0 * NS)
    run(model, 2, band=6, gate=False, preset=True)
    run(model, 2, band=6, preset=True)
    model.vctrl = VBOT  # 10.19 ns against 5 ns
    run(model, 1, band=6, preset=True)
    assert model.harmonic


@pytest.mark.parametrize("keywords, message", [
    ({"capacitance": 0.0}, "capacitance"),
    ({"pump_gain": (1e-4,) * 7}, "eight codes"),
    ({"pump_gain": (1e-4,) * 7 + (math.nan,)}, "pump gain"),
])
def test_bad_dll_parameters(keywords, message):
    arguments = {"line": tt_line(), "capacitance": 5e-12, "pump_gain": (1e-4,) * 8} | keywords
    with pytest.raises(ModelError, match=message):
        DllParameters(**arguments)


def test_bad_line_bands():
    with pytest.raises(ModelError, match="below the preset level"):
        LineBands(0.8, 1.0, tt_line().curves)
    with pytest.raises(ModelError, match="0 to 7"):
        LineBands(VTOP, VBOT, {8: tt_line().curves[3]})
