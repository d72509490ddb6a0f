import math

import numpy as np
import pytest

from retsa.model import ModelError
from retsa.skew_model import Detector, Integrator, Phases, measurement, null, read, references

PS = 1e-12
MID = (32,) * 12
STEPS = (2 * PS,) * 12


def late(phase, amount):
    """Interval errors that put one phase (2 to 12) amount late."""
    errors = [0.0] * 12
    errors[phase - 2] += amount
    errors[phase - 1] -= amount
    return tuple(errors)


# PHASES AND TRIMS

def test_intervals_of_one_late_phase():
    phases = Phases(6e-9, late(5, 3 * PS), STEPS)
    expected = np.full(12, 500 * PS)
    expected[3] += 3 * PS  # phase 4 to phase 5
    expected[4] -= 3 * PS  # phase 5 to phase 6
    np.testing.assert_allclose(phases.intervals(MID), expected, rtol=0, atol=1e-18)
    assert phases.intervals(MID).sum() == pytest.approx(6e-9, abs=1e-18)


def test_higher_code_delays_its_phase():
    phases = Phases(6e-9, (0.0,) * 12, STEPS)
    codes = list(MID)
    codes[4] = 35
    errors = phases.interval_errors_at(codes)
    assert errors[3] == pytest.approx(6 * PS, abs=1e-18)
    assert errors[4] == pytest.approx(-6 * PS, abs=1e-18)
    assert np.count_nonzero(np.abs(errors) > 1e-18) == 2


def test_trim_of_phase_1_moves_the_wrap_interval():
    phases = Phases(6e-9, (0.0,) * 12, STEPS)
    codes = list(MID)
    codes[0] = 30
    errors = phases.interval_errors_at(codes)
    assert errors[11] == pytest.approx(-4 * PS, abs=1e-18)
    assert errors[0] == pytest.approx(4 * PS, abs=1e-18)


def test_trim_cancels_a_late_phase():
    phases = Phases(6e-9, late(12, 8 * PS), STEPS)
    codes = list(MID)
    codes[11] = 28
    np.testing.assert_allclose(phases.interval_errors_at(codes), 0, atol=1e-18)


@pytest.mark.parametrize("errors, steps, message", [
    ((0.0,) * 11, STEPS, "12 values"),
    (late(3, PS)[:-1] + (PS,), STEPS, "sum"),
    ((math.nan,) + (0.0,) * 11, STEPS, "finite"),
    ((0.0,) * 12, (0.0,) + STEPS[1:], "positive"),
])
def test_bad_phases(errors, steps, message):
    with pytest.raises(ModelError, match=message):
        Phases(6e-9, errors, steps)


@pytest.mark.parametrize("codes", [(64,) + MID[1:], (-1,) + MID[1:], (32.5,) + MID[1:], MID[:11]])
def test_bad_codes(codes):
    with pytest.raises(ModelError, match="twelve integers"):
        Phases(6e-9, (0.0,) * 12, STEPS).edges(codes)


# DETECTOR

def test_references_skip_the_pair_and_its_neighbours():
    assert references(0) == [2, 3, 4, 5, 6, 7, 8, 9, 10]
    assert references(11) == [1, 2, 3, 4, 5, 6, 7, 8, 9]


def test_measurement_against_its_equation():
    detector = Detector(gain=0.1e-3 / PS, bias=0.2e-3)
    deviations = np.random.default_rng(3).normal(0, 4 * PS, 12)
    deviations -= deviations.mean()
    intervals = 500 * PS + deviations
    for pair in range(12):
        expected = 2 * (0.1e-3 / PS * (10 * deviations[pair] + deviations[pair - 1] + deviations[(pair + 1) % 12])
                        + 9 * 0.2e-3)
        assert measurement(detector, intervals, pair) == pytest.approx(expected, rel=1e-9)


def test_long_interval_reads_positive_and_swapped_pairs_negative():
    detector = Detector(gain=0.1e-3 / PS)
    intervals = Phases(6e-9, late(4, 3 * PS), STEPS).intervals(MID)
    assert measurement(detector, intervals, 2) > 0  # phase 3 to phase 4, long
    assert measurement(detector, intervals, 3) < 0  # phase 4 to phase 5, short
    integrator = Integrator(detector)
    integrator.window(intervals, 5, 2, 2)  # the long pair as reference
    assert integrator.value == pytest.approx(-2 * 0.1e-3 / PS * 3 * PS, rel=1e-9)


def test_null_holds_the_bias_of_a_measurement():
    detector = Detector(gain=0.1e-3 / PS, bias=0.25e-3)
    equal = np.full(12, 500 * PS)
    assert measurement(detector, equal, 4) == pytest.approx(18 * 0.25e-3, rel=1e-12)
    assert null(detector) == pytest.approx(measurement(detector, equal, 4), rel=1e-12)
    assert null(detector, windows=9, periods=2) == pytest.approx(measurement(detector, equal, 4) / 2, rel=1e-12)


def test_short_first_pulse_counts_once_a_window():
    detector = Detector(gain=0.1e-3 / PS, first_pulse_shortfall=0.2e-3)
    equal = np.full(12, 500 * PS)
    assert measurement(detector, equal, 7) == pytest.approx(9 * 0.2e-3, rel=1e-12)
    assert measurement(detector, equal, 7, periods=4) == pytest.approx(9 * 0.2e-3, rel=1e-12)
    assert null(detector) == pytest.approx(9 * 0.2e-3, rel=1e-12)
    assert null(detector, windows=18, periods=2) == pytest.approx(18 * 0.2e-3, rel=1e-12)


def test_null_of_eighteen_windows_keeps_a_shortfall():
    detector = Detector(gain=0.1e-3 / PS, bias=0.25e-3, first_pulse_shortfall=-0.3e-3)
    equal = np.full(12, 500 * PS)
    reading = measurement(detector, equal, 0)
    assert null(detector) == pytest.approx(reading, rel=1e-12)
    assert null(detector, windows=18, periods=2) - reading == pytest.approx(9 * -0.3e-3, rel=1e-9)


def test_shortfall_adds_to_a_window_in_either_mode():
    integrator = Integrator(Detector(gain=0.1e-3 / PS, bias=0.1e-3, first_pulse_shortfall=0.3e-3))
    integrator.open_window()
    integrator.null_window(4)
    assert integrator.value == pytest.approx(0.3e-3 + 2 * 0.1e-3, rel=1e-12)
    integrator.reset()
    intervals = np.full(12, 500 * PS)
    intervals[0] += 2 * PS
    intervals[5] -= 2 * PS
    integrator.open_window()
    integrator.window(intervals, 0, 5, 2)
    assert integrator.value == pytest.approx(0.3e-3 + 2 * (0.1e-3 / PS * 4 * PS + 0.1e-3), rel=1e-12)


def test_pair_offset_reads_as_a_longer_interval():
    offsets = [0.0] * 12
    offsets[6] = 1 * PS
    detector = Detector(gain=0.1e-3 / PS, pair_offsets=offsets)
    equal = np.full(12, 500 * PS)
    assert measurement(detector, equal, 6) == pytest.approx(2 * 9 * 0.1e-3, rel=1e-9)


def test_read_through_the_offset_trim():
    detector = Detector(gain=1.0, comparator_offset=0.0, trim_lsb=1e-3)
    assert read(detector, 5.5e-3) == 37
    assert read(detector, -3.5e-3) == 28
    assert read(detector, 1.0) == 63
    assert read(detector, -1.0) == 0
    shifted = Detector(gain=1.0, comparator_offset=2e-3, trim_lsb=1e-3)
    assert read(shifted, 5.5e-3) == 35


@pytest.mark.parametrize("reference", [4, 5, 6])
def test_abutting_reference_fails(reference):
    integrator = Integrator(Detector(gain=1.0))
    with pytest.raises(ModelError, match="abuts or equals"):
        integrator.window(np.full(12, 500 * PS), 5, reference, 2)


@pytest.mark.parametrize("keywords, message", [
    ({"gain": 0.0}, "gain must be positive"),
    ({"gain": math.inf}, "finite"),
    ({"gain": 1.0, "trim_lsb": -1e-3}, "trim step must be positive"),
    ({"gain": 1.0, "pair_offsets": (0.0,) * 11}, "12 values"),
    ({"gain": 1.0, "first_pulse_shortfall": math.nan}, "shortfall must be a finite"),
    ({"gain": 1.0, "first_pulse_shortfall": "0.3e-3"}, "shortfall must be a finite"),
])
def test_bad_detector(keywords, message):
    with pytest.raises(ModelError, match=message):
        Detector(**keywords)
