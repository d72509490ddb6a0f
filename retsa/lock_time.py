import argparse
import sys
from pathlib import Path

from retsa.logic_sim import LogicSimError, read_parameters, simulate, write_parameters
from retsa.model import DllParameters, ModelError
from retsa.periods import logic_lock_periods

MODULE = "lock_cases"


def lock_times(parameters, work, periods=None):
    """Lock time from reset of the logic's own sequence on the loop model, at each period.

    The RTL runs in Icarus with the loop closed around parameters (tests/logic/lock_cases.py), from
    the release of reset until the sequencer declares lock: power-up, band search, acquisition
    and lock detection, without calibration. Returns {label: (period s, lock time s, band)}.
    A period that does not lock, locks in a band other than the rule's, or breaks a rule of the
    sequence raises LogicSimError.
    """
    if not isinstance(parameters, DllParameters):
        raise ModelError(f"parameters must be DllParameters, got {type(parameters).__name__}")
    periods = logic_lock_periods(parameters.line) if periods is None else list(periods)
    if not periods:
        raise ModelError("no periods to lock at")
    work = Path(work).resolve()
    work.mkdir(parents=True, exist_ok=True)
    write_parameters(work / "parameters.toml", parameters, "Loop parameters of a lock-time run")
    results = work / "lock_times.tsv"
    results.unlink(missing_ok=True)
    environment = {"LOGIC_PARAMETERS": str(work / "parameters.toml"), "LOCK_RESULTS": str(results),
                   "LOCK_PERIODS": ";".join(f"{label}={period!r}" for label, period in periods)}
    outcome = simulate(MODULE, work, [f"lock_{label}" for label, _ in periods], environment)
    failed = [f"{name}: {message}" for name, (result, message, _) in outcome.items() if result != "pass"]
    if failed:
        raise LogicSimError(f"no lock time: {'; '.join(failed)}")

    times = {}
    for line in results.read_text().splitlines():
        label, period, seconds, band = line.split("\t")
        times[label] = (float(period), float(seconds), int(band))
    if sorted(times) != sorted(label for label, _ in periods):
        raise LogicSimError(f"{results}: lock times for {sorted(times)}, expected every period")
    return times


def worst_lock_time(parameters, work, periods=None):
    """(worst lock time s, label of its period, every period's result)."""
    times = lock_times(parameters, work, periods)
    label = max(times, key=lambda name: times[name][1])
    return times[label][1], label, times


def report(worst, label, times, out=None, err=None):
    """Each period's lock on err, the worst and its period as figures on out."""
    out = out or sys.stdout
    err = err or sys.stderr
    for name, (period, seconds, band) in sorted(times.items(), key=lambda item: item[1][0]):
        err.write(f"lock {name:10s} {1e-6 / period:7.2f} MHz  band {band}  {seconds * 1e6:6.3f} us\n")
    out.write(f"lock_time_us = {worst * 1e6:.4g}\n")
    out.write(f"lock_time_period_ns = {times[label][0] * 1e9:.4g}\n")


def main(arguments):
    parser = argparse.ArgumentParser(prog="python3 -m retsa.lock_time",
                                     description="Lock time of the logic on the loop model, worst over 125 to 200 MHz")
    parser.add_argument("parameters", type=Path, help="loop parameters (as tests/cases/logic_model_tt.toml)")
    parser.add_argument("work", type=Path, help="a folder for the simulation")
    options = parser.parse_args(arguments)
    try:
        worst, label, times = worst_lock_time(read_parameters(options.parameters), options.work)
    except (ModelError, LogicSimError) as error:
        print(f"lock_time: {error}", file=sys.stderr)
        return 1
    report(worst, label, times)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
