import shutil
from pathlib import Path

import numpy as np
import pytest

from retsa import detector_post
from retsa.edges import MeasurementError

CASES = Path(__file__).parent / "cases"

# The known run was written with these figures (tests/cases/detector_run_known.log): intervals at T/12 of
# 200 MHz with the phases moved by SHIFTS ps, every segment's pins moved by up to 0.2 ps, and buffer 2's
# code 40 lengthening interval 0 by 16 steps of STEP ps over code 24.
GAIN = 0.17
BIAS = 0.40
NULL_BIAS = 0.35
OFFSETS = np.array([0.3, -0.2, 0.1, 0.5, -0.6, 0.0, 0.2, -0.1, -0.3, 0.4, -0.4, 0.1])
SHIFTS = np.array([0, 4, -3, 6, -5, 2, -4, 5, -2, 3, -6, 1])
STEP = 1.25


def run_folder(tmp_path, case):
    shutil.copy(CASES / case, tmp_path / "run.log")
    return tmp_path


def known_segments(tmp_path):
    segments, printed = detector_post.read_log(run_folder(tmp_path, "detector_run_known.log") / "run.log")
    return segments, printed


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
    assert figures["null_spread_ps"] == pytest.approx(0.0, abs=1e-3)
    assert figures["trim_step_ps"] == pytest.approx(STEP, abs=0.02)
    assert figures["cpu_s"] == pytest.approx(321.5)


def test_proof_places_flip_and_equal_codes(tmp_path):
    segments, printed = known_segments(tmp_path)
    figures = detector_post.figures_of(segments, printed)
    pair0 = [s for s in segments if s[0] == "measure" and s[1] == 0]
    reading = sum(GAIN * (dk - dj + OFFSETS[0] - OFFSETS[j]) + BIAS for _, _, j, _, _, dk, dj in pair0)
    step = (segments[21][5] - segments[20][5]) / 16
    assert segments[20][0] == "gain0" and segments[21][0] == "gain"
    assert figures["trim_step_ps"] == pytest.approx(step, rel=1e-6)
    flip = 32 + (9 * NULL_BIAS - reading) / (9 * GAIN * step)
    equal = 32 + (np.mean([s[6] for s in pair0]) - np.mean([s[5] for s in pair0])) / step
    assert figures["flip_code"] == pytest.approx(flip, abs=1e-2)
    assert figures["equal_code"] == pytest.approx(equal, abs=1e-3)
    assert figures["proof_steps"] == pytest.approx(abs(flip - equal), abs=1e-2)
    assert figures["decision_agrees"] == 1


def test_every_segment_takes_its_own_intervals(tmp_path):
    segments, _ = known_segments(tmp_path)
    original = detector_post.figures_of(segments, {})

    # A pin that moves by 3 ps in one segment, with the reading that follows it, changes no figure
    moved = list(segments)
    kind, k, j, before, after, dk, dj = moved[7]
    moved[7] = (kind, k, j, before, after + GAIN * 3, dk + 3, dj)
    figures = detector_post.figures_of(moved, {})
    for name in ("gain_mv_per_ps", "bias_ps", "pair_offset_sigma_ps", "pair5_offset_ps"):
        assert figures[name] == pytest.approx(original[name], abs=1e-6)

    # The same move read without its interval shows up as offset
    moved[7] = (kind, k, j, before, after + GAIN * 3, dk, dj)
    figures = detector_post.figures_of(moved, {})
    assert abs(figures["pair5_offset_ps"] - original["pair5_offset_ps"]) > 0.1


def test_worst_offset_takes_either_sign(tmp_path):
    segments, _ = known_segments(tmp_path)
    original = detector_post.figures_of(segments, {})
    mirrored = [(kind, k, j, before, after - 2 * GAIN * (OFFSETS[k] - OFFSETS[j]), dk, dj)
                for kind, k, j, before, after, dk, dj in segments]
    figures = detector_post.figures_of(mirrored, {})
    assert original["pair4_offset_ps"] == pytest.approx(-0.6, abs=2e-3)
    assert figures["pair4_offset_ps"] == pytest.approx(0.6, abs=2e-3)
    assert original["pair_offset_worst_ps"] == pytest.approx(0.6, abs=2e-3)
    assert figures["pair_offset_worst_ps"] == pytest.approx(0.6, abs=2e-3)


def test_offsets_follow_their_pairs(tmp_path):
    segments, _ = known_segments(tmp_path)
    figures = detector_post.figures_of(segments, {})
    assert figures["pair3_offset_ps"] == pytest.approx(0.5, abs=2e-3)
    assert figures["pair4_offset_ps"] == pytest.approx(-0.6, abs=2e-3)


def test_null_spread_takes_either_order(tmp_path):
    segments, _ = known_segments(tmp_path)
    nulls = [index for index, segment in enumerate(segments) if segment[0] == "null"]
    for sign in (1, -1):
        changed = list(segments)
        kind, k, j, before, after, dk, dj = changed[nulls[0]]
        changed[nulls[0]] = (kind, k, j, before, after + sign * 0.034, dk, dj)
        figures = detector_post.figures_of(changed, {})
        assert figures["null_spread_ps"] == pytest.approx(0.034 / GAIN, rel=1e-3)
        assert figures["null_bias_ps"] == pytest.approx((NULL_BIAS + sign * 0.017) / GAIN, rel=1e-3)


def test_missing_edge_raises(tmp_path):
    with pytest.raises(MeasurementError, match="stray"):
        detector_post.measure(run_folder(tmp_path, "detector_run_missing_edge.log"))


def test_garbled_reading_raises(tmp_path):
    with pytest.raises(MeasurementError, match="not a number"):
        detector_post.measure(run_folder(tmp_path, "detector_run_garbled.log"))


def test_run_without_gain_segments_raises(tmp_path):
    with pytest.raises(MeasurementError, match="gain"):
        detector_post.measure(run_folder(tmp_path, "detector_run_no_gain.log"))


def test_segment_without_intervals_raises(tmp_path):
    folder = run_folder(tmp_path, "detector_run_known.log")
    text = (folder / "run.log").read_text()
    (folder / "run.log").write_text("\n".join(line for line in text.splitlines() if not line.startswith("pulses 9 ")))
    with pytest.raises(MeasurementError, match="pulse intervals for segments"):
        detector_post.measure(folder)


def test_missing_log_raises(tmp_path):
    with pytest.raises(MeasurementError, match="cannot read"):
        detector_post.measure(tmp_path)


def test_main_fails_without_folder():
    assert detector_post.main([], {}) == 2
