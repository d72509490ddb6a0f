import math
from typing import NamedTuple

import numpy as np


class MeasurementError(ValueError):
    pass


class PhaseErrors(NamedTuple):
    cycle: np.ndarray  # index of the t0 edge in each pair
    time: np.ndarray  # time of that t0 edge
    error: np.ndarray  # t12 - t0, positive when the line is slow


# WAVEFORM FILES

def read_wrdata(path, names):
    """Read an ngspice wrdata file written as `wrdata FILE v(a) v(b) ...`.

    Each vector fills a pair of columns (time, value). Returns the time
    array and a dict of value arrays keyed by the given names in order.
    """
    names = list(names)
    if not names or len(set(names)) != len(names):
        raise MeasurementError(f"need distinct vector names, got {names}")
    columns = 2 * len(names)

    try:
        with open(path) as file:
            lines = file.readlines()
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error.strerror}") from error

    rows = []
    line_numbers = []
    for number, line in enumerate(lines, start=1):
        words = line.split()
        if not words:
            continue
        if len(words) != columns:
            raise MeasurementError(
                f"{path}:{number}: {len(words)} columns, expected {columns} "
                f"(time and value for {', '.join(names)})")
        try:
            row = [float(word) for word in words]
        except ValueError:
            raise MeasurementError(f"{path}:{number}: not a number in '{line.strip()}'") from None
        if not all(math.isfinite(value) for value in row):
            raise MeasurementError(f"{path}:{number}: nan or inf in '{line.strip()}'")
        rows.append(row)
        line_numbers.append(number)
    if not rows:
        raise MeasurementError(f"{path}: no data")

    table = np.array(rows)
    time = table[:, 0]
    for index, name in enumerate(names):
        differ = np.flatnonzero(table[:, 2 * index] != time)
        if differ.size:
            raise MeasurementError(
                f"{path}:{line_numbers[differ[0]]}: time column of {name} differs from the first")
    stalled = np.flatnonzero(np.diff(time) <= 0)
    if stalled.size:
        row = stalled[0] + 1
        raise MeasurementError(
            f"{path}:{line_numbers[row]}: time does not increase ({time[row - 1]:.6g} s, then {time[row]:.6g} s)")

    values = {name: table[:, 2 * index + 1] for index, name in enumerate(names)}
    return time, values


# EDGES

def crossings(time, value, level, edge):
    """Times where value crosses level in the given direction ("rise" or "fall").

    A sample counts as high when it is above the level, so a signal that
    only touches the level does not cross it. Times are linearly interpolated.
    """
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.shape != value.shape or time.ndim != 1:
        raise MeasurementError(f"time and value differ in shape: {time.shape} and {value.shape}")

    high = value > level
    if edge == "rise":
        starts = np.flatnonzero(~high[:-1] & high[1:])
    elif edge == "fall":
        starts = np.flatnonzero(high[:-1] & ~high[1:])
    else:
        raise MeasurementError(f"edge must be 'rise' or 'fall', got {edge!r}")

    t1, t2 = time[starts], time[starts + 1]
    v1, v2 = value[starts], value[starts + 1]
    return t1 + (level - v1) * (t2 - t1) / (v2 - v1)


# INTERVALS

def intervals(phase_edges, period):
    """Adjacent intervals of one cycle of phase edges (phase 1 first).

    The last interval wraps from the last phase to the next edge of phase 1.
    """
    edges = np.asarray(phase_edges, dtype=float)
    if edges.ndim != 1 or edges.size < 2 or not np.all(np.isfinite(edges)):
        raise MeasurementError(f"need finite edge times of at least two phases, got {phase_edges}")
    if not period > 0:
        raise MeasurementError(f"period must be positive, got {period}")
    return np.diff(np.append(edges, edges[0] + period))


def worst_interval_error(intervals, period):
    """Greatest |interval - period/N| over N intervals, as (signed error, 1-based index)."""
    intervals = np.asarray(intervals, dtype=float)
    if intervals.ndim != 1 or intervals.size < 2:
        raise MeasurementError(f"need at least two intervals, got {intervals}")
    errors = intervals - period / intervals.size
    worst = int(np.argmax(np.abs(errors)))
    return float(errors[worst]), worst + 1


# PHASE DETECTOR PAIRS

def phase_errors(t0_edges, t12_edges):
    """Pair each t12 edge with its nearest t0 edge: e = t12 - t0.

    Tap12 of edge n lands near tap0 of edge n+1, so the first t0 edge
    normally has no partner, nor do t0 edges after the data end. A t12
    edge more than half a period outside the t0 edges is left out.
    Two t12 edges on one t0 edge, or closer than half a period, are garbled data.
    """
    t0 = np.asarray(t0_edges, dtype=float)
    t12 = np.asarray(t12_edges, dtype=float)
    if t0.ndim != 1 or t0.size < 2:
        raise MeasurementError(f"need at least two t0 edges, got {t0.size}")
    for name, edges in (("t0", t0), ("t12", t12)):
        if edges.ndim != 1 or np.any(np.diff(edges) <= 0):
            raise MeasurementError(f"{name} edges are not in increasing time order")

    period = float(np.median(np.diff(t0)))
    inside = (t12 >= t0[0] - period / 2) & (t12 <= t0[-1] + period / 2)
    t12 = t12[inside]

    after = np.clip(np.searchsorted(t0, t12), 1, t0.size - 1)
    before = after - 1
    nearest = np.where(t12 - t0[before] <= t0[after] - t12, before, after)

    shared = np.flatnonzero(np.diff(nearest) == 0)
    if shared.size:
        cycle = nearest[shared[0]]
        raise MeasurementError(
            f"garbled edges: two t12 edges ({t12[shared[0]]:.6g} s and {t12[shared[0] + 1]:.6g} s) "
            f"nearest to the t0 edge at {t0[cycle]:.6g} s")
    glitch = np.flatnonzero(np.diff(t12) < period / 2)
    if glitch.size:
        first = glitch[0]
        raise MeasurementError(
            f"garbled edges: t12 edges at {t12[first]:.6g} s and {t12[first + 1]:.6g} s "
            f"closer than half a period")

    return PhaseErrors(cycle=nearest, time=t0[nearest], error=t12 - t0[nearest])
