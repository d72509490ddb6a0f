import math
from dataclasses import dataclass

import numpy as np


class ModelError(ValueError):
    pass


def _finite_positive(name, value):
    if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
        raise ModelError(f"{name} must be a finite positive number, got {value!r}")


# REGULATOR

@dataclass(frozen=True)
class Regulator:
    """vreg/vctrl = gain * prod(1 - s/zero) / prod(1 - s/pole), poles and zeros in rad/s."""

    gain: float
    poles: tuple = ()
    zeros: tuple = ()

    def __post_init__(self):
        _finite_positive("regulator gain", self.gain)
        poles = tuple(complex(pole) for pole in self.poles)
        zeros = tuple(complex(zero) for zero in self.zeros)
        object.__setattr__(self, "poles", poles)
        object.__setattr__(self, "zeros", zeros)
        for name, roots in (("pole", poles), ("zero", zeros)):
            for root in roots:
                if not (math.isfinite(root.real) and math.isfinite(root.imag)) or root == 0:
                    raise ModelError(f"regulator {name} {root} is not finite and nonzero")
            if not _conjugate_closed(roots):
                raise ModelError(f"regulator {name}s {roots} are not closed under conjugation")
        for pole in poles:
            if pole.real >= 0:
                raise ModelError(f"regulator pole {pole} is not in the left half plane")
        if len(zeros) > len(poles):
            raise ModelError(f"regulator has {len(zeros)} zeros and only {len(poles)} poles")
        for index, pole in enumerate(poles):
            for other in poles[index + 1:]:
                if abs(pole - other) <= 1e-9 * abs(pole):
                    raise ModelError(f"regulator poles {pole} and {other} coincide")

    def response(self, s):
        s = np.asarray(s, dtype=complex)
        value = np.full(s.shape, self.gain, dtype=complex)
        for zero in self.zeros:
            value = value * (1 - s / zero)
        for pole in self.poles:
            value = value / (1 - s / pole)
        return value

    def step_residues(self):
        """Residues r of the unit-gain step response h(t) = 1 + sum(r * exp(pole * t))."""
        residues = []
        for index, pole in enumerate(self.poles):
            numerator = np.prod([1 - pole / zero for zero in self.zeros]) if self.zeros else 1.0
            others = [1 - pole / other for number, other in enumerate(self.poles) if number != index]
            denominator = np.prod(others) if others else 1.0
            residues.append(-numerator / denominator)
        return np.array(residues, dtype=complex)


def _conjugate_closed(roots):
    remaining = list(roots)
    while remaining:
        root = remaining.pop()
        if abs(root.imag) <= 1e-9 * abs(root):
            continue
        match = min(range(len(remaining)), key=lambda i: abs(remaining[i] - root.conjugate()), default=None)
        if match is None or abs(remaining[match] - root.conjugate()) > 1e-6 * abs(root):
            return False
        remaining.pop(match)
    return True


# LOOP PARAMETERS

@dataclass(frozen=True)
class LoopParameters:
    period: float  # reference period T, s
    pump_current: float  # charge per second of phase error, A
    capacitance: float  # control node, F
    line_gain: float  # s = -d ln(delay)/d vreg, 1/V; positive when the line speeds up with vreg
    regulator: Regulator
    delay: float = 0.0  # from the tap0 edge to the pump charge, s

    def __post_init__(self):
        _finite_positive("period", self.period)
        _finite_positive("pump current", self.pump_current)
        _finite_positive("capacitance", self.capacitance)
        if not (isinstance(self.line_gain, (int, float)) and math.isfinite(self.line_gain) and self.line_gain != 0):
            raise ModelError(f"line gain must be finite and nonzero, got {self.line_gain!r}")
        if not isinstance(self.regulator, Regulator):
            raise ModelError(f"regulator must be a Regulator, got {type(self.regulator).__name__}")
        if not (isinstance(self.delay, (int, float)) and 0 <= self.delay < self.period):
            raise ModelError(f"delay must lie in [0, T) = [0, {self.period:.4g}), got {self.delay!r}")

    @property
    def loop_gain(self):
        """G = Icp k s T / C, the correction of one cycle per unit of phase error."""
        return self.pump_current * self.regulator.gain * self.line_gain * self.period / self.capacitance


# SAMPLED REGULATOR

def _modes(params):
    """Regulator modes seen through the sampling window.

    Edge n enters tap0 at nT and spends one period in the locked span, and its delay moves by
    -D s times the mean of vreg over that window. The pump charge of comparison n lands at
    nT + delay. A unit step of vctrl at that instant therefore reaches edge n by the share
    first (the window's mean of the regulator's step response) and each later edge m periods
    on by 1 + sum(gamma * lambda**(m - 1)).
    """
    T, tau = params.period, params.delay
    poles = np.array(params.regulator.poles, dtype=complex)
    residues = params.regulator.step_residues()
    lambdas = np.exp(poles * T)
    first = (T - tau + np.sum(residues * (np.exp(poles * (T - tau)) - 1) / poles)) / T
    gammas = residues * (lambdas - 1) * np.exp(-poles * tau) / (poles * T)
    return first.real, gammas, lambdas, poles, residues


# Z DOMAIN

def open_loop(params, z):
    """L(z) = G (first/z + 1/(z(z - 1)) + sum(gamma lambda / (z (z - lambda))))."""
    z = np.asarray(z, dtype=complex)
    first, gammas, lambdas, _, _ = _modes(params)
    sampled = first / z + 1 / (z * (z - 1))
    for gamma, lam in zip(gammas, lambdas):
        sampled = sampled + gamma * lam / (z * (z - lam))
    return params.loop_gain * sampled


def closed_loop(params, z):
    """Closed-loop transfer L/(1 + L), from a disturbance of the delay to its correction."""
    loop = open_loop(params, z)
    return loop / (1 + loop)


def characteristic_polynomial(params):
    """Coefficients, highest power first, of z(z - 1)P(z) (1 + L(z)) with P(z) = prod(z - lambda)."""
    first, gammas, lambdas, _, _ = _modes(params)
    gain = params.loop_gain
    product = np.poly(lambdas) if lambdas.size else np.array([1.0 + 0j])
    polynomial = np.polymul([1, -1, 0], product)
    correction = np.polyadd(first * np.polymul([1, -1], product), product)
    for index, (gamma, lam) in enumerate(zip(gammas, lambdas)):
        others = np.poly(np.delete(lambdas, index)) if lambdas.size > 1 else np.array([1.0 + 0j])
        correction = np.polyadd(correction, gamma * lam * np.polymul([1, -1], others))
    polynomial = np.polyadd(polynomial, gain * correction)
    if np.max(np.abs(polynomial.imag)) > 1e-9 * np.max(np.abs(polynomial)):
        raise ModelError("characteristic polynomial is not real: regulator poles are not conjugate pairs")
    return polynomial.real


def closed_loop_poles(params):
    return np.roots(characteristic_polynomial(params))


def is_stable(params):
    return bool(np.all(np.abs(closed_loop_poles(params)) < 1))


# FREQUENCY FIGURES

GRID_POINTS = 4000


def _grid(params):
    theta = np.geomspace(1e-5, math.pi, GRID_POINTS)
    return theta, np.exp(1j * theta)


def _refine(function, low, high, steps=60):
    value_low = function(low)
    for _ in range(steps):
        middle = 0.5 * (low + high)
        value = function(middle)
        if (value > 0) == (value_low > 0):
            low, value_low = middle, value
        else:
            high = middle
    return 0.5 * (low + high)


def bandwidth(params):
    """-3 dB frequency of the closed loop, Hz.

    The closed loop is 1 at DC because L has a pole at z = 1. A response that stays above
    -3 dB up to half the reference frequency returns that frequency.
    """
    if not is_stable(params):
        raise ModelError(f"loop is unstable (G = {params.loop_gain:.4g}, "
                         f"closed-loop pole at |z| = {np.max(np.abs(closed_loop_poles(params))):.4g})")
    theta, z = _grid(params)
    excess = np.abs(closed_loop(params, z)) ** 2 - 0.5
    below = np.flatnonzero(excess < 0)
    if below.size == 0:
        return 0.5 / params.period
    index = below[0]
    if index == 0:
        raise ModelError(f"closed loop is below -3 dB at {theta[0] / (2 * math.pi * params.period):.4g} Hz")
    crossing = _refine(lambda t: abs(closed_loop(params, np.exp(1j * t))) ** 2 - 0.5, theta[index - 1], theta[index])
    return crossing / (2 * math.pi * params.period)


def phase_margin(params):
    """(margin in degrees, unity-gain frequency in Hz) of L at its first unity-gain crossing."""
    if params.loop_gain < 0:
        raise ModelError(f"loop gain G = {params.loop_gain:.4g} is negative: the pump moves the delay away from lock")
    theta, z = _grid(params)
    loop = open_loop(params, z)
    magnitude = np.abs(loop)
    if magnitude[0] <= 1:
        raise ModelError(f"loop gain is below 1 at {theta[0] / (2 * math.pi * params.period):.4g} Hz")
    below = np.flatnonzero(magnitude <= 1)
    if below.size == 0:
        raise ModelError(f"loop gain stays above 1 up to half the reference frequency (G = {params.loop_gain:.4g})")
    index = below[0]
    crossing = _refine(lambda t: abs(open_loop(params, np.exp(1j * t))) - 1, theta[index - 1], theta[index])

    # The phase is unwrapped from DC, where L is an integrator at -90 degrees.
    phase = np.unwrap(np.angle(loop[:index + 1]))
    phase_at = phase[-1] + np.angle(open_loop(params, np.exp(1j * crossing)) / loop[index])
    return 180 + math.degrees(phase_at), crossing / (2 * math.pi * params.period)


# CYCLE BY CYCLE

@dataclass(frozen=True)
class Trajectory:
    error: np.ndarray  # phase error at each comparison, s
    vctrl: np.ndarray  # filter voltage after each comparison, deviation, V
    vreg: np.ndarray  # regulator output at the next comparison, deviation, V


def simulate(params, cycles, offset=0.0, disturbance=None, reference=None):
    """Phase error, vctrl and vreg, cycle by cycle, from a delay offset, a delay disturbance and
    the reference's phase.

    offset is the open-loop delay error of every edge (for example from a preset vctrl away
    from lock), disturbance[n] an extra open-loop delay of edge n, and reference[n] how late the
    reference edge of comparison n is, all in seconds. The reference is at zero before the run.
    """
    if not (isinstance(cycles, int) and cycles > 0):
        raise ModelError(f"cycles must be a positive integer, got {cycles!r}")
    extra = np.zeros(cycles) if disturbance is None else np.asarray(disturbance, dtype=float)
    if extra.shape != (cycles,) or not np.all(np.isfinite(extra)):
        raise ModelError(f"disturbance must hold {cycles} finite values")
    phase = np.zeros(cycles) if reference is None else np.asarray(reference, dtype=float)
    if phase.shape != (cycles,) or not np.all(np.isfinite(phase)):
        raise ModelError(f"reference must hold {cycles} finite values")

    # A late t0 edge shortens only the comparison in which it first appears, because tap12 of the
    # edge before it left on time and the line's delay is unchanged.
    reference_jump = np.diff(phase, prepend=0.0)

    T, tau = params.period, params.delay
    k, s = params.regulator.gain, params.line_gain
    _, _, lambdas, poles, residues = _modes(params)

    # window integrals of a mode already present at the kick, and of a unit step at the kick
    before = (np.exp(poles * (T - tau)) - np.exp(-poles * tau)) / poles
    after = (T - tau) + np.sum(residues * (np.exp(poles * (T - tau)) - 1) / poles)

    error = np.empty(cycles)
    vctrl_out = np.empty(cycles)
    vreg_out = np.empty(cycles)
    vctrl = 0.0
    modes = np.zeros(len(poles), dtype=complex)
    current_error = offset
    for n in range(cycles):
        current_error -= reference_jump[n]
        error[n] = current_error
        step = params.pump_current * current_error / params.capacitance
        window = T * vctrl + np.sum(modes * before) + step * after
        current_error = offset + extra[n] - s * k * window.real
        vctrl += step
        modes = (modes + residues * step) * lambdas
        vctrl_out[n] = vctrl
        vreg_out[n] = k * (vctrl + np.sum(modes).real)
    return Trajectory(error=error, vctrl=vctrl_out, vreg=vreg_out)
