"""Plots for the datasheet from run folders: python3 scripts/plots.py [LOOP_RUN] [LINE_RUN] [MODEL_RUN]; the newest tt runs under build/signoff by default."""
import glob
import os
import re
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from retsa.edges import MeasurementError, crossings, phase_errors, read_wrdata  # noqa: E402
from retsa.loop_bench import read_step_response  # noqa: E402

CORNER = "tt_27C_1v80"


def run_folder(bench):
    given = {"loop": 1, "line": 2, "model": 3}[bench]
    if len(sys.argv) > given:
        return sys.argv[given]
    found = sorted(glob.glob(f"build/signoff/*/spec/{bench}/{CORNER}"), key=os.path.getmtime)
    if not found:
        sys.exit(f"plots: no run of the {bench} bench at {CORNER} under build/signoff")
    return found[-1]


# LOCK TRANSIENT
def phase_error(folder, names):
    time, waves = read_wrdata(os.path.join(folder, "loop.dat"), names)
    vdd = waves["t0"].max()
    t0_edges = crossings(time, waves["t0"], vdd / 2, "fall")
    t12_edges = crossings(time, waves["t12"], vdd / 2, "fall")
    return phase_errors(t0_edges, t12_edges), time, waves


def lock_transient(path):
    folder = run_folder("loop")
    settle, _, _ = phase_error(os.path.join(folder, "settle"), ["t0", "t12", "lockok"])
    names = ["t0", "t12", "lockok", "vctrl", "vreg"] + [f"ph{number}" for number in range(1, 13)]
    held, time, waves = phase_error(os.path.join(folder, "transistor"), names)

    figure, (top, middle, bottom) = plt.subplots(3, 1, figsize=(6, 6.5))
    top.plot(settle.time * 1e9, settle.error * 1e12, ".-")
    top.axhspan(-25, 25, color="0.9")
    top.set_ylabel("phase error (ps)")
    top.set_title(f"Settling run, behavioural line, {CORNER}")
    top.set_xlabel("time in the settling run (ns)")
    middle.plot(held.time * 1e9, held.error * 1e12, ".-")
    middle.axhspan(-25, 25, color="0.9")
    middle.set_ylabel("phase error (ps)")
    middle.set_xlabel("time in the transistor run (ns)")
    middle.set_title("Transistor run, reference 50 ps late from the sixth compared cycle")
    bottom.plot(time * 1e9, waves["vctrl"] * 1e3)
    bottom.set_ylabel("vctrl (mV)")
    bottom.set_xlabel("time in the transistor run (ns)")
    figure.tight_layout()
    figure.savefig(path, dpi=90)


# STEP RESPONSE
def step_response(path):
    folder = run_folder("loop")
    log = os.path.join(folder, "command.log")
    try:
        with open(log) as file:
            cycles, transistor, model = read_step_response(file.read(), log)
    except OSError as error:
        sys.exit(f"plots: cannot read {log}: {error.strerror}")
    except MeasurementError as error:
        sys.exit(f"plots: {error}")
    figure, axes = plt.subplots(figsize=(6, 3.5))
    axes.axhline(0.0, color="0.6", linewidth=0.8)
    axes.plot(cycles, transistor, "o-", label="transistors (schematic)")
    axes.plot(cycles, model, "s--", label="model (schematic block parameters)")
    axes.set_xlabel("compared cycle, 0 at the step's comparison")
    axes.set_ylabel("phase error less static error (ps)")
    axes.set_title(f"Response to a 50 ps reference phase step, {CORNER}")
    axes.legend(fontsize=8)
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


# PHASE NOISE BY SOURCE
def phase_noise_sources(path):
    folder = run_folder("model")
    source = os.path.join(folder, "jitter_sources.csv")
    try:
        table = np.genfromtxt(source, delimiter=",", names=True)
    except OSError as error:
        sys.exit(f"plots: cannot read {source}: {error.strerror}")
    if table.size < 2 or "frequency_hz" not in table.dtype.names or not np.all(np.isfinite(table.view((float, len(table.dtype.names))))):
        sys.exit(f"plots: {source} has no frequency column, too few rows, or a value that is not a number")
    frequency = table["frequency_hz"]
    carrier = 1 / 6e-9
    figure, axes = plt.subplots(figsize=(6, 4))
    total = np.zeros(frequency.shape)
    for name in table.dtype.names[1:]:
        spectrum = table[name]
        total += spectrum
        rms = np.sqrt(np.trapezoid(spectrum, frequency)) * 1e12
        label = name.removesuffix("_s2_per_hz")
        axes.semilogx(frequency, 10 * np.log10((2 * np.pi * carrier) ** 2 * spectrum / 2), label=f"{label}, {rms:.2f} ps")
    rms = np.sqrt(np.trapezoid(total, frequency)) * 1e12
    axes.semilogx(frequency, 10 * np.log10((2 * np.pi * carrier) ** 2 * total / 2), "k", label=f"sum, {rms:.2f} ps")
    axes.set_xlabel("offset from 166.7 MHz (Hz)")
    axes.set_ylabel("added phase noise at phase 12 (dBc/Hz)")
    axes.set_title(f"Estimate from impulse sensitivities and device noise, schematic, {CORNER}", fontsize=9)
    axes.legend(fontsize=7)
    axes.grid(True, which="both", color="0.9")
    figure.tight_layout()
    figure.savefig(path, dpi=80)


if __name__ == "__main__":
    os.makedirs("doc/plots", exist_ok=True)
    lock_transient("doc/plots/lock_transient.png")
    step_response("doc/plots/step_response.png")
    tuning_curves("doc/plots/tuning_curves.png")
    phase_noise_sources("doc/plots/phase_noise_sources.png")
