import math
import os
import re
import subprocess
import sys
from pathlib import Path

from retsa.edges import MeasurementError

# A singular matrix in a first Newton pass is only a warning, which gmin stepping then resolves.
ERROR_LINE = re.compile(r"^\s*error\b|Timestep too small|simulation\(s\) aborted",
                        re.IGNORECASE | re.MULTILINE)


def number(name, value):
    value = float(value)
    if not math.isfinite(value):
        raise MeasurementError(f"{name} = {value} is not a finite number")
    return f"{value:.9g}"


def compose_deck(template, header, netlist, params=None, scalars=None, vectors=None, root=None,
                 lines=()):
    """A run deck: the template's title, one thread, the corner and cells, parameters, then the template's body.

    Params become .param lines for the netlist. Scalars become .csparam vectors and vectors are
    made by compose, both in the const plot, where the template's control section reads them.
    Lines (sources written by a bench script) follow the parameters, and $ROOT in the body
    becomes root.
    """
    try:
        template_lines = Path(template).read_text().splitlines()
    except OSError as error:
        raise MeasurementError(f"cannot read {template}: {error.strerror}") from error
    if not template_lines or not template_lines[0].strip():
        raise MeasurementError(f"{template}: first line must be the deck's title")
    # ngspice's OpenMP build runs two threads unless told, and benches share the machine's cores
    text = [template_lines[0], ".control", "set num_threads=1", ".endc",
            f".include {header}", f".include {netlist}"]
    for name, value in (params or {}).items():
        text.append(f".param {name} = {number(name, value)}")
    for name, value in (scalars or {}).items():
        text.append(f".csparam {name} = {number(name, value)}")
    if vectors:
        text.append(".control")
        for name, values in vectors.items():
            values = [number(name, value) for value in values]
            # ngspice makes a scalar of a single value, which its control section cannot index
            if len(values) < 2:
                raise MeasurementError(f"vector {name} needs at least two values, got {len(values)}")
            text.append(f"compose {name} values {' '.join(values)}")
        text.append(".endc")
    text.extend(lines)
    body = "\n".join(template_lines[1:])
    if root is not None:
        body = body.replace("$ROOT", str(root))
    return "\n".join(text) + "\n" + body + "\n"


def run_ngspice(deck, name, directory, log_name=None):
    """Run one deck in batch mode in directory and return its log. Any ngspice error fails the bench."""
    directory = Path(directory)
    directory.mkdir(parents=True, exist_ok=True)
    path = directory / f"{name}.sp"
    log = directory / (log_name or f"{name}.log")
    path.write_text(deck)
    with open(log, "w") as output:
        result = subprocess.run(["ngspice", "-b", path.name], cwd=directory, stdout=output,
                                stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    if result.returncode != 0:
        raise MeasurementError(f"ngspice exited with {result.returncode} on {path} (see {log})")
    error = ERROR_LINE.search(text)
    if error:
        line = text[error.start():].splitlines()[0].strip()
        raise MeasurementError(f"{log}: ngspice reported '{line}'")
    return text


# BENCH SETTING

def setting_from(environment):
    missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD")
               if not environment.get(name)]
    if missing:
        raise MeasurementError(f"{', '.join(missing)} not set (run through signoff)")
    try:
        vdd = float(environment["SIGNOFF_VDD"])
    except ValueError:
        raise MeasurementError(f"SIGNOFF_VDD '{environment['SIGNOFF_VDD']}' is not a number") from None
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not os.path.isfile(environment[name]):
            raise MeasurementError(f"{name} {environment[name]} is not a file")
    return {"header": os.path.abspath(environment["SIGNOFF_HEADER"]),
            "netlist": os.path.abspath(environment["SIGNOFF_NETLIST"]),
            "dir": os.path.abspath(environment["SIGNOFF_DIR"]),
            "root": os.getcwd(), "vdd": vdd}


def bench_main(label, compute):
    """Print a bench's figures as name = value lines, or its measurement error, and give the exit code."""
    try:
        figures = compute()
    except MeasurementError as error:
        print(f"{label}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0
