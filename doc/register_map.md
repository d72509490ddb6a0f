# RETSA control logic and register map

The logic (`rtl/retsa_ctrl.sv` and its modules) runs on one clock, `clk_logic`, which is the reference divided by two (62.5 to 100 MHz). `reset_n` asserts the reset at once and a two-flop synchroniser releases it on the second clock edge. Every level that comes from the analog side (`refok`, `early`, `lockok`, `cmpp`, `cmpn`) and every SPI pin passes a two-flop synchroniser before it is used. Every output that drives the analog side comes straight from a flip-flop, except the trims, which are a multiplexer of flip-flops and the fallback bit.

The logic holds the register block, the start-up sequencer (power-up wait, band search, acquisition, lock and loss of lock) and the skew calibration. The module files are:

| File | Contents |
|---|---|
| `retsa_pkg.sv` | counts, register addresses, event bits and the reset pump code table |
| `retsa_sync.sv`, `retsa_reset_sync.sv` | input and reset synchronisers |
| `retsa_spi.sv` | SPI target |
| `retsa_regs.sv` | registers |
| `retsa_seq.sv` | sequencer |
| `retsa_measure.sv` | one detector decision and its read through the comparator trim |
| `retsa_cal.sv` | skew calibration |
| `retsa_ctrl.sv` | top level |

All counts below are in `clk_logic` cycles and sit in `retsa_pkg.sv`. Times are given at 62.5 MHz, the slowest logic clock.

## Ports

| Port | Direction | Top-level net | Meaning |
|---|---|---|---|
| `clk_logic` | input | `clk_logic` | logic clock from the divider |
| `reset_n` | input | none yet | power-on reset, low active, asynchronous |
| `spi_sclk`, `spi_csn`, `spi_mosi` | input | none yet | SPI, mode 0 |
| `spi_miso` | output | none yet | SPI read data, low while `spi_csn` is high |
| `en` | output | `en` | bias, regulator and pump enable |
| `wake` | output | `wake` | start-up bypass of the regulator's and the band rail's slow nodes, high for the first part of the power-up wait |
| `preset` | output | `preset` | pulls `vctrl` to `vtop` |
| `gate`, `start` | output | `gate`, `start` | line input gate and PFD start |
| `band[2:0]` | output | `band0` to `band2` | line band, 0 fastest |
| `icp[2:0]` | output | `icp0` to `icp2` | pump code of the band in use |
| `refok`, `early`, `lockok` | input | same | reference present, start-up decision, lock window |
| `trim[k-1][5:0]` | output | `trimK_0` to `trimK_5`, K = k | trim code of phase k, 1 to 12 |
| `msel[3:0]` | output | `msel0` to `msel3` | measured pair |
| `rsel[3:0]` | output | `rsel0` to `rsel3` | reference pair |
| `zero`, `run`, `rst` | output | same | null mode, integrate, integrator reset |
| `cmpclk` | output | `cmpclk` | comparator clock |
| `os[5:0]` | output | `os0` to `os5` | comparator offset trim |
| `cmpp`, `cmpn` | input | same | comparator decision |

Pair p (0 to 11) is the interval from the falling edge of phase p+1 to that of phase p+2, with phase 13 standing for phase 1 of the next period, as in `circuits/skewdet.sp`.

## SPI

A frame is 16 bits, most significant first, with `spi_csn` low throughout. Bit 15 is 1 for a read and 0 for a write, bits 14 to 8 are the address and bits 7 to 0 the data. A write takes effect at the sixteenth rising edge of SCLK. A read returns the register on `spi_miso` during bits 7 to 0, each bit changing after a falling edge of SCLK. A frame cut short by `spi_csn` writes nothing.

The pins are sampled in `clk_logic`, so every SCLK phase must last at least eight logic cycles (SCLK at most `clk_logic`/16, 3.9 MHz at 62.5 MHz). `spi_csn` must fall at least two logic cycles before the first rising edge of SCLK and rise at least two after the last falling edge.

## Registers

Registers are 8 bits wide. Unlisted addresses and bits read 0 and ignore writes. Access is rw (read and write), ro (read only), w1s (write 1 to start, reads 0) or w1c (sticky, write 1 to clear).

| Address | Register | Field | Bits | Access | Reset | Meaning |
|---|---|---|---|---|---|---|
| 0x00 | CONTROL | enable | 0 | rw | 1 | runs the sequencer, while 0 holds `en` low and `preset` high |
| | | research | 1 | rw | 1 | search again after a loss of lock or a failed acquisition |
| | | fallback | 2 | rw | 0 | every trim at 32, which also stops a calibration in progress |
| | | override | 3 | rw | 0 | acquire in `override_band` without a search |
| | | override_band | 6:4 | rw | 0 | band used while `override` is set |
| 0x01 | CALIBRATE | cal_start | 0 | w1s | 0 | starts a calibration, taken only while locked and not in fallback |
| 0x02 | STATUS | locked | 0 | ro | 0 | sequencer in its locked state |
| | | cal_busy | 1 | ro | 0 | calibration running |
| | | cal_done | 2 | ro | 0 | last calibration ran to its end |
| | | cal_fail | 3 | ro | 0 | a phase of the last calibration is stuck on a rail |
| | | state | 7:4 | ro | 0 | sequencer state, see below |
| 0x03 | BAND | band_found | 2:0 | ro | 0 | b*, the slowest band that read early, or the override band |
| | | band_used | 6:4 | ro | 0 | band on `band[2:0]` now |
| 0x04 | EVENTS | lock_lost | 0 | w1c | 0 | four cycles of `lockok` low while locked |
| | | ref_lost | 1 | w1c | 0 | `refok` fell while the loop ran |
| | | fallback_band | 2 | w1c | 0 | acquisition in b* - 1 timed out and moved to b* |
| | | acquire_failed | 3 | w1c | 0 | acquisition timed out with no band left to try |
| | | no_band | 4 | w1c | 0 | band 0 did not read early either |
| | | cal_aborted | 5 | w1c | 0 | calibration stopped by loss of lock or fallback |
| | | null_railed | 6 | w1c | 0 | comparator null at code 0 or 63 |
| 0x05 | CAL_FAIL | phase | 3:0 | ro | 0 | first phase flagged, 2 to 12 |
| | | cal_fail | 7 | ro | 0 | copy of STATUS.cal_fail |
| 0x06 | FAIL_LOW | phases 1 to 8 | 7:0 | ro | 0 | phases flagged, bit k-1 for phase k |
| 0x07 | FAIL_HIGH | phases 9 to 12 | 3:0 | ro | 0 | phases flagged, bit k-9 for phase k |
| 0x08 | NULL | null_code | 5:0 | ro | 32 | comparator trim code found by the null |
| 0x09 | SWEEPS | sweeps | 4:0 | ro | 0 | balancing sweeps run by the last calibration |
| 0x10 to 0x17 | PUMP_b | pump code of band b | 2:0 | rw | table | Icp code used in band b, (4 + code) x 12.5 uA; reset codes 3, 2, 2, 2, 2, 2, 1, 0 for bands 0 to 7 |
| 0x20 to 0x2B | TRIM_k | trim of phase k+1 | 5:0 | ro | 32 | code on the buffer of phase k+1, 32 in fallback |

The reset pump codes are the list `PUMP_CODE_RESET` in `retsa_pkg.sv`, one code a band, so a new table is one edit there.

## Sequencer

| State | Code | `en` | `wake` | `preset` | `gate` | `start` | Leaves when |
|---|---|---|---|---|---|---|---|
| IDLE | 0 | 0 | 0 | 1 | 0 | 0 | `enable` is set |
| POWERUP | 1 | 1 | 1, then 0 | 1 | 0 | 0 | 96 cycles (1.54 us) have passed |
| REFWAIT | 2 | 1 | 0 | 1 | 0 | 0 | `refok` has been high for 8 cycles |
| FLUSH | 3 | 1 | 0 | 1 | 0 | 0 | 4 cycles (8 reference periods) have passed |
| START | 4 | 1 | 0 | 1 | 0 | 1 | after 1 cycle |
| DECIDE | 5 | 1 | 0 | 1 | 1 | 1 | `early` has been read, 6 cycles after `gate` opens, or after 1 cycle when acquiring |
| ACQUIRE | 6 | 1 | 0 | 0 | 1 | 1 | lock is declared, or the time-out |
| LOCKED | 7 | 1 | 0 | 0 | 1 | 1 | loss of lock |
| HOLD | 8 | 1 | 0 | 0 | 1 | 1 | lock is declared, or `research` is set |

`wake` rises with `en` and falls 80 cycles later (`WAKE_CYCLES`), so the blocks have the last 16 cycles of the wait to settle without their start-up bypasses. It stays low until `en` falls. Clearing `enable` and setting it again runs a new power-up with a new `wake` pulse, because the regulator and bias are off in IDLE. A search after a loss of lock or a lost reference starts from REFWAIT and raises no `wake`. Through POWERUP the sequencer drives band 4, the first band of the search, so that the line's band loads and the regulator's band-set source are already in that band when the first trial starts.

After POWERUP and REFWAIT the sequencer searches the bands. Each trial runs FLUSH, START and DECIDE with `preset` high, so `start` rises while `gate` is low and the line is empty, and `gate` then opens and stays open. The search is binary from band 4 and keeps the slowest band that read `early` (three trials of 11 cycles, 0.53 us). When no band from 1 up reads early, band 0 is tried too, and `no_band` is raised if it does not read early either. The loop then acquires in b* - 1, or in band 0 when b* is 0, again through FLUSH, START and DECIDE so that the line starts empty, and the preset is released in ACQUIRE. The pump code on `icp` is the table entry of the band on `band`.

Lock is declared after 64 consecutive cycles with `lockok` high. Acquisition times out when `lockok` is not high 48 cycles after the preset is released, or when lock has not been declared after 160 cycles. The first time-out after a search moves the loop to b* (`fallback_band`) and starts it again from the preset. A further time-out raises `acquire_failed` and searches again, or goes to HOLD when `research` is clear.

In LOCKED, four consecutive cycles with `lockok` low raise `lock_lost`. The sequencer then presets the filter and searches again, or goes to HOLD when `research` is clear. HOLD leaves the pump running in the same band and declares lock again after 64 cycles of `lockok`. A low `refok` in any state from FLUSH on raises `ref_lost` and returns to REFWAIT with the preset on. When the reference is back the sequencer searches again, or with `research` clear acquires in the band it had. With `override` set every search is replaced by acquisition in `override_band`, and a time-out there counts as failed. Clearing `enable` returns to IDLE from any state.

Without a time-out the sequencer reaches lock in 96 + 8 + 33 + 6 + 64 = 207 cycles plus the acquisition itself, 3.3 us plus the acquisition at 62.5 MHz. A move to b* adds 48 + 6 cycles and a second acquisition.

## Skew detector interface

One decision of pair k runs as follows:

- `msel` is set to k with `rst` high, and `rst` stays high for 2 cycles.
- For each reference pair j from k+2 to k+10 (modulo 12), in that order, `rsel` is set to j, `run` rises one cycle later and stays high for 1 cycle (2 reference periods, M = 2), and `run` then stays low for 2 cycles. `rsel` moves one cycle after `run` falls.
- A null (`zero` set) runs nine windows in the same way, each with `run` high for 2 cycles (4 reference periods), and `rsel` does not move.
- The integrator is read through the offset trim, as below.

The detector must retime `run` and the selects on the falling edge that ends pulse k (phase k+2 for pair k), so that a window meets j first and k last, and must preset its toggle at the start of every window so that j charges negative. The logic changes the selects only while `run` is low and never resets the integrator between the nine windows. With `zero` set, only pair k is enabled and `rsel` is ignored. One pulse then comes each period instead of two, so each null window runs twice the periods of a measuring window. The null holds the 18 pulse pairs of a measurement behind the same nine window starts, and any error of a window's first pulse weighs the same in both.

The read is a 6-bit successive approximation on `os`. For each bit from the top, `os` is set to the trial code, `cmpclk` rises one cycle later and stays high for 1 cycle, and the decision is read 4 cycles after `cmpclk` rose. A decision counts as above when `cmpp` is high and `cmpn` low, and keeps the trial bit. The reading is the highest code at which the comparator still reads above. A higher `os` must therefore move the trip point towards `intp` above `intn`, as the present comparator does.

The detector (`circuits/skewdet.sp`) takes `msel` and `rsel` as static selects, and the comparator has the 6-bit trim on `os0` to `os5`, code 32 balanced. The trim width is `OFFSET_BITS` in the package. The detector retimes `run` at the start of the measured pulse and closes the window at its end, which is the falling edge named above.

## Calibration

A calibration starts with the comparator null. Pair 0 runs in zero mode and its reading becomes `null_code`. Every later reading is taken as the difference from `null_code`, clipped to the smaller of `null_code` and 63 - `null_code`, so that a clipped reading never looks smaller because of the span. A positive reading means that the measured interval is long. The logic assumes that a higher trim code delays its phase.

Phase 1 stays at 32. Phases 2 to 12 are then set in turn by a 6-bit successive approximation on the reading of the interval that ends at the phase, starting at 32 and clearing a bit when the reading is positive. The result is placed within half a step (below), the tie going up on even phases and down on odd phases.

Balancing sweeps follow, even phases (2 to 12) in one sweep and odd phases (3 to 11) in the next. A sweep measures the intervals in order from pair 0, each once, and keeps the running sum of their readings. The error of phase p is that sum over the intervals from phase 1 up to phase p. It is about twelve times the phase's own offset from its place, and moving a phase by a step changes it by about ten readings of a step while the other phases of the sweep leave it nearly unchanged. Sweeps run until every code equals its value four sweeps earlier, at least 16 and at most 24.

We use the sum because each reading also carries its two neighbouring intervals (10Δk + Δk-1 + Δk+1 - T). With the sign rule of the RETSA architecture (Skew calibration), a short wrap interval made the reading of interval 11 negative while interval 11 was right, and phase 12 stopped with 6.4 ps on the wrap interval at a 2 ps step. Balancing only the two readings beside each phase stopped at 2.4 ps, because a slow bow across the phases moves no single phase by half a step. Both were seen in a scratch Icarus testbench with a linear stand-in for the detector (not committed, and not the model).

The null is read to a whole code of the comparator trim, so every reading keeps up to a code of bias, and the sum of phase 12 carries it eleven times. Because the twelve intervals of a locked line add up to T, the twelve readings add up to twelve times that bias. Each sweep therefore also reads the intervals that it has not read since their last move (interval 11, and interval 10 after an odd sweep) and keeps the total of all twelve readings. The sum of phase p, p - 1 readings, is then taken against (p - 1)/12 of the mean total of the last two sweeps, one of each parity. The first sweep has no total yet and takes the sum alone.

Placement within half a step works the same in both stages. The code one step towards the target is measured. It is kept unless its error has the other sign and a larger magnitude, and an equal magnitude follows the rounding rule of the phase. This needs the readings near the target inside the trim span. If one trim step moves a reading by more than the whole span, both sides clip and the rounding rule decides alone.

A phase on code 0 or 63 whose error points past the rail is measured one step inward, and the straight line through the two readings gives the error past the rail. If that is no larger than the error on the rail (clipped readings tie), the request counts as blocked. Each phase keeps its own count of blocked requests, which is cleared only when the phase leaves the rail. At two the phase is flagged in FAIL_LOW or FAIL_HIGH, the first one flagged goes to CAL_FAIL, and the phase keeps its railed code. A right code of 63 or 0 is not flagged, because the step past the rail would not read smaller.

A calibration takes the null (78 cycles), 88 decisions of successive approximation and placement, and at most 23 decisions a sweep, 68 to 70 cycles each. That is at most about 44,000 cycles, 0.70 ms at 62.5 MHz. Loss of lock or fallback during a calibration sets every trim back to 32 and raises `cal_aborted`. Fallback mode drives 32 on every trim whatever the codes.

## Checks

- `make rtl-lint` runs Verilator's lint with every warning on, then Yosys (`read_slang`, `synth -top retsa_ctrl`), and fails on a Verilator warning, a latch cell, a combinational loop or an undriven net. Note that `read_slang` turns an incomplete `always_comb` into a loop rather than a latch, which the loop check catches.
- `make reset` runs the bench `reset`. Icarus resets the logic with the clock running and the analog inputs at powered-up levels (`refok` high, `early`, `lockok` and `cmpp` low, `cmpn` high, SPI idle), and counts the output bits that are X or Z at any falling clock edge from reset until 2000 cycles after its release. The driver compares the number of bits checked with the outputs that Yosys reads from the RTL, so an output left out of the testbench fails the bench.
- The sequencer and the calibration run in the logic bench, `signoff sim signoff/retsa.toml logic`, closed around the loop and skew models (logic notes).
