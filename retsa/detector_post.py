import os
import re
import sys

import numpy as np

from retsa.edges import MeasurementError
from retsa.loop_post import read_cpu_seconds

PAIRS = 12
WINDOWS = 9
NULL_WINDOWS = 2
EDGES_PER_PHASE = 4
BASE_CODE = 32
GAIN_CODE = 48

SEGMENT = re.compile(r"^segment (null|measure|gain0|gain) (\S+) (\S+) (\S+) (\S+)\s*$")
EDGE = re.compile(r"^edge (\S+) (\S+) (\S+) (\S+)\s*$")
FIGURE = re.compile(r"^(null_code|decision_pair0)\s*=\s*(\S+)\s*$")


def number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise MeasurementError(f"{what} '{text}' is not a number") from None
    if not np.isfinite(value):
        raise MeasurementError(f"{what} is {value}")
    return value


def pair_number(text, what):
    value = number(text, what)
    if value != int(value) or not 0 <= value < PAIRS:
        raise MeasurementError(f"{what} {text} is not a pair from 0 to {PAIRS - 1}")
    return int(value)


# RUN LOG

def read_log(path):
    try:
        with open(path) as file:
            lines = file.read().splitlines()
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error.strerror}") from error

    segments = []
    edges = {}
    figures = {}
    for line in lines:
        line = line.strip().strip('"')
        match = SEGMENT.match(line)
        if match:
            kind, measured, reference, before, after = match.groups()
            segments.append((kind, pair_number(measured, "measured pair"), pair_number(reference, "reference pair"),
                             number(before, "reading"), number(after, "reading")))
            continue
        match = EDGE.match(line)
        if match:
            region, phase, count, time = match.groups()
            key = (number(region, "region"), int(number(phase, "phase")), int(number(count, "edge count")))
            edges[key] = number(time, "edge time")
            continue
        match = FIGURE.match(line)
        if match:
            figures[match.group(1)] = number(match.group(2), match.group(1))
    return segments, edges, figures


# INTERVALS

def region_intervals(edges, region):
    """Twelve falling-edge intervals in ps, pair p from phase p+1 to phase p+2, averaged over three periods."""
    times = np.zeros((PAIRS, EDGES_PER_PHASE))
    for phase in range(1, PAIRS + 1):
        counts = EDGES_PER_PHASE if phase == 1 else EDGES_PER_PHASE - 1
        for count in range(1, counts + 1):
            key = (region, phase, count)
            if key not in edges:
                raise MeasurementError(f"no edge {count} of phase {phase} after {region:g} s")
            if edges[key] <= region:
                raise MeasurementError(f"edge {count} of phase {phase} after {region:g} s is missing (read {edges[key]:g})")
            times[phase - 1, count - 1] = edges[key]
    period = np.diff(times[0]).mean()
    if not np.all(np.diff(times[:, :3], axis=1) > 0) or not np.all(np.diff(times[:, 0]) > 0):
        raise MeasurementError(f"edges after {region:g} s are not in order")

    intervals = np.zeros(PAIRS)
    for pair in range(PAIRS - 1):
        intervals[pair] = np.mean(times[pair + 1, :3] - times[pair, :3])
    intervals[PAIRS - 1] = np.mean(times[0, 1:] - times[PAIRS - 1, :3])
    if np.any(np.abs(intervals * PAIRS / period - 1) > 0.5):
        raise MeasurementError(f"intervals after {region:g} s stray from T/12: {np.round(intervals * 1e12, 1)} ps")
    return intervals * 1e12


# FIT

def fit(segments, base, gain_intervals):
    """Least-squares gain, bias and pair offsets from the segment readings.

    A reading is g (dk - dj) + u_k - u_j + b in mV, with the offsets u summing to zero.
    """
    measured = [s for s in segments if s[0] in ("measure", "gain0", "gain")]
    nulls = [s for s in segments if s[0] == "null"]
    if len(nulls) != NULL_WINDOWS:
        raise MeasurementError(f"{len(nulls)} null windows, need {NULL_WINDOWS}")
    if sum(1 for s in measured if s[0] == "gain") == 0:
        raise MeasurementError("no gain segment, so the gain cannot be told from the pair offsets")
    if any(s[1] == s[2] or (s[2] - s[1]) % PAIRS in (1, PAIRS - 1) for s in measured):
        raise MeasurementError("a measured segment uses its own or a neighbouring pair as reference")
    groups = {}
    for kind, k, j, _, _ in measured:
        if kind == "measure":
            groups.setdefault(k, set()).add(j)
    if len(groups) < 2 or any(len(js) != WINDOWS for js in groups.values()):
        raise MeasurementError(f"need two measured pairs with {WINDOWS} references each, got "
                               f"{ {k: sorted(js) for k, js in groups.items()} }")

    rows = []
    values = []
    for kind, k, j, before, after in measured:
        intervals = gain_intervals if kind == "gain" else base
        row = np.zeros(PAIRS + 2)
        row[0] = intervals[k] - intervals[j]
        row[1] = 1.0
        row[2 + k] += 1.0
        row[2 + j] -= 1.0
        rows.append(row)
        values.append(after - before)
    constraint = np.zeros(PAIRS + 2)
    constraint[2:] = 1.0
    rows.append(constraint)
    values.append(0.0)
    solution, _, rank, _ = np.linalg.lstsq(np.array(rows), np.array(values), rcond=None)
    if rank < PAIRS + 2:
        raise MeasurementError(f"the segments leave the fit short of rank ({rank} of {PAIRS + 2})")
    gain, bias = solution[0], solution[1]
    if not gain > 0:
        raise MeasurementError(f"the fitted gain is {gain:.4g} mV/ps, not positive")
    offsets = solution[2:]
    null_bias = np.mean([after - before for _, _, _, before, after in nulls])
    residuals = np.array(values[:-1]) - np.array(rows[:-1]) @ solution
    return gain, bias, offsets, null_bias, residuals


def figures_of(segments, edges, printed):
    regions = sorted({key[0] for key in edges})
    if len(regions) != 2:
        raise MeasurementError(f"need edges for two regions (midcode and gain code), got {len(regions)}")
    base = region_intervals(edges, regions[0])
    gain_intervals = region_intervals(edges, regions[1])
    gain, bias, offsets, null_bias, residuals = fit(segments, base, gain_intervals)
    offsets_ps = offsets / gain

    # First proof: where the decision on pair 0 against references 2 to 10 at the null code changes sign,
    # against the buffer 2 code where interval 0 equals the mean of those references.
    reading = sum(after - before for kind, k, _, before, after in segments if kind == "measure" and k == 0)
    held_null = sum(after - before for kind, _, _, before, after in segments if kind == "null")
    null_reading = WINDOWS * null_bias  # the logic's null holds as many pulse pairs as a measurement
    step_ps = (gain_intervals[0] - base[0]) / (GAIN_CODE - BASE_CODE)
    if not step_ps > 0:
        raise MeasurementError(f"buffer 2's code {GAIN_CODE} did not lengthen interval 0 ({step_ps:.3g} ps a code)")
    references = [j for kind, k, j, _, _ in segments if kind == "measure" and k == 0]
    slope = WINDOWS * gain * step_ps
    flip = BASE_CODE + (null_reading - reading) / slope
    equal = BASE_CODE + (np.mean(base[references]) - base[0]) / step_ps
    figures = {
        "gain_mv_per_ps": gain,
        "bias_ps": bias / gain,
        "null_bias_ps": null_bias / gain,
        "null_residual_ps": abs(bias - null_bias) / gain,
        "pair_offset_sigma_ps": float(np.sqrt(np.mean(offsets_ps ** 2))),
        "pair_offset_worst_ps": float(np.max(np.abs(offsets_ps))),
        "fit_residual_mv": float(np.sqrt(np.mean(residuals ** 2))),
        "flip_code": flip,
        "equal_code": equal,
        "proof_steps": abs(flip - equal),
    }
    if "decision_pair0" in printed:
        figures["decision_agrees"] = int(int(printed["decision_pair0"]) == int(reading > held_null))
    for pair, offset in enumerate(offsets_ps):
        figures[f"pair{pair}_offset_ps"] = offset
    return figures


def measure(directory):
    path = os.path.join(directory, "run.log")
    segments, edges, printed = read_log(path)
    figures = figures_of(segments, edges, printed)
    figures["cpu_s"] = read_cpu_seconds(path)
    return figures


def main(arguments, environment):
    directory = arguments[0] if arguments else environment.get("SIGNOFF_DIR")
    if not directory:
        print("detector_post: give the run folder or set SIGNOFF_DIR", file=sys.stderr)
        return 2
    try:
        figures = measure(directory)
    except MeasurementError as error:
        print(f"detector_post: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        text = str(value) if isinstance(value, int) else f"{round(value, 4) + 0.0:.4f}"
        print(f"{name} = {text}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:], os.environ))
