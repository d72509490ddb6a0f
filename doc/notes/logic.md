# Logic bench

The logic bench runs the control logic (`rtl/`) in Icarus under cocotb, with its loops closed around the product's models instead of a stand-in written for the bench. `tests/logic/retsa_logic_tb.sv` holds `retsa_ctrl` and its clock, which is the reference divided by two and stops with the reference. `tests/logic/logic_cases.py` steps the models once a logic cycle at the falling clock edge, reads the logic's outputs and drives its analog inputs for the next rising edge. `tests/logic/run_logic.py` runs the cases through `retsa.logic_sim`, which builds the RTL with Icarus and runs cocotb 1.9.2, and prints `failures`, `cases` and `cpu_s` as the bench `logic` (no corners). A case that breaks (an error other than a failed check), a case without a result, a missing tool or a failed build prints no figure and exits with an error. `python3 tests/logic/run_logic.py FOLDER CASE ...` runs chosen cases by hand.

## Models

The loop is `retsa.model.Dll`, two reference periods a logic cycle. It holds vctrl between the clamp `vbot` and the preset level `vtop`, and each band's delay against vctrl (`DelayCurve`, ln of the delay through the line deck's three levels, as the model bench fits it against vreg). Each period it applies:

- e[n] = D(band, vctrl) − T, the PFD's reading of tap12 against the next tap0, and Δvctrl = I·e/C with the pump's charge per unit of error for the code on `icp`.
- `preset`, `en` low or `refok` low put vctrl at `vtop`. `refok` falls when the reference stops for longer than 24 ns, or when its period is that long.
- After `start` rises the first tap0 edge is ignored and `early` latches the first comparison. If `gate` was open when `start` rose, or had been low for fewer than three periods, an older edge is still in the line and `early` reads "below T" whatever the delay, which is the failure of the second review's case 1.
- `lockok` is |e| below 80 ps, latched each period. A delay of two periods or more while the PFD compares is flagged, and fails the case.

The regulator is taken at its static gain, which the band curves already hold, because its modes lie above 20 MHz and the logic's counts are tens of cycles. The loop parameters come from `tests/cases/logic_model_tt.toml`, which `scripts/gen_logic_model.py` writes from the files of a run of the model bench (`retsa.model_bench.dll_parameters`, `retsa.logic_sim.write_parameters`). The committed file is from a run of the model bench at tt with the 10 pF loop filter (`signoff sim signoff/retsa.toml model --corner tt_27C_1v80` at commit 360b96a, schematic blocks); the first file, at commit ee31830, had the 5 pF filter. At tt the line deck measures bands 3 to 6 at three levels and band 7 at `vtop` alone, which is all that the band rule uses from 5 to 8 ns. A case that drives the logic into an unmeasured band fails.

The skew detector is `retsa.skew_model`. `Phases` places the twelve falling edges from given interval errors (summing to zero) and 6-bit trims, each code moving its phase by that phase's step, later for a higher code. `Integrator` adds gain·(Δk − Δj) + bias for each pulse pair of a window with the measured pair k and reference j, and bias alone for every two periods of null mode. The first pulse of every window charges negative in both modes, and the model adds its shortfall once at each window start. The comparator reads above while the integrator exceeds its offset plus (os − 32) steps of its trim. The bench integrates while `run` is high, resets on `rst`, and answers each rise of `cmpclk` on `cmpp` and `cmpn`. The detector's own figures are not settled (skew detector notes), so the bench takes these values:

| Parameter | Value | Why |
|---|---|---|
| Trim step | 2.03 ps every phase | mean step of the `trim` bench at tt |
| Detector gain | 0.075 mV/ps a pulse pair | one trim step moves a reading by about three codes of the comparator trim, which the placement within half a step needs |
| Common bias | 0.3 mV a pulse pair | must be taken out by the null |
| First-pulse shortfall | 0.3 mV a window | the detector's first pulse at tt (skew detector notes, Decoupling at threshold), which a null with twice the window starts of a measurement would leave as 2.7 mV |
| Comparator offset and trim step | 2 mV, 1 mV a code | the null settles at code 38, 0.1 of a code above its trip point |

## Rules checked in every case

- `start` rises with `gate` low and the line empty, and `gate` is never open while `start` is low.
- `msel`, `rsel` and `zero` change only while `run` is low.
- Each decision runs nine windows of one logic cycle with the references k+2 to k+10 in order, and a null runs nine windows of two logic cycles.
- The line never reaches two periods while the PFD compares.

## Cases

Every case checks its result itself. The lock and register rows of the table below are from the 5 pF filter and pump code 4 in every band, before the code table, and from the logic bench at the commit that first added this note (`signoff sim signoff/retsa.toml logic`, model, 62 to 66 s of CPU for 21 cases over three runs). The lock times with the code table are in the next section. The lock cases expect b* and the band in use from `LineBands.choose`, the plan's band rule applied to the same curves. The skew calibration rows, from `null_first_pulse_shortfall` on, are from the logic bench at commit 292ff06 (model, 22 cases, 41.6 s of CPU) with the detector values above.

| Case | What it checks | Result |
|---|---|---|
| `lock_125mhz`, `lock_166mhz`, `lock_200mhz` | lock from reset, BAND against the band rule, no event, error inside the window | bands 7/6, 5/4, 4/3 (found/used); lock 2.66, 2.00, 1.67 us after reset |
| `lock_below_band5_boundary`, `_band6_`, `_band7_` | 0.5 % below each band-choice boundary in range (5.492, 6.030, 6.669 ns) | bands 4/3, 5/4, 6/5; lock 1.83, 2.01, 2.23 us |
| `start_order` | second review, case 1: the order above, and each trial's `early` against its shortest delay, at 5.8 ns | trials 4, 5, 6 read early, early, late; band 4 |
| `acquisition_timeout` | second review, case 2: clamp raised to 1.0 V, so band 5 cannot reach 6.5 ns; `fallback_band` and lock in b* = 6 | as expected; lock 2.86 us |
| `reference_stopped` | reference stopped for 2 us at 166.7 MHz: `refok` presets, `lock_lost` on return, relock in the same band at one period | band 4 again, 2.02 us after the return |
| `lock_loss_research_on` | 125 to 200 MHz while locked: `lock_lost`, search, lock in the band the rule gives | band 6, then band 3 |
| `lock_loss_research_off` | `research` clear, period past the band's reach: HOLD without a search, lock again in the same band when the period returns | band 4 held, BAND unchanged |
| `registers` | every register over SPI: reset values, read and write, read-only and unlisted addresses, w1s, w1c, the pump code on `icp` | no miss |
| `null_first_pulse_shortfall` | equal intervals: the integrator at the null's read equals a measurement's, and NULL reads the measurement's code; the eighteen one-cycle windows of the earlier null would read another code | 8.10 mV and code 38 for both, 10.80 mV and code 40 for the earlier null |
| `calibration_wrap` | 8 ps sigma interval errors (seed 11): every interval and the wrap interval within one step after calibration | worst 1.56 ps, wrap −0.19 ps, 18 sweeps |
| `rail_phase2_code0`, `rail_phase2_code63`, `rail_phase12_code0`, `rail_phase12_code63` | right code 12 steps past a rail: `cal_fail` with that phase alone, code kept on the rail | as expected, 18 to 24 sweeps |
| `right_code_63` | right code of phase 2 exactly 63: code 63, no `cal_fail` | as expected, 16 sweeps |
| `blocked_count_per_phase` | second review, case 5: phases 6 and 7 past opposite rails, moved in alternate sweeps, both flagged | FAIL_LOW 0x60, CAL_FAIL phase 6 |
| `balancing_sweeps` | second review, case 3: one parity a sweep, alternating, stop when every code equals its value four sweeps earlier, 16 to 24 sweeps (seed 23) | 24 sweeps, worst 2.08 ps |
| `fallback_mode` | fallback drives 32 on every trim and TRIM register, refuses a calibration, aborts one in progress with `cal_aborted` and codes back at 32 | as expected |

The fault `blocked_count_cleared` (`tests/faults/blocked_count_cleared.patch`) clears the blocked-request counts at the end of every sweep. An odd phase is then judged once every two sweeps and never reaches two, so `blocked_count_per_phase` fails and the bench prints `failures = 1` (this clone with the patch applied, `signoff sim` of the bench alone). With the sweep totals of commit 292ff06 and the patch applied, the case still fails with phase 6 flagged alone (`run_logic.py` of that case). The even phases are still flagged, because the successive approximation's blocked request and the first sweep's come before any clearing.

## Calibration time

A null takes 78 logic cycles, against 96 with the earlier null of eighteen windows, and every sweep reads one or two intervals more for its total (the wrap interval, and interval 10 after an odd sweep). A decision takes 68 to 70 cycles, so a calibration of 24 sweeps takes at most about 44,000 cycles (register map, Calibration). The counts do not depend on the reference, so at 125 MHz, where a logic cycle is longest (16 ns), that is 0.70 ms against the 2 ms of the plan. The longest calibration among the bench's cases took 43,081 cycles (`rail_phase2_code63`, 24 sweeps, commit 292ff06), 0.69 ms at 125 MHz.

## Power-up and wake

In POWERUP the sequencer raises `en` and `wake` together, drops `wake` after `WAKE_CYCLES` (80) and leaves for REFWAIT after `POWERUP_CYCLES` (96), both counted from the rise of `en`. While `wake` is high the regulator and the line's band rail bypass their slow start-up nodes, and the last 16 cycles let them settle without the bypass before the first trial. The counts come from the `startup` bench (start-up notes, Sizing the wait). The band bits carry band 4, the first trial's band, from the rise of `en`, so that the band loads and the regulator's band-set source do not switch as the search begins. The counts are in logic cycles, so the wait is shortest at 200 MHz (0.80 us of `wake` and 0.96 us in all) and longest at 125 MHz (1.54 us) and the `startup` bench runs there (start-up notes). Only a new rise of `enable` raises `wake` again, because the regulator and the bias are off in IDLE and nowhere else.

The testbench watches `wake` with the other outputs, and every case fails if `wake` is high while `en` is low, rises while `en` is already high, or is high outside POWERUP, or if lock is declared without a `wake` pulse. Every case passed with `wake` and band 4 in POWERUP (logic bench, `signoff sim signoff/retsa.toml logic`, model, 21 cases), first with counts of 32 and 48 (commit ee4a5f2) and again with 80 and 96 (commit fadba53), and the reset test checks 101 output bits with none unknown at both commits (`reset`).

## Lock time

`retsa.lock_time` measures the lock time from reset on the same testbench (`tests/logic/lock_cases.py`): the release of reset to the sequencer's LOCKED state, so power-up, the band search, acquisition with any time-out and the 64-cycle lock count are included and calibration is not. It runs at the model bench's five named periods and 0.5 % below each band-choice boundary in range, and gives the worst. A period that does not lock, or locks in a band other than the rule's, is an error rather than a figure. `worst_lock_time(parameters, folder)` takes the loop parameters of a corner (`dll_parameters` of the model bench), and `python3 -m retsa.lock_time FILE FOLDER` takes a parameters file.

| Period | Band used | Lock time (us) |
|---|---|---|
| 200 MHz | 3 | 2.210 |
| 182.1 MHz (below band 5's boundary) | 3 | 2.438 |
| 181.8 MHz | 3 | 2.442 |
| 166.7 MHz | 4 | 2.652 |
| 165.9 MHz (below band 6's boundary) | 4 | 2.665 |
| 149.9 MHz (below band 7's boundary) | 5 | 2.934 |
| 142.9 MHz | 6 | 3.094 |
| 125 MHz | 6 | 3.536 |

These are from `python3 -m retsa.lock_time tests/cases/logic_model_tt.toml` (model with the tt schematic parameters above and the pump code table, about 3 s of CPU, commit fadba53 with the power-up wait of 96 cycles). The worst, 3.54 us at 125 MHz, is 207 counted logic cycles (3.31 us) plus about 14 cycles of acquisition, against the specification's 5 us. With the earlier wait of 48 cycles every time was 0.77 us shorter at 125 MHz (2.768 us) and 0.48 us shorter at 200 MHz. The `model` bench runs the same function with the parameters that it measures at its corner and prints `lock_time_us` (datasheet, Loop model). A band that the line deck did not reach stands in there as slower than every period, and the bands below the fastest one measured as faster than it, which is all that a search trial asks of them.

The time runs from the release of reset, so the power-up wait is inside every lock time at every corner and moves with `POWERUP_CYCLES`. The loop model starts with `vreg` and the band rail at their levels, however, so the figure holds only where the `startup` rows are met, that is, where the wait is long enough for the analog side. The periods (the five named ones, the input range and the step either side of a band boundary) are kept in `retsa/periods.py`, which both the lock time and the model bench import.

## Findings

- A stopped reference cannot raise `ref_lost`, because the logic clock stops with it and the synchronisers never see `refok` low. The logic sees loss of lock on the return instead, as the plan intends. `ref_lost` is raised only by a reference slower than the one-shot (period above about 24 ns), which the `registers` case uses for the sticky-event check.
- A flagged phase is not held on its rail. In `blocked_count_per_phase` phase 7 left code 0 for code 6 in later sweeps, while the other phases moved to share the error. At commit 292ff06 it ends on code 0, but nothing holds it there. The plan says that such a phase keeps its railed code, which this reads as "is not moved past the rail"; holding it would need a change in `rtl/retsa_cal.sv`.
- With one phase railed, the balancing sweeps spread its error over the other phases, and the worst interval ends at 24 to 39 ps instead of on the one railed interval (commit 292ff06, and 24 to 35 ps before the first-pulse shortfall and the sweep totals).
- At the bench's gain of three comparator codes a trim step, `calibration_wrap` (seed 11) still ends with an interval more than one step off at three of ten levels of the null within its code (worst 2.97 ps, table under Failures met), and at four codes a step at four of ten. A reading resolves a third of a step there, so the placement within half a step is not exact. At eight codes a step, near the detector bench's tt gain, one level of ten misses (2.26 ps). The case runs at one level (0.1 of a code), where it passes with 1.56 ps, while `balancing_sweeps` (seed 23), which does not check the intervals, ends there at 2.08 ps after 24 sweeps.

## Failures met

- The first run asked the loop model for band 0's delay before any search, because the model evaluated the delay every period. It now evaluates it only while the PFD compares, and judges the line empty by the time `gate` has been low.
- The first `lock_loss_research_on` moved from 166.7 to 125 MHz, which band 4 still reaches, so lock was never lost. The case now moves from 125 to 200 MHz and checks that the new band differs.
- Reading each port on its own and writing every input every cycle took 12 to 17 s of CPU per calibration. The testbench now packs the watched outputs into one vector, inputs are written only when they change, and the band curves are evaluated without numpy, which brought a calibration to about 5 s and the bench to about 65 s.

**The null's rounding piled onto the wrap interval.** With the first-pulse shortfall in the bench's detector, `calibration_wrap` ended with the wrap interval 4.25 ps off against a step of 2.03 ps (logic bench, model, the logic of commit a8c4b1d with the bench of commit 292ff06). The null is read to a whole code of the comparator trim, and the shortfall moved its level from 0.4 to 0.1 of a code above its trip point. Every reading carries that rounding, and the sum of phase 12 carries it eleven times. Moving the level through its code with the comparator offset (1.1 to 2.0 mV, same logic and bench) put the wrap interval anywhere from −4.25 to +3.87 ps, so the case had passed only because the earlier values left the level near the middle of a code. With the earlier null of eighteen one-cycle windows (the logic of commit 814190e) the same bench reads the null two codes high, and the wrap interval ends 20.49 ps off (18.25 ps in `balancing_sweeps`), which is the bias that the nine two-cycle windows remove.

The fix uses the twelve readings of a locked line, which add up to twelve times the bias left by the null (register map, Calibration). Three ways of using a sweep's total were tried. Each ran `calibration_wrap` (seed 11) and `balancing_sweeps` (seed 23) at ten levels of the null, 0.0 to 0.9 of a code, and at three detector gains. These are 3.0, 4.0 and 8.1 codes of the comparator trim a trim step, and 0.098 mV/ps is the detector bench's ss gain. Each cell gives the worst interval over the ten levels for seed 11 and for seed 23, and how many of the twenty runs end with every interval within one step (the two cases run by hand with the comparator offset and gain changed, model, each attempt on the logic of commit a8c4b1d, the kept one as committed in 0ef5629):

| Logic | 0.075 mV/ps | 0.098 mV/ps | 0.2 mV/ps |
|---|---|---|---|
| Sum alone, as before | 4.25 and 4.08 ps, 12 of 20 | 2.22 and 4.08 ps, 14 | 2.50 and 2.08 ps, 16 |
| Against the last sweep's total | 3.11 and 3.46 ps, 11 | 2.50 and 1.43 ps, 11 | 1.80 and 1.43 ps, 20 |
| Against the first sweep's total, kept for the rest | 2.22 and 4.04 ps, 16 | 2.05 and 2.01 ps, 19 | 7.93 and 6.07 ps, 0 |
| Against the mean of the last two totals (kept) | 2.97 and 2.08 ps, 16 | 2.97 and 1.43 ps, 16 | 2.26 and 1.43 ps, 19 |

The last sweep's total alternates with the parity of the sweep, and the phases chase it, so the sweeps often ran to 24 without settling. The first sweep's total is taken while many readings are still clipped, which fails at the highest gain. The mean of the last two totals was kept: 51 of 60 runs within one step against 42 before, a worst of 2.97 ps against 4.25 ps, and the wrap interval at −0.19 or +0.02 ps in all but two runs. The rest is the read resolution (Findings). The sweeps now run to 24 more often, and each reads one or two more intervals.

## Not run

The bench runs at tt only, with the detector values above rather than measured ones, and with no pair offsets. Calibration is checked on two seeds of interval errors, not on the plan's 200 seeds, and the levels of the null within its code were swept by hand on those two seeds only. The lock times of the table were run at tt only. The `model` bench runs the same function at each corner with that corner's measured line and pump, and the lock cases there check the band against the band rule of that corner, so a corner whose bands differ from tt fails there even though the logic bench's own lock cases use the tt parameters. The `model` bench ran at tt after `wake` was added and the periods moved to `retsa/periods.py` (2.768 us at 125 MHz, commit 5b1a7d3, schematic block parameters, 260 s of CPU), and again after the regulator's branch was merged (the same figure, commit 8a64239, 257 s). Once the regulator's revision came in (commit a4f6ee7) the `model` bench stopped in its line deck before the lock time at tt and ff (start-up notes, Sizing the wait), and after the regulator's later revisions it ran again at tt with the wait of 96 cycles (3.536 us at 125 MHz, commit 6286690, 372 s of CPU), at ss (3.504 us, 367 s) and at ff (4.432 us at 125 MHz in band 7, 304 s), all at the same commit.
