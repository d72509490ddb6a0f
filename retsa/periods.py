import math

# Reference periods of the specification's input range, and the named points of the benches
PERIOD_MIN = 5e-9
PERIOD_MAX = 8e-9
NAMED_PERIODS = (("125p0", 8e-9), ("142p9", 7e-9), ("166p7", 6e-9), ("181p8", 5.5e-9), ("200p0", 5e-9))
BOUNDARY_STEP = 0.005  # the points either side of a band-choice boundary, share of the period
SIDES = {"below": 1 - BOUNDARY_STEP, "above": 1 + BOUNDARY_STEP}


def boundary_periods(shortest, sides=("below", "above")):
    """The named periods, then for each band (in order) a period on each given side of its shortest
    delay, the band-choice boundary, where that lies in the range. A band whose shortest delay is
    None or not finite has no boundary."""
    periods = list(NAMED_PERIODS)
    for band in sorted(shortest):
        boundary = shortest[band]
        if boundary is None or not math.isfinite(boundary):
            continue
        for side in sides:
            period = boundary * SIDES[side]
            if PERIOD_MIN <= period <= PERIOD_MAX:
                periods.append((f"b{band}_{side}", period))
    return periods


def model_lock_periods(line):
    """The model bench's lock points: either side of each boundary from band 1 up, on a line whose
    shortest(band) is None where the band was not measured."""
    return boundary_periods({band: line.shortest(band) for band in range(1, 8)})


def logic_lock_periods(bands):
    """The lock-time run's periods: just below each boundary of the measured bands (LineBands),
    where the search decides closest to its threshold."""
    return boundary_periods({band: curve.at(bands.vtop) for band, curve in bands.curves.items()}, ("below",))
