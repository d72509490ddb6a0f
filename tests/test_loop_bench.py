import math
from pathlib import Path

import numpy as np
import pytest

from retsa import loop_bench
from retsa.edges import MeasurementError
from retsa.model import LoopParameters, Regulator
from retsa.spice import compose_deck
from clock_waves import clock

CASES = Path(__file__).parent / "cases"

PERIOD = loop_bench.PERIOD
VDD = 1.8


def loop_waves(errors_ps, vctrl_slope=-1.0, swap=None, step=loop_bench.PHASE_STEP):
    """t0 falls once a reference cycle, every edge after edge 7 late by step; t12 lands errors_ps
    after the next t0 edge, from edge 1 on; vctrl moves at vctrl_slope V/s after the step."""
    t0 = 10e-9 + PERIOD * np.arange(14) + np.where(np.arange(14) >= 8, step, 0.0)
    t12 = t0[1:1 + len(errors_ps)] + np.array(errors_ps) * 1e-12
    time = np.arange(0.0, t0[-1] + PERIOD, 5e-12)
    step_time = (t0[7] + t0[8]) / 2
    waves = {"t0": clock(time, t0, PERIOD), "t12": clock(time, t12, PERIOD),
             "lockok": np.full(time.size, VDD),
             "vctrl": 0.9 + vctrl_slope * np.clip(time - step_time, 0.0, None)}
    for number in range(1, 13):
        falls = t0 + number * PERIOD / 12 + 100e-12
        if swap is not None and number in swap:
            other = swap[0] if number == swap[1] else swap[1]
            falls = t0 + other * PERIOD / 12 + 100e-12
        waves[f"ph{number}"] = clock(time, falls, PERIOD)
    return time, waves, step_time


STEP = loop_bench.PHASE_STEP
STEP_RESPONSE = [9, 9, 5, 6, 5, 5, 5, -45, 12, 28, 22, 6]


def test_step_response_read():
    time, waves, step_time = loop_waves(STEP_RESPONSE)
    figures = loop_bench.transistor_figures(time, waves, VDD, step_time, STEP, -2.0)
    assert figures["static_ps"] == pytest.approx(5.0, abs=0.05)
    assert figures["step_jump_ps"] == pytest.approx(-50.0, abs=0.05)
    assert figures["step_residual_ps"] == pytest.approx(1.0, abs=0.05)
    assert figures["first_error_ps"] == pytest.approx(5.0, abs=0.05)
    assert figures["step_vctrl_mv"] < 0
    assert figures["errors_ps"] == pytest.approx([5, 6, 5, 5, 5, -45, 12, 28, 22, 6], abs=0.05)
    assert figures["held"] and figures["count_right"] and figures["correction_right"]


@pytest.mark.parametrize("jump", [-33, -67])
def test_jump_must_be_the_step(jump):
    errors = STEP_RESPONSE[:7] + [5 + jump] + STEP_RESPONSE[8:]
    time, waves, step_time = loop_waves(errors)
    figures = loop_bench.transistor_figures(time, waves, VDD, step_time, STEP, -2.0)
    assert not figures["correction_right"]


def test_correction_of_wrong_sign():
    time, waves, step_time = loop_waves(STEP_RESPONSE, vctrl_slope=1.0)
    figures = loop_bench.transistor_figures(time, waves, VDD, step_time, STEP, -2.0)
    assert not figures["correction_right"]


def test_step_not_recovered():
    errors = STEP_RESPONSE[:7] + [-45, -30, -25, -22, -20]
    time, waves, step_time = loop_waves(errors)
    figures = loop_bench.transistor_figures(time, waves, VDD, step_time, STEP, -2.0)
    assert figures["step_residual_ps"] == pytest.approx(-25.0, abs=0.05)
    assert not figures["correction_right"]


def test_error_past_limit_is_not_held():
    for sign in (1, -1):
        errors = list(STEP_RESPONSE)
        errors[4] = sign * 30
        time, waves, step_time = loop_waves(errors)
        figures = loop_bench.transistor_figures(time, waves, VDD, step_time, STEP, -2.0)
        assert not figures["held"]


def test_swapped_phases_fail_the_count():
    time, waves, step_time = loop_waves(STEP_RESPONSE, swap=(4, 5))
    figures = loop_bench.transistor_figures(time, waves, VDD, step_time, STEP, -2.0)
    assert not figures["count_right"]


def test_missing_phase_edge_fails_the_count():
    time, waves, step_time = loop_waves(STEP_RESPONSE)
    waves["ph7"] = np.where(time > 40e-9, VDD, waves["ph7"])
    figures = loop_bench.transistor_figures(time, waves, VDD, step_time, STEP, -2.0)
    assert not figures["count_right"]


def test_too_few_cycles_after_step():
    time, waves, step_time = loop_waves(STEP_RESPONSE[:10])
    with pytest.raises(MeasurementError):
        loop_bench.transistor_figures(time, waves, VDD, step_time, STEP, -2.0)


def test_reference_phase_steps_once():
    text, step_time, stop = loop_bench.reference_pwl(VDD, 14, 7, 50e-12)
    values = [float(word) for word in text[len("pwl("):-1].split()]
    times, levels = np.array(values[0::2]), np.array(values[1::2])
    assert np.all(np.diff(times) > 0)
    falls = times[1:][(levels[:-1] > 0) & (levels[1:] == 0)]
    periods_ps = np.diff(falls) * 1e12
    assert periods_ps[:7] == pytest.approx([6000.0] * 7)
    assert periods_ps[7] == pytest.approx(6050.0)
    assert periods_ps[8:] == pytest.approx([6000.0] * 5)
    assert falls[7] + PERIOD / 3 < step_time < falls[8]
    assert stop > falls[-1]


@pytest.mark.parametrize("cycles, step_cycle", [(5, 7), (8, 7), (8, -1)])
def test_reference_step_outside_run(cycles, step_cycle):
    with pytest.raises(ValueError):
        loop_bench.reference_pwl(VDD, cycles, step_cycle, 50e-12)


def test_line_fit_recovers_gain():
    vreg = np.array([1.15, 1.17])
    delay = 6e-9 * np.exp(-2.0 * (vreg - 1.16))
    current = 440e-6 + 400e-6 * (vreg - 1.16)
    fit = loop_bench.fit_line(vreg, delay, current)
    assert fit["lnd1"] == pytest.approx(-2.0, rel=1e-6)
    assert loop_bench.fitted_delay(fit, 1.16) == pytest.approx(6e-9, rel=1e-6)
    assert fit["iload0"] == pytest.approx(440e-6, rel=1e-6)
    assert fit["iload1"] == pytest.approx(400e-6, rel=1e-6)


def test_line_fit_in_either_order():
    vreg = np.array([1.17, 1.15])
    delay = 6e-9 * np.exp(-2.0 * (vreg - 1.16))
    fit = loop_bench.fit_line(vreg, delay, np.array([1e-4, 1e-4]))
    assert fit["lnd1"] == pytest.approx(-2.0, rel=1e-6)


def test_line_fit_refuses_rising_delay():
    vreg = np.array([1.15, 1.17])
    with pytest.raises(MeasurementError):
        loop_bench.fit_line(vreg, 6e-9 * np.exp(2.0 * (vreg - 1.16)), np.array([1e-4, 1e-4]))


def test_fit_lines_parsed():
    text = ("noise\nfit_point = 1 0.93 5.94154 1.17076 443.452\n"
            "fit_point = 0 0.92 6.08442 1.15885 438.363\n")
    vctrl, delay, vreg, current = loop_bench.parse_fit(text)
    assert list(vctrl) == [0.92, 0.93]
    assert delay[0] == pytest.approx(6.08442e-9)
    assert current[1] == pytest.approx(443.452e-6)


def test_shifter_lines_parsed():
    text = "fit_shifter = 0 452.5\nfit_point = 0 0.92 6.08442 1.15885 438.363\nfit_shifter = 1 447.5\n"
    assert loop_bench.parse_shifter(text) == pytest.approx(450e-12)


@pytest.mark.parametrize("text", [
    "fit_shifter = 0 452.5\n",
    "fit_shifter = 0 452.5\nfit_shifter = 1 -1\n",
    "fit_shifter = 0 452.5\nfit_shifter = 1 2000\n",
])
def test_shifter_missing_or_failed(text):
    with pytest.raises(MeasurementError):
        loop_bench.parse_shifter(text)


@pytest.mark.parametrize("text", [
    "",
    "fit_point = 0 0.92 6.08442 1.15885 438.363\n",
    "fit_point = 0 0.92 -1 1.15885 438.363\nfit_point = 1 0.93 5.94154 1.17076 443.452\n",
])
def test_fit_lines_missing_or_failed(text):
    with pytest.raises(MeasurementError):
        loop_bench.parse_fit(text)


def test_setting_needs_signoff_environment(tmp_path):
    with pytest.raises(MeasurementError):
        loop_bench.setting_from({"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": "1.8"})
    header = tmp_path / "header.spice"
    header.write_text("* header\n")
    with pytest.raises(MeasurementError):
        loop_bench.setting_from({"SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(header),
                                 "SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": "high"})


def test_compose_puts_parameters_and_sources_before_body(tmp_path):
    body = tmp_path / "deck.sp"
    body.write_text("Title line\n.include $ROOT/circuits/x.sp\nr1 a 0 {value}\n.end\n")
    text = compose_deck(str(body), "h.spice", "n.spice", params={"value": 1.5}, root="/root/project",
                        lines=["vref a 0 1"])
    lines = text.splitlines()
    assert lines[0] == "Title line"
    assert lines[1:4] == [".control", "set num_threads=1", ".endc"]
    assert lines[4:8] == [".include h.spice", ".include n.spice", ".param value = 1.5", "vref a 0 1"]
    assert ".include /root/project/circuits/x.sp" in lines


def test_compose_refuses_missing_template(tmp_path):
    with pytest.raises(MeasurementError):
        compose_deck(str(tmp_path / "none.sp"), "h.spice", "n.spice")


def test_lockok_from_second_comparison():
    time, waves, step_time = loop_waves(STEP_RESPONSE)
    t0_first = 10e-9 + 3 * PERIOD
    for low_until, held in ((t0_first + PERIOD / 2, True), (t0_first + 1.5 * PERIOD, False)):
        lowered = dict(waves, lockok=np.where(time < low_until, 0.0, VDD))
        figures = loop_bench.transistor_figures(time, lowered, VDD, step_time, STEP, -2.0)
        assert figures["held"] == held


def test_preload_hands_over_to_the_line():
    time = np.arange(0.0, 20e-9, 10e-12)
    start = loop_bench.LINE_START_FIT
    ramp = np.clip((time - start) / 6e-9, 0.0, 1.0)
    line = 200e-6 * ramp
    text = loop_bench.preload_pwl(time, line, 400e-6)
    values = [float(word) for word in text[len("pwl("):-1].split()]
    moments, levels = np.array(values[0::2]), np.array(values[1::2])
    assert np.all(np.diff(moments) > 0)
    assert np.interp(loop_bench.LINE_START_LOOP - 1e-9, moments, levels) == pytest.approx(400e-6)
    assert np.interp(loop_bench.LINE_START_LOOP + 3e-9, moments, levels) == pytest.approx(200e-6, rel=0.05)
    assert levels[-1] == 0.0
    assert levels[0] == 0.0


def test_preload_corners_are_a_step_apart():
    time = np.arange(0.0, 20e-9, 10e-12)
    text = loop_bench.preload_pwl(time, np.full(time.size, 300e-6), 400e-6)
    moments = np.array([float(word) for word in text[len("pwl("):-1].split()][0::2])
    handover = moments[moments > loop_bench.LINE_START_LOOP]
    assert handover.size == 24
    assert np.diff(handover) == pytest.approx(np.full(23, 500e-12))


def test_preload_needs_a_long_record():
    time = np.arange(0.0, 5e-9, 10e-12)
    with pytest.raises(MeasurementError):
        loop_bench.preload_pwl(time, np.full(time.size, 1e-4), 1e-4)


# MODEL AGREEMENT

def known_response():
    """The model's response at parameters like those of the tt lock point (G about 0.6)."""
    regulator = Regulator(1.19, poles=(-2 * np.pi * 130e6, -2 * np.pi * (25e6 + 28e6j), -2 * np.pi * (25e6 - 28e6j)),
                          zeros=(-2 * np.pi * 27e6, 2 * np.pi * 1.2e9))
    params = LoopParameters(PERIOD, 166e-6, 5.15e-12, 1.93, regulator, 0.85e-9)
    return loop_bench.model_step_response(params, STEP) * 1e12


def test_model_response_starts_with_the_step():
    model_ps = known_response()
    assert model_ps[:5] == pytest.approx([0.0] * 5)
    assert model_ps[5] == pytest.approx(-50.0)
    assert 0 < model_ps[6] < 50


def test_model_against_itself():
    model_ps = known_response()
    percent, response_ps = loop_bench.step_agreement(8.5 + model_ps, model_ps)
    assert percent == pytest.approx(0.0, abs=1e-9)
    assert response_ps == pytest.approx(model_ps)


def test_model_against_a_response_larger_by_a_third():
    model_ps = known_response()
    percent, _ = loop_bench.step_agreement(8.5 + 1.3 * model_ps, model_ps)
    assert percent == pytest.approx(30.0, abs=0.01)


def test_swapped_sign_fails_the_row():
    model_ps = known_response()
    percent, _ = loop_bench.step_agreement(8.5 - model_ps, model_ps)
    assert percent > 20


def test_drift_before_the_step_is_not_the_model_error():
    model_ps = known_response()
    drift = 0.3 * np.arange(10)
    percent, _ = loop_bench.step_agreement(8.5 + model_ps + drift, model_ps)
    assert percent < 4


@pytest.mark.parametrize("errors, model", [
    (list(range(9)), list(range(10))),
    (list(range(10)), list(range(9))),
    ([[0.0] * 10], list(range(10))),
])
def test_too_few_cycles(errors, model):
    with pytest.raises(MeasurementError):
        loop_bench.step_agreement(errors, model)


@pytest.mark.parametrize("errors", [
    [0, 0, 0, 0, 0, -50, float("nan"), 0, 0, 0],
    [0, 0, 0, 0, 0, -50, float("inf"), 0, 0, 0],
    ["0", "x", 0, 0, 0, -50, 0, 0, 0, 0],
])
def test_garbled_sequence(errors):
    with pytest.raises(MeasurementError):
        loop_bench.step_agreement(errors, known_response())


def test_step_response_log_round_trip(capsys):
    model_ps = known_response()
    _, response_ps = loop_bench.step_agreement(8.5 + model_ps, model_ps)
    loop_bench.print_step_response(response_ps, model_ps)
    cycles, transistor, model = loop_bench.read_step_response(capsys.readouterr().err)
    assert list(cycles) == list(range(-5, 5))
    assert transistor == pytest.approx(model_ps, abs=1e-3)
    assert model == pytest.approx(model_ps, abs=1e-3)


def test_step_response_log_read():
    cycles, transistor, model = loop_bench.read_step_response((CASES / "step_response_good.log").read_text())
    assert list(cycles) == list(range(-5, 5))
    assert transistor[5] == pytest.approx(-49.1)
    assert model[6] == pytest.approx(22.4)


@pytest.mark.parametrize("name", ["step_response_short.log", "step_response_garbled.log",
                                  "step_response_order.log", "step_response_none.log"])
def test_step_response_log_refused(name):
    with pytest.raises(MeasurementError):
        loop_bench.read_step_response((CASES / name).read_text())


# BEHAVIOURAL LINE TRIM

def _trim_fit():
    return {"lnd0": math.log(6e-9), "lnd1": -1.8, "vmid": 1.15}


def test_trim_takes_another_step_after_a_spread_check(monkeypatch):
    fit = _trim_fit()
    upper = float(loop_bench.fitted_delay(fit, 1.2))
    readings = iter([(6e-9, upper, 6.0), (6e-9, upper, 1.0)])
    monkeypatch.setattr(loop_bench, "check_behavioural", lambda trimmed, vupper, setting: next(readings))
    trimmed, spread = loop_bench.trim_behavioural(fit, 1.2, {})
    assert spread == 1.0
    assert trimmed["lnd0"] == pytest.approx(fit["lnd0"])


def test_trim_fails_when_the_spread_never_settles(monkeypatch):
    fit = _trim_fit()
    upper = float(loop_bench.fitted_delay(fit, 1.2))
    monkeypatch.setattr(loop_bench, "check_behavioural", lambda trimmed, vupper, setting: (6e-9, upper, 6.0))
    with pytest.raises(MeasurementError, match="delay spread 6.00 ps"):
        loop_bench.trim_behavioural(fit, 1.2, {})


# INTERVALS AT THE FINGERS

def phase_waves(offsets_ps, cycles=5):
    """ph1 to ph12 falling T/12 apart each period, phase k moved by offsets_ps[k - 1]."""
    starts = 10e-9 + PERIOD * np.arange(cycles)
    time = np.arange(0.0, starts[-1] + 2 * PERIOD, 2e-12)
    phases = [clock(time, starts + (number - 1) * PERIOD / 12 + offset * 1e-12, PERIOD)
              for number, offset in zip(range(1, 13), offsets_ps)]
    return time, phases, starts


def test_intervals_of_known_spacing():
    offsets = [0.0] * 12
    offsets[11] = 20.0  # phase 12 late: interval 11 long, the wrap interval short
    time, phases, starts = phase_waves(offsets)
    intervals = loop_bench.phase_intervals(time, phases, VDD, starts[0] - 1e-12, starts[-1] + 1e-12)
    assert intervals[10] * 1e12 == pytest.approx(500 + 20, abs=0.2)
    assert intervals[11] * 1e12 == pytest.approx(500 - 20, abs=0.2)
    assert np.delete(intervals, [10, 11]) * 1e12 == pytest.approx(np.full(10, 500.0), abs=0.2)
    assert loop_bench.interval_error(intervals) * 1e12 == pytest.approx(20, abs=0.2)


@pytest.mark.parametrize("first, second", [(8.0, -12.0), (-12.0, 8.0)])
def test_interval_error_takes_the_worst(first, second):
    offsets = [0.0] * 12
    offsets[3] = first
    offsets[7] = second
    time, phases, starts = phase_waves(offsets)
    intervals = loop_bench.phase_intervals(time, phases, VDD, starts[0] - 1e-12, starts[-1] + 1e-12)
    assert loop_bench.interval_error(intervals) * 1e12 == pytest.approx(12, abs=0.2)


def test_interval_mean_over_cycles():
    time, phases, starts = phase_waves([0.0] * 12, cycles=6)
    late = clock(time, starts + 4 * PERIOD / 12 + np.array([0, 0, 0, 0, 40e-12, 0]), PERIOD)
    phases[4] = late  # ph5 late by 40 ps in the fifth cycle alone, one of five read
    intervals = loop_bench.phase_intervals(time, phases, VDD, starts[0] - 1e-12, starts[-1] + 1e-12)
    assert loop_bench.interval_error(intervals) * 1e12 == pytest.approx(8, abs=0.2)


def test_swapped_edge_shows_as_a_large_error():
    offsets = [0.0] * 12
    offsets[2] = 500.0
    offsets[3] = -500.0  # ph3 and ph4 exchange places
    time, phases, starts = phase_waves(offsets)
    intervals = loop_bench.phase_intervals(time, phases, VDD, starts[0] - 1e-12, starts[-1] + 1e-12)
    assert loop_bench.interval_error(intervals) * 1e12 == pytest.approx(1000, abs=0.5)


def test_missing_phase_raises():
    time, phases, starts = phase_waves([0.0] * 12)
    phases[6] = np.full(time.size, VDD)
    with pytest.raises(MeasurementError, match="ph7"):
        loop_bench.phase_intervals(time, phases, VDD, starts[0] - 1e-12, starts[-1] + 1e-12)


def test_interval_window_without_a_whole_cycle_raises():
    time, phases, starts = phase_waves([0.0] * 12)
    with pytest.raises(MeasurementError, match="whole cycle"):
        loop_bench.phase_intervals(time, phases, VDD, starts[0] - 1e-12, starts[0] + PERIOD / 2)


@pytest.mark.parametrize("intervals", [[500e-12] * 11, [500e-12] * 11 + [float("nan")]])
def test_interval_error_refuses_garbled_intervals(intervals):
    with pytest.raises(MeasurementError):
        loop_bench.interval_error(intervals)
