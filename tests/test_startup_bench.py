import math
from pathlib import Path

import numpy as np
import pytest

from retsa.edges import MeasurementError
from retsa.startup_bench import (LEAD, check_controls, final_sources, level_at, parse_operating_point, parse_powerup,
                                 pwl_sources, settle_time, startup_figures)

CASES = Path(__file__).resolve().parent / "cases"


def powerup(name="startup_logic_good.log"):
    path = CASES / name
    return parse_powerup(path.read_text(), str(path))


def operating(name="startup_op_good.log"):
    path = CASES / name
    return parse_operating_point(path.read_text(), str(path))


# LOGIC POWER-UP

def test_powerup_times():
    result = powerup()
    assert result.en_rise == pytest.approx(65e-9)
    assert result.wake_fall == pytest.approx(385e-9)
    assert result.wait_end == pytest.approx(545e-9)
    assert level_at(result.changes["band2"], result.wait_end) == 1
    assert level_at(result.changes["icp0"], result.wait_end) == 0
    assert level_at(result.changes["gate"], result.wait_end) == 0


@pytest.mark.parametrize("name, words", [
    ("startup_logic_no_wait_end.log", "never ended"),
    ("startup_logic_wake_after_wait.log", "wake fell at 675.000 ns, outside"),
    ("startup_logic_wake_never_falls.log", "wake fell 0 times"),
    ("startup_logic_unknown.log", "not all 0 or 1"),
    ("startup_logic_wake_late.log", "wake rose at 75.000 ns, en at 65.000 ns"),
    ("startup_logic_garbled.log", "expected 7"),
])
def test_powerup_faults(name, words):
    with pytest.raises(MeasurementError, match=words):
        powerup(name)


def test_powerup_empty():
    with pytest.raises(MeasurementError, match="no CONTROLS"):
        parse_powerup("")


# SOURCES

def pwl_points(lines, name):
    """Flat list of time and value pairs."""
    line = next(line for line in lines if line.startswith(f"v{name} "))
    return [float(word) for word in line.split("pwl(")[1].rstrip(")").split()]


def test_pwl_sources():
    lines = pwl_sources(powerup(), 1.8)
    assert pwl_points(lines, "en") == pytest.approx([0, 0, LEAD, 0, LEAD + 100e-12, 1.8])
    assert pwl_points(lines, "wake") == pytest.approx([0, 0, LEAD, 0, LEAD + 100e-12, 1.8,
                                                       LEAD + 320e-9, 1.8, LEAD + 320.1e-9, 0])
    assert pwl_points(lines, "icp0") == pytest.approx([0, 1.8, LEAD + 10e-9, 1.8, LEAD + 10.1e-9, 0])
    # gate opens after the wait and stays low in the deck
    assert pwl_points(lines, "gate") == pytest.approx([0, 0])
    assert "rpreset preset_source preset 1k" in lines


def test_final_sources():
    lines = final_sources(powerup(), 1.8)
    levels = {line.split()[0][1:]: float(line.split()[3]) for line in lines if line.startswith("v")}
    assert levels == {"en": 1.8, "wake": 0, "preset": 1.8, "gate": 0, "band2": 1.8, "band1": 0, "band0": 0,
                      "icp2": 0, "icp1": 1.8, "icp0": 0}


# OPERATING POINT

def test_operating_point():
    assert operating() == pytest.approx({"vreg": 1.34819, "band_rail": 1.79862, "vctrl": 1.07712})


@pytest.mark.parametrize("name, words", [
    ("startup_op_missing.log", "0 OP lines"),
    ("startup_op_nan.log", "nan or inf"),
    ("startup_op_short.log", "expected 3"),
    ("no_such_file.log", None),
])
def test_operating_point_faults(name, words):
    if words is None:
        with pytest.raises(OSError):
            operating(name)
    else:
        with pytest.raises(MeasurementError, match=words):
            operating(name)


# SETTLING

def test_settle_time_rising_and_falling():
    time = np.linspace(0, 10e-6, 20001)
    tau = 1e-6
    rising = 1.2 * (1 - np.exp(-time / tau))
    falling = 1.2 + 0.5 * np.exp(-time / tau)
    assert settle_time(time, rising, 1.2, 2e-3) == pytest.approx(tau * math.log(1.2 / 2e-3), rel=1e-4)
    assert settle_time(time, falling, 1.2, 2e-3) == pytest.approx(tau * math.log(0.5 / 2e-3), rel=1e-4)


def test_settle_time_ringing_counts_the_last_exit():
    time = np.linspace(0, 4e-6, 4001)
    wave = 1.0 + 0.01 * np.exp(-time / 1e-6) * np.cos(2 * math.pi * 2e6 * time)
    settled = settle_time(time, wave, 1.0, 2e-3)
    outside = time[np.abs(wave - 1.0) > 2e-3]
    assert outside[-1] < settled < outside[-1] + 1e-9


def test_settle_time_not_settled_and_settled_throughout():
    time = np.linspace(0, 1e-6, 101)
    assert settle_time(time, 1 - np.exp(-time / 1e-6), 1.0, 2e-3) is None
    assert settle_time(time, np.full(101, 1.0005), 1.0, 2e-3, start=0.2e-6) == pytest.approx(0.2e-6)


def test_settle_time_faults():
    with pytest.raises(MeasurementError, match="equal 1-D"):
        settle_time(np.arange(3.0), np.arange(4.0), 1.0, 1e-3)
    with pytest.raises(MeasurementError, match="positive"):
        settle_time(np.arange(3.0), np.arange(3.0), 1.0, 0)


# FIGURES

def synthetic_run(vreg_tau, rail_tau):
    """Exponential settling from en's rise at LEAD, as the deck writes it."""
    time = np.linspace(0, LEAD + 10e-6, 100001)
    after = np.clip(time - LEAD, 0, None)
    waves = {"vreg": 1.34819 * (1 - np.exp(-after / vreg_tau)),
             "band_rail": 1.79862 * (1 - np.exp(-after / rail_tau)),
             "vctrl": 1.07712 * (1 - np.exp(-after / vreg_tau))}
    return time, waves


def test_figures_known_answer():
    time, waves = synthetic_run(0.1e-6, 0.05e-6)
    figures = startup_figures(time, waves, operating(), powerup())
    wait = 480e-9
    assert figures["wait_us"] == pytest.approx(0.48)
    assert figures["wake_us"] == pytest.approx(0.32)
    assert figures["vreg_error_mv"] == pytest.approx(1348.19 * math.exp(-wait / 0.1e-6), rel=1e-3)
    assert figures["band_rail_error_pct"] == pytest.approx(100 * math.exp(-wait / 0.05e-6), rel=1e-3)
    assert figures["vreg_settle_us"] == pytest.approx(0.1 * math.log(1.34819 / 2e-3), rel=1e-3)
    assert figures["band_rail_settle_us"] == pytest.approx(0.05 * math.log(1 / 0.02), rel=1e-3)


def test_figures_slow_vreg_is_an_error_not_a_settle_time():
    time, waves = synthetic_run(5e-6, 0.05e-6)
    figures = startup_figures(time, waves, operating(), powerup())
    assert figures["vreg_error_mv"] > 1000
    assert "vreg_settle_us" not in figures
    assert "band_rail_settle_us" in figures


def test_figures_overshoot_counts():
    time, waves = synthetic_run(0.1e-6, 0.05e-6)
    waves["band_rail"] = waves["band_rail"] * 1.05
    figures = startup_figures(time, waves, operating(), powerup())
    assert figures["band_rail_error_pct"] == pytest.approx(100 * (1.05 * (1 - math.exp(-9.6)) - 1), rel=1e-3)


def test_figures_run_too_short():
    time, waves = synthetic_run(0.1e-6, 0.05e-6)
    keep = time < LEAD + 0.3e-6
    with pytest.raises(MeasurementError, match="before the wait's end"):
        startup_figures(time[keep], {name: wave[keep] for name, wave in waves.items()}, operating(), powerup())


# CONTROLS IN THE DECK

def control_waves(time, wake_fall=LEAD + 320e-9, en_rise=LEAD):
    def step(moment, rising):
        level = np.clip((time - moment) / 100e-12, 0, 1)
        return 1.8 * (level if rising else 1 - level)
    return {"en": step(en_rise, True), "wake": step(en_rise, True) * step(wake_fall, False) / 1.8,
            "preset": np.full(time.shape, 1.8)}


def test_controls_where_the_logic_put_them():
    time = np.linspace(0, 1e-6, 100001)
    check_controls(time, control_waves(time), powerup(), 1.8)


@pytest.mark.parametrize("waves, words", [
    ({"wake_fall": LEAD + 330e-9}, "wake falls"),
    ({"en_rise": LEAD + 20e-9}, "en rises"),
])
def test_controls_moved(waves, words):
    time = np.linspace(0, 1e-6, 100001)
    with pytest.raises(MeasurementError, match=words):
        check_controls(time, control_waves(time, **waves), powerup(), 1.8)


def test_controls_missing_edge():
    time = np.linspace(0, 1e-6, 100001)
    waves = control_waves(time)
    waves["en"] = np.zeros_like(time)
    with pytest.raises(MeasurementError, match="en rises in the deck at \\[\\] ns"):
        check_controls(time, waves, powerup(), 1.8)
