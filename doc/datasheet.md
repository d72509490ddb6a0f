# RETSA datasheet

RETSA makes twelve sampling clocks, T/12 apart, from one 125 to 200 MHz reference. A twelve-stage inverter line on a regulated supply is locked so that tap0 to tap12 equals one reference period, each tap reaches its finger through a level shifter and an output buffer with a 6-bit trim, and a skew detector compares every adjacent falling-edge interval with the mean interval. The figures below are measurements of the schematic (hand-written SPICE with junction areas and estimated wire loads) and of the loop model, each naming the bench and corner that made it and saying which of the two it comes from. Nothing here is from an extracted layout yet.

## Ports

| Port | Direction | Meaning |
|---|---|---|
| `ref_in` | input | reference clock, 1.8 V CMOS |
| `ph1` to `ph12` | output | finger clocks; a finger samples on the falling edge |
| `clk_logic` | output | reference divided by two, for the logic, running from power-up |
| `en` | input | enables bias, regulator and pump |
| `wake` | input | high for the first part of the power-up wait, while the regulator and the band rail bypass their slow start-up nodes |
| `preset` | input | pulls `vctrl` to `vtop` (shortest delay) |
| `gate`, `start` | input | line input gate and PFD start (start rises while gate is low and the line is empty) |
| `band0` to `band2` | input | line band, 0 fastest |
| `icp0` to `icp2` | input | pump current, (4 + code) x 12.5 uA |
| `trimK_0` to `trimK_5` | input | trim code of phase K, 0 shortest, 32 midcode |
| `msel0` to `msel3`, `rsel0` to `rsel3`, `zero`, `run`, `rst` | input | measured and reference pair, null mode, integrate, reset |
| `cmpclk`, `os0` to `os5` | input | comparator clock and 6-bit offset trim |
| `refok`, `early`, `lockok` | output | reference present, start-up decision, lock window |
| `cmpp`, `cmpn` | output | comparator decision |
| `vdda`, `vssa` | supply | 1.8 V ±5 % |

The plan's port lists hold, with these changes: `delayline` has a `vdda` port, because its band-bit complements and its dummy level shifters run from the 1.8 V supply, and `delayline` and `regulator` take `wake` (the regulator also the band bits, which set its source).

## Operating conditions and models

Corners are tt at 27 °C and 1.80 V, ss at 125 °C and 1.71 V with high resistors and capacitors, and ff at -40 °C and 1.89 V with low resistors and capacitors. Every net inside a block carries 1 fF of estimated wire, every net between blocks 10 fF (about 50 um of metal), and each finger clock 20 fF with 10 Ω, which the finger load of the benches holds.

## Results

The figures are from the whole CI run of commit c9ef07c (`.ci/run`, so `signoff run signoff/retsa.toml` on a clean clone), from the schematic unless a table says model, except where a table or note names another run.

### Closed loop

The loop bench takes the specification's two-run form at 166.7 MHz (`retsa/loop_bench.py`, loop notes). A line fit measures the transistor line's delay and supply current against vreg in the preset band. A settling run then holds the receiver, divider, bias, PFD, pump, filter, regulator and the end level shifters with their buffers on transistors, with the line behavioural and fitted to that measurement, and runs 56 cycles from preset codes, `refok` high and a vctrl about 40 ps from lock, at reltol 1e-4. The model's pump, PFD and regulator decks then run at the settled point. Last, after five idle cycles, ten reference cycles run on the whole IP on transistors, started at the settled vctrl, and every reference edge after the fifth compared cycle comes 50 ps late.

`locked` asks that the settling run hold every one of its last 32 cycles within 25 ps with a drift under 1 ps per 10 cycles and `lockok` high, and that the transistor run show twelve phases a period in order and correct the phase step. That correction is a jump within 10 ps of -50 ps at the step's comparison, vctrl falling across it, and an error back within 15 ps of the static error four cycles later. The static phase error is the settling run's mean over its last 32 cycles, printed only when `locked` is 1. The model's error is the largest difference between the transistor run's error sequence (about its mean over the three cycles before the step) and the model's response to the same step, over the step's comparison and the four cycles after it, in percent of 50 ps.

| Figure | Run | Limit | tt | ss | ff |
|---|---|---|---|---|---|
| `locked` | both | 1 | 1 | 1 | 1 |
| Static phase error (ps) | settling | ≤ 25 (design 8) | 1.9 | 3.4 | 1.7 |
| Drift over the last 32 cycles (ps per 10 cycles) | settling | < 1 | -0.017 | -0.298 | -0.175 |
| Settled vctrl (V) | settling |  | 0.917 | 0.885 | 0.967 |
| Line gain d ln D/d vreg in the preset band (1/V) | line fit |  | 1.94 | 1.79 | 1.77 |
| First error compared (ps) | transistor |  | -1.3 | -9.0 | 4.4 |
| Mean of the three cycles before the step (ps) | transistor |  | 0.4 | -1.6 | 1.2 |
| Five cycles before the step inside 25 ps, `lockok` high (1 yes) | transistor |  | 1 | 1 | 1 |
| Twelve phases a period in order (1 yes) | transistor | 1 | 1 | 1 | 1 |
| Worst interval error at the fingers, trims at midcode, no mismatch (ps) | transistor | ≤ 10 | 1.8 | 2.1 | 2.5 |
| Error jump at the step (ps) | transistor | -50 ± 10 | -50.8 | -49.1 | -52.9 |
| Error four cycles after the step (ps) | transistor | within 15 | 6.9 | 9.5 | 3.0 |
| vctrl change across the step's comparison (mV) | transistor | negative | -0.59 | -0.60 | -0.52 |
| Loop gain per cycle G | model at the lock point |  | 0.165 | 0.139 | 0.148 |
| Model against transistors (%) | transistor and model | ≤ 20 | 6.5 | 8.7 | 8.7 |
| CPU: fit, settling, model decks, transistor (s) | | | 95, 174, 21, 518 | 64, 146, 19, 411 | 121, 189, 23, 657 |

Every phase path from tap to finger is a copy of the others: the thirteen used shifters sit in one block (`tapshifters`), and each drives one buffer input and one PFD input, the PFD itself on `t0` and `t12` and a copy of its input elsewhere. The wrap interval was 29.2, 46.0 and 17.9 ps short of T/12 before (design review R5-11); it now sits within 2.5 ps at every corner. The presets of the loop bench are 3 mV below the settled levels (vctrl 0.914, 0.882 and 0.964 V in bands 3, 1 and 6 at tt, ss and ff). The settling deck starts the receiver's retiming latch closed, because at tt the operating point let the first reference pulse into the line before `start` (loop notes). The transistor run ties the idle skew detector's `rst` high, which clears every clocked node, so it needs no stored initial levels.

The pump runs the code table's entry for the preset band (code 2 at tt and ss, code 1 at ff) with the 10 pF filter. The ss static error fell from 18.6 to 3.1 ps (3.4 ps with the 56-cycle settling run) when the pump's switch gates got faster edges under their wire loads and both switches got half-size dummies (pump notes), so every corner is inside the 8 ps that the fallback budget allows for it.

### Loop model

The `model` bench measures the blocks at each corner and runs the sampled loop model (`retsa/model.py`, model notes) over 125 to 200 MHz and the bands that the sequencer would use there, with the pump code table below. It then runs the logic's own sequence on the loop at that corner in Icarus for the lock time, and estimates the random jitter at phase 12 from device noise (`.noise` at the edges' bias points) weighted by the edge's sensitivity to charge kicks, with the loop's transfer from the model. Every figure in this table is from the model, with its parameters from the schematic blocks, and the jitter is an estimate.

| Figure | Limit | tt | ss | ff |
|---|---|---|---|---|
| Least loop bandwidth (MHz) | ≥ 3 | 3.36 | 3.80 | 3.64 |
| Greatest loop bandwidth (MHz) | ≤ 8 | 4.67 | 5.16 | 5.36 |
| Least phase margin (degrees) |  | 82.9 | 81.7 | 82.2 |
| Lock time from reset, worst over 125 to 200 MHz, 96-cycle power-up wait included (µs) | ≤ 5 | 3.55 | 3.52 | 4.45 |
| Added rms jitter at phase 12, 10 kHz to 83 MHz, estimate (ps) | ≤ 2.5 (stretch 1.5) | 1.35 | 1.75 | 1.37 |
| of which line, estimate (ps) |  | 0.85 | 1.21 | 0.70 |
| of which regulator, estimate (ps) |  | 0.89 | 1.01 | 0.76 |
| of which tap-12 level shifter, estimate (ps) |  | 0.38 | 0.48 | 0.84 |
| of which phase-12 buffer, estimate (ps) |  | 0.23 | 0.27 | 0.23 |
| of which receiver, estimate (ps) |  | 0.25 | 0.47 | 0.18 |
| of which pump, estimate (ps) |  | 0.18 | 0.23 | 0.14 |
| CPU (s) |  | 340 | 319 | 296 |

| Band | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 |
|---|---|---|---|---|---|---|---|---|
| Pump code | 3 | 2 | 2 | 2 | 2 | 2 | 1 | 0 |

Both bandwidth rows are met at every corner, ff at 200 MHz included, since the regulator's source is set by the band (regulator notes). Its model deck runs each lock point in its own band. The lock time is worst at 125 MHz, where the logic clock is slowest, and it counts the power-up wait of 96 logic cycles. The jitter estimate sweeps every node's noise from 10 kHz to 1 GHz, weights flicker by the square of the mean impulse sensitivity and the white part by its mean square, and adds the pump at its lock state (model notes). The filter is a MIM capacitor, which has no noise in the kit's models, and the PFD's own edge noise is left out.

### Logic

The logic (`rtl/`) holds the SPI register block, the sequencer and the skew calibration on one clock, `clk_logic`. Its ports, registers and sequences are in the [register map](register_map.md). It is checked by `make rtl-lint` (Verilator lint and a Yosys synthesis, no latch, loop or undriven net; 4775 generic cells), by the `reset` bench in Icarus, which counts 0 unknown output bits of 102 after reset, and by the `logic` bench, cocotb on Icarus closed around the loop model and a model of the skew detector (logic notes).

| Figure | Limit | Value |
|---|---|---|
| Failed cases | 0 | 0 |
| Cases run, the railed trims among them | ≥ 6 | 22 |
| Lock from reset at 125, 166.7 and 200 MHz, tt parameters (µs) | | 2.66, 2.00, 1.67 |
| Worst interval after calibration, 8 ps sigma errors (ps) | | 1.56 |
| Longest calibration at 125 MHz, null and up to 24 sweeps (ms) | ≤ 2 (plan) | 0.69 |

The lock times and the calibration figures are from the bench's own tt parameters (logic notes). The bench still picks the detector's gain, bias and comparator offset, and adds a first pulse 0.3 mV short in every window; the measured figures of the transistor detector (skewdet notes) are not taken in yet. The null runs nine windows of two logic cycles, so that it holds the pulse pairs and window starts of a measurement, and each balancing sweep takes its readings against a twelfth of the last two sweeps' totals, so that the null's rounding does not pile onto the wrap interval (logic notes).

### Supply ripple

The `ripple` bench puts 50 mV pp on the supply, one tone a run, with the receiver, bias, pump and filter (held at the lock voltage, loop open), regulator, line, shifters and the phase-12 buffer on transistors (ripple notes). `dj_pp_ps` is the peak-to-peak of tap 12's edge through its shifter against the line's input, after the trend is removed, and the rejection is the tone on vreg against the tone on the supply. The bench runs at a 10 ps step cap, and a second run at 5 ps checks it (row `ripple_step_agreement`, below).

| Figure | Limit | tt | ss | ff |
|---|---|---|---|---|
| Deterministic jitter at tap 12, 5 MHz (ps pp) | ≤ 10 | 6.52 | 8.20 | 5.02 |
| Deterministic jitter at tap 12, 50 MHz (ps pp) | ≤ 10 | 4.73 | 10.36 | 3.90 |
| Same at the phase-12 output, receiver and buffer included, 5 MHz (ps pp) | ≤ 10, stretch | 21.2 | 27.5 | 15.6 |
| Same at the phase-12 output, receiver and buffer included, 50 MHz (ps pp) | ≤ 10, stretch | 18.3 | 27.9 | 13.5 |
| of which the phase-12 buffer's tone, 5 MHz (ps pp) |  | 14.7 | 18.9 | 10.6 |
| of which the phase-12 buffer's tone, 50 MHz (ps pp) |  | 14.7 | 18.9 | 10.4 |
| Regulator rejection in place, 5 MHz (dB) | ≥ 44 | 48.3 | 47.2 | 47.7 |
| Regulator rejection in place, 50 MHz (dB) | ≥ 44 | 46.1 | 41.5 | 44.8 |
| Change of the judged figures with the step halved, ff, 5 MHz (ps) | ≤ 1 | | | 0.34 |
| CPU, 5 MHz (s) |  | 423 | 379 | 429 |
| CPU, 50 MHz (s) |  | 199 | 163 | 185 |

The receiver's gated path runs from vreg, the band lines run on a quiet rail inside the line (1 MΩ and 8 pF from the supply), and the wells of the line's band switches sit on that rail as well (ripple notes). At ss and 50 MHz the tap-12 figure misses by 0.36 ps and the rejection by 2.5 dB: the line's share (4.8 ps) follows the tone on vreg, and the tap shifter's latch on the supply adds 4.8 ps, 56° from it. Five attempts are recorded in the ripple notes, and both rows stand in `signoff/pending`. The full-path figure is a stretch row and is missed at every corner and tone; the phase-12 buffer's trim stage, whose trip point follows the supply, carries 10.4 to 18.9 ps of it, and is taken with the buffers.

### Start-up

The `startup` bench runs the logic's own power-up in Icarus at 200 MHz, where the counted wait is shortest, and drives bias, pump, filter, regulator, the line as its load in band 4 and the band rail from `en` low with those edges (startup notes). The sequencer holds `wake` high for 80 logic cycles and starts the search after 96. `vctrl` starts at 0 V and the pump presets it through a buffer of `vtop`.

| Figure | Limit | tt | ss | ff |
|---|---|---|---|---|
| vreg off its `.op` value when the wait ends (mV) | ≤ 2 | 0.42 | 0.24 | 0.77 |
| Band rail off its `.op` value when the wait ends (%) | ≤ 2 | 0.036 | 0.456 | 0.034 |
| vctrl off its `.op` value when the wait ends (mV) |  | 0.17 | 0.43 | 0.10 |
| vreg within 2 mV for good after `en` (µs) |  | 0.54 | 0.69 | 0.41 |
| CPU (s) |  | 174 | 140 | 172 |

At the crossing ss_n40C_1v71 `vreg` misses by 41.6 mV and settles after 2.85 µs, because the regulator's source-gate switch has little gate drive there (`signoff sim benches/crossings.toml startup`, commit a24a8c9, schematic; `signoff/pending`).

### Power

The power bench is not built yet. These supply currents are measured on the blocks alone (schematic).

| Block, tt | Current or power | Run |
|---|---|---|
| Regulator, bands 0 to 7 | 1.52, 1.67, 1.81, 1.95, 2.09, 2.23, 2.36, 2.50 mA | regulator with the legs sized for the widened line at the band's ff load, scratch operating points, branch commit 5837438 |
| Line from `vreg` at `vtop` and 200 MHz, bands 0 to 7 | 0.87 to 1.94 mA (see Blocks) | `line`, this CI run |
| Receiver and divider | 95.5 µW (receiver) | `refrx`, CI run of commit 66cb996 |
| Pump's preset buffer | about 0.46 mA while presetting, 10 µA bias leg always | pump notes |

The line's nodes now carry a shifter input stage of the line inverter's size, so the line is twice its first width and draws about twice its first current (0.84 mA at tt in band 3 at lock). The band-set source is sized for each band's ff current at `vtop` and 200 MHz, so at tt the shunt takes the rest, and regulator and line alone come to about 3.5 mW at tt in band 3. The analog blocks alone draw more than 6 mW at tt when locked at 166.7 MHz, so the power row is missed before the logic is added. A regulator source that follows the load is not built (`signoff/pending`, `regulator_supply_current`).

### Blocks

| Figure | Limit | tt | ss | ff | Bench |
|---|---|---|---|---|---|
| Shortest total delay, at each corner's own `vtop` (ns) | ≤ 5.0 | 2.77 | 3.92 | 2.00 | `line` |
| Longest total delay, at each corner's own `vbot` (ns) | ≥ 8.0 | 11.30 | 14.61 | 8.13 | `line` |
| Least band overlap (%) | ≥ 10 | 32.5 | 29.2 | 28.4 | `line` |
| Greatest band ratio | ≤ 1.99 | 1.688 | 1.592 | 1.648 | `line` |
| Rise and fall delay difference per stage, worst band (ps) |  | 2.4 | 2.1 | 2.3 | `line` |
| Line current from `vreg` at `vtop` and 200 MHz, band 0, 3, 7 (mA) |  | 0.87, 1.32, 1.93 | 0.87, 1.31, 1.89 | 0.88, 1.35, 1.98 | `line` |
| Mean trim step (ps) | 1.5 to 2.5 at tt | 2.03 | 2.46 | 1.71 | `trim` |
| Trim range, smaller side (ps) | ≥ 45 | 63.5 | 77.5 | 52.9 | `trim` |
| PFD reset time (ps) | ≤ 300 | 166 | 215 | 127 | `pfd` |
| Start-up decision at 0.8T, 0.95T / 1.05T, 1.2T, 1.6T | early / late | right | right | right | `pfd` |
| PFD and pump offset at the loop's band, code and level (ps) | ≤ 10 | 3.0 | 3.4 | 1.8 | `pfdcp` |
| Pump up and down matching over `vbot` to `vtop`, codes 0 to 3 (%) | ≤ 1 | 0.10 | 0.06 | 0.16 | `pump` |
| Preset from `vbot` to within 1 mV of `vtop` (ns) | ≤ 20 | 11.8 | 11.4 | 12.2 | `pump` |
| Clamp, `vctrl` off `vbot` with the pump pulling down (mV) | ≤ 20 | 17.2 | 18.9 | 16.0 | `pump` |
| Share of a 10 mV vctrl step missing 50 ns later (%) | ≤ 0.3 | 0.004 | 0.007 | 0.007 | `reg` |
| Error 20 ns after a 0.5 mA load step, regulator alone (mV) |  | 0.04 | 0.08 | 0.03 | `reg` |
| vreg at vctrl 0.84 and 1.08 V (V) | 1.25 vctrl | 1.062, 1.351 | 1.066, 1.351 | 1.059, 1.349 | `reg` |
| Regulator phase margin (degrees), bandwidth (MHz) | | 44, 114 | 49, 87 | 42, 135 | `reg` |
| Regulator output noise at 1 MHz, highest above 1 MHz (nV/√Hz) | 6 (plan) | 6.7, 9.3 | 8.7, 11.4 | 5.4, 7.7 | `reg` |
| `refok` high at 166.7 and 125 MHz, divider from power-up, no runt on `ckg` | right | right | right | right | `refrx` |
| `refok` falls after the last reference edge (ns) | 12 to 40 | 23.2 | 31.8 | 16.8 | `refrx` |
| Bias start-up (ns) | ≤ 200 | 13.4 | 20.8 | 7.7 | `bias` |
| Detector null residual, two mismatch samples (ps) | ≤ 0.25 | 0.39, 0.41 | 1.21, 12.1 | 1.23, 0.59 | `detector` |
| Detector pair offsets, sigma an interval, two samples (ps) | ≤ 0.4 | 5.10, 5.01 | 6.52, 6.42 | 3.12, 3.19 | `detector` |
| Detector first proof, two samples (trim steps) | ≤ 1 | 3.31, 1.38 | 3.55, 5.17 | 2.57, 1.22 | `detector` |
| Detector gain (mV/ps a pulse pair), two samples | | 0.191, 0.220 | 0.231, 0.288 | 0.200, 0.217 | `detector` |

The `pfdcp` bench drives the PFD through line stages and the tap shifters on the regulator's `vreg`, with bias, `vtop` and `vbot` from the bias block, at the band, pump code and lock level that the loop uses at each corner, and divides the filter's charge over the cycles by the pump gain measured in the same run (pump notes, where the old and the new figures stand side by side). The `pump` bench holds the bias block, the pump and the filter, and drives the pump through inverters of the PFD's output size.

The line bench runs at each corner's own `vbot` and `vtop` from the bias block, through the regulator and from the receiver's gated path, all bands in one transient a level by `alter`, and reads each edge pair only once `vreg` has settled and the band lines have reached the band rail (delay line notes). With edges read that way the rise and fall difference is 2.1 to 2.4 ps a stage, and the earlier 9.5 to 19.5 ps at ss came from edges read inside the regulator's recovery and from narrow pulses. The line gain s = |d ln(delay)/d vreg| is 1.56 to 1.83 /V per band at tt, 1.60 to 1.80 at ss and 1.44 to 1.70 at ff (`line`).

The detector and comparator are written by hand (skewdet notes): static pair selects, each pair's pulse formed in its own NOR gate onto one wired line, the window closed at the falling edge of phase k+1 and the sign toggle cleared at every window, and a 6-bit current trim in the comparator. The bench drives the twelve output buffers at exactly T/12 of a 200 MHz reference and runs at reltol 1e-4, where its own floor without mismatch is 0.43 ps rms of pair offsets and 0.88 ps of null residual. The tt detector figures come from the CI run of commit 93f586e and the ss and ff figures from `signoff sim` at those corners on the same commit (schematic). CI runs the two tt samples, because six runs take about 3,700 core-seconds (`signoff/pending`). That commit gave the bench's code search 5.5 ns of clock low a decision, because with 0.5 ns the comparator answered the opposite of its last decision, and took the operating point by source stepping, because gmin stepping had ended on a false state at ff seed 1 (skewdet notes). The pair offsets, 3 to 6.5 ps rms, come from the detector's own mismatch, and the null residual and first proof follow them. All three rows stand in `signoff/pending`. At ss seed 2 the two null windows read 18.6 ps apart, which is not traced.

### Crossing corners

Each block's short bench ran once at the crossings (ss at -40 °C, ff at 125 °C and 1.71 V, and each extreme with the passives of the other), outside CI, with `make crossings` ([table](crossings.md)). Bias, receiver, divider and output buffer met every row. The PFD and the PFD-pump bench ran again on the new pump and PFD (commit 4f2c1d6, schematic): the start-up decision is right at ss and -40 °C, and the pump offset is 1.1 ps at ff, 125 °C and 1.71 V (12.1 ps before) and 8.6 ps at ss with low passives. The `startup` bench ran at ss and -40 °C and missed its `vreg` row there (41.6 mV, Start-up above), and the receiver's rows were met at ss and -40 °C and at ff, 125 °C and 1.71 V on its gated path on vreg (receiver notes). The regulator, line, pump and detector benches have not run at the crossings yet.

## Tuning curves, lock, step response and noise

![Delay-line tuning curves](plots/tuning_curves.png)

![Lock transient](plots/lock_transient.png)

![Response to a 50 ps reference phase step, model against transistors](plots/step_response.png)

![Added phase noise at phase 12 by source, estimate](plots/phase_noise_sources.png)

The plots are drawn by `scripts/plots.py` from the tt runs of the `line`, `loop` and `model` benches in the CI run of commit 8d0a3be, whose tt figures equal those of the CI run of commit 196b4ab (schematic; the settling run's line is behavioural; the phase noise is an estimate from impulse sensitivities and device noise).

## CPU time of the benches

The loop, model, ripple, start-up, logic and detector figures are the ngspice times that those benches print, and the others the wall time of one run (from its deck to the last line of its log), during the CI run of commit c9ef07c with up to eight single-threaded runs at once on eight cores, so close to their CPU time.

| Bench | tt (s) | ss (s) | ff (s) |
|---|---|---|---|
| `loop` (two-run form, reltol 1e-4) | 743 | 631 | 883 |
| of which line fit, settling run, model decks, transistor run | 81, 170, 22, 470 | 71, 165, 18, 378 | 115, 176, 22, 570 |
| `line` | 213 | 241 | 205 |
| `detector`, two mismatch samples at the typical corner | 738, 743 |  |  |
| `model` (with lock time and jitter estimate) | 152 | 173 | 152 |
| `ripple`, 5 and 50 MHz (10 ps step) | 423, 199 | 379, 163 | 429, 185 |
| `ripple_step`, 5 MHz, the ripple deck at 10 and 5 ps |  |  | 1285 |
| `startup` | 91 | 83 | 86 |
| `refrx` | 64 | 58 | 63 |
| `pfdcp` | 58 | 46 | 62 |
| `pump` | 49 | 42 | 67 |
| `pfd` | 52 | 45 | 50 |
| `reg` | 24 | 24 | 25 |
| `trim` | 20 | 19 | 23 |
| `bias` | 1 | 1 | 1 |
| `logic`, `reset` (no corners) | 30, 0 | | |
| faults `trim_weights_swapped`, `blocked_count_cleared`, `filter_units`, `null_eighteen_windows` | 60, 27, 504, 30 | | |

The benches come to about 9,020 core-seconds and the faults, which rerun the `trim` and `model` rows at every corner and the `logic` bench twice, to about 620 more, so the whole run is about 9,640 core-seconds against the plan's budget of 13,000, about 80 minutes on a two-core machine of the same pace (an estimate from the core-seconds). The whole CI run took 2231 s (37 minutes) of wall time on eight cores, the faults' 334 s included. The ripple bench and its step check take about 3,060 of those core-seconds. The CI run of commit 5f67be2, with the same benches and figures on the same machine, took about 7,000 core-seconds and 1614 s, so the machine's pace alone moves the total by more than a third. The CI run of commit f47b6ec, on a machine that other simulations shared, ran the benches that it had 1.6 to 1.9 times slower than the CI run of commit 204eb42, whose pace was about that of this run; at that pace this run would pass 13,000 core-seconds, so the budget holds only on a quiet machine (`signoff/pending`, `ci_cpu_budget`). The detector at ss and ff, outside CI, took 562 and 517 s and 687 and 732 s (commit 39ec494). No bench run but the loop's and the ripple step check's takes more than 15 minutes of CPU at any corner.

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
| Start-up from reset | [startup](notes/startup.md) |
| Logic bench | [logic](notes/logic.md) |
| Supply ripple | [ripple](notes/ripple.md) |

## Known limits of the first cut

- The skew detector's pair offsets are 3 to 6.5 ps rms against 0.4 ps, from its own mismatch (skewdet notes). Its three rows stand in `signoff/pending`, it is run at 200 MHz only, and the logic bench still runs on an assumed detector.
- Regulator and line draw 1.5 to 2.5 mA at tt, because the line doubled with its shifter inputs and the regulator's band-set source is sized for ff. The analog blocks alone already exceed the 6 mW power row at tt.
- The regulator's rejection at 50 MHz at ss, read in place, is 41.5 dB against 44, and the deterministic jitter at tap 12 there is 10.4 ps against 10 (ripple notes). Its output noise is 6.8 to 8.9 nV/√Hz at 1 MHz on the regulator before its legs were resized, against the plan's 6 (regulator notes).
- Supply ripple moves the phase-12 edge at the finger by 13.5 to 27.9 ps pp, so it misses the stretch row at every corner, ff included, mostly through the output buffer's trim stage, whose trip point follows the supply.
- The mismatch run of the phase path reads up to 26.1 ps of worst interval at ss at midcode against the fallback budget's 24 ps for mismatch (delay line notes).
- At ss and -40 °C `vreg` is 42 mV from its level when the power-up wait ends, because the regulator's source-gate switch has little gate drive there (startup notes).
- After a load step vreg recovers its last millivolt only slowly in the loop (loop notes), which is why the loop bench takes its static error from the settling run.
- The pump's preset level spreads about 6.7 mV rms with mismatch at tt (pump notes).
- A phase that calibration flags in `cal_fail` can leave its rail in later sweeps, and a stopped reference cannot raise `ref_lost`, because the logic clock stops with it (logic notes).
