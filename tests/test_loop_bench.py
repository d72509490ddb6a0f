import numpy as np
import pytest

from retsa import loop_bench
from retsa.edges import MeasurementError
from retsa.spice import compose_deck

PERIOD = loop_bench.PERIOD
VDD = 1.8
EDGE = 20e-12


def clock(time, falls):
    """A clock falling at each time in falls and rising half a period later."""
    points = [(0.0, VDD)]
    for fall in falls:
        points += [(fall - EDGE / 2, VDD), (fall + EDGE / 2, 0.0),
                   (fall + PERIOD / 2 - EDGE / 2, 0.0), (fall + PERIOD / 2 + EDGE / 2, VDD)]
    times, levels = zip(*points)
    return np.interp(time, times, levels)


def loop_waves(errors_ps, vctrl_slope=-1.0, swap=None, step=loop_bench.PERIOD_STEP):
    """t0 falls once a reference cycle, the period longer by step after t0 edge 7; t12 lands
    errors_ps after the next t0 edge, from edge 1 on; vctrl moves at vctrl_slope V/s after the step."""
    t0 = [10e-9]
    for number in range(1, 14):
        t0.append(t0[-1] + PERIOD + (step if number >= 8 else 0.0))
    t0 = np.array(t0)
    t12 = t0[1:1 + len(errors_ps)] + np.array(errors_ps) * 1e-12
    time = np.arange(0.0, t0[-1] + PERIOD, 5e-12)
    step_time = (t0[7] + t0[8]) / 2
    waves = {"t0": clock(time, t0), "t12": clock(time, t12),
             "lockok": np.full(time.size, VDD),
             "vctrl": 0.9 + vctrl_slope * np.clip(time - step_time, 0.0, None)}
    for number in range(1, 13):
        falls = t0 + number * PERIOD / 12 + 100e-12
        if swap is not None and number in swap:
            other = swap[0] if number == swap[1] else swap[1]
            falls = t0 + other * PERIOD / 12 + 100e-12
        waves[f"ph{number}"] = clock(time, falls)
    return time, waves, step_time


STEP_RESPONSE = [9, 9, 5, 6, 5, 5, 5, -10, -10, 1, 7, 5]


def test_step_response_read():
    time, waves, step_time = loop_waves(STEP_RESPONSE)
    figures = loop_bench.transistor_figures(time, waves, VDD, step_time, loop_bench.PERIOD_STEP, -2.0)
    assert figures["static_ps"] == pytest.approx(5.0, abs=0.05)
    assert figures["step_jump_ps"] == pytest.approx(-15.0, abs=0.05)
    assert figures["step_residual_ps"] == pytest.approx(0.0, abs=0.05)
    assert figures["first_error_ps"] == pytest.approx(5.0, abs=0.05)
    assert figures["held"] and figures["count_right"] and figures["correction_right"]


def test_correction_of_wrong_sign():
    time, waves, step_time = loop_waves(STEP_RESPONSE, vctrl_slope=1.0)
    figures = loop_bench.transistor_figures(time, waves, VDD, step_time, loop_bench.PERIOD_STEP, -2.0)
    assert not figures["correction_right"]


def test_step_not_recovered():
    errors = STEP_RESPONSE[:7] + [-10, -10, -10, -10, -10]
    time, waves, step_time = loop_waves(errors)
    figures = loop_bench.transistor_figures(time, waves, VDD, step_time, loop_bench.PERIOD_STEP, -2.0)
    assert figures["step_residual_ps"] == pytest.approx(-15.0, abs=0.05)
    assert not figures["correction_right"]


def test_error_past_limit_is_not_held():
    for sign in (1, -1):
        errors = list(STEP_RESPONSE)
        errors[4] = sign * 30
        time, waves, step_time = loop_waves(errors)
        figures = loop_bench.transistor_figures(time, waves, VDD, step_time, loop_bench.PERIOD_STEP, -2.0)
        assert not figures["held"]


def test_swapped_phases_fail_the_count():
    time, waves, step_time = loop_waves(STEP_RESPONSE, swap=(4, 5))
    figures = loop_bench.transistor_figures(time, waves, VDD, step_time, loop_bench.PERIOD_STEP, -2.0)
    assert not figures["count_right"]


def test_missing_phase_edge_fails_the_count():
    time, waves, step_time = loop_waves(STEP_RESPONSE)
    waves["ph7"] = np.where(time > 40e-9, VDD, waves["ph7"])
    figures = loop_bench.transistor_figures(time, waves, VDD, step_time, loop_bench.PERIOD_STEP, -2.0)
    assert not figures["count_right"]


def test_too_few_cycles_after_step():
    time, waves, step_time = loop_waves(STEP_RESPONSE[:10])
    with pytest.raises(MeasurementError):
        loop_bench.transistor_figures(time, waves, VDD, step_time, loop_bench.PERIOD_STEP, -2.0)


def test_reference_period_steps_once():
    text, step_time, stop = loop_bench.reference_pwl(VDD, 14, 7, 15e-12)
    values = [float(word) for word in text[len("pwl("):-1].split()]
    times, levels = np.array(values[0::2]), np.array(values[1::2])
    falls = times[1:][(levels[:-1] > 0) & (levels[1:] == 0)]
    periods_ps = np.diff(falls) * 1e12
    assert periods_ps[:7] == pytest.approx([6000.0] * 7)
    assert periods_ps[7:] == pytest.approx([6015.0] * 6)
    assert falls[7] + PERIOD / 3 < step_time < falls[8]
    assert stop > falls[-1]


def test_reference_step_outside_run():
    with pytest.raises(ValueError):
        loop_bench.reference_pwl(VDD, 5, 7, 15e-12)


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
    assert lines[1:5] == [".include h.spice", ".include n.spice", ".param value = 1.5", "vref a 0 1"]
    assert ".include /root/project/circuits/x.sp" in lines


def test_compose_refuses_missing_template(tmp_path):
    with pytest.raises(MeasurementError):
        compose_deck(str(tmp_path / "none.sp"), "h.spice", "n.spice")


def test_lockok_from_second_comparison():
    time, waves, step_time = loop_waves(STEP_RESPONSE)
    t0_first = 10e-9 + 3 * PERIOD
    for low_until, held in ((t0_first + PERIOD / 2, True), (t0_first + 1.5 * PERIOD, False)):
        lowered = dict(waves, lockok=np.where(time < low_until, 0.0, VDD))
        figures = loop_bench.transistor_figures(time, lowered, VDD, step_time, loop_bench.PERIOD_STEP, -2.0)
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


def test_preload_needs_a_long_record():
    time = np.arange(0.0, 5e-9, 10e-12)
    with pytest.raises(MeasurementError):
        loop_bench.preload_pwl(time, np.full(time.size, 1e-4), 1e-4)
