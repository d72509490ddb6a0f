# Skew detector and comparator

The detector is written by hand (`circuits/skewdet.sp`, 403 transistors with its two flip-flops) and holds no counter. The logic enables the measured pair and one reference pair with static selects (`msel`, `rsel`), and a pair's pulse runs from phase p+1 falling to phase p+2 falling. Every pin drives one tap inverter and a second inverter behind it, and every pair forms its own pulse in a NOR of the two taps and pulls one wired line low through a single device and two predecoded enable branches below it, one for the measured select and one for the reference select. `zero` holds the reference branch off, so the null enables the measured pair alone.

`run` is retimed by a static flip-flop clocked at phase k+1 falling, the start of the measured pulse, taken from a copy of the measured enables on a second line. The retimed level passes a latch that is open only between pulses, so the window edge falls at the end of the measured pulse, which is the falling edge of phase k+2 that the plan asks for. A pulse counts whole or not at all, and a window always meets the reference first and the measured pulse last. The sign toggle is clocked at the end of each gated pulse and cleared while the window is shut, so the first pulse of every window charges negative. `rst` shorts the integrator to the park level and clears the flip-flop and the latch, so the idle detector (`rst` high) holds no clocked state and the loop deck needs no initial levels for it.

The bridge steers a 20 uA source and a 20 uA sink between `intp`, `intn` and the park node. The steering gates swing between a rail and an on level (about 0.6 V for the PMOS side, 1.05 V for the NMOS side), so the source and sink nodes stay put and the steering stays saturated. Each level carries four 10 x 10 um MOS capacitors, so a pulse moves it by only a few mV and a pulse reads within about 0.1 mV the same whether its reference came two or ten intervals before it. Between pulses both currents run through the dump devices to the park node. One complex gate of the gated pulse and the two steering enables releases the dumps once a steering pair is on, and puts them back as soon as the gated pulse ends, ahead of the steering, so neither node is ever left floating. These hand-overs take the same time for every pair and cancel between the measured and the reference pulse.

The line's pull-down devices are wide enough that the gated pulse ends up within 30 ps of its interval at every corner, and the steering drivers settle well inside it, so the charge of a pulse follows its interval with a constant offset. Over interval changes of -20 to +40 ps the gain is 0.16 to 0.18 mV/ps a pulse pair at ss and at ff. At tt it is 0.18 to 0.19 mV/ps above equal spacing but 0.12 mV/ps in the 20 ps below it, where the end of the measured pulse passes the rising edge of the opposite phase (scratch deck with ideal phases, pair 0 against reference 6, reltol 1e-4, seed 1, commit b2c3e53, schematic). One pulse moves the differential by 62 mV at ss, 70 mV at tt and 86 mV at ff on 2 x 200 fF (first null window of the detector bench, seed 1, scratch deck cut to 24 ns, same commit), against about 0.1 V in the plan. The retiming line's pull-up is sized so that the window also opens at 200 MHz at ss (same scratch deck with a 5 ns period), which the bench does not cover.

| Port | Use |
| --- | --- |
| `ph1` ... `ph12` | finger pins |
| `msel0..3`, `rsel0..3` | measured and reference pair, 0 to 11, static while `run` is high |
| `zero` | null: the measured pair alone, alternating sign |
| `run` | window request, retimed at phase k+2 falling |
| `rst` | integrator to park, clocked state cleared |
| `ibias` | 10 uA from the bias block |
| `intp`, `intn` | integrator, to the comparator |

The comparator (`circuits/strongarm.sp`) is a StrongARM latch with an SR latch behind it. Its input pair and latch NMOS are low-threshold devices, because with regular devices at the integrator's 0.8 V the pair starved and the latch did not resolve within 2.5 ns (comparator scratch bench, tt, schematic). The offset trim draws c unit currents of about 0.3 uA from `dn` against 32 from `dp`, binary copies of one unit fed from a local reference, so code 32 is balanced. With mismatch the carries step unevenly (see Comparator decisions toggle in the bench's code search). The trip point rises with the code by about 1.1 mV a code (comparator scratch bench, tt, schematic, with units of 0.4 uA: -48 to +40 mV over the codes, 4 mV resolution), as the logic's successive approximation expects.

## Loop deck

The loop deck holds `rst` high and the selects, `run` and `zero` low, so the detector idles with its flip-flop, latch and toggle cleared, and the deck no longer starts any detector node from stored levels. The transistor run of the loop bench took 854.9 s of CPU at tt with the generated detector and its stored levels (commit 398d9eb) and 765.3 s with this detector idle (commit d9ac9df), both locked with 7.1 ps of static phase error (loop, tt, schematic). The ff operating point, which had needed the stored levels, was not run again.

## Detector bench

`benches/detector.sp` drives the twelve output buffers from level-shifter edges through 50 Ohm, loads each pin with a finger and takes the detector's and the buffers' bias from the bias block. The edges sit at exactly T/12 of a 200 MHz reference, the top of the input range, so that the intervals differ by mismatch alone. The control section plays the logic: it stops the transient, sets the selects, `run`, `rst`, `cmpclk`, the offset trim and buffer 2's code, and reads the integrator before and after every window. One transient of 269 ns holds:

- two null windows of two periods on pair 0, then a successive approximation of the offset trim on the held reading, 2.5 ns a decision;
- pair 0 against references 2 to 10, one period each and in the logic's order, then one decision on pair 0's reading at the null code;
- pair 6 against references 8 to 4, so that every pair is read against two measured pairs;
- pair 0 against reference 6 straight after a reset, once with buffer 2 at code 24 and once at code 40, so that the two readings differ in interval 0 by about 16 trim steps around midcode and give the gain apart from the pair offsets.

After the transient every segment measures the intervals of its own integrated pulses at the pins, the measured pair's and the reference's. `retsa/detector_post.py` fits each reading as g (dk - dj) + u_k - u_j + b with those intervals and the offsets u summing to zero, takes each null window's reading less g times the difference of its two pulses' intervals, and prints:

| Figure | Meaning |
| --- | --- |
| `gain_mv_per_ps` | g, integrator change for 1 ps of dk - dj in one pulse pair |
| `bias_ps` | b / g |
| `null_bias_ps` | mean null window reading / g |
| `null_residual_ps` | abs(b - null bias) / g, row `detector_null_residual` |
| `null_spread_ps` | difference of the two null windows / g |
| `pair_offset_sigma_ps`, `pair_offset_worst_ps` | rms and worst of u / g, row `detector_pair_offsets` |
| `fit_residual_mv` | rms of the readings less the fit |
| `trim_step_ps` | buffer 2's step from the two gain segments |
| `flip_code`, `equal_code`, `proof_steps` | first proof, row `detector_first_proof` |
| `decision_agrees` | 1 when the comparator's decision matches the sign of the readings |

The first proof places the code of buffer 2 at which the decision on pair 0's nine readings would change sign at the null code (nine null readings, as the logic's null holds as many pulse pairs as a measurement), and compares it with the code at which interval 0 equals the mean of its nine references.

A null window of two periods holds one pulse pair, as a measuring window of one period does, so any effect of a window's start weighs the same in both. The first pulse of a window comes out about 0.3 mV short (scratch bench with ideal phases, tt, schematic), and the logic's null runs nine windows of two logic cycles against nine of one in a measurement for the same reason (logic notes).

## Figures

| Figure | tt seed 1 | tt seed 2 | ss seed 1 | ss seed 2 | ff seed 1 | ff seed 2 |
| --- | --- | --- | --- | --- | --- | --- |
| gain, mV/ps a pulse pair | 0.191 | 0.220 | 0.231 | 0.288 | 0.200 | 0.217 |
| bias, ps | 5.64 | 3.61 | 1.61 | 0.68 | 7.15 | 8.65 |
| null bias, ps | 5.25 | 4.03 | 0.39 | 12.81 | 5.91 | 8.06 |
| null residual, ps (row 0.25) | 0.39 | 0.41 | 1.21 | 12.12 | 1.23 | 0.59 |
| null spread, ps | 0.52 | 0.67 | 0.26 | 18.64 | 0.70 | 0.91 |
| pair offsets rms, ps (row 0.4) | 5.10 | 5.01 | 6.52 | 6.42 | 3.12 | 3.19 |
| worst pair offset, ps | 8.30 | 13.59 | 11.58 | 17.78 | 5.05 | 8.88 |
| fit residual, mV | 0.076 | 0.120 | 0.151 | 0.214 | 0.059 | 0.129 |
| first proof, buffer steps (row 1) | 3.31 | 1.38 | 3.55 | 5.17 | 2.57 | 1.22 |
| buffer 2's trim step, ps | 1.94 | 2.07 | 2.30 | 2.46 | 1.66 | 1.73 |
| decision agrees with the readings | 1 | 0 | 1 | 1 | 1 | 1 |
| null code | 25 | 47 | 24 | 48 | 25 | 47 |

The tt columns come from the CI run of commit 93f586e and the ss and ff columns from `signoff sim signoff/retsa.toml detector --corner ss_125C_1v71,ff_n40C_1v89 --samples 2` on the same commit, which gives the code search 5.5 ns of clock low a decision and takes the operating point by source stepping (see the two entries at the end of Design failures met). Both runs shared the machine, so their CPU (1,030 to 1,540 s a run) is not the bench's; six runs at once took 517 to 732 s on commit 39ec494.

Every sample at every corner integrates, ss included. The pair offsets are 3 to 6.5 ps rms, far above the bench's floor (0.43 ps at this tolerance and 0.26 ps at 3e-5, Bench cost) and close to the 6.7 ps that ideal phases give with seed 1, so they are the circuit's mismatch. The null follows the bias of each sample within 0.4 to 1.2 ps, not the 0.25 ps of the row, and the first proof misses by about pair 0's offset against the mean of its references. At ss seed 2 the two null windows read 18.6 ps apart, where they read 1.1 ps apart on commit 39ec494; that is not traced. At tt seed 2 the search lands on code 47, whose carry steps by about 6 mV in that draw, so the decision at that code disagrees with the readings. On commit 39ec494, before the two bench repairs, the null codes were the comparator's alternating patterns (21 and 42) and ff seed 1 started from a false operating point (null residual 64.5 ps, first proof 40.2 steps).

The same bench at reltol 3e-5 with the detector before its ss repair read 4.68 and 4.85 ps rms of pair offsets at tt and 3.32 and 3.26 ps at ff, at 1,300 to 1,600 s a run (commit ef72a83), and gave no figure in one ss sample, whose windows for pair 0 did not open at 200 MHz (see No window for pair 0 at ss below).

## Bench cost

One run simulates 269 ns: the two null windows and the start take 34 ns, the code search 15 ns, each group of nine measuring windows 90 ns, and the gain segments with their resets 25 ns. Every reading needs a window of one period and one period with `run` low, in which the selects change, because the detector retimes `run` once a period, so a group cannot be shorter than 18 periods. At 166.7 MHz with decisions of 3 ns, resets of 3 to 6 ns and longer gain segments the same sequence took 334 ns.

The cost a nanosecond is set by the tolerance that the readings need. Without mismatch the fitted figures and the readings moved as follows (scratch runs of the bench deck with mismatch off, tt, commit 3a37f81 with the tolerance changed, both runs at once on the shared machine, schematic):

| reltol | Null windows, mV | Null residual, ps | Null spread, ps | Pair offsets rms, ps | Worst offset, ps | Fit residual, mV | CPU, s |
| --- | --- | --- | --- | --- | --- | --- | --- |
| 1e-4 | -0.947, -1.067 | 0.88 | 0.70 | 0.43 | 0.82 | 0.155 | 720 |
| 3e-5 | -0.970, -1.141 | 0.80 | 0.50 | 0.26 | 0.39 | 0.133 | 1066 |

The 22 readings of the two runs differ by 0.07 mV rms and 0.17 mV at most, about 0.35 ps and 0.8 ps at the gain of 0.21 mV/ps, so at 1e-4 the simulation alone puts the offsets above the row of 0.4 ps. At 3e-5 the offsets without mismatch are 0.26 ps rms, with even pairs reading low and odd pairs high. The null residual changes little with the tolerance (0.88 and 0.80 ps), so most of it comes from the circuit, and so does most of the spread between the two null windows, of which the first starts 1 ns after a reset. No run at 1e-5 was made to bound the error left at 3e-5. At the default reltol of 1e-3 the readings did not follow the intervals at all (0.3 to 0.9 mV for references 15 ps shorter and 5 ps longer alike) and the fitted gain came out at -0.69 mV/ps (scratch run of the bench deck at 200 MHz before the circuit change of commit 26f5070, tt, no mismatch, 501 s, schematic).

The deck holds about 980 transistors: 540 in the twelve buffers, 379 in the detector, 35 in the comparator and 23 in the bias block. The buffers must stay the IP's own, driven and loaded as in the IP, and the detector and comparator are what the rows judge, so no device can leave a time point.

The earlier deck at 166.7 MHz, with the earlier detector, was studied at the default tolerances on its first 59 ns (tt, seed 1, commit 90199d5, schematic). It took 157 s with 5818 time points and 22191 Newton iterations, 71 % of the time in device load, and the points ran at about 85 a nanosecond in every segment. Tanh-shaped edges without breakpoints halved the points but moved the null windows by about 1.2 mV, trap saved a fifth of the points but failed to converge in the code search, and trtol 20 halved the cost but read one null window at 10 mV. Only a tighter reltol brought the readings together:

| Deck (tt, seed 1, schematic) | Null window 1, mV | Null window 2, mV | CPU a ns, s |
| --- | --- | --- | --- |
| pulse edges, gear, reltol 1e-3 | 1.61 | 1.57 | 2.7 |
| pulse edges, trap | 3.08 | 2.42 | 2.2 |
| tanh edges, gear, reltol 1e-3 | 0.00 | -0.18 | 1.8 |
| tanh edges, no device bypass | 0.05 | -0.36 | 2.2 |
| tanh edges, trtol 20 | 0.66 | 10.00 | 1.0 |
| tanh edges, trtol 2 | 0.94 | 0.88 | 3.1 |
| tanh edges, reltol 3e-4 | 0.84 | 1.03 | 3.0 |
| tanh edges, reltol 1e-4 | 0.89 | 1.02 | 3.8 |
| tanh edges, reltol 1e-4, 10 ps step, no bypass | 1.23 | 1.05 | 5.3 |
| pulse edges, reltol 1e-4, 10 ps step, no bypass | 1.21 | 1.18 | 7.3 |

## Design failures met

**Trim fingers kicked the drains above the supply.** The first trim put 0.42/6 um fingers beside the input pair. Their channel charge, drawn through the drains when the tail fell, threw `dp` to 2.6 V and the latch never decided (comparator scratch bench, tt, schematic). The fingers were dropped.

**Comparator starved at the integrator's level.** With regular-threshold input and latch devices at 0.8 V common mode the drains fell only to 1.0 V and the latch did not regenerate in 2.5 ns, so every decision kept the SR latch's old state (comparator scratch bench, tt, schematic). Low-threshold input and latch NMOS fixed it.

**Idle trim switches unbalanced the drains.** The current trim first hung 63 switch drains on one drain node and 32 on the other, which put code 32 at +81 mV (comparator scratch bench, tt, schematic). 31 idle switches now sit on the other node.

**Sink gates never reached their on level.** The sink steering gates were pulled up by PMOS from the 1 V level, which barely turned them on, so the sink node collapsed to 10 mV and each pulse came out 40 % short on that side (scratch bench with ideal phases, tt, schematic). NMOS switches from the level then reached it only on a slow tail. Transmission gates from the level now drive them.

**Decoupling at threshold.** The on levels were decoupled by an NMOS at 0.6 V and a PMOS at 0.8 V below the supply, both near threshold, and the drivers' gate charge moved the levels by 60 to 100 mV a pulse. The first pulse of a window came out 4 to 5 mV short of the later ones (scratch bench with ideal phases, tt, schematic). The capacitors were swapped to the type that is inverted at each level and the on levels take 40 uA. The first pulse is now about 0.3 mV short.

**Numerical step.** With ideal phases at tt a negative pulse read 1 mV apart between a 5 ps and a 20 ps time step, a positive pulse 0.1 mV apart (scratch bench, schematic). The difference is the same for every pair and for the null, so it enters as a common bias, but it is near 6 ps of interval a pulse pair, so bias figures are compared at one step only.

**Window too late for the nearest reference.** Clocked at phase k+2 falling through the second line, the flip-flop and the latch, the window opened 820 ps after that edge, 40 ps after the pulse of reference k+2 had begun, so that pulse was cut by 35 ps (scratch bench with ideal phases, tt, schematic). The flip-flop is now clocked at the start of the measured pulse, and the latch releases the window at its end.

**Enabled reference stretched the measured pulse.** With the two phase devices in series above the enables, an enabled pair discharged its middle node whenever its start device was on and its end device off, and dumped that node onto the line when the end device came on. For the reference six pairs away this happened at the end of the measured pulse, which came out 610 ps against 589 ps for the other references (scratch bench with ideal phases, tt, schematic). Each pair now forms its pulse in a NOR gate and drives one device.

**Dump path open at the end of a pulse.** The dump steering came back one gate after the steering went off, so the source and sink nodes were left floating for about 100 ps and carried the charge into the next pulse. In the first detector bench run a reference two pairs before the measured one read 11 to 13 mV against about 3 mV for the others, the fit left 3.2 mV rms, and the figures were 10.3 ps of null residual and 16.5 ps rms of pair offsets (detector, tt, seed 1, commit 751f528, schematic). The dump is now switched on by the end of the gated pulse, ahead of the steering, and off only once a steering pair is on.

**Slow line recovery.** With a 1 um pull-up the line was not fully back up one interval after a pulse, so a pulse that followed another by one interval started early and came out 6 to 9 ps longer (scratch bench with ideal phases, tt, schematic). A 3 um pull-up brings it within about 1.4 ps. The pulses are now about 160 ps shorter than their interval, the same for every pair.

**Pair offsets (open, four attempts).** The row asks for 0.4 ps rms over the twelve pairs.

- Two-device pair stacks, dump path open at the end of a pulse: 16.5 ps rms (detector, tt, seed 1, commit 751f528, schematic).
- One NOR-formed pulse device a pair, dump ahead of the steering, stronger line pull-up: 4.53 and 4.39 ps rms at tt (seeds 1 and 2, commit 8d80d98, schematic), 6.86 ps at ss (seed 1, the same deck with the ss models, scratch run, schematic).
- The same with the taps and pair gates four times wider and the pulse device twice as wide: 5.21 ps rms at tt (seed 1, scratch run of the bench deck, schematic), so the small gates are not what sets the offsets.
- Ideal phases at reltol 1e-4 with a 10 ps step, one window after a reset for each of the bench's eighteen measuring segments, fitted as the bench's post does with the gain of 0.17 mV/ps (scratch deck, tt, commit b2c3e53, schematic). Without mismatch the pair offsets come out at 0.12 mV rms (0.7 ps), but every reading grows as the reference comes closer ahead of the measured pulse. A reference ten intervals ahead reads 0.58 mV and one two intervals ahead 1.42 mV, the same for pairs 0 and 6, and the fit, which has no term for this, leaves 0.27 mV rms. With the mismatch of seed 1 the offsets are 1.08 mV rms (6.3 ps) with 0.33 mV of residual, against 4.5 to 6 ps from the bench at tt. The circuit's own mismatch therefore sets the offsets, not the simulation, and it is more than ten times the row. With the on levels decoupled (commit 172fd3b, same deck) the reference's distance no longer shows: without mismatch the offsets are 0.11 mV rms (0.6 ps) and the fit leaves 0.05 mV, and with seed 1 they are 1.14 mV rms (6.7 ps) with 0.08 mV left.

The recovery between pulses also reached the null. A null window of two periods on pair 0 read 0.51 mV without mismatch and 0.40 mV with seed 1, against fitted biases of 1.06 and 0.96 mV, because the null's two pulses are a whole period apart and see none of the extra charge that a near reference brings. That was a null residual of 3.2 ps and 3.3 ps from the circuit alone (same deck, commit b2c3e53), the size of the bench's 1.0 to 5.1 ps at the corners. The recovery was traced to the on levels (see On levels recovering between pulses). With them decoupled the null reads 0.50 and 0.31 mV against biases of 0.76 and 0.66 mV, which still leaves 1.6 ps and 2.0 ps of null residual from the circuit alone (commit 172fd3b). Where this remaining difference between a pair against itself and a pair against another comes from has not been traced.

Those figures came from a bench whose own floor was about 4 ps: without mismatch it read 3.96 ps rms, and two identical null windows differed by up to 1 mV. The present bench reads 0.26 ps rms without mismatch at reltol 3e-5 (see Bench cost), below the row, so its figures with mismatch (see Figures) now belong to the circuit.

**Bench cost and samples (open, six attempts).** The first bench run took 629 s of analysis at tt for one sample (commit 751f528), and signoff accepts mismatch rows only with two or more samples, so CI runs two samples a corner. The CI run has room for about 2,000 core-seconds of this bench, about 330 s a run at three corners, against 857 and 888 s at tt (commit b814496).

- Tanh-shaped edges, no breakpoints: 592 and 570 s at tt (seeds 1 and 2, commit 141f4a4, schematic). The readings moved further from the tight answer (see Bench cost), and the figures grew to 2.61 and 3.34 ps of null residual, 8.43 and 7.90 ps rms of pair offsets and 3.35 and 3.52 steps of first proof, against 0.63 and 1.09 ps, 6.03 and 6.06 ps and 0.24 and 2.17 steps with pulse edges. The bench went back to pulse edges.
- Trap instead of gear, pulse edges: a fifth fewer time points on the first 59 ns, but a convergence failure in the code search and null windows of 3.08 and 2.42 mV against about 1.2 mV at the tight tolerance (scratch deck, tt, seed 1, schematic).
- Tanh edges with trtol 20: 1.0 s a nanosecond, but the second null window read 10.0 mV (scratch deck, tt, seed 1, schematic).
- A 200 MHz reference, decisions of 2.5 ns, resets of 2 ns and gain segments of two periods: 269 ns of transient against 334 ns. At the default reltol it took 501 s, but the fitted gain came out negative (scratch run, tt, no mismatch, schematic).
- The same at reltol 1e-4: 720 s without mismatch, with 0.43 ps rms of pair offsets and 0.88 ps of null residual from the bench alone (scratch run, tt, no mismatch, commit 3a37f81, schematic).
- The same at reltol 3e-5: 1066 s without mismatch, 0.26 ps rms and 0.80 ps (same scratch deck), and with mismatch 1584 and 1519 s at tt, 1340 and 1314 s at ss and 1618 and 1629 s at ff, 9,004 s in all (detector, two samples at once, commit ef72a83, schematic).

- Reltol 1e-4 with the detector after its ss repair, the committed deck: 656 and 580 s at tt, 562 and 517 s at ss, 687 and 732 s at ff, 3,734 s in all (detector, six runs at once, commit 39ec494, schematic).

Of the tolerances tried, only 3e-5 keeps the bench's own offsets below the row, and no device or window can be dropped without losing what the rows judge. At 3e-5 two samples at three corners take about 4.5 times the 2,000 core-seconds that the CI budget leaves, and each run more than the 25 minutes of CPU that a bench other than the loop may take. The deck therefore runs at 1e-4, whose floor of 0.43 ps rms of offsets cannot judge a figure right at the row of 0.4 ps but sits far below the 3 to 6.5 ps that the circuit gives now. CI runs the two tt samples, and ss and ff run by `make detector-seeds` (`signoff/pending`).

**Operating point error at reltol 1e-4.** The bench deck at reltol 1e-4 printed `Error: 2.90188e+287, 2 out of range for ^` from the high-resistance poly model in buffer 12 during the first Newton pass of the operating point (scratch run, tt, no mismatch, schematic), and signoff voids a run with any ngspice error. The deck now goes straight to gmin stepping (`noopiter`), as the loop decks do.

**Pin intervals with too few digits.** The bench printed each pin edge's time with six digits, so an interval read in steps of 1 ps at 200 ns, and `meas` itself keeps seven digits, so an interval from two edge times past 100 ns came out in steps of 0.1 ps (pulse intervals of 416.6 and 416.9 ps in the same scratch run). Each interval is now one trig and targ measure.

**Intervals taken from other periods.** The bench took the intervals from three periods in the middle of the run. The pins move by up to 1.3 ps from one period to the next with the detector's windows and select changes (scratch deck of four windows, tt, no mismatch, reltol 1e-4, schematic), which the fit took for offsets. Each segment now takes the intervals of its own pulses.

**Readings bent with the interval difference.** With the phases moved by up to 6 ps, a reference 5 ps longer than interval 0 read about 0.2 mV/ps and one 10 to 17 ps shorter about half that (scratch run, tt, no mismatch, reltol 1e-4, schematic), and a straight-line fit turned the bend into offsets. The phases are now evenly spaced and the gain is taken across midcode, at buffer 2's codes 24 and 40.

**No window for pair 0 at ss in one sample (fixed).** At ss, seed 1, every segment that measures pair 0 read less than 3 uV, the two null windows, the nine windows against references 2 to 10 and both gain segments, while the nine windows that measure pair 6 read -0.4 to -2.7 mV, pair 0 among their references (detector, ss, commit ef72a83, schematic). Pair 0's pulse therefore forms on the line, but the window does not open when pair 0 is measured, which points at the measured copy of the enables and the run flip-flop's clock at 200 MHz. Seed 2 at ss integrated, with a gain of 0.053 mV/ps against 0.233 at tt and 15.7 ps rms of pair offsets. The retiming line's stronger pull-up (see Window shut at 200 MHz at ss) opens every window at ss in both samples (Figures).

**No integration at ss.** Through signoff at ss, which takes the slow passive corner as well (high resistors and capacitors), the integrator moved by less than 1.1 mV in any window with either stimulus, so the fitted gain came out negative (-0.031 mV/ps for seed 1) and the post gave no figure (detector, ss, seeds 1 and 2, commit 22d02b4, 738 and 771 s, schematic; the same with tanh edges at commit 141f4a4). The null codes (21 and 42) matched the earlier ss run, so the comparator worked.

The passives were not the cause. The operating point at ss with high resistors gives 9.7 uA on `ibias`, on levels of 0.59 V and 1.10 V, and the source, sink and park nodes at 1.34 V, 0.39 V and 0.83 V, all close to tt (detector bench deck, ss, `.op`, seed 1, schematic). A copy of the bench cut to its first null window showed the window opening and the pulses forming, but the gated pulse was only 0.19 ns wide against 0.35 ns at tt, because the ratioed line falls slowly at ss and the pulse inverter tripped low. The dumps were released only through six minimum gates (gate, sign NAND, inverter, NOR of both signs, inverter, hold NAND), which took 0.24 ns at ss, so the gated pulse had ended before the dumps let go and the steering gates never reached their on level. The sign toggle missed too, because its master latch did not flip within so short a clock. The fix:

- `hold` is one complex gate of `gate` and the two steering enables, which takes two of the six gates out of the release;
- the gate path (the gating NAND, its inverter, the sign NANDs and their inverters) is twice as wide;
- the pulse inverter's PMOS is 3 um, so it trips near mid-supply and the pulse at ss grows by about 0.1 ns.

In the same scratch deck the gated pulse at ss is now 0.34 ns wide, one pulse moves the differential by 24 mV and the toggle flips after every pulse (commit 26f5070).

Through signoff the bench now gives its figures at ss and ff (detector, seeds 1 and 2, schematic). The rows still miss at every corner, as at tt, where the bench's tolerance floor and the pair offsets below set them:

| Figure | ss, 26f5070 | ss, b2c3e53 | ss, 172fd3b | ff, 26f5070 | ff, b2c3e53 | ff, 172fd3b |
| --- | --- | --- | --- | --- | --- | --- |
| gain, mV/ps a pulse pair | 0.312, 0.522 | 0.179, 0.133 | 0.148, 0.132 | 0.094, 0.103 | 0.161, 0.178 | 0.174, 0.174 |
| bias, ps | -14.11, -5.81 | 0.85, 8.64 | -0.55, 6.40 | 18.67, 4.95 | 14.76, 14.52 | 11.78, 13.31 |
| null bias, ps | -13.04, -3.63 | -0.18, 7.20 | -1.78, 6.49 | 16.99, 9.68 | 11.57, 9.44 | 10.66, 9.52 |
| null residual, ps (row 0.25) | 1.07, 2.17 | 1.04, 1.44 | 1.24, 0.10 | 1.68, 4.74 | 3.19, 5.07 | 1.12, 3.79 |
| pair offsets rms, ps (row 0.4) | 8.14, 5.58 | 6.42, 12.87 | 7.02, 12.33 | 11.76, 17.34 | 7.44, 7.12 | 6.98, 6.05 |
| worst pair offset, ps | 14.14, 14.51 | 11.44, 30.43 | 13.57, 29.05 | 20.67, 35.00 | 14.23, 15.85 | 12.95, 10.70 |
| first proof, steps (row 1) | 2.74, 2.04 | 4.79, 1.79 | 5.06, 1.35 | 6.61, 2.16 | 4.38, 2.51 | 2.22, 1.21 |
| fit residual, mV rms | 0.54, 0.68 | 0.16, 0.14 | 0.23, 0.18 | 0.31, 0.44 | 0.14, 0.22 | 0.49, 0.37 |
| null code | 21, 42 | 21, 42 | 21, 42 | 26, 42 | 26, 43 | 26, 43 |
| CPU, s | 553, 566 | 600, 611 | 644, 628 | 788, 768 | 831, 812 | 804, 791 |

At 26f5070 the fitted gain at ss was two to three times the circuit's own slope, from the nonlinearity described next, and at ff about half of it. With b2c3e53 the gain at both corners agrees with the ideal-phase slope and the fit residual is 0.14 to 0.22 mV, so the readings follow the fit's model within the tolerance floor. The pair offsets and null residuals that remain are consistent within each run rather than scatter, which is what the ideal-phase runs under Pair offsets look into. With 172fd3b (the on levels below) one ss sample meets the null residual row at 0.10 ps, and the other ss sample and both ff samples give 1.1 to 3.8 ps.

At tt the same commit gives a gain of 0.126 and 0.117 mV/ps, bias 4.59 and 5.57 ps, null bias 3.03 and 7.46 ps, null residual 1.56 and 1.88 ps, pair offsets 13.82 and 18.80 ps rms (worst 27.77 and 30.71 ps), first proof 6.01 and 1.80 steps, fit residual 0.22 and 0.44 mV, null codes 21 and 42, and 507 and 562 s of CPU (detector, tt, seeds 1 and 2, commit 172fd3b, schematic). In millivolts the offsets are about what the earlier circuit gave (1.7 and 2.2 mV rms), but the fitted gain is lower. It matches the 0.12 mV/ps that the ideal-phase deck gives at tt in the 20 ps below equal spacing, where the end of a pulse passes the rising edge of the opposite phase, and the bench's gain segment sits in that range. This crossing at equal spacing, which is where calibration works, is open.

**Dumps back after the steering let go.** With the faster gate path the steering turned off before the dumps came back at the end of each pulse, by 74 ps at ss, 42 ps at tt and 13 ps at ff on the source side, and the source node rose to 1.53 V and the sink node fell to 0.22 V at ss (scratch deck of the first null window, seed 1, schematic). This is the failure of the dump path fixed earlier, brought back by the new timing. The hold pull-up (2.52 um), the `holdb` inverter and the dump drivers are now twice as wide. The source dump is now back 24 to 30 ps ahead of the steering and the sink dump within 12 ps of it at every corner, and the source and sink nodes stay within 1.34 to 1.42 V and 0.30 to 0.41 V at ss (same deck, commit b2c3e53).

**Pulse charge not linear in the interval at ss.** With the fix above, a scratch deck with ideal phases at reltol 1e-4 moved phase 2's falling edge by -20, 0, +20 and +40 ps and read pair 0 against reference 6 after a reset. At ss the reading rose by 0.32, 0.29 and 0.22 mV/ps over the three steps, against about 0.17 mV/ps at tt and ff (seed 1, commit 26f5070, schematic). The gated pulse was 0.34 ns wide at ss and the steering gates did not settle within it, so a longer pulse also turned the steering further on. The same test at the default reltol of 1e-3 gave steps from 0 to 0.4 mV/ps at tt, which is the tolerance floor of about 1 mV a reading (see Bench cost) and not the circuit. Three attempts at ss in the same deck:

- steering drivers and the hold pull-down twice as wide: 0.27, 0.20 and 0.17 mV/ps;
- in addition the pulse inverter's PMOS at 4.5 um: 0.24, 0.17 and 0.19 mV/ps;
- in addition to the first, the line's pair devices and enables at 6 um instead of 4 um: 0.16, 0.16 and 0.18 mV/ps, which was kept.

**Window shut at 200 MHz at ss.** The retiming line's pull-up (0.42/0.5 um) brought the line only to 1.08 V within half a period at 200 MHz at ss, so the run flip-flop never clocked and no window opened (first null window scratch deck with a 5 ns period, ss, seed 1, schematic). With a 0.25 um long pull-up the line reaches 1.6 V, its low level stays at 0.19 V at 166.7 MHz, and one pulse at 200 MHz at ss moves the differential by 45 mV (same deck, commit b2c3e53).

**On levels recovering between pulses.** In the ideal-phase runs at the tight tolerance (see Pair offsets) a measured pulse read more the closer its reference came before it. The drivers' gate charge moved `vonp` up by 23 mV and `vonn` down by 35 mV during each pulse, and the sink node down by 70 mV, and they recovered with a time constant of about 1.5 ns. Pair 0 against reference 2 (ten intervals between the pulses) read 0.58 mV and against reference 10 (two intervals) 1.42 mV, while the null, whose pulses are a whole period apart, read 0.51 mV (tt, no mismatch, commit b2c3e53, schematic). Twice the current in both level generators made it worse (0.48 and 1.76 mV). Four times the decoupling on each level brings the two readings to 0.38 and 0.47 mV and the null to 0.50 mV (same deck, commit 172fd3b). At ss the levels now move by about 8 mV and 12 mV a pulse (first null window scratch deck, seed 1).

**False operating point at ff in one sample (fixed).** At ff, seed 1, the two null windows on pair 0 read -18.20 and -5.07 mV, where the fit of the same run puts the bias at 1.45 mV (7.13 ps) and seed 2 read 1.84 and 1.62 mV (detector, ff, commit 39ec494, schematic). Both windows are wrong, the first by about 19.7 mV and the second by about 6.6 mV, and the 64 ps of null spread is the difference between them. The cause is the start of the transient, not the detector's reset or its window logic.

The deck skips the plain Newton pass (`noopiter`, see Operating point error at reltol 1e-4). In this sample dynamic gmin stepping failed, and true gmin stepping ended on a point that is not a state of the circuit. The supply drew 1.05 A against 0.48 mA in seed 2, `run` sat at 0.44 V although its source holds 0 V through 1 kOhm, the detector's `rstb` sat at 0.77 V with `rst` at 1.89 V, its logic nodes sat between 0.6 and 0.83 V, and the bias block's start node sat at 0.41 V against 0.015 V. A scratch `op` of the same deck gives the same point, and so do nodesets from seed 2's levels and a run without `noopiter`.

The logic resolves within 0.5 ns of the transient's start, but the bias block does not. `ib_det` falls to 0.38 V at 1 ns and climbs back only slowly, to 0.50 V and 0.53 V at the first window's two pulses (11.6 and 16.6 ns) and 0.56 V and 0.57 V at the second window's (26.6 and 31.6 ns), against 0.606 V at a true operating point. The on levels, the park level and the source and sink nodes drift with it. The bridge current therefore falls through both windows, so the first pulse of each window, which charges negative, carries more than the second:

| Window | Negative pulse, mV | Positive pulse, mV | Reading, mV |
| --- | --- | --- | --- |
| 1 | -158.2 | +140.1 | -18.20 |
| 2 | -113.6 | +108.6 | -5.07 |

One pulse moves the differential by about 86 mV at ff once the bias has settled. The gated pulses were 431 to 433 ps wide, the toggle cleared before each window and each window took the right two pulses, so neither the toggle, the run flip-flop nor the window latch is at fault. The reset did not hold the differential at zero while the bias settled either (8.8 mV at 1 ns, 4.57 mV when `rst` fell at 3.24 ns). The measuring windows start near 49 ns, by which time the bias has settled, so they fit within 0.16 mV. All of this comes from a scratch copy of the composed deck cut to the two null windows, with its header, seed and options and the signoff run's ngspice start-up file (ff, seed 1, commit 39ec494, schematic), which reproduces the two readings to the last digit printed.

With `gminsteps=0` the same scratch deck goes to source stepping and finds a true point (0.467 mA from the supply, start node at 0.015 V). The first window then starts 0.09 mV from zero, and the two null windows read 1.27 and 1.10 mV. They are 0.17 mV apart (0.8 ps at the run's gain of 0.204 mV/ps), and their mean is 5.8 ps against the 7.1 ps of bias that the signoff run fitted (readings not corrected for the pulse intervals, which moved them by less than 0.06 mV in the signoff run). Source stepping gives the signoff runs' own operating points at tt seed 1, ss seed 2 and ff seed 2 (`ib_det` at 0.5840, 0.5872 and 0.6061 V), with no error from the high-resistance poly model (scratch `op` decks, commit 39ec494). Proposed fix, for the bench and not the circuit:

- set `gminsteps=0` beside `noopiter` in the detector deck, and run the bench at all three corners and both samples to confirm it;
- print the supply current at the operating point and have the post reject a run above a few milliamperes, so that a false start fails the run instead of giving figures;
- check the other decks that skip the Newton pass (`loop`, `line`, `startup`, `ripple`, `preset` and the model decks), which can fall on such a point in the same way.

The deck now takes `gminsteps=0` (commit 93f586e), and ff seed 1 reads 1.23 ps of null residual and 2.57 steps of first proof (Figures). The supply-current check and the other decks are open (`signoff/pending`, `false_operating_point`).

**Comparator decisions toggle in the bench's code search (fixed in the bench).** At tt, seed 2, the decision on pair 0's nine readings was 1, while the readings summed to -3.34 mV against 1.82 mV of held null, so `decision_agrees` is 0 (detector, tt, commit 39ec494, schematic). The bench's code search is at fault first, because it leaves the comparator no time to precharge, and behind it the trim's step at the code where a sound search lands. The held integrator and the post's sign are not.

A scratch copy of the composed deck cut to the first twelve segments printed every decision (tt, seed 2, commit 39ec494, schematic). The trim bits reached the comparator as set at every strobe, and the held integrator moved by less than 0.4 mV during the search. With the reading at about 1.9 mV the search decided 1, 0, 1, 0, 1, 0 for codes 32, 48, 40, 44, 42 and 43, which gives code 42. After pair 0's windows, with the reading at -3.4 mV, four more decisions at code 42 read 0, 1, 0, 1, and a fresh search read 0, 1, 0, 1, 0, 1 and gave code 21. The comparator therefore answers the opposite of its previous decision, whatever its input. Codes 21 and 42 are exactly the two alternating patterns, and every signoff run at the three corners found 21 for seed 1 and 42 for seed 2, so no null code of the Figures is a real one. The remark under No integration at ss, that the matching codes showed a working comparator, does not hold.

The bench clocks the search at 2.5 ns a decision, with `cmpclk` high for 2.0 ns and low for 0.5 ns. In 0.5 ns the 0.84 um precharge devices do not restore `dp` and `dn`, which carry the trim switches' drains and the trim currents. Before the second strobe `dp` was at 1.48 V, `dn` at 1.00 V, `latn` at 1.82 V and `latp` at 1.64 V, against 1.75, 1.76, 1.80 and 1.80 V before the first (same deck). While the winning node is pulled back up, the latch pulls its partner down through the other drain, which is still low, so the last decision's loser starts the next one several hundred millivolts ahead, against an input of a few millivolts. A deck that holds the comparator alone, with its inputs held by sources and six decisions a run, shows the same (tt, its own mismatch draw with seed 1, inputs from -12 to +14 mV, schematic):

| `cmpclk` low between decisions | Decisions at codes 42 and 47 |
| --- | --- |
| 0.5 ns | 1, 0, 1, 0, 1, 0 at every input |
| 2.5 ns | 0 after the first decision at every input |
| 5, 10, 20 and 40 ns | at code 42, 0 below and 1 above a trip point between 11 and 13 mV, and at code 47, 0 up to at least 12 mV |

The first decision of each run comes 1 ns after the operating point, whose SR latch sits between the rails, and it read 1 every time.

The bench copy was run again with 2.5 ns and with 5 ns of clock low (4.5 and 7 ns a decision). Both times the search on the null reading of 1.7 mV decided 1, 0, 1, 1, 1, 1 and gave code 47, and pair 0's -3.4 mV then read 1 at code 47 in every decision that followed at least 2.5 ns of clock low. A fresh search on pair 0's reading gave code 47 again at both clock lows. Both readings therefore lie between the trip points of codes 47 and 48, which sit more than 5 mV apart in this sample against about 1 mV a code on average, so a sound search still leaves a decision that disagrees. The comparator alone, searched for its trip point at each code with 10 ns of clock low, shows such steps at the carries into bits 3 and 4 (tt, schematic):

| Codes | Step with mismatch (seed 1 of that deck), mV | Step without mismatch, mV |
| --- | --- | --- |
| 39 to 40 | 3.1 | 1.1 |
| 47 to 48 | 6.1 | 0.5 |
| 55 to 56 | 3.1 | |
| every other step from 36 to 56 | 0.2 to 1.3 | |

The large steps therefore come from the mismatch of the trim's unit currents (0.42/1 um devices at about 0.3 uA), which the binary weighting does not average. The trim is monotonic only while each step stays positive, and here a step is five times the average.

The decision on pair 0 in the bench comes after about 100 ns with the clock low, so that decision is itself sound, but it was compared against a code from a toggling search. The post's `flip_code` and `proof_steps` come from the readings alone and are not touched, while the null code and `decision_agrees` of all six runs are void, and the five that agree do so by chance. The logic keeps `cmpclk` high for one logic cycle and low for five before the next strobe (measurement logic, read through the offset trim), which is 50 ns at 200 MHz, ten times the precharge that the comparator needed here at tt. Proposed fix:

- give the bench's search at least 5 ns of clock low a decision, about 20 to 30 ns more a run, and confirm with the printed decisions that the code follows the held reading;
- put the precharge time that a decision needs into the comparator's figures, and widen the precharge devices on `dp` and `dn` if the logic's timing is ever shortened;
- make the trim's steps smaller than the reading that a decision must resolve in every sample, with larger unit devices or with the upper bits as equal units, and add its largest step to the comparator's figures.

The bench's search now leaves the clock low for 5.5 ns a decision (commit 93f586e). The codes are then 24 to 25 and 47 to 48 (Figures), and the uneven carry of the trim stands in `signoff/pending` (`comparator_trim_step`).

# Earlier attempts

Both earlier detectors were generated by a script and counted phases inside the detector. Their failures are kept here because the present design answers them.

## First attempt (replaced)

The detector keeps the plan's ports and adds none. The reference rotation is a twelve-state Johnson counter inside `skewdet`, clocked from phase 1, because a second select from the logic would still need retiming flip-flops in the phase domain and a decoder, and the logic clock has no fixed relation to the phases. Windows are one period long and start at phase 1 falling. They run in the order measured, reference, reference, measured, so that a leak of the integrator (charge shared with the bridge nodes at each pulse) cancels to first order between the two signs. With `run` high for 24 periods the integrator sees 12 measured and 12 reference pulses, and the twelve reference pairs once each.

**Pair pulses through gates of different position.** The first cut collected the twelve pair pulses through NOR4 gates and a NAND3, so each pair reached the bridge through a different input of a series stack. With ideal phases at exact spacing the reference pulses came out 320 to 375 ps wide and the measured one 380 ps (scratch bench, tt, schematic), and the integrator ended 246 mV from zero with equal intervals. Every pair now drives one wired line per sign through an identical gated inverter, so no pair sees another gate or another stack position.

**Pulses merged across a window boundary.** The state changes a little after phase 1 falls, in the middle of pair 0's pulse, so pairs 0 and 1 take the next window's enables through latches shut around their own pulses. With the ring stepping by one pair, pair 0 at the end of one reference window and pair 1 at the start of the next formed one 880 ps pulse, which counts the pulse-shape error once instead of twice (scratch bench, tt, schematic). The counter's states now map to pairs 7, 0, 5, 10, 3, 8, 1, 6, 11, 4, 9, 2. Consecutive windows of one sign then never use adjacent pairs, and the order places pair 0 and pair 11 so that a measured pulse never abuts a reference pulse across the boundary, for any selected pair.

**Slow end of the pulse on the wired line.** With only a weak pull-up on the line, and later with each pair's own pull-up below its enable device, every disabled pair hung its inner nodes on the line. Pulses came out about 1 ns long and each one swung the integrator by 1.5 to 1.9 V, far past the current sources' compliance (scratch bench, tt, schematic). The enable device now sits next to the line in both stacks, the pair's pull-up is on for one step after its pulse only (so it never meets the next window's pulse), and the stacks take their phases from buffers of 1 um and 2 um instead of the minimum input gates. The pulses now run about 100 ps longer than their interval, the same for every pair, and one pulse swings the integrator by about 0.9 V (scratch bench, tt, schematic).

**Integrator leak through the bridge nodes (open).** The source and sink nodes idle at the park level and are thrown onto intp or intn at each pulse, so every pulse shares their charge with the integrator and pulls the differential towards zero. With a 12 um source the differential lost about 17% of itself each pulse, and a 10 ps longer measured interval moved the end value by only 48 mV (scratch bench with ideal phases, tt, schematic). A 3 um source of L = 0.25 um brought the loss to about 10% (same bench). The circuit keeps a 6 um source of L = 0.5 um until the bridge is reworked. The leak also leaves a bias, because the last pulses weigh more than the first ones even in the measured, reference, reference, measured order. At M = 1 the detector gives 6.1 mV/ps and reads an interval about 9 ps longer than it is (detector bench, tt, schematic), against at least 20 mV/ps and a bias that the comparator trim can null. The remedy is to keep the source and sink nodes off the integrator's charge, with cascodes whose switched drains are small, or with an idle node that follows the node it will meet. It is not done yet.

**Null mode does not reproduce the bias (open).** With `zero` set the integrator ended at 82 mV at tt and 61 mV at ss, which reads as 11.8 ps and 7.6 ps, while the decision flips showed a bias of about 9.4 ps at tt and 1.4 ps at ss (detector bench, schematic). The leak makes the bias depend on the whole pulse train, and the null mode's train differs from the measuring one, so the offset that the logic trims away is not the one that the measurement carries. This goes away with the leak.

**Comparator trim units too large (open).** The unit trim capacitor is a 0.5 um by 0.5 um gate of about 2 fF, so code 16 hangs about 34 fF on each input drain. The latch then needs more than 0.9 ns to resolve 60 mV, and codes away from 16 unbalance it by far more than the offset it should trim (comparator scratch bench, tt, schematic). The units must shrink by an order of magnitude, or the trim must move to a small current on the drains. The detector bench runs at code 16, where both sides are equal.


## Second attempt (replaced)

The second attempt replaces the detector and keeps its ports. One wired line carries every pulse, measured or reference, and the bridge's sign comes from a two-stage Johnson counter clocked by the pulses themselves, so the sign only changes between pulses. The reference pair comes from an eight-state Johnson counter (role and window couple) and a three-state counter (group), which give every pair once as a reference in 24 windows and never put pair 1 before pair 2, whose pulses would abut; in zero mode the same counters also pick the measured windows' pairs, so every pair appears once with each sign. Pairs 11, 0 and 1 take latched lines, because their pulses come around the window clock.

**Charge shared at the bridge nodes (fixed, second attempt).** The source and sink no longer switch onto the integrator. Three steering devices per side hang from a fixed source node and a fixed sink node, with their drains tied for good to intp, intn and the park node, and their gates swing between the rail and an on level (about 0.45 V for the PMOS side, 1.15 V for the NMOS side). While the on device stays saturated the common node does not move, so no charge passes between the integrator and a switched node. Drift between pulses is below 1 mV (scratch bench with ideal phases, tt, schematic).

**Ratioed line (second attempt).** With four series devices of 1 um and a PMOS pull-up the line only fell to 0.8 V, and an NMOS pull-up left it idling near 1 V, which the pulse gate read as low. With the enable branches next to the line, 24 drains load it and its low level rose to 0.7 V. Only the end device now touches the line. A pair that has just been enabled leaves its inner nodes low, and they load the line at the end of its predecessor's pulse: the measured pulse of pair 2 came out 70 ps long in the one window after pair 3 had been the reference (scratch bench, tt, schematic). The end devices are 2 um, the start devices 3 um and the branches 4 um against a 1.5 um pull-up, which gives a low level of 0.35 V and edges of about 100 ps at tt. At ss the line only falls to 0.6 V and no pulse forms (scratch bench, ss, schematic). A 1 um pull-up with 3 and 4 um devices forms the pulses at ss, but its wider pulses drive the integrator further out of saturation and the detector bench gave 5.5 mV/ps at tt, so it was not kept. The line wants a stronger stack with fewer series devices, for instance one enable device a pair.

**Window clock too late for pair 2 (fixed, second attempt).** Clocked from phase 1 and decoded through five gates, the enables of the unlatched pairs changed about 1.1 ns after phase 1 fell, after pair 2's pulse had started, and the integrator ended at -1.3 V (scratch bench, tt, schematic). The window clock now comes from phase 12, the role of the next window is worked out ahead and registered with the state, and the latches hold pairs 11, 0 and 1 from phase 11 falling to phase 11 rising.

**Integrator leak from compliance (open).** One pulse moves the integrator by about 0.5 V, and a pulse that moves a node away from the park level comes out about 5% smaller than one that moves it back (scratch bench, tt, schematic). The measured, reference, reference, measured order cancels the linear part only. At M = 1 a 10 ps change of the measured interval moved the end value by 201 mV (20.1 mV/ps) where the bridge alone gives about 38 mV/ps (scratch bench with ideal phases, tt, schematic, 1.5 um pull-up).

**Common level not held (open).** Nothing sets the integrator's common level during a run, and source and sink differ by a few percent while a pulse runs. At tt the level rose by about 0.2 V over a run; at ss it fell to 0.09 V within six windows, where the sink steering leaves saturation and the integrator collapses (scratch bench, ss, schematic). The remedy is a common-mode loop that trims the sink current from the mean of intp and intn against the park level, injecting equally into both nodes.

**Null mode does not reproduce the bias (open).** With ideal phases the end value in zero mode was 16 mV (0.8 ps), while measuring pair 0 gave 53 mV and pair 2 gave 37 mV (scratch bench, tt, schematic). With the buffers of the detector bench the zero-mode value was 295 mV when phases 3 to 12 sat 80 ps early against phase 1 and -127 mV when they sat right (detector bench, tt, schematic): through the leak above, the null depends on the other intervals, so it does not carry over to the measurement.

**Comparator trim units (second attempt).** The unit is now a minimum switch onto its own source junction (about 0.2 fF, against about 2.3 fF before). The step is 1.0 mV and the range -18 to +13 mV (detector bench, tt, schematic), which is 0.05 ps a step and +-0.8 ps in all at 20 mV/ps. The first attempt's unit gave only 1.5 mV a step in a comparator scratch bench (tt, schematic), so the cap trim cannot reach the detector biases above, which need about 8 mV a step. A trim current drawn from the drains to the tail by 0.42 um devices of 8 to 20 um was not monotonic in the same bench and was dropped.

**Detector bench figures (second attempt, open).** Through the two buffers at tt the gain is 14.8 mV/ps (codes 36 and 40), the measurement reads about 2.5 ps short at the equal code, and zero mode ends at -127 mV (-8.6 ps), beyond the trim, so the null code rails at 0. At ff the gain is 12.1 mV/ps and zero mode ends at -450 mV. At ss no pulse forms (see the line above). One transient of the bench takes about 3.5 minutes with gear, so the bench takes about 20 minutes a corner against 10. The buffers' delay is now about 0.32 ns at tt, and phases 3 to 12 are placed for it.

**Size (open).** Detector and comparator together hold 469 transistor instances (443 and 26), against about 300: eleven counter and role flip-flops (143), twelve pair stacks (72), taps and clocks (34), line decoding and latches (about 90) and the bridge (about 40).
