import csv
import math
import shutil
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from retsa.edges import MeasurementError, read_wrdata
from retsa.model import closed_loop
from retsa.spice import compose_deck, run_ngspice

ROOT = Path(__file__).resolve().parents[1]
DECKS = ROOT / "benches" / "model"

BAND = (10e3, 83e6)  # integration band of the rms figure, Hz
NODE_FREQUENCY = 1e9  # where the node noise currents are read, Hz
LEAD_STAGES = 2
LOCKED_STAGES = 12
SPECTRUM_POINTS = 400

# KICK TRANSIENT
FIRST_KICK = 0  # the first edge already sees the settled stage delay within 1 %
KICK_PERIODS = 5
FIRST_EDGE = 0.3e-9  # the reference's first falling edge
TAIL_PERIODS = 1.45  # an edge reaches ph12 about 1.35 periods after its reference edge
MAXSTEP = 20e-12
KICK_WIDTH = 8e-12  # base of the triangular current pulse
COVERAGE = 0.5  # largest end sample of a swept ISF, as a share of its peak

# Waveforms of edges.dat, in order, and the instance path of each
WAVES = {
    "vreg": "vreg", "ref_in": "ref_in", "refb": "xrx.refb", "reft": "xrx.reft", "ckgb": "xrx.ckgb",
    "gate_sync": "xrx.gate_sync", "ckg": "ckg",
    "tap1": "tap1", "mid2": "xline.xstage2.mid", "tap2": "tap2", "tap3": "tap3",
    "tap4": "tap4", "mid5": "xline.xstage5.mid", "tap5": "tap5", "tap6": "tap6",
    "tap7": "tap7", "mid8": "xline.xstage8.mid", "tap8": "tap8", "tap9": "tap9",
    "tap10": "tap10", "mid11": "xline.xstage11.mid", "tap11": "tap11", "tap12": "tap12",
    "inb": "xls12.inb", "inbuf": "xls12.inbuf", "left": "xls12.left", "right": "xls12.right",
    "ls12": "ls12", "ramp": "xbuf12.ramp", "drive1": "xbuf12.drive1", "drive2": "xbuf12.drive2",
    "ph12": "ph12",
}

# Direction of each node's crossing for the locked edge, a falling edge at ref_in and tap0
DIRECTION = {
    "ref_in": "fall", "refb": "rise", "reft": "fall", "ckgb": "rise", "ckg": "fall",
    **{f"tap{stage}": "fall" for stage in range(1, 13)},
    **{f"mid{stage}": "rise" for stage in (2, 5, 8, 11)},
    "inb": "rise", "inbuf": "fall", "left": "fall", "right": "rise", "ls12": "fall",
    "ramp": "rise", "drive1": "fall", "drive2": "rise", "ph12": "fall",
}

# Roles of each block's nodes in the noise deck, and the waveform that gives each
ROLES = {
    "line": {"in": "tap4", "mid": "mid5", "out": "tap5"},
    "receiver": {"in": "ref_in", "refb": "refb", "reft": "reft", "ckgb": "ckgb", "ckg": "ckg",
                 "sync": "gate_sync"},
    "levelshift": {"in": "tap12", "inb": "inb", "inbuf": "inbuf", "left": "left", "right": "right",
                   "out": "ls12"},
    "buffer": {"in": "ls12", "ramp": "ramp", "drive1": "drive1", "drive2": "drive2", "out": "ph12"},
}

# Transfer to phase 12 of a delay change at a node: "reference" ahead of tap0, seen by the loop as
# a reference edge; "tracked" between tap0 and t12, inside the span that the PFD measures; "output"
# after t12, unseen by the loop.
TRANSFERS = ("reference", "tracked", "output")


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
    Node("rx_refb", "receiver", "refb", ("refb",), 0.5e-15, False, {"reference": 1}),
    Node("rx_reft", "receiver", "reft", ("reft",), 0.5e-15, False, {"reference": 1}),
    Node("rx_ckgb", "receiver", "ckgb", ("ckgb",), 0.5e-15, False, {"reference": 1}),
    Node("rx_ckg", "receiver", "ckg", ("ckg",), 0.5e-15, False, {"reference": 1}),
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
    ("ref_in", "tap1", (("rx_refb", "refb"), ("rx_reft", "reft"), ("rx_ckgb", "ckgb"), ("rx_ckg", "ckg"))),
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

def isf_energy(samples):
    """Integral of Gamma squared over the kick time, trapezoidal over the swept samples, s^3/C^2.

    The sweep must reach past the edge: an end sample above COVERAGE of the peak fails.
    """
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
    squared = gamma ** 2
    return float(np.sum((squared[1:] + squared[:-1]) * np.diff(samples[:, 0])) / 2)


def shape_factor(energy, peak, transition):
    """kappa = integral of Gamma^2 / (Gamma_peak^2 t_r), the ISF's width in transition times."""
    return energy / (peak ** 2 * transition)


def peak_energy(peak, transition, kappa):
    """Integral of Gamma^2 for a node read near its peak: kappa Gamma_peak^2 t_r."""
    return kappa * peak ** 2 * transition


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


def transfer(kind, params, frequency):
    """|H|^2 from a delay change to phase 12: 1 - CL inside the measured span, 1 + CL (z - 1) ahead
    of tap0 (the loop follows the next reference edge), 1 after t12."""
    z = np.exp(2j * math.pi * np.asarray(frequency) * params.period)
    if kind == "output":
        return np.ones(z.shape)
    loop = closed_loop(params, z)
    if kind == "tracked":
        return np.abs(1 - loop) ** 2
    if kind == "reference":
        return np.abs(1 + loop * (z - 1)) ** 2
    raise MeasurementError(f"unknown transfer {kind!r}")


def regulator_spectrum(frequency, noise_frequency, noise_psd, params, line_gain, aliases=60):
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
    return math.sqrt(float(np.sum((s[1:] + s[:-1]) * np.diff(f)) / 2))


# PARSING

def parse_node_noise(text, source="noise log"):
    """Noise current density of each copy from its NODE_NOISE line, A/sqrt(Hz)."""
    values = {}
    for number, line in enumerate(text.splitlines(), start=1):
        words = line.split()
        if not words or words[0] != "NODE_NOISE":
            continue
        if len(words) != 3:
            raise MeasurementError(f"{source}:{number}: NODE_NOISE line has {len(words) - 1} fields, expected 2")
        try:
            value = float(words[2])
        except ValueError:
            raise MeasurementError(f"{source}:{number}: not a number in '{line.strip()}'") from None
        if not (math.isfinite(value) and value > 0):
            raise MeasurementError(f"{source}:{number}: noise density {value} must be finite and positive")
        if words[1] in values:
            raise MeasurementError(f"{source}:{number}: {words[1]} read twice")
        values[words[1]] = value
    missing = [node.copy for node in NODES if node.copy not in values]
    if missing:
        raise MeasurementError(f"{source}: no noise current for {', '.join(missing)}")
    return values


def read_spectrum(path):
    """(frequency, density) of an ngspice onoise file written with wr_singlescale, V/sqrt(Hz)."""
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


# ESTIMATE

@dataclass(frozen=True)
class NodeResult:
    node: Node
    current: float  # noise current density, A/sqrt(Hz)
    transition: float  # s
    peak: float  # largest |Gamma| sampled, s/C
    energy: float  # integral of Gamma^2, s^3/C^2
    kicks: int
    variance: float  # per edge, s^2


@dataclass(frozen=True)
class Estimate:
    frequency: np.ndarray
    spectra: dict  # source -> PSD at phase 12, s^2/Hz
    rms: dict  # source -> rms over BAND, s
    total: float  # s
    nodes: tuple
    kappa: float
    kicks: int


def combine(nodes, currents, transitions, gammas, params, line_gain, regulator_noise):
    """Per-node edge variance, per-block spectra through the loop, and the rms of each source over BAND."""
    swept = [node for node in nodes if node.swept]
    if not swept:
        raise MeasurementError("no swept node gives the ISF shape factor")
    results = {}
    kappas = []
    for node in swept:
        samples = gammas.get(node.copy)
        if samples is None:
            raise MeasurementError(f"no kicks at {node.copy}")
        energy = isf_energy(samples)
        peak = float(np.max(np.abs(samples[:, 1])))
        kappas.append(shape_factor(energy, peak, transitions[node.copy]))
        results[node.copy] = (energy, peak, len(samples))
    kappa = float(np.mean(kappas))
    for node in nodes:
        if node.swept:
            continue
        samples = gammas.get(node.copy)
        if samples is None or len(samples) == 0:
            raise MeasurementError(f"no kicks at {node.copy}")
        peak = float(np.max(np.abs(samples[:, 1])))
        results[node.copy] = (peak_energy(peak, transitions[node.copy], kappa), peak, len(samples))

    frequency = np.geomspace(BAND[0], BAND[1], SPECTRUM_POINTS)
    transfers = {kind: transfer(kind, params, frequency) for kind in TRANSFERS}
    spectra, table = {}, []
    for node in nodes:
        if node.copy not in currents:
            raise MeasurementError(f"no noise current for {node.copy}")
        energy, peak, count = results[node.copy]
        variance = edge_variance(currents[node.copy] ** 2, energy)
        table.append(NodeResult(node, currents[node.copy], transitions[node.copy], peak, energy, count, variance))
        for kind, multiple in node.count.items():
            part = multiple * transfers[kind] * white_spectrum(variance, params.period, frequency)
            spectra[node.block] = spectra.get(node.block, 0) + part
    noise_frequency, noise_density = regulator_noise
    spectra["regulator"] = regulator_spectrum(frequency, noise_frequency, np.asarray(noise_density) ** 2, params,
                                              line_gain)
    rms = {source: band_rms(frequency, spectrum) for source, spectrum in spectra.items()}
    total = math.sqrt(sum(value ** 2 for value in rms.values()))
    return Estimate(frequency, spectra, rms, total, tuple(table), kappa,
                    sum(result[2] for result in results.values()))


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


def estimate(directory, header, netlist, point, params):
    """Kick runs, noise run and their combination at one lock point."""
    directory = Path(directory)
    period = point.period
    periods = FIRST_KICK + KICK_PERIODS
    scalars = {"tstop": FIRST_EDGE + (periods - 1 + TAIL_PERIODS) * period, "maxstep": MAXSTEP}
    deck_params = {"control": point.vctrl, "period": period}
    for bit in range(3):
        deck_params[f"bit{bit}"] = (point.band >> bit) & 1

    # quiet run
    run_ngspice(compose_deck(DECKS / "noise_kicks.sp", header, netlist, params=deck_params, scalars=scalars,
                             root=ROOT),
                "noise_quiet", directory)
    shutil.move(directory / "edges.dat", directory / "edges_quiet.dat")
    quiet = read_edges(directory / "edges_quiet.dat", periods, period)
    reference_period = periods - 1

    # kicked run
    kicks = schedule(quiet, reference_period)
    run_ngspice(compose_deck(DECKS / "noise_kicks.sp", header, netlist, params=deck_params, scalars=scalars,
                             root=ROOT, lines=kick_sources(kicks, quiet)),
                "noise_kicked", directory)
    shutil.move(directory / "edges.dat", directory / "edges_kicked.dat")
    kicked = read_edges(directory / "edges_kicked.dat", periods, period)
    gammas = sensitivities(kicks, quiet, kicked)

    # device noise
    (directory / "regulator_noise.dat").unlink(missing_ok=True)
    text = run_ngspice(compose_deck(DECKS / "noise_devices.sp", header, netlist,
                                    params=noise_params(point, quiet, reference_period),
                                    scalars={"frequency": NODE_FREQUENCY}),
                       "noise_devices", directory)
    currents = parse_node_noise(text, str(directory / "noise_devices.log"))
    regulator_noise = read_spectrum(directory / "regulator_noise.dat")

    transitions = {node.copy: transition_time(quiet, ROLES[node.block][node.role], reference_period)
                   for node in NODES}
    result = combine(NODES, currents, transitions, gammas, params, point.line_gain, regulator_noise)
    write_spectra(directory / "jitter_sources.csv", result)
    return result


def write_spectra(path, result):
    sources = sorted(result.spectra)
    with open(path, "w", newline="") as file:
        writer = csv.writer(file)
        writer.writerow(["frequency_hz"] + [f"{source}_s2_per_hz" for source in sources])
        for index, frequency in enumerate(result.frequency):
            writer.writerow([f"{frequency:.6e}"] + [f"{result.spectra[source][index]:.6e}" for source in sources])


FIGURES = (("line", "jitter_line_ps"), ("regulator", "jitter_regulator_ps"), ("receiver", "jitter_receiver_ps"),
           ("levelshift", "jitter_levelshift_ps"), ("buffer", "jitter_buffer_ps"))


def report(result, out, err):
    """Each source's rms and the total, with a table of the nodes behind them."""
    err.write("Added rms jitter at phase 12, 10 kHz to 83 MHz: an estimate from impulse sensitivities "
              "(charge kicks in a transient) and device noise (.noise at mid-transition), not a noise simulation\n")
    err.write("node        i_n (pA/rtHz)  t_r (ps)  |G|peak (ps/fC)  int G^2 (ps^2 ps/fC^2)  kicks  sigma/edge (fs)\n")
    for row in result.nodes:
        err.write(f"{row.node.copy:11s} {row.current * 1e12:13.3f}  {row.transition * 1e12:8.1f}  "
                  f"{row.peak * 1e-3:15.3f}  {row.energy * 1e6:22.2f}  {row.kicks:5d}  "
                  f"{math.sqrt(row.variance) * 1e15:14.1f}\n")
    err.write(f"ISF shape factor kappa {result.kappa:.3f} (swept line nodes), {result.kicks} kicks\n")
    figures = {}
    for source, name in FIGURES:
        figures[name] = result.rms[source] * 1e12
        err.write(f"{name:22s} {figures[name]:7.3f} ps  estimate from sensitivities and device noise\n")
    figures["rms_jitter_ps"] = result.total * 1e12
    err.write(f"{'rms_jitter_ps':22s} {figures['rms_jitter_ps']:7.3f} ps  estimate from sensitivities and device noise\n")
    figures["jitter_isf_kappa"] = result.kappa
    for name, value in figures.items():
        out.write(f"{name} = {value:.6g}\n")
    return figures
