import math
from pathlib import Path

import numpy as np
import pytest

import retsa.jitter as jitter
from retsa.edges import MeasurementError
from retsa.jitter import (BAND, NODES, Node, band_rms, combine, edge_times, edge_variance, isf_energy,
                          parse_node_noise, peak_energy, read_spectrum, regulator_spectrum, shape_factor,
                          transfer, white_spectrum)
from retsa.model import LoopParameters, Regulator

CASES = Path(__file__).parent / "cases"
PS = 1e-12
FC = 1e-15
T = 6e-9


def triangle(peak, half_width, count=41):
    offsets = np.linspace(-half_width, half_width, count)
    return np.column_stack([offsets, peak * (1 - np.abs(offsets) / half_width)])


def params():
    return LoopParameters(T, 80e-6, 5e-12, 1.8, Regulator(1.2, (-2 * math.pi * 150e6,)), 0.9e-9)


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
    results = [combine((line,), {"line_mid": 1e-12}, {"line_mid": 100 * PS}, gammas, params(), 1.8,
                       (noise_frequency, np.full(50, density))) for density in (10e-9, 20e-9)]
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
    currents = {"buf_out": 10e-12, "line_mid": 10e-12}
    transitions = {"buf_out": 100 * PS, "line_mid": 200 * PS}
    regulator = (np.geomspace(1e3, 1e10, 50), np.full(50, 1e-30))
    result = combine((line, buffer), currents, transitions, gammas, params(), 1.8, regulator)
    sigma = math.sqrt(0.5 * 1e-22 * isf_energy(gammas["buf_out"]))
    assert result.rms["buffer"] == pytest.approx(sigma * math.sqrt(2 * T * (BAND[1] - BAND[0])), rel=1e-3)
    assert result.total >= result.rms["line"]


def test_combine_scales_a_peak_node_by_the_swept_shape():
    line = Node("line_mid", "line", "mid", ("mid3",), FC, True, {"output": 1})
    receiver = Node("rx_ckg", "receiver", "ckg", ("ckg",), FC, False, {"output": 1})
    swept = triangle(1e3, 100 * PS, 11)
    gammas = {"line_mid": swept, "rx_ckg": np.array([[0.0, 1e3], [-50 * PS, 0.5e3]])}
    currents = {"line_mid": 10e-12, "rx_ckg": 10e-12}
    transitions = {"line_mid": 100 * PS, "rx_ckg": 100 * PS}
    regulator = (np.geomspace(1e3, 1e10, 50), np.full(50, 1e-30))
    result = combine((line, receiver), currents, transitions, gammas, params(), 1.8, regulator)
    assert result.rms["receiver"] == pytest.approx(result.rms["line"], rel=1e-9)


def test_combine_without_kicks_fails():
    line = Node("line_mid", "line", "mid", ("mid3",), FC, True, {"output": 1})
    regulator = (np.geomspace(1e3, 1e10, 50), np.full(50, 1e-30))
    with pytest.raises(MeasurementError, match="no kicks"):
        combine((line,), {"line_mid": 1e-11}, {"line_mid": 1e-10}, {}, params(), 1.8, regulator)


def test_combine_without_noise_current_fails():
    line = Node("line_mid", "line", "mid", ("mid3",), FC, True, {"output": 1})
    regulator = (np.geomspace(1e3, 1e10, 50), np.full(50, 1e-30))
    with pytest.raises(MeasurementError, match="no noise current"):
        combine((line,), {}, {"line_mid": 1e-10}, {"line_mid": triangle(1e3, 1e-10)}, params(), 1.8, regulator)


# PARSING

def test_node_noise_log():
    values = parse_node_noise((CASES / "jitter_node_noise_tt.log").read_text())
    assert values["line_mid"] == 1.2e-11
    assert set(values) == {node.copy for node in NODES}


@pytest.mark.parametrize("name, message", [
    ("jitter_node_noise_missing.log", "no noise current for rx_ckgb"),
    ("jitter_node_noise_garbled.log", "not a number"),
])
def test_bad_node_noise_log(name, message):
    with pytest.raises(MeasurementError, match=message):
        parse_node_noise((CASES / name).read_text())


def test_node_noise_twice_fails():
    text = (CASES / "jitter_node_noise_tt.log").read_text() + "NODE_NOISE line_mid 1e-11\n"
    with pytest.raises(MeasurementError, match="twice"):
        parse_node_noise(text)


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
