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


# BAND CURVES

@dataclass(frozen=True)
class DelayCurve:
    """Line delay of one band against vctrl, ln(delay) a polynomial through the measured levels.

    A band measured at one level (vtop, for the search alone) gives its delay there and nowhere else.
    """

    vctrl: tuple  # measured levels, V
    delay: tuple  # tap0 to tap12 at each level, s

    def __post_init__(self):
        vctrl = tuple(float(value) for value in self.vctrl)
        delay = tuple(float(value) for value in self.delay)
        if not 1 <= len(vctrl) <= 3 or len(vctrl) != len(delay):
            raise ModelError(f"a band curve needs one to three levels with one delay each, "
                             f"got {len(vctrl)} levels and {len(delay)} delays")
        for value in vctrl:
            if not math.isfinite(value):
                raise ModelError(f"band curve level {value!r} is not finite")
        for value in delay:
            _finite_positive("band curve delay", value)
        order = sorted(range(len(vctrl)), key=lambda index: vctrl[index])
        vctrl = tuple(vctrl[index] for index in order)
        delay = tuple(delay[index] for index in order)
        if any(high - low < 1e-6 for low, high in zip(vctrl, vctrl[1:])):
            raise ModelError(f"band curve levels {vctrl} repeat")
        if any(later >= earlier for earlier, later in zip(delay, delay[1:])):
            raise ModelError(f"band curve delays {delay} do not fall as vctrl rises from {vctrl}")
        object.__setattr__(self, "vctrl", vctrl)
        object.__setattr__(self, "delay", delay)
        coefficients = np.polyfit(vctrl, np.log(delay), len(vctrl) - 1) if len(vctrl) > 1 else None
        if coefficients is not None:
            slope = np.polyval(np.polyder(coefficients), np.linspace(vctrl[0], vctrl[-1], 41))
            if np.any(slope >= 0):
                raise ModelError(f"band curve through {delay} at {vctrl} V turns back between its levels")
        object.__setattr__(self, "_coefficients", None if coefficients is None else tuple(map(float, coefficients)))

    def at(self, vctrl):
        low, high = self.vctrl[0], self.vctrl[-1]
        if not low - 1e-6 <= vctrl <= high + 1e-6:
            raise ModelError(f"vctrl {vctrl:.4f} V lies outside the band's measured levels {low:.4f} to {high:.4f} V")
        if self._coefficients is None:
            return self.delay[0]
        log_delay = 0.0
        for coefficient in self._coefficients:
            log_delay = log_delay * vctrl + coefficient
        return math.exp(log_delay)


@dataclass(frozen=True)
class LineBands:
    """Delay curves of the bands between the preset level vtop and the clamp vbot; band 0 is fastest."""

    vtop: float
    vbot: float
    curves: dict  # band -> DelayCurve

    def __post_init__(self):
        if not (math.isfinite(self.vbot) and math.isfinite(self.vtop) and self.vbot < self.vtop):
            raise ModelError(f"clamp {self.vbot!r} V must lie below the preset level {self.vtop!r} V")
        if not self.curves:
            raise ModelError("no band curves")
        for band, curve in self.curves.items():
            if not (isinstance(band, int) and 0 <= band < 8) or not isinstance(curve, DelayCurve):
                raise ModelError(f"band {band!r} must be 0 to 7 with a DelayCurve")

    def delay(self, band, vctrl):
        curve = self.curves.get(band)
        if curve is None:
            raise ModelError(f"band {band} was not measured")
        return curve.at(vctrl)

    def shortest(self, band):
        return self.delay(band, self.vtop)

    def choose(self, period):
        """(b*, band locked in): b* is the slowest band whose shortest delay is below the period,
        and the loop locks in b* - 1 where that band's longest delay reaches the period, else in b*."""
        search = None
        for band in range(7, -1, -1):
            if self.shortest(band) < period:
                search = band
                break
        if search is None:
            raise ModelError(f"no band is faster than {period * 1e9:.4f} ns at vtop")
        if search == 0:
            return 0, 0
        return search, search - 1 if self.delay(search - 1, self.vbot) >= period else search


# LARGE SIGNAL, AS THE LOGIC SEES IT

@dataclass(frozen=True)
class DllParameters:
    line: LineBands
    capacitance: float  # control node, F
    pump_gain: tuple  # charge per unit of phase error for each pump code, A
    lock_window: float = 80e-12  # lockok while the net PFD pulse is shorter, s
    refok_delay: float = 24e-9  # a reference edge missing this long drops refok, s

    def __post_init__(self):
        if not isinstance(self.line, LineBands):
            raise ModelError(f"line must be LineBands, got {type(self.line).__name__}")
        _finite_positive("capacitance", self.capacitance)
        if len(self.pump_gain) != 8:
            raise ModelError(f"pump gain needs eight codes, got {len(self.pump_gain)}")
        for gain in self.pump_gain:
            _finite_positive("pump gain", gain)
        _finite_positive("lock window", self.lock_window)
        _finite_positive("refok delay", self.refok_delay)


class Dll:
    """The loop one reference period at a time, driven by the logic's outputs.

    e[n] = D(band, vctrl[n]) - T is the PFD's reading of tap12 of edge n - 1 against tap0 of edge n,
    and the pump moves vctrl by I e[n]/C, clamped to vbot and vtop, before edge n + 1. The regulator
    is taken as its static gain, which the band curves hold, because its modes lie above 20 MHz.
    """

    EMPTY_PERIODS = 3

    def __init__(self, parameters, period):
        if not isinstance(parameters, DllParameters):
            raise ModelError(f"parameters must be DllParameters, got {type(parameters).__name__}")
        _finite_positive("period", period)
        self.parameters = parameters
        self.period = period
        self.vctrl = parameters.line.vtop
        self.error = math.nan
        self.early = False
        self.lockok = False
        self.refok = True
        self.harmonic = False  # the line reached twice the period while the PFD compared
        self._gate_low = math.inf  # periods since the last edge entered the line
        self._start = False
        self._empty_at_start = False
        self._compared = 0

    def cycle(self, *, enable, preset, gate, start, band, code):
        line = self.parameters.line
        self.refok = self.period < self.parameters.refok_delay

        # line occupancy
        if start and not self._start:
            self._empty_at_start = self.line_empty and not gate
            self._compared = -1
        self._gate_low = 0 if gate else self._gate_low + 1
        self._start = start

        # PFD
        # The first tap0 edge after start is ignored, so the first pair compared is tap12 of
        # edge n against tap0 of edge n + 1. An edge already in the line when start rose
        # arrives first and reads early whatever the delay.
        comparing = False
        if start and gate:
            self._compared += 1
            comparing = self._compared >= 1
        if comparing:
            delay = line.delay(band, self.vctrl)
            self.error = delay - self.period
            if delay >= 2 * self.period:
                self.harmonic = True
            if self._compared == 1:
                self.early = self.error < 0 or not self._empty_at_start
        if not start:
            self.early = False
        self.lockok = comparing and abs(self.error) < self.parameters.lock_window

        # pump and filter
        if preset or not enable or not self.refok:
            self.vctrl = line.vtop
        elif comparing:
            step = self.parameters.pump_gain[code] * self.error / self.parameters.capacitance
            self.vctrl = min(line.vtop, max(line.vbot, self.vctrl + step))

    @property
    def line_empty(self):
        """The clamp keeps every delay below two periods, so the last edge has left tap12 and its
        shifter once gate has been low for three."""
        return self._gate_low >= self.EMPTY_PERIODS

    def stop(self, duration):
        """The reference stops for duration. refok falls and presets the filter without the logic."""
        _finite_positive("stop", duration)
        if duration >= self.parameters.refok_delay:
            self.refok = False
            self.vctrl = self.parameters.line.vtop
        self.lockok = False
