import os
from pathlib import Path

import cocotb
import numpy as np
from cocotb.triggers import ClockCycles, FallingEdge, Timer

from retsa.logic_sim import read_parameters
from retsa.model import Dll, DllParameters, LineBands, ModelError
from retsa.model_bench import PUMP_CODES
from retsa.skew_model import PHASES, TRIM_MID, Detector, Integrator, Phases, measurement, null, read, references

OUTCOMES = Path(os.environ.get("LOGIC_OUTCOMES", "outcomes.tsv"))
PARAMETERS = Path(os.environ.get("LOGIC_PARAMETERS",
                                 Path(__file__).resolve().parents[1] / "cases" / "logic_model_tt.toml"))

NS = 1e-9
PS = 1e-12
US = 1e-6

# SEQUENCER STATES AND REGISTERS
IDLE, POWERUP, REFWAIT, FLUSH, START, DECIDE, ACQUIRE, LOCKED, HOLD = range(9)
CONTROL, CALIBRATE, STATUS, BAND, EVENTS, CAL_FAIL, FAIL_LOW, FAIL_HIGH, NULL, SWEEPS = range(10)
PUMP, TRIM = 0x10, 0x20
LOCK_LOST, REF_LOST, FALLBACK_BAND, ACQUIRE_FAILED, NO_BAND, CAL_ABORTED, NULL_RAILED = (1 << bit for bit in range(7))

# BENCH CHOICES
# The trim step is the trim bench's mean at tt. The detector's own figures are not settled, so
# the bench takes a gain at which one trim step moves a reading by about three codes of the
# comparator trim, as the logic's placement within half a step needs, with a common bias, a
# short first pulse in every window and a comparator offset that the null must take out.
TRIM_STEP = 2.03 * PS
DETECTOR = Detector(gain=0.075e-3 / PS, bias=0.3e-3, first_pulse_shortfall=0.3e-3, comparator_offset=2e-3,
                    trim_lsb=1e-3)
SPI_HALF = 10  # logic cycles a SCLK phase, at least 8
LOCK_LIMIT = 2000  # logic cycles from reset to lock before a case gives up
CAL_LIMIT = 60000  # logic cycles a calibration may take

# Windows of one decision: nine references of one logic cycle each, or nine null windows of two
WINDOWS = 9
MEASURE_WINDOW_CYCLES = 1
NULL_WINDOW_CYCLES = 2


# Fields of the testbench's watch vector, least significant first
WATCH = (("os", 6), ("cmpclk", 1), ("rst", 1), ("run", 1), ("zero", 1), ("rsel", 4), ("msel", 4), ("icp", 3),
         ("band", 3), ("start", 1), ("gate", 1), ("preset", 1), ("wake", 1), ("en", 1), ("busy", 1), ("sweeping", 1),
         ("sweeps", 5), ("state", 4))


LOOP = read_parameters(PARAMETERS)


class CaseFailure(AssertionError):
    pass


def check(condition, message):
    if not condition:
        raise CaseFailure(message)


def case(body):
    """A cocotb test that records its outcome for the driver: pass, fail (a check) or error (the
    bench itself broke, which fails the whole bench)."""
    name = body.__name__

    def record(outcome, message):
        with open(OUTCOMES, "a") as file:
            file.write(f"{name}\t{outcome}\t{' '.join(message.split())}\n")

    async def test(dut):
        try:
            await body(dut)
        except CaseFailure as failure:
            record("fail", str(failure))
            raise
        except BaseException as error:
            record("error", f"{type(error).__name__}: {error}")
            raise
        record("pass", "")

    test.__name__ = test.__qualname__ = name
    test.__doc__ = body.__doc__
    return cocotb.test()(test)


# BENCH

class Bench:
    def __init__(self, dut, period, loop=LOOP, phases=None, detector=DETECTOR):
        self.dut = dut
        self.loop = loop
        self.dll = Dll(loop, period)
        self.phases = phases or Phases(period, (0.0,) * PHASES, (TRIM_STEP,) * PHASES)
        self.integrator = Integrator(detector)
        self.cycles = 0
        self.violations = []
        self.locked_at = None
        self.wake_cycles = 0
        self.trim_log = []  # (cycle, sweep, codes) at every change of a trim while sweeping
        self._previous = {}
        self._inputs = {}
        self._windows = []  # (measured, reference or None, logic cycles) of the decision under way
        self._decisions = []  # window lists of finished decisions
        self.held = []  # integrator at the read of each finished decision, V
        self.calibration_cycles = None
        self._strobed = False
        self._codes = None
        self._intervals = None

    @property
    def period(self):
        return self.dll.period

    def set_period(self, period):
        self.dll.period = period
        self.phases = Phases(period, self.phases.interval_errors, self.phases.trim_steps)
        self._codes = None
        self.dut.half_period.value = round(period / PS)

    async def reset(self):
        dut = self.dut
        dut.half_period.value = round(self.period / PS)
        dut.clock_run.value = 1
        dut.reset_n.value = 0
        dut.refok.value = 1
        dut.early.value = 0
        dut.lockok.value = 0
        dut.cmpp.value = 0
        dut.cmpn.value = 1
        dut.spi_csn.value = 1
        dut.spi_sclk.value = 0
        dut.spi_mosi.value = 0
        self._inputs = {"refok": 1, "early": 0, "lockok": 0, "cmpp": 0, "cmpn": 1}
        await ClockCycles(dut.clk_logic, 4)
        await FallingEdge(dut.clk_logic)
        dut.reset_n.value = 1
        cocotb.start_soon(self._drive())

    def codes(self):
        value = int(self.dut.trim.value)
        return tuple((value >> (6 * phase)) & 63 for phase in range(PHASES))

    def intervals(self):
        codes = self.codes()
        if codes != self._codes:
            self._codes = codes
            self._intervals = self.phases.intervals(codes)
        return self._intervals

    def violation(self, message):
        if len(self.violations) < 20:
            self.violations.append(f"cycle {self.cycles}: {message}")

    # LOOP AND DETECTOR, ONE LOGIC CYCLE AT A TIME
    async def _drive(self):
        dut = self.dut
        while True:
            await FallingEdge(dut.clk_logic)
            self.cycles += 1
            now = self.watch()
            last = self._previous or now
            self._sequence_rules(now, last)

            # Two reference periods a logic cycle
            try:
                for _ in range(2):
                    self.dll.cycle(enable=now["en"], preset=now["preset"], gate=now["gate"], start=now["start"],
                                   band=now["band"], code=now["icp"])
            except ModelError as error:
                self.violation(f"loop model: {error}")
            if self.dll.harmonic:
                self.violation("the line reached twice the period while the PFD compared")
            self._set("early", self.dll.early)
            self._set("lockok", self.dll.lockok)
            self._set("refok", self.dll.refok)
            if now["state"] == LOCKED and self.locked_at is None:
                self.locked_at = self.cycles

            self._detector(now, last)
            if now["sweeping"] and now["busy"]:
                codes = self.codes()
                if not self.trim_log or self.trim_log[-1][2] != codes:
                    self.trim_log.append((self.cycles, now["sweeps"], codes))
            self._previous = now

    def watch(self):
        value = int(self.dut.watch.value)
        fields = {}
        for name, width in WATCH:
            fields[name] = value & ((1 << width) - 1)
            value >>= width
        return fields

    def _set(self, name, level):
        level = int(level)
        if self._inputs.get(name) != level:
            getattr(self.dut, name).value = level
            self._inputs[name] = level

    def _sequence_rules(self, now, last):
        # wake rises with en, falls within the power-up wait and stays low while en is high
        if now["wake"] and not now["en"]:
            self.violation("wake is high while en is low")
        if now["wake"] and not last["wake"] and last["en"] and self._previous:
            self.violation("wake rose after en")
        if now["wake"] and now["state"] != POWERUP:
            self.violation(f"wake is high in state {now['state']}")
        self.wake_cycles += now["wake"]

        # start rises while gate is low and the line is empty, and gate opens only after start
        if now["gate"] and not now["start"]:
            self.violation("gate is open while start is low")
        if now["start"] and not last["start"]:
            if last["gate"] or now["gate"]:
                self.violation("start rose with gate open")
            elif not self.dll.line_empty:
                self.violation("start rose before the line was empty")
        if now["gate"] and not last["gate"] and not last["start"]:
            self.violation("gate opened in the cycle that start rose")

    def _detector(self, now, last):
        # selects and null mode change only while run is low
        if now["run"] and last["run"]:
            for name in ("msel", "rsel", "zero"):
                if now[name] != last[name]:
                    self.violation(f"{name} changed while run was high")
        if now["rst"]:
            # a calibration aborted between windows ends without a decision, so it is not judged
            if self._windows and self._strobed:
                self._decisions.append(self._windows)
                self.held.append(self.integrator.value)
            self._windows = []
            self._strobed = False
            self.integrator.reset()
        elif now["run"]:
            intervals = self.intervals()
            if not last["run"]:
                self._windows.append([now["msel"], None if now["zero"] else now["rsel"], 0])
                self.integrator.open_window()
            self._windows[-1][2] += 1
            try:
                if now["zero"]:
                    self.integrator.null_window(2)
                else:
                    self.integrator.window(intervals, now["msel"], now["rsel"], 2)
            except ModelError as error:
                self.violation(f"detector: {error}")
        if now["cmpclk"] and not last["cmpclk"]:
            self._strobed = True
            above = self.integrator.above(now["os"])
            self._set("cmpp", above)
            self._set("cmpn", not above)

    def decision_errors(self):
        """Decisions whose windows break the detector's rules: nine references from k + 2 in
        order, one logic cycle each, or nine null windows of two logic cycles."""
        errors = []
        for windows in self._decisions:
            measured = {window[0] for window in windows}
            if len(measured) != 1:
                errors.append(f"measured pair changed within a decision: {windows}")
                continue
            pair = windows[0][0]
            lengths = [window[2] for window in windows]
            if windows[0][1] is None:
                if len(windows) != WINDOWS or any(window[1] is not None for window in windows):
                    errors.append(f"null of pair {pair} ran {len(windows)} windows, expected {WINDOWS}")
                if any(length != NULL_WINDOW_CYCLES for length in lengths):
                    errors.append(f"null of pair {pair} ran windows of {lengths} logic cycles")
            else:
                if [window[1] for window in windows] != references(pair):
                    errors.append(f"pair {pair} used references {[window[1] for window in windows]}")
                if any(length != MEASURE_WINDOW_CYCLES for length in lengths):
                    errors.append(f"pair {pair} windows of {lengths} logic cycles")
        return errors

    # STOPPED REFERENCE
    async def stop_reference(self, duration):
        self.dut.clock_run.value = 0
        await Timer(round(duration / PS), units="ps")
        self.dll.stop(duration)
        self._set("refok", self.dll.refok)
        self._set("lockok", False)
        await Timer(round(self.period / PS), units="ps")
        self._set("refok", True)
        self.dut.clock_run.value = 1

    # SPI
    async def _sclk_phase(self):
        await ClockCycles(self.dut.clk_logic, SPI_HALF)

    async def frame(self, read, address, data=0):
        dut = self.dut
        word = (int(read) << 15) | (address << 8) | (data & 0xFF)
        dut.spi_csn.value = 0
        await ClockCycles(dut.clk_logic, 4)
        value = 0
        for bit in range(15, -1, -1):
            dut.spi_mosi.value = (word >> bit) & 1
            await self._sclk_phase()
            if bit < 8:
                value = (value << 1) | int(dut.spi_miso.value)
            dut.spi_sclk.value = 1
            await self._sclk_phase()
            dut.spi_sclk.value = 0
        await ClockCycles(dut.clk_logic, 4)
        dut.spi_csn.value = 1
        await ClockCycles(dut.clk_logic, 4)
        return value

    async def write(self, address, data):
        await self.frame(False, address, data)

    async def read(self, address):
        return await self.frame(True, address)

    # WAITS
    def state(self):
        return int(self.dut.dut.seq.state.value)

    async def until(self, condition, limit, what):
        for _ in range(limit):
            if condition():
                return
            await FallingEdge(self.dut.clk_logic)
        raise CaseFailure(f"{what} not reached within {limit} logic cycles")

    async def until_locked(self, limit=LOCK_LIMIT):
        await self.until(lambda: self.state() == LOCKED, limit, "lock")
        await FallingEdge(self.dut.clk_logic)
        check(self.locked_at is not None, "lock was reached but not recorded")

    async def calibrate(self):
        await self.write(CALIBRATE, 1)
        await self.until(lambda: int(self.dut.dut.cal.busy.value), 100, "calibration start")
        start = self.cycles
        await self.until(lambda: not int(self.dut.dut.cal.busy.value), CAL_LIMIT, "calibration end")
        self.calibration_cycles = self.cycles - start
        await ClockCycles(self.dut.clk_logic, 2)

    def finish(self):
        errors = self.violations + self.decision_errors()
        if self.locked_at is not None and not self.wake_cycles:
            errors.append("lock without a wake pulse")
        check(not errors, "rules broken: " + "; ".join(errors[:6]))


def describe(bench, **figures):
    words = ", ".join(f"{name} {value}" for name, value in figures.items())
    bench.dut._log.info(words)


# LOCK FROM RESET

async def lock_case(dut, period, loop=LOOP):
    bench = Bench(dut, period, loop)
    await bench.reset()
    await bench.until_locked()
    search, chosen = loop.line.choose(period)
    band = await bench.read(BAND)
    events = await bench.read(EVENTS)
    status = await bench.read(STATUS)
    lock_us = bench.locked_at * 2 * period / US
    describe(bench, period_ns=f"{period / NS:.4f}", band_found=band & 7, band_used=band >> 4,
             expected=(search, chosen), lock_us=f"{lock_us:.3f}", events=f"{events:#04x}")
    check(band & 7 == search, f"band found {band & 7}, the model's b* is {search}")
    check(band >> 4 == chosen, f"band used {band >> 4}, the band rule gives {chosen}")
    check(status & 1 and status >> 4 == LOCKED, f"STATUS {status:#04x} is not locked")
    check(events == 0, f"events {events:#04x} raised on a plain lock")
    check(abs(bench.dll.error) < LOOP.lock_window, f"loop error {bench.dll.error / PS:.1f} ps at lock")
    bench.finish()
    return bench


@case
async def lock_125mhz(dut):
    await lock_case(dut, 8 * NS)


@case
async def lock_166mhz(dut):
    await lock_case(dut, 6 * NS)


@case
async def lock_200mhz(dut):
    await lock_case(dut, 5 * NS)


def _boundary_case(band, period):
    async def case_body(dut):
        await lock_case(dut, period)
    case_body.__name__ = f"lock_below_band{band}_boundary"
    return case(case_body)


# Periods 0.5 % below each band-choice boundary (a band's shortest delay) in 5 to 8 ns
for _band, _curve in sorted(LOOP.line.curves.items()):
    _period = _curve.at(LOOP.line.vtop) * 0.995
    if 5 * NS <= _period <= 8 * NS:
        globals()[f"lock_below_band{_band}_boundary"] = _boundary_case(_band, _period)


# START ORDER (second review, case 1)

@case
async def start_order(dut):
    """Every trial raises start with gate low and the line empty, then opens gate; the model's PFD
    reads an edge left in the line as early, so a wrong order shows as a wrong band too."""
    period = 5.8 * NS
    bench = Bench(dut, period)
    await bench.reset()
    starts, trials = 0, []
    previous = None
    while bench.state() != LOCKED:
        await FallingEdge(dut.clk_logic)
        now = (int(dut.start.value), int(dut.gate.value), int(dut.band.value), bench.state())
        if previous is not None:
            if now[0] and not previous[0]:
                starts += 1
            if now[3] == DECIDE and previous[3] == DECIDE and now[1]:
                trials.append((now[2], bench.dll.early))
        previous = now
        check(bench.cycles < LOCK_LIMIT, "no lock")
    search, chosen = LOOP.line.choose(period)
    reads = {band: early for band, early in trials}
    for band, early in reads.items():
        check(early == (LOOP.line.shortest(band) < period),
              f"band {band} read early={early} at {period / NS} ns against a shortest delay of "
              f"{LOOP.line.shortest(band) / NS:.3f} ns")
    describe(bench, starts=starts, trials=sorted(reads.items()), band=chosen)
    check(starts >= 4, f"start rose {starts} times, expected three trials and an acquisition")
    check(int(dut.band.value) == chosen, f"locked in band {int(dut.band.value)}, expected {chosen}")
    bench.finish()


# ACQUISITION TIME-OUT (second review, case 2)

@case
async def acquisition_timeout(dut):
    """The clamp is raised until band b* - 1 cannot reach T, as with little band overlap, so the
    loop sits at the clamp with lockok low. The time-out must preset again and acquire in b*."""
    period = 6.5 * NS
    narrow = DllParameters(LineBands(LOOP.line.vtop, 1.0, LOOP.line.curves), LOOP.capacitance, LOOP.pump_gain)
    search, _ = narrow.line.choose(period)
    check(narrow.line.delay(search - 1, narrow.line.vbot) < period, "case set-up: band b* - 1 still reaches T")
    bench = Bench(dut, period, narrow)
    await bench.reset()
    await bench.until_locked()
    band = await bench.read(BAND)
    events = await bench.read(EVENTS)
    describe(bench, band_found=band & 7, band_used=band >> 4, events=f"{events:#04x}",
             lock_us=f"{bench.locked_at * 2 * period / US:.3f}")
    check(events & FALLBACK_BAND, f"events {events:#04x} lack fallback_band")
    check(not events & ACQUIRE_FAILED, f"events {events:#04x} show acquire_failed")
    check(band >> 4 == search and band & 7 == search, f"BAND {band:#04x}, expected b* = {search} in use")
    bench.finish()


# STOPPED REFERENCE

@case
async def reference_stopped(dut):
    """The reference stops for 2 us and returns. refok presets the filter, the logic sees loss of
    lock on its return, searches again and locks in the same band at one period, not two."""
    period = 6 * NS
    bench = Bench(dut, period)
    await bench.reset()
    await bench.until_locked()
    band_before = int(dut.band.value)
    await bench.stop_reference(2 * US)
    check(bench.dll.vctrl == LOOP.line.vtop, "refok did not preset the filter")
    bench.locked_at = None
    await ClockCycles(dut.clk_logic, 20)
    await bench.until_locked()
    events = await bench.read(EVENTS)
    describe(bench, band_before=band_before, band_after=int(dut.band.value), events=f"{events:#04x}",
             relock_us=f"{bench.locked_at * 2 * period / US:.3f}")
    check(events & LOCK_LOST, f"events {events:#04x} lack lock_lost")
    check(int(dut.band.value) == band_before, f"relocked in band {int(dut.band.value)}, was {band_before}")
    check(abs(bench.dll.error) < LOOP.lock_window, f"error {bench.dll.error / PS:.1f} ps after relock")
    bench.finish()


# LOSS OF LOCK

@case
async def lock_loss_research_on(dut):
    """The reference moves from 125 to 200 MHz, beyond the band's reach. Lock is lost, the
    sequencer searches again and locks in the band that the rule gives for the new period."""
    bench = Bench(dut, 8 * NS)
    await bench.reset()
    await bench.until_locked()
    first = int(dut.band.value)
    bench.set_period(5 * NS)
    await bench.until(lambda: bench.state() != LOCKED, 200, "loss of lock")
    await bench.until_locked()
    events = await bench.read(EVENTS)
    _, chosen = LOOP.line.choose(5 * NS)
    check(chosen != first, "case set-up: the new period locks in the same band")
    describe(bench, band_before=first, band_after=int(dut.band.value), events=f"{events:#04x}")
    check(events & LOCK_LOST, f"events {events:#04x} lack lock_lost")
    check(int(dut.band.value) == chosen, f"relocked in band {int(dut.band.value)}, the rule gives {chosen}")
    bench.finish()


@case
async def lock_loss_research_off(dut):
    """With research clear, a period beyond the band's reach holds the band in HOLD with no
    search, and lock is declared again in that band once the period returns."""
    period = 6 * NS
    bench = Bench(dut, period)
    await bench.reset()
    await bench.until_locked()
    band_register = await bench.read(BAND)
    await bench.write(CONTROL, 0b01)
    band = int(dut.band.value)
    far = LOOP.line.delay(band, LOOP.line.vbot) * 1.1
    bench.set_period(far)
    await bench.until(lambda: bench.state() == HOLD, 200, "HOLD")
    await ClockCycles(dut.clk_logic, 300)
    check(bench.state() == HOLD, f"left HOLD for state {bench.state()} with research clear")
    check(int(dut.band.value) == band, f"band moved from {band} to {int(dut.band.value)} in HOLD")
    bench.set_period(period)
    await bench.until_locked(400)
    events = await bench.read(EVENTS)
    after = await bench.read(BAND)
    describe(bench, band=band, events=f"{events:#04x}", band_register=f"{band_register:#04x}/{after:#04x}")
    check(events & LOCK_LOST, f"events {events:#04x} lack lock_lost")
    check(after == band_register, f"BAND {after:#04x} after HOLD, {band_register:#04x} before")
    bench.finish()


# REGISTERS

@case
async def registers(dut):
    """Every register written and read back over SPI."""
    bench = Bench(dut, 5 * NS)
    await bench.reset()
    misses = []

    async def expect(address, value, what):
        got = await bench.read(address)
        if got != value:
            misses.append(f"{what}: {address:#04x} read {got:#04x}, expected {value:#04x}")

    # reset values
    await expect(CONTROL, 0x03, "CONTROL at reset")
    await expect(NULL, 32, "NULL at reset")
    for band in range(8):
        await expect(PUMP + band, PUMP_CODES[band], f"PUMP_{band} at reset")
    for phase in range(PHASES):
        await expect(TRIM + phase, TRIM_MID, f"TRIM_{phase} at reset")

    # read and write
    for value in (0x00, 0x7E, 0x55, 0x2A, 0x03):
        await bench.write(CONTROL, value | 0x80)
        await expect(CONTROL, value & 0x7F, "CONTROL")
    for band in range(8):
        await bench.write(PUMP + band, 0xF8 | (7 - band))
    for band in range(8):
        await expect(PUMP + band, 7 - band, f"PUMP_{band}")
        await bench.write(PUMP + band, PUMP_CODES[band])

    # pump code on icp follows the band in use
    await bench.write(PUMP + 3, 6)
    await bench.write(CONTROL, 0x01 | 0x08 | (3 << 4))
    await bench.until(lambda: int(dut.band.value) == 3 and bench.state() >= FLUSH, 400, "override band 3")
    await ClockCycles(dut.clk_logic, 2)
    if int(dut.icp.value) != 6:
        misses.append(f"icp {int(dut.icp.value)} in band 3 with PUMP_3 = 6")
    await bench.write(CONTROL, 0x03)
    await bench.write(PUMP + 3, PUMP_CODES[3])

    # read-only registers ignore writes, unlisted addresses read 0
    for address in (STATUS, BAND, CAL_FAIL, FAIL_LOW, FAIL_HIGH, NULL, SWEEPS, TRIM, TRIM + 11):
        before = await bench.read(address)
        await bench.write(address, ~before & 0xFF)
        await expect(address, before, "read-only")
    for address in (0x0A, 0x0F, 0x18, 0x1F, 0x2C, 0x2F, 0x30, 0x7F):
        await bench.write(address, 0xFF)
        await expect(address, 0x00, "unlisted")
    await expect(CALIBRATE, 0x00, "CALIBRATE (w1s)")

    # w1c events
    # A stopped reference stops the logic clock too, so ref_lost is raised here by a reference
    # slower than refok's one-shot, which the logic clock still follows.
    await bench.until(lambda: bench.state() >= FLUSH, 400, "search")
    bench.set_period(30 * NS)
    await bench.until(lambda: int(dut.dut.regs.events.value) & REF_LOST, 50, "ref_lost with refok low")
    bench.set_period(5 * NS)
    events = await bench.read(EVENTS)
    if not events & REF_LOST:
        misses.append(f"EVENTS {events:#04x} lacks ref_lost")
    await bench.write(EVENTS, events & ~REF_LOST & 0xFF)
    await expect(EVENTS, events, "EVENTS after writing 0 to ref_lost")
    await bench.write(EVENTS, REF_LOST)
    await expect(EVENTS, events & ~REF_LOST, "EVENTS after clearing ref_lost")

    describe(bench, misses=len(misses))
    check(not misses, "; ".join(misses[:8]))


# SKEW CALIBRATION

def interval_errors(seed, sigma=8 * PS):
    errors = np.random.default_rng(seed).normal(0, sigma, PHASES)
    return tuple(errors - errors.mean())


def phase_offsets(offsets):
    """Interval errors that put phase k (1 to 12) offsets[k] late, phase 1 at zero."""
    positions = np.array([0.0] + [offsets.get(phase, 0.0) for phase in range(2, PHASES + 1)])
    return tuple(np.diff(np.append(positions, positions[0])))


async def calibrated(dut, errors, steps=(TRIM_STEP,) * PHASES, period=6 * NS):
    phases = Phases(period, errors, steps)
    bench = Bench(dut, period, phases=phases)
    await bench.reset()
    await bench.until_locked()
    await bench.calibrate()
    status = await bench.read(STATUS)
    fail = await bench.read(CAL_FAIL)
    mask = await bench.read(FAIL_LOW) | (await bench.read(FAIL_HIGH)) << 8
    sweeps = await bench.read(SWEEPS)
    codes = bench.codes()
    residual = phases.interval_errors_at(codes)
    describe(bench, status=f"{status:#04x}", cal_fail=f"{fail:#04x}", mask=f"{mask:#05x}", sweeps=sweeps,
             cycles=bench.calibration_cycles,
             codes=list(codes), worst_ps=f"{np.max(np.abs(residual)) / PS:.2f}",
             wrap_ps=f"{residual[-1] / PS:.2f}", null=int(dut.dut.cal.null_code.value))
    check(status & 0x04, f"STATUS {status:#04x}: calibration did not run to its end")
    return bench, status, fail, mask, codes, residual


@case
async def null_first_pulse_shortfall(dut):
    """With every interval equal, the null reads what a measurement reads, because both hold 18
    pulse pairs behind nine window starts and so carry the short first pulse of each window
    alike. A null of eighteen windows of one logic cycle would carry it twice."""
    period = 6 * NS
    bench = Bench(dut, period)
    await bench.reset()
    await bench.until_locked()
    await bench.write(CALIBRATE, 1)
    await bench.until(lambda: bench.held, 400, "end of the null")
    await bench.until(lambda: not int(dut.dut.cal.null_mode.value), 10, "null_code taken")
    null_code = await bench.read(NULL)
    check(bench._decisions[0][0][1] is None, "the first decision of the calibration was not a null")

    equal = np.full(PHASES, period / PHASES)
    expected = measurement(DETECTOR, equal, 0)
    eighteen = null(DETECTOR, windows=18, periods=2)
    describe(bench, null_mv=f"{bench.held[0] * 1e3:.3f}", measurement_mv=f"{expected * 1e3:.3f}",
             eighteen_window_null_mv=f"{eighteen * 1e3:.3f}", null_code=null_code,
             measurement_code=read(DETECTOR, expected), eighteen_window_null_code=read(DETECTOR, eighteen))
    check(read(DETECTOR, eighteen) != read(DETECTOR, expected),
          "case set-up: the shortfall does not move the code of a null of eighteen windows")
    check(abs(bench.held[0] - expected) < 1e-9,
          f"null held {bench.held[0] * 1e3:.3f} mV, a measurement of equal intervals {expected * 1e3:.3f} mV")
    check(null_code == read(DETECTOR, expected),
          f"null code {null_code}, a measurement of equal intervals reads {read(DETECTOR, expected)}")

    await bench.write(CONTROL, 0x07)
    await bench.write(CONTROL, 0x03)
    bench.finish()


@case
async def calibration_wrap(dut):
    """Intervals with 8 ps sigma errors. After calibration every interval, the wrap interval
    from phase 12 to phase 1 among them, lies within one trim step of T/12."""
    bench, status, fail, mask, codes, residual = await calibrated(dut, interval_errors(11))
    check(not status & 0x08, f"cal_fail set, CAL_FAIL {fail:#04x}")
    check(codes[0] == TRIM_MID, f"phase 1 moved to {codes[0]}")
    check(abs(residual[-1]) <= TRIM_STEP, f"wrap interval {residual[-1] / PS:.2f} ps off, step {TRIM_STEP / PS} ps")
    check(np.max(np.abs(residual)) <= TRIM_STEP, f"worst interval {np.max(np.abs(residual)) / PS:.2f} ps off")
    bench.finish()


def _rail_case(phase, code):
    async def case_body(dut):
        """A phase whose right code lies 12 steps past a rail: cal_fail with that phase, the code
        kept on the rail, no other phase flagged."""
        direction = -1 if code == 63 else 1
        offsets = {phase: direction * (TRIM_MID + 12) * TRIM_STEP}
        bench, status, fail, mask, codes, _ = await calibrated(dut, phase_offsets(offsets))
        check(status & 0x08 and fail >> 7, f"cal_fail not set (STATUS {status:#04x}, CAL_FAIL {fail:#04x})")
        check(fail & 0x0F == phase, f"CAL_FAIL names phase {fail & 0x0F}, expected {phase}")
        check(mask == 1 << (phase - 1), f"flagged phases {mask:#05x}, expected phase {phase} alone")
        check(codes[phase - 1] == code, f"phase {phase} ended at code {codes[phase - 1]}, expected {code}")
        bench.finish()
    case_body.__name__ = f"rail_phase{phase}_code{code}"
    return case(case_body)


rail_phase2_code0 = _rail_case(2, 0)
rail_phase2_code63 = _rail_case(2, 63)
rail_phase12_code0 = _rail_case(12, 0)
rail_phase12_code63 = _rail_case(12, 63)


@case
async def right_code_63(dut):
    """Phase 2 needs exactly code 63. It ends there and no cal_fail is raised."""
    offsets = {2: -(63 - TRIM_MID) * TRIM_STEP}
    bench, status, fail, mask, codes, residual = await calibrated(dut, phase_offsets(offsets))
    check(not status & 0x08, f"cal_fail set, CAL_FAIL {fail:#04x}, phases {mask:#05x}")
    check(codes[1] == 63, f"phase 2 ended at code {codes[1]}, expected 63")
    bench.finish()


@case
async def blocked_count_per_phase(dut):
    """Phases 6 and 7, moved in alternate sweeps, both need codes past opposite rails. Each keeps
    its own count of blocked requests across sweeps, so both are flagged; CAL_FAIL names the
    first one flagged."""
    offsets = {6: -(TRIM_MID + 10) * TRIM_STEP, 7: (TRIM_MID + 10) * TRIM_STEP}
    bench, status, fail, mask, codes, _ = await calibrated(dut, phase_offsets(offsets))
    check(status & 0x08, f"cal_fail not set (STATUS {status:#04x})")
    check(mask == (1 << 5) | (1 << 6), f"flagged phases {mask:#05x}, expected phases 6 and 7")
    check(fail & 0x0F in (6, 7), f"CAL_FAIL names phase {fail & 0x0F}")
    bench.finish()


@case
async def balancing_sweeps(dut):
    """Even phases move in one sweep and odd phases in the next, the sweeps stop once every code
    equals its value four sweeps earlier, and never before 16 or after 24."""
    bench, status, fail, mask, codes, residual = await calibrated(dut, interval_errors(23))
    sweeps = int(dut.dut.cal.sweeps.value)
    by_sweep = {}
    start = None
    for _, sweep, snapshot in bench.trim_log:
        if start is None:
            start = snapshot
        by_sweep[sweep] = snapshot
    ends = [start]
    for sweep in range(sweeps):
        ends.append(by_sweep.get(sweep, ends[-1]))

    # parity of every code change inside a sweep
    touched = {}
    previous = start
    for _, sweep, snapshot in bench.trim_log:
        for phase in range(PHASES):
            if snapshot[phase] != previous[phase]:
                touched.setdefault(sweep, set()).add(phase + 1)
        previous = snapshot
    parities = {sweep: {phase % 2 for phase in phases} for sweep, phases in touched.items()}
    mixed = [sweep for sweep, parity in parities.items() if len(parity) > 1]
    wrong = [sweep for sweep, parity in parities.items() if len(parity) == 1 and parity != {sweep % 2}]
    describe(bench, sweeps=sweeps, touched={sweep: sorted(phases) for sweep, phases in sorted(touched.items())})
    check(not mixed, f"sweeps {mixed} moved even and odd phases together")
    check(not wrong, f"sweeps {wrong} moved the parity of the sweep before")
    check(16 <= sweeps <= 24, f"{sweeps} sweeps")
    settled = [sweep for sweep in range(16, sweeps + 1) if ends[sweep] == ends[sweep - 4]]
    if sweeps < 24:
        check(settled and settled[0] == sweeps, f"stopped after {sweeps} sweeps, codes settled after {settled}")
    else:
        check(not settled[:-1] if settled else True, f"ran 24 sweeps, codes settled after {settled}")
    bench.finish()


@case
async def fallback_mode(dut):
    """Fallback drives 32 on every trim after a calibration, stops a calibration in progress, and
    refuses a new one."""
    period = 6 * NS
    phases = Phases(period, interval_errors(5), (TRIM_STEP,) * PHASES)
    bench = Bench(dut, period, phases=phases)
    await bench.reset()
    await bench.until_locked()
    await bench.calibrate()
    calibrated_codes = bench.codes()
    check(any(code != TRIM_MID for code in calibrated_codes), "calibration left every code at 32")

    await bench.write(CONTROL, 0x07)
    check(bench.codes() == (TRIM_MID,) * PHASES, f"trims {bench.codes()} in fallback")
    trims = [await bench.read(TRIM + phase) for phase in range(PHASES)]
    check(trims == [TRIM_MID] * PHASES, f"TRIM registers {trims} in fallback")
    await bench.write(CALIBRATE, 1)
    await ClockCycles(dut.clk_logic, 20)
    check(not int(dut.dut.cal.busy.value), "calibration started in fallback")

    await bench.write(CONTROL, 0x03)
    check(bench.codes() == calibrated_codes, "codes not restored when fallback was cleared")
    await bench.write(EVENTS, 0xFF)
    await bench.write(CALIBRATE, 1)
    await ClockCycles(dut.clk_logic, 2000)
    check(int(dut.dut.cal.busy.value), "calibration not running")
    await bench.write(CONTROL, 0x07)
    await ClockCycles(dut.clk_logic, 4)
    events = await bench.read(EVENTS)
    status = await bench.read(STATUS)
    check(events & CAL_ABORTED, f"events {events:#04x} lack cal_aborted")
    check(not status & 0x02, f"STATUS {status:#04x} still busy")
    await bench.write(CONTROL, 0x03)
    check(bench.codes() == (TRIM_MID,) * PHASES, f"codes {bench.codes()} after an aborted calibration")
    describe(bench, events=f"{events:#04x}")
    bench.finish()
