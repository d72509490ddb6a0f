import os
import re
import sys

import numpy as np

from retsa.edges import MeasurementError, crossings, phase_errors, read_wrdata

LAST_CYCLES = 32
MINIMUM_CYCLES = 40
ERROR_LIMIT_PS = 25.0
DRIFT_LIMIT_PS = 1.0  # per 10 cycles
SETTLED_BAND_PS = 5.0

# An unlocked run has no static phase error, so it prints this value, which fails the 25 ps row.
UNLOCKED_ERROR_PS = 1000.0

ANALYSIS_TIME = re.compile(r"Total analysis time \(seconds\)\s*=\s*(\S+)")


def read_cpu_seconds(path):
    try:
        with open(path) as file:
            text = file.read()
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error.strerror}") from error
    found = ANALYSIS_TIME.findall(text)
    if not found:
        raise MeasurementError(f"{path}: no 'Total analysis time (seconds) = X' line (rusage all)")
    try:
        return float(found[-1])
    except ValueError:
        raise MeasurementError(f"{path}: analysis time '{found[-1]}' is not a number") from None


def supply_voltage(environment, t0, lockok):
    text = environment.get("SIGNOFF_VDD")
    if text is None:
        return float(max(t0.max(), lockok.max()))
    try:
        vdd = float(text)
    except ValueError:
        raise MeasurementError(f"SIGNOFF_VDD '{text}' is not a number") from None
    if not vdd > 0:
        raise MeasurementError(f"SIGNOFF_VDD {vdd} is not positive")
    return vdd


def loop_figures(time, t0, t12, lockok, vdd):
    threshold = vdd / 2
    t0_edges = crossings(time, t0, threshold, "fall")
    t12_edges = crossings(time, t12, threshold, "fall")
    pairs = phase_errors(t0_edges, t12_edges)
    if pairs.cycle.size < MINIMUM_CYCLES:
        raise MeasurementError(
            f"only {pairs.cycle.size} cycles compared, need {MINIMUM_CYCLES} "
            f"({t0_edges.size} t0 and {t12_edges.size} t12 falling edges)")

    # last cycles
    cycle = pairs.cycle[-LAST_CYCLES:]
    error_ps = pairs.error[-LAST_CYCLES:] * 1e12
    mean_ps = error_ps.mean()
    slope_ps = np.sum((cycle - cycle.mean()) * (error_ps - mean_ps)) / np.sum((cycle - cycle.mean()) ** 2)
    drift_ps_per_10 = 10 * slope_ps
    lockok_at_t0 = np.interp(t0_edges[cycle], time, lockok)

    # Count only an unbroken run of cycles: a t0 edge without a t12 partner is a missed comparison.
    unbroken = cycle[-1] - cycle[0] == LAST_CYCLES - 1
    locked = (unbroken
              and np.all(np.abs(error_ps) <= ERROR_LIMIT_PS)
              and abs(drift_ps_per_10) < DRIFT_LIMIT_PS
              and np.all(lockok_at_t0 > threshold))

    # settling
    unsettled = np.flatnonzero(np.abs(pairs.error * 1e12 - mean_ps) > SETTLED_BAND_PS)
    settling_s = pairs.time[unsettled[-1]] - t0_edges[0] if unsettled.size else 0.0

    return {
        "locked": int(locked),
        "static_phase_error_ps": abs(mean_ps) if locked else UNLOCKED_ERROR_PS,
        "mean_error_ps": mean_ps,
        "settling_ns": settling_s * 1e9,
        "drift_ps_per_10": drift_ps_per_10,
        "cycles": pairs.cycle.size,
    }


def measure(directory, environment):
    time, waves = read_wrdata(os.path.join(directory, "loop.dat"), ["t0", "t12", "lockok"])
    vdd = supply_voltage(environment, waves["t0"], waves["lockok"])
    figures = loop_figures(time, waves["t0"], waves["t12"], waves["lockok"], vdd)
    figures["cpu_s"] = read_cpu_seconds(os.path.join(directory, "run.log"))
    return figures


def print_figures(figures):
    for name, value in figures.items():
        text = str(value) if isinstance(value, int) else f"{round(value, 3) + 0.0:.3f}"
        print(f"{name} = {text}")


def main(arguments, environment):
    directory = arguments[0] if arguments else environment.get("SIGNOFF_DIR")
    if not directory:
        print("loop_post: give the run folder or set SIGNOFF_DIR", file=sys.stderr)
        return 2
    try:
        figures = measure(directory, environment)
    except MeasurementError as error:
        print(f"loop_post: {error}", file=sys.stderr)
        return 1
    print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:], os.environ))
