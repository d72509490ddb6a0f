import shutil
from pathlib import Path

import numpy as np
import pytest

from retsa import detector_post
from retsa.edges import MeasurementError

CASES = Path(__file__).parent / "cases"

# The known run was written with these figures (tests/cases/detector_run_known.log).
GAIN = 0.17
BIAS = 0.40
NULL_BIAS = 0.35
OFFSETS = np.array([0.3, -0.2, 0.1, 0.5, -0.6, 0.0, 0.2, -0.1, -0.3, 0.4, -0.4, 0.1])
SHIFTS = np.array([0, 4, -3, 6, -5, 2, -4, 5, -2, 3, -6, 1])


def run_folder(tmp_path, case):
    shutil.copy(CASES / case, tmp_path / "run.log")
    return tmp_path


def test_known_run_gives_its_figures(tmp_path):
    figures = detector_post.measure(run_folder(tmp_path, "detector_run_known.log"))
    assert figures["gain_mv_per_ps"] == pytest.approx(GAIN, rel=1e-3)
    assert figures["bias_ps"] == pytest.approx(BIAS / GAIN, rel=1e-3)
    assert figures["null_bias_ps"] == pytest.approx(NULL_BIAS / GAIN, rel=1e-3)
    assert figures["null_residual_ps"] == pytest.approx((BIAS - NULL_BIAS) / GAIN, rel=1e-2)
    for pair, offset in enumerate(OFFSETS):
        assert figures[f"pair{pair}_offset_ps"] == pytest.approx(offset, abs=2e-3)
    assert figures["pair_offset_worst_ps"] == pytest.approx(0.6, abs=2e-3)
    assert figures["pair_offset_sigma_ps"] == pytest.approx(np.sqrt(np.mean(OFFSETS ** 2)), abs=2e-3)
    assert figures["cpu_s"] == pytest.approx(321.5)


def test_proof_places_flip_and_equal_codes(tmp_path):
    figures = detector_post.measure(run_folder(tmp_path, "detector_run_known.log"))
    base = 500 + np.roll(SHIFTS, -1) - SHIFTS  # interval p from phase p+1 to p+2
    step = 16 / 16  # buffer 2 moved by 16 ps over 16 codes
    references = np.arange(2, 11)
    reading = sum(GAIN * (base[0] - base[j] + OFFSETS[0] - OFFSETS[j]) + BIAS for j in references)
    flip = 32 + (9 * NULL_BIAS - reading) / (9 * GAIN * step)
    equal = 32 + (base[references].mean() - base[0]) / step
    assert figures["flip_code"] == pytest.approx(flip, abs=1e-3)
    assert figures["equal_code"] == pytest.approx(equal, abs=1e-3)
    assert figures["proof_steps"] == pytest.approx(abs(flip - equal), abs=1e-3)
    assert figures["decision_agrees"] == 1


def test_worst_offset_takes_either_sign(tmp_path):
    folder = run_folder(tmp_path, "detector_run_known.log")
    segments, edges, printed = detector_post.read_log(folder / "run.log")
    original = detector_post.figures_of(segments, edges, printed)
    mirrored = [(kind, k, j, before, after - 2 * GAIN * (OFFSETS[k] - OFFSETS[j]))
                for kind, k, j, before, after in segments]
    figures = detector_post.figures_of(mirrored, edges, {})
    assert original["pair4_offset_ps"] == pytest.approx(-0.6, abs=2e-3)
    assert figures["pair4_offset_ps"] == pytest.approx(0.6, abs=2e-3)
    assert original["pair_offset_worst_ps"] == pytest.approx(0.6, abs=2e-3)
    assert figures["pair_offset_worst_ps"] == pytest.approx(0.6, abs=2e-3)


def test_swapped_pairs_change_sign_of_offsets(tmp_path):
    folder = run_folder(tmp_path, "detector_run_known.log")
    segments, edges, _ = detector_post.read_log(folder / "run.log")
    figures = detector_post.figures_of(segments, edges, {})
    assert figures["pair3_offset_ps"] == pytest.approx(0.5, abs=2e-3)
    assert figures["pair4_offset_ps"] == pytest.approx(-0.6, abs=2e-3)


def test_missing_edge_raises(tmp_path):
    with pytest.raises(MeasurementError, match="missing"):
        detector_post.measure(run_folder(tmp_path, "detector_run_missing_edge.log"))


def test_garbled_reading_raises(tmp_path):
    with pytest.raises(MeasurementError, match="not a number"):
        detector_post.measure(run_folder(tmp_path, "detector_run_garbled.log"))


def test_run_without_gain_segments_raises(tmp_path):
    with pytest.raises(MeasurementError, match="gain"):
        detector_post.measure(run_folder(tmp_path, "detector_run_no_gain.log"))


def test_missing_log_raises(tmp_path):
    with pytest.raises(MeasurementError, match="cannot read"):
        detector_post.measure(tmp_path)


def test_main_fails_without_folder():
    assert detector_post.main([], {}) == 2
