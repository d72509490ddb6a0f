import csv
import math
import os
import resource
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from retsa import jitter
from retsa.edges import MeasurementError, crossings, read_wrdata
from retsa.lock_time import report as report_lock_time, worst_lock_time
from retsa.logic_sim import LogicSimError
from retsa.model import (DelayCurve, DllParameters, LineBands, LoopParameters, ModelError, Regulator, bandwidth,
                         is_stable, phase_margin)
from retsa.periods import PERIOD_MAX, PERIOD_MIN, model_lock_periods
from retsa.spice import compose_deck, run_ngspice

DECKS = Path(__file__).resolve().parents[1] / "benches" / "model"

BAND_MARGIN = 0.01  # the line deck measures bands whose use lies this share outside the range

BANDS = 8
CODES = 8
STAGES_PER_PERIOD = 2 * 16 / 12  # two edges a period through sixteen stages, charge read over twelve

# Pump code per band, 0 fastest. Chosen from the three corners' runs by --choose-codes.
PUMP_CODES = (3, 2, 2, 2, 2, 2, 1, 0)
TARGET_BANDWIDTH = 5e6

PFD_ERROR = 25e-12
PFD_CODES = (0, 7)
PFD_WINDOW = (-1e-9, 3.3e-9)  # around each t0 edge
NODE_FREQUENCY = 3e6
REGULATOR_TOLERANCE = 0.01  # of the DC gain
REGULATOR_MAX_POLES = 5
DROPOUT = 10e-3  # vreg short of its lock value, at the lock vctrl and the line's load, V


def _records(text, tag, fields, source):
    """Rows of numbers from the log lines that start with tag."""
    rows = []
    for number, line in enumerate(text.splitlines(), start=1):
        words = line.split()
        if not words or words[0] != tag:
            continue
        if len(words) != fields + 1:
            raise MeasurementError(f"{source}:{number}: {tag} line has {len(words) - 1} values, expected {fields}")
        try:
            values = [float(word) for word in words[1:]]
        except ValueError:
            raise MeasurementError(f"{source}:{number}: not a number in '{line.strip()}'") from None
        if not all(math.isfinite(value) for value in values):
            raise MeasurementError(f"{source}:{number}: nan or inf in '{line.strip()}'")
        rows.append(values)
    return rows


def _index(value, count, what, source):
    if value != int(value) or not 0 <= value < count:
        raise MeasurementError(f"{source}: {what} {value:g} is not an integer from 0 to {count - 1}")
    return int(value)


# LINE

@dataclass(frozen=True)
class LinePoint:
    vctrl: float
    vreg: float
    delay: float  # tap0 to tap12 through the shifters, s; inf when tap12 did not fall in time
    charge: float  # drawn from vreg while the edge crossed the twelve stages, C
    shifter: float  # tap0 to its shifter's output, s


@dataclass(frozen=True)
class LineData:
    vtop: float
    vbot: float
    supply: float
    points: dict  # (band, level) -> LinePoint; level 0 vtop, 1 middle, 2 vbot

    def shortest(self, band):
        point = self.points.get((band, 0))
        return None if point is None else point.delay

    def longest(self, band):
        point = self.points.get((band, 2))
        return None if point is None else point.delay


def parse_line_log(text, source="line log"):
    levels = _records(text, "LEVELS", 3, source)
    if len(levels) != 1:
        raise MeasurementError(f"{source}: expected one LEVELS line, found {len(levels)}")
    vtop, vbot, supply = levels[0]
    if not 0 < vbot < vtop < supply:
        raise MeasurementError(f"{source}: levels vtop {vtop:g} V, vbot {vbot:g} V, supply {supply:g} V out of order")

    points = {}
    for band, level, vctrl, vreg, delay, charge, shifter in _records(text, "POINT", 7, source):
        key = (_index(band, BANDS, "band", source), _index(level, 3, "level", source))
        if key in points:
            raise MeasurementError(f"{source}: band {key[0]} level {key[1]} measured twice")
        if delay == -1:
            points[key] = LinePoint(vctrl, math.nan, math.inf, math.nan, math.nan)
            continue
        if not (delay > 0 and charge > 0 and shifter > 0 and 0 < vreg < supply):
            raise MeasurementError(
                f"{source}: band {key[0]} level {key[1]} has delay {delay:g} s, charge {charge:g} C, "
                f"shifter {shifter:g} s and vreg {vreg:g} V; each must be positive, vreg below the supply")
        points[key] = LinePoint(vctrl, vreg, delay, charge, shifter)
    if not any(level == 0 for _, level in points):
        raise MeasurementError(f"{source}: no POINT lines at vtop")
    return LineData(vtop, vbot, supply, points)


@dataclass(frozen=True)
class LockPoint:
    label: str
    period: float
    band: int
    vreg: float
    vctrl: float
    line_gain: float  # s, 1/V
    load_current: float  # the line's average current from vreg, A
    load_conductance: float  # its slope against vreg, S
    shifter: float  # tap0 to t0, s


class BandCurve:
    """ln(delay), vctrl, charge and shifter delay against vreg, each a parabola through three levels."""

    def __init__(self, line, band):
        points = [line.points.get((band, level)) for level in range(3)]
        if any(point is None or not math.isfinite(point.delay) for point in points):
            raise MeasurementError(f"band {band} lacks a delay at one of its three levels")
        self.band = band
        vreg = np.array([point.vreg for point in points])
        if not np.all(np.diff(vreg) < 0):
            raise MeasurementError(f"band {band}: vreg {vreg} does not fall from vtop to vbot")
        self.vreg_range = (vreg[-1], vreg[0])
        self.log_delay = np.polyfit(vreg, np.log([point.delay for point in points]), 2)
        self.vctrl = np.polyfit(vreg, [point.vctrl for point in points], 2)
        self.charge = np.polyfit(vreg, [point.charge for point in points], 2)
        self.shifter = np.polyfit(vreg, [point.shifter for point in points], 2)

    def lock(self, label, period):
        low, high = self.vreg_range
        coefficients = self.log_delay - np.array([0, 0, math.log(period)])
        roots = [root.real for root in np.roots(coefficients) if abs(root.imag) < 1e-12]
        inside = [root for root in roots if low - 1e-9 <= root <= high + 1e-9]
        if len(inside) != 1:
            raise MeasurementError(f"band {self.band}: no single vreg in {low:.4f} to {high:.4f} V "
                                   f"gives a delay of {period * 1e9:.4f} ns")
        vreg = inside[0]
        line_gain = -np.polyval(np.polyder(self.log_delay), vreg)
        if not line_gain > 0:
            raise MeasurementError(f"band {self.band}: delay does not fall with vreg at {vreg:.4f} V")
        return LockPoint(
            label=label, period=period, band=self.band, vreg=vreg,
            vctrl=float(np.polyval(self.vctrl, vreg)),
            line_gain=float(line_gain),
            load_current=STAGES_PER_PERIOD * float(np.polyval(self.charge, vreg)) / period,
            load_conductance=STAGES_PER_PERIOD * float(np.polyval(np.polyder(self.charge), vreg)) / period,
            shifter=float(np.polyval(self.shifter, vreg)))


def choose_band(period, line):
    """The band the sequencer locks in at this period.

    b* is the slowest band whose shortest delay (at vtop) is below the period. The loop locks in
    b* - 1 where that band's longest delay (at vbot) reaches the period, else in b*.
    """
    search = None
    for band in range(BANDS - 1, -1, -1):
        shortest = line.shortest(band)
        if shortest is None:
            raise MeasurementError(f"band {band} was not measured at vtop, but the search for "
                                   f"{period * 1e9:.4f} ns reaches it")
        if shortest < period:
            search = band
            break
    if search is None:
        raise MeasurementError(f"no band is faster than {period * 1e9:.4f} ns at vtop")
    if search == 0:
        return 0
    longest = line.longest(search - 1)
    if longest is None:
        raise MeasurementError(f"band {search - 1} was not measured at vbot, but locks at {period * 1e9:.4f} ns")
    return search - 1 if longest >= period else search


def lock_points(line):
    curves = {}
    points = []
    for label, period in model_lock_periods(line):
        band = choose_band(period, line)
        if band not in curves:
            curves[band] = BandCurve(line, band)
        points.append(curves[band].lock(label, period))
    return points


# PUMP AND CONTROL NODE

@dataclass(frozen=True)
class PumpData:
    levels: np.ndarray
    up: np.ndarray  # [code, level], A
    down: np.ndarray  # [code, level], A

    def current(self, code, vctrl):
        """Mean of up and down at vctrl, linear between the measured levels and flat beyond."""
        up = np.interp(vctrl, self.levels, self.up[code])
        down = np.interp(vctrl, self.levels, self.down[code])
        return 0.5 * (up + down)


def parse_pump_log(text, source="pump log"):
    table = {}
    for code, state, level, current in _records(text, "PUMP", 4, source):
        key = (_index(code, CODES, "code", source), _index(state, 3, "state", source), level)
        if key in table:
            raise MeasurementError(f"{source}: code {key[0]} state {key[1]} at {level:g} V measured twice")
        table[key] = current
    levels = sorted({level for _, _, level in table})
    if not levels:
        raise MeasurementError(f"{source}: no PUMP lines")
    up = np.empty((CODES, len(levels)))
    down = np.empty((CODES, len(levels)))
    for index, level in enumerate(levels):
        idle = table.get((4, 0, level))
        if idle is None:
            raise MeasurementError(f"{source}: no idle current at {level:g} V")
        for code in range(CODES):
            if (code, 1, level) not in table or (code, 2, level) not in table:
                raise MeasurementError(f"{source}: code {code} lacks its up or down current at {level:g} V")
            up[code, index] = table[(code, 1, level)] - idle
            down[code, index] = idle - table[(code, 2, level)]
    if not (np.all(up > 0) and np.all(down > 0)):
        raise MeasurementError(f"{source}: an up or down current is not positive (up {up.min():g} A, "
                               f"down {down.min():g} A at the least)")
    return PumpData(np.array(levels), up, down)


def read_columns(path, columns):
    try:
        table = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasurementError(f"cannot read {path}: {error}") from None
    if table.shape[0] == 0 or table.shape[1] != columns:
        raise MeasurementError(f"{path}: {table.shape[1] if table.size else 0} columns, expected {columns}")
    if not np.all(np.isfinite(table)):
        raise MeasurementError(f"{path}: nan or inf in the data")
    return table


def node_capacitance(path):
    """(control node, filter alone) capacitance, F, at the frequency nearest NODE_FREQUENCY."""
    table = read_columns(path, 5)
    row = table[np.argmin(np.abs(np.log(table[:, 0] / NODE_FREQUENCY)))]
    omega = 2 * math.pi * row[0]
    node, alone = -row[2] / omega, -row[4] / omega
    if not (node > 0 and alone > 0):
        raise MeasurementError(f"{path}: capacitance {node:g} F at the node and {alone:g} F alone")
    return node, alone


# REGULATOR

def split_sweeps(table, count, source):
    """Split appended AC sweeps where the frequency starts again."""
    starts = np.concatenate([[0], np.flatnonzero(np.diff(table[:, 0]) <= 0) + 1])
    if starts.size != count:
        raise MeasurementError(f"{source}: {starts.size} sweeps, expected {count}")
    return np.split(table, starts[1:])


def regulator_operating(text, bands, source):
    """vreg at the regulator deck's operating point of each lock point, each OPERATING line checked
    against its point's index and band."""
    rows = _records(text, "OPERATING", 4, source)
    if len(rows) != len(bands):
        raise MeasurementError(f"{source}: {len(rows)} OPERATING lines for {len(bands)} points")
    for index, (row, band) in enumerate(zip(rows, bands)):
        if row[0] != index or row[1] != band:
            raise MeasurementError(f"{source}: OPERATING line {index + 1} is point {row[0]:g} in band {row[1]:g}, "
                                   f"expected point {index} in band {band}")
    return [row[3] for row in rows]


def fit_regulator(frequency, response, tolerance=REGULATOR_TOLERANCE, max_poles=REGULATOR_MAX_POLES):
    """Fit H(s) = N(s)/D(s), with one zero fewer than poles, by Sanathanan-Koerner iteration.

    The fewest poles whose largest error, as a share of the DC gain, is within tolerance and whose
    poles lie in the left half plane are returned as (Regulator, error).
    """
    frequency = np.asarray(frequency, dtype=float)
    response = np.asarray(response, dtype=complex)
    if frequency.ndim != 1 or frequency.shape != response.shape or frequency.size < 10:
        raise MeasurementError("regulator response needs at least ten frequencies")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(response)) and np.all(np.diff(frequency) > 0)):
        raise MeasurementError("regulator response holds nan, inf or frequencies out of order")
    scale = 2 * math.pi * 1e8
    s = 2j * math.pi * frequency / scale
    reference = abs(response[0])
    best = None
    for poles in range(1, max_poles + 1):
        zeros = poles - 1
        denominator = np.ones_like(s)
        for _ in range(40):
            weight = 1 / np.abs(denominator)
            columns = [s ** power for power in range(zeros + 1)] + [-response * s ** power for power in range(1, poles + 1)]
            matrix = np.column_stack(columns) * weight[:, None]
            target = response * weight
            solution = np.linalg.lstsq(np.vstack([matrix.real, matrix.imag]),
                                       np.concatenate([target.real, target.imag]), rcond=None)[0]
            numerator = solution[:zeros + 1]
            den = np.concatenate([[1.0], solution[zeros + 1:]])
            denominator = np.polyval(den[::-1], s)
        model = np.polyval(numerator[::-1], s) / denominator
        error = float(np.max(np.abs(model - response)) / reference)
        pole_values = np.roots(den[::-1]) * scale
        zero_values = np.roots(numerator[::-1]) * scale if zeros else np.array([])
        if numerator[0] <= 0 or not np.all(pole_values.real < 0):
            continue
        if best is None or error < best[3]:
            best = (numerator[0], pole_values, zero_values, error)
        if error <= tolerance:
            break
    if best is None or best[3] > tolerance:
        found = "no stable fit" if best is None else f"an error of {100 * best[3]:.2f} % at best"
        raise MeasurementError(f"regulator response: {found} with up to {max_poles} poles")
    gain, pole_values, zero_values, error = best
    try:
        return Regulator(float(gain), tuple(pole_values), tuple(zero_values)), error
    except ModelError as failure:
        raise MeasurementError(f"regulator fit: {failure}") from None


# PFD AND PUMP

@dataclass(frozen=True)
class PfdData:
    currents: tuple  # pump current of each run, A
    slopes: tuple  # charge per unit of phase error, A
    centroids: tuple  # t0 edge to the charge's centroid, s

    def at(self, current):
        """(charge per unit of error, centroid), linear in the pump current between the runs."""
        low, high = self.currents
        share = (current - low) / (high - low)
        slope = self.slopes[0] + share * (self.slopes[1] - self.slopes[0])
        centroid = self.centroids[0] + share * (self.centroids[1] - self.centroids[0])
        return slope, centroid


def pfd_charge(path, supply, error=PFD_ERROR):
    """(charge per unit of error, centroid) from a run with the error late, then early, after t0."""
    time, waves = read_wrdata(path, ["t0", "current"])
    edges = crossings(time, waves["t0"], supply / 2, "fall")
    if edges.size != 3:
        raise MeasurementError(f"{path}: {edges.size} falling t0 edges, expected 3")
    offset = np.linspace(*PFD_WINDOW, 4301)
    if edges[2] + offset[-1] > time[-1]:
        raise MeasurementError(f"{path}: run ends {time[-1]:.4g} s, before the last window")
    late = np.interp(edges[1] + offset, time, waves["current"])
    early = np.interp(edges[2] + offset, time, waves["current"])
    difference = late - early
    charge = _integrate(difference, offset)
    if not charge > 0:
        raise MeasurementError(f"{path}: a late t12 edge gives {charge:g} C less than an early one; "
                               f"the pump must raise vctrl for a late edge")
    return charge / (2 * error), _integrate(offset * difference, offset) / charge


def _integrate(values, points):
    return float(np.sum((values[1:] + values[:-1]) * np.diff(points)) / 2)


# MODEL

@dataclass(frozen=True)
class Corner:
    line: LineData
    pump: PumpData
    capacitance: float
    filter_capacitance: float
    pfd: PfdData


@dataclass(frozen=True)
class Result:
    point: LockPoint
    regulator: Regulator
    fit_error: float
    vreg_operating: float
    bandwidth: tuple  # per code, Hz
    margin: tuple  # per code, degrees
    stable: tuple  # per code


def loop_parameters(corner, point, regulator, code):
    current = corner.pump.current(code, point.vctrl)
    slope, centroid = corner.pfd.at(current)
    return LoopParameters(period=point.period, pump_current=slope, capacitance=corner.capacitance,
                          line_gain=point.line_gain, regulator=regulator, delay=point.shifter + centroid)


def evaluate(params):
    """(bandwidth Hz, phase margin degrees, stable). An unstable loop reports half the reference
    frequency as its bandwidth, so that it fails the bandwidth row."""
    stable = is_stable(params)
    try:
        margin = phase_margin(params)[0]
    except ModelError:
        margin = -180.0
    width = bandwidth(params) if stable else 0.5 / params.period
    return width, margin, stable


def dll_parameters(corner, points):
    """The large-signal loop of the logic bench: each band's delay against vctrl as measured, and
    the charge per unit of error of each pump code at the middle of the lock points' vctrl."""
    curves = {}
    for band in range(BANDS):
        measured = [corner.line.points[(band, level)] for level in range(3) if (band, level) in corner.line.points]
        finite = [point for point in measured if math.isfinite(point.delay)]
        if finite:
            curves[band] = DelayCurve(tuple(point.vctrl for point in finite), tuple(point.delay for point in finite))
        elif measured:
            # No edge inside the deck's window at vtop: the band is slower than every period, so a
            # search trial there reads late, as the PFD would. The window's end stands in for its delay.
            curves[band] = DelayCurve((corner.line.vtop,), ((1 + BAND_MARGIN) * PERIOD_MAX,))
    if not curves:
        raise MeasurementError("the line deck measured no band")

    # The line deck stops one band below the band in use at the shortest period, so every band
    # below the fastest measured one is faster still and reads early in a search trial at any
    # period in the range. The fastest measured band's shortest delay stands in as their bound.
    fastest = min(curves)
    for band in range(fastest):
        curves[band] = DelayCurve((corner.line.vtop,), (curves[fastest].at(corner.line.vtop),))
    controls = [point.vctrl for point in points]
    level = 0.5 * (min(controls) + max(controls))
    gains = tuple(corner.pfd.at(corner.pump.current(code, level))[0] for code in range(CODES))
    return DllParameters(LineBands(corner.line.vtop, corner.line.vbot, curves), corner.capacitance, gains)


def best_code(widths):
    """The code whose worst bandwidth lies closest to the target, on a log scale."""
    widths = np.asarray(widths, dtype=float)
    return int(np.argmin(np.max(np.abs(np.log(widths / TARGET_BANDWIDTH)), axis=0)))


# BENCH

def measure(directory, header, netlist):
    directory = Path(directory)

    # line
    text = run_ngspice(compose_deck(DECKS / "line.sp", header, netlist,
                                    scalars={"period_min": PERIOD_MIN, "period_max": PERIOD_MAX,
                                             "margin": BAND_MARGIN}),
                       "line", directory)
    line = parse_line_log(text, str(directory / "line.log"))
    points = lock_points(line)

    # pump and control node
    controls = [point.vctrl for point in points]
    level = 0.5 * (min(controls) + max(controls))
    text = run_ngspice(compose_deck(DECKS / "pump.sp", header, netlist, scalars={"level": level}),
                       "pump", directory)
    pump = parse_pump_log(text, str(directory / "pump.log"))
    capacitance, filter_capacitance = node_capacitance(directory / "node.dat")

    # PFD with the pump at two codes
    run_ngspice(compose_deck(DECKS / "pfd.sp", header, netlist, params={"control": level, "error": PFD_ERROR}),
                "pfd", directory)
    measured = [pfd_charge(directory / f"pfd_code{code}.dat", line.supply) for code in PFD_CODES]
    pfd = PfdData(tuple(pump.current(code, level) for code in PFD_CODES),
                  tuple(slope for slope, _ in measured), tuple(centroid for _, centroid in measured))

    # regulator at each lock point
    (directory / "regulator.dat").unlink(missing_ok=True)
    text = run_ngspice(compose_deck(DECKS / "regulator.sp", header, netlist, vectors={
        "point_band": [point.band for point in points],
        "point_vctrl": controls,
        "point_vreg": [point.vreg for point in points],
        "point_current": [point.load_current for point in points],
        "point_conductance": [point.load_conductance for point in points]}),
        "regulator", directory)
    operating = regulator_operating(text, [point.band for point in points], str(directory / "regulator.log"))
    sweeps = split_sweeps(read_columns(directory / "regulator.dat", 3), len(points), str(directory / "regulator.dat"))

    corner = Corner(line, pump, capacitance, filter_capacitance, pfd)
    results = []
    for point, sweep, vreg_operating in zip(points, sweeps, operating):
        regulator, fit_error = fit_regulator(sweep[:, 0], sweep[:, 1] + 1j * sweep[:, 2])
        figures = [evaluate(loop_parameters(corner, point, regulator, code)) for code in range(CODES)]
        results.append(Result(point, regulator, fit_error, vreg_operating,
                              tuple(width for width, _, _ in figures),
                              tuple(margin for _, margin, _ in figures),
                              tuple(stable for _, _, stable in figures)))
    return corner, results


def report(corner, results, codes=PUMP_CODES, out=sys.stdout, err=sys.stderr):
    figures = {}
    figures["vtop_v"] = corner.line.vtop
    figures["vbot_v"] = corner.line.vbot
    figures["capacitance_pf"] = corner.capacitance * 1e12
    figures["filter_pf"] = corner.filter_capacitance * 1e12
    level = corner.pump.levels[0]
    for code in range(CODES):
        figures[f"icp_code{code}_ua"] = corner.pump.current(code, level) * 1e6
        up, down = corner.pump.up[code, 0], corner.pump.down[code, 0]
        figures[f"icp_mismatch_code{code}_pct"] = 100 * (up - down) / (0.5 * (up + down))
    for code, current, slope, centroid in zip(PFD_CODES, corner.pfd.currents, corner.pfd.slopes, corner.pfd.centroids):
        figures[f"pfd_gain_code{code}"] = slope / current
        figures[f"pfd_delay_code{code}_ps"] = centroid * 1e12
    for band, code in enumerate(codes):
        figures[f"icp_code_band{band}"] = code

    widths, margins, unstable, dropped = [], [], 0, 0
    err.write("point     f (MHz)  band  code   vreg (V)  vctrl (V)  s (1/V)  k      tau (ps)  G      "
              "bw (MHz)  pm (deg)  regulator poles (MHz)\n")
    for result in results:
        point = result.point
        code = codes[point.band]
        width, margin, stable = result.bandwidth[code], result.margin[code], result.stable[code]
        widths.append(width)
        margins.append(margin)
        unstable += not stable
        dropout = point.vreg - result.vreg_operating > DROPOUT
        dropped += dropout
        params = loop_parameters(corner, point, result.regulator, code)
        prefix = f"point_{point.label}"
        figures[f"{prefix}_freq_mhz"] = 1e-6 / point.period
        figures[f"{prefix}_band"] = point.band
        figures[f"{prefix}_code"] = code
        figures[f"{prefix}_bw_mhz"] = width * 1e-6
        figures[f"{prefix}_pm_deg"] = margin
        poles = ", ".join(f"{pole.real / 2e6 / math.pi:.1f}{pole.imag / 2e6 / math.pi:+.1f}j"
                          for pole in result.regulator.poles)
        err.write(f"{point.label:9s} {1e-6 / point.period:8.2f}  {point.band:4d}  {code:4d}   {point.vreg:8.4f}  "
                  f"{point.vctrl:9.4f}  {point.line_gain:7.3f}  {result.regulator.gain:5.3f}  "
                  f"{params.delay * 1e12:8.1f}  {params.loop_gain:5.3f}  {width * 1e-6:8.2f}  {margin:8.1f}  "
                  f"{poles}{'' if stable else '  UNSTABLE'}{'  REGULATOR OUT OF REGULATION' if dropout else ''}\n")

    for band in sorted({result.point.band for result in results}):
        chosen = [result.bandwidth for result in results if result.point.band == band]
        figures[f"best_code_band{band}"] = best_code(chosen)

    figures["bw_min_mhz"] = min(widths) * 1e-6
    figures["bw_max_mhz"] = max(widths) * 1e-6
    figures["pm_min_deg"] = min(margins)
    figures["unstable_points"] = unstable
    figures["dropout_points"] = dropped
    figures["regulator_fit_error_pct"] = 100 * max(result.fit_error for result in results)
    figures["regulator_vreg_offset_mv"] = 1e3 * max(abs(result.vreg_operating - result.point.vreg) for result in results)
    for name, value in figures.items():
        out.write(f"{name} = {value}\n" if isinstance(value, int) else f"{name} = {value:.6g}\n")
    return figures


def write_points(path, corner, results):
    with open(path, "w", newline="") as file:
        writer = csv.writer(file)
        writer.writerow(["point", "period_ns", "band", "vreg_v", "vreg_operating_v", "vctrl_v", "line_gain",
                         "regulator_gain", "load_ua", "shifter_ps"]
                        + [f"bw_mhz_code{code}" for code in range(CODES)]
                        + [f"pm_deg_code{code}" for code in range(CODES)])
        for result in results:
            point = result.point
            writer.writerow([point.label, f"{point.period * 1e9:.6f}", point.band, f"{point.vreg:.6f}",
                             f"{result.vreg_operating:.6f}", f"{point.vctrl:.6f}", f"{point.line_gain:.6f}", f"{result.regulator.gain:.6f}",
                             f"{point.load_current * 1e6:.3f}", f"{point.shifter * 1e12:.2f}"]
                            + [f"{width * 1e-6:.6f}" for width in result.bandwidth]
                            + [f"{margin:.3f}" for margin in result.margin])


def choose_codes(paths):
    """The pump code of each band from the point tables of several runs: the code whose worst
    bandwidth over every run's points in that band lies closest to the target on a log scale.

    A point where the regulator is out of regulation is left out, because no pump code mends it
    and the bench counts it apart (dropout_points)."""
    by_band = {}
    for path in paths:
        try:
            with open(path, newline="") as file:
                rows = list(csv.DictReader(file))
        except OSError as error:
            raise MeasurementError(f"cannot read {path}: {error.strerror}") from None
        if not rows:
            raise MeasurementError(f"{path}: no points")
        for row in rows:
            try:
                band = int(row["band"])
                widths = [float(row[f"bw_mhz_code{code}"]) * 1e6 for code in range(CODES)]
                dropout = float(row["vreg_v"]) - float(row["vreg_operating_v"]) > DROPOUT
            except (KeyError, TypeError, ValueError):
                raise MeasurementError(f"{path}: row {row.get('point')!r} lacks a band, a bandwidth or a vreg") from None
            if not dropout:
                by_band.setdefault(band, []).append(widths)
    codes = []
    for band in range(BANDS):
        codes.append(best_code(by_band[band]) if band in by_band else None)
    return codes


@dataclass(frozen=True)
class PointBlocks:
    pump_current: float  # DC current of the code, A
    charge_slope: float  # charge per unit of phase error, A
    centroid: float  # t0 edge to the charge's centroid, s
    capacitance: float  # control node, F
    regulator: Regulator
    fit_error: float  # share of the regulator's DC gain


def blocks_at_point(directory, header, netlist, supply, code, vctrl, vreg, load_current, load_conductance, band):
    """Pump, control node, PFD and regulator at one lock point, band and pump code, from the pump,
    PFD and regulator decks. The line's gain and shifter delay come from the caller's own line runs."""
    directory = Path(directory)

    # pump and control node
    text = run_ngspice(compose_deck(DECKS / "pump.sp", header, netlist, scalars={"level": vctrl}),
                       "pump", directory)
    pump = parse_pump_log(text, str(directory / "pump.log"))
    capacitance, _ = node_capacitance(directory / "node.dat")

    # PFD with the pump at two codes
    run_ngspice(compose_deck(DECKS / "pfd.sp", header, netlist, params={"control": vctrl, "error": PFD_ERROR}),
                "pfd", directory)
    measured = [pfd_charge(directory / f"pfd_code{code_run}.dat", supply) for code_run in PFD_CODES]
    pfd = PfdData(tuple(pump.current(code_run, vctrl) for code_run in PFD_CODES),
                  tuple(slope for slope, _ in measured), tuple(centroid for _, centroid in measured))
    current = float(pump.current(code, vctrl))
    slope, centroid = pfd.at(current)

    # regulator
    # The deck's vectors need two values, so the one point is given twice and the first sweep read.
    (directory / "regulator.dat").unlink(missing_ok=True)
    text = run_ngspice(compose_deck(DECKS / "regulator.sp", header, netlist, vectors={
        "point_band": [band] * 2, "point_vctrl": [vctrl] * 2, "point_vreg": [vreg] * 2,
        "point_current": [load_current] * 2, "point_conductance": [load_conductance] * 2}),
        "regulator", directory)
    regulator_operating(text, [band] * 2, str(directory / "regulator.log"))
    sweep = split_sweeps(read_columns(directory / "regulator.dat", 3), 2, str(directory / "regulator.dat"))[0]
    regulator, fit_error = fit_regulator(sweep[:, 0], sweep[:, 1] + 1j * sweep[:, 2])
    return PointBlocks(current, float(slope), float(centroid), capacitance, regulator, fit_error)


def main(arguments, environment):
    if arguments[:1] == ["--choose-codes"]:
        if len(arguments) < 2:
            print("model_bench: --choose-codes needs one or more model_points.csv files", file=sys.stderr)
            return 2
        try:
            codes = choose_codes(arguments[1:])
        except MeasurementError as error:
            print(f"model_bench: {error}", file=sys.stderr)
            return 1
        for band, code in enumerate(codes):
            print(f"icp_code_band{band} = {'unused' if code is None else code}")
        return 0
    if arguments:
        print(f"model_bench: unexpected arguments {arguments}", file=sys.stderr)
        return 2

    missing = [name for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST") if not environment.get(name)]
    if missing:
        print(f"model_bench: {', '.join(missing)} not set; run it as the model bench of signoff", file=sys.stderr)
        return 2
    directory = environment["SIGNOFF_DIR"]
    try:
        corner, results = measure(directory, environment["SIGNOFF_HEADER"], environment["SIGNOFF_NETLIST"])
        write_points(Path(directory) / "model_points.csv", corner, results)
        report(corner, results)

        # random jitter at 166.7 MHz, an estimate from kicks and device noise
        chosen = jitter.nominal_result(results)
        code = PUMP_CODES[chosen.point.band]
        params = loop_parameters(corner, chosen.point, chosen.regulator, code)
        jitter.report(jitter.estimate(directory, environment["SIGNOFF_HEADER"], environment["SIGNOFF_NETLIST"],
                                      chosen.point, params, code), sys.stdout, sys.stderr)
    except (MeasurementError, ModelError) as error:
        print(f"model_bench: {error}", file=sys.stderr)
        return 1

    # lock time of the logic's own sequence on this corner's loop
    try:
        worst, label, times = worst_lock_time(dll_parameters(corner, [result.point for result in results]),
                                              Path(directory) / "lock")
    except (LogicSimError, ModelError) as error:
        print(f"model_bench: lock time: {error}", file=sys.stderr)
        return 1
    report_lock_time(worst, label, times)
    usage = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    print(f"cpu_s = {sum(part.ru_utime + part.ru_stime for part in usage):.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:], os.environ))
