import math
import os
import shutil
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from retsa.edges import MeasurementError, crossings, read_wrdata
from retsa.loop_post import read_cpu_seconds
from retsa.spice import bench_main, compose_deck, number, run_ngspice, setting_from

ROOT = Path(__file__).resolve().parents[1]
TESTBENCH = ROOT / "benches" / "startup_tb.sv"

# Controls in the order of the testbench's CONTROLS lines; band and icp are printed bit 2 first
CONTROLS = ("en", "wake", "preset", "gate", "band2", "band1", "band0", "icp2", "icp1", "icp0")

VREG_TOLERANCE = 2e-3  # V
BAND_RAIL_TOLERANCE = 0.02  # share of the final value
LEAD = 0.1e-6  # en low before it rises, s
RUN = 10e-6  # from en's rise, long enough to time the slowest node's settling
TAIL = 1e-6  # at least this much of the run follows the wait
EDGE = 100e-12  # logic output rise and fall
RELTOL = 1e-4  # vreg is judged to 2 mV on about 1.2 V
TIME_STEP = 1e-9
MAX_STEP = 2e-9
EDGE_TOLERANCE = 2e-9  # a control's edge in the deck against the logic's, s

WAVES = ["vreg", "band_rail", "vctrl", "en", "wake", "preset"]


@dataclass(frozen=True)
class PowerUp:
    """The logic's controls from reset release: each control's (time s, level) changes, and the end
    of the power-up wait, all on the testbench's time."""
    changes: dict
    en_rise: float
    wake_fall: float
    wait_end: float


# LOGIC POWER-UP

def parse_powerup(text, source="startup log"):
    """Controls and the end of the wait from the testbench's log.

    en must rise once, wake must rise with it and fall once before the wait ends, and every
    control must stay known; anything else is an error.
    """
    rows = []
    wait_end = None
    for line_number, line in enumerate(text.splitlines(), start=1):
        words = line.split()
        if not words:
            continue
        if words[0] == "CONTROLS":
            if len(words) != 8:
                raise MeasurementError(f"{source}:{line_number}: CONTROLS line has {len(words) - 1} fields, expected 7")
            bits = "".join(words[2:])
            if len(bits) != len(CONTROLS) or set(bits) - {"0", "1"}:
                raise MeasurementError(f"{source}:{line_number}: controls '{' '.join(words[2:])}' are not all 0 or 1")
            rows.append((_picoseconds(words[1], source, line_number), [int(bit) for bit in bits]))
        elif words[0] == "WAIT_END":
            if wait_end is not None:
                raise MeasurementError(f"{source}:{line_number}: a second WAIT_END")
            if len(words) != 3:
                raise MeasurementError(f"{source}:{line_number}: WAIT_END line has {len(words) - 1} fields, expected 2")
            wait_end = _picoseconds(words[1], source, line_number)
    if not rows:
        raise MeasurementError(f"{source}: no CONTROLS line")
    if wait_end is None:
        raise MeasurementError(f"{source}: no WAIT_END line, so the power-up wait never ended")
    times = [time for time, _ in rows]
    if any(later < earlier for earlier, later in zip(times, times[1:])):
        raise MeasurementError(f"{source}: CONTROLS lines out of time order")

    changes = {}
    for index, name in enumerate(CONTROLS):
        levels = []
        for time, bits in rows:
            if not levels or levels[-1][1] != bits[index]:
                levels.append((time, bits[index]))
        changes[name] = levels

    en_rise = _single_rise(changes["en"], "en", source)
    wake_rise = _single_rise(changes["wake"], "wake", source)
    if wake_rise != en_rise:
        raise MeasurementError(f"{source}: wake rose at {wake_rise * 1e9:.3f} ns, en at {en_rise * 1e9:.3f} ns")
    wake_falls = [time for time, level in changes["wake"] if level == 0 and time > wake_rise]
    if len(wake_falls) != 1:
        raise MeasurementError(f"{source}: wake fell {len(wake_falls)} times after it rose, expected once")
    wake_fall = wake_falls[0]
    if not en_rise < wake_fall < wait_end:
        raise MeasurementError(f"{source}: wake fell at {wake_fall * 1e9:.3f} ns, outside en's rise at "
                               f"{en_rise * 1e9:.3f} ns and the wait's end at {wait_end * 1e9:.3f} ns")
    if any(level == 0 and en_rise <= time <= wait_end for time, level in changes["en"]):
        raise MeasurementError(f"{source}: en fell during the power-up wait")
    if level_at(changes["preset"], wait_end) != 1:
        raise MeasurementError(f"{source}: preset is low at the end of the wait")
    return PowerUp(changes, en_rise, wake_fall, wait_end)


def _picoseconds(word, source, line):
    try:
        value = int(word)
    except ValueError:
        raise MeasurementError(f"{source}:{line}: time '{word}' is not a whole number of ps") from None
    if value < 0:
        raise MeasurementError(f"{source}:{line}: negative time {value}")
    return value * 1e-12


def _single_rise(levels, name, source):
    rises = [time for (time, level), previous in zip(levels[1:], levels) if level == 1 and previous[1] == 0]
    if levels[0][1] != 0 or len(rises) != 1:
        raise MeasurementError(f"{source}: {name} must start low and rise once, "
                               f"got start {levels[0][1]} and {len(rises)} rises")
    return rises[0]


def level_at(levels, time):
    """Level of a control at a time, from its (time, level) changes."""
    level = None
    for moment, value in levels:
        if moment > time:
            break
        level = value
    if level is None:
        raise MeasurementError(f"no level before {time * 1e9:.3f} ns")
    return level


def run_logic(work):
    """Power-up of the RTL in Icarus from reset release, on a 200 MHz reference."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise MeasurementError(f"{tool} is not on the PATH")
    listing = ROOT / "rtl" / "files.f"
    names = [line.strip() for line in listing.read_text().splitlines() if line.strip()]
    sources = [str(ROOT / "rtl" / name) for name in names]
    work = Path(work)
    work.mkdir(parents=True, exist_ok=True)
    image = work / "startup_tb.vvp"
    result = subprocess.run(["iverilog", "-g2012", "-o", str(image), "-s", "retsa_startup_tb", *sources,
                             str(TESTBENCH)], capture_output=True, text=True)
    (work / "compile.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or not image.is_file():
        raise MeasurementError(f"iverilog failed (see {work / 'compile.log'})")
    result = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, cwd=work)
    log = work / "logic.log"
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "FINISH" not in result.stdout:
        raise MeasurementError(f"the logic's power-up did not finish (see {log})")
    return parse_powerup(result.stdout, str(log))


# SOURCES

def pwl_sources(powerup, vdd, lead=LEAD, edge=EDGE):
    """One PWL source and 1 kohm a control, on deck time: en rises at lead, and every level after
    the end of the wait is held."""
    shift = lead - powerup.en_rise
    lines = []
    for name in CONTROLS:
        levels = powerup.changes[name]
        start = level_at(levels, powerup.en_rise - 1e-12)
        points = [(0.0, start * vdd)]
        for time, level in levels:
            moment = time + shift
            if time < powerup.en_rise or time > powerup.wait_end:
                continue
            previous = points[-1][1]
            if level * vdd == previous:
                continue
            points.append((moment, previous))
            points.append((moment + edge, level * vdd))
        pairs = " ".join(f"{number(name, moment)} {number(name, value)}" for moment, value in points)
        lines.append(f"v{name} {name}_source 0 pwl({pairs})")
        lines.append(f"r{name} {name}_source {name} 1k")
    return lines


def final_sources(powerup, vdd):
    """The state at the end of the wait as steady sources through the same 1 kohm."""
    lines = []
    for name in CONTROLS:
        level = level_at(powerup.changes[name], powerup.wait_end)
        lines.append(f"v{name} {name}_source 0 {number(name, level * vdd)}")
        lines.append(f"r{name} {name}_source {name} 1k")
    return lines


# FIGURES

def parse_operating_point(text, source="op log"):
    found = [line.split() for line in text.splitlines() if line.split()[:1] == ["OP"]]
    if len(found) != 1:
        raise MeasurementError(f"{source}: {len(found)} OP lines, expected one")
    words = found[0]
    if len(words) != 4:
        raise MeasurementError(f"{source}: OP line has {len(words) - 1} values, expected 3")
    try:
        values = [float(word) for word in words[1:]]
    except ValueError:
        raise MeasurementError(f"{source}: not a number in '{' '.join(words)}'") from None
    if not all(math.isfinite(value) for value in values):
        raise MeasurementError(f"{source}: nan or inf in '{' '.join(words)}'")
    vreg, band_rail, vctrl = values
    if not (0 < vreg and 0 < band_rail):
        raise MeasurementError(f"{source}: vreg {vreg} V and band rail {band_rail} V must be positive")
    return {"vreg": vreg, "band_rail": band_rail, "vctrl": vctrl}


def value_at(time, wave, moment):
    time = np.asarray(time, dtype=float)
    if not time[0] <= moment <= time[-1]:
        raise MeasurementError(f"{moment * 1e9:.3f} ns lies outside the run, {time[0] * 1e9:.3f} to "
                               f"{time[-1] * 1e9:.3f} ns")
    return float(np.interp(moment, time, wave))


def settle_time(time, wave, final, tolerance, start=0.0):
    """Time after which the wave stays within tolerance of final to the end of the run, or None
    when its last point is still outside. The crossing is interpolated between points."""
    time = np.asarray(time, dtype=float)
    wave = np.asarray(wave, dtype=float)
    if time.shape != wave.shape or time.ndim != 1 or time.size < 2:
        raise MeasurementError(f"time and wave must be equal 1-D arrays of two or more points, "
                               f"got {time.shape} and {wave.shape}")
    if not tolerance > 0:
        raise MeasurementError(f"tolerance must be positive, got {tolerance}")
    error = np.abs(wave - final)
    outside = np.flatnonzero(error > tolerance)
    if outside.size == 0:
        return float(start)
    last = outside[-1]
    if last == time.size - 1:
        return None
    # crossing between the last point outside and the next one inside
    before, after = error[last], error[last + 1]
    share = (before - tolerance) / (before - after)
    return max(float(start), float(time[last] + share * (time[last + 1] - time[last])))


def check_controls(time, waves, powerup, vdd, lead=LEAD):
    """The deck's en must rise once and wake rise and fall once, where the logic put them."""
    shift = lead - powerup.en_rise
    expected = {("en", "rise"): [lead], ("en", "fall"): [],
                ("wake", "rise"): [lead], ("wake", "fall"): [powerup.wake_fall + shift],
                ("preset", "fall"): []}
    for (name, edge), moments in expected.items():
        found = crossings(time, waves[name], vdd / 2, edge)
        if len(found) != len(moments) or np.any(np.abs(np.asarray(found) - moments) > EDGE_TOLERANCE):
            raise MeasurementError(f"{name} {edge}s in the deck at {[f'{value * 1e9:.2f}' for value in found]} ns, "
                                   f"expected {[f'{value * 1e9:.2f}' for value in moments]} ns")


def startup_figures(time, waves, operating, powerup, lead=LEAD):
    """Errors at the end of the wait and settling times, all from en's rise."""
    shift = lead - powerup.en_rise
    end = powerup.wait_end + shift
    rail_tolerance = BAND_RAIL_TOLERANCE * operating["band_rail"]
    time = np.asarray(time, dtype=float)
    after = time >= lead
    if not after.any() or time[-1] <= end:
        raise MeasurementError(f"the run ends at {time[-1] * 1e9:.3f} ns, before the wait's end at {end * 1e9:.3f} ns")

    figures = {
        "wait_us": (powerup.wait_end - powerup.en_rise) * 1e6,
        "wake_us": (powerup.wake_fall - powerup.en_rise) * 1e6,
        "vreg_op_v": operating["vreg"],
        "band_rail_op_v": operating["band_rail"],
        "vreg_end_v": value_at(time, waves["vreg"], end),
        "band_rail_end_v": value_at(time, waves["band_rail"], end),
    }
    figures["vreg_error_mv"] = 1e3 * abs(figures["vreg_end_v"] - operating["vreg"])
    figures["band_rail_error_pct"] = 100 * abs(figures["band_rail_end_v"] - operating["band_rail"]) / operating["band_rail"]
    figures["vctrl_error_mv"] = 1e3 * abs(value_at(time, waves["vctrl"], end) - operating["vctrl"])
    for name, tolerance in (("vreg", VREG_TOLERANCE), ("band_rail", rail_tolerance)):
        settled = settle_time(time[after], np.asarray(waves[name])[after], operating[name], tolerance, lead)
        if settled is not None:
            figures[f"{name}_settle_us"] = (settled - lead) * 1e6
    return figures


# BENCH

def simulate(setting, name, lines, scalars):
    folder = os.path.join(setting["dir"], name)
    deck = compose_deck(os.path.join(setting["root"], "benches", "startup.sp"), setting["header"],
                        setting["netlist"], params={"reltol": RELTOL}, scalars=scalars, root=setting["root"],
                        lines=lines)
    return folder, run_ngspice(deck, name, folder, log_name="run.log")


def run(setting):
    vdd = setting["vdd"]
    powerup = run_logic(os.path.join(setting["dir"], "logic"))

    folder, text = simulate(setting, "final", final_sources(powerup, vdd),
                            {"final": 1, "tstep": TIME_STEP, "tstop": TIME_STEP, "tmax": MAX_STEP})
    operating = parse_operating_point(text, os.path.join(folder, "run.log"))
    cpu = read_cpu_seconds(os.path.join(folder, "run.log"))

    stop = LEAD + max(RUN, powerup.wait_end - powerup.en_rise + TAIL)
    folder, _ = simulate(setting, "startup", pwl_sources(powerup, vdd),
                         {"final": 0, "tstep": TIME_STEP, "tstop": stop, "tmax": MAX_STEP})
    time, waves = read_wrdata(os.path.join(folder, "startup.dat"), WAVES)
    check_controls(time, waves, powerup, vdd)
    figures = startup_figures(time, waves, operating, powerup)
    for name in ("vreg", "band_rail"):
        if f"{name}_settle_us" not in figures:
            print(f"startup: {name} is not within its tolerance at the end of the run, "
                  f"{(stop - LEAD) * 1e6:.2f} us after en rose", file=sys.stderr)
    figures["cpu_s"] = cpu + read_cpu_seconds(os.path.join(folder, "run.log"))
    return figures


def main(environment):
    return bench_main("startup", lambda: run(setting_from(environment)))

if __name__ == "__main__":
    sys.exit(main(os.environ))
