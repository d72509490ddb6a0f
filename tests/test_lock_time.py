from pathlib import Path

import pytest

from retsa.lock_time import lock_times, worst_lock_time
from retsa.logic_sim import LogicSimError, read_parameters, write_parameters
from retsa.model import ModelError
from retsa.periods import logic_lock_periods

NS = 1e-9
TT = Path(__file__).parent / "cases" / "logic_model_tt.toml"


def test_periods_at_tt():
    periods = dict(logic_lock_periods(read_parameters(TT).line))
    assert sorted(periods) == ["125p0", "142p9", "166p7", "181p8", "200p0", "b5_below", "b6_below", "b7_below"]
    assert periods["b6_below"] == pytest.approx(6.05989 * NS * 0.995)


def test_parameters_file_round_trip(tmp_path):
    parameters = read_parameters(TT)
    write_parameters(tmp_path / "copy.toml", parameters, "a copy")
    assert (tmp_path / "copy.toml").read_text().startswith("# a copy\n")
    assert read_parameters(tmp_path / "copy.toml") == parameters


def test_bad_parameters_file(tmp_path):
    (tmp_path / "bad.toml").write_text("vtop = 1.0\n")
    with pytest.raises(ModelError, match="not a loop parameters file"):
        read_parameters(tmp_path / "bad.toml")


def test_lock_time_from_the_counts(tmp_path):
    # Power-up, refok, three trials, the acquisition's start and the lock count take 207 logic
    # cycles of two periods each; the acquisition itself adds a few.
    worst, label, times = worst_lock_time(read_parameters(TT), tmp_path, [("fast", 5 * NS), ("slow", 8 * NS)])
    assert label == "slow" and worst == times["slow"][1]
    for period, seconds, band in times.values():
        assert 207 * 2 * period < seconds < 250 * 2 * period
    assert times["fast"][2] == 3 and times["slow"][2] == 6


def test_period_below_every_band_fails(tmp_path):
    with pytest.raises(LogicSimError, match="no lock time"):
        lock_times(read_parameters(TT), tmp_path, [("too_fast", 4.2 * NS)])


def test_bad_arguments(tmp_path):
    with pytest.raises(ModelError, match="DllParameters"):
        lock_times({"vtop": 1.0}, tmp_path)
    with pytest.raises(ModelError, match="no periods"):
        lock_times(read_parameters(TT), tmp_path, [])
