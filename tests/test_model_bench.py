import math
from pathlib import Path

import numpy as np
import pytest

from retsa.edges import MeasurementError
from retsa.model import LoopParameters, Regulator
from retsa.model_bench import (BandCurve, Corner, LineData, LinePoint, PfdData, best_code, choose_band,
                               choose_codes, dll_parameters, evaluate, fit_regulator, lock_points,
                               main, parse_line_log, parse_pump_log, pfd_charge, regulator_operating, split_sweeps)
from retsa.periods import model_lock_periods
from retsa.spice import compose_deck

CASES = Path(__file__).parent / "cases"
NS = 1e-9
TWO_PI = 2 * math.pi


def read(name):
    return (CASES / name).read_text()


# LINE LOG

def test_line_log_tt():
    line = parse_line_log(read("model_line_tt.log"))
    assert (line.vtop, line.vbot, line.supply) == (1.07705, 0.837758, 1.8)
    assert line.shortest(4) == pytest.approx(4.89478e-9)
    assert line.longest(6) == pytest.approx(10.1905e-9)
    assert line.shortest(2) is None


def test_line_without_edge_is_slower_than_every_period():
    line = parse_line_log(read("model_line_ss.log"))
    assert line.shortest(7) == math.inf
    assert choose_band(7.9 * NS, line) == 4


@pytest.mark.parametrize("name, message", [
    ("model_line_garbled.log", "not a number"),
    ("model_line_short.log", "6 values, expected 7"),
    ("model_line_nolevels.log", "one LEVELS line, found 0"),
])
def test_bad_line_log(name, message):
    with pytest.raises(MeasurementError, match=message):
        parse_line_log(read(name), name)


def test_line_log_without_points():
    with pytest.raises(MeasurementError, match="no POINT lines"):
        parse_line_log("LEVELS 1.07 0.84 1.8\n")


def test_line_point_twice():
    text = read("model_line_tt.log") + "POINT 3 0 1.07705 1.34452 4.45462E-09 1.17838E-12 4.18442E-10\n"
    with pytest.raises(MeasurementError, match="measured twice"):
        parse_line_log(text)


def test_line_point_out_of_range():
    text = read("model_line_tt.log") + "POINT 8 0 1.07705 1.34452 4.45462E-09 1.17838E-12 4.18442E-10\n"
    with pytest.raises(MeasurementError, match="band 8"):
        parse_line_log(text)


def test_missing_level_fails_the_band():
    line = parse_line_log(read("model_line_missing.log"))
    with pytest.raises(MeasurementError, match="band 5 was not measured at vbot"):
        lock_points(line)


# BAND CHOICE

def synthetic_line(shortest, longest):
    points = {}
    for band, delay in enumerate(shortest):
        if delay is not None:
            points[(band, 0)] = LinePoint(1.08, 1.35, delay, 1e-12, 4e-10)
    for band, delay in enumerate(longest):
        if delay is not None:
            points[(band, 2)] = LinePoint(0.84, 1.05, delay, 1e-12, 6e-10)
    return LineData(1.08, 0.84, 1.8, points)


STEP = 1.13
SHORTEST = [3.0 * NS * STEP ** band for band in range(8)]
LONGEST = [1.7 * delay for delay in SHORTEST]


def test_band_one_faster_than_the_search():
    line = synthetic_line(SHORTEST, LONGEST)
    boundary = SHORTEST[5]
    assert choose_band(boundary * 1.001, line) == 4
    assert choose_band(boundary * 0.999, line) == 3


def test_fastest_band_locks_in_itself():
    line = synthetic_line(SHORTEST, LONGEST)
    assert choose_band(SHORTEST[1] * 0.99, line) == 0


def test_band_that_cannot_reach_the_period():
    longest = list(LONGEST)
    longest[3] = SHORTEST[4] * 1.01
    line = synthetic_line(SHORTEST, longest)
    assert choose_band(SHORTEST[4] * 1.005, line) == 3
    assert choose_band(SHORTEST[4] * 1.02, line) == 4


def test_period_below_every_band():
    with pytest.raises(MeasurementError, match="no band is faster"):
        choose_band(2.9 * NS, synthetic_line(SHORTEST, LONGEST))


def test_boundary_periods():
    labels = dict(model_lock_periods(synthetic_line(SHORTEST, LONGEST)))
    inside = [band for band, delay in enumerate(SHORTEST) if 5 * NS <= delay * 0.995 and delay * 1.005 <= 8 * NS]
    assert {f"b{band}_below" for band in inside} <= set(labels)
    assert labels["166p7"] == pytest.approx(6 * NS)
    for band in inside:
        assert labels[f"b{band}_below"] < SHORTEST[band] < labels[f"b{band}_above"]


# BAND CURVE

def test_curve_recovers_a_parabola():
    # ln D = ln 6 ns - 1.7 (v - 1.2) + 1.5 (v - 1.2)^2, so s = 1.7 - 3 (v - 1.2)
    def delay(vreg):
        return 6 * NS * math.exp(-1.7 * (vreg - 1.2) + 1.5 * (vreg - 1.2) ** 2)

    points = {}
    for level, vreg in enumerate((1.34, 1.2, 1.06)):
        points[(2, level)] = LinePoint(vreg / 1.25, vreg, delay(vreg), 1e-12 * vreg, 5e-10)
    curve = BandCurve(LineData(1.07, 0.85, 1.8, points), 2)
    point = curve.lock("test", delay(1.25))
    assert point.vreg == pytest.approx(1.25, abs=1e-9)
    assert point.line_gain == pytest.approx(1.7 - 3 * 0.05, rel=1e-6)
    assert point.vctrl == pytest.approx(1.0, rel=1e-9)
    assert point.load_current == pytest.approx(2 * 16 / 12 * 1.25e-12 / delay(1.25), rel=1e-9)

    with pytest.raises(MeasurementError, match="no single vreg"):
        curve.lock("test", delay(1.0))


def test_lock_points_tt():
    points = lock_points(parse_line_log(read("model_line_tt.log")))
    by_label = {point.label: point for point in points}
    assert by_label["166p7"].band == 4
    assert by_label["125p0"].band == 6
    assert by_label["200p0"].band == 3
    for point in points:
        assert 1.5 < point.line_gain < 2.2
        assert 0.84 < point.vctrl < 1.08


# PUMP LOG

def test_pump_log():
    pump = parse_pump_log(read("model_pump_ss.log"))
    assert pump.current(0, 0.9) == pytest.approx(0.5 * (5.65514e-5 + 5.65572e-5), rel=1e-3)
    assert pump.current(7, 0.9) > pump.current(6, 0.9) > pump.current(0, 0.9)


def test_pump_log_without_idle():
    with pytest.raises(MeasurementError, match="no idle current"):
        parse_pump_log(read("model_pump_noidle.log"))


def test_pump_current_with_wrong_sign():
    text = read("model_pump_ss.log").replace("PUMP 3 2 0.918213 -", "PUMP 3 2 0.918213 ")
    with pytest.raises(MeasurementError, match="not positive"):
        parse_pump_log(text)


# REGULATOR FIT

KNOWN = Regulator(1.19, poles=(TWO_PI * -95e6, TWO_PI * (-33e6 + 21e6j), TWO_PI * (-33e6 - 21e6j)),
                  zeros=(TWO_PI * -21e6, TWO_PI * 1.2e9))
FREQUENCY = np.geomspace(1e5, 1e9, 81)


def test_regulator_operating():
    vreg = regulator_operating(read("model_regulator_good.log"), [7, 6, 3], "good")
    assert vreg == [1.10857, 1.12443, 1.27974]


@pytest.mark.parametrize("name, bands, message", [
    ("model_regulator_band.log", [7, 6, 3], "line 2 is point 1 in band 0, expected point 1 in band 6"),
    ("model_regulator_good.log", [7, 3, 6], "line 2 is point 1 in band 6, expected point 1 in band 3"),
    ("model_regulator_good.log", [7, 6], "3 OPERATING lines for 2 points"),
    ("model_regulator_missing.log", [7, 6, 3], "2 OPERATING lines for 3 points"),
    ("model_regulator_garbled.log", [7, 6, 3], "not a number"),
    ("model_line_tt.log", [7, 6, 3], "0 OPERATING lines for 3 points"),
])
def test_bad_regulator_log(name, bands, message):
    with pytest.raises(MeasurementError, match=message):
        regulator_operating(read(name), bands, name)


def test_fit_recovers_a_known_regulator():
    regulator, error = fit_regulator(FREQUENCY, KNOWN.response(2j * math.pi * FREQUENCY))
    assert error < 1e-6
    assert regulator.gain == pytest.approx(1.19, rel=1e-6)
    np.testing.assert_allclose(sorted(regulator.poles, key=lambda p: (p.real, p.imag)),
                               sorted(KNOWN.poles, key=lambda p: (p.real, p.imag)), rtol=1e-5)


def test_fit_takes_the_fewest_poles():
    single = Regulator(1.2, poles=(TWO_PI * -60e6,))
    regulator, _ = fit_regulator(FREQUENCY, single.response(2j * math.pi * FREQUENCY))
    assert len(regulator.poles) == 1
    assert regulator.poles[0] == pytest.approx(TWO_PI * -60e6, rel=1e-6)


def test_fit_of_noise_fails():
    noise = np.random.default_rng(7).normal(size=FREQUENCY.size) * (1 + 1j)
    with pytest.raises(MeasurementError, match="regulator response"):
        fit_regulator(FREQUENCY, noise)


def test_fit_of_nan_fails():
    response = KNOWN.response(2j * math.pi * FREQUENCY)
    response[40] = np.nan
    with pytest.raises(MeasurementError, match="nan"):
        fit_regulator(FREQUENCY, response)


def test_appended_sweeps():
    table = np.vstack([np.column_stack([FREQUENCY, np.ones(81), np.zeros(81)])] * 3)
    assert len(split_sweeps(table, 3, "test")) == 3
    with pytest.raises(MeasurementError, match="3 sweeps, expected 4"):
        split_sweeps(table, 4, "test")


# PFD CHARGE

def write_pfd(path, late, early, supply=1.8, error=25e-12):
    """t0 falling at 1, 7 and 13 ns; after the second edge a current pulse of charge late, after
    the third one of charge -early, each 100 ps wide and starting 300 ps after its edge."""
    time = np.round(np.arange(0, 16.5e-9, 5e-12) / 1e-15) * 1e-15
    t0 = np.where(((time - 1e-9) % 6e-9) < 3e-9, 0.0, supply)
    t0[time < 1e-9] = supply
    current = np.zeros_like(time)
    current[(time >= 7.3e-9) & (time < 7.4e-9)] = late / 100e-12
    current[(time >= 13.3e-9) & (time < 13.4e-9)] = -early / 100e-12
    np.savetxt(path, np.column_stack([time, t0, time, current]), fmt=" %.12e")


def test_pfd_charge_and_centroid(tmp_path):
    write_pfd(tmp_path / "pfd.dat", late=5e-15, early=3e-15)
    slope, centroid = pfd_charge(tmp_path / "pfd.dat", 1.8)
    assert slope == pytest.approx(8e-15 / 50e-12, rel=0.01)
    assert centroid == pytest.approx(350e-12, abs=3e-12)


def test_pfd_charge_of_the_wrong_sign(tmp_path):
    write_pfd(tmp_path / "pfd.dat", late=-5e-15, early=-3e-15)
    with pytest.raises(MeasurementError, match="must raise vctrl"):
        pfd_charge(tmp_path / "pfd.dat", 1.8)


def test_pfd_file_missing(tmp_path):
    with pytest.raises(MeasurementError, match="cannot read"):
        pfd_charge(tmp_path / "pfd.dat", 1.8)


# FIGURES OF A POINT

def test_unstable_point_fails_the_bandwidth_row():
    # A line whose delay rises with vreg turns the correction around.
    params = LoopParameters(8 * NS, 80e-6, 5.1e-12, -1.8, KNOWN, 0.9 * NS)
    width, margin, stable = evaluate(params)
    assert not stable
    assert width == pytest.approx(62.5e6)
    assert margin == -180


def test_stable_point():
    width, margin, stable = evaluate(LoopParameters(8 * NS, 80e-6, 5.1e-12, 1.8, KNOWN, 0.9 * NS))
    assert stable
    assert 3e6 < width < 8e6
    assert 60 < margin < 90


# CODE CHOICE

def test_best_code_in_both_orders():
    # Code 1 is nearest the target at its worst point, whichever point comes first.
    widths = [[3.0e6, 4.2e6, 7.0e6], [4.0e6, 5.5e6, 9.0e6]]
    assert best_code(widths) == 1
    assert best_code(widths[::-1]) == 1


def test_choose_codes(tmp_path):
    header = "point,band,vreg_v,vreg_operating_v," + ",".join(f"bw_mhz_code{code}" for code in range(8))
    (tmp_path / "a.csv").write_text(header + "\n125p0,3,1.2,1.2,3,4,5,6,7,8,9,10\n166p7,4,1.2,1.2,6,7,8,9,10,11,12,13\n")
    (tmp_path / "b.csv").write_text(header + "\n125p0,3,1.2,1.2,2,3,4,5,6,7,8,9\n")
    # Band 3 at code 3 spans 5 to 6 MHz over both files, the nearest to 5 MHz at its worst.
    codes = choose_codes([tmp_path / "a.csv", tmp_path / "b.csv"])
    assert codes[3] == 3
    assert codes[4] == 0
    assert codes[0] is None

    (tmp_path / "c.csv").write_text(header + "\n125p0,3,1.2,1.2,2,3,4,5,x,7,8,9\n")
    with pytest.raises(MeasurementError, match="lacks a band, a bandwidth or a vreg"):
        choose_codes([tmp_path / "c.csv"])


def test_choose_codes_leaves_out_a_point_out_of_regulation(tmp_path):
    header = "point,band,vreg_v,vreg_operating_v," + ",".join(f"bw_mhz_code{code}" for code in range(8))
    rows = "\n125p0,6,1.20,1.20,3,4,5,6,7,8,9,10\n200p0,6,1.31,1.28,0.6,0.8,1,1.2,1.4,1.6,1.8,2\n"
    (tmp_path / "a.csv").write_text(header + rows)
    # 30 mV short at 200 MHz: only the 125 MHz point chooses, code 2 at 5 MHz.
    assert choose_codes([tmp_path / "a.csv"])[6] == 2


# DECKS AND COMMAND LINE

def test_compose_deck(tmp_path):
    template = tmp_path / "deck.sp"
    template.write_text("Title line\nr1 a 0 1k\n.end\n")
    text = compose_deck(template, "/h.spice", "/n.spice", params={"error": 25e-12}, scalars={"level": 0.9},
                        vectors={"points": [1, 2.5]})
    assert text.splitlines()[:7] == ["Title line", ".control", "set num_threads=1", ".endc",
                                     ".include /h.spice", ".include /n.spice", ".param error = 2.5e-11"]
    assert ".csparam level = 0.9" in text
    assert "compose points values 1 2.5" in text
    with pytest.raises(MeasurementError, match="not a finite number"):
        compose_deck(template, "/h.spice", "/n.spice", scalars={"level": float("nan")})
    with pytest.raises(MeasurementError, match="at least two values"):
        compose_deck(template, "/h.spice", "/n.spice", vectors={"points": [1.0]})


def test_main_without_signoff(capsys):
    assert main([], {}) == 2
    assert "SIGNOFF_DIR" in capsys.readouterr().err


# LOGIC BENCH PARAMETERS

def test_dll_parameters_from_the_tt_logs():
    line = parse_line_log(read("model_line_tt.log"))
    pump = parse_pump_log(read("model_pump_ss.log"))
    pfd = PfdData((50e-6, 140e-6), (82e-6, 229e-6), (400e-12, 350e-12))
    parameters = dll_parameters(Corner(line, pump, 5.15e-12, 5.06e-12, pfd), lock_points(line))
    assert sorted(parameters.line.curves) == [0, 1, 2, 3, 4, 5, 6, 7]
    assert parameters.line.shortest(0) == parameters.line.shortest(3) < 5 * NS
    assert parameters.line.curves[7].vctrl == (1.07705,)
    assert parameters.line.delay(6, 0.837758) == pytest.approx(10.1905e-9)
    assert parameters.line.choose(6 * NS) == (5, 4)
    assert all(later > earlier for earlier, later in zip(parameters.pump_gain, parameters.pump_gain[1:]))
    assert parameters.capacitance == 5.15e-12



def test_dll_parameters_band_without_edge_reads_late():
    line = parse_line_log(read("model_line_ss.log"))
    pump = parse_pump_log(read("model_pump_ss.log"))
    pfd = PfdData((50e-6, 140e-6), (82e-6, 229e-6), (400e-12, 350e-12))
    parameters = dll_parameters(Corner(line, pump, 5.78e-12, 5.68e-12, pfd), lock_points(line))
    assert parameters.line.curves[7].vctrl == (line.vtop,)
    assert parameters.line.shortest(7) > 8 * NS
    assert parameters.line.choose(8 * NS)[0] < 7
