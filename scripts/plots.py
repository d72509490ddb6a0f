"""Plots for the datasheet from run folders: python3 scripts/plots.py [LOOP_RUN] [LINE_RUN]; the newest tt runs under build/signoff by default."""
import glob
import os
import re
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from retsa.edges import crossings, phase_errors, read_wrdata  # noqa: E402

CORNER = "tt_27C_1v80"


def run_folder(bench):
    given = {"loop": 1, "line": 2}[bench]
    if len(sys.argv) > given:
        return sys.argv[given]
    found = sorted(glob.glob(f"build/signoff/*/spec/{bench}/{CORNER}"), key=os.path.getmtime)
    if not found:
        sys.exit(f"plots: no run of the {bench} bench at {CORNER} under build/signoff")
    return found[-1]


# LOCK TRANSIENT
def lock_transient(path):
    folder = run_folder("loop")
    time, waves = read_wrdata(os.path.join(folder, "loop.dat"), ["t0", "t12", "lockok"])
    vdd = waves["t0"].max()
    t0_edges = crossings(time, waves["t0"], vdd / 2, "fall")
    t12_edges = crossings(time, waves["t12"], vdd / 2, "fall")
    pairs = phase_errors(t0_edges, t12_edges)
    control_time, control = read_wrdata(os.path.join(folder, "vctrl.dat"), ["vctrl"])

    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6, 4.5))
    top.plot(pairs.time * 1e9, pairs.error * 1e12, ".-")
    top.axhspan(-25, 25, color="0.9")
    top.set_ylabel("phase error (ps)")
    top.set_title(f"Lock from preset, schematic, {CORNER}")
    bottom.plot(control_time * 1e9, control["vctrl"] * 1e3)
    bottom.set_ylabel("vctrl (mV)")
    bottom.set_xlabel("time (ns)")
    figure.tight_layout()
    figure.savefig(path, dpi=90)


# TUNING CURVES
def tuning_curves(path):
    folder = run_folder("line")
    text = open(os.path.join(folder, "run.log")).read()
    rows = re.findall(r"^(\d+)\t(\S+)\t(\S+)\t(\S+)\t?$", text, re.MULTILINE)
    if len(rows) != 24:
        sys.exit(f"plots: expected 24 rows of fall_ns, rise_ns and vreg_v in {folder}/run.log, found {len(rows)}")
    table = np.array([[float(value) for value in row] for row in rows])
    figure, axes = plt.subplots(figsize=(6, 4))
    for band in range(8):
        points = table[3 * band:3 * band + 3]
        axes.plot(points[:, 3], points[:, 1], "o-", label=f"band {band}")
    axes.axhline(6.0, color="0.5", linestyle=":")
    axes.set_xlabel("vreg (V)")
    axes.set_ylabel("tap0 to tap12 falling-edge delay (ns)")
    axes.set_title(f"Delay-line tuning curves, schematic, {CORNER}")
    axes.legend(fontsize=7, ncol=2)
    figure.tight_layout()
    figure.savefig(path, dpi=90)


if __name__ == "__main__":
    os.makedirs("doc/plots", exist_ok=True)
    lock_transient("doc/plots/lock_transient.png")
    tuning_curves("doc/plots/tuning_curves.png")
