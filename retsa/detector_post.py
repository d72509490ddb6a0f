import os
import re
import sys

import numpy as np

from retsa.edges import MeasurementError
from retsa.loop_post import read_cpu_seconds

PAIRS = 12
WINDOWS = 9
NULL_WINDOWS = 2
BASE_CODE = 32
LOW_CODE = 24
HIGH_CODE = 40

SEGMENT = re.compile(r"^segment (null|measure|gain0|gain) (\S+) (\S+) (\S+) (\S+)\s*$")
PULSES = re.compile(r"^pulses (\S+) (\S+) (\S+)\s*$")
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
    """Segments as (kind, k, j, before, after, dk, dj): readings in mV, the intervals of the segment's own
    integrated pulses in ps (for the null, dk is the second pulse and dj the first)."""
    try:
        with open(path) as file:
            lines = file.read().splitlines()
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error.strerror}") from error

    segments = []
    pulses = {}
    figures = {}
    for line in lines:
        line = line.strip().strip('"')
        match = SEGMENT.match(line)
        if match:
            kind, measured, reference, before, after = match.groups()
            segments.append((kind, pair_number(measured, "measured pair"), pair_number(reference, "reference pair"),
                             number(before, "reading"), number(after, "reading")))
            continue
        match = PULSES.match(line)
        if match:
            index, measured, reference = match.groups()
            pulses[int(number(index, "segment index"))] = (number(measured, "interval"), number(reference, "interval"))
            continue
        match = FIGURE.match(line)
        if match:
            figures[match.group(1)] = number(match.group(2), match.group(1))

    if sorted(pulses) != list(range(len(segments))):
        raise MeasurementError(f"pulse intervals for segments {sorted(pulses)}, but {len(segments)} segments")
    widths = np.array([pulses[index] for index in range(len(segments))])
    if widths.size and (np.any(widths <= 0) or widths.max() > 3 * widths.min()):
        raise MeasurementError(f"pulse intervals stray: {np.round(widths.ravel(), 1)} ps (a missing edge?)")
    return [segment + pulses[index] for index, segment in enumerate(segments)], figures


# FIT

def fit(segments):
    """Least-squares gain, bias and pair offsets from the segment readings.

    A reading is g (dk - dj) + u_k - u_j + b in mV, with the offsets u summing to zero.
    """
    measured = [s for s in segments if s[0] in ("measure", "gain0", "gain")]
    nulls = [s for s in segments if s[0] == "null"]
    if len(nulls) != NULL_WINDOWS:
        raise MeasurementError(f"{len(nulls)} null windows, need {NULL_WINDOWS}")
    if not any(s[0] == "gain" for s in measured) or not any(s[0] == "gain0" for s in measured):
        raise MeasurementError("no gain segments at both codes, so the gain cannot be told from the pair offsets")
    if any(s[1] == s[2] or (s[2] - s[1]) % PAIRS in (1, PAIRS - 1) for s in measured):
        raise MeasurementError("a measured segment uses its own or a neighbouring pair as reference")
    groups = {}
    for kind, k, j, *_ in measured:
        if kind == "measure":
            groups.setdefault(k, set()).add(j)
    if len(groups) < 2 or any(len(js) != WINDOWS for js in groups.values()):
        raise MeasurementError(f"need two measured pairs with {WINDOWS} references each, got "
                               f"{ {k: sorted(js) for k, js in groups.items()} }")

    rows = []
    values = []
    for kind, k, j, before, after, dk, dj in measured:
        row = np.zeros(PAIRS + 2)
        row[0] = dk - dj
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

    # The null's two pulses are the same pair in two periods, so only their interval difference is taken out
    null_readings = np.array([after - before - gain * (dk - dj) for _, _, _, before, after, dk, dj in nulls])
    residuals = np.array(values[:-1]) - np.array(rows[:-1]) @ solution
    return gain, bias, offsets, null_readings, residuals


def figures_of(segments, printed):
    gain, bias, offsets, null_readings, residuals = fit(segments)
    null_bias = float(np.mean(null_readings))
    offsets_ps = offsets / gain

    # First proof: where the decision on pair 0 against references 2 to 10 at the null code changes sign,
    # against the buffer 2 code where interval 0 equals the mean of those references.
    pair0 = [s for s in segments if s[0] == "measure" and s[1] == 0]
    reading = sum(after - before for _, _, _, before, after, _, _ in pair0)
    held_null = sum(after - before for kind, _, _, before, after, _, _ in segments if kind == "null")
    null_reading = WINDOWS * null_bias  # the logic's null holds as many pulse pairs as a measurement
    low = np.mean([dk for kind, _, _, _, _, dk, _ in segments if kind == "gain0"])
    high = np.mean([dk for kind, _, _, _, _, dk, _ in segments if kind == "gain"])
    step_ps = (high - low) / (HIGH_CODE - LOW_CODE)
    if not step_ps > 0:
        raise MeasurementError(f"buffer 2's code {HIGH_CODE} did not lengthen interval 0 against code {LOW_CODE} "
                               f"({step_ps:.3g} ps a code)")
    slope = WINDOWS * gain * step_ps
    flip = BASE_CODE + (null_reading - reading) / slope
    equal = BASE_CODE + (np.mean([dj for *_, dj in pair0]) - np.mean([dk for *_, dk, _ in pair0])) / step_ps
    figures = {
        "gain_mv_per_ps": gain,
        "bias_ps": bias / gain,
        "null_bias_ps": null_bias / gain,
        "null_residual_ps": abs(bias - null_bias) / gain,
        "null_spread_ps": float(null_readings.max() - null_readings.min()) / gain,
        "pair_offset_sigma_ps": float(np.sqrt(np.mean(offsets_ps ** 2))),
        "pair_offset_worst_ps": float(np.max(np.abs(offsets_ps))),
        "fit_residual_mv": float(np.sqrt(np.mean(residuals ** 2))),
        "trim_step_ps": step_ps,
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
    segments, printed = read_log(path)
    figures = figures_of(segments, printed)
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
