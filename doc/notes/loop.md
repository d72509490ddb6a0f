# Closed loop: design failures met

The loop was first closed on behavioural blocks (`benches/loop_behavioural.sp`: RC inverters whose conductance follows vreg, XSPICE flip-flops for the PFD, a current source for the pump). It locked from a cold line within about 100 ns at a 2 ps step, which settled the start-up order (start, then gate) and the sign of the pump before any block was swapped for transistors.

**The transistor loop timed out.** The first deck ran `.tran 5p`, which caps ngspice's step at 5 ps, so every 6 ns cycle took at least 1,200 time points across about 2,500 devices. Ten cycles had not finished in 20 minutes, and the whole run hit the bench's 30-minute limit (`loop`, tt, schematic). The step cap is now 50 ps and the deck factors with KLU, so the step follows the edges through the truncation-error control. A 36 ns test of the same netlist took 96 s of transient time at a 50 ps cap against 127 s at 20 ps and 143 s with gear integration, and netlist expansion adds about 3 minutes to every run.

**The operating point needed gmin stepping.** With the finger clocks low at DC every sampling switch is off, so the top plate of each 200 fF sampling capacitor had no DC path and the matrix was singular. The finger now carries 1 GΩ of ADC input leakage from that plate to the 0.9 V input, and the operating point converges directly.

**Static phase error near 20 ps, with cycles past 25 ps.** The first locked run settled at +20 ps with a wander of 14 to 30 ps (`loop`, tt, schematic), so `locked` read 0. The PFD and pump together gave a net charge of -28 ps of pump current a cycle at zero phase error (`pfdcp`, tt). The PFD's complement outputs lag its true outputs by about 40 ps at the rising edge, and the pump steered its up pair from `up` and `upb` but its down pair from `dnb` and `dn`, so the up pair saw an overlap where the down pair saw a gap. Both pairs now take their dump-switch gate from an inverter after their vctrl-switch gate, both driven from the true PFD output, and the pull-up of the dn switch's gate, which sets how late that switch turns on, is 1.4 um. The offset is now 3.3 ps at tt, -6.6 ps at ss and 8.7 ps at ff (`pfdcp`). The row `pump_offset` holds it within 10 ps, because it is the largest share of the fallback budget's static error.

**Drift over the last 32 cycles.** The first whole CI run started every corner from vctrl 0.95 V, 215 ps from lock at tt and 370 ps at ss, and every corner then read `locked` = 0 because the error still drifted by 1.8 to 4.6 ps per 10 cycles over the last 32 (CI run of 8ac85e2, schematic). The deck now starts about 100 ps from lock at tt and ss. ss then locks (drift 0.85), but tt still reads 1.35 ps per 10 cycles over 50 cycles and 1.71 over 64, because the error wanders by about 7 ps from cycle to cycle and a least-squares slope over 32 such cycles has a spread near 0.8 ps per 10 cycles. With the first skew detector the same deck read 0.45. The wander is not explained yet. The next steps are a run at a 25 ps step cap, to see whether it is numerical, and a look at the regulator's slow recovery after the line starts (about 150 ns), which the loop follows. At ff the receiver's `refok` is low at the operating point, so the pump presets vctrl to `vtop` and the run starts 1.6 ns from lock whatever the deck's start voltage.

Note that since this change the pump reads only `up` and `dn`, so its `upb` and `dnb` ports are kept for the plan's port list but load nothing inside the pump. The PFD still drives them. Removing them, or giving the PFD's true and complement outputs equal loads again, is left for the pump's next revision.

**The wander was numerical, and the tail was the regulator's.** At the default reltol of 1e-3 Newton may stop about 1 mV of `vctrl` from the answer, which is about 13 ps of line delay, so the 7 ps wander above sat inside the deck's own tolerance. The review of the first loop ran the tt deck again at reltol 1e-4, otherwise unchanged (first regulator), and got a cycle-to-cycle rms of 0.46 ps over the last 32 cycles against 4.4 ps, and then showed the real fault: the error crept from 1.8 to 8.5 ps over those cycles while `vctrl` relaxed with a time constant of about 84 ns, a drift of 1.79 ps per 10 cycles. That was the regulator's lag doublet near 4 MHz, inside the loop band (regulator notes, third attempt). With the lag zero above 20 MHz and the deck at 1e-4, the tt loop locked with a drift of 0.05 ps per 10 cycles and a static error of 8.9 ps, and ss with -0.02 ps per 10 cycles and 22.5 ps (`loop`, `signoff sim`, 50 cycles from 0.925 and 0.909 V, schematic). The first errors were only 60 and 41 ps there, because the faster regulator no longer adds its slow dip, so the deck now starts 3 to 5 mV lower. The error rings once (about -36 ps at the fourth cycle at tt) and is inside 5 ps of its final value after eight cycles, so the deck runs 46 cycles, which leaves 43 compared.

**The ff operating point was garbage.** At ff and -40 C ngspice's gmin and source stepping both failed and its transient fallback ended at `vctrl` = -0.93 V with `vtop` negative and the bias string above `vdda` (`loop`, ff). The loop then never started, because `vreg` sat near 0. The earlier ff runs only escaped because `refok` also read low and the pump's preset pulled `vctrl` to `vtop`. Removing blocks one at a time showed that the skew detector alone causes it: its flip-flops, hold latches and stack nodes reach the rails only through leakage, which at ff and -40 C is too little to pivot on. The deck now starts those nodes at the levels of the tt operating point, as shares of `vdd` (`benches/loop_detector_ic.sp`, written by `scripts/loop_ic.py` from a tt run log), and the ff operating point then converges by gmin stepping with `vctrl` at its initial condition. With those levels the plain first Newton pass at ss overflowed the xhigh_po model's voltage term, which ngspice reports as an error and which voids the run even though gmin stepping then converged, so the deck skips that pass (`noopiter`); it had failed at every corner anyway. Raising gmin to 1e-10, a shunt of 1 TOhm on every node, a smaller pivot threshold, a node set from the tt solution and dropping KLU each left it failing (operating point alone, ff). The hand-written detector holds no such nodes while `rst` is high, so the file and its script were removed, and the loop deck now ties `rst` high.

**`refok` starts high.** The receiver's missing-edge timer is empty at the start, as behind a running reference, so the pump no longer presets `vctrl` to `vtop` at the first cycles and every corner starts near lock.

**CPU at 1e-4.** The review measured the tighter tolerance at about 1.7 times the loop's CPU for the same cycles. With eight runs sharing the machine the loop took 3340, 2922 and 4058 s at tt, ss and ff for 46 cycles (CI run of commit 212577a), about 70 s a reference cycle, while a six-cycle timing of the tt deck with three other runs beside it took 37 s a cycle. Each corner was past the 30 minutes after which the specification's two-run form serves, and the whole CI run went over its CPU budget, so the loop now takes the two-run form below.

**The two-run form.** At reltol 1e-4 a whole transistor run of 46 cycles took 49 to 68 minutes a corner, so the loop bench now takes the specification's two-run form (`retsa/loop_bench.py`), as four kinds of ngspice run at each corner:

| Run | Deck | What it holds | What it gives |
|---|---|---|---|
| Line fit | `loop_fit.sp` | bias cell, regulator, transistor line and the thirteen shifters at two fixed vctrl levels in the preset band, 2 mV below and 8 mV above the start | tap0 to tap12 delay, the line's supply current and the delay from tap0 to t0 at the fifth edge, against vreg, and the line's supply current from rest |
| Behavioural check | `settle_check.sp` | the behavioural line of `settle_line.sp` with two shifters, at the fit's two vreg levels | the trim of the chain's two constants until it matches the fit within 0.01 % at both |
| Settling run | `loop_settle.sp` | receiver, divider, bias, PFD, pump, filter, regulator and the two end shifters with their buffers on transistors, the line behavioural with the fitted load on vreg | lock from 20 to 50 ps over 56 cycles, judged as the whole transistor loop was, its static error and the settled vctrl |
| Model blocks | `model/pump.sp`, `model/pfd.sp`, `model/regulator.sp` | the model bench's decks at the settled vctrl, the regulator loaded by the fitted line current | pump current, control-node capacitance, PFD charge and delay, regulator transfer at the lock point |
| Transistor run | `loop.sp` | the whole IP on transistors, started at the settled vctrl | ten compared cycles, five before a 50 ps reference phase step and five after |

`locked` asks that the settling run be locked (every one of its last 32 cycles within 25 ps, drift under 1 ps per 10 cycles, `lockok` high), and that in the transistor run the twelve phases fall once a period, in order and about T/12 apart, and that the loop correct the phase step (`correction_right`). From the sixth compared cycle on every reference edge is 50 ps late, so the comparison that first sees a late t0 edge reads 50 ps short and every later one would read as before but for the loop's own correction. The test asks three things, each measured from the mean of the three cycles before the step:

- The error jumps by the step within 20 % (10 ps). The loop has not yet acted on the step at that comparison, so only the regulator's creep after the start (a few ps) can move the jump.
- vctrl, read half a period after each t0 edge, falls across the step's comparison. The filter is a capacitor, so that difference is the step's own charge, and a late edge must slow the line.
- The error of the fourth cycle after the step's comparison is back within 30 % of the step. The regulator carries most of the first correction into the next cycle, so the error overshoots by 20 to 28 ps two cycles after the step and the model still leaves up to 6.5 ps (13 % of the step) at the fourth. The rest of the bound covers the same creep. The bound was first set at 20 % from a first-order loop, which the model at the measured parameters does not support, and ss passed it with only 0.5 ps to spare (see the results below).

The static phase error is the settling run's mean over its last 32 cycles. The transistor run also prints its own mean of the three cycles before the step (`transistor_error_ps`) and whether the five cycles before the step stayed inside 25 ps with `lockok` high at every comparison (`held`). The cycles after the step are left out of `held`, because the correction overshoots the static error by up to half the step.

The settling run reproduces the whole transistor loop closely. Its static error read 8.8 ps at tt and 22.9 ps at ss, against 8.8 and 22.4 ps for the 46-cycle transistor loop of the CI run of commit 212577a, and it settled at vctrl 0.925 and 0.908 V against 0.925 and 0.907 V (`loop`, development runs outside CI, schematic). So the static error comes from the PFD, pump, shifters and regulator, all on transistors there, and not from the line.

Getting a clean start of the transistor run took four tries (tt and ss, development runs):

- A behavioural line of slewing stages moved its edges only at time points, so t0's period wandered by 20 ps and the settling run never locked. Smooth RC stages with a wide input band fixed it (0.3 ps of spread over nine edges).
- The fitted chain first ran 4 to 7 % slow in the loop, because the settling deck loaded its taps with wire that the fit already held. The taps now carry none, and a 100 fF stage capacitance keeps the shifters' inputs from loading them.
- With the line still at the operating point, its first edges drew about 0.4 mA from vreg at once, which dipped vreg by a few mV and started the run 20 to 50 ps from lock. A current source on vreg (`ipreload`) now carries the line's current and hands it over in the shape of the line's own start-up current, measured in the fit run. Present at the operating point it held vreg within 0.2 mV at tt and ss, but at ff the operating point then failed (gmin and source stepping) and ended at a negative vctrl.
- So the preload ramps up over 24 ns from zero after the operating point, and the line starts 48 ns later than in the settling run. The regulator recovers from that load step only slowly: vreg was still about 1 mV low and creeping up when the line started, which put the first cycles 10 ps (tt) and 4 ps (ss) above the static error, past 25 ps at ss. That creep is the regulator's, and it is why the transistor run shows count and correction, and the settling run the static error.

The fit runs at reltol 1e-4, because at the default the delay read 6 ps long at tt and started the transistor run that far from its lock.

In the whole CI run of commit 6faf518 the loop bench read `locked` = 1 at every corner, with static errors of 8.9, 23.0 and 0.6 ps at tt, ss and ff from the settling run, and 8.5, 21.6 and -2.2 ps as the transistor run's mean before the step. The transistor run's ten cycles stayed inside 25 ps at tt and ff but not at ss, whose first cycles read 26.8 and 25.1 ps. The loop took 2019, 1781 and 2319 s a corner, against 3340, 2922 and 4058 s for the 46 transistor cycles of the CI run of commit 212577a.

**Filter and pump codes.** With the 10 pF filter and the pump code table (model notes, Pump code table) the loop runs its preset band's code: code 2 in band 3 at tt and band 1 at ss, code 1 in band 6 at ff, where it ran code 4 before. The loop gain per cycle fell from 0.39 to 0.52 to 0.15 to 0.17 (`model_gain`), so the settling run needs more cycles. At 46 cycles ss still drifted by -1.8 ps per 10 cycles over its last 32 and was not locked, while tt and ff were (development runs of the settling run alone). At 64 cycles ss drifts by -0.001 ps per 10 cycles. The settling run now takes 64 cycles, which costs about 200 s more a corner.

| Figure (`loop`, development runs of commit 33a9471, schematic) | tt_27C_1v80 | ss_125C_1v71 |
|---|---|---|
| `locked`, `held`, `correction_right` | 1, 1, 1 | 1, 1, 1 |
| Static phase error, settling run (ps) | 7.86 | 19.79 |
| Drift over the last 32 cycles (ps per 10 cycles) | -0.21 | -0.001 |
| Transistor run's mean before the step, first error (ps) | 10.92, 16.06 | 20.50, 22.77 |
| Step jump, residual after four cycles (ps) | -51.5, 4.4 | -50.6, 5.6 |
| `model_error_pct` | 5.19 | 2.70 |
| CPU: fit, settling, model decks, transistor (s) | 332, 647, 72, 1214 | 263, 577, 76, 1092 |

The lower pump current brought the ss static error from 23.0 to 19.8 ps and held the transistor run's first cycles inside 25 ps there. The PFD and pump bench at code 2 reads 1.7 ps at tt and 0.9 ps at ss (`pfdcp`, development runs), so most of the ss error still comes from elsewhere (design review R3-6).

**The behavioural line's check at ff.** With the quiet band rail the ff line fit moved slightly, and the trim of the behavioural line against it failed in two CI runs (`loop`, ff, CI runs of commits 8d0a3be and 196b4ab). The upper point rang about the 0.01 % tolerance for six trims, and with twelve allowed the check that met the tolerance had its nine edges spread by 5.9 ps against 5 ps. The check's own edges carry that numerical spread now and then (0.05 to 5.9 ps over the trims of that run). The trim now takes another step after a check that spread too far, within twelve steps, and both the tolerance and the spread bound are unchanged. A replay of that run's checks settles on the eighth trim with 2.7 ps, and the tt and ss trims settle on the fifth as before.

**A reference pulse in the line before start (tt).** With the widened line and the regulator legs sized for it, the settling run at tt read `locked` = 0 twice, with presets of 0.908 and 0.914 V: its first compared error was 660 ps, `vctrl` fell by 20 mV before it recovered, and the error still drifted by 1.5 to 1.9 ps per 10 cycles over the last 32 (`loop`, tt, merged tree, schematic). The receiver's retiming latch has no DC path, and the operating point at tt left it passing with `gate` low, so the first reference pulse entered the line before `start` rose and the PFD compared a stray t12 edge. The deck now starts that latch's node at the low gate level, as after the idle cycles of a running reference. A rerun of the same settling deck then locked with 1.83 ps of static error and a drift of 0.03 ps per 10 cycles (scratch copy of the bench's deck, tt, schematic); ss and ff had started with the latch closed (3.1 and 1.8 ps).

**CPU of the two-run form.** The whole CI run of commit f47b6ec spent 1539, 1344 and 1773 s on the loop at tt, ss and ff, against the plan's 18 minutes (1,080 s) a corner, so we measured where each run spends its time before cutting it. Every run below is at reltol 1e-4, and the counts come from the decks' own `rusage` (`loop`, `signoff sim` at tt and ss on commit 814190e, schematic). CPU seconds on this shared machine vary by about 20 % with the load beside them, so attempts are compared by Newton iterations, which set the cost.

| Run at tt | Time points (rejected) | Iterations | CPU (s) | Accepted points a cycle |
|---|---|---|---|---|
| Line fit, two points of 39 ns | 6172 (1898) | 24146 | 144 | about 55 a ns |
| Settling run, 64 cycles | 23139 (5774) | 88361 | 350 | 200 before the line starts, 275 after |
| Transistor run, 21 reference cycles | 11275 (2887) | 43519 | 689 | 186 idle, 570 running |

Device evaluation takes 77 % of every run, and netlist expansion with parsing only 3 s in the fit and 13 s in the transistor run. The running cycles are limited by the truncation error of their edges everywhere, and only the idle cycles and the settling run's quiet stretches sit at the 50 ps step cap.

Four ngspice options were tried on copies of the bench's tt decks and none was taken, because each moved a judged figure or saved nothing:

- `bypass=1` made each iteration about 20 % cheaper, but the settling run's error wandered by 5 to 12 ps from cycle to cycle, as at the default reltol, and read 1.30 ps of static error with a drift of +0.42 ps per 10 cycles (1.85 and -0.05 without). Bypass reuses a device's last currents while its terminals move less than the tolerance, as most devices of the pump and regulator do between edges, and those small errors sum on vctrl. The fit's lower point read vreg 0.32 mV high.
- `trtol=14` cut the iterations by 18 % in the settling and transistor runs and by 22 % in the fit. The settling run then alternated by about 2 ps from cycle to cycle and read 1.25 ps of static error, the transistor run read an interval error of 2.28 ps and a model error of 7.19 % (1.63 ps and 6.72 %), and the fit's delays read 3.1 and 1.0 ps long.
- A step cap of 100 ps in the settling run gave 6 % fewer accepted points but 15 % more rejected ones, so the iterations rose by 0.6 %.
- `abstol=1e-10` with `vntol=1e-5` saved 2.8 % of the settling run's iterations and moved its static error to 1.77 ps.

Four cuts remove only work that no figure needs:

- The settling run takes 56 cycles. Its error falls by a factor of about 0.84 a cycle, so from a start 40 ps away it is inside 1 ps after about 22 cycles. At 56 cycles the drift over the last 32 is -0.02, -0.30 and -0.18 ps per 10 cycles at tt, ss and ff, against -0.98 at ss for the 48 cycles tried before.
- The transistor run waits five idle cycles instead of eight. The preload's ramp ends at 25 ns and vreg is within 0.1 mV of its running level by 40 ns at tt and ss and by 35 ns at ff, and the line now starts at 43.3 ns.
- The fit stops each point 2.5 ns earlier, 1.5 ns after its last reading at the longest delay.
- The preload hands over to the line with a PWL corner every 500 ps instead of every 100 ps. Each corner is a breakpoint, after which ngspice cuts its step tenfold. The coarser handover saves 258 accepted points but rejects 76 more, so the transistor run takes 0.9 % fewer iterations (tt). The first three compared errors moved from -0.99, 0.65 and 0.17 ps to -1.26, 0.31 and 0.19 ps (scratch copy of the deck to 85 ns).

A start closer to lock was weighed and not taken. The approach is geometric, so halving the start error saves only about four cycles, and a start within a few ps would no longer show lock from a preset phase error. A shorter preload ramp (12 ns) dipped vreg by 4.5 mV at tt and 17 mV at ss and still left ss settling until about 36 ns, which would save one idle cycle at most.

The bench with these cuts (`loop`, `signoff sim signoff/retsa.toml loop --corner C` on commit 86bf7a9, schematic) holds every row it feeds. The figures in parentheses are those of the CI run of commit f47b6ec, and the fractions compare the iterations with the same runs on commit 814190e.

| Figure | tt_27C_1v80 | ss_125C_1v71 | ff_n40C_1v89 |
|---|---|---|---|
| `locked` | 1 (1) | 1 (1) | 1 (1) |
| Static phase error, settling run (ps) | 1.87 (1.8) | 3.35 (3.1) | 1.68 (1.8) |
| Drift over the last 32 cycles (ps per 10 cycles) | -0.02 | -0.30 | -0.18 |
| `nominal_interval_error_ps` | 1.70 (1.6) | 2.03 (2.0) | 2.88 (2.6) |
| `model_error_pct` | 6.66 (6.7) | 8.68 (8.3) | 9.89 (10.5) |
| Iterations: fit, settling, transistor | 22620, 77124, 40710 | 17407, 70599, 33638 | 28759, 83508, 48290 |
| Fraction of commit 814190e | 0.937, 0.873, 0.935 | 0.936, 0.872, 0.929 | 0.935, 0.873, 0.944 |
| CPU: fit, settling, model decks, transistor, whole (s) | 155, 310, 32, 702, 1199 | 106, 287, 37, 558, 988 | 199, 326, 32, 805, 1362 |

The static error at ss reads 0.22 ps higher than at 64 cycles, because its window now holds a little more of the approach. The interval error at ff reads 2.88 ps against 2.63 ps for the same bench on commit 814190e, and every other figure moves by at most 0.61 points of `model_error_pct` or 0.14 ps. On this machine the whole bench took 1224, 1053 and 1489 s on commit 814190e, against 1199, 988 and 1362 s now. Scaled run by run from these fractions, the CI run of commit f47b6ec would have spent about 127, 119 and 135 s less at tt, ss and ff, about 380 core-seconds in all. That misses both the 1,200 core-seconds that the CI budget needs from the loop and the plan's 1,080 s a corner, and it stays a miss after the attempts above: the runs that remain are limited by their edges, every cycle left is read by a figure, and each option tried either moved a judged figure or saved nothing. A larger cut needs a looser truncation tolerance, with the shifts shown for `trtol=14`, or fewer judged cycles, and either changes the loop's judgement rather than its cost.

## Model against transistors

The specification asks that the model and the transistors agree within 20 % on the loop's response to a 50 ps reference phase step (`model_agreement`). The loop bench makes that comparison at each corner, at the transistor run's own lock point and pump code:

- The line's gain s is the line fit's slope of ln D against vreg, and the regulator's load is the fitted running current of the line, with its slope, at the settled vreg.
- The delay from tap0 to t0 comes from the same fit runs, at the fifth edge.
- The pump current, the capacitance of the control node, the PFD's charge per unit of error with its centroid, and the regulator's transfer come from the model bench's pump, PFD and regulator decks, run at the settled vctrl. The PFD's charge is interpolated in pump current between codes 0 and 7, as in the model bench.
- `simulate` (`retsa/model.py`) then steps the loop over the ten compared cycles with the reference 50 ps late from the sixth. A late t0 edge shortens only the comparison in which it first appears, because tap12 of the edge before it left on time.

`model_error_pct` is the largest difference between the transistor and model errors over the step's comparison and the four cycles after it, in percent of 50 ps. The transistor errors are taken about the mean of the three cycles before the step, the same reference that `correction_right` uses. The first two compared cycles are left out of that mean, because they still carry the start's recovery. No trend is fitted to the cycles before the step. Three cycles with about 0.5 ps of cycle-to-cycle wander give a slope uncertain by about 0.35 ps a cycle, as large as the drift itself, so extrapolating it over six cycles would add as much error as it removes. A residual drift of 0.3 ps a cycle adds at most 1.8 ps (3.6 %) at the last compared cycle.

The bench logs both sequences as `step_response` lines (cycle from the step's comparison, then the transistor and model errors about the static error, in ps), and `scripts/plots.py` draws them into `doc/plots/step_response.png`. It also prints the model's loop gain (`model_gain`), the regulator's gain (`model_k`), the delay from tap0 to the pump charge (`model_tau_ps`), the regulator fit's error (`model_regulator_fit_pct`) and the CPU of the three model decks with their parsing (`cpu_model_s`), which `cpu_s` includes.

The three corners meet the row (`loop`, `signoff sim signoff/retsa.toml loop --corner C`, schematic for the transistors, model with schematic block parameters). These runs had the 5 pF filter and pump code 4; the figures with the 10 pF filter and the code table are in the section above and in the datasheet. ss and ff ran on the code of commit 524a9c6, whose residual bound of `correction_right` was 20 % instead of today's 30 %, which gives the same verdicts from the printed `step_residual_ps`. tt ran on commit d6bd9ec and gave the same figures as a first tt run on the code of 524a9c6, all but the CPU times.

| Figure | tt_27C_1v80 | ss_125C_1v71 | ff_n40C_1v89 |
|---|---|---|---|
| `model_error_pct` (row at most 20) | 7.91 | 5.99 | 11.98 |
| Largest difference, cycle after the step's comparison | +3.96 ps, 4th | +2.99 ps, 4th | +5.99 ps, 4th |
| Transistor error about static, step's comparison and four after (ps) | −49.9, 6.5, 22.5, 19.2, 6.6 | −49.5, 4.8, 20.1, 19.2, 9.5 | −45.9, 11.7, 26.7, 21.6, 5.4 |
| Model error, same cycles (ps) | −50.0, 8.6, 24.4, 16.6, 2.6 | −50.0, 6.4, 20.6, 16.7, 6.5 | −50.0, 9.8, 28.3, 19.2, −0.6 |
| `model_gain` G, `model_k` | 0.439, 1.194 | 0.385, 1.179 | 0.517, 1.202 |
| s from the line fit (1/V) | 1.919 | 1.741 | 1.829 |
| `model_tau_ps` (shifter plus PFD) | 874 (514 + 360) | 1086 (647 + 439) | 686 (377 + 308) |
| Pump code 4, charge per unit of error (µA), C (pF) | 100.9, 164.7, 5.15 | 113.1, 180.8, 5.78 | 99.7, 178.7, 4.56 |
| `step_jump_ps`, `step_residual_ps`, `step_vctrl_mv` | −49.9, 6.6, −1.40 | −49.5, 9.5, −1.42 | −45.9, 5.4, −1.55 |
| `correction_right`, `count_right`, `held`, `locked` | 1, 1, 1, 1 | 1, 1, 0, 1 | 1, 1, 1, 1 |
| `cpu_model_s`, `cpu_transistor_s`, `cpu_s` (s) | 78, 1366, 2120 (62, 1332, 1950 in the first run) | 54, 1136, 1809 | 43, 1450, 2254 |

`held` reads 0 at ss because the first compared cycle reads 26.7 ps, as in the CI run of commit 6faf518, while the regulator still recovers from the preload. The three model decks add 43 to 78 s of CPU a corner, their parsing included.

The model follows the shape at every corner. The regulator's complex poles near 40 MHz hold most of the first correction back by a cycle, so the error overshoots most two cycles after the step, in the transistors as in the model. The transistors' tail, three and four cycles after the step, stays 2.5 to 6 ps above the model at every corner. A pump current scaled by 0.85 or 0.9 in the model (from the logged parameters of tt and ss) lowers the whole correction and leaves that tail, so the PFD's smaller charge per unit of error at 50 ps than at the deck's 25 ps does not explain it. Its cause is not found. At ff the start's own ringing (15.0, 8.6, −0.1, −1.2 and 1.4 ps about the static error before the step) still runs at the step and puts the jump at −45.9 ps.
