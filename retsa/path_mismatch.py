"""Worst interval error at the fingers of the phase path with the kit's mismatch, outside CI.

Runs line, tap shifters, buffers at midcode and fingers as wired in circuits/retsa.sp, with vreg
from an ideal source at the corner's lock level, once without mismatch and once for each seed.
"""
import argparse
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from retsa.edges import MeasurementError, crossings, read_wrdata
from retsa.loop_post import read_cpu_seconds
from retsa.loop_bench import PERIOD, interval_error, phase_intervals, preset
from retsa.spice import compose_deck, run_ngspice

ROOT = Path(__file__).resolve().parent.parent
SEEDS = (1, 2, 3)
READ_CYCLES = 4
SETTLE_CYCLES = 2
# Corner: fet corner, passive corner, temperature, supply, and vreg at lock in the preset band
# (loop fit deck, delay line notes). The intervals are scaled to lock from there.
CORNERS = {
    "tt_27C_1v80": ("tt", "nom", 27, 1.80, 1.132),
    "ss_125C_1v71": ("ss", "high", 125, 1.71, 1.106),
    "ff_n40C_1v89": ("ff", "low", -40, 1.89, 1.176),
}
PASSIVE_PAIR = {"nom": "res_typical__cap_typical", "high": "res_high__cap_high", "low": "res_low__cap_low"}
CELLS = ("bias", "delaystage", "delayline", "levelshift", "levelshift_input", "tapshifters", "outbuf")

SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n"


# DECK

def corner_header(corner, seed, pdk_root):
    """Kit models at the corner; seed 0 runs without mismatch."""
    if corner not in CORNERS:
        raise MeasurementError(f"unknown corner {corner}, need one of {', '.join(CORNERS)}")
    fet, passive, temperature, vdd, _ = CORNERS[corner]
    kit = Path(pdk_root) / "sky130A" / "libs.tech" / "combined"
    if not kit.is_dir():
        raise MeasurementError(f"{kit} is not a folder (PDK_ROOT {pdk_root})")
    pair = PASSIVE_PAIR[passive]
    lines = [f".param MC_MM_SWITCH={1 if seed else 0}", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
             ".param process_mc_factor=1", ".param mismatch_factor=1"]
    lines += [f".include {kit}/continuous/{name}.spice" for name in (
        f"parameters_fet_{fet}", f"parameters_res_{passive}", f"parameters_cap_{passive}",
        "models_global", "models_fet", "models_bjt", "models_diodes", "models_resistors", "models_capacitors")]
    lines += [f".include {kit}/corners/{fet}.spice", f".include {kit}/corners/{fet}/specialized_cells.spice",
              f".include {kit}/rescap/{pair}.spice", f".include {kit}/rescap/{pair}__lin.spice",
              f".option seed={max(seed, 1)} method=trap", f".temp {temperature}", f".param vdd={vdd}"]
    return "\n".join(lines) + "\n"


SECTION = re.compile(r"^\* ([A-Z][A-Z ,]+)$")
PATH_SECTIONS = ("LINE AND LEVEL SHIFTERS", "OUTPUT BUFFERS")
PATH_WIRES = re.compile(r"^cw_(tap\d+|ls\d+|t0|t12|vreg) ")


def path_lines(top):
    """The line, shifter and buffer instances of the top level, with their wire loads, at top level."""
    lines = top.splitlines()
    taken, section = [], None
    for line in lines:
        found = SECTION.match(line)
        if found:
            section = found.group(1)
            continue
        if section in PATH_SECTIONS and line.strip() and not line.startswith("*"):
            taken.append(line)
        elif section == "WIRE LOADS BETWEEN BLOCKS" and PATH_WIRES.match(line):
            taken.append(line)
    names = {line.split()[0] for line in taken}
    wanted = {"xline", "xshift", *(f"xbuf{number}" for number in range(13))}
    if not wanted <= names:
        raise MeasurementError(f"top level: {', '.join(sorted(wanted - names))} not found in its path sections")
    return taken


def netlist(directory):
    text = [f".include {ROOT / 'circuits' / (cell + '.sp')}" for cell in CELLS]
    text.append(f".include {ROOT / 'benches' / 'finger.sp'}")
    path = Path(directory) / "cells.sp"
    path.write_text("\n".join(text) + "\n")
    return path


# MEASUREMENT

def lock_corrected(intervals, total, period=PERIOD):
    """Intervals as the loop would leave them: the line's twelve stages scaled until t0 to t12 is T.

    total is the mean delay from t0 to t12 at the run's vreg; each stage takes a twelfth of the
    difference, and the wrap interval closes the period."""
    intervals = np.asarray(intervals, dtype=float)
    if intervals.shape != (12,) or not np.all(np.isfinite(intervals)):
        raise MeasurementError(f"lock correction: need twelve finite intervals, got {intervals}")
    if not 0.9 * period < total < 1.1 * period:
        raise MeasurementError(f"lock correction: t0 to t12 takes {total * 1e9:.3f} ns, more than 10 % from T")
    corrected = intervals[:11] + (period - total) / 12
    return np.append(corrected, period - corrected.sum())


def path_figures(time, waves, vdd, start, period=PERIOD, cycles=READ_CYCLES):
    """(worst interval error, corrected intervals, t0 to t12 delay), s, over cycles periods from start."""
    stop = start + cycles * period + period / 24
    t0 = crossings(time, waves["t0"], vdd / 2, "fall")
    t12 = crossings(time, waves["t12"], vdd / 2, "fall")
    t0 = t0[(t0 >= start - period / 24) & (t0 < stop)]
    if t0.size < cycles:
        raise MeasurementError(f"path: {t0.size} t0 edges in the read window, need {cycles}")
    delays = []
    for edge in t0[:cycles]:
        after = t12[(t12 > edge + 0.5 * period) & (t12 < edge + 1.5 * period)]
        if after.size != 1:
            raise MeasurementError(f"path: {after.size} t12 edges one period after t0 at {edge * 1e9:.3f} ns")
        delays.append(after[0] - edge)
    total = float(np.mean(delays))
    intervals = phase_intervals(time, [waves[f"ph{number}"] for number in range(1, 13)], vdd, start, stop)
    corrected = lock_corrected(intervals, total, period)
    return interval_error(corrected, period), corrected, total


# RUNS

def run_one(corner, seed, vreg, folder, pdk_root):
    vdd = CORNERS[corner][3]
    band, _ = preset(vdd)
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    header = folder / "header.sp"
    header.write_text(corner_header(corner, seed, pdk_root))
    cells = netlist(folder)
    tstop = 1e-9 + (SETTLE_CYCLES + READ_CYCLES + 2) * PERIOD
    top = (ROOT / "circuits" / "retsa.sp").read_text()
    params = {"tref": PERIOD, "vreg_level": vreg, "band_code": band, "tstop": tstop}
    deck = compose_deck(ROOT / "benches" / "path_mismatch.sp", header, cells, params=params, root=ROOT,
                        lines=path_lines(top))
    run_ngspice(deck, "path", folder)
    names = ["t0", "t12"] + [f"ph{number}" for number in range(1, 13)]
    time, waves = read_wrdata(folder / "path.dat", names)
    # The read starts at the first ph1 edge after the settling periods.
    ph1 = crossings(time, waves["ph1"], vdd / 2, "fall")
    ph1 = ph1[ph1 > 1e-9 + SETTLE_CYCLES * PERIOD]
    if ph1.size == 0:
        raise MeasurementError(f"path {corner} seed {seed}: ph1 never falls after the settling periods")
    worst, intervals, total = path_figures(time, waves, vdd, ph1[0] - PERIOD / 48)
    return {"corner": corner, "seed": seed, "vreg": vreg, "worst_ps": worst * 1e12, "total_ns": total * 1e9,
            "intervals_ps": intervals * 1e12, "cpu_s": read_cpu_seconds(folder / "path.log")}


def corner_runs(corner, folder, pdk_root, jobs):
    vreg = CORNERS[corner][4]
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = [pool.submit(run_one, corner, seed, vreg, Path(folder) / corner / f"seed{seed}", pdk_root)
                   for seed in (0, *SEEDS)]
        return [future.result() for future in futures]


def report(results, out=sys.stdout):
    out.write("corner seed vreg_v t0_to_t12_ns worst_interval_error_ps cpu_s\n")
    for result in results:
        out.write(f"{result['corner']} {result['seed'] or 'nominal'} {result['vreg']:.5f} "
                  f"{result['total_ns']:.4f} {result['worst_ps']:.2f} {result['cpu_s']:.0f}\n")
    for result in results:
        out.write(f"intervals_ps {result['corner']} {result['seed'] or 'nominal'} "
                  + " ".join(f"{value:.2f}" for value in result["intervals_ps"]) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--corners", default=",".join(CORNERS))
    parser.add_argument("--out", default=str(ROOT / "build" / "path_mismatch"))
    parser.add_argument("--jobs", type=int, default=2)
    arguments = parser.parse_args(argv)
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        print("path mismatch: PDK_ROOT not set", file=sys.stderr)
        return 1
    results = []
    try:
        for corner in arguments.corners.split(","):
            if corner not in CORNERS:
                raise MeasurementError(f"unknown corner {corner}")
            results += corner_runs(corner, arguments.out, pdk_root, arguments.jobs)
    except MeasurementError as error:
        print(f"path mismatch: {error}", file=sys.stderr)
        return 1
    report(results)
    return 0


if __name__ == "__main__":
    sys.exit(main())
