import contextlib
import os
import re
import shutil
import subprocess
import sys
import tomllib
import warnings
import xml.etree.ElementTree as ElementTree
from pathlib import Path

from retsa.model import DelayCurve, DllParameters, LineBands, ModelError

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl"
CASES = ROOT / "tests" / "logic"
TOP = "retsa_logic_tb"
COCOTB_VERSION = "1.9.2"
ICARUS_MIN_MAJOR = 12


class LogicSimError(RuntimeError):
    pass


# LOOP PARAMETERS FILE

def write_parameters(path, parameters, title):
    """The loop parameters as TOML, title as its first line (a comment)."""
    lines = [f"# {title}",
             f"vtop = {float(parameters.line.vtop)!r}",
             f"vbot = {float(parameters.line.vbot)!r}",
             f"capacitance = {float(parameters.capacitance)!r}",
             "pump_gain = [" + ", ".join(repr(float(gain)) for gain in parameters.pump_gain) + "]"]
    for band, curve in sorted(parameters.line.curves.items()):
        lines += ["", "[[band]]", f"band = {band}",
                  "vctrl = [" + ", ".join(repr(value) for value in curve.vctrl) + "]",
                  "delay = [" + ", ".join(repr(value) for value in curve.delay) + "]"]
    Path(path).write_text("\n".join(lines) + "\n")


def read_parameters(path):
    try:
        with open(path, "rb") as file:
            data = tomllib.load(file)
        curves = {entry["band"]: DelayCurve(tuple(entry["vctrl"]), tuple(entry["delay"])) for entry in data["band"]}
        return DllParameters(LineBands(data["vtop"], data["vbot"], curves), data["capacitance"],
                             tuple(data["pump_gain"]))
    except (OSError, tomllib.TOMLDecodeError, KeyError, TypeError) as error:
        raise ModelError(f"{path}: not a loop parameters file ({type(error).__name__}: {error})") from None


# ICARUS UNDER COCOTB

def check_tools():
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise LogicSimError(f"{tool} is not on the PATH")
    version = subprocess.run(["iverilog", "-V"], capture_output=True, text=True).stdout
    match = re.search(r"Icarus Verilog version (\d+)", version)
    if not match or int(match.group(1)) < ICARUS_MIN_MAJOR:
        raise LogicSimError(f"{shutil.which('iverilog')} is not Icarus {ICARUS_MIN_MAJOR} or later")
    try:
        import cocotb
    except ImportError:
        raise LogicSimError("cocotb is not installed (pip install -r requirements.txt)") from None
    if cocotb.__version__ != COCOTB_VERSION:
        raise LogicSimError(f"cocotb {cocotb.__version__} is installed, the cases are written for {COCOTB_VERSION}")


def sources():
    listing = RTL / "files.f"
    if not listing.is_file():
        raise LogicSimError(f"{listing} is missing")
    names = [line.strip() for line in listing.read_text().splitlines() if line.strip()]
    paths = [RTL / name for name in names] + [CASES / f"{TOP}.sv"]
    missing = [str(path) for path in paths if not path.is_file()]
    if not names or missing:
        raise LogicSimError(f"sources missing: {', '.join(missing) or 'none listed in ' + str(listing)}")
    return paths


def _outcomes(xml, table):
    """(outcome, message, seconds) of each case, from the cases' own record and cocotb's results,
    which must agree."""
    try:
        tree = ElementTree.parse(xml)
        lines = table.read_text().splitlines()
    except (OSError, ElementTree.ParseError) as error:
        raise LogicSimError(f"no readable results: {error}") from None
    recorded = {}
    for number, line in enumerate(lines, start=1):
        fields = line.split("\t")
        if len(fields) != 3 or fields[1] not in ("pass", "fail", "error") or fields[0] in recorded:
            raise LogicSimError(f"{table}:{number}: unreadable or repeated outcome '{line}'")
        recorded[fields[0]] = fields[1:]
    outcome = {}
    for case in tree.iter("testcase"):
        name = case.get("name")
        if name not in recorded:
            raise LogicSimError(f"case {name} ran without recording its outcome")
        failed = case.find("failure") is not None or case.find("error") is not None
        if failed != (recorded[name][0] != "pass"):
            raise LogicSimError(f"case {name}: cocotb and the case disagree on its outcome")
        outcome[name] = (*recorded[name], float(case.get("time") or 0))
    return outcome


@contextlib.contextmanager
def _search_path(folders):
    saved = list(sys.path)
    sys.path[:0] = folders
    try:
        yield
    finally:
        sys.path[:] = saved


@contextlib.contextmanager
def _variables(variables):
    saved = {name: os.environ.get(name) for name in variables}
    for name, value in variables.items():
        if value is None:
            os.environ.pop(name, None)
        else:
            os.environ[name] = value
    try:
        yield
    finally:
        for name, value in saved.items():
            if value is None:
                os.environ.pop(name, None)
            else:
                os.environ[name] = value


def simulate(module, work, cases, environment=None):
    """Run the named cases of a cocotb module in tests/logic on the RTL in Icarus.

    Returns (outcome, message, seconds) for each case, outcome being pass or fail. A case that
    breaks (an error other than a failed check), a case without a result, a missing tool or a
    simulator that fails raises LogicSimError.
    """
    work = Path(work).resolve()
    work.mkdir(parents=True, exist_ok=True)
    check_tools()
    paths = sources()
    with warnings.catch_warnings():
        warnings.simplefilter("ignore", UserWarning)  # the runner is marked experimental in 1.9
        from cocotb.runner import get_runner

    runner = get_runner("icarus")
    build = work / "sim_build"
    xml = work / "results.xml"
    table = work / "outcomes.tsv"
    xml.unlink(missing_ok=True)
    table.unlink(missing_ok=True)
    variables = {"COCOTB_REDUCED_LOG_FMT": "1", "LOGIC_OUTCOMES": str(table), "PYTEST_CURRENT_TEST": None,
                 **(environment or {})}

    # The runner passes its own sys.path as PYTHONPATH and lets the process environment override
    # the variables it is given, so both are set here for the run and put back after it. Under
    # pytest it would judge the results itself, so pytest's marker is lifted for the run. Its own
    # notes go to stderr, off the figures on stdout.
    with contextlib.redirect_stdout(sys.stderr), _search_path([str(CASES), str(ROOT)]), _variables(variables):
        try:
            runner.build(verilog_sources=paths, hdl_toplevel=TOP, build_args=["-g2012"], build_dir=build,
                         timescale=("1ps", "1ps"), always=True, log_file=work / "build.log")
        except (SystemExit, Exception) as error:
            raise LogicSimError(f"iverilog failed ({error}); see {work / 'build.log'}") from None
        try:
            runner.test(test_module=module, hdl_toplevel=TOP, build_dir=build, test_dir=work,
                        results_xml=str(xml), seed=1, testcase=list(cases),
                        log_file=work / "run.log")
        except (SystemExit, Exception) as error:
            raise LogicSimError(f"the simulation failed ({error}); see {work / 'run.log'}") from None

    outcome = _outcomes(xml, table)
    missing = sorted(set(cases) - set(outcome))
    if missing:
        raise LogicSimError(f"cases without a result: {', '.join(missing)}; see {work / 'run.log'}")
    broken = [f"{name}: {outcome[name][1]}" for name in cases if outcome[name][0] == "error"]
    if broken:
        raise LogicSimError(f"the cases broke in {'; '.join(broken)}; see {work / 'run.log'}")
    return {name: outcome[name] for name in cases}
