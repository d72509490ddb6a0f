import math

import numpy as np
import pytest

from retsa.model import (LoopParameters, ModelError, Regulator, bandwidth, closed_loop_poles, is_stable,
                         open_loop, phase_margin, simulate)

NS = 1e-9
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
