#!/usr/bin/env python3
import contextlib
import os
import re
import resource
import shutil
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
HERE = Path(__file__).resolve().parent
RTL = ROOT / "rtl"
TOP = "retsa_logic_tb"
MODULE = "logic_cases"
COCOTB_VERSION = "1.9.2"
ICARUS_MIN_MAJOR = 12

# Cases that fail on the present RTL, each with its cause. They still count in failures.
KNOWN_MISSES = {}


def fail(message):
    print(f"logic bench: {message}", file=sys.stderr)
    sys.exit(1)


def check_tools():
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            fail(f"{tool} is not on the PATH")
    version = subprocess.run(["iverilog", "-V"], capture_output=True, text=True).stdout
    match = re.search(r"Icarus Verilog version (\d+)", version)
    if not match or int(match.group(1)) < ICARUS_MIN_MAJOR:
        fail(f"{shutil.which('iverilog')} is not Icarus {ICARUS_MIN_MAJOR} or later")
    try:
        import cocotb
    except ImportError:
        fail("cocotb is not installed (pip install -r requirements.txt)")
    if cocotb.__version__ != COCOTB_VERSION:
        fail(f"cocotb {cocotb.__version__} is installed, the bench is written for {COCOTB_VERSION}")


def sources():
    listing = RTL / "files.f"
    if not listing.is_file():
        fail(f"{listing} is missing")
    names = [line.strip() for line in listing.read_text().splitlines() if line.strip()]
    paths = [RTL / name for name in names]
    missing = [str(path) for path in paths if not path.is_file()]
    if not paths or missing:
        fail(f"sources missing from {listing}: {', '.join(missing) or 'none listed'}")
    return paths + [HERE / f"{TOP}.sv"]


def expected_cases():
    """Names of the cases that the module defines, read without a simulator."""
    sys.path[:0] = [str(HERE), str(ROOT)]
    try:
        import cocotb
        module = __import__(MODULE)
    except Exception as error:  # a case module that cannot load fails the bench
        fail(f"cannot load {MODULE}: {type(error).__name__}: {error}")
    return sorted(name for name, value in vars(module).items() if isinstance(value, cocotb.decorators.test))


def results(xml, table):
    """(outcome, message, seconds) of each case, from the cases' own record and cocotb's results,
    which must agree."""
    try:
        tree = ElementTree.parse(xml)
        lines = table.read_text().splitlines()
    except (OSError, ElementTree.ParseError) as error:
        fail(f"no readable results: {error}")
    recorded = {}
    for number, line in enumerate(lines, start=1):
        fields = line.split("\t")
        if len(fields) != 3 or fields[1] not in ("pass", "fail", "error") or fields[0] in recorded:
            fail(f"{table}:{number}: unreadable or repeated outcome '{line}'")
        recorded[fields[0]] = fields[1:]
    outcome = {}
    for case in tree.iter("testcase"):
        name = case.get("name")
        if name not in recorded:
            fail(f"case {name} ran without recording its outcome; see the run log")
        failed = case.find("failure") is not None or case.find("error") is not None
        if failed != (recorded[name][0] != "pass"):
            fail(f"case {name}: cocotb and the case disagree on its outcome")
        outcome[name] = (*recorded[name], float(case.get("time") or 0))
    return outcome


def main():
    # Run as a bench from SIGNOFF_DIR, or by hand as: run_logic.py FOLDER [CASE ...]
    folder = os.environ.get("SIGNOFF_DIR") or (sys.argv[1] if len(sys.argv) > 1 else "")
    chosen = sys.argv[1 if os.environ.get("SIGNOFF_DIR") else 2:]
    if not folder:
        fail("no work folder: set SIGNOFF_DIR or give one as the argument")
    work = Path(folder).resolve()
    work.mkdir(parents=True, exist_ok=True)
    check_tools()
    paths = sources()
    defined = expected = expected_cases()
    if chosen:
        unknown = sorted(set(chosen) - set(expected))
        if unknown:
            fail(f"no such case: {', '.join(unknown)}")
        expected = sorted(chosen)

    from cocotb.runner import get_runner

    runner = get_runner("icarus")
    quiet = contextlib.redirect_stdout(sys.stderr)  # the runner's own notes stay off the figures
    build = work / "sim_build"
    try:
        with quiet:
            runner.build(verilog_sources=paths, hdl_toplevel=TOP, build_args=["-g2012"], build_dir=build,
                         timescale=("1ps", "1ps"), always=True, log_file=work / "build.log")
    except SystemExit as error:
        fail(f"iverilog failed ({error}); see {work / 'build.log'}")
    except Exception as error:
        fail(f"iverilog failed: {error}; see {work / 'build.log'}")

    xml = work / "results.xml"
    table = work / "outcomes.tsv"
    xml.unlink(missing_ok=True)
    table.unlink(missing_ok=True)
    environment = {"PYTHONPATH": os.pathsep.join([str(HERE), str(ROOT), os.environ.get("PYTHONPATH", "")]),
                   "COCOTB_REDUCED_LOG_FMT": "1", "LOGIC_OUTCOMES": str(table)}
    try:
        with contextlib.redirect_stdout(sys.stderr):
            runner.test(test_module=MODULE, hdl_toplevel=TOP, build_dir=build, test_dir=work,
                        results_xml=str(xml), extra_env=environment, seed=1, testcase=expected,
                        log_file=work / "run.log")
    except SystemExit as error:
        fail(f"the simulation failed ({error}); see {work / 'run.log'}")
    except Exception as error:
        fail(f"the simulation failed: {error}; see {work / 'run.log'}")

    outcome = results(xml, table)
    missing = sorted(set(expected) - set(outcome))
    if missing:
        fail(f"cases without a result: {', '.join(missing)}; see {work / 'run.log'}")
    broken = [f"{name}: {outcome[name][1]}" for name in expected if outcome[name][0] == "error"]
    if broken:
        fail(f"the bench broke in {'; '.join(broken)}; see {work / 'run.log'}")
    unknown = sorted(set(KNOWN_MISSES) - set(defined))
    if unknown:
        fail(f"known misses name no case: {', '.join(unknown)}")

    failures = 0
    for name in expected:
        result, message, seconds = outcome[name]
        failures += result == "fail"
        note = f": {message}" if message else ""
        if name in KNOWN_MISSES:
            note += " (known miss)" if result == "fail" else " (listed as a known miss, now passes)"
        print(f"{result} {name} {seconds:.1f} s{note}", file=sys.stderr)
    unlisted = [name for name in expected if outcome[name][0] == "fail" and name not in KNOWN_MISSES]
    if unlisted:
        print(f"logic bench: failed outside the known misses: {', '.join(unlisted)}", file=sys.stderr)

    usage = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    print(f"failures = {failures}")
    print(f"cases = {len(expected)}")
    print(f"cpu_s = {sum(part.ru_utime + part.ru_stime for part in usage):.1f}")


if __name__ == "__main__":
    main()
