#!/usr/bin/env python3
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
RTL = ROOT / "rtl"
TESTBENCH = Path(__file__).resolve().parent / "retsa_reset_tb.sv"
FIGURES = ("unknown_outputs", "checked_outputs")
ICARUS_MIN_MAJOR = 12


def fail(message):
    print(f"reset test: {message}", file=sys.stderr)
    sys.exit(1)


def run(command, log):
    result = subprocess.run(command, capture_output=True, text=True)
    log.write_text(result.stdout + result.stderr)
    return result


def sources():
    listing = RTL / "files.f"
    if not listing.is_file():
        fail(f"{listing} is missing")
    names = [line.strip() for line in listing.read_text().splitlines() if line.strip()]
    paths = [RTL / name for name in names]
    missing = [str(path) for path in paths if not path.is_file()]
    if not paths or missing:
        fail(f"sources missing from {listing}: {', '.join(missing) or 'none listed'}")
    return paths


def check_tools():
    for tool in ("iverilog", "vvp", "yosys"):
        if shutil.which(tool) is None:
            fail(f"{tool} is not on the PATH")
    version = subprocess.run(["iverilog", "-V"], capture_output=True, text=True).stdout
    match = re.search(r"Icarus Verilog version (\d+)", version)
    if not match or int(match.group(1)) < ICARUS_MIN_MAJOR:
        fail(f"{shutil.which('iverilog')} is not Icarus {ICARUS_MIN_MAJOR} or later")


def port_output_bits(paths, work):
    # Yosys reads the port list independently of the testbench, so that an
    # output left out of the testbench's list cannot go unchecked.
    result = run(["yosys", "-p", "read_slang --top retsa_ctrl " + " ".join(map(str, paths)),
                  "-p", "portlist retsa_ctrl"], work / "portlist.log")
    if result.returncode != 0:
        fail(f"yosys could not read the RTL (see {work / 'portlist.log'})")
    widths = re.findall(r"^output \[(\d+):(\d+)\] \S+$", result.stdout, re.MULTILINE)
    if not widths:
        fail("yosys listed no output of retsa_ctrl")
    return sum(abs(int(high) - int(low)) + 1 for high, low in widths)


def main():
    folder = os.environ.get("SIGNOFF_DIR") or (sys.argv[1] if len(sys.argv) > 1 else "")
    if not folder:
        fail("no work folder: set SIGNOFF_DIR or give one as the argument")
    work = Path(folder)
    work.mkdir(parents=True, exist_ok=True)

    check_tools()
    paths = sources()
    image = work / "retsa_reset_tb.vvp"

    # COMPILE
    result = run(["iverilog", "-g2012", "-o", str(image), "-s", "retsa_reset_tb",
                  *map(str, paths), str(TESTBENCH)], work / "compile.log")
    if result.returncode != 0 or not image.is_file():
        sys.stderr.write(result.stderr)
        fail(f"iverilog failed (see {work / 'compile.log'})")

    # RUN
    result = run(["vvp", "-n", str(image)], work / "run.log")
    if result.returncode != 0:
        sys.stderr.write(result.stdout + result.stderr)
        fail(f"vvp failed with exit code {result.returncode}")

    figures = {}
    for name in FIGURES:
        found = re.findall(rf"^{name} = (\d+)$", result.stdout, re.MULTILINE)
        if len(found) != 1:
            fail(f"expected one line '{name} = N' from the testbench, found {len(found)}")
        figures[name] = int(found[0])

    expected = port_output_bits(paths, work)
    if figures["checked_outputs"] != expected:
        fail(f"the testbench checks {figures['checked_outputs']} output bits, "
             f"retsa_ctrl has {expected}")

    for line in result.stdout.splitlines():
        if line.startswith("unknown output bit"):
            print(line, file=sys.stderr)
    for name in FIGURES:
        print(f"{name} = {figures[name]}")


if __name__ == "__main__":
    main()
