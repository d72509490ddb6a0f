from pathlib import Path

import numpy as np
import pytest

from retsa import path_mismatch
from retsa.edges import MeasurementError
from clock_waves import clock

PERIOD = path_mismatch.PERIOD
VDD = 1.8
CASES = Path(__file__).parent / "cases"


def path_waves(offsets_ps, total_ps=6000.0, cycles=6):
    """t0 and t12 total_ps apart, ph1 to ph12 T/12 apart after t0 plus offsets_ps."""
    starts = 10e-9 + PERIOD * np.arange(cycles)
    time = np.arange(0.0, starts[-1] + 2 * PERIOD, 2e-12)
    waves = {"t0": clock(time, starts, PERIOD), "t12": clock(time, starts + total_ps * 1e-12, PERIOD)}
    for number, offset in zip(range(1, 13), offsets_ps):
        waves[f"ph{number}"] = clock(time, starts + 300e-12 + number * PERIOD / 12 + offset * 1e-12, PERIOD)
    return time, waves, starts


def test_even_path_at_lock_reads_zero():
    time, waves, starts = path_waves([0.0] * 12)
    worst, intervals, total = path_mismatch.path_figures(time, waves, VDD, starts[0])
    assert total * 1e12 == pytest.approx(6000, abs=0.2)
    assert worst * 1e12 == pytest.approx(0, abs=0.2)


def test_slow_line_is_brought_to_lock():
    # t0 to t12 takes 24 ps more than T: each stage gives back 2 ps and the wrap interval 22 ps.
    offsets = [2.0 * number for number in range(1, 13)]
    time, waves, starts = path_waves(offsets, total_ps=6024.0)
    worst, intervals, total = path_mismatch.path_figures(time, waves, VDD, starts[0])
    assert total * 1e12 == pytest.approx(6024, abs=0.2)
    assert worst * 1e12 == pytest.approx(0, abs=0.3)


@pytest.mark.parametrize("first, second", [(9.0, -15.0), (-15.0, 9.0)])
def test_worst_phase_offset_is_taken(first, second):
    offsets = [0.0] * 12
    offsets[2] = first
    offsets[8] = second
    time, waves, starts = path_waves(offsets)
    worst, intervals, _ = path_mismatch.path_figures(time, waves, VDD, starts[0])
    assert worst * 1e12 == pytest.approx(15, abs=0.3)
    assert intervals.sum() == pytest.approx(PERIOD, abs=1e-15)


def test_phase_12_late_lands_on_the_wrap_interval():
    offsets = [0.0] * 12
    offsets[11] = 20.0
    time, waves, starts = path_waves(offsets)
    _, intervals, _ = path_mismatch.path_figures(time, waves, VDD, starts[0])
    assert intervals[10] * 1e12 == pytest.approx(520, abs=0.3)
    assert intervals[11] * 1e12 == pytest.approx(480, abs=0.3)


def test_lock_correction_in_both_directions():
    even = np.full(12, PERIOD / 12)
    fast = path_mismatch.lock_corrected(even, PERIOD - 36e-12)
    slow = path_mismatch.lock_corrected(even, PERIOD + 36e-12)
    assert fast[0] * 1e12 == pytest.approx(503, abs=1e-6)
    assert slow[0] * 1e12 == pytest.approx(497, abs=1e-6)
    assert fast[11] * 1e12 == pytest.approx(500 - 33, abs=1e-6)
    assert slow[11] * 1e12 == pytest.approx(500 + 33, abs=1e-6)


def test_lock_correction_refuses_a_line_far_from_lock():
    with pytest.raises(MeasurementError, match="10 %"):
        path_mismatch.lock_corrected(np.full(12, PERIOD / 12), 1.2 * PERIOD)


def test_missing_phase_raises():
    time, waves, starts = path_waves([0.0] * 12)
    waves["ph5"] = np.full(time.size, VDD)
    with pytest.raises(MeasurementError, match="ph5"):
        path_mismatch.path_figures(time, waves, VDD, starts[0])


def test_missing_t12_raises():
    time, waves, starts = path_waves([0.0] * 12)
    waves["t12"] = np.zeros(time.size)
    with pytest.raises(MeasurementError, match="t12"):
        path_mismatch.path_figures(time, waves, VDD, starts[0])


def test_path_taken_from_the_top_level():
    top = (path_mismatch.ROOT / "circuits" / "retsa.sp").read_text()
    lines = path_mismatch.path_lines(top)
    names = [line.split()[0] for line in lines]
    assert "xline" in names and "xshift" in names and "xbuf12" in names
    assert "xpfd" not in names and "xdet" not in names
    assert "cw_tap7" in names and "cw_ls11" in names and "cw_up" not in names


def test_top_level_without_shifters_raises():
    top = (path_mismatch.ROOT / "circuits" / "retsa.sp").read_text()
    garbled = "\n".join(line for line in top.splitlines() if not line.startswith("xshift"))
    with pytest.raises(MeasurementError, match="xshift"):
        path_mismatch.path_lines(garbled)


def test_unknown_corner_raises(tmp_path):
    with pytest.raises(MeasurementError, match="corner"):
        path_mismatch.corner_header("tt_25C_1v80", 1, tmp_path)


def test_mismatch_only_with_a_seed(tmp_path):
    kit = tmp_path / "sky130A" / "libs.tech" / "combined"
    kit.mkdir(parents=True)
    assert ".param MC_MM_SWITCH=0" in path_mismatch.corner_header("ss_125C_1v71", 0, tmp_path)
    header = path_mismatch.corner_header("ss_125C_1v71", 2, tmp_path)
    assert ".param MC_MM_SWITCH=1" in header and ".option seed=2 method=trap" in header
    assert ".temp 125" in header and "res_high__cap_high" in header
