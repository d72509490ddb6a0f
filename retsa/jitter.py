import csv
import math
import shutil
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from retsa.edges import MeasurementError, crossings, read_wrdata
from retsa.model import closed_loop
from retsa.spice import compose_deck, run_ngspice

ROOT = Path(__file__).resolve().parents[1]
DECKS = ROOT / "benches" / "model"

BAND = (10e3, 83e6)  # integration band of the rms figure, Hz
NOISE_SWEEP = (10e3, 1e9)  # .noise range of every node and of the pump, Hz; the white level is read at its top
NOISE_POINTS = 10  # per decade
LEAD_STAGES = 2
LOCKED_STAGES = 12
SPECTRUM_POINTS = 400
ALIASES = 60  # images of the reference rate folded into the band
PUMP_START = 1e-9  # first t0 edge of the pump deck

# KICK TRANSIENT
FIRST_KICK = 0  # the first edge already sees the settled stage delay within 1 %
KICK_PERIODS = 5
FIRST_EDGE = 0.3e-9  # the reference's first falling edge
TAIL_PERIODS = 1.45  # an edge reaches ph12 about 1.35 periods after its reference edge
MAXSTEP = 20e-12
KICK_WIDTH = 8e-12  # base of the triangular current pulse
COVERAGE = 0.5  # largest end sample of a swept ISF, as a share of its peak

# RECEIVER PATH
# Nodes from ref_in to ckg on the gated path, in order, with the locked edge's direction at each.
# Every table below, the noise deck's copies and the probes of the kick deck follow this list.
RECEIVER_PATH = (("quiet_refb", "rise"), ("quiet_reft", "fall"), ("ckgb", "rise"), ("ckg", "fall"))
RECEIVER_PORTS = ("ckg",)  # nodes that are ports of refrx rather than inside it

# Waveforms of edges.dat, in order, and the instance path of each
WAVES = {
    "vreg": "vreg", "ref_in": "ref_in",
    **{name: name if name in RECEIVER_PORTS else f"xrx.{name}" for name, _ in RECEIVER_PATH},
    "gate_sync": "xrx.gate_sync",
    "tap1": "tap1", "mid2": "xline.xstage2.mid", "tap2": "tap2", "tap3": "tap3",
    "tap4": "tap4", "mid5": "xline.xstage5.mid", "tap5": "tap5", "tap6": "tap6",
    "tap7": "tap7", "mid8": "xline.xstage8.mid", "tap8": "tap8", "tap9": "tap9",
    "tap10": "tap10", "mid11": "xline.xstage11.mid", "tap11": "tap11", "tap12": "tap12",
    "inb": "xshift.xls12.inb", "inbuf": "xshift.xls12.inbuf", "left": "xshift.xls12.left",
    "right": "xshift.xls12.right",
    "ls12": "ls12", "ramp": "xbuf12.ramp", "drive1": "xbuf12.drive1", "drive2": "xbuf12.drive2",
    "ph12": "ph12",
}

# Direction of each node's crossing for the locked edge, a falling edge at ref_in and tap0
DIRECTION = {
    "ref_in": "fall", **dict(RECEIVER_PATH),
    **{f"tap{stage}": "fall" for stage in range(1, 13)},
    **{f"mid{stage}": "rise" for stage in (2, 5, 8, 11)},
    "inb": "rise", "inbuf": "fall", "left": "fall", "right": "rise", "ls12": "fall",
    "ramp": "rise", "drive1": "fall", "drive2": "rise", "ph12": "fall",
}

# Roles of each block's nodes in the noise deck, and the waveform that gives each. A role is also
# the node's name inside the block, unless it is one of the block's ports in COPY_INSTANCES.
ROLES = {
    "line": {"in": "tap4", "mid": "mid5", "out": "tap5"},
    "receiver": {"in": "ref_in", **{name: name for name, _ in RECEIVER_PATH}, "gate_sync": "gate_sync"},
    "levelshift": {"in": "tap12", "inb": "inb", "inbuf": "inbuf", "left": "left", "right": "right",
                   "out": "ls12"},
    "buffer": {"in": "ls12", "ramp": "ramp", "drive1": "drive1", "drive2": "drive2", "out": "ph12"},
}

# Each copy's instance in the noise deck, and the roles that are its ports (net COPY_ROLE)
COPY_INSTANCES = {
    "line": ("{copy}_in {copy}_out band0 band1 band2 bandb0 bandb1 bandb2 vdda vline vdda 0 delaystage", ("in", "out")),
    "receiver": ("{copy}_in vdda {copy}_ck {copy}_ckg {copy}_refok vline vdda 0 refrx", ("in", *RECEIVER_PORTS)),
    "levelshift": ("{copy}_in {copy}_out vline vdda 0 levelshift", ("in", "out")),
    "buffer": ("{copy}_in 0 0 0 0 0 vdda ib_trim {copy}_out vdda 0 outbuf", ("in", "out")),
}

# Transfer to phase 12 of a delay change at a node: "reference" ahead of tap0, seen by the loop as
# a reference edge; "tracked" between tap0 and t12, inside the span that the PFD measures; "output"
# after t12, unseen by the loop; "control" for an error at the PFD's input, such as the pump's charge.
TRANSFERS = ("reference", "tracked", "output", "control")


@dataclass(frozen=True)
class Node:
    copy: str  # its copy in the noise deck
    block: str
    role: str  # the sensed role in ROLES[block]
    waves: tuple  # kicked instances
    charge: float  # kick charge, C
    swept: bool  # its ISF is swept over the edge; otherwise read near its peak
    count: dict  # nodes of this kind on the phase-12 path, by transfer


LINE_COUNT = {"reference": LEAD_STAGES, "tracked": LOCKED_STAGES}
NODES = (
    Node("line_mid", "line", "mid", ("mid2", "mid5", "mid8", "mid11"), 1e-15, True, LINE_COUNT),
    Node("line_tap", "line", "out", ("tap2", "tap5", "tap8", "tap11"), 1e-15, True, LINE_COUNT),
    *(Node(f"rx_{name}", "receiver", name, (name,), 0.5e-15, False, {"reference": 1}) for name, _ in RECEIVER_PATH),
    Node("ls_inb", "levelshift", "inb", ("inb",), 0.1e-15, False, {"tracked": 1}),
    Node("ls_inbuf", "levelshift", "inbuf", ("inbuf",), 0.1e-15, False, {"tracked": 1}),
    Node("ls_left", "levelshift", "left", ("left",), 0.3e-15, False, {"tracked": 1}),
    Node("ls_right", "levelshift", "right", ("right",), 0.3e-15, False, {"tracked": 1}),
    Node("ls_out", "levelshift", "out", ("ls12",), 0.3e-15, False, {"tracked": 1}),
    Node("buf_ramp", "buffer", "ramp", ("ramp",), 1e-15, False, {"output": 1}),
    Node("buf_drive1", "buffer", "drive1", ("drive1",), 1e-15, False, {"output": 1}),
    Node("buf_drive2", "buffer", "drive2", ("drive2",), 1e-15, False, {"output": 1}),
    Node("buf_out", "buffer", "out", ("ph12",), 1e-15, False, {"output": 1}),
)

# Each slot kicks one node a period and reads the delay across its own window, so that the slots
# share a period without seeing each other's kicks. Line slots alternate between their stage's two
# nodes, in opposite order in neighbouring slots.
SLOTS = (
    ("ref_in", "tap1", tuple((f"rx_{name}", name) for name, _ in RECEIVER_PATH)),
    ("tap1", "tap3", (("line_mid", "mid2"), ("line_tap", "tap2"))),
    ("tap4", "tap6", (("line_tap", "tap5"), ("line_mid", "mid5"))),
    ("tap7", "tap9", (("line_mid", "mid8"), ("line_tap", "tap8"))),
    ("tap10", "tap12", (("line_tap", "tap11"), ("line_mid", "mid11"))),
    ("tap12", "ls12", (("ls_inb", "inb"), ("ls_inbuf", "inbuf"), ("ls_left", "left"), ("ls_right", "right"),
                       ("ls_out", "ls12"))),
    ("ls12", "ph12", (("buf_ramp", "ramp"), ("buf_drive1", "drive1"), ("buf_drive2", "drive2"), ("buf_out", "ph12"))),
)

# Kick offsets from the node's mid-swing crossing, in 20-80 % transition times
SWEPT_OFFSETS = tuple(np.linspace(-1.8, 1.8, 10))
PEAK_OFFSETS = (0.0, -0.5, 0.5)
END_OFFSETS = (-0.3, -0.6)  # a window's own end node, which a kick after its crossing cannot move


# EDGES

def edge_times(time, value, level, direction):
    """Crossings of level in one direction, each refined on the cubic through the four samples around it."""
    shifted = np.asarray(value, dtype=float) - level
    if direction == "rise":
        index = np.flatnonzero((shifted[:-1] < 0) & (shifted[1:] >= 0))
    elif direction == "fall":
        index = np.flatnonzero((shifted[:-1] > 0) & (shifted[1:] <= 0))
    else:
        raise MeasurementError(f"edge direction must be rise or fall, got {direction!r}")
    times = []
    for i in index:
        low, high = max(i - 1, 0), min(i + 3, len(time))
        scale = time[i + 1] - time[i]
        x = (time[low:high] - time[i]) / scale
        coefficients = np.polyfit(x, shifted[low:high], high - low - 1)
        left, right = 0.0, 1.0
        value_left = np.polyval(coefficients, left)
        for _ in range(50):
            middle = 0.5 * (left + right)
            value_middle = np.polyval(coefficients, middle)
            if (value_middle > 0) == (value_left > 0):
                left, value_left = middle, value_middle
            else:
                right = middle
        times.append(time[i] + scale * 0.5 * (left + right))
    return np.array(times)


@dataclass(frozen=True)
class Edges:
    time: np.ndarray
    waves: dict  # name -> samples
    levels: dict  # name -> mid-swing level, V
    crossings: dict  # name -> locked-edge crossing of each period, s


def read_edges(path, periods, period):
    """Waveforms of an edge run and the locked-edge crossing of each node in each period.

    Every node counts its edges from the reference edge that gives ckg its first falling edge.
    """
    time, waves = read_wrdata(path, list(WAVES))
    levels, all_crossings = {}, {}
    late = time >= time[-1] / 2
    for name, direction in DIRECTION.items():
        value = waves[name][late]
        low, high = float(np.min(value)), float(np.max(value))
        if high - low < 0.3:
            raise MeasurementError(f"{path}: {name} swings only {1e3 * (high - low):.0f} mV")
        levels[name] = 0.5 * (low + high)
        all_crossings[name] = edge_times(time, waves[name], levels[name], direction)
    if all_crossings["ckg"].size == 0:
        raise MeasurementError(f"{path}: ckg never falls")
    first = all_crossings["ckg"][0] - period / 2
    crossings = {}
    for name, direction in DIRECTION.items():
        times = all_crossings[name][all_crossings[name] > first]
        if times.size < periods:
            raise MeasurementError(f"{path}: {name} has {times.size} {direction} edges, expected {periods}")
        crossings[name] = times[:periods]
    return Edges(time, waves, levels, crossings)


def transition_time(edges, name, period):
    """20-80 % transition time of the node's locked edge in one period, s."""
    value = edges.waves[name]
    late = edges.time >= edges.time[-1] / 2
    low, high = float(np.min(value[late])), float(np.max(value[late]))
    centre = edges.crossings[name][period]
    times = []
    for share in (0.2, 0.8):
        candidates = edge_times(edges.time, value, low + share * (high - low), DIRECTION[name])
        if candidates.size == 0:
            raise MeasurementError(f"{name} never crosses {100 * share:.0f} % of its swing")
        times.append(candidates[np.argmin(np.abs(candidates - centre))])
    width = abs(times[1] - times[0])
    if not 0 < width < 1e-9:
        raise MeasurementError(f"{name}: 20-80 % transition time {width:g} s")
    return width


def window_delays(edges, start, stop):
    return edges.crossings[stop] - edges.crossings[start]


# KICK SCHEDULE

@dataclass(frozen=True)
class Kick:
    copy: str
    wave: str
    period: int
    offset: float  # from the node's crossing, s
    charge: float  # C
    start: str  # the slot's window
    stop: str


def schedule(edges, reference_period):
    """One kick a slot and period. Line nodes take their offsets in turn from a sweep across the edge,
    the others a few offsets near the crossing."""
    nodes = {node.copy: node for node in NODES}
    used = {copy: 0 for copy in nodes}
    kicks = []
    for period in range(FIRST_KICK, FIRST_KICK + KICK_PERIODS):
        for start, stop, entries in SLOTS:
            copy, wave = entries[(period - FIRST_KICK) % len(entries)]
            node = nodes[copy]
            offsets = SWEPT_OFFSETS if node.swept else END_OFFSETS if wave == stop else PEAK_OFFSETS
            share = offsets[used[copy] % len(offsets)]
            used[copy] += 1
            width = transition_time(edges, wave, reference_period)
            kicks.append(Kick(copy, wave, period, share * width, node.charge, start, stop))
    return kicks


def kick_sources(kicks, edges):
    """Current sources for the kicked run: triangular pulses of each kick's charge into its node."""
    lines = []
    for wave in sorted({kick.wave for kick in kicks}):
        points = ["0 0"]
        for kick in sorted((kick for kick in kicks if kick.wave == wave), key=lambda kick: kick.period):
            centre = edges.crossings[wave][kick.period] + kick.offset
            peak = 2 * kick.charge / KICK_WIDTH
            points += [f"{centre - KICK_WIDTH / 2:.6e} 0", f"{centre:.6e} {peak:.6e}", f"{centre + KICK_WIDTH / 2:.6e} 0"]
        lines.append(f"ikick_{wave} 0 {WAVES[wave]} pwl({' '.join(points)})")
    return lines


def sensitivities(kicks, quiet, kicked):
    """Gamma = (window delay kicked - window delay quiet) / q for each kick, s/C, by node.

    Kicks upstream in the same period move the edge before it reaches a slot, so each kick's offset
    is taken from the node's crossing moved by the shift of its window's start.
    """
    result = {}
    for kick in kicks:
        arrival = kicked.crossings[kick.start][kick.period] - quiet.crossings[kick.start][kick.period]
        shift = (window_delays(kicked, kick.start, kick.stop)[kick.period]
                 - window_delays(quiet, kick.start, kick.stop)[kick.period])
        result.setdefault(kick.copy, []).append((kick.offset - arrival, shift / kick.charge))
    return {copy: np.array(sorted(samples)) for copy, samples in result.items()}


# ISF

def _checked_isf(samples):
    samples = np.asarray(samples, dtype=float)
    if samples.ndim != 2 or samples.shape[1] != 2 or samples.shape[0] < 4:
        raise MeasurementError(f"a swept ISF needs at least four (offset, gamma) samples, got shape {samples.shape}")
    if not np.all(np.isfinite(samples)) or not np.all(np.diff(samples[:, 0]) > 0):
        raise MeasurementError("ISF samples hold nan or inf, or offsets out of order")
    gamma = np.abs(samples[:, 1])
    peak = gamma.max()
    if not peak > 0:
        raise MeasurementError("every ISF sample is zero: the kicks did not move the edge")
    if max(gamma[0], gamma[-1]) > COVERAGE * peak:
        raise MeasurementError(f"ISF sweep ends at {max(gamma[0], gamma[-1]) / peak:.0%} of its peak; "
                               f"it does not cover the edge")
    return samples


def _trapezoid(values, points):
    return float(np.sum((values[1:] + values[:-1]) * np.diff(points)) / 2)


def isf_energy(samples):
    """Integral of Gamma squared over the kick time, trapezoidal over the swept samples, s^3/C^2.

    The sweep must reach past the edge: an end sample above COVERAGE of the peak fails.
    """
    samples = _checked_isf(samples)
    return _trapezoid(samples[:, 1] ** 2, samples[:, 0])


def isf_integral(samples):
    """Integral of Gamma over the kick time, with its sign, s^2/C: the edge's shift per unit of a slow
    current. It is T times the ISF's mean."""
    samples = _checked_isf(samples)
    return _trapezoid(samples[:, 1], samples[:, 0])


def shape_factor(energy, peak, transition):
    """kappa = integral of Gamma^2 / (Gamma_peak^2 t_r), the ISF's width in transition times."""
    return energy / (peak ** 2 * transition)


def peak_energy(peak, transition, kappa):
    """Integral of Gamma^2 for a node read near its peak: kappa Gamma_peak^2 t_r."""
    return kappa * peak ** 2 * transition


def mean_factor(integral, peak, transition):
    """mu = |integral of Gamma| / (Gamma_peak t_r)."""
    return abs(integral) / (peak * transition)


def peak_integral(peak, transition, mu):
    """|Integral of Gamma| for a node read near its peak: mu Gamma_peak t_r."""
    return mu * peak * transition


# NOISE

def edge_variance(current_density, energy):
    """sigma^2 = (S_i / 2) integral of Gamma^2, for a one-sided white current density S_i (A^2/Hz)."""
    if not (current_density >= 0 and energy >= 0):
        raise MeasurementError(f"current density {current_density:g} A^2/Hz and ISF energy {energy:g} "
                               f"must not be negative")
    return 0.5 * current_density * energy


def white_spectrum(variance, period, frequency):
    """One-sided PSD of a white edge-time sequence, 2 sigma^2 T, s^2/Hz, up to 1/(2T)."""
    return np.full(np.shape(frequency), 2 * variance * period)


def white_level(noise_frequency, noise_density):
    """White one-sided PSD of a swept noise density: its square at the top of NOISE_SWEEP."""
    noise_frequency = np.asarray(noise_frequency, dtype=float)
    noise_density = np.asarray(noise_density, dtype=float)
    if noise_frequency.shape != noise_density.shape or noise_frequency.size < 2:
        raise MeasurementError("a noise sweep needs one density for each of at least two frequencies")
    if not (np.all(np.isfinite(noise_density)) and np.all(noise_density > 0) and np.all(np.diff(noise_frequency) > 0)):
        raise MeasurementError("a noise sweep holds frequencies out of order or a density not finite and positive")
    if noise_frequency[0] > NOISE_SWEEP[0] * (1 + 1e-6) or noise_frequency[-1] < NOISE_SWEEP[1] * (1 - 1e-6):
        raise MeasurementError(f"noise sweep spans {noise_frequency[0]:g} to {noise_frequency[-1]:g} Hz, "
                               f"short of {NOISE_SWEEP[0]:g} to {NOISE_SWEEP[1]:g} Hz")
    return float(noise_density[-1] ** 2)


def slow_spectrum(frequency, noise_frequency, noise_density, period, window=0.0, aliases=ALIASES, floor=True):
    """Folded excess of a swept noise over its white level, per unit weight, A^2/Hz:

        sum_k sinc^2(f_k window) (S(f_k) - S_white),  f_k = |f + k/T| inside the sweep

    with S the density squared, interpolated on log scales, and S_white from white_level, or 0 without
    a floor. It is the PSD of the sequence that a slow noise gives when it is sampled once a period
    through a weight that is flat (window 0) or the mean over a window of that length.
    """
    white = white_level(noise_frequency, noise_density) if floor else 0.0
    frequency = np.asarray(frequency, dtype=float)
    log_f, log_s = np.log(noise_frequency), 2 * np.log(noise_density)
    total = np.zeros(frequency.shape)
    for k in range(-aliases, aliases + 1):
        image = np.abs(frequency + k / period)
        inside = (image >= noise_frequency[0]) & (image <= noise_frequency[-1])
        excess = np.zeros(frequency.shape)
        excess[inside] = np.maximum(np.exp(np.interp(np.log(image[inside]), log_f, log_s)) - white, 0)
        total += np.sinc(image * window) ** 2 * excess
    return total


def transfer(kind, params, frequency):
    """|H|^2 to phase 12: 1 - CL for a delay change inside the measured span, 1 + CL (z - 1) ahead of
    tap0 (the loop follows the next reference edge), 1 after t12, and CL for an error at the PFD's
    input."""
    z = np.exp(2j * math.pi * np.asarray(frequency) * params.period)
    if kind == "output":
        return np.ones(z.shape)
    loop = closed_loop(params, z)
    if kind == "tracked":
        return np.abs(1 - loop) ** 2
    if kind == "reference":
        return np.abs(1 + loop * (z - 1)) ** 2
    if kind == "control":
        return np.abs(loop) ** 2
    raise MeasurementError(f"unknown transfer {kind!r}")


def regulator_spectrum(frequency, noise_frequency, noise_psd, params, line_gain, aliases=ALIASES):
    """PSD at phase 12 of vreg noise of one-sided PSD S_v (V^2/Hz), s^2/Hz, summed over its aliases at
    the reference rate:

        S(f) = sum_k |s T (W(f_k T) (1 - CL) + (2/12) W(f_k T 2/12) (1 + CL (z - 1)))|^2 S_v(f_k)

    with f_k = |f + k/T|, W(x) = sin(pi x)/(pi x) the mean over an edge's passage, z = exp(j 2 pi f T).
    """
    noise_frequency = np.asarray(noise_frequency, dtype=float)
    noise_psd = np.asarray(noise_psd, dtype=float)
    frequency = np.asarray(frequency, dtype=float)
    period = params.period
    z = np.exp(2j * math.pi * frequency * period)
    loop = closed_loop(params, z)
    tracked = 1 - loop
    reference = 1 + loop * (z - 1)
    lead = LEAD_STAGES / LOCKED_STAGES
    log_f, log_s = np.log(noise_frequency), np.log(noise_psd)
    total = np.zeros(frequency.shape)
    for k in range(-aliases, aliases + 1):
        image = np.abs(frequency + k / period)
        inside = (image >= noise_frequency[0]) & (image <= noise_frequency[-1])
        density = np.zeros(frequency.shape)
        density[inside] = np.exp(np.interp(np.log(image[inside]), log_f, log_s))
        gain = line_gain * period * (np.sinc(image * period) * tracked
                                     + lead * np.sinc(image * period * lead) * reference)
        total += np.abs(gain) ** 2 * density
    return total


# PUMP

@dataclass(frozen=True)
class PumpNoise:
    on: tuple  # (frequency, density A/sqrt(Hz)) into vctrl with up and down on
    idle: tuple  # the same with both off
    on_time: float  # up and down pulse width at lock, s


def charge_spectrum(frequency, noise, window, period, white=True):
    """One-sided PSD of the charge that a noise current puts on vctrl in a window of each period, C^2/Hz:
    S_white window T for the white level, and window^2 times the folded excess for the rest.

    Without white, the whole sweep is folded through the window and nothing above it is counted,
    which suits a current that rises with frequency, such as the capacitive current of the off switches.
    """
    if not 0 < window <= period:
        raise MeasurementError(f"charge window {window:g} s must lie in (0, {period:g}] s")
    if not white:
        white_level(*noise)
        return window ** 2 * slow_spectrum(frequency, *noise, period, window, floor=False)
    return white_level(*noise) * window * period + window ** 2 * slow_spectrum(frequency, *noise, period, window)


def pump_spectrum(frequency, pump, params):
    """PSD at phase 12 of the pump's noise charge, on for the on-time and idle for the rest of the
    period, referred to the PFD's input by the charge per unit of error and passed through CL, s^2/Hz.
    The idle current rises with frequency through the off switches and has no white floor."""
    period = params.period
    if not 0 < pump.on_time < period / 2:
        raise MeasurementError(f"pump on-time {pump.on_time:g} s must lie between 0 and half a period")
    charge = (charge_spectrum(frequency, pump.on, pump.on_time, period)
              + charge_spectrum(frequency, pump.idle, period - pump.on_time, period, white=False))
    return transfer("control", params, frequency) * charge / params.pump_current ** 2


def pump_on_time(path, period):
    """Mean width of the up and down pulses that follow the last t0 edge of a zero-error run, s."""
    time, waves = read_wrdata(path, ["t0", "up", "dn"])
    level = 0.5 * (np.max(waves["t0"]) + np.min(waves["t0"]))
    edges = crossings(time, waves["t0"], level, "fall")
    if edges.size < 2:
        raise MeasurementError(f"{path}: {edges.size} falling t0 edges, expected at least 2")
    last = edges[-1]
    widths = []
    for name in ("up", "dn"):
        rises = crossings(time, waves[name], level, "rise")
        rises = rises[(rises > last - 0.1 * period) & (rises < last + 0.4 * period)]
        if rises.size != 1:
            raise MeasurementError(f"{path}: {rises.size} {name} pulses after the last t0 edge, expected 1")
        falls = crossings(time, waves[name], level, "fall")
        falls = falls[falls > rises[0]]
        if falls.size == 0:
            raise MeasurementError(f"{path}: the {name} pulse after the last t0 edge does not end")
        widths.append(falls[0] - rises[0])
    if not all(0 < width < period / 2 for width in widths):
        raise MeasurementError(f"{path}: up and down pulses of {widths[0]:g} and {widths[1]:g} s")
    return float(np.mean(widths))


def band_rms(frequency, spectrum, band=BAND):
    """sqrt of the integral of a one-sided PSD over the band, trapezoidal on a log grid."""
    frequency = np.asarray(frequency, dtype=float)
    spectrum = np.asarray(spectrum, dtype=float)
    if frequency.shape != spectrum.shape or frequency.size < 2 or np.any(np.diff(frequency) <= 0):
        raise MeasurementError("spectrum needs rising frequencies and one value each")
    if frequency[0] > band[0] * (1 + 1e-9) or frequency[-1] < band[1] * (1 - 1e-9):
        raise MeasurementError(f"spectrum spans {frequency[0]:g} to {frequency[-1]:g} Hz, short of the band")
    if np.any(spectrum < 0) or not np.all(np.isfinite(spectrum)):
        raise MeasurementError("spectrum holds a negative, nan or inf value")
    inside = (frequency >= band[0] * (1 - 1e-9)) & (frequency <= band[1] * (1 + 1e-9))
    f, s = frequency[inside], spectrum[inside]
    return math.sqrt(_trapezoid(s, f))


# DECKS

def copy_netlist(nodes=NODES):
    """One copy of a block for each node of the noise deck, every role held at its parameter and the
    sensed node's current read through h_COPY, then the loop of .noise sweeps over the copies."""
    lines = []
    for node in nodes:
        template, ports = COPY_INSTANCES[node.block]
        lines.append(f"x{node.copy} {template.format(copy=node.copy)}")
        for role in ROLES[node.block]:
            net = f"{node.copy}_{role}" if role in ports else f"x{node.copy}.{role}"
            source = f"v{node.copy}" if role == node.role else f"v{node.copy}_{role}"
            lines.append(f"{source} {net} 0 {{{node.copy}_{role}}}")
        lines.append(f"h{node.copy} h_{node.copy} 0 v{node.copy} 1")
    lines += [".control", "set wr_singlescale",
              f"foreach copy {' '.join(node.copy for node in nodes)}",
              f"  noise v(h_$copy) vctrl dec {NOISE_POINTS} {NOISE_SWEEP[0]:g} {NOISE_SWEEP[1]:g}",
              "  setplot noise1",
              "  wrdata node_noise_$copy onoise_spectrum",
              "  destroy all",
              "end",
              ".endc"]
    return lines


def edge_probes():
    """The kick deck's transient and the waveforms that read_edges expects, in its order."""
    vectors = " ".join(f"v({path})" for path in WAVES.values())
    return [".control", "tran 5p $&tstop 0 $&maxstep", f"wrdata edges.dat {vectors}", "rusage all", ".endc"]


# PARSING

def read_spectrum(path):
    """(frequency, density) of an ngspice noise file written with wr_singlescale, V/sqrt(Hz) or A/sqrt(Hz)."""
    try:
        table = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasurementError(f"cannot read {path}: {error}") from None
    if table.shape[0] < 10 or table.shape[1] != 2:
        raise MeasurementError(f"{path}: {table.shape[0]} rows of {table.shape[1]} columns, "
                               f"expected at least 10 rows of frequency and density")
    if not (np.all(np.isfinite(table)) and np.all(table > 0) and np.all(np.diff(table[:, 0]) > 0)):
        raise MeasurementError(f"{path}: frequencies out of order, or a density not finite and positive")
    return table[:, 0], table[:, 1]


def read_node_noise(directory, nodes=NODES):
    """Each copy's noise current sweep from its node_noise_COPY file."""
    return {node.copy: read_spectrum(Path(directory) / f"node_noise_{node.copy}") for node in nodes}


# ESTIMATE

@dataclass(frozen=True)
class NodeResult:
    node: Node
    white: float  # white current PSD, A^2/Hz
    low: float  # current PSD at the band's lower edge, A^2/Hz
    transition: float  # s
    peak: float  # largest |Gamma| sampled, s/C
    energy: float  # integral of Gamma^2, s^3/C^2
    integral: float  # |integral of Gamma|, s^2/C
    kicks: int
    variance: float  # white part per edge, s^2
    slow: float  # slow part over BAND before its transfer, rms s


@dataclass(frozen=True)
class Estimate:
    frequency: np.ndarray
    spectra: dict  # source -> PSD at phase 12, s^2/Hz
    rms: dict  # source -> rms over BAND, s
    parts: dict  # (source, "white" or "slow") -> rms over BAND, s
    total: float  # s
    nodes: tuple
    kappa: float
    mu: float
    kicks: int
    on_time: float  # s


def combine(nodes, currents, transitions, gammas, params, line_gain, regulator_noise, pump):
    """Per-node edge noise, white and slow, per-block spectra through the loop, the regulator and the
    pump, and the rms of each source over BAND.

    The white level of a node's current is weighted by the integral of Gamma^2, and its excess over
    that level (flicker) by the square of the integral of Gamma.
    """
    swept = [node for node in nodes if node.swept]
    if not swept:
        raise MeasurementError("no swept node gives the ISF shape factors")
    shapes = {}
    kappas, mus = [], []
    for node in swept:
        samples = gammas.get(node.copy)
        if samples is None:
            raise MeasurementError(f"no kicks at {node.copy}")
        energy, integral = isf_energy(samples), isf_integral(samples)
        peak = float(np.max(np.abs(samples[:, 1])))
        kappas.append(shape_factor(energy, peak, transitions[node.copy]))
        mus.append(mean_factor(integral, peak, transitions[node.copy]))
        shapes[node.copy] = (energy, abs(integral), peak, len(samples))
    kappa, mu = float(np.mean(kappas)), float(np.mean(mus))
    for node in nodes:
        if node.swept:
            continue
        samples = gammas.get(node.copy)
        if samples is None or len(samples) == 0:
            raise MeasurementError(f"no kicks at {node.copy}")
        peak = float(np.max(np.abs(samples[:, 1])))
        shapes[node.copy] = (peak_energy(peak, transitions[node.copy], kappa),
                             peak_integral(peak, transitions[node.copy], mu), peak, len(samples))

    frequency = np.geomspace(BAND[0], BAND[1], SPECTRUM_POINTS)
    transfers = {kind: transfer(kind, params, frequency) for kind in TRANSFERS}
    parts, table = {}, []
    for node in nodes:
        if node.copy not in currents:
            raise MeasurementError(f"no noise current for {node.copy}")
        noise_frequency, noise_density = currents[node.copy]
        energy, integral, peak, count = shapes[node.copy]
        white = white_level(noise_frequency, noise_density)
        variance = edge_variance(white, energy)
        slow = integral ** 2 * slow_spectrum(frequency, noise_frequency, noise_density, params.period)
        low = float(np.exp(np.interp(math.log(BAND[0]), np.log(noise_frequency), 2 * np.log(noise_density))))
        table.append(NodeResult(node, white, low, transitions[node.copy], peak, energy, integral, count, variance,
                                band_rms(frequency, slow)))
        for kind, multiple in node.count.items():
            for part, spectrum in (("white", white_spectrum(variance, params.period, frequency)), ("slow", slow)):
                key = (node.block, part)
                parts[key] = parts.get(key, 0) + multiple * transfers[kind] * spectrum
    noise_frequency, noise_density = regulator_noise
    parts[("regulator", "all")] = regulator_spectrum(frequency, noise_frequency, np.asarray(noise_density) ** 2,
                                                     params, line_gain)
    parts[("pump", "all")] = pump_spectrum(frequency, pump, params)

    spectra = {}
    for (source, _), spectrum in parts.items():
        spectra[source] = spectra.get(source, 0) + spectrum
    rms = {source: band_rms(frequency, spectrum) for source, spectrum in spectra.items()}
    total = math.sqrt(sum(value ** 2 for value in rms.values()))
    return Estimate(frequency, spectra, rms, {key: band_rms(frequency, spectrum) for key, spectrum in parts.items()},
                    total, tuple(table), kappa, mu, sum(shape[3] for shape in shapes.values()), pump.on_time)


def nominal_result(results, label="166p7"):
    """The model bench's result at the nominal 166.7 MHz point."""
    for result in results:
        if result.point.label == label:
            return result
    raise MeasurementError(f"no lock point labelled {label} among {[result.point.label for result in results]}")


def noise_params(point, edges, period):
    """Parameters of the noise deck: the lock point, and each copy's held voltages at the instant its
    own node crosses mid-swing in one period of the quiet run."""
    params = {"control": point.vctrl, "lock_vreg": point.vreg, "current": point.load_current,
              "conductance": point.load_conductance,
              "vreg": float(np.mean(edges.waves["vreg"][edges.time >= edges.time[-1] / 2]))}
    for bit in range(3):
        params[f"bit{bit}"] = (point.band >> bit) & 1
    for node in NODES:
        sensed = ROLES[node.block][node.role]
        instant = edges.crossings[sensed][period]
        for role, wave in ROLES[node.block].items():
            params[f"{node.copy}_{role}"] = float(np.interp(instant, edges.time, edges.waves[wave]))
        params[f"{node.copy}_{node.role}"] = edges.levels[sensed]
    return params


def estimate(directory, header, netlist, point, params, code):
    """Kick runs, noise runs and their combination at one lock point, with the pump at its code."""
    directory = Path(directory)
    period = point.period
    periods = FIRST_KICK + KICK_PERIODS
    scalars = {"tstop": FIRST_EDGE + (periods - 1 + TAIL_PERIODS) * period, "maxstep": MAXSTEP}
    deck_params = {"control": point.vctrl, "period": period}
    for bit in range(3):
        deck_params[f"bit{bit}"] = (point.band >> bit) & 1

    # quiet run
    run_ngspice(compose_deck(DECKS / "noise_kicks.sp", header, netlist, params=deck_params, scalars=scalars,
                             root=ROOT, lines=edge_probes()),
                "noise_quiet", directory)
    shutil.move(directory / "edges.dat", directory / "edges_quiet.dat")
    quiet = read_edges(directory / "edges_quiet.dat", periods, period)
    reference_period = periods - 1

    # kicked run
    kicks = schedule(quiet, reference_period)
    run_ngspice(compose_deck(DECKS / "noise_kicks.sp", header, netlist, params=deck_params, scalars=scalars,
                             root=ROOT, lines=kick_sources(kicks, quiet) + edge_probes()),
                "noise_kicked", directory)
    shutil.move(directory / "edges.dat", directory / "edges_kicked.dat")
    kicked = read_edges(directory / "edges_kicked.dat", periods, period)
    gammas = sensitivities(kicks, quiet, kicked)

    # device noise
    for stale in [*directory.glob("node_noise_*"), directory / "regulator_noise.dat"]:
        stale.unlink(missing_ok=True)
    run_ngspice(compose_deck(DECKS / "noise_devices.sp", header, netlist,
                             params=noise_params(point, quiet, reference_period), lines=copy_netlist()),
                "noise_devices", directory)
    currents = read_node_noise(directory)
    regulator_noise = read_spectrum(directory / "regulator_noise.dat")

    # pump at lock
    for stale in ("pump_noise_on", "pump_noise_idle", "pump_pulses.dat"):
        (directory / stale).unlink(missing_ok=True)
    pump_params = {"control": point.vctrl, "period": period}
    for bit in range(3):
        pump_params[f"code{bit}"] = (code >> bit) & 1
    run_ngspice(compose_deck(DECKS / "noise_pump.sp", header, netlist, params=pump_params,
                             scalars={"tstop": PUMP_START + 2.4 * period, "low": NOISE_SWEEP[0],
                                      "high": NOISE_SWEEP[1], "points": NOISE_POINTS}),
                "noise_pump", directory)
    pump = PumpNoise(read_spectrum(directory / "pump_noise_on"), read_spectrum(directory / "pump_noise_idle"),
                     pump_on_time(directory / "pump_pulses.dat", period))

    transitions = {node.copy: transition_time(quiet, ROLES[node.block][node.role], reference_period)
                   for node in NODES}
    result = combine(NODES, currents, transitions, gammas, params, point.line_gain, regulator_noise, pump)
    write_spectra(directory / "jitter_sources.csv", result)
    return result


def write_spectra(path, result):
    sources = [source for source, _ in FIGURES if source in result.spectra]
    with open(path, "w", newline="") as file:
        writer = csv.writer(file)
        writer.writerow(["frequency_hz"] + [f"{source}_s2_per_hz" for source in sources])
        for index, frequency in enumerate(result.frequency):
            writer.writerow([f"{frequency:.6e}"] + [f"{result.spectra[source][index]:.6e}" for source in sources])


FIGURES = (("line", "jitter_line_ps"), ("regulator", "jitter_regulator_ps"), ("receiver", "jitter_receiver_ps"),
           ("levelshift", "jitter_levelshift_ps"), ("buffer", "jitter_buffer_ps"), ("pump", "jitter_pump_ps"))


def report(result, out, err):
    """Each source's rms and the total, with a table of the nodes behind them."""
    err.write("Added rms jitter at phase 12, 10 kHz to 83 MHz: an estimate from impulse sensitivities "
              "(charge kicks in a transient) and device noise (.noise at mid-transition), not a noise simulation\n")
    err.write("node        i_n white  i_n 10k  t_r (ps)  |G|peak   int G^2         |int G|    kicks  sigma white  "
              "slow rms\n")
    err.write("            (pA/rtHz)  (pA/rtHz)         (ps/fC)   (ps^2 ps/fC^2)  (ps ps/fC)        (fs/edge)    "
              "(fs)\n")
    for row in result.nodes:
        err.write(f"{row.node.copy:11s} {math.sqrt(row.white) * 1e12:9.2f}  {math.sqrt(row.low) * 1e12:9.1f}  "
                  f"{row.transition * 1e12:8.1f}  {row.peak * 1e-3:7.3f}  {row.energy * 1e6:14.2f}  "
                  f"{row.integral * 1e9:10.3f}  {row.kicks:5d}  {math.sqrt(row.variance) * 1e15:11.1f}  "
                  f"{row.slow * 1e15:8.1f}\n")
    err.write(f"ISF shape factors from the swept line nodes: kappa {result.kappa:.3f} (int G^2), "
              f"mu {result.mu:.3f} (|int G|); {result.kicks} kicks\n")
    err.write(f"pump up and down on for {result.on_time * 1e12:.1f} ps a period at lock\n")
    for (source, part), value in sorted(result.parts.items()):
        if part != "all":
            err.write(f"  {source:10s} {part:5s} {value * 1e12:7.3f} ps\n")
    figures = {}
    for source, name in FIGURES:
        figures[name] = result.rms[source] * 1e12
        err.write(f"{name:22s} {figures[name]:7.3f} ps  estimate from sensitivities and device noise\n")
    figures["rms_jitter_ps"] = result.total * 1e12
    err.write(f"{'rms_jitter_ps':22s} {figures['rms_jitter_ps']:7.3f} ps  estimate from sensitivities and device noise\n")
    figures["jitter_isf_kappa"] = result.kappa
    figures["jitter_isf_mu"] = result.mu
    figures["jitter_pump_on_ps"] = result.on_time * 1e12
    for name, value in figures.items():
        out.write(f"{name} = {value:.6g}\n")
    return figures
