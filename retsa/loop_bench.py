import os
import re
import resource
import sys

import numpy as np

from retsa.edges import MeasurementError, crossings, phase_errors, read_wrdata
from retsa import loop_post
from retsa.loop_post import ERROR_LIMIT_PS, UNLOCKED_ERROR_PS, read_cpu_seconds
from retsa.model import LoopParameters, ModelError, simulate as model_simulate
from retsa.model_bench import PUMP_CODES, blocks_at_point
from retsa.spice import compose_deck, run_ngspice, setting_from

PERIOD = 6e-9
SETTLE_CYCLES = 56
CYCLES_BEFORE_STEP = 5
CYCLES_AFTER_STEP = 5
PHASE_STEP = 50e-12  # every reference edge from the sixth compared cycle on is this late
EDGE = 200e-12
FIRST_EDGE = 1e-9

# Fit points about the start voltage; lock lies about 3 mV above it at every corner.
FIT_OFFSETS = (-0.002, 0.008)

FIT_LINE = re.compile(r"^fit_point = (\S+) (\S+) (\S+) (\S+) (\S+)\s*$", re.MULTILINE)
SHIFTER_LINE = re.compile(r"^fit_shifter = (\S+) (\S+)\s*$", re.MULTILINE)
CHECK_LINE = re.compile(r"^check_delay = (\S+) (\S+) (\S+)\s*$", re.MULTILINE)
CHECK_TOLERANCE = 1e-4
# At ff the upper point rings about the tolerance for a few trims, and a check's edges now and then
# spread by a few ps (eight trims with the quiet band rail), so the count leaves room.
TRIM_STEPS = 12
# Edge-to-edge spread of the chain from the time steps, 0.4 ps at most in the development runs;
# the lock judgement allows 25 ps.
CHECK_SPREAD_PS = 5.0


def preset(vdd):
    """Band that holds 6 ns near mid-range and a start about 100 ps from lock (line bench)."""
    if vdd < 1.75:
        return 1, 0.882
    if vdd > 1.85:
        return 6, 0.964
    return 3, 0.914


# DECKS

def simulate(name, body_path, parameters, setting, lines_before=()):
    """Run one deck of the bench in its own folder; returns the folder and the log."""
    folder = os.path.abspath(os.path.join(setting["dir"], name))
    deck = compose_deck(body_path, setting["header"], setting["netlist"], params=parameters,
                        root=setting["root"], lines=lines_before)
    return folder, run_ngspice(deck, name, folder, log_name="run.log")


# LINE FIT

def parse_fit(text):
    points = [tuple(float(value) for value in found) for found in FIT_LINE.findall(text)]
    if len(points) != len(FIT_OFFSETS):
        raise MeasurementError(f"line fit: {len(points)} fit_point lines, need {len(FIT_OFFSETS)}")
    points = np.array(sorted(points))
    vctrl, delay_ns, vreg, current_ua = points[:, 1], points[:, 2], points[:, 3], points[:, 4]
    if np.any(delay_ns <= 0):
        raise MeasurementError(f"line fit: an edge was not found (delays {delay_ns} ns)")
    return vctrl, delay_ns * 1e-9, vreg, current_ua * 1e-6


def parse_shifter(text):
    """Mean delay from tap0 to its shifter's output over the fit points, s."""
    found = [float(delay) for _, delay in SHIFTER_LINE.findall(text)]
    if len(found) != len(FIT_OFFSETS):
        raise MeasurementError(f"line fit: {len(found)} fit_shifter lines, need {len(FIT_OFFSETS)}")
    if not all(0 < delay < PERIOD * 1e12 / 4 for delay in found):
        raise MeasurementError(f"line fit: shifter delays {found} ps, each must lie between 0 and T/4")
    return float(np.mean(found)) * 1e-12


def fit_line(vreg, delay, current):
    """ln D and the line's supply current as straight lines in vreg."""
    if np.any(np.diff(np.sort(vreg)) < 1e-4):
        raise MeasurementError(f"line fit: vreg points {vreg} too close to fit")
    middle = float(np.mean(vreg))
    lnd1, lnd0 = np.polyfit(vreg - middle, np.log(delay), 1)
    if lnd1 >= 0:
        raise MeasurementError(f"line fit: delay rises with vreg (d ln D/d vreg = {lnd1:.3f} /V)")
    iload1, iload0 = np.polyfit(vreg - middle, current, 1)
    return {"lnd0": lnd0, "lnd1": lnd1, "vmid": middle, "iload0": iload0, "iload1": iload1}


def fitted_delay(fit, vreg):
    return np.exp(fit["lnd0"] + fit["lnd1"] * (np.asarray(vreg) - fit["vmid"]))


def check_behavioural(fit, vupper, setting):
    """Delay of the behavioural chain at vmid and at vupper, and the larger spread over nine edges."""
    parameters = {"tref": PERIOD, "lnd0": fit["lnd0"], "lnd1": fit["lnd1"], "vmid": fit["vmid"],
                  "vupper": vupper}
    _, text = simulate("check", os.path.join(setting["root"], "benches", "settle_check.sp"),
                       parameters, setting)
    found = sorted((int(float(point)), float(delay), float(spread))
                   for point, delay, spread in CHECK_LINE.findall(text))
    if [point for point, _, _ in found] != [0, 1]:
        raise MeasurementError(f"behavioural line check: check_delay lines for points "
                               f"{[point for point, _, _ in found]}, need 0 and 1")
    delays = [delay * 1e-9 for _, delay, _ in found]
    if not min(delays) > 0:
        raise MeasurementError(f"behavioural line check: delays {delays}")
    return delays[0], delays[1], max(spread for _, _, spread in found)


def trim_behavioural(fit, vupper, setting):
    """Shift lnd0 and lnd1 until the behavioural chain's delay is the fitted one at vmid and vupper.

    The lead stages see the source's fixed edges and the shifters' delays follow vreg, so the
    chain's delay is not quite proportional to its stage time constant and the trim is repeated."""
    wanted = float(np.exp(fit["lnd0"]))
    wanted_upper = float(fitted_delay(fit, vupper))
    trimmed = dict(fit)
    # A check whose edges spread too far is not trusted, and the trim takes one more step.
    for _ in range(TRIM_STEPS):
        delay, upper, spread_ps = check_behavioural(trimmed, vupper, setting)
        shift = float(np.log(wanted / delay))
        shift_upper = float(np.log(wanted_upper / upper))
        if max(abs(shift), abs(shift_upper)) <= CHECK_TOLERANCE and spread_ps <= CHECK_SPREAD_PS:
            break
        trimmed["lnd0"] += shift
        trimmed["lnd1"] += (shift_upper - shift) / (vupper - fit["vmid"])
    else:
        raise MeasurementError(f"behavioural line: {delay * 1e9:.4f} and {upper * 1e9:.4f} ns after "
                               f"{TRIM_STEPS} trims against {wanted * 1e9:.4f} and "
                               f"{wanted_upper * 1e9:.4f} ns, delay spread {spread_ps:.2f} ps over nine edges")
    return trimmed, spread_ps


# TRANSISTOR RUN

# The transistor run holds start and gate for IDLE_CYCLES more than the settling run, while the
# preload ramps up and the regulator settles (vreg within 0.1 mV of its running level by 40 ns at
# tt and ss). Gate is clocked in at the next falling reference edge,
# and the rising edge after it enters the line 0.23 ns later through the receiver. The fit deck's
# first edge enters the line 0.4 ns into its run.
IDLE_CYCLES = 5
START_AT = 5e-9 + IDLE_CYCLES * PERIOD
GATE_AT = 9e-9 + IDLE_CYCLES * PERIOD
LINE_START_FIT = 0.4e-9
LINE_START_LOOP = 13.33e-9 + IDLE_CYCLES * PERIOD
PRELOAD_RAMP = (1e-9, 25e-9)
PRELOAD_WINDOW = PERIOD / 2
PRELOAD_SPAN = 12e-9
# The handover takes a PWL corner only every 500 ps, because ngspice cuts its step tenfold after
# every corner.
PRELOAD_STEP = 500e-12
PRELOAD_GRID = 10e-12


def preload_pwl(time, current, running):
    """Current that holds vreg at its running level until the line's own current takes over.

    current is the line's supply current from rest in the fit run, smoothed over half a period
    (one edge) and scaled so that its running level is `running`."""
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    start = LINE_START_FIT
    if time.size < 2 or time[-1] < start + PRELOAD_SPAN + PRELOAD_WINDOW:
        raise MeasurementError(f"line current: record ends at {time[-1] if time.size else 0:.3g} s, "
                               f"need {start + PRELOAD_SPAN + PRELOAD_WINDOW:.3g} s")
    grid = np.arange(0.0, time[-1], PRELOAD_GRID)
    sampled = np.interp(grid, time, current)
    width = int(round(PRELOAD_WINDOW / PRELOAD_GRID))
    smooth = np.convolve(sampled, np.ones(width) / width, mode="same")
    steady = smooth[(grid > start + PRELOAD_SPAN - PERIOD) & (grid < start + PRELOAD_SPAN)].mean()
    if not steady > 0:
        raise MeasurementError(f"line current: running level {steady:.3g} A is not positive")
    offsets = np.arange(0.0, PRELOAD_SPAN + PRELOAD_STEP / 2, PRELOAD_STEP)
    taken = np.interp(start + offsets, grid, smooth) * running / steady
    preload = np.clip(running - taken, 0.0, None)
    preload[-1] = 0.0
    points = [(0.0, 0.0), (PRELOAD_RAMP[0], 0.0), (PRELOAD_RAMP[1], running), (LINE_START_LOOP, running)]
    points += [(LINE_START_LOOP + offset, level) for offset, level in zip(offsets[1:], preload[1:])]
    return "pwl(" + " ".join(f"{moment:.6e} {level:.6e}" for moment, level in points) + ")"


def reference_pwl(vdd, cycles, step_cycle, step):
    """Reference pulses of period T, every pulse after step_cycle late by step, and a time between
    the last t0 edge before the step and the first after it.

    The one longer period ends at the falling edge after the step, so the loop's first comparison
    with the step is the one whose t0 edge comes after that edge.
    """
    if not 0 <= step_cycle < cycles - 1:
        raise ValueError(f"step cycle {step_cycle} not inside {cycles} cycles")
    points = [(0.0, 0.0)]
    high = PERIOD / 2 - EDGE
    for cycle in range(cycles):
        rise = FIRST_EDGE + cycle * PERIOD + (step if cycle > step_cycle else 0.0)
        points += [(rise, 0.0), (rise + EDGE, vdd), (rise + EDGE + high, vdd),
                   (rise + 2 * EDGE + high, 0.0)]
    step_time = FIRST_EDGE + (step_cycle + 1) * PERIOD
    stop = FIRST_EDGE + cycles * PERIOD + step
    text = "pwl(" + " ".join(f"{time:.6e} {level:g}" for time, level in points) + ")"
    return text, step_time, stop


def phase_count(time, phases, vdd, start, stop):
    """Falling edges of ph1 to ph12 between start and stop: twelve a period, in order, T/12 apart."""
    edges = []
    for number, wave in enumerate(phases, start=1):
        found = crossings(time, wave, vdd / 2, "fall")
        edges += [(edge, number) for edge in found if start <= edge < stop]
    if not edges:
        return False, 0
    edges.sort()
    numbers = np.array([number for _, number in edges])
    times = np.array([edge for edge, _ in edges])
    in_order = np.all(numbers[1:] == numbers[:-1] % 12 + 1)
    spacing = np.diff(times) / (PERIOD / 12)
    spaced = spacing.size > 0 and np.all((spacing > 0.5) & (spacing < 1.5))
    return bool(in_order and spaced), len(edges)


def phase_intervals(time, phases, vdd, start, stop):
    """Mean of each of the twelve intervals at the fingers over the whole cycles between start and
    stop, s: falling edges of ph1 to ph12, the twelfth from ph12 to the next ph1.

    A cycle runs from one ph1 edge to the next, and every other phase must fall exactly once in it."""
    if len(phases) != 12:
        raise MeasurementError(f"phase intervals: {len(phases)} phases, need 12")
    falls = []
    for wave in phases:
        found = np.asarray(crossings(time, wave, vdd / 2, "fall"))
        falls.append(found[(found >= start) & (found < stop)])
    first = falls[0]
    if first.size < 2:
        raise MeasurementError(f"phase intervals: {first.size} ph1 edges between {start * 1e9:.3f} and "
                               f"{stop * 1e9:.3f} ns, need two for a whole cycle")
    intervals = []
    for begin, end in zip(first[:-1], first[1:]):
        edges = [begin]
        for number, found in enumerate(falls[1:], start=2):
            inside = found[(found >= begin) & (found < end)]
            if inside.size != 1:
                raise MeasurementError(f"phase intervals: ph{number} falls {inside.size} times in the cycle "
                                       f"from {begin * 1e9:.3f} ns")
            edges.append(inside[0])
        edges.append(end)
        intervals.append(np.diff(edges))
    return np.mean(intervals, axis=0)


def interval_error(intervals, period=PERIOD):
    """Worst |interval - T/12| over the twelve intervals, s."""
    intervals = np.asarray(intervals, dtype=float)
    if intervals.shape != (12,) or not np.all(np.isfinite(intervals)):
        raise MeasurementError(f"interval error: need twelve finite intervals, got {intervals}")
    return float(np.max(np.abs(intervals - period / 12)))


# Phase step judgement, as shares of the step. At the step's comparison the loop has not yet acted
# on the step, so the error jumps by the step itself, give or take the regulator's creep after the
# start (a few ps). The regulator carries most of the first correction into the cycle after it, so
# the model leaves up to 13 % of the step four cycles after the step at the three corners, and the
# residual bound adds the same creep to that.
JUMP_TOLERANCE = 0.2
RESIDUAL_LIMIT = 0.3
STATIC_CYCLES = 3  # before the step; the first compared cycles still carry the start's recovery


def transistor_figures(time, waves, vdd, step_time, step, delay_slope):
    """Lock held before and after a reference phase step at step_time, and the loop's correction."""
    t0_edges = crossings(time, waves["t0"], vdd / 2, "fall")
    t12_edges = crossings(time, waves["t12"], vdd / 2, "fall")
    pairs = phase_errors(t0_edges, t12_edges)
    before = np.flatnonzero(pairs.time < step_time)[-CYCLES_BEFORE_STEP:]
    after = np.flatnonzero(pairs.time > step_time)[:CYCLES_AFTER_STEP]
    if before.size < CYCLES_BEFORE_STEP or after.size < CYCLES_AFTER_STEP:
        raise MeasurementError(
            f"transistor run: {before.size} cycles compared before the phase step and {after.size} "
            f"after, need {CYCLES_BEFORE_STEP} and {CYCLES_AFTER_STEP}")
    chosen = np.concatenate([before, after])
    cycle = pairs.cycle[chosen]
    if cycle[-1] - cycle[0] != chosen.size - 1:
        raise MeasurementError("transistor run: a t0 edge has no t12 partner")
    error_ps = pairs.error[chosen] * 1e12

    # step response
    # The filter is a capacitor, so vctrl half a period after each t0 edge holds every charge up to
    # that comparison. A late reference edge must lower it, because the line slows as vreg falls.
    static_ps = error_ps[CYCLES_BEFORE_STEP - STATIC_CYCLES:CYCLES_BEFORE_STEP].mean()
    jump_ps = error_ps[CYCLES_BEFORE_STEP] - static_ps
    residual_ps = error_ps[-1] - static_ps
    vctrl_after = np.interp(t0_edges[cycle] + PERIOD / 2, time, waves["vctrl"])
    moved = vctrl_after[CYCLES_BEFORE_STEP] - vctrl_after[CYCLES_BEFORE_STEP - 1]
    wanted_sign = np.sign(step * delay_slope)
    step_ps = step * 1e12
    correction = (np.sign(moved) == wanted_sign
                  and abs(jump_ps + step_ps) < JUMP_TOLERANCE * step_ps
                  and abs(residual_ps) < RESIDUAL_LIMIT * step_ps)

    # lockok latches each comparison's window at a reference edge, so the run's first comparison
    # has none before it to show.
    lockok_at = np.interp(t0_edges[cycle[1:]], time, waves["lockok"])
    count_right, phase_edges = phase_count(
        time, [waves[f"ph{number}"] for number in range(1, 13)], vdd,
        t0_edges[cycle[0]], t0_edges[cycle[-1]])
    # The step moves the error by 50 ps and the correction overshoots the static error by up to
    # half that, so only the cycles before the step are held to 25 ps. lockok must stay high in all.
    held = bool(np.all(np.abs(error_ps[:CYCLES_BEFORE_STEP]) <= ERROR_LIMIT_PS)
                and np.all(lockok_at > vdd / 2))
    return {
        "held": held,
        "count_right": count_right,
        "correction_right": bool(correction),
        "first_error_ps": error_ps[0],
        "static_ps": static_ps,
        "step_jump_ps": jump_ps,
        "step_residual_ps": residual_ps,
        "step_vctrl_mv": moved * 1e3,
        "phase_edges": phase_edges,
        "errors_ps": error_ps,
        "window_start": t0_edges[cycle[0]],
    }


# MODEL AGREEMENT

STEP_RESPONSE_LINE = re.compile(r"^step_response\b(.*)$", re.MULTILINE)


def model_parameters(blocks, line_gain, shifter):
    return LoopParameters(period=PERIOD, pump_current=blocks.charge_slope, capacitance=blocks.capacitance,
                          line_gain=line_gain, regulator=blocks.regulator, delay=shifter + blocks.centroid)


def model_step_response(params, step):
    """The model's error over the compared cycles, every reference edge from the sixth on late by step."""
    cycles = CYCLES_BEFORE_STEP + CYCLES_AFTER_STEP
    reference = np.where(np.arange(cycles) >= CYCLES_BEFORE_STEP, step, 0.0)
    return model_simulate(params, cycles, reference=reference).error


def _sequence(name, values):
    try:
        values = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise MeasurementError(f"step response: {name} sequence is not numbers") from None
    cycles = CYCLES_BEFORE_STEP + CYCLES_AFTER_STEP
    if values.shape != (cycles,):
        raise MeasurementError(f"step response: {name} sequence has shape {values.shape}, need {cycles} cycles")
    if not np.all(np.isfinite(values)):
        raise MeasurementError(f"step response: nan or inf in the {name} sequence")
    return values


def step_agreement(errors_ps, model_ps, step_ps=PHASE_STEP * 1e12):
    """(model_error_pct, the transistor's response about its static error).

    The transistor's response is its error less the mean of the three cycles before the step, and
    the figure is the largest difference from the model over the step's comparison and the four
    after it, in percent of the step.
    """
    errors_ps = _sequence("transistor", errors_ps)
    model_ps = _sequence("model", model_ps)
    response_ps = errors_ps - errors_ps[CYCLES_BEFORE_STEP - STATIC_CYCLES:CYCLES_BEFORE_STEP].mean()
    difference = response_ps[CYCLES_BEFORE_STEP:] - model_ps[CYCLES_BEFORE_STEP:]
    return 100 * float(np.max(np.abs(difference))) / step_ps, response_ps


def print_step_response(response_ps, model_ps, out=None):
    out = out or sys.stderr
    out.write("step_response cycle transistor_ps model_ps (from the step's comparison, about the static error)\n")
    for index, (measured, modelled) in enumerate(zip(response_ps, model_ps)):
        out.write(f"step_response {index - CYCLES_BEFORE_STEP} {measured:.3f} {modelled:.3f}\n")


def read_step_response(text, source="loop log"):
    """(cycles, transistor, model) from the step_response lines of a loop bench log, ps."""
    rows = []
    for found in STEP_RESPONSE_LINE.finditer(text):
        words = found.group(1).split()
        if words[:1] == ["cycle"]:
            continue
        if len(words) != 3:
            raise MeasurementError(f"{source}: step_response line '{found.group(0).strip()}' needs three values")
        try:
            rows.append((int(words[0]), float(words[1]), float(words[2])))
        except ValueError:
            raise MeasurementError(f"{source}: not a number in '{found.group(0).strip()}'") from None
    if not rows:
        raise MeasurementError(f"{source}: no step_response lines")
    cycles = np.array([row[0] for row in rows])
    expected = np.arange(-CYCLES_BEFORE_STEP, CYCLES_AFTER_STEP)
    if cycles.shape != expected.shape or np.any(cycles != expected):
        raise MeasurementError(f"{source}: step_response cycles {list(cycles)}, need {list(expected)}")
    return cycles, _sequence("transistor", [row[1] for row in rows]), _sequence("model", [row[2] for row in rows])


# BENCH

def run(setting):
    vdd = setting["vdd"]
    band, vctrl_start = preset(vdd)
    figures = {}

    # fit
    fit_parameters = {"tref": PERIOD, "band_code": band}
    for number, offset in enumerate(FIT_OFFSETS, start=1):
        fit_parameters[f"vfit{number}"] = round(vctrl_start + offset, 6)
    folder, text = simulate("fit", os.path.join(setting["root"], "benches", "loop_fit.sp"),
                            fit_parameters, setting)
    _, delay, vreg, current = parse_fit(text)
    fit = fit_line(vreg, delay, current)
    shifter = parse_shifter(text)
    start_time, start_current = read_wrdata(os.path.join(folder, "linecurrent.dat"), ["current"])
    figures["fit_gain_per_v"] = -fit["lnd1"]
    behavioural, spread_ps = trim_behavioural(fit, float(np.max(vreg)), setting)
    figures["settle_line_spread_ps"] = spread_ps
    figures["cpu_fit_s"] = read_cpu_seconds(os.path.join(folder, "run.log"))

    # settling run
    settle_parameters = {"tref": PERIOD, "cycles_run": SETTLE_CYCLES, "vctrl_start": vctrl_start,
                         "band_code": band, "pump_code": PUMP_CODES[band]}
    settle_parameters.update({name: float(value) for name, value in behavioural.items()})
    folder, _ = simulate("settle", os.path.join(setting["root"], "benches", "loop_settle.sp"),
                         settle_parameters, setting)
    settled = loop_post.measure(folder, {"SIGNOFF_VDD": str(vdd)})
    time, waves = read_wrdata(os.path.join(folder, "loop.dat"), ["t0", "t12", "lockok"])
    t0_edges = crossings(time, waves["t0"], vdd / 2, "fall")
    time, levels = read_wrdata(os.path.join(folder, "levels.dat"), ["vctrl", "vreg"])
    vctrl_settled = float(np.mean(np.interp(t0_edges[-8:], time, levels["vctrl"])))
    vreg_settled = float(np.mean(np.interp(t0_edges[-8:], time, levels["vreg"])))
    line_current = fit["iload0"] + fit["iload1"] * (vreg_settled - fit["vmid"])
    figures["settle_locked"] = settled["locked"]
    figures["settle_error_ps"] = settled["mean_error_ps"]
    figures["settle_drift_ps_per_10"] = settled["drift_ps_per_10"]
    figures["settle_vctrl_v"] = vctrl_settled
    figures["cpu_settle_s"] = settled["cpu_s"]

    # model at the lock point
    # The line's gain is the fit's, and its load the fitted running current; the pump, PFD and
    # regulator come from the model bench's decks at the settled vctrl.
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    blocks = blocks_at_point(os.path.join(setting["dir"], "model"), setting["header"], setting["netlist"],
                             vdd, PUMP_CODES[band], vctrl_settled, vreg_settled, line_current, fit["iload1"],
                             band)
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    params = model_parameters(blocks, -fit["lnd1"], shifter)
    model_ps = model_step_response(params, PHASE_STEP) * 1e12
    figures["model_gain"] = params.loop_gain
    figures["model_k"] = blocks.regulator.gain
    figures["model_tau_ps"] = params.delay * 1e12
    figures["model_regulator_fit_pct"] = 100 * blocks.fit_error
    figures["cpu_model_s"] = used.ru_utime + used.ru_stime - children.ru_utime - children.ru_stime
    print(f"model at the lock point: vctrl {vctrl_settled:.4f} V, vreg {vreg_settled:.4f} V, code {PUMP_CODES[band]}, "
          f"pump {blocks.pump_current * 1e6:.2f} uA, charge slope {blocks.charge_slope * 1e6:.2f} uA, "
          f"C {blocks.capacitance * 1e12:.3f} pF, s {-fit['lnd1']:.3f} /V, k {blocks.regulator.gain:.4f}, "
          f"shifter {shifter * 1e12:.1f} ps, PFD {blocks.centroid * 1e12:.1f} ps, G {params.loop_gain:.4f}, "
          f"regulator poles (MHz) "
          + ", ".join(f"{pole.real / 2e6 / np.pi:.1f}{pole.imag / 2e6 / np.pi:+.1f}j"
                      for pole in blocks.regulator.poles), file=sys.stderr)

    # transistor run
    # Gate is clocked in at the falling edge of reference pulse IDLE_CYCLES + 1, so the pulse after
    # it is the first through the line, and its t0 edge has no t12 partner.
    step_cycle = CYCLES_BEFORE_STEP + IDLE_CYCLES + 2
    reference, step_time, stop = reference_pwl(vdd, step_cycle + CYCLES_AFTER_STEP + 1, step_cycle,
                                               PHASE_STEP)
    transistor_parameters = {"tref": PERIOD, "band_code": band, "pump_code": PUMP_CODES[band],
                             "vctrl_start": round(vctrl_settled, 6),
                             "start_at": START_AT, "gate_at": GATE_AT, "tstop": stop}
    preload = preload_pwl(start_time, start_current["current"], line_current)
    folder, _ = simulate("transistor", os.path.join(setting["root"], "benches", "loop.sp"),
                         transistor_parameters, setting,
                         [f"vref refsrc 0 {reference}", f"ipreload xtop.vreg 0 {preload}"])
    names = ["t0", "t12", "lockok", "vctrl", "vreg"] + [f"ph{number}" for number in range(1, 13)]
    time, waves = read_wrdata(os.path.join(folder, "loop.dat"), names)
    delay_slope = fit["lnd1"]
    held = transistor_figures(time, waves, vdd, step_time, PHASE_STEP, delay_slope)
    figures["cpu_transistor_s"] = read_cpu_seconds(os.path.join(folder, "run.log"))
    # Trims sit at midcode and the devices carry no mismatch, so the intervals show the path's own skew.
    intervals = phase_intervals(time, [waves[f"ph{number}"] for number in range(1, 13)], vdd,
                                held["window_start"], step_time)
    print("intervals_ps " + " ".join(f"{interval * 1e12:.2f}" for interval in intervals), file=sys.stderr)
    figures["nominal_interval_error_ps"] = interval_error(intervals) * 1e12
    agreement_pct, response_ps = step_agreement(held["errors_ps"], model_ps)
    print_step_response(response_ps, model_ps)

    # Lock and its static error come from the settling run, which holds 32 settled cycles; the
    # transistor run starts with vreg still creeping by about 1 mV after the preload, so its first
    # cycles show the regulator's recovery as well as the static error.
    locked = bool(settled["locked"] and held["count_right"] and held["correction_right"])
    figures["locked"] = int(locked)
    figures["static_phase_error_ps"] = abs(settled["mean_error_ps"]) if locked else UNLOCKED_ERROR_PS
    figures["transistor_error_ps"] = held["static_ps"]
    figures["first_error_ps"] = held["first_error_ps"]
    figures["held"] = int(held["held"])
    figures["count_right"] = int(held["count_right"])
    figures["correction_right"] = int(held["correction_right"])
    figures["step_jump_ps"] = held["step_jump_ps"]
    figures["step_residual_ps"] = held["step_residual_ps"]
    figures["step_vctrl_mv"] = held["step_vctrl_mv"]
    figures["model_error_pct"] = agreement_pct
    figures["cpu_s"] = (figures["cpu_fit_s"] + figures["cpu_settle_s"] + figures["cpu_model_s"]
                        + figures["cpu_transistor_s"])
    return figures


def main(environment):
    try:
        figures = run(setting_from(environment))
    except (MeasurementError, ModelError) as error:
        print(f"loop: {error}", file=sys.stderr)
        return 1
    loop_post.print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main(os.environ))
