import math

import numpy as np
import pytest

from retsa import ripple_bench
from retsa.edges import MeasurementError
from retsa.spice import compose_deck
from clock_waves import clock

PERIOD = ripple_bench.PERIOD
DELAY = 1.3e-9


def edge_train(count, frequency, amplitude, drift=0.0, phase=0.3, start=50e-9):
    """Reference edges one period apart and edges DELAY later, moved by a sine of the given peak
    amplitude and a linear drift in s per s."""
    reference = start + PERIOD * np.arange(count + 2)
    edges = reference[:count] + DELAY
    edges = edges + amplitude * np.sin(2 * math.pi * frequency * edges + phase)
    edges = edges + drift * (edges - start)
    return reference, edges


# KNOWN TONE

@pytest.mark.parametrize("frequency, count", [(5e6, 35), (50e6, 18)])
def test_sine_gives_its_peak_to_peak(frequency, count):
    reference, edges = edge_train(count, frequency, 3e-12)
    pp, tone_pp, delay = ripple_bench.deterministic_jitter(reference, edges, PERIOD, frequency)
    assert tone_pp == pytest.approx(6e-12, rel=0.02)
    assert 5.4e-12 < pp <= 6.0e-12 + 1e-15
    assert delay == pytest.approx(DELAY, abs=1e-12)


def test_amplitude_scales():
    reference, small = edge_train(35, 5e6, 2e-12)
    _, large = edge_train(35, 5e6, 4e-12)
    pp_small, _, _ = ripple_bench.deterministic_jitter(reference, small, PERIOD, 5e6)
    pp_large, _, _ = ripple_bench.deterministic_jitter(reference, large, PERIOD, 5e6)
    assert pp_large / pp_small == pytest.approx(2.0, rel=0.02)


def test_no_tone_reads_near_zero():
    reference, edges = edge_train(35, 5e6, 0.0)
    pp, tone_pp, _ = ripple_bench.deterministic_jitter(reference, edges, PERIOD, 5e6)
    assert pp < 1e-16 and tone_pp < 1e-16


# TREND REMOVAL

@pytest.mark.parametrize("frequency, count", [(5e6, 35), (50e6, 18)])
def test_linear_drift_is_removed(frequency, count):
    reference, edges = edge_train(count, frequency, 3e-12, drift=2e-4)  # 40 ps over 200 ns
    pp, tone_pp, _ = ripple_bench.deterministic_jitter(reference, edges, PERIOD, frequency)
    assert tone_pp == pytest.approx(6e-12, rel=0.02)
    assert pp < 6.1e-12


def test_drift_alone_is_removed():
    reference, edges = edge_train(35, 5e6, 0.0, drift=-3e-4)
    pp, _, _ = ripple_bench.deterministic_jitter(reference, edges, PERIOD, 5e6)
    assert pp < 1e-16


def test_without_frequency_only_the_trend_goes():
    reference, edges = edge_train(35, 5e6, 3e-12, drift=2e-4)
    pp, tone_pp, _ = ripple_bench.deterministic_jitter(reference, edges, PERIOD, 0.0)
    assert tone_pp == 0.0
    assert pp > 4e-12


def test_window_shorter_than_a_period_fails():
    reference, edges = edge_train(20, 5e6, 3e-12)
    with pytest.raises(MeasurementError, match="less than one period"):
        ripple_bench.deterministic_jitter(reference, edges, PERIOD, 5e6)


# EDGES

def test_swapped_edges_fail():
    reference, edges = edge_train(35, 5e6, 3e-12)
    edges[[10, 11]] = edges[[11, 10]]
    with pytest.raises(MeasurementError, match="increasing"):
        ripple_bench.deterministic_jitter(reference, edges, PERIOD, 5e6)


def test_missing_edge_fails():
    reference, edges = edge_train(35, 5e6, 3e-12)
    with pytest.raises(MeasurementError, match="2 reference edges apart"):
        ripple_bench.deterministic_jitter(reference, np.delete(edges, 12), PERIOD, 5e6)


def test_extra_edge_fails():
    reference, edges = edge_train(35, 5e6, 3e-12)
    edges = np.sort(np.append(edges, edges[7] + 0.2e-9))
    with pytest.raises(MeasurementError, match="0 reference edges apart"):
        ripple_bench.deterministic_jitter(reference, edges, PERIOD, 5e6)


def test_missing_reference_edge_fails():
    reference, edges = edge_train(35, 5e6, 3e-12)
    with pytest.raises(MeasurementError, match="reference edges are not"):
        ripple_bench.deterministic_jitter(np.delete(reference, 5), edges, PERIOD, 5e6)


def test_delay_near_a_reference_edge_fails():
    reference, edges = edge_train(35, 5e6, 3e-12)
    edges = edges - DELAY + 0.02 * PERIOD
    with pytest.raises(MeasurementError, match="within"):
        ripple_bench.deterministic_jitter(reference, edges, PERIOD, 5e6)


def test_edges_before_the_reference_fail():
    reference, edges = edge_train(35, 5e6, 3e-12)
    with pytest.raises(MeasurementError, match="outside"):
        ripple_bench.deterministic_jitter(reference[3:], edges, PERIOD, 5e6)


@pytest.mark.parametrize("garble", ["nan", "inf", "few", "empty", "matrix"])
def test_garbled_edges_fail(garble):
    reference, edges = edge_train(35, 5e6, 3e-12)
    if garble == "nan":
        edges[4] = np.nan
    elif garble == "inf":
        edges[-1] = np.inf
    elif garble == "few":
        edges = edges[:2]
    elif garble == "empty":
        edges = np.array([])
    else:
        edges = edges[:34].reshape(2, 17)
    with pytest.raises(MeasurementError):
        ripple_bench.deterministic_jitter(reference, edges, PERIOD, 5e6)


def test_too_few_points_fail():
    reference, edges = edge_train(8, 50e6, 3e-12)
    with pytest.raises(MeasurementError, match="at least"):
        ripple_bench.deterministic_jitter(reference, edges, PERIOD, 50e6)


# STAGE TONES

@pytest.mark.parametrize("phase, expected", [(0.0, 0.0), (math.pi / 2, 90.0), (-math.pi / 2, -90.0),
                                             (math.pi, 180.0)])
def test_stage_tone_gives_amplitude_and_phase(phase, expected):
    inputs = 50e-9 + PERIOD * np.arange(20)
    outputs = inputs + 0.1e-9 + 2e-12 * np.sin(2 * math.pi * 50e6 * inputs + phase)
    [tone] = ripple_bench.chain_tones([inputs, outputs], 50e6)
    assert abs(tone) == pytest.approx(2e-12, rel=0.01)
    angle = math.degrees(math.atan2(tone.imag, tone.real))
    assert min(abs(angle - expected), 360 - abs(angle - expected)) < 1.0


def test_stage_tones_add_up_to_the_chain():
    inputs = 50e-9 + PERIOD * np.arange(36)
    middle = inputs + 0.2e-9 + 1e-12 * np.sin(2 * math.pi * 5e6 * inputs)
    outputs = middle + 0.9e-9 + 3e-12 * np.cos(2 * math.pi * 5e6 * inputs)
    first, second = ripple_bench.chain_tones([inputs, middle, outputs], 5e6)
    [whole] = ripple_bench.chain_tones([inputs, outputs], 5e6)
    assert abs(first + second - whole) < 1e-18
    assert abs(whole) == pytest.approx(math.hypot(1e-12, 3e-12), rel=0.01)


def test_stage_tones_without_frequency_fail():
    inputs = 50e-9 + PERIOD * np.arange(20)
    with pytest.raises(MeasurementError, match="frequency"):
        ripple_bench.chain_tones([inputs, inputs + 1e-9], 0.0)


def test_stage_tones_of_unequal_arrays_fail():
    inputs = 50e-9 + PERIOD * np.arange(20)
    with pytest.raises(MeasurementError, match="differ in length"):
        ripple_bench.chain_tones([inputs, inputs[:19] + 1e-9], 50e6)


def test_launching_edge_of_a_short_stage_and_of_a_stage_a_period_long():
    inputs = 50e-9 + PERIOD * np.arange(20)
    short = inputs[:15] + 0.1e-9
    long = inputs[:15] + PERIOD + 1e-9
    assert np.array_equal(ripple_bench.launching_edges(inputs, short, PERIOD, 0), inputs[:15])
    assert np.array_equal(ripple_bench.launching_edges(inputs, long, PERIOD, 1), inputs[:15])
    assert np.array_equal(ripple_bench.launching_edges(inputs, long, PERIOD, 0), inputs[1:16])
    with pytest.raises(MeasurementError, match="within"):
        ripple_bench.deterministic_jitter(inputs, short, PERIOD, 50e6)


def test_launching_edge_before_the_first_input_fails():
    inputs = 50e-9 + PERIOD * np.arange(20)
    with pytest.raises(MeasurementError, match="no launching"):
        ripple_bench.launching_edges(inputs, inputs[:10] + PERIOD + 1e-9, PERIOD, 2)


def test_stage_with_a_missing_output_edge_fails():
    inputs = 50e-9 + PERIOD * np.arange(20)
    outputs = np.delete(inputs + 1e-9, 7)
    with pytest.raises(MeasurementError, match="2 input edges apart"):
        ripple_bench.launching_edges(inputs, outputs, PERIOD, 0)


def test_stage_edge_at_a_period_boundary_fails():
    inputs = 50e-9 + PERIOD * np.arange(20)
    with pytest.raises(MeasurementError, match="boundary"):
        ripple_bench.launching_edges(inputs, inputs + 0.02e-9, PERIOD, 0)


# SAMPLED TONE

def test_sampled_tone_ignores_switching_that_repeats_each_cycle():
    time = np.arange(0.0, 260e-9, 5e-12)
    switching = 0.02 * np.sin(2 * math.pi * time / PERIOD) ** 8
    wave = 1.2 + 0.5e-3 * np.sin(2 * math.pi * 5e6 * time + 1.0) + switching + 0.1 * time / 1e-6
    moments = 50e-9 + PERIOD * np.arange(35)
    assert ripple_bench.sampled_tone(time, wave, moments, 5e6) == pytest.approx(0.5e-3, rel=1e-3)


def test_sampled_tone_of_a_flat_wave_is_zero():
    time = np.arange(0.0, 260e-9, 5e-12)
    moments = 50e-9 + PERIOD * np.arange(35)
    assert ripple_bench.sampled_tone(time, np.full(time.size, 1.2), moments, 5e6) < 1e-12


# ENVIRONMENT

def test_frequency_from_environment():
    assert ripple_bench.ripple_frequency({"SIGNOFF_FRIPPLE": "5e6"}) == 5e6
    assert ripple_bench.ripple_frequency({"SIGNOFF_FRIPPLE": "50000000.0"}) == 50e6


@pytest.mark.parametrize("environment", [{}, {"SIGNOFF_FRIPPLE": "fast"}, {"SIGNOFF_FRIPPLE": "7e6"}])
def test_bad_frequency_fails(environment):
    with pytest.raises(MeasurementError):
        ripple_bench.ripple_frequency(environment)


def test_amplitude_from_environment():
    assert ripple_bench.ripple_amplitude({}) == pytest.approx(0.05)
    assert ripple_bench.ripple_amplitude({"RETSA_RIPPLE_PP_MV": "0"}) == 0.0
    for text in ("-5", "500", "half"):
        with pytest.raises(MeasurementError):
            ripple_bench.ripple_amplitude({"RETSA_RIPPLE_PP_MV": text})


def test_edges_read_cover_whole_ripple_periods():
    assert (ripple_bench.edges_read(5e6) - 1) * PERIOD >= 200e-9
    assert (ripple_bench.edges_read(50e6) - 1) * PERIOD >= 3 * 20e-9


def test_main_without_signoff_fails_and_prints_no_figure(capsys):
    assert ripple_bench.main({"SIGNOFF_FRIPPLE": "5e6"}) == 1
    captured = capsys.readouterr()
    assert "=" not in captured.out
    assert "not set" in captured.err


def test_deck_composes(tmp_path):
    header = tmp_path / "header.spice"
    netlist = tmp_path / "cells.spice"
    header.write_text("* header\n")
    netlist.write_text("* cells\n")
    deck = compose_deck("benches/ripple.sp", header, netlist,
                        params={"fripple": 5e6, "vctrl_lock": 0.925}, root=tmp_path,
                        lines=ripple_bench.tie_lines(3))
    lines = deck.splitlines()
    assert lines[0].startswith("RETSA supply ripple")
    assert ".param fripple = 5000000" in lines
    assert "rband0 band0 vdda 1" in lines and "rband2 band2 0 1" in lines
    assert f".include {tmp_path}/benches/finger.sp" in lines


# WHOLE RUN

def run_waves(frequency, line_ps, full_ps, vreg_mv, lock_ps=0.0, vctrl_step=0.0, receiver_ps=0.0):
    """Waveforms of a ripple run whose t12 and ph12 edges carry tones of the given pp. The line's
    input ckg and its tap12 swing to vreg; the receiver's tone, in cosine, adds to ph12 alone."""
    count = ripple_bench.edges_read(frequency)
    stop = ripple_bench.FIRST_EDGE + ripple_bench.SETTLE + (count + 3) * PERIOD
    time = np.arange(0.0, stop, 5e-12)
    omega = 2 * math.pi * frequency
    reference = ripple_bench.FIRST_EDGE + PERIOD / 2 + PERIOD * np.arange(int(stop / PERIOD) + 1)
    ckg = reference + 0.22e-9 + receiver_ps / 2 * 1e-12 * np.cos(omega * reference)
    tap12 = ckg + 6.6e-9 + line_ps / 2 * 1e-12 * np.sin(omega * reference)
    t12 = tap12 + 0.5e-9
    t0 = ckg + 1.1e-9 - lock_ps * 1e-12
    ph12 = t12 + 0.3e-9 + (full_ps - line_ps) / 2 * 1e-12 * np.sin(omega * reference)
    vreg = 1.165
    waves = {"clock": clock(time, reference, PERIOD, edge=40e-12), "ckg": clock(time, ckg, PERIOD, vreg, 40e-12),
             "tap12": clock(time, tap12, PERIOD, vreg, 40e-12),
             "t0": clock(time, t0, PERIOD, edge=40e-12), "t12": clock(time, t12, PERIOD, edge=40e-12),
             "ph12": clock(time, ph12, PERIOD, edge=40e-12),
             "vreg": vreg + vreg_mv / 2e3 * np.sin(omega * time + 0.4),
             "vdda": 1.8 + 0.025 * np.sin(omega * time),
             "vctrl": 0.925 + vctrl_step * (time > stop / 2)}
    return time, waves, count


@pytest.mark.parametrize("frequency", [5e6, 50e6])
def test_run_figures_from_known_waves(frequency):
    time, waves, count = run_waves(frequency, line_ps=8.0, full_ps=12.0, vreg_mv=0.5, lock_ps=7.0)
    start = ripple_bench.FIRST_EDGE + ripple_bench.SETTLE
    figures = ripple_bench.ripple_figures(time, waves, 1.8, frequency, start, count)
    assert figures["dj_tone_pp_ps"] == pytest.approx(8.0, rel=0.03)
    assert figures["dj_full_tone_pp_ps"] == pytest.approx(12.0, rel=0.03)
    assert 7.0 < figures["dj_pp_ps"] < 8.3
    assert 10.5 < figures["dj_full_pp_ps"] < 12.3
    assert figures["lock_error_ps"] == pytest.approx(7.0, abs=0.5)
    assert figures["psrr_db"] == pytest.approx(20 * math.log10(50 / 0.5), abs=0.1)
    assert figures["edges_read"] == count


@pytest.mark.parametrize("frequency", [5e6, 50e6])
def test_stage_budget_from_known_waves(frequency):
    time, waves, count = run_waves(frequency, line_ps=8.0, full_ps=12.0, vreg_mv=0.5, receiver_ps=6.0)
    start = ripple_bench.FIRST_EDGE + ripple_bench.SETTLE
    figures = ripple_bench.ripple_figures(time, waves, 1.8, frequency, start, count)
    assert figures["receiver_tone_pp_ps"] == pytest.approx(6.0, rel=0.03)
    assert figures["receiver_phase_deg"] == pytest.approx(90.0, abs=2.0)
    assert figures["line_tone_pp_ps"] == pytest.approx(8.0, rel=0.03)
    assert figures["line_phase_deg"] == pytest.approx(0.0, abs=2.0)
    assert figures["shifter_tone_pp_ps"] < 0.05
    assert figures["buffer_tone_pp_ps"] == pytest.approx(4.0, rel=0.03)
    assert figures["dj_tone_pp_ps"] == pytest.approx(8.0, rel=0.03)
    assert figures["dj_full_tone_pp_ps"] == pytest.approx(math.hypot(12.0, 6.0), rel=0.03)


def test_run_far_from_lock_fails():
    time, waves, count = run_waves(50e6, 8.0, 12.0, 0.5, lock_ps=90.0)
    with pytest.raises(MeasurementError, match="from lock"):
        ripple_bench.ripple_figures(time, waves, 1.8, 50e6, 36e-9, count)


def test_run_with_moving_vctrl_fails():
    time, waves, count = run_waves(50e6, 8.0, 12.0, 0.5, vctrl_step=-0.01)
    with pytest.raises(MeasurementError, match="vctrl moved"):
        ripple_bench.ripple_figures(time, waves, 1.8, 50e6, 36e-9, count)


def test_run_with_a_stopped_line_fails():
    time, waves, count = run_waves(50e6, 8.0, 12.0, 0.5)
    waves["t12"] = np.where(time > 60e-9, 0.0, waves["t12"])
    with pytest.raises(MeasurementError, match="t12 edges"):
        ripple_bench.ripple_figures(time, waves, 1.8, 50e6, 36e-9, count)


# STEP CHECK

def test_step_agreement_takes_the_largest_difference():
    own = {"dj_pp_ps": 2.5, "dj_full_pp_ps": 7.2, "buffer_tone_pp_ps": 3.1, "cpu_s": 200.0}
    half = {"dj_pp_ps": 5.6, "dj_full_pp_ps": 16.7, "buffer_tone_pp_ps": 9.8, "cpu_s": 350.0}
    figures = ripple_bench.step_agreement(own, half)
    assert figures["dj_pp_difference_ps"] == pytest.approx(3.1)
    assert figures["dj_full_pp_difference_ps"] == pytest.approx(9.5)
    assert figures["buffer_tone_pp_difference_ps"] == pytest.approx(6.7)
    assert figures["step_difference_ps"] == pytest.approx(9.5)
    assert figures["half_dj_full_pp_ps"] == 16.7


def test_step_agreement_is_a_magnitude():
    own = {"dj_pp_ps": 5.0, "dj_full_pp_ps": 15.6, "buffer_tone_pp_ps": 10.6}
    half = {"dj_pp_ps": 5.4, "dj_full_pp_ps": 16.0, "buffer_tone_pp_ps": 10.5}
    assert ripple_bench.step_agreement(own, half)["step_difference_ps"] == pytest.approx(0.4)


def test_step_agreement_with_a_missing_figure_fails():
    own = {"dj_pp_ps": 5.0, "dj_full_pp_ps": 15.6, "buffer_tone_pp_ps": 10.6}
    with pytest.raises(MeasurementError, match="buffer_tone_pp_ps missing"):
        ripple_bench.step_agreement(own, {"dj_pp_ps": 5.0, "dj_full_pp_ps": 15.6})


@pytest.mark.parametrize("arguments", [["steps"], ["step", "step"], ["--half"], ["ripple"]])
def test_main_with_a_wrong_argument_fails_and_prints_no_figure(arguments, capsys):
    assert ripple_bench.main({"SIGNOFF_FRIPPLE": "5e6"}, arguments) == 2
    captured = capsys.readouterr()
    assert "=" not in captured.out
    assert "usage" in captured.err


def test_step_check_without_signoff_fails_and_prints_no_figure(capsys):
    assert ripple_bench.main({"SIGNOFF_FRIPPLE": "5e6"}, ["step"]) == 1
    captured = capsys.readouterr()
    assert "=" not in captured.out
    assert "not set" in captured.err
