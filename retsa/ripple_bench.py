import math
import os
import sys

import numpy as np

from retsa.edges import MeasurementError, crossings, phase_errors, read_wrdata
from retsa.loop_bench import preset
from retsa.loop_post import read_cpu_seconds
from retsa.spice import bench_main, compose_deck, run_ngspice, setting_from

PERIOD = 6e-9
FIRST_EDGE = 1e-9
RIPPLE_PP = 0.05
SETTLE = 35e-9

# The step cap sets the accuracy. At ff and 5 MHz, where the tap shifter's and the output buffer's
# edges are fastest, a 10 ps cap reads the judged figures within 0.4 ps of a 5 ps cap, with trtol 7
# or 40 alike, while 20, 25 and 50 ps caps read them up to 9 ps off, the 50 ps cap at about half
# of their value (ripple notes, Time step). The ripple_step row reads that check again in every
# whole signoff run. reltol stays at its default.
RELTOL = 1e-3
TRTOL = 7
TIME_STEP = 10e-12

# The step check reads these figures at the bench's step and at half of it (the ripple_step row).
STEP_FIGURES = ("dj_pp_ps", "dj_full_pp_ps", "buffer_tone_pp_ps")

# Edges read: at least one whole ripple period and never fewer than this many reference cycles.
RIPPLE_PERIODS = {5e6: 1, 50e6: 3}
MINIMUM_EDGES = 12

# The loop bench's preset lies about 3 mV below lock at every corner. The run checks that the held
# vctrl puts the line within LOCK_TOLERANCE_PS of lock (1 mV of vctrl is about 14 ps of delay).
LOCK_ABOVE_PRESET = 0.003
LOCK_TOLERANCE_PS = 60.0

# The idle pump holds vctrl within a fraction of a mV; more means the pump or its preset is active.
VCTRL_DRIFT_LIMIT_MV = 2.0
PAIRING_MARGIN = 0.05

# A single stage moves by picoseconds, so its edge may follow its input's by as little as this
# fraction of a period (60 ps) and still pair safely.
STAGE_MARGIN = 0.01


# EDGE DEVIATION

def edge_deviation(reference, edges, period):
    """Delay of each edge after the latest reference edge at or before it.

    Each edge must follow the one before by one reference edge exactly, so a missing, extra or
    swapped edge fails, as does a delay within PAIRING_MARGIN of a period boundary, where ripple
    could move an edge across a reference edge.
    """
    reference = np.asarray(reference, dtype=float)
    edges = np.asarray(edges, dtype=float)
    if not period > 0:
        raise MeasurementError(f"period must be positive, got {period}")
    for name, times in (("reference", reference), ("edge", edges)):
        if times.ndim != 1 or times.size < 3:
            raise MeasurementError(f"need at least three {name} times, got {times.size}")
        if not np.all(np.isfinite(times)):
            raise MeasurementError(f"{name} times hold nan or inf")
        if np.any(np.diff(times) <= 0):
            raise MeasurementError(f"{name} times are not in increasing order")
    spacing = np.diff(reference) / period
    if np.any(np.abs(spacing - 1) > 0.01):
        raise MeasurementError(f"reference edges are not {period:.4g} s apart "
                               f"(spacings {spacing.min():.4f} to {spacing.max():.4f} periods)")

    index = np.searchsorted(reference, edges, side="right") - 1
    if index[0] < 0 or edges[-1] > reference[-1] + period:
        raise MeasurementError("edges reach outside the reference edges")
    step = np.diff(index)
    if np.any(step != 1):
        where = int(np.flatnonzero(step != 1)[0])
        raise MeasurementError(f"edges at {edges[where]:.6g} s and {edges[where + 1]:.6g} s lie "
                               f"{step[where]} reference edges apart, not one")
    delay = edges - reference[index]
    if np.any(delay < PAIRING_MARGIN * period) or np.any(delay > (1 - PAIRING_MARGIN) * period):
        raise MeasurementError(f"edge delays {delay.min():.4g} to {delay.max():.4g} s come within "
                               f"{PAIRING_MARGIN} of a period of a reference edge")
    return delay


def tone_fit(time, values, frequency):
    """Least-squares fit of offset, slope and, for a non-zero frequency, its sine and cosine.

    Returns the values less offset and slope, and the tone as a complex peak amplitude a + jb of
    a sin(wt) + b cos(wt), so that its angle is the phase against a sine of the supply (0 without
    a tone).
    """
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.shape != values.shape or time.ndim != 1:
        raise MeasurementError(f"time and values differ in shape: {time.shape} and {values.shape}")
    if time.size < MINIMUM_EDGES:
        raise MeasurementError(f"need at least {MINIMUM_EDGES} points, got {time.size}")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(values))):
        raise MeasurementError("time or values hold nan or inf")
    if frequency < 0:
        raise MeasurementError(f"frequency must not be negative, got {frequency}")
    span = time[-1] - time[0]
    if not span > 0:
        raise MeasurementError("times do not increase")
    if frequency > 0 and span * frequency < 0.99:
        raise MeasurementError(f"{span:.4g} s holds less than one period of {frequency:.4g} Hz, "
                               f"which a slope could not be told from")

    centre = time - (time[0] + time[-1]) / 2
    columns = [np.ones_like(time), centre / span]
    if frequency > 0:
        phase = 2 * math.pi * frequency * time
        columns += [np.sin(phase), np.cos(phase)]
    basis = np.column_stack(columns)
    solution, *_ = np.linalg.lstsq(basis, values, rcond=None)
    detrended = values - basis[:, :2] @ solution[:2]
    tone = complex(solution[2], solution[3]) if frequency > 0 else 0j
    return detrended, tone


def deterministic_jitter(reference, edges, period, frequency):
    """Peak-to-peak edge deviation from the reference with offset and slope removed, and the
    peak-to-peak of its fitted tone."""
    # The trend is fitted together with the ripple tone's sine and cosine, so that over a window
    # of about one ripple period the slope does not take up part of the tone.
    delay = edge_deviation(reference, edges, period)
    detrended, tone = tone_fit(edges, delay, frequency)
    return float(np.ptp(detrended)), 2 * abs(tone), float(np.mean(delay))


def launching_edges(inputs, outputs, period, cycles):
    """For each output edge, the input edge that launched it: the latest input edge at or before
    it, less cycles whole periods for a stage that holds more than one edge at a time.

    The outputs must follow their inputs one to one, each within STAGE_MARGIN of a period clear
    of the period boundaries (a single stage moves by picoseconds, so its edges may follow their
    inputs closely).
    """
    inputs = np.asarray(inputs, dtype=float)
    outputs = np.asarray(outputs, dtype=float)
    for name, times in (("input", inputs), ("output", outputs)):
        if times.ndim != 1 or times.size < 3:
            raise MeasurementError(f"need at least three {name} edges, got {times.size}")
        if not np.all(np.isfinite(times)) or np.any(np.diff(times) <= 0):
            raise MeasurementError(f"{name} edges are not finite and increasing")
    index = np.searchsorted(inputs, outputs, side="right") - 1 - cycles
    if index[0] < 0:
        raise MeasurementError(f"output edge at {outputs[0]:.6g} s has no launching input edge")
    step = np.diff(index)
    if np.any(step != 1):
        where = int(np.flatnonzero(step != 1)[0])
        raise MeasurementError(f"output edges at {outputs[where]:.6g} s and {outputs[where + 1]:.6g} s "
                               f"lie {step[where]} input edges apart, not one")
    delay = outputs - inputs[index] - cycles * period
    if np.any(delay < STAGE_MARGIN * period) or np.any(delay > (1 - STAGE_MARGIN) * period):
        raise MeasurementError(f"stage delays {delay.min():.4g} to {delay.max():.4g} s beyond "
                               f"{cycles} periods come within {STAGE_MARGIN} of a period boundary")
    return inputs[index]


def chain_tones(chain, frequency):
    """Tones of the delays between neighbouring edge arrays of a chain, aligned edge by edge (the
    n-th of each launched by the n-th of the one before), as complex peak amplitudes against a
    sine of the supply. All are fitted against the first array's times, so they add up exactly
    to the tone of the whole chain."""
    if not frequency > 0:
        raise MeasurementError(f"stage tones need a ripple frequency, got {frequency}")
    start = np.asarray(chain[0], dtype=float)
    tones = []
    for inputs, outputs in zip(chain, chain[1:]):
        inputs = np.asarray(inputs, dtype=float)
        outputs = np.asarray(outputs, dtype=float)
        if not inputs.shape == outputs.shape == start.shape:
            raise MeasurementError(f"chain arrays differ in length: {inputs.shape}, "
                                   f"{outputs.shape} and {start.shape}")
        _, tone = tone_fit(start, outputs - inputs, frequency)
        tones.append(tone)
    return tones


def sampled_tone(time, wave, moments, frequency):
    """Tone amplitude of a waveform sampled once a reference cycle at the given moments, so that
    the switching of the line, which repeats every cycle, drops out."""
    samples = np.interp(moments, time, wave)
    _, tone = tone_fit(moments, samples, frequency)
    return abs(tone)


# BENCH

def ripple_frequency(environment):
    text = environment.get("SIGNOFF_FRIPPLE")
    if text is None:
        raise MeasurementError("SIGNOFF_FRIPPLE not set (the ripple rows run at each fripple)")
    try:
        frequency = float(text)
    except ValueError:
        raise MeasurementError(f"SIGNOFF_FRIPPLE '{text}' is not a number") from None
    if frequency not in RIPPLE_PERIODS:
        raise MeasurementError(f"SIGNOFF_FRIPPLE {frequency:g} Hz: the bench reads "
                               f"{', '.join(f'{value:g}' for value in RIPPLE_PERIODS)} Hz")
    return frequency


def ripple_amplitude(environment):
    """Supply ripple in V pp; RETSA_RIPPLE_PP_MV = 0 gives the bench's numerical floor."""
    text = environment.get("RETSA_RIPPLE_PP_MV")
    if text is None:
        return RIPPLE_PP
    try:
        value = float(text) * 1e-3
    except ValueError:
        raise MeasurementError(f"RETSA_RIPPLE_PP_MV '{text}' is not a number") from None
    if not 0 <= value <= 0.2:
        raise MeasurementError(f"RETSA_RIPPLE_PP_MV {text} is outside 0 to 200 mV")
    return value


def edges_read(frequency):
    return max(MINIMUM_EDGES, math.ceil(RIPPLE_PERIODS[frequency] / frequency / PERIOD) + 1)


def tie_lines(band):
    """Band bits and pump code 4 as ties to the rails, as the logic's outputs would hold them."""
    lines = []
    for bit in range(3):
        rail = "vdda" if (band >> bit) & 1 else "0"
        lines.append(f"rband{bit} band{bit} {rail} 1")
    lines += ["ricp0 icp0 0 1", "ricp1 icp1 0 1", "ricp2 icp2 vdda 1"]
    return lines


def simulate(name, template, setting, params, lines=()):
    folder = os.path.join(setting["dir"], name)
    deck = compose_deck(os.path.join(setting["root"], "benches", template), setting["header"],
                        setting["netlist"], params=params, root=setting["root"], lines=lines)
    return folder, run_ngspice(deck, name, folder, log_name="run.log")


WAVES = ["clock", "ckg", "tap12", "t0", "t12", "ph12", "vreg", "vdda", "vctrl"]
STAGES = ["receiver", "line", "shifter", "buffer"]


def ripple_figures(time, waves, vdd, frequency, start, count):
    """Figures of one ripple run from its waveforms, read over count t12 edges from start on."""
    half = vdd / 2
    reference = crossings(time, waves["clock"], half, "fall")
    t12 = crossings(time, waves["t12"], half, "fall")
    t12 = t12[t12 >= start][:count]
    if t12.size < count:
        raise MeasurementError(f"ripple run: {t12.size} t12 edges after {start:.3g} s, need {count}")
    ph12 = crossings(time, waves["ph12"], half, "fall")
    ph12 = ph12[ph12 >= t12[0]][:count]
    t0 = crossings(time, waves["t0"], half, "fall")

    # ckg and the taps swing to vreg, so they are read at half of it, where the next stage switches.
    line_half = float(np.mean(waves["vreg"][time >= start])) / 2
    ckg = crossings(time, waves["ckg"], line_half, "fall")
    tap12 = crossings(time, waves["tap12"], line_half, "fall")
    figures = {}

    # Every t12 edge is traced back to the ckg edge that launched it, a whole period earlier,
    # because the line holds one period. Against the latest ckg edge instead, the figure would
    # take in the receiver's change from one cycle to the next (1.6 times its tone at 50 MHz).
    tap12_launch = launching_edges(tap12, t12, PERIOD, 0)
    ckg_launch = launching_edges(ckg, tap12_launch, PERIOD, 1)
    reference_launch = launching_edges(reference, ckg_launch, PERIOD, 0)
    if ph12.size < count or not np.array_equal(launching_edges(t12, ph12, PERIOD, 0), t12):
        raise MeasurementError("ripple run: ph12 edges do not follow the t12 edges one to one")

    # The line and its shifter are read against the line's own input edge, so the receiver's
    # share of the ripple, which the full-path figure holds, stays out of it.
    detrended, tone = tone_fit(t12, t12 - ckg_launch, frequency)
    figures["dj_pp_ps"], figures["dj_tone_pp_ps"] = float(np.ptp(detrended)) * 1e12, 2e12 * abs(tone)
    pp, tone_pp, _ = deterministic_jitter(reference, ph12, PERIOD, frequency)
    figures["dj_full_pp_ps"], figures["dj_full_tone_pp_ps"] = pp * 1e12, tone_pp * 1e12

    # lock check, tap12 of edge n against tap0 of edge n+1
    pairs = phase_errors(t0, t12)
    if pairs.error.size != t12.size:
        raise MeasurementError(f"ripple run: {t12.size - pairs.error.size} t12 edges without a t0 edge")
    figures["lock_error_ps"] = float(np.mean(pairs.error)) * 1e12
    if abs(figures["lock_error_ps"]) > LOCK_TOLERANCE_PS:
        raise MeasurementError(f"held vctrl puts the line {figures['lock_error_ps']:.1f} ps from "
                               f"lock, beyond {LOCK_TOLERANCE_PS} ps")

    # regulator rejection, sampled at the reference edge ahead of each t12 edge
    moments = reference[np.searchsorted(reference, t12) - 1]
    figures["vreg_v"] = float(np.mean(np.interp(moments, time, waves["vreg"])))
    figures["vctrl_drift_mv"] = 1e3 * float(np.ptp(np.interp(moments, time, waves["vctrl"])))
    if figures["vctrl_drift_mv"] > VCTRL_DRIFT_LIMIT_MV:
        raise MeasurementError(f"vctrl moved by {figures['vctrl_drift_mv']:.2f} mV over the window, "
                               f"so the filter does not hold its charge")
    if frequency > 0:
        supply = sampled_tone(time, waves["vdda"], moments, frequency)
        output = sampled_tone(time, waves["vreg"], moments, frequency)
        figures["supply_pp_mv"] = 2e3 * supply
        figures["vreg_pp_mv"] = 2e3 * output
        if supply > 1e-3:
            figures["psrr_db"] = 20 * math.log10(supply / output)
    # stage budget from the reference to ph12
    if frequency > 0:
        chain = [reference_launch, ckg_launch, tap12_launch, t12, ph12]
        for name, tone in zip(STAGES, chain_tones(chain, frequency)):
            figures[f"{name}_tone_pp_ps"] = 2e12 * abs(tone)
            figures[f"{name}_phase_deg"] = math.degrees(math.atan2(tone.imag, tone.real))
    figures["edges_read"] = count
    return figures


def run(setting, frequency, amplitude, time_step=TIME_STEP, name="ripple"):
    vdd = setting["vdd"]
    band, vctrl_start = preset(vdd)
    vctrl_held = vctrl_start + LOCK_ABOVE_PRESET
    count = edges_read(frequency)
    start = FIRST_EDGE + SETTLE
    params = {"tref": PERIOD, "fripple": frequency, "ripple_amplitude": amplitude / 2,
              "vctrl_lock": round(vctrl_held, 6), "reltol": RELTOL, "trtol": TRTOL,
              "tstep": time_step, "tstop": start + count * PERIOD + 1e-9}
    folder, _ = simulate(name, "ripple.sp", setting, params, tie_lines(band))
    time, waves = read_wrdata(os.path.join(folder, "ripple.dat"), WAVES)
    figures = ripple_figures(time, waves, vdd, frequency, start, count)
    if amplitude > 0 and "psrr_db" not in figures:
        raise MeasurementError(f"ripple run: {figures['supply_pp_mv']:.3g} mV pp of supply tone "
                               f"against {amplitude * 1e3:.3g} mV applied")
    figures["vctrl_held_v"] = vctrl_held
    figures["cpu_s"] = read_cpu_seconds(os.path.join(folder, "run.log"))
    return figures


# STEP CHECK

def step_agreement(own, half):
    """Figures of the step check from the figures of a run at the bench's step and one at half of
    it: each judged figure at both steps, their differences and the largest difference."""
    figures = {}
    for name in STEP_FIGURES:
        if name not in own or name not in half:
            raise MeasurementError(f"step check: {name} missing from a run")
        figures[name] = own[name]
        figures[f"half_{name}"] = half[name]
        figures[name.removesuffix("_ps") + "_difference_ps"] = abs(own[name] - half[name])
    figures["step_difference_ps"] = max(abs(own[name] - half[name]) for name in STEP_FIGURES)
    return figures


def step_check(setting, frequency, amplitude):
    own = run(setting, frequency, amplitude)
    half = run(setting, frequency, amplitude, time_step=TIME_STEP / 2, name="ripple_half_step")
    figures = step_agreement(own, half)
    figures["time_step_ps"] = TIME_STEP * 1e12
    figures["cpu_s"] = own["cpu_s"] + half["cpu_s"]
    return figures


def main(environment, arguments=()):
    """`ripple_bench` reads one tone; `ripple_bench step` reads it at the bench's step and at half
    of it, and prints how far the judged figures move."""
    arguments = list(arguments)
    if arguments not in ([], ["step"]):
        print(f"ripple: usage: python3 -m retsa.ripple_bench [step], not {' '.join(arguments)!r}",
              file=sys.stderr)
        return 2
    measure = step_check if arguments else run
    return bench_main("ripple", lambda: measure(setting_from(environment),
                                                ripple_frequency(environment),
                                                ripple_amplitude(environment)))


if __name__ == "__main__":
    sys.exit(main(os.environ, sys.argv[1:]))
