import math
from dataclasses import dataclass

import numpy as np

from retsa.model import ModelError

PHASES = 12
TRIM_CODES = 64
TRIM_MID = 32


def _finite(name, value):
    if not (isinstance(value, (int, float)) and math.isfinite(value)):
        raise ModelError(f"{name} must be a finite number, got {value!r}")


def _twelve(name, values):
    values = tuple(values)
    if len(values) != PHASES:
        raise ModelError(f"{name} needs {PHASES} values, got {len(values)}")
    for value in values:
        _finite(name, value)
    return tuple(float(value) for value in values)


# PHASES AND TRIMS

@dataclass(frozen=True)
class Phases:
    """Falling edges of the twelve phases over one reference period.

    Pair p is the interval from phase p + 1 to phase p + 2, pair 11 the wrap from phase 12 to
    phase 1 of the next period. At midcode interval p is T/12 + interval_errors[p], and the errors
    sum to zero because the locked line spans exactly one period. Code c moves its phase's edge by
    (c - 32) times that phase's step, later for a higher code.
    """

    period: float
    interval_errors: tuple  # s, pair 0 first
    trim_steps: tuple  # s per code, phase 1 first

    def __post_init__(self):
        _finite("period", self.period)
        if self.period <= 0:
            raise ModelError(f"period must be positive, got {self.period!r}")
        errors = _twelve("interval errors", self.interval_errors)
        steps = _twelve("trim steps", self.trim_steps)
        if abs(sum(errors)) > 1e-6 * self.period:
            raise ModelError(f"interval errors sum to {sum(errors) * 1e12:.4g} ps, not zero; "
                             f"a locked line spans exactly one period")
        if min(steps) <= 0:
            raise ModelError(f"trim steps must be positive, got {min(steps)!r}")
        object.__setattr__(self, "interval_errors", errors)
        object.__setattr__(self, "trim_steps", steps)

    def edges(self, codes):
        """Falling edge of each phase, s, phase 1 at midcode at zero."""
        codes = np.asarray(codes)
        if codes.shape != (PHASES,) or not np.all((codes >= 0) & (codes < TRIM_CODES) & (codes == np.round(codes))):
            raise ModelError(f"codes must be twelve integers from 0 to {TRIM_CODES - 1}, got {codes.tolist()}")
        base = np.concatenate([[0.0], np.cumsum(self.period / PHASES + np.array(self.interval_errors[:-1]))])
        return base + (codes - TRIM_MID) * np.array(self.trim_steps)

    def intervals(self, codes):
        edges = self.edges(codes)
        return np.diff(np.append(edges, edges[0] + self.period))

    def interval_errors_at(self, codes):
        return self.intervals(codes) - self.period / PHASES


# SKEW DETECTOR AND COMPARATOR

@dataclass(frozen=True)
class Detector:
    """XOR detector on one integrator, read by a comparator through its offset trim.

    In a measurement each period brings the measured pulse and the reference pulse, with opposite
    signs, so a pulse pair adds gain (dk + ok - dj - oj) + bias, where d is a pair's interval and
    o its pair offset. In null mode one pulse comes a period with alternating sign, so two periods
    add bias alone. The first pulse of every window charges negative in both modes, and a
    shortfall of that pulse adds first_pulse_shortfall once a window. The comparator reads above
    when the integrator exceeds comparator_offset + (os - trim_mid) trim_lsb.
    """

    gain: float  # V per s of interval difference, one pulse pair
    bias: float = 0.0  # V a pulse pair, in every decision
    first_pulse_shortfall: float = 0.0  # V, once a window
    pair_offsets: tuple = (0.0,) * PHASES  # s, added to each pair's interval
    comparator_offset: float = 0.0  # V
    trim_lsb: float = 1e-3  # V a code of os
    trim_mid: int = 32

    def __post_init__(self):
        _finite("detector gain", self.gain)
        if self.gain <= 0:
            raise ModelError(f"detector gain must be positive, got {self.gain!r}")
        _finite("detector bias", self.bias)
        _finite("first-pulse shortfall", self.first_pulse_shortfall)
        _finite("comparator offset", self.comparator_offset)
        _finite("comparator trim step", self.trim_lsb)
        if self.trim_lsb <= 0:
            raise ModelError(f"comparator trim step must be positive, got {self.trim_lsb!r}")
        object.__setattr__(self, "pair_offsets", _twelve("pair offsets", self.pair_offsets))

    def trip(self, code):
        return self.comparator_offset + (code - self.trim_mid) * self.trim_lsb


def references(pair):
    """The nine pairs that are neither the measured pair nor next to it, in the logic's order."""
    return [(pair + step) % PHASES for step in range(2, 11)]


class Integrator:
    def __init__(self, detector):
        if not isinstance(detector, Detector):
            raise ModelError(f"detector must be a Detector, got {type(detector).__name__}")
        self.detector = detector
        self.value = 0.0

    def reset(self):
        self.value = 0.0

    def open_window(self):
        """The start of a window in either mode, where the first pulse comes out short."""
        self.value += self.detector.first_pulse_shortfall

    def window(self, intervals, measured, reference, periods):
        """A window of periods with the measured and the reference pair enabled."""
        if (reference - measured) % PHASES in (0, 1, PHASES - 1):
            raise ModelError(f"reference pair {reference} abuts or equals measured pair {measured}, "
                             f"so their pulses merge")
        offsets = self.detector.pair_offsets
        difference = (intervals[measured] + offsets[measured]) - (intervals[reference] + offsets[reference])
        self.value += periods * (self.detector.gain * difference + self.detector.bias)

    def null_window(self, periods):
        """A window of periods in null mode, one pair alone."""
        self.value += periods / 2 * self.detector.bias

    def above(self, code):
        return self.value > self.detector.trip(code)


def measurement(detector, intervals, pair, periods=2):
    """Integrator after a whole measurement of pair, periods a window:
    periods (gain (10 dk + dk-1 + dk+1 - T) + 9 bias) + 9 shortfall with pair offsets zero."""
    integrator = Integrator(detector)
    for reference in references(pair):
        integrator.open_window()
        integrator.window(intervals, pair, reference, periods)
    return integrator.value


def null(detector, windows=9, periods=4):
    """Integrator after a null, by default the logic's nine windows of four periods."""
    integrator = Integrator(detector)
    for _ in range(windows):
        integrator.open_window()
        integrator.null_window(periods)
    return integrator.value


def read(detector, value, bits=6):
    """The logic's read: the highest os code at which the comparator still reads above, by
    successive approximation from the top bit."""
    code = 0
    for bit in range(bits - 1, -1, -1):
        trial = code | (1 << bit)
        if value > detector.trip(trial):
            code = trial
    return code
