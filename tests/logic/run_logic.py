#!/usr/bin/env python3
import os
import resource
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path[:0] = [str(HERE), str(HERE.parents[1])]

from retsa.logic_sim import LogicSimError, check_tools, simulate  # noqa: E402

MODULE = "logic_cases"

# Cases that fail on the present RTL, each with its cause. They still count in failures.
KNOWN_MISSES = {}


def fail(message):
    print(f"logic bench: {message}", file=sys.stderr)
    sys.exit(1)


def defined_cases():
    """Names of the cases that the module defines, read without a simulator."""
    try:
        import cocotb
        module = __import__(MODULE)
    except Exception as error:  # a case module that cannot load fails the bench
        fail(f"cannot load {MODULE}: {type(error).__name__}: {error}")
    return sorted(name for name, value in vars(module).items() if isinstance(value, cocotb.decorators.test))


def main():
    # Run as a bench from SIGNOFF_DIR, or by hand as: run_logic.py FOLDER [CASE ...]
    folder = os.environ.get("SIGNOFF_DIR") or (sys.argv[1] if len(sys.argv) > 1 else "")
    chosen = sys.argv[1 if os.environ.get("SIGNOFF_DIR") else 2:]
    if not folder:
        fail("no work folder: set SIGNOFF_DIR or give one as the argument")
    try:
        check_tools()
    except LogicSimError as error:
        fail(str(error))
    defined = cases = defined_cases()
    if chosen:
        unknown = sorted(set(chosen) - set(defined))
        if unknown:
            fail(f"no such case: {', '.join(unknown)}")
        cases = sorted(chosen)
    unknown = sorted(set(KNOWN_MISSES) - set(defined))
    if unknown:
        fail(f"known misses name no case: {', '.join(unknown)}")

    try:
        outcome = simulate(MODULE, folder, cases)
    except LogicSimError as error:
        fail(str(error))

    failures = 0
    for name in cases:
        result, message, seconds = outcome[name]
        failures += result == "fail"
        note = f": {message}" if message else ""
        if name in KNOWN_MISSES:
            note += " (known miss)" if result == "fail" else " (listed as a known miss, now passes)"
        print(f"{result} {name} {seconds:.1f} s{note}", file=sys.stderr)
    unlisted = [name for name in cases if outcome[name][0] == "fail" and name not in KNOWN_MISSES]
    if unlisted:
        print(f"logic bench: failed outside the known misses: {', '.join(unlisted)}", file=sys.stderr)

    usage = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    print(f"failures = {failures}")
    print(f"cases = {len(cases)}")
    print(f"cpu_s = {sum(part.ru_utime + part.ru_stime for part in usage):.1f}")


if __name__ == "__main__":
    main()
