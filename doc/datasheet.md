# RETSA datasheet

RETSA makes twelve sampling clocks, T/12 apart, from one 125 to 200 MHz reference. A twelve-stage inverter line on a regulated supply is locked so that tap0 to tap12 equals one reference period, each tap reaches its finger through a level shifter and an output buffer with a 6-bit trim, and a skew detector compares every adjacent falling-edge interval with the mean interval. The figures below are measurements of the schematic (hand-written SPICE with junction areas and estimated wire loads) and of the loop model, each naming the bench and corner that made it and saying which of the two it comes from. Nothing here is from an extracted layout yet.

## Ports

| Port | Direction | Meaning |
|---|---|---|
| `ref_in` | input | reference clock, 1.8 V CMOS |
| `ph1` to `ph12` | output | finger clocks; a finger samples on the falling edge |
| `clk_logic` | output | reference divided by two, for the logic, running from power-up |
| `en` | input | enables bias, regulator and pump |
| `preset` | input | pulls `vctrl` to `vtop` (shortest delay) |
| `gate`, `start` | input | line input gate and PFD start (start rises while gate is low and the line is empty) |
| `band0` to `band2` | input | line band, 0 fastest |
| `icp0` to `icp2` | input | pump current, (4 + code) x 12.5 uA |
| `trimK_0` to `trimK_5` | input | trim code of phase K, 0 shortest, 32 midcode |
| `sel0` to `sel3`, `zero`, `run`, `rst` | input | detector pair, null mode, integrate, reset |
| `cmpclk`, `os0` to `os4` | input | comparator clock and offset trim |
| `refok`, `early`, `lockok` | output | reference present, start-up decision, lock window |
| `cmpp`, `cmpn` | output | comparator decision |
| `vdda`, `vssa` | supply | 1.8 V ±5 % |

The plan's port lists hold, with one change: `delayline` has a `vdda` port, because its band-bit complements and its dummy level shifters run from the 1.8 V supply.

## Operating conditions and models

Corners are tt at 27 °C and 1.80 V, ss at 125 °C and 1.71 V with high resistors and capacitors, and ff at -40 °C and 1.89 V with low resistors and capacitors. Every net inside a block carries 1 fF of estimated wire, every net between blocks 10 fF (about 50 um of metal), and each finger clock 20 fF with 10 Ω, which the finger load of the benches holds.

## Results

The figures are from the whole CI run of commit 196b4ab (`signoff run signoff/retsa.toml` on a clean clone), from the schematic unless a table says model, except where a table or note names another run. That run gave the same figures as the CI run of commit 8d0a3be for every bench but the loop at ff, and its verdict was SIGNOFF FAIL, because the loop bench stopped at ff (below).

### Closed loop

The loop bench takes the specification's two-run form at 166.7 MHz (`retsa/loop_bench.py`, loop notes). A line fit measures the transistor line's delay and supply current against vreg in the preset band. A settling run then holds the receiver, divider, bias, PFD, pump, filter, regulator and the end level shifters with their buffers on transistors, with the line behavioural and fitted to that measurement, and runs 64 cycles from preset codes, `refok` high and a vctrl about 100 ps from lock, at reltol 1e-4. The model's pump, PFD and regulator decks then run at the settled point. Last, ten reference cycles run on the whole IP on transistors, started at the settled vctrl, and every reference edge after the fifth compared cycle comes 50 ps late.

`locked` asks that the settling run hold every one of its last 32 cycles within 25 ps with a drift under 1 ps per 10 cycles and `lockok` high, and that the transistor run show twelve phases a period in order and correct the phase step. That correction is a jump within 10 ps of -50 ps at the step's comparison, vctrl falling across it, and an error back within 15 ps of the static error four cycles later. The static phase error is the settling run's mean over its last 32 cycles, printed only when `locked` is 1. The model's error is the largest difference between the transistor run's error sequence (about its mean over the three cycles before the step) and the model's response to the same step, over the step's comparison and the four cycles after it, in percent of 50 ps.

| Figure | Run | Limit | tt | ss | ff |
|---|---|---|---|---|---|
| `locked` | both | 1 | 1 | 1 | see below |
| Static phase error (ps) | settling | ≤ 25 | 7.6 | 19.8 | see below |
| Drift over the last 32 cycles (ps per 10 cycles) | settling | < 1 | 0.02 | -0.03 | see below |
| Settled vctrl (V) | settling |  | 0.925 | 0.908 | see below |
| Line gain d ln D/d vreg in the preset band (1/V) | line fit |  | 1.89 | 1.74 | see below |
| First error compared (ps) | transistor |  | 14.6 | 22.9 | see below |
| Mean of the three cycles before the step (ps) | transistor |  | 10.0 | 20.6 | see below |
| Five cycles before the step inside 25 ps, `lockok` high (1 yes) | transistor |  | 1 | 1 | see below |
| Twelve phases a period in order (1 yes) | transistor | 1 | 1 | 1 | see below |
| Error jump at the step (ps) | transistor | -50 ± 10 | -49.6 | -50.3 | see below |
| Error four cycles after the step (ps) | transistor | within 15 | 5.1 | 5.5 | see below |
| vctrl change across the step's comparison (mV) | transistor | negative | -0.51 | -0.54 | see below |
| Loop gain per cycle G | model at the lock point |  | 0.164 | 0.146 | see below |
| Model against transistors (%) | transistor and model | ≤ 20 | 6.1 | 3.9 | see below |
| CPU: fit, settling, model decks, transistor (s) | | | 289, 398, 59, 1116 | 245, 363, 33, 915 | see below |

At ff the loop bench stopped before its settling run in both CI runs, because the check of the behavioural line against the line fit did not pass: in the run of commit 8d0a3be the upper point still rang about the 0.01 % tolerance after six trims, and in the run of commit 196b4ab, with twelve trims allowed, the check that met the tolerance had an edge spread of 5.9 ps against 5 ps. The trim now takes another step after such a check (commit 23cc1e5), and a replay of the ff checks from that run's line fit settles on the eighth trim with a spread of 2.7 ps, A development run of the loop bench at ff on that commit passed the check and its settling run locked, with 0.8 ps of static error and a drift of -0.002 ps per 10 cycles over the last 32 cycles (`signoff sim`, schematic, line behavioural). Its transistor run, and so the ff figures of the transistor run and the model comparison, had not finished when this was written, and no CI run of that commit has finished yet. A development run at ff before the quiet band rail (commit 33a9471) settled at 0.6 ps of static error with a drift of -0.001 ps per 10 cycles, and its transistor run was stopped by the bench's time-out, then 45 minutes and now 90.

The pump runs the code table's entry for the preset band (code 2 at tt and ss, code 1 at ff) with the 10 pF filter. The ss static error is within its 25 ps limit but above the 8 ps that the fallback budget needs, and the PFD and pump bench reads only 0.9 ps there at the same code; that difference is still to be found.

### Loop model

The `model` bench measures the blocks at each corner and runs the sampled loop model (`retsa/model.py`, model notes) over 125 to 200 MHz and the bands that the sequencer would use there, with the pump code table below. It then runs the logic's own sequence on the loop at that corner in Icarus for the lock time, and estimates the random jitter at phase 12 from device noise (`.noise` at the edges' bias points) weighted by the edge's sensitivity to charge kicks, with the loop's transfer from the model. Every figure in this table is from the model, with its parameters from the schematic blocks, and the jitter is an estimate.

| Figure | Limit | tt | ss | ff |
|---|---|---|---|---|
| Least loop bandwidth (MHz) | ≥ 3 | 3.56 | 4.18 | 0.82 |
| Greatest loop bandwidth (MHz) | ≤ 8 | 4.94 | 5.68 | 6.26 |
| Least phase margin (degrees) |  | 82.2 | 81.0 | 70.8 |
| Points where vreg drops out |  | 0 | 0 | 1 |
| Lock time from reset, worst over 125 to 200 MHz (µs) | ≤ 5 | 2.77 | 2.74 | 3.65 |
| Added rms jitter at phase 12, 10 kHz to 83 MHz, estimate (ps) | ≤ 2.5 | 1.87 | 2.46 | 1.63 |
| of which line, estimate (ps) |  | 1.17 | 1.58 | 1.01 |
| of which regulator, estimate (ps) |  | 1.26 | 1.51 | 1.07 |
| of which tap-12 level shifter, estimate (ps) |  | 0.68 | 1.10 | 0.65 |
| of which phase-12 buffer, estimate (ps) |  | 0.20 | 0.22 | 0.17 |
| of which receiver, estimate (ps) |  | 0.16 | 0.15 | 0.23 |
| CPU (s) |  | 367 | 427 | 366 |

| Band | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 |
|---|---|---|---|---|---|---|---|---|
| Pump code | 3 | 2 | 2 | 2 | 2 | 2 | 1 | 0 |

Both bandwidth rows are met everywhere except one point: at ff and 200 MHz band 6 draws about 760 µA, more than the regulator's fixed source leaves, so vreg drops out and the loop gain collapses there. The regulator's revision is open (`signoff/pending`). The lock time is worst at 125 MHz, where the logic clock is slowest, and the jitter estimate leaves out flicker noise and the pump, filter, PFD and bias (model notes).

### Logic

The logic (`rtl/`) holds the SPI register block, the sequencer and the skew calibration on one clock, `clk_logic`. Its ports, registers and sequences are in the [register map](register_map.md). It is checked by `make rtl-lint` (Verilator lint and a Yosys synthesis, no latch, loop or undriven net; 3918 generic cells), by the `reset` bench in Icarus, which counts 0 unknown output bits of 100 after reset, and by the `logic` bench, cocotb on Icarus closed around the loop model and a model of the skew detector (logic notes).

| Figure | Limit | Value |
|---|---|---|
| Failed cases | 0 | 0 |
| Cases run, the railed trims among them | ≥ 6 | 21 |
| Lock from reset at 125, 166.7 and 200 MHz, tt parameters (µs) | | 2.66, 2.00, 1.67 |
| Worst interval after calibration, 8 ps sigma errors (ps) | | 1.60 |

The lock times and the calibration figure are from the bench's own tt parameters (logic notes). The bench picks the detector's gain, bias and comparator offset, because the detector of the revised plan is not built yet.

### Supply ripple

The `ripple` bench puts 50 mV pp on the supply, one tone a run, with the receiver, bias, pump and filter (held at the lock voltage, loop open), regulator, line, shifters and the phase-12 buffer on transistors (ripple notes). `dj_pp_ps` is the peak-to-peak of tap 12's edge through its shifter against the line's input, after the trend is removed, and the rejection is the tone on vreg against the tone on the supply.

| Figure | Limit | tt | ss | ff |
|---|---|---|---|---|
| Deterministic jitter at tap 12, 5 MHz (ps pp) | ≤ 10 | 7.6 | 9.9 | 3.4 |
| Deterministic jitter at tap 12, 50 MHz (ps pp) | ≤ 10 | 12.4 | 21.5 | 3.5 |
| Same at the phase-12 output, receiver and buffer included, 5 MHz (ps pp) | ≤ 10, stretch | 21.7 | 37.5 | 42.4 |
| Same at the phase-12 output, receiver and buffer included, 50 MHz (ps pp) | ≤ 10, stretch | 9.4 | 14.5 | 27.2 |
| Regulator rejection in place, 5 MHz (dB) | ≥ 44 | 45.2 | 42.6 | 47.2 |
| Regulator rejection in place, 50 MHz (dB) | ≥ 44 | 44.7 | 41.3 | 46.2 |
| CPU, 5 MHz (s) | | 297 | 253 | 353 |
| CPU, 50 MHz (s) | | 137 | 114 | 169 |

The band lines run on a quiet rail inside the line (1 MΩ and 8 pF from the supply), which took the jitter from 63 to 86 ps down to the figures above. What is left at 50 MHz enters with the receiver's output edge and the regulator's rejection (ripple notes), and both rows stand in `signoff/pending`.

### Blocks

| Figure | Limit | tt | ss | ff | Bench |
|---|---|---|---|---|---|
| Shortest total delay (ns) | ≤ 5.0 | 2.88 | 3.86 | 2.18 | `line` |
| Longest total delay (ns) | ≥ 8.0 | 11.38 | 14.19 | 9.02 | `line` |
| Least band overlap (%) | ≥ 10 | 36.0 | 31.7 | 36.5 | `line` |
| Greatest band ratio | ≤ 1.99 | 1.685 | 1.608 | 1.717 | `line` |
| Rise and fall delay difference per stage (ps) |  | 3.9 | 10.6 | 6.2 | `line` |
| Mean trim step (ps) | 1.5 to 2.5 at tt | 2.03 | 2.46 | 1.71 | `trim` |
| Trim range, smaller side (ps) | ≥ 45 | 63.5 | 77.5 | 52.9 | `trim` |
| PFD reset time (ps) | ≤ 300 | 166 | 215 | 127 | `pfd` |
| Start-up decision at 0.8T, 0.95T / 1.05T, 1.2T, 1.6T | early / late | right | right | right | `pfd` |
| PFD and pump offset at code 2 (ps) | ≤ 10 | 1.7 | 0.9 | 2.8 | `pfdcp` |
| Share of a 10 mV vctrl step missing 50 ns later (%) | ≤ 0.3 | 0.038 | 0.082 | 0.007 | `reg` |
| Error 20 ns after a 0.5 mA load step, regulator alone (mV) |  | 0.27 | 0.17 | 0.09 | `reg` |
| vreg at vctrl 0.84 and 1.08 V (V) | 1.25 vctrl | 1.064, 1.350 | 1.064, 1.349 | 1.061, 1.348 | `reg` |
| Regulator phase margin (degrees), bandwidth (MHz) | | 53, 80 | 55, 61 | 50, 97 | `reg` |
| Regulator output noise at 1 MHz (nV/√Hz) |  | 11.1 | 14.3 | 8.7 | `reg` |
| `refok` high at 166.7 and 125 MHz, divider from power-up, no runt on `ckg` | right | right | right | right | `refrx` |
| `refok` falls after the last reference edge (ns) | 12 to 40 | 23.1 | 31.8 | 16.8 | `refrx` |
| Bias start-up (ns) | ≤ 200 | 13.4 | 20.8 | 7.7 | `bias` |
| Detector first proof (trim steps) | ≤ 1 at tt | 0.24 |  |  | `detector` |
| Detector gain (mV/ps), comparator offset null residual (ps) | | 14.8, -7.3 | | | `detector` |

The pump bench (`cp`, run by the pump's design outside CI with its first switch drivers) gives up/down matching within 0.16 % over 0.84 to 1.08 V at every corner, and 0.11 % at tt with the final drivers. The PFD and pump bench runs code 2, the code that the table gives the bands in use at 166.7 MHz at tt and ss.

The rise and fall difference of the worst band reaches 11.8 ps a stage at ss (15.7 ps with the first regulator). With an ideal supply (a scratch deck of the line alone) only bands 6 and 7 at the bottom of the range went past 3.4 ps at ss, where three edges are in the line at once, and the cause is not found yet. The line gain s = |d ln(delay)/d vreg| at the lock window is 1.6 to 2.1 /V per band at tt, 1.4 to 1.8 /V at ss and 1.7 to 2.1 /V at ff (`line`), above the plan's 1 to 1.5 /V, which is why the filter grew to 10 pF.

### Crossing corners

Each block's short bench ran once at the crossings (ss at -40 °C, ff at 125 °C and 1.71 V, and each extreme with the passives of the other), outside CI, with `make crossings` ([table](crossings.md)). Bias, receiver, divider and output buffer met every row. Two rows missed, and both stand in `signoff/pending`: the PFD read a line delay of 0.95T as late at ss and -40 °C, and the PFD and pump offset reached 12.1 ps against 10 at ff, 125 °C and 1.71 V. The regulator, line and detector benches have not run at the crossings yet.

## Tuning curves, lock, step response and noise

![Delay-line tuning curves](plots/tuning_curves.png)

![Lock transient](plots/lock_transient.png)

![Response to a 50 ps reference phase step, model against transistors](plots/step_response.png)

![Added phase noise at phase 12 by source, estimate](plots/phase_noise_sources.png)

The plots are drawn by `scripts/plots.py` from the tt runs of the `line`, `loop` and `model` benches in the CI run of commit 8d0a3be, whose tt figures equal those of the CI run of commit 196b4ab (schematic; the settling run's line is behavioural; the phase noise is an estimate from impulse sensitivities and device noise).

## CPU time of the benches

Each figure is the wall time of one bench run during the CI run of commit 196b4ab, with up to eight single-threaded ngspice runs at once on eight cores, so it is close to the CPU time. The loop's parts are the times that ngspice reports for its runs, which the bench prints. The `cp` bench is not run by CI, and its time comes from the pump's design runs.

| Bench | tt (s) | ss (s) | ff (s) |
|---|---|---|---|
| `loop` (two-run form, reltol 1e-4) | 1892 | 1588 | stopped after 361 |
| of which line fit, settling run, model decks, transistor run | 289, 398, 59, 1116 | 245, 363, 33, 915 | |
| `line` | 755 | 700 | 889 |
| `detector` | 971 | | |
| `model` (with lock time and jitter estimate) | 331 | 429 | 384 |
| `ripple`, 5 and 50 MHz | 319, 151 | 260, 121 | 311, 131 |
| `reg` | 28 | 28 | 28 |
| `pfd` | 118 | 113 | 122 |
| `pfdcp` (reltol 1e-4) | 82 | 75 | 77 |
| `trim` | 54 | 51 | 65 |
| `refrx` | 68 | 65 | 63 |
| `bias` | 3 | 3 | 3 |
| `logic`, `reset` (no corners) | 48, 1 | | |
| faults `trim_weights_swapped`, `blocked_count_cleared`, `filter_units` | 806 in all (CI run of commit 8d0a3be) | | |
| `cp` (outside CI) | about 480 | about 560 | about 510 |

The benches of that run took about 10,700 core-seconds with the loop stopped at ff, and the faults about 800 more. With the loop at ff at about 2,300 s (its development runs took 2,254 s with the 5 pF filter and 46 settling cycles, under a lighter load), a whole run comes to about 13,500 core-seconds, above the plan's budget of 13,000 and inside its ceiling of 14,400. That is about 113 minutes on a two-core machine (an estimate from the core-seconds), inside the 120 minutes that CI allows but with little room. The loop at ff, which starts first and runs about 45 minutes with eight runs sharing the machine, sets the wall time. The `reg` bench no longer runs the line, because the `ripple` bench reads the rejection in place, which saves about 1,900 core-seconds, and the new benches (`ripple`, the lock time and jitter estimate in `model`, the model decks in `loop`, `logic`, `refrx`, `bias`) and the 64-cycle settling run add about 3,300. The line bench that reads each point after vreg settles (about 1,100 core-seconds less) waits for the regulator's revision, and the overrun stands in `signoff/pending`.

## Design failures

Each block's notes give the failures met and how each was fixed, with the bench and corner that showed it.

| Block | Notes |
|---|---|
| Delay line and level shifter | [delayline](notes/delayline.md) |
| Regulator and bias | [regulator](notes/regulator.md) |
| Charge pump and filter | [chargepump](notes/chargepump.md) |
| PFD | [pfd](notes/pfd.md) |
| Receiver and divider | [refrx](notes/refrx.md) |
| Output buffer | [outbuf](notes/outbuf.md) |
| Skew detector and comparator | [skewdet](notes/skewdet.md) |
| Closed loop | [loop](notes/loop.md) |
| Loop model, lock time and jitter estimate | [model](notes/model.md) |
| Logic bench | [logic](notes/logic.md) |
| Supply ripple | [ripple](notes/ripple.md) |

## Known limits of the first cut

- The PFD's `early` reads "below T" only for line delays under about 0.96T at tt and 0.95T at ss, because the down flip-flop's set delay and the decision flip-flop's setup add up. At ss and -40 °C a delay of 0.95T reads late (crossing corners). The band search will pick one band faster when a band's shortest delay lies in that margin, and the acquisition time-out then falls back to b*.
- The output buffers draw about 155 uW each at tt (1.86 mW for twelve), the 32 level shifters about 0.84 mW, and the shunt regulator about 1.8 mW, against the plan's 1.2, 0.4 and 1.5 mW. The power row is not measured yet.
- The pump's clamp holds `vctrl` near `vbot` with a 37 mV ripple rather than a steady level (`cp`, every corner).
- The static phase error at ss is about 20 ps (`loop`, settling run), inside its 25 ps limit but far from the 8 ps that the fallback budget needs, and the PFD and pump alone read under 2 ps at the same code.
- Supply ripple at 50 MHz moves phase 12 by 12 ps at tt and 22 ps at ss against 10 ps (`ripple`), through the receiver's output edge and the regulator, whose rejection in place is 41 to 43 dB at ss against 44.
- The regulator's output noise at 1 MHz is 8.7 to 14.3 nV/√Hz against the plan's 6 (`reg`), and the jitter estimate puts it at 1.1 to 1.5 ps of the total.
- The loop bench's transistor run starts the idle skew detector's internal nodes at levels from the tt operating point, because at ff and -40 C its leakage-only nodes leave the operating point singular (loop notes).
- At ff the regulator's 1 mA source cannot carry the line in band 7 at `vtop` or in band 6 at 200 MHz (about 0.75 mA), so vreg sags there (regulator notes, `model`), and the loop bandwidth falls to 0.8 MHz at that one point. Two servoed sources were tried on the regulator alone and not adopted. The `line` bench keeps its fixed control range of 0.84 to 1.08 V until the regulator is revised, so at ff its rows are not judged at the corner's own `vtop` of 1.131 V.
- After a load step vreg recovers its last millivolt only slowly in the loop (loop notes), which is why the loop bench takes its static error from the settling run.
- A phase that calibration flags in `cal_fail` can leave its rail in later sweeps, and a stopped reference cannot raise `ref_lost`, because the logic clock stops with it (logic notes).
