# Delay line and level shifter

The line is sixteen identical stages on `vreg`, each two equal inverters, with two dummy stages ahead of `tap0` and two after `tap12`. The inverters use low-threshold devices (nfet_01v8_lvt W 4.4 um, L 0.30 um; pfet_01v8_lvt W 8 um, L 0.35 um, the shortest length that device offers). Every inverter output carries the same load: three binary-weighted band capacitors, one level-shifter input stage, and about 10 fF of fixed wire or MIM capacitance. Each band capacitor is an nfet_01v8_lvt gate (W 2 um, L 1 um per unit, 1, 2 and 4 units) behind a transmission gate of W 1 um devices, with a keeper that grounds it while its band bit is low. Both band lines of each bit, true and complement, are regenerated once in the line on a quiet rail filtered from `vdda` (see Quiet band rail), which is why `vdda` is a port of `delayline` in addition to the ports listed in the RETSA architecture (Blocks). It also feeds the PMOS switch bodies.

The taps carry the used level shifters outside the line and 10 fF of between-block wire in the top level. The mid node of every stage therefore carries a copy of the shifter's input stage (`levelshift_input`) and a 1.9 um by 1.9 um MIM capacitor that stands in for the tap wire. The untapped outputs of the dummy stages get the same input stage and MIM load, so `tap0` and `tap12` see the load of an inner tap.

| Port | Direction | Use |
|---|---|---|
| `in` | input | reference clock from the receiver, 0 to `vreg` |
| `band0` to `band2` | input | band code, 1.8 V logic, band 0 fastest |
| `wake` | input | start-up bypass of the band rail filter |
| `tap0` to `tap12` | output | taps, 0 to `vreg`, each to one used level shifter |
| `vreg` | supply | line supply from the regulator |
| `vdda`, `vssa` | supply | quiet band rail and switch bodies |

## Level shifter

The shifter is an inverter on `vreg`, a second inverter on `vreg`, a cross-coupled stage to `vdda` with lvt pull-downs, and an output inverter on `vdda`. It is non-inverting, and both edges pass through four transitions. Its ports are unchanged (`levelshift in out vreg vdda vssa`), because the line's port list is shared with testbench `line`.

The first inverter sets the time at which the shifter sees its tap cross, so its trip point is matched by area. It has the sizes of the first line inverter (nfet_01v8_lvt W 2.2 um, L 0.30 um, 0.66 um²; pfet_01v8_lvt W 4 um, L 0.35 um, 1.4 um²). With the kit's mismatch coefficients (5.46 mV um for nfet_01v8_lvt and 10.89 mV um for pfet_01v8_lvt) the threshold sigmas are 6.7 and 9.2 mV, which gives about 5.7 mV of trip-point sigma, or 2.6 ps at the tap's slew of about 2.2 mV/ps. The first cut had 0.42/0.15 and 0.55/0.35 devices and about 18 mV. The later stages see sharper edges, and the latch's pull-downs grew from W 2 to 3 um.

The shifter is also faster than the first cut. From `tap0` at half `vreg` to its output at half `vdda`, falling, with every load of the IP, the fit deck of testbench `loop` read the values below at its two points near lock (schematic, commit 8323091; tt and ff from the bench's script with the larger regulator source described under Tap shifters and their loads). The first cut took about 500, 630 and 370 ps.

| Shifter delay (ps) | tt_27C_1v80 | ss_125C_1v71 | ff_n40C_1v89 |
|---|---|---|---|
| `tap0` to its shifter output | 358 to 360 | 446 to 452 | 270 to 272 |

## Tap shifters and their loads

The thirteen used shifters sit in one block, `tapshifters`, which every deck that holds the line uses. Every shifter output drives exactly one buffer input and one PFD input, so that every phase path is a copy of the others:

- `t0` drives the PFD and the dummy buffer, whose trims sit at midcode.
- `t12` drives the PFD and buffer 12, so phase 12 and the PFD share one shifter.
- `ls1` to `ls11` drive their buffer and a copy of the PFD's `t12` input (`tapshifters_pfdload`: the clock inverter with the flip-flop gates it drives, and the spare inverter).

Before this, the tap-12 shifter alone drove the PFD, and phase 12 left 17 to 26 ps late. The wrap interval was 29.2, 46.0 and 17.9 ps short of T/12 at tt, ss and ff in the transistor run of testbench `loop` (CI run of commit ac649a3, schematic, trims at midcode, no mismatch). Testbench `loop` now prints `nominal_interval_error_ps`, the worst of the twelve intervals at the fingers against T/12 over the cycles before the phase step, and row `loop_interval_error` holds it to 10 ps at every corner.

Testbench `loop` read these intervals at the fingers, falling edges, trims at midcode, no mismatch, mean over the cycles before the phase step (schematic, commit 8323091 for ss; tt and ff from the bench's own script on the same commit with the regulator's main source at 215 units instead of 164, because the line's current drops the present regulator out at tt and ff, see Line widened for the larger inputs):

| Interval (ps) | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 | 11 | 12 (wrap) | worst error | static error, transistor run |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt_27C_1v80, larger source | 501.39 | 499.27 | 499.77 | 499.31 | 500.17 | 500.87 | 501.57 | 500.64 | 500.70 | 502.48 | 500.78 | 493.31 | 6.69 | 7.0 |
| ss_125C_1v71 | 501.88 | 501.11 | 501.06 | 501.39 | 501.76 | 501.76 | 502.32 | 501.74 | 501.48 | 502.86 | 501.74 | 482.39 | 17.61 | 21.3 |
| ff_n40C_1v89, larger source | 502.68 | 500.11 | 499.64 | 499.10 | 500.33 | 501.07 | 501.48 | 501.90 | 501.01 | 503.80 | 501.99 | 486.13 | 13.87 | 14.5 |

Intervals 1 to 11 now lie within 1.8 ps of each other at ss, 3.2 ps at tt and 4.7 ps at ff, and the wrap interval carries the transistor run's static error less its twelfth. At ff with the larger source the lock sits 20 mV of `vctrl` below the preset, so the settling run's fit missed the lock point, and the transistor run's error (14.5 ps) differs from the settling run's (1.2 ps). The model agreement there read 25.9 % against 20 %. Both should be read again with the regulator that the line gets. At ss the static error alone breaks row `loop_interval_error`, so that row waits for the static error of 8 ps that the fallback budget asks for (design review R5-3).

Nodes whose shifter is not used carry only `levelshift_input`, which is the shifter's two inverters on `vreg` with MOS capacitors for the latch gates. This keeps the line's nodes equally loaded without the latches' current from `vdda`.

## Line widened for the larger inputs

The shifter's input stage on every node made the line about 1.3 times slower: with the first-cut inverters the shortest delay at ss, at ss's own `vtop` through the regulator, rose from 4.19 to 5.46 ns. The inverters and the band units were therefore scaled together by 2.0 (see Failures met). A scratch deck drives `vctrl` at each corner's own `vbot` and `vtop` from the bias block (0.796 and 1.023 V at ss), runs the regulator, line, tap shifters with their PFD and buffer loads and wires, and reads the fourth falling and rising edges from `ls0` to `ls12` once `vreg` has settled (schematic, commit 8323091):

| ss_125C_1v71, band | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 |
|---|---|---|---|---|---|---|---|---|
| delay at `vbot` (ns) | 6.068 | 7.281 | 8.417 | 9.702 | 10.744 | 12.056 | 13.235 | 14.541 |
| delay at `vtop` (ns) | 3.916 | 4.581 | 5.234 | 5.985 | 6.630 | 7.428 | 8.172 | 9.002 |
| ratio | 1.550 | 1.589 | 1.608 | 1.621 | 1.620 | 1.623 | 1.620 | 1.615 |
| shortest over the band below's | | 1.170 | 1.143 | 1.143 | 1.108 | 1.120 | 1.100 | 1.102 |
| rise less fall, per stage (ps), `vbot` / `vtop` | 0.3 / -0.5 | -0.8 / -0.5 | -1.3 / -0.6 | -1.4 / -0.8 | -1.9 / -1.4 | -1.6 / -1.3 | -1.5 / -1.4 | -1.0 / -1.3 |

The shortest delay at ss is 3.916 ns against 4.0 ns, each band stays below 1.63:1, adjacent shortest delays are at most 1.17 apart, and every band reaches well past the next band's shortest delay. At ff, band 0 takes 3.060 ns at `vbot` (scratch deck as above). The full sweeps at tt and ff were not run in the time available, and the longest delay at ff at its own `vbot` still has to be read by testbench `line`.

The loop's fit deck at the preset band gave the lock levels and the line's mean current from `vreg` at 166.7 MHz (schematic, commit 8323091):

| Preset band near lock | tt_27C_1v80, band 3 | ss_125C_1v71, band 1 | ff_n40C_1v89, band 6 |
|---|---|---|---|
| `vctrl` for 6.0 ns (V) | 0.911 | 0.882 | 0.963 |
| `vreg` (V) | 1.132 | 1.106 | 1.176 |
| line current (uA) | 837 | 684 | 1103 |
| regulator's largest DC load at that band and `vctrl` (uA) | about 820 | about 810 | about 970 |

The line now draws about twice the first cut's current (411 uA at tt), and at tt and ff this is more than the regulator's band legs supply: `vreg` drops out above the load in the last row (scratch DC sweep of the regulator's load). In the settling run of testbench `loop` at tt (commit 8323091) `vreg` fell from 1.129 to 1.115 V while `vctrl` climbed to 0.98 V, and the model's regulator fit then failed. The legs must be resized for the line's current before the loop can lock at tt and ff. The presets of testbench `loop` are the lock levels above less 3 mV. With the regulator's main source at 215 units the loop locked at `vctrl` = 0.902 V at tt and 0.940 V at ff, 9 and 23 mV lower, so the presets must be read again once the legs are resized.

The regulator's legs are sized to the line's current at `vtop` and 200 MHz. With `vreg` from an ideal source at the level that the regulator gives at `vtop` (1.405 V at ff as the sweep read it, and 1.343 V at tt, taken from the ratio of `vreg` to `vctrl` at ss and ff), the line with its tap shifters draws the mean currents below over the last two periods of a 40 ns run (scratch deck, schematic, commit 8323091). ss was not run.

| Line current at `vtop`, 200 MHz (uA) | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 |
|---|---|---|---|---|---|---|---|---|
| tt_27C_1v80 | 832 | 972 | 1099 | 1241 | 1356 | 1501 | 1631 | 1777 |
| ff_n40C_1v89 | 850 | 994 | 1126 | 1273 | 1394 | 1544 | 1681 | 1834 |

## Path mismatch

`make path-mismatch` (`retsa/path_mismatch.py`, outside CI) runs the line, the tap shifters, the thirteen buffers at midcode and twelve fingers, taken from the line, shifter and buffer sections of the top level, with a copy of the PFD's input on `t0` and `t12`. `vreg` comes from an ideal source at the corner's lock level of the preset band, and the reference enters at `ckg` through 50 Ω with 200 ps edges. The kit's mismatch runs at seeds 1 to 3, with one run without mismatch beside them. The script reads the twelve falling-edge intervals at the fingers over four periods after two, scales the line's stages so that `t0` to `t12` takes exactly T, as the loop would, and prints the worst |interval - T/12|. A run costs 3 to 4.6 minutes of ngspice time, and the twelve runs 46 minutes, about 25 minutes of wall time with the default two jobs.

| Worst interval error (ps) | nominal | seed 1 | seed 2 | seed 3 |
|---|---|---|---|---|
| tt_27C_1v80, `vreg` 1.132 V | 1.78 | 20.99 | 20.12 | 22.51 |
| ss_125C_1v71, `vreg` 1.106 V | 0.63 | 22.17 | 25.15 | 26.10 |
| ff_n40C_1v89, `vreg` 1.176 V | 2.60 | 19.16 | 16.62 | 18.23 |

These are from the schematic at commit 432d31c. The fallback table allows 24 ps for mismatch. The first cut read 37.8, 41.7 and 21.2 ps at tt, 43.6, 60.0 and 27.9 ps at ss and 22.1, 33.2 and 20.6 ps at ff on the same seeds in a scratch deck of the same parts (design review R5-7). Two of the nine samples still exceed 24 ps at ss. The errors alternate in sign from one interval to the next, as single phases offset by 10 to 13 ps would give. By the estimate under Level shifter, the shifter's input stage alone gives about 3.7 ps of sigma on an interval, or about 9 ps for the worst of twelve, so most of the remaining error comes from the line's stages, the shifter's later stages and the buffers, which this run does not separate.

## Quiet band rail

The gates of the band switches set the load of every stage, so a tone on the band lines moves the delay of the whole line. The band bits come from the logic, whose supply carries the same ripple as `vdda`, and in the ripple bench they were the main path of a supply tone to phase 12 (ripple notes). The line therefore makes its own rail `vband` from `vdda` through 1 MΩ of xhigh_po (W 0.35 um, L 135 um) and about 8 pF of nfet_01v8 gate capacitance (ten devices of W 10 um, L 10 um), a pole near 20 kHz. Each band bit drives a minimum inverter on `vband` for the complement and a second one for the true line. The lines hold only gates, so the rail carries only leakage.

- The PMOS switch bodies stay on `vdda`. Moving them to `vband` gave the same ripple figure within the bench's floor (ripple notes).
- When a band bit changes, its lines take their gate charge from the rail capacitor, which we estimate at about 0.25 pF for bit 2, a droop of about 3 % that recovers with the rail's 8 us time constant. This transient has not been simulated.

The rail takes most of the supply tone out of the line. The figures are `dj_pp_ps` of testbench `ripple` (limit at most 10 ps) on the schematic, with the band lines on `vdda` just before commit 63fdd1c and with the quiet rail at commit 17ae744 (ripple notes).

| `dj_pp_ps` (ps) | tt_27C_1v80 | ss_125C_1v71 | ff_n40C_1v89 |
|---|---|---|---|
| band lines on `vdda`, 5 MHz | 75.1 | 28.2 | 86.4 |
| band lines on `vdda`, 50 MHz | 63.3 | 34.1 | 59.7 |
| quiet band rail, 5 MHz | 7.6 | 9.9 | 3.4 |
| quiet band rail, 50 MHz | 12.4 | 21.5 | 3.5 |

What is left at 50 MHz enters with the line's input edge from the receiver, not through the line (ripple notes).

The rail leaves the line's own figures where they were. Testbench `line` at commit 17ae744 gave, with the CI run of commit 6faf518 in parentheses (schematic):

| Figure (testbench `line`) | tt_27C_1v80 | ss_125C_1v71 | ff_n40C_1v89 |
|---|---|---|---|
| `min_delay_ns` (limit at most 5.0) | 2.883 (2.88) | 3.859 (3.86) | 2.178 (2.18) |
| `max_delay_ns` (limit at least 8.0) | 11.376 (11.37) | 14.188 (14.20) | 9.024 (9.02) |
| `band_overlap_pct` (limit at least 10) | 36.0 (36.0) | 31.7 (31.7) | 36.5 (36.6) |
| `band_ratio` (limit 1.99) | 1.686 (1.686) | 1.608 (1.607) | 1.717 (1.715) |

## First-cut results

These figures are of the first cut (inverters of W 2.2 and 4 um, the first shifter on every node), from the schematic. Testbench `line` drives `vctrl` from a DC source through the regulator, sweeps the eight bands at `vctrl` = 0.84, 0.96 and 1.08 V, and measures the second rising and falling edges from `tap0` to `tap12` at the outputs of the used level shifters, each loaded by 10 fF and 10 fF of wire. The delays are falling edges.

| Figure (testbench `line`) | tt_27C_1v80 | ss_125C_1v71 | ff_n40C_1v89 |
|---|---|---|---|
| `min_delay_ns` (limit at most 5.0) | 2.96 | 4.12 | 2.15 |
| `max_delay_ns` (limit at least 8.0) | 12.01 | 15.24 | 9.38 |
| `band_overlap_pct` (limit at least 10) | 48.0 | 43.2 | 43.4 |
| `band_ratio` (limit 1.99) | 1.798 | 1.717 | 1.805 |
| `rf_diff_ps` | 47.1 | 39.2 | 36.6 |
| `vreg` at `vctrl` 0.84 / 1.08 V | 1.026 / 1.323 | 1.013 / 1.316 | 1.030 / 1.328 |

With the present regulator `vreg` rings at about 55 MHz after the line starts switching, by 40 mV at first and still 13 mV after 30 ns (tt, band 3, `vctrl` = 0.96 V). Its output also sits 25 to 35 mV below 1.25 `vctrl` at both ends of the range. The second rising and falling edges see different supplies, and `rf_diff_ps` in this table measures the regulator, not the line. The same sweep with `vreg` from an ideal source at 1.25 `vctrl` gives the line alone:

| Figure (line with ideal `vreg`, scratch testbench) | tt_27C_1v80 | ss_125C_1v71 | ff_n40C_1v89 |
|---|---|---|---|
| `min_delay_ns` | 2.87 | 3.83 | 2.17 |
| `max_delay_ns` | 11.59 | 14.35 | 9.16 |
| `band_overlap_pct` | 40.5 | 36.1 | 40.8 |
| `band_ratio` | 1.747 | 1.666 | 1.770 |
| `rf_diff_ps`, per stage | 1.4 | 12.1 | 3.3 |

At tt the ideal run used four `vctrl` points and the first edges. At ss the per-stage rise and fall difference is at most 3.4 ps in bands 0 to 5 and reaches 6.0 and 12.1 ps only in bands 6 and 7 at the bottom of the range, where three edges are in the line at once. We have not found the cause. At ff only the two ends of the range were run.

The relative sensitivity s = |d ln(delay)/d`vreg`| is taken over the half range that holds 6 ns, or over the whole range for a band that does not reach 6 ns.

| s per band (1/V) | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 |
|---|---|---|---|---|---|---|---|---|
| tt, ideal `vreg` (four points) | 1.64 | 1.74 | 2.15 | 1.83 | 1.82 | 1.56 | 1.83 | 1.82 |
| tt, testbench `line` | 1.83 | 2.20 | 2.25 | 2.27 | 1.68 | 1.69 | 1.96 | 1.97 |
| ss, testbench `line` | 1.88 | 1.55 | 1.58 | 1.82 | 1.81 | 1.81 | 1.80 | 1.78 |
| ff, testbench `line` | 1.78 | 1.88 | 1.91 | 2.23 | 2.23 | 2.26 | 2.27 | 1.69 |
| ss, ideal `vreg` | 1.73 | 1.82 | 1.44 | 1.48 | 1.69 | 1.70 | 1.70 | 1.70 |

At tt with ideal `vreg`, 6.0 ns falls in band 3 (4.41 to 7.69 ns) at `vreg` = 1.166 V (`vctrl` = 0.933 V), close to the middle of the range, where a stage takes 500 ps. There s is 1.83 /V, above the 1 to 1.5 /V assumed in the RETSA architecture (Loop), so the charge-pump codes must be set from these figures.

At that point the line draws 411 uA on average from `vreg` and the thirteen used level shifters another 30 uA. All 32 level shifters (13 used, 19 dummy) draw 468 uA from `vdda`, about 0.84 mW against the 0.4 mW budgeted for them (scratch testbench, tt, band 3, 166.7 MHz). The level shifter's input takes 1.6 to 1.8 fF of charge-equivalent capacitance over `vreg` = 1.0 to 1.35 V at every corner. Its delay into 20 fF is 310 ps rising and 345 ps falling at `vreg` = 1.35 V and tt, and 820 ps rising and 780 ps falling at 1.0 V and ss, where it still works with `vdda` at 1.71 V.

One corner of testbench `line` took about 22 minutes of wall time on a loaded machine, against the 2 minutes estimated in the RETSA architecture (Benches and their cost). The sweep needs trimming (fewer points, or one transient per band) before it goes into CI.

## Failures met

### Band ratio with standard-threshold devices

With pfet_01v8 and nfet_01v8 the delay of a four-inverter chain at `vreg` = 1.35 V was 1.33 ns at tt, and at 1.05 V the chain did not switch within 3 ns at tt and ff (scratch chain, schematic). The PMOS has only 0.2 to 0.3 V of overdrive at the bottom of the range, so no band could stay below 1.8:1. With lvt devices the same chain gave a ratio over 1.05 to 1.35 V of 1.68 at tt, 1.60 at ss and 1.70 at ff, and the line uses them. pfet_01v8_lvt has no bin below L = 0.35 um, so the PMOS is 0.35 um long instead of 0.30 um.

### Floating band capacitors

A series NMOS switch ahead of a grounded MOS capacitor left the capacitor's gate floating when the band bit was low, and the operating point failed on a singular matrix. Moving the switch under the capacitor fixed the operating point but left its bottom plate floating, so the idle capacitor still loaded the node through the junctions and its state depended on the switching history. The final loads use a transmission gate, which also passes the whole swing up to `vreg` = 1.35 V, and a keeper that grounds the idle capacitor.

### Rise and fall mismatch from unequal node loads

In the first cut the mid node of each stage carried 1 fF of wire and the tap 10 fF of top-level wire, and a stage's rising and falling delays differed by 9 ps at `vreg` = 1.35 V (scratch line with ideal `vreg`, tt, schematic). A MIM load on the mid node removes most of it. The kit adds 0.15 um to each side of the drawn MIM size, so at 2.1 um and 2 um the mid node was still about 1 fF heavier than the tap, and a stage's rise and fall still differed by up to 3.4 ps. At 1.9 um the difference is at most 1.4 ps a stage over every band and the whole range (scratch line with ideal `vreg`, tt, schematic).

### Band switch wells on the supply

With the band lines on the quiet rail and the receiver's gated path on `vreg`, the line still carried 6 to 9 ps pp of the 50 mV ripple at tt and ss (`ripple`, stage budget, commit 33bf33c, schematic). Each band PMOS switch had its n-well on `vdda`, so the supply moved the junction capacitance of every stage's load. The wells first went to `vreg`, which met `ripple_jitter` (ripple notes, attempt 6), but the larger junction capacitance at the smaller reverse bias made the line about 1.5 % slower, and the `line` bench's operating point failed at ss and ff ("out of range for ^" from a resistor model during gmin stepping, at band 2 and band 6, commit 1d7a538 with the ripple offsets of that run). The wells now sit on the quiet band rail through a new `vwell` port of the stage. The rail is at `vdda`'s DC level, so delays and operating points are as before, and the line's share of the ripple is 1.4 to 3.4 ps (ripple notes, attempt 7). The wells add only leakage to the rail's 1 MOhm.

### Shortest delay at ss with the larger shifter inputs

With the first-cut inverters and the new shifter input stage on every node, the shortest delay at ss at its own `vtop` was 5.46 ns against 4.0 ns (scratch line deck as in Line widened for the larger inputs, band 0, schematic). The input stage adds about as much gate as the next line inverter. Scaling the inverters and band units together gave 4.24 ns at 1.5 times (junction areas left unscaled), 4.077 ns at 1.8 times and 3.916 ns at 2.0 times, which the line now uses.

### Phase 12 late from the PFD's load

The tap-12 shifter drove the PFD's `t12` input and buffer 12, while the shifters of taps 1 to 11 drove a buffer alone, so phase 12 left 17 to 26 ps late and the wrap interval was 29.2, 46.0 and 17.9 ps short at tt, ss and ff (testbench `loop`, CI run of commit ac649a3, schematic). Every shifter output now carries one buffer input and one PFD input (Tap shifters and their loads).

### Regulator dropout with the wider line

Testbench `loop` at tt (commit 8323091, schematic) stopped in its model step with a regulator fit error of 1.12 % against 1 %. In its settling run `vreg` fell by 14 mV while `vctrl` rose by 70 mV, since the line's 837 uA at lock is more than the regulator's band-3 legs supply at tt (about 820 uA before `vreg` drops). The regulator's legs must grow with the line's current (Line widened for the larger inputs).

### Static error higher with the new shifter

Testbench `loop` at ss (commit 8323091, schematic) read a static error of 23.6 ps in its settling run, with single cycles up to 26.7 ps, so `locked` was 0 and rows `lock_corners` and `static_phase_error` missed. The CI run of commit 66cb996 read 18.6 ps there. At tt the bench's script with the larger regulator source read 11.1 ps against 7.1 ps. The settling run holds only the two end shifters with equal loads on a behavioural line, so the shift comes from how the PFD takes the new shifter's edges, or from the lower lock level of `vctrl` (0.882 V against about 0.914 V at ss). The cause was not found in the time available, and a run of the settling deck with the first-cut shifter would separate the two.

## Line bench at each corner's own levels

Testbench `line` runs the line where the loop runs it. The bias block sets `vtop` and `vbot` at the corner (taps 18 and 14 of its 30-unit string), and an operating point reads them before `vctrl` is set to each. The regulator feeds the line, the line takes its edges from the receiver's gated path on `vreg` (50 Ω reference with 200 ps edges, `gate` held open), and the taps drive the tap shifters with their PFD and buffer loads and wires, as in `benches/line_taps.sp`. The band bits come through 2 kΩ, as from a logic driver.

The bench runs two transients, each started from its own operating point:

- at `vtop` with a 200 MHz clock, where the shortest delays and the largest supply currents are;
- at `vbot` with a 125 MHz clock, the slowest reference. At 200 MHz the slowest bands hold so many edges at `vbot` that the low pulse dies at ss: band 7 of the first-cut line lost it after tap 6, because the two input stages had already narrowed the 2.5 ns pulse to 1.8 ns against a stage delay of 1.3 ns (scratch deck, ss, first-cut line, schematic).

In each transient the bands run from 0 to 7. The run is stopped at each step, the band sources are altered while it stands, and it is resumed, so the netlist is built once and the line fills and the regulator recovers from the line's start once a level instead of once a point. After each band change the bench takes the next rising and the next falling edge at `tap0`'s shifter, counted from the clock's phase, and runs until both have left `tap12`'s shifter. A pair is accepted only when the mean of `vreg` over the two periods before it, over its passage and over the last period agree within 1 mV, and the six band lines are within 2 % of the band rail as it enters. Otherwise the pair half a period behind it is read, up to forty times. A point that is never accepted leaves its delay at −1 ns, and then the four figures take values that fail their rows, so an unread edge cannot pass as a figure. The band current is the mean current from the regulator's output over the last period at `vtop`.

The line's own `wake` is held high in this bench, and the regulator's is low. Each band change takes the band lines' gate charge from the quiet rail, 28 mV for a change from band 0 to band 7 (scratch deck, tt, first-cut line), and through the 1 MΩ filter alone the rail needs about 8 µs to recover. With the line's `wake` low, band 7 read 6.575 ns at `vtop` and 11.170 ns at `vbot` at tt, against 6.736 and 11.411 ns with one operating point for each point and 6.711 and 11.400 ns with the line's `wake` high (first-cut line, tt, scratch variants of the bench of commit d3c6955, schematic). With `wake` high the rail returns to `vdda` through the start-up bypass within tens of nanoseconds, and without ripple it sits at `vdda` either way. The band search itself changes bands with `wake` low, so each trial sees its rail a little low, up to about 2.4 % of the delay after the sequence 0 to 7 on the first-cut line. This is for the line to take up.

### Figures at each corner's own levels

Widened line, band unit of 2.3 um and the resized regulator legs, schematic. Delays are falling edges from `tap0`'s shifter to `tap12`'s. `vtop` and `vbot` are the bias block's, 1.077 and 0.838 V at tt, 1.023 and 0.796 V at ss, 1.131 and 0.880 V at ff.

| Figure (testbench `line`, commit f197144) | tt_27C_1v80 | ss_125C_1v71 | ff_n40C_1v89 |
|---|---|---|---|
| `min_delay_ns` (at most 5.0) | 2.766 | 3.923 | 2.002 |
| `max_delay_ns` (at least 8.0) | 11.297 | 14.610 | 8.129 |
| `band_overlap_pct` (at least 10) | 32.51 | 29.24 | 28.43 |
| `band_ratio` (at most 1.99) | 1.688 | 1.592 | 1.648 |
| `rf_diff_ps`, per stage | 2.4 | 2.1 | 2.3 |
| `vreg_drift_mv`, worst accepted | 0.97 | 0.98 | 0.98 |
| Transient (ns) | 434 | 569 | 306 |
| CPU (s), on a shared machine | 328 | 343 | 276 |

Every row is met at every corner. The ff longest delay missed at 7.589 ns before the band unit was enlarged (Line bench failures and cost).

At ss the shortest delay, at ss's own `vtop` and with every load, is 3.921 ns, inside the 4.0 ns that the plan sets for the schematic.

### Line bench failures and cost

**Longest delay at ff with the widened line (line, ff).** Band 7 at ff's own `vbot` reads 7.589 ns against at least 8.0 ns (commit f752930, schematic). `vreg` there is 1.108 V against 1.25·`vbot` = 1.100 V, and at the line's gain of 1.67 /V that offset takes about 1.3 % off the delay, so the line alone would reach about 7.69 ns. The first-cut line reached 8.04 ns there in the `model` bench (regulator notes). The `model` bench stops at ff for the same reason ("band 7: no single vreg in 1.1071 to 1.4067 V gives a delay of 8.0000 ns", commit 60e9083, schematic), so 125 MHz cannot lock at ff on the schematic. We enlarged the band unit (W 2 um to 2.2 um and then 2.3 um, L 1 um), which lengthens every band above band 0 and leaves the shortest delay at ss alone. At 2.2 um band 7 read 7.959 ns, and at 2.3 um 8.126 ns (line, ff, merged tree, schematic), which the line now uses. The shortest delay at ss stayed at 3.921 ns at 2.2 um.

**Rise and fall difference.** Earlier benches read 9.5 to 19.5 ps a stage of rise and fall difference at ss, whose cause was not found. With edges read after `vreg` has settled and pulses of at least half a period at 125 MHz the worst band reads 2.1 ps a stage at ss (table above). The difference grows as the pulses become narrow against the line: band 7 of the first-cut line at ss at `vbot` read 5 ps a stage with a 125 MHz clock and 2 ps with 62.5 MHz (edges read about 50 ns into scratch runs, ss, schematic), and at 200 MHz the low pulse died. We take the earlier figures to come from 6 ns clocks on lines of up to 14 ns, read inside the regulator's recovery.

**Band lines slower than the wait after a band change (line, tt).** The bench took the first pair half a period after a band change, 2.5 ns at `vtop` and 4 ns at `vbot`. The band lines are driven by minimum inverters on the band rail, and from band 3 to band 4 at `vtop` `bandq2` reached 1.55 V only 5 ns after the change and 1.74 V after 8 ns, while the rail sat about 40 mV low and came back through the start-up bypass over tens of nanoseconds (scratch run of the bench's deck, tt, commit 814190e, schematic). Pairs that entered 1.6 and 6.7 ns after that change read 4.703 and 4.836 ns falling against 4.88 ns once settled. The drift check on `vreg` rejected both, since the change also moves `vreg` by 3 to 6 mV, but nothing looked at the lines themselves. A pair now counts only if the six band lines together are within 2 % of the rail when it enters. At ss this takes up to 10.4 ns after the change from band 3 to band 4 (line, ss, commit 6e9a7d1, schematic). The lines are part of the line's own design, and their speed also sets how soon the band search may trust a trial after a change.

**Readings move with the pair that is read.** Once `vreg` had settled, successive falling-edge pairs in band 3 at `vtop` read 4.3683 to 4.3750 ns at the bench's 50 ps step, 4.3572 to 4.3590 ns at 25 ps and 4.3687 to 4.3838 ns at 100 ps (scratch runs of 60 ns from the operating point, tt, commit 814190e, schematic). The bench therefore reads about 0.3 % long, and a single pair scatters by about 0.1 %. A pair passed by the 1 mV drift check can add up to about 0.2 % through `vreg`. Any change that makes a point take another pair moves that point by up to about 0.5 % and the four figures by up to about 0.3 %, which is what forms 4 to 6 below show against form 3. A 25 ps step would remove the scatter but takes 1.8 times the steps.

**Cost.** The plan gives this bench 4 minutes a corner. The CI run of commit f47b6ec took 449, 517 and 439 s at tt, ss and ff. CPU seconds on this machine move by about 15 % with the load from other simulations (the same deck at tt took 351 s on a quiet machine and 336 s and 300 s while others ran), so the forms below are also compared by ngspice's count of transient iterations, which does not depend on the load.

Nearly all of the time goes into the transient. The operating points and the netlist take about 3 s, and the deck spends about 0.8 s of CPU, 25 timepoints and 120 Newton iterations per nanosecond. After the line starts and after every band change, `vreg` rings for 10 to 30 ns, and at tt about half of the pairs read fail the 1 mV drift check. In form 3 below, a failed pair was followed by a fresh pair after it had left tap 12, which cost up to a period and a whole delay.

| Form | Figure |
|---|---|
| 1. One operating point a point, 12 ns of settling after the line fills, first-cut line | 590 s at tt, and every `vtop` point still drifted by 1.0 to 2.6 mV, so it needed about 20 ns more a point |
| 2. All bands in one transient a level, changed while the run stands, first-cut line | 338 s at tt (scratch variant of commit d3c6955 with the line's `wake` low), band 7 up to 2.4 % fast from the band rail's droop |
| 3. As 2 with the line's `wake` high, each pair's exit awaited from its entry | 415 ns of transient, 50171 iterations and 336 s at tt (scratch run of commit 814190e) |
| 4. As 3, a failed pair followed by the pair one period behind it, first pair held until the band lines settle | 391 ns and 292 s at tt (scratch) |
| 5. As 4 with the pair half a period behind it | 366 ns, 45872 iterations and 312 s at tt (scratch run of commit 6e9a7d1) |
| 6. As 5, band lines read at the pair's entry, first pair counted from the clock's phase, about half the stops | 381, 468 and 271 ns and 329, 343 and 298 s at tt, ss and ff (commit 48f13a3, `signoff sim`, tt and ss together), 46195 iterations and 316 s at tt (scratch) |
| 7. As 6 with `vreg` over the second period before the pair also held to the drift limit | 434, 569 and 306 ns and 328, 343 and 276 s at tt, ss and ff (commit f197144, `signoff sim`, tt and ss together), the bench as it stands |

Form 3 run again on this machine with each corner's own header took 415, 548 and 312 ns of transient, 50171, 58132 and 50936 iterations and 336, 395 and 324 s at tt, ss and ff (scratch runs of commit 814190e, one at a time). Form 6 holds about 8 % fewer iterations than form 3 at tt and 15 % and 13 % less transient at ss and ff. Each stop sets a breakpoint, after which the integrator restarts from a short step, so form 6 stops 99 times at tt against 205 for form 5 and spends fewer iterations per nanosecond (121 against 125).

Form 6 was not kept, because its faster retries reached `vreg` before it had settled. After the line starts, the regulator's recovery ends in a slow tail that changes by less than 1 mV over one period, so the drift check passes on it. Form 3 got past that tail only because each of its retries waited for a whole delay. In form 6 band 0 at `vbot` at ss read 0.45 % long with `vreg` 1.6 mV low, which raised `band_overlap_pct` at ss from 29.12 to 29.75 %, and single points at ff moved by up to 0.74 % (line, ss and ff, commit 48f13a3, against form 3 on this machine). Form 7 also holds the mean of `vreg` over the second period before the pair to the drift limit. At ss every point then agrees with form 3 within 0.12 % and the four figures within 0.14 % (scratch run of commit f197144 against form 3, ss), but the run is 569 ns long against 548 ns.

Three more attempts were run and not taken:

| Attempt | Figure |
|---|---|
| Bands in Gray order, one band bit and one regulator leg changed at a time, with failed pairs followed one period behind and no wait for the band lines | `vtop` took 166.6 ns against 166.4 ns in plain order, and bands 2 and 3 at `vtop` moved by 0.4 to 0.6 %, band 2 read with `vreg` 2.7 mV lower within the drift limit (scratch, tt) |
| Maximum step 100 ps instead of 50 ps | 7 % fewer timepoints in a 60 ns run, and the points of the bench moved by up to 0.76 % (scratch, tt) |
| `.options bypass=1` | 5 % less CPU in a 30 ns run, and the delays moved by 0.5 % (scratch, tt) |

The bench as it stands (form 7, commit f197144, `signoff sim`, schematic) reads the figures below, with the CI run of commit f47b6ec in parentheses. tt and ss ran together and ff alone, with other simulations on the machine, where form 3 took 336, 395 and 324 s.

| Figure (testbench `line`, commit f197144) | tt_27C_1v80 | ss_125C_1v71 | ff_n40C_1v89 |
|---|---|---|---|
| `min_delay_ns` (at most 5.0) | 2.766 (2.77) | 3.923 (3.92) | 2.002 (2.00) |
| `max_delay_ns` (at least 8.0) | 11.297 (11.27) | 14.610 (14.61) | 8.129 (8.13) |
| `band_overlap_pct` (at least 10) | 32.51 (32.4) | 29.24 (29.1) | 28.43 (28.5) |
| `band_ratio` (at most 1.99) | 1.688 (1.683) | 1.592 (1.590) | 1.648 (1.645) |
| `rf_diff_ps`, per stage | 2.4 | 2.1 | 2.3 |
| `vreg_drift_mv`, worst accepted | 0.97 | 0.98 | 0.98 |
| transient (ns) | 434 | 569 | 306 |
| CPU (s) | 328 (449) | 343 (517) | 276 (439) |

Against form 3 on this machine, single points move by up to 0.34 % at tt, 0.12 % at ss and 0.55 % at ff on a rising edge (falling edges up to 0.34 %), and the four figures by up to 0.29 % at tt (`band_ratio`), 0.14 % at ss and 0.15 % at ff, with `vreg` at each point within 0.07 %. The signs are mixed, as from the scatter of single pairs described above.

The bench does not reach 240 s. As it stands it runs 5 % and 4 % more transient than form 3 at tt and ss and 2 % less at ff, so its cost is that of form 3 within a few percent. The CPU seconds of this machine read lower, but they follow the machine's load more than the deck. Form 7 keeps the cheaper retries and fewer stops of form 6, and spends what they save on pairs held until `vreg` and the band lines have settled. What sets the cost is the regulator's recovery after each band change and after the line starts, which every point must wait out, the wait for a rising and a falling edge to cross the line, and the cost of the deck per nanosecond. Two further forms were weighed and not run: a 200 MHz clock at `vbot` for the bands whose delay stays below about 7 ns, which would halve the wait and the retry there but read those points at another load on the regulator, and the `vbot` level started from the end of the `vtop` run, which trades the line's start for a step of about 0.3 V in `vreg`.
