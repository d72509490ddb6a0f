import math
from pathlib import Path

import numpy as np
import pytest

import retsa.jitter as jitter
from retsa.edges import MeasurementError
from retsa.jitter import (BAND, NODES, NOISE_SWEEP, Node, PumpNoise, band_rms, charge_spectrum, combine,
                          copy_netlist, edge_probes, edge_times, edge_variance, isf_energy, isf_integral,
                          mean_factor, peak_energy, peak_integral, pump_on_time, pump_spectrum, read_node_noise,
                          read_spectrum, regulator_spectrum, shape_factor, slow_spectrum, transfer, white_level,
                          white_spectrum)
from retsa.model import LoopParameters, Regulator

CASES = Path(__file__).parent / "cases"
PS = 1e-12
FC = 1e-15
T = 6e-9


def triangle(peak, half_width, count=41):
    offsets = np.linspace(-half_width, half_width, count)
    return np.column_stack([offsets, peak * (1 - np.abs(offsets) / half_width)])


def params(pump_current=80e-6):
    return LoopParameters(T, pump_current, 5e-12, 1.8, Regulator(1.2, (-2 * math.pi * 150e6,)), 0.9e-9)


SWEEP = np.geomspace(NOISE_SWEEP[0], NOISE_SWEEP[1], 61)


def sweep(white, flicker=0.0):
    """(frequency, density) of a current with white PSD and a flicker PSD of flicker/f, A^2/Hz."""
    return SWEEP, np.sqrt(white + flicker / SWEEP)


def quiet_pump():
    return PumpNoise(sweep(1e-40), sweep(1e-40), 300 * PS)


def white_currents(copies, density=10e-12):
    return {copy: sweep(density ** 2) for copy in copies}


# ISF AND NOISE

def test_triangle_isf_energy():
    samples = triangle(1 * PS / FC, 100 * PS)
    assert isf_energy(samples) == pytest.approx(2 / 3 * (1e3) ** 2 * 100 * PS, rel=2e-3)


def test_known_isf_and_white_noise_give_known_sigma():
    # 10 pA/rtHz on a triangular ISF of 1 ps/fC peak and 100 ps half width: sigma = 57.7 fs
    density = (10e-12) ** 2
    energy = isf_energy(triangle(1 * PS / FC, 100 * PS, 201))
    sigma = math.sqrt(edge_variance(density, energy))
    assert sigma == pytest.approx(math.sqrt(0.5 * density * 2 / 3 * 1e6 * 100 * PS), rel=1e-3)
    assert sigma == pytest.approx(57.7e-15, rel=2e-3)


def test_sigma_against_a_sampled_noise_current():
    # White current of one-sided density S sampled every dt has variance S/(2 dt).
    rng = np.random.default_rng(7)
    step = 2 * PS
    density = (10e-12) ** 2
    offsets = np.arange(-100 * PS, 100 * PS + step / 2, step)
    gamma = 1e3 * (1 - np.abs(offsets) / (100 * PS))
    current = rng.normal(0, math.sqrt(density / (2 * step)), size=(20000, offsets.size))
    shifts = current @ gamma * step
    expected = math.sqrt(edge_variance(density, isf_energy(np.column_stack([offsets, gamma]))))
    assert np.std(shifts) == pytest.approx(expected, rel=0.03)


def test_isf_sweep_that_misses_the_edge_fails():
    samples = triangle(1e3, 100 * PS)[:25]
    with pytest.raises(MeasurementError, match="does not cover"):
        isf_energy(samples)


@pytest.mark.parametrize("samples", [np.zeros((3, 2)), np.array([[0, 1], [2e-12, np.nan], [1e-12, 0], [3e-12, 0]]),
                                     np.zeros((6, 3))])
def test_bad_isf_samples_fail(samples):
    with pytest.raises(MeasurementError):
        isf_energy(samples)


def test_zero_isf_fails():
    samples = triangle(0.0, 100 * PS)
    with pytest.raises(MeasurementError, match="did not move"):
        isf_energy(samples)


def test_shape_factor_round_trip():
    energy = isf_energy(triangle(2e3, 150 * PS))
    kappa = shape_factor(energy, 2e3, 100 * PS)
    assert kappa == pytest.approx(1.0, rel=2e-3)
    assert peak_energy(4e3, 50 * PS, kappa) == pytest.approx(kappa * 16e6 * 50 * PS)


def test_negative_density_fails():
    with pytest.raises(MeasurementError):
        edge_variance(-1e-24, 1e-5)


# SPECTRA

def test_white_sequence_integrates_to_its_variance():
    frequency = np.geomspace(BAND[0], BAND[1], 2000)
    sigma = 0.8 * PS
    rms = band_rms(frequency, white_spectrum(sigma ** 2, T, frequency))
    assert rms == pytest.approx(sigma * math.sqrt(2 * T * (BAND[1] - BAND[0])), rel=1e-6)
    assert rms == pytest.approx(0.798 * PS, rel=1e-3)


def test_doubled_density_is_caught():
    frequency = np.geomspace(BAND[0], BAND[1], 500)
    single = band_rms(frequency, white_spectrum(PS ** 2, T, frequency))
    double = band_rms(frequency, 2 * white_spectrum(PS ** 2, T, frequency))
    assert double / single == pytest.approx(math.sqrt(2), rel=1e-9)


def test_spectrum_short_of_the_band_fails():
    frequency = np.geomspace(1e5, BAND[1], 100)
    with pytest.raises(MeasurementError, match="short of the band"):
        band_rms(frequency, np.ones(100))


def test_spectrum_with_nan_fails():
    frequency = np.geomspace(BAND[0], BAND[1], 100)
    spectrum = np.ones(100)
    spectrum[40] = np.nan
    with pytest.raises(MeasurementError):
        band_rms(frequency, spectrum)


def test_transfers():
    frequency = np.array([1e4, 80e6])
    tracked = transfer("tracked", params(), frequency)
    assert tracked[0] < 1e-4
    assert 0.8 < tracked[1] < 1.3
    reference = transfer("reference", params(), frequency)
    assert reference[0] == pytest.approx(1, abs=1e-3)
    assert np.all(transfer("output", params(), frequency) == 1)
    with pytest.raises(MeasurementError):
        transfer("sideways", params(), frequency)


def test_regulator_spectrum_without_loop(monkeypatch):
    monkeypatch.setattr(jitter, "closed_loop", lambda params, z: np.zeros_like(z))
    noise_frequency = np.geomspace(1e3, 1e10, 50)
    density = np.full(50, (20e-9) ** 2)
    frequency = np.array([1e6, 50e6])
    spectrum = regulator_spectrum(frequency, noise_frequency, density, params(), 1.8, aliases=0)
    lead = 2 / 12
    gain = 1.8 * T * (np.sinc(frequency * T) + lead * np.sinc(frequency * T * lead))
    assert spectrum == pytest.approx(gain ** 2 * (20e-9) ** 2, rel=1e-9)


def test_combine_squares_the_regulator_density(monkeypatch):
    line = Node("line_mid", "line", "mid", ("mid3",), FC, True, {"output": 1})
    gammas = {"line_mid": triangle(1e3, 100 * PS, 11)}
    noise_frequency = np.geomspace(1e3, 1e10, 50)
    results = [combine((line,), white_currents(["line_mid"], 1e-12), {"line_mid": 100 * PS}, gammas, params(), 1.8,
                       (noise_frequency, np.full(50, density)), quiet_pump()) for density in (10e-9, 20e-9)]
    assert results[1].rms["regulator"] / results[0].rms["regulator"] == pytest.approx(2, rel=1e-9)
    spectrum = regulator_spectrum(results[0].frequency, noise_frequency, np.full(50, (10e-9) ** 2), params(), 1.8)
    assert results[0].spectra["regulator"] == pytest.approx(spectrum, rel=1e-12)


def test_regulator_spectrum_takes_the_density_squared():
    noise_frequency = np.geomspace(1e3, 1e10, 50)
    frequency = np.array([40e6])
    one = regulator_spectrum(frequency, noise_frequency, np.full(50, 1e-16), params(), 1.8)
    two = regulator_spectrum(frequency, noise_frequency, np.full(50, 2e-16), params(), 1.8)
    assert two / one == pytest.approx(2, rel=1e-9)


# COMBINATION

def test_combine_gives_the_known_output_jitter():
    buffer = Node("buf_out", "buffer", "out", ("ph12",), FC, True, {"output": 1})
    line = Node("line_mid", "line", "mid", ("mid3",), FC, True, {"tracked": 12, "reference": 2})
    gammas = {"buf_out": triangle(1e3, 100 * PS, 11), "line_mid": triangle(2e3, 200 * PS, 11)}
    currents = white_currents(["buf_out", "line_mid"])
    transitions = {"buf_out": 100 * PS, "line_mid": 200 * PS}
    regulator = (np.geomspace(1e3, 1e10, 50), np.full(50, 1e-30))
    result = combine((line, buffer), currents, transitions, gammas, params(), 1.8, regulator, quiet_pump())
    sigma = math.sqrt(0.5 * 1e-22 * isf_energy(gammas["buf_out"]))
    assert result.rms["buffer"] == pytest.approx(sigma * math.sqrt(2 * T * (BAND[1] - BAND[0])), rel=1e-3)
    assert result.total >= result.rms["line"]


def test_combine_scales_a_peak_node_by_the_swept_shape():
    line = Node("line_mid", "line", "mid", ("mid3",), FC, True, {"output": 1})
    receiver = Node("rx_ckg", "receiver", "ckg", ("ckg",), FC, False, {"output": 1})
    swept = triangle(1e3, 100 * PS, 11)
    gammas = {"line_mid": swept, "rx_ckg": np.array([[0.0, 1e3], [-50 * PS, 0.5e3]])}
    currents = {copy: sweep((10e-12) ** 2, 1e-15) for copy in ("line_mid", "rx_ckg")}
    transitions = {"line_mid": 100 * PS, "rx_ckg": 100 * PS}
    regulator = (np.geomspace(1e3, 1e10, 50), np.full(50, 1e-30))
    result = combine((line, receiver), currents, transitions, gammas, params(), 1.8, regulator, quiet_pump())
    assert result.rms["receiver"] == pytest.approx(result.rms["line"], rel=1e-9)


def test_combine_without_kicks_fails():
    line = Node("line_mid", "line", "mid", ("mid3",), FC, True, {"output": 1})
    regulator = (np.geomspace(1e3, 1e10, 50), np.full(50, 1e-30))
    with pytest.raises(MeasurementError, match="no kicks"):
        combine((line,), white_currents(["line_mid"]), {"line_mid": 1e-10}, {}, params(), 1.8, regulator,
                quiet_pump())


def test_combine_without_noise_current_fails():
    line = Node("line_mid", "line", "mid", ("mid3",), FC, True, {"output": 1})
    regulator = (np.geomspace(1e3, 1e10, 50), np.full(50, 1e-30))
    with pytest.raises(MeasurementError, match="no noise current"):
        combine((line,), {}, {"line_mid": 1e-10}, {"line_mid": triangle(1e3, 1e-10)}, params(), 1.8, regulator,
                quiet_pump())


# PARSING

def write_spectrum(path, rows):
    path.write_text("".join(f" {a}  {b}\n" for a, b in rows))
    return path


def test_regulator_spectrum_file(tmp_path):
    frequency = np.geomspace(1e3, 1e10, 30)
    path = write_spectrum(tmp_path / "regulator_noise.dat", zip(frequency, 20e-9 / (1 + frequency / 30e6)))
    read_frequency, density = read_spectrum(path)
    assert read_frequency[0] == pytest.approx(1e3)
    assert density[0] == pytest.approx(20e-9, rel=1e-6)


@pytest.mark.parametrize("rows", [
    [(1e3 * 2 ** k, 1e-8) for k in range(5)],
    [(1e3 * 2 ** k, "nan" if k == 7 else 1e-8) for k in range(20)],
    [(1e3 * 2 ** k, 1e-8 if k != 3 else "1e-8x") for k in range(20)],
    [(1e3 * 2 ** (20 - k), 1e-8) for k in range(20)],
])
def test_bad_regulator_spectrum_file(tmp_path, rows):
    with pytest.raises(MeasurementError):
        read_spectrum(write_spectrum(tmp_path / "regulator_noise.dat", rows))


def test_missing_regulator_spectrum_file(tmp_path):
    with pytest.raises(MeasurementError, match="cannot read"):
        read_spectrum(tmp_path / "absent.dat")


# EDGES

def test_edge_times_on_a_coarse_sine():
    time = np.linspace(0, 10e-9, 201)
    value = 0.6 + 0.6 * np.sin(2 * math.pi * time / 4e-9)
    falls = edge_times(time, value, 0.6, "fall")
    rises = edge_times(time, value, 0.6, "rise")
    assert falls == pytest.approx([2e-9, 6e-9], abs=0.05 * PS)
    assert rises == pytest.approx([4e-9, 8e-9], abs=0.05 * PS)


def test_edge_direction_must_be_named():
    with pytest.raises(MeasurementError):
        edge_times(np.arange(5.0), np.arange(5.0), 2.5, "up")


# KICK ARITHMETIC

def edges_with(crossings):
    return jitter.Edges(np.zeros(2), {}, {}, {name: np.array(times) for name, times in crossings.items()})


def test_sensitivity_from_window_shift_and_arrival():
    quiet = edges_with({"tap4": [1e-9, 7e-9], "tap6": [2e-9, 8e-9]})
    kicked = edges_with({"tap4": [1e-9, 7e-9 + 3 * PS], "tap6": [2e-9, 8e-9 + 3 * PS + 2 * PS]})
    kick = jitter.Kick("line_mid", "mid5", 1, -20 * PS, 0.5 * FC, "tap4", "tap6")
    samples = jitter.sensitivities([kick], quiet, kicked)["line_mid"]
    assert samples[0, 1] == pytest.approx(2 * PS / (0.5 * FC))
    assert samples[0, 0] == pytest.approx(-23 * PS)


def test_kick_sources_put_the_charge_at_the_crossing():
    quiet = edges_with({"mid5": [1e-9, 7e-9]})
    kick = jitter.Kick("line_mid", "mid5", 1, 10 * PS, FC, "tap4", "tap6")
    line, = jitter.kick_sources([kick], quiet)
    words = line.split("pwl(")[1].rstrip(")").split()
    points = np.array(words, dtype=float).reshape(-1, 2)
    assert line.startswith("ikick_mid5 0 xline.xstage5.mid ")
    assert np.trapezoid(points[:, 1], points[:, 0]) == pytest.approx(FC, rel=1e-6)
    assert points[2, 0] == pytest.approx(7e-9 + 10 * PS)


# ISF MEAN AND FLICKER

def test_triangle_isf_integral_keeps_its_sign():
    assert isf_integral(triangle(1 * PS / FC, 100 * PS)) == pytest.approx(1e3 * 100 * PS, rel=1e-9)
    assert isf_integral(triangle(-2 * PS / FC, 100 * PS)) == pytest.approx(-2e3 * 100 * PS, rel=1e-9)


def test_mean_factor_round_trip():
    integral = isf_integral(triangle(2e3, 150 * PS))
    mu = mean_factor(integral, 2e3, 100 * PS)
    assert mu == pytest.approx(1.5, rel=1e-9)
    assert peak_integral(4e3, 50 * PS, mu) == pytest.approx(1.5 * 4e3 * 50 * PS)


def test_white_level_is_the_top_of_the_sweep():
    frequency, density = sweep((3e-12) ** 2, 1e-15)
    assert white_level(frequency, density) == pytest.approx((3e-12) ** 2 + 1e-15 / NOISE_SWEEP[1], rel=1e-9)


@pytest.mark.parametrize("frequency", [np.geomspace(NOISE_SWEEP[0], 0.5 * NOISE_SWEEP[1], 40),
                                       np.geomspace(2 * NOISE_SWEEP[0], NOISE_SWEEP[1], 40)])
def test_sweep_short_of_its_range_fails(frequency):
    with pytest.raises(MeasurementError, match="short of"):
        white_level(frequency, np.full(40, 1e-11))


def test_slow_spectrum_of_flicker_is_its_excess():
    frequency = np.array([1e5, 1e6, 1e7])
    white, flicker = (3e-12) ** 2, 1e-14
    noise_frequency = np.geomspace(NOISE_SWEEP[0], NOISE_SWEEP[1], 2001)
    density = np.sqrt(white + flicker / noise_frequency)
    slow = slow_spectrum(frequency, noise_frequency, density, T, aliases=0)
    assert slow == pytest.approx(flicker / frequency - flicker / NOISE_SWEEP[1], rel=1e-3)
    double = slow_spectrum(frequency, noise_frequency, np.sqrt(white + 2 * flicker / noise_frequency), T, aliases=0)
    assert double / slow == pytest.approx(2, rel=1e-3)


def test_slow_spectrum_of_white_noise_is_zero():
    frequency = np.geomspace(BAND[0], BAND[1], 50)
    assert np.all(slow_spectrum(frequency, *sweep((5e-12) ** 2), T) < 1e-12 * (5e-12) ** 2)


def test_flicker_reaches_the_output_by_the_mean_of_the_isf():
    # A 1/f current on a node after t12: slow rms = |int G| sqrt(K ln(f2/f1)), less the white level's share.
    buffer = Node("buf_out", "buffer", "out", ("ph12",), FC, True, {"output": 1})
    flicker = 1e-14
    regulator = (np.geomspace(1e3, 1e10, 50), np.full(50, 1e-30))
    gammas = {"buf_out": triangle(1e3, 100 * PS, 11)}
    white = combine((buffer,), white_currents(["buf_out"]), {"buf_out": 100 * PS}, gammas, params(), 1.8,
                    regulator, quiet_pump())
    both = combine((buffer,), {"buf_out": sweep((10e-12) ** 2, flicker)}, {"buf_out": 100 * PS}, gammas, params(),
                   1.8, regulator, quiet_pump())
    integral = 1e3 * 100 * PS
    expected = integral * math.sqrt(flicker * math.log(BAND[1] / BAND[0]))
    assert both.parts[("buffer", "slow")] == pytest.approx(expected, rel=0.02)
    assert white.parts[("buffer", "slow")] < 1e-5 * both.parts[("buffer", "slow")]
    assert both.parts[("buffer", "white")] == pytest.approx(white.parts[("buffer", "white")], rel=1e-3)


def test_isf_of_zero_mean_takes_no_flicker():
    buffer = Node("buf_out", "buffer", "out", ("ph12",), FC, True, {"output": 1})
    offsets = np.linspace(-100 * PS, 100 * PS, 41)
    odd = np.column_stack([offsets, 1e3 * np.sin(math.pi * offsets / (100 * PS))])
    regulator = (np.geomspace(1e3, 1e10, 50), np.full(50, 1e-30))
    result = combine((buffer,), {"buf_out": sweep((10e-12) ** 2, 1e-14)}, {"buf_out": 100 * PS}, {"buf_out": odd},
                     params(), 1.8, regulator, quiet_pump())
    assert result.parts[("buffer", "slow")] < 1e-6 * result.parts[("buffer", "white")]
    assert result.parts[("buffer", "white")] > 0


def test_flicker_inside_the_loop_is_high_passed():
    tracked = Node("line_mid", "line", "mid", ("mid3",), FC, True, {"tracked": 1})
    output = Node("buf_out", "buffer", "out", ("ph12",), FC, True, {"output": 1})
    gammas = {"line_mid": triangle(1e3, 100 * PS, 11), "buf_out": triangle(1e3, 100 * PS, 11)}
    currents = {copy: sweep((1e-15) ** 2, 1e-14) for copy in gammas}
    regulator = (np.geomspace(1e3, 1e10, 50), np.full(50, 1e-30))
    result = combine((tracked, output), currents, {"line_mid": 100 * PS, "buf_out": 100 * PS}, gammas, params(), 1.8,
                     regulator, quiet_pump())
    assert result.parts[("line", "slow")] < 0.8 * result.parts[("buffer", "slow")]


# PUMP

def test_white_charge_in_a_window():
    # White current S in a window w of each period: charge variance S w / 2, spread flat up to 1/(2T).
    frequency = np.geomspace(BAND[0], BAND[1], 400)
    density = 20e-12
    spectrum = charge_spectrum(frequency, sweep(density ** 2), 300 * PS, T)
    assert spectrum == pytest.approx(np.full(400, density ** 2 * 300 * PS * T), rel=1e-9)
    variance = band_rms(frequency, spectrum) ** 2 / (2 * T * (BAND[1] - BAND[0]))
    assert variance == pytest.approx(density ** 2 * 300 * PS / 2, rel=1e-6)


def test_slow_charge_is_the_window_times_the_current():
    frequency = np.array([1e5])
    noise = sweep((1e-15) ** 2, 1e-14)
    assert charge_spectrum(frequency, noise, 300 * PS, T) == pytest.approx(
        (300 * PS) ** 2 * 1e-14 / 1e5, rel=2e-3)


def test_charge_window_out_of_range_fails():
    with pytest.raises(MeasurementError, match="window"):
        charge_spectrum(np.array([1e6]), sweep(1e-22), 0.0, T)


def test_pump_noise_is_referred_by_the_charge_per_unit_of_error():
    frequency = np.geomspace(BAND[0], BAND[1], 400)
    pump = PumpNoise(sweep((20e-12) ** 2, 1e-14), sweep((1e-15) ** 2), 300 * PS)
    low = band_rms(frequency, pump_spectrum(frequency, pump, params(80e-6)))
    high = band_rms(frequency, pump_spectrum(frequency, pump, params(160e-6)))
    assert low > 0
    # the loop's bandwidth follows the current as well, so the ratio is not exactly 2
    assert 1.3 < low / high < 2.5
    single = pump_spectrum(frequency, pump, params())
    double = pump_spectrum(frequency, PumpNoise(sweep(2 * (20e-12) ** 2, 2e-14), sweep(2 * (1e-15) ** 2), 300 * PS),
                           params())
    assert double == pytest.approx(2 * single, rel=1e-6)


def test_pump_noise_follows_the_closed_loop():
    frequency = np.array([1e4, 80e6])
    pump = PumpNoise(sweep((20e-12) ** 2), sweep(1e-40), 300 * PS)
    spectrum = pump_spectrum(frequency, pump, params())
    referred = (20e-12) ** 2 * 300 * PS * T / 80e-6 ** 2
    assert spectrum[0] == pytest.approx(referred, rel=1e-3)
    assert spectrum[1] < 0.1 * referred
    assert transfer("control", params(), frequency)[0] == pytest.approx(1, abs=1e-4)


def test_pump_on_time_beyond_half_a_period_fails():
    with pytest.raises(MeasurementError, match="on-time"):
        pump_spectrum(np.array([1e6]), PumpNoise(sweep(1e-22), sweep(1e-22), 0.6 * T), params())


def write_pulses(path, up, dn, period=T, step=5 * PS):
    """t0 falling at 1 ns and each period on; up and dn high for (delay, width) after each fall."""
    time = np.arange(0, 1e-9 + 2.4 * period, step)
    phase = (time - 1e-9) % period
    t0 = np.where((time < 1e-9) | (phase >= period / 2), 1.8, 0.0)
    waves = [t0]
    for delay, width in (up, dn):
        waves.append(np.where((time >= 1e-9) & (phase >= delay) & (phase < delay + width), 1.8, 0.0))
    rows = np.column_stack([np.column_stack([time, wave]) for wave in waves])
    np.savetxt(path, rows)
    return path


def test_pump_on_time_is_the_mean_pulse_width(tmp_path):
    path = write_pulses(tmp_path / "pulses.dat", (100 * PS, 300 * PS), (120 * PS, 340 * PS))
    assert pump_on_time(path, T) == pytest.approx(320 * PS, abs=2 * PS)
    swapped = write_pulses(tmp_path / "swapped.dat", (120 * PS, 340 * PS), (100 * PS, 300 * PS))
    assert pump_on_time(swapped, T) == pytest.approx(320 * PS, abs=2 * PS)


def test_pump_pulses_case():
    assert pump_on_time(CASES / "jitter_pump_pulses_tt.dat", T) == pytest.approx(350 * PS, abs=2 * PS)


@pytest.mark.parametrize("name, message", [
    ("jitter_pump_pulses_nodn.dat", "0 dn pulses"),
    ("jitter_pump_pulses_garbled.dat", "not a number"),
    ("jitter_pump_pulses_absent.dat", "cannot read"),
])
def test_bad_pump_pulses(name, message):
    with pytest.raises(MeasurementError, match=message):
        pump_on_time(CASES / name, T)


# DECKS

def test_receiver_path_is_listed_once():
    names = [name for name, _ in jitter.RECEIVER_PATH]
    assert [node.role for node in NODES if node.block == "receiver"] == names
    assert [wave for _, wave in jitter.SLOTS[0][2]] == names
    for name, direction in jitter.RECEIVER_PATH:
        assert name in jitter.WAVES and jitter.DIRECTION[name] == direction
        assert jitter.ROLES["receiver"][name] == name


def test_copy_netlist_holds_every_role():
    lines = copy_netlist()
    for node in NODES:
        copy_lines = [line for line in lines if line.split()[0] in
                      {f"x{node.copy}", f"v{node.copy}", f"h{node.copy}"}
                      or line.startswith(f"v{node.copy}_")]
        assert len(copy_lines) == len(jitter.ROLES[node.block]) + 2
        sensed = next(line for line in copy_lines if line.split()[0] == f"v{node.copy}")
        assert sensed.endswith(f"{{{node.copy}_{node.role}}}")
    assert f"foreach copy {' '.join(node.copy for node in NODES)}" in lines
    assert any(line.startswith("  noise v(h_$copy) vctrl dec 10 10000 1e+09") for line in lines)


def test_receiver_copy_nets():
    name = jitter.RECEIVER_PATH[1][0]
    copy = f"rx_{name}"
    lines = copy_netlist([node for node in NODES if node.copy == copy])
    assert f"v{copy} x{copy}.{name} 0 {{{copy}_{name}}}" in lines
    assert f"v{copy}_ckg {copy}_ckg 0 {{{copy}_ckg}}" in lines
    assert f"v{copy}_gate_sync x{copy}.gate_sync 0 {{{copy}_gate_sync}}" in lines
    assert f"v{copy}_in {copy}_in 0 {{{copy}_in}}" in lines


def test_edge_probes_follow_the_waveform_order():
    wrdata = next(line for line in edge_probes() if line.startswith("wrdata"))
    assert wrdata.split()[2:] == [f"v({path})" for path in jitter.WAVES.values()]


def test_node_noise_files(tmp_path):
    nodes = NODES[:2]
    for index, node in enumerate(nodes):
        frequency, density = sweep((10e-12 * (index + 1)) ** 2)
        np.savetxt(tmp_path / f"node_noise_{node.copy}", np.column_stack([frequency, density]))
    currents = read_node_noise(tmp_path, nodes)
    assert white_level(*currents[nodes[1].copy]) == pytest.approx((20e-12) ** 2, rel=1e-6)


def test_missing_node_noise_file_fails(tmp_path):
    with pytest.raises(MeasurementError, match="cannot read .*node_noise_line_mid"):
        read_node_noise(tmp_path)


def test_idle_charge_has_no_white_floor():
    # A capacitive current, density rising as f, adds no white floor: folded through a long window
    # it stays far below the white reading of its top value.
    frequency = np.geomspace(BAND[0], BAND[1], 400)
    rising = (SWEEP, 1e-21 * SWEEP)
    window = T - 300 * PS
    folded = band_rms(frequency, charge_spectrum(frequency, rising, window, T, white=False))
    floor = band_rms(frequency, charge_spectrum(frequency, rising, window, T))
    assert folded < 0.2 * floor
    flat = (SWEEP, np.full(SWEEP.size, 1e-12))
    assert np.all(charge_spectrum(frequency, flat, window, T, white=False) >= 0)
    low = charge_spectrum(np.array([1e5]), (SWEEP, np.sqrt(1e-24 + 1e-14 / SWEEP)), window, T, white=False)
    assert low == pytest.approx(window ** 2 * (1e-24 + 1e-14 / 1e5), rel=0.02)
