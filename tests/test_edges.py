from pathlib import Path

import numpy as np
import pytest

from retsa.edges import (MeasurementError, crossings, intervals, phase_errors, read_wrdata,
                         worst_interval_error)

CASES = Path(__file__).parent / "cases"
PS = 1e-12
NS = 1e-9
PERIOD = 6 * NS
SPACING = PERIOD / 12


def clock(time, falls, ramp, vdd=1.8):
    """Trapezoid clock, high at the start, falling at each given time and rising half a period later."""
    corners_time = [time[0]]
    corners_value = [vdd]
    for fall in falls:
        corners_time += [fall - ramp / 2, fall + ramp / 2, fall + PERIOD / 2 - ramp / 2, fall + PERIOD / 2 + ramp / 2]
        corners_value += [vdd, 0.0, 0.0, vdd]
    return np.interp(time, corners_time, corners_value)


def grid(end, *edge_lists, ramp=100 * PS):
    """Time points that hold every corner, so linear interpolation is exact."""
    points = [np.arange(0, end, 50 * PS)]
    for edges in edge_lists:
        for edge in edges:
            points.append(np.array([edge - ramp / 2, edge + ramp / 2, edge + PERIOD / 2 - ramp / 2,
                                    edge + PERIOD / 2 + ramp / 2]))
    time = np.unique(np.concatenate(points))
    return time[(time >= 0) & (time <= end)]


# READING WRDATA

def test_read_pairs_of_columns():
    time, waves = read_wrdata(CASES / "wrdata_good.dat", ["a", "b"])
    assert time == pytest.approx([0, 1e-10, 2e-10, 3e-10], abs=1e-20)
    assert waves["a"] == pytest.approx([1.8, 0.9, 0.0, 0.0])
    assert waves["b"] == pytest.approx([0.0, 0.45, 1.8, 1.8])
    assert list(waves) == ["a", "b"]


@pytest.mark.parametrize("case, message", [
    ("wrdata_missing.dat", "cannot read"),
    ("wrdata_empty.dat", "no data"),
    ("wrdata_blank.dat", "no data"),
    ("wrdata_columns.dat", r"wrdata_columns.dat:2: 3 columns, expected 4"),
    ("wrdata_extra.dat", r"wrdata_extra.dat:2: 5 columns, expected 4"),
    ("wrdata_word.dat", r"wrdata_word.dat:2: not a number"),
    ("wrdata_nan.dat", r"wrdata_nan.dat:2: nan or inf"),
    ("wrdata_inf.dat", r"wrdata_inf.dat:2: nan or inf"),
    ("wrdata_decreasing.dat", r"wrdata_decreasing.dat:3: time does not increase"),
    ("wrdata_repeated.dat", r"wrdata_repeated.dat:3: time does not increase"),
    ("wrdata_pairs.dat", r"wrdata_pairs.dat:2: time column of b differs"),
])
def test_read_rejects_bad_file(case, message):
    with pytest.raises(MeasurementError, match=message):
        read_wrdata(CASES / case, ["a", "b"])


def test_read_rejects_wrong_vector_count():
    with pytest.raises(MeasurementError, match="4 columns, expected 6"):
        read_wrdata(CASES / "wrdata_good.dat", ["a", "b", "c"])


def test_read_rejects_repeated_names():
    with pytest.raises(MeasurementError, match="distinct"):
        read_wrdata(CASES / "wrdata_good.dat", ["a", "a"])


def test_measurement_error_is_value_error():
    assert issubclass(MeasurementError, ValueError)


# CROSSINGS

def test_crossings_of_trapezoid_at_midlevel():
    falls = np.array([1.0, 7.0, 13.0]) * NS
    time = grid(16 * NS, falls)
    value = clock(time, falls, 100 * PS)
    assert crossings(time, value, 0.9, "fall") == pytest.approx(falls, abs=1e-16)
    assert crossings(time, value, 0.9, "rise") == pytest.approx(falls[:2] + PERIOD / 2, abs=1e-16)


def test_crossings_interpolate_off_midlevel():
    # A quarter-swing level is crossed 25 ps after the midpoint of a 100 ps fall, 25 ps before on a rise.
    falls = np.array([1.0, 7.0]) * NS
    time = grid(10 * NS, falls)
    value = clock(time, falls, 100 * PS)
    assert crossings(time, value, 0.45, "fall") == pytest.approx(falls + 25 * PS, abs=1e-16)
    assert crossings(time, value, 0.45, "rise") == pytest.approx(falls[:1] + PERIOD / 2 - 25 * PS, abs=1e-16)


def test_crossings_between_samples():
    time = np.array([0.0, 1.0, 2.0, 3.0]) * NS
    value = np.array([0.0, 0.4, 1.6, 1.8])
    assert crossings(time, value, 1.3, "rise") == pytest.approx([1.75 * NS], abs=1e-18)
    assert crossings(time, value, 1.3, "fall").size == 0
    assert crossings(time, value[::-1], 1.3, "fall") == pytest.approx([1.25 * NS], abs=1e-18)
    assert crossings(time, value[::-1], 1.3, "rise").size == 0


def test_crossings_ignore_touch_and_count_sample_on_level():
    time = np.arange(5) * NS
    assert crossings(time, [0.0, 0.9, 0.0, 0.9, 0.0], 0.9, "rise").size == 0
    assert crossings(time, [0.0, 0.9, 0.0, 0.9, 0.0], 0.9, "fall").size == 0
    assert crossings(time, [0.0, 0.9, 1.8, 0.9, 0.0], 0.9, "rise") == pytest.approx([1 * NS])
    assert crossings(time, [0.0, 0.9, 1.8, 0.9, 0.0], 0.9, "fall") == pytest.approx([3 * NS])


def test_crossings_reject_bad_input():
    with pytest.raises(MeasurementError, match="'rise' or 'fall'"):
        crossings([0, 1], [0, 1], 0.5, "falling")
    with pytest.raises(MeasurementError, match="shape"):
        crossings([0, 1, 2], [0, 1], 0.5, "rise")


# INTERVALS

def test_intervals_of_even_phases():
    edges = 0.3 * NS + SPACING * np.arange(12)
    assert intervals(edges, PERIOD) == pytest.approx(np.full(12, SPACING), abs=1e-18)


def test_interval_twelve_wraps_to_next_phase_one():
    edges = 0.3 * NS + SPACING * np.arange(12)
    result = intervals(edges, 6.1 * NS)
    assert result[:11] == pytest.approx(np.full(11, SPACING), abs=1e-18)
    assert result[11] == pytest.approx(600 * PS, abs=1e-18)


def test_intervals_of_one_late_phase():
    edges = SPACING * np.arange(12)
    edges[6] += 20 * PS  # phase 7
    result = intervals(edges, PERIOD)
    assert result[5] == pytest.approx(520 * PS, abs=1e-18)
    assert result[6] == pytest.approx(480 * PS, abs=1e-18)
    assert np.delete(result, [5, 6]) == pytest.approx(np.full(10, SPACING), abs=1e-18)


def test_intervals_reject_bad_input():
    with pytest.raises(MeasurementError, match="period"):
        intervals(SPACING * np.arange(12), 0.0)
    with pytest.raises(MeasurementError, match="finite"):
        intervals([0.0, np.nan, 1e-9], PERIOD)


# WORST INTERVAL

def test_worst_of_even_intervals_is_zero():
    error, index = worst_interval_error(np.full(12, SPACING), PERIOD)
    assert error == pytest.approx(0.0, abs=1e-18)


@pytest.mark.parametrize("third, ninth, expected_error, expected_index", [
    (530, 460, -40, 9),
    (460, 530, -40, 3),
    (545, 460, +45, 3),
    (460, 545, +45, 9),
])
def test_worst_by_magnitude_in_both_orders(third, ninth, expected_error, expected_index):
    values = np.full(12, SPACING)
    values[2] = third * PS
    values[8] = ninth * PS
    error, index = worst_interval_error(values, PERIOD)
    assert error == pytest.approx(expected_error * PS, abs=1e-16)
    assert index == expected_index


def test_swapped_edge_is_worst_interval():
    falls = [1 * NS + SPACING * phase for phase in range(12)]
    time = grid(12 * NS, falls)
    phases = [clock(time, [fall, fall + PERIOD], 100 * PS) for fall in falls]
    phases[4], phases[5] = phases[5], phases[4]  # phases 5 and 6 exchanged

    edges = [crossings(time, phase, 0.9, "fall")[0] for phase in phases]
    result = intervals(edges, PERIOD)
    error, index = worst_interval_error(result, PERIOD)
    assert index == 5
    assert error == pytest.approx(-2 * SPACING, abs=1e-16)
    assert result[3] == pytest.approx(2 * SPACING, abs=1e-16)
    assert result[5] == pytest.approx(2 * SPACING, abs=1e-16)


# PHASE ERRORS

def test_phase_errors_pair_t12_with_next_t0():
    t0 = 1 * NS + PERIOD * np.arange(10)
    errors = np.array([40, -30, 20, 12, -7, 3, 0, -1, 2]) * PS
    pairs = phase_errors(t0, t0[1:] + errors)
    assert list(pairs.cycle) == list(range(1, 10))
    assert pairs.time == pytest.approx(t0[1:], abs=1e-18)
    assert pairs.error == pytest.approx(errors, abs=1e-18)


def test_phase_error_sign_and_nearest_edge():
    t0 = PERIOD * np.arange(8)
    t12 = np.array([t0[2] + 2.9 * NS, t0[4] - 2.9 * NS, t0[5] + 300 * PS])
    pairs = phase_errors(t0, t12)
    assert list(pairs.cycle) == [2, 4, 5]
    assert pairs.error == pytest.approx([2.9 * NS, -2.9 * NS, 300 * PS], abs=1e-18)


def test_phase_errors_leave_out_edges_beyond_the_reference():
    t0 = 1 * NS + PERIOD * np.arange(5)
    t12 = np.concatenate([[t0[0] - 3.5 * NS], t0[1:] + 10 * PS, [t0[-1] + 3.5 * NS]])
    pairs = phase_errors(t0, t12)
    assert list(pairs.cycle) == [1, 2, 3, 4]
    assert pairs.error == pytest.approx(np.full(4, 10 * PS), abs=1e-18)


def test_phase_errors_allow_missed_cycle():
    t0 = PERIOD * np.arange(6)
    pairs = phase_errors(t0, t0[[1, 2, 4, 5]] - 5 * PS)
    assert list(pairs.cycle) == [1, 2, 4, 5]


def test_phase_errors_reject_two_edges_on_one_t0():
    t0 = PERIOD * np.arange(6)
    t12 = np.sort(np.concatenate([t0[1:] + 10 * PS, [t0[3] - 20 * PS]]))
    with pytest.raises(MeasurementError, match="garbled.*nearest"):
        phase_errors(t0, t12)


def test_phase_errors_reject_glitch_between_t0_edges():
    t0 = PERIOD * np.arange(7)
    t12 = np.array([t0[1] + 1 * NS, t0[2] + 1 * NS, t0[3] + 1 * NS, t0[3] + 3.5 * NS, t0[5] + 1 * NS])
    with pytest.raises(MeasurementError, match="garbled.*closer than half a period"):
        phase_errors(t0, t12)


def test_phase_errors_reject_bad_input():
    with pytest.raises(MeasurementError, match="two t0 edges"):
        phase_errors([1 * NS], [2 * NS])
    with pytest.raises(MeasurementError, match="t12 edges are not in increasing"):
        phase_errors(PERIOD * np.arange(4), [7 * NS, 6.5 * NS])
