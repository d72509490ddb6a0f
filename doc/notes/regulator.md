# Regulator and bias notes

The regulator is a shunt regulator. A cascoded pfet_01v8_lvt current source, set by the band, feeds `vreg` from `vdda`, and an nfet_01v8_lvt shunt device to `vssa` takes whatever the line and the regulator's own loads leave. The error amplifier is a five-transistor stage supplied from `vreg`, with `fb` (0.8 of `vreg` through the xhigh_po divider) on the diode side and `vctrl` on the output side, so `vreg` = 1.25·`vctrl`. Its output drives the shunt gate and carries a series R-C to `vssa` whose zero lies near 30 MHz, so the `vreg` pole with about 160 pF of nfet decoupling is the dominant one. The gates of the source and its cascode are filtered towards `vdda` (MIM), so the source current does not follow the supply, and the supply reaches `vreg` only through the cascode's output conductance and drain capacitance.

The bias block is a beta multiplier (K = 4, 2.65 µm xhigh_po) with a weak start-up pull-up and cascoded NMOS outputs. The `vtop` and `vbot` levels are taps 18 and 14 of a 30-unit string from `vdda`.

| Port | Function |
|---|---|
| `vctrl` | control voltage from the loop filter, 0.80 to 1.13 V over the corners |
| `vreg` | regulated line supply, 1.25·`vctrl` |
| `en` | enable, 1.8 V logic; low turns the source, shunt and amplifier off |
| `wake` | start-up path, 1.8 V logic, high from the rise of `en` for the first part of the power-up wait |
| `band0`..`band2` | band bits, 1.8 V logic; they switch the source legs |
| `ibias` | 10 µA bias current (`ib_reg`) into the regulator's diode |
| `vdda`, `vssa` | supply and ground |

## Source set by the band

The source is a base of 253 fingers (10 µm by 1 µm each) and three legs of 26, 52 and 104 fingers, each switched by one band bit through a pfet_01v8 in its drain. Every finger's gate stays on the one filtered gate `pgate`, so a band change moves no charge through the 0.29 MΩ filter resistor. The band bits are inverted on `vdda` inside the regulator. An off switch has its gate at `vdda`, and an on switch has its gate at `vssa`, so neither follows the ripple in a way that reaches `vreg`.

Each band carries the line's current at ff at `vtop` at the highest reference frequency at which the search can try it, plus the amplifier's 280 µA tail, the 65 µA of the divider copy (start-up path, below) and about 150 µA of standing shunt current. At ff every band's shortest delay at `vtop` is below 5 ns, so every band can be tried at 200 MHz. The widened line draws about twice the first cut's current and rises by about 140 µA a band, still close enough to a straight line for binary-weighted legs on the band bits themselves. The leg switches (6, 12 and 24 fingers) grew with the current, so their voltages are those of the first sizes. The cascode grew to 94 fingers with them and then went back to 70, with its gate 0.30 V below the diode instead of 0.26 V, because its drain junction carries `vdda` into `vreg` at 50 MHz (ripple notes, Widened line and resized regulator).

| Band | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 |
|---|---|---|---|---|---|---|---|---|
| Load on `vreg` at ff, `vtop`, 200 MHz (µA) | 884 | 1022 | 1126 | 1304 | 1428 | 1577 | 1715 | 1866 |
| tap0 to tap12 delay there (ns) | 1.998 | 2.339 | 2.678 | 3.067 | 3.395 | 3.820 | 4.191 | 4.623 |
| Shunt current with that load at ff (µA) | 176 | 178 | 212 | 171 | 183 | 169 | 164 | 146 |
| Regulator supply current at tt (µA) | 1521 | 1665 | 1808 | 1949 | 2088 | 2227 | 2364 | 2499 |

The load is the mean current from the regulator's output into the line, the tap shifters' inputs and the receiver's gated path, over one period after `vreg` has settled (`band_current_ua_b0` to `b7` of testbench `line`, ff, commit f752930, schematic). `vreg` reads 1.394 to 1.405 V there, 9 to 20 mV below 1.25·`vtop` (1.414 V), which is the amplifier's offset at the top of the range at ff. The other two rows come from operating points of the regulator with the bias block, `vctrl` at `vtop` and a DC load of the line bench's current at that corner (scratch deck, schematic, commit 5837438). The supply current is the regulator's own `vdda` current including its bias branches, and it does not depend on the load, because the shunt takes the difference. At ss the source carries about 4 % more and the line less, so the shunt carries 426 to 542 µA there with the ff loads.

At ss at `vtop`, with the ff loads, the source's fingers have 0.25 to 0.30 V across them, the band-2 switch 28 mV and the cascode 0.13 to 0.18 V (same scratch deck). The cascode is close to the edge of saturation there, as it was with the first sizes and with the fixed source.

A band change moves the gates of the switched fingers between triode and saturation, which moves a little charge on `pgate` after all. With the first sizes and the line's load held fixed (worst case, because the line's own current follows the band), a change from band 0 to band 7 at tt moved `pgate` by −6.4 mV, which recovers through the filter over about 5 µs, and `vreg` by +11.0 mV, back within 1 mV after 13 ns. The change back moved `pgate` by +6.4 mV from its recovering level and `vreg` by −6.3 mV, within 1 mV after 22 ns (scratch transient with the bias block and a 387 µA load, tt, schematic, commit 7211b18). The shunt absorbs the source's change of a few percent, so `vreg` does not see the slow recovery of `pgate`.

## Divider compensation

The divider is 771 kΩ over 3.08 MΩ of xhigh_po with 7.9 pF of MIM from `vreg` to `fb`. The capacitor from `fb` to `vssa` is smaller than a quarter of it by what else sits on `fb`: the gate of the input device, the resistors' end capacitance and the wire. With the four-times-wider input pair that is about 0.35 pF, so the MIM is 30.2 µm square (1.82 pF) where the resistive ratio alone asks for 1.98 pF. The ratio `fb`/`vreg` from an AC run of the regulator (resistive load of 2.9 kΩ, band 4, schematic, commit 83bf07d):

| Corner | 10 Hz | 100 kHz | 1 MHz | 10 MHz |
|---|---|---|---|---|
| tt | 0.80010 | 0.79994 | 0.79982 | 0.79844 |
| ss | 0.80010 | 0.80079 | 0.80071 | 0.79897 |
| ff | 0.80010 | 0.79834 | 0.79805 | 0.79686 |

The fast and slow ratios agree within −0.035 % at tt, +0.076 % at ss and −0.26 % at ff at 1 MHz. The spread over the corners is that of the input device's capacitance, which is not a MIM and does not track Ct and Cb, and the start-up path's tap switch adds a few femtofarads. With the original input pair the same 1.98 pF gave 0.7971 at tt, 0.37 % low, rather than the 4 % estimated in the design review. At 10 MHz the loop itself begins to move the input device's capacitance.

## Start-up path

While `wake` is high, every slow node on the path to `vreg` is bypassed or driven from a fast copy.

- `pgate` is connected to a diode twenty times the bias diode, which carries 200 µA mirrored from `nbias`, so it slews and settles twenty times faster, at the level of the bias diode. The boost's diode is its own node and its sink hangs on `nbias`, so no loop forms through the mirror that makes `nbias`.
- `pcas` is connected to a copy of its diode and resistor at eight times the current.
- The amplifier's tail gate `ntail` is shorted to `nbias` past its 100 kHz filter.
- `fb` is connected through a 0.5 kΩ switch to the tap of a divider copy of five equal 4 kΩ units, which holds `fb` at 0.8 of `vreg` with a time constant of about 40 ns. The copy stays across `vreg` at all times (65 µA), so nothing but the tap switch changes when `wake` falls.

The switch from the boost diode to `pgate` is two pfet_01v8 halves of 160 µm by 0.15 µm in series. While `wake` is low their middle node is held on `ibias` by a small PMOS, so the off switch has no voltage across its inner half and leaks from `boost` into the bias diode instead of into the 0.29 MΩ filter (Design failures met).

When `wake` falls, every filter is as it was. `pgate` is left within 2 to 3 mV of the bias diode's level, below it, so the source is a few percent strong for the few microseconds that the filter needs, and the shunt takes the difference.

Scratch start-up deck: bias block, regulator and the transistor line idle in band 4 as its load, `en` and `wake` rising at 0.1 µs through 1 kΩ, `wake` falling 0.32 µs later as the sequencer drives it (32 logic cycles at 200 MHz), `vctrl` stepped to 1.0 V through 1 kΩ into the 10 pF filter, so that the regulator's own settling is seen, and a transient to 3 µs (schematic, commit 83bf07d).

| Corner | `vreg` within 2 mV of its level at 3 µs from (ns after `en`) | Error just before `wake` falls (mV) | Error when the wait ends, 0.48 µs after `en` (mV) |
|---|---|---|---|
| tt | 266 | −0.16 | +0.26 |
| ss | 285 | +0.10 | +0.37 |
| ff | 227 | −0.32 | +0.32 |

The step on `vreg` when `wake` falls, 0.3 to 0.7 mV, is the tap switch's charge on `fb`. In the `startup` bench `vctrl` comes from the pump's preset through the bias string, whose Thévenin resistance into the 10 pF filter gives a time constant of about 1.5 µs, so there `vreg` follows `vctrl` and misses the row by what `vctrl` misses (startup notes). The regulator has no path to `vctrl`. The `startup` bench at tt, with the start-up branch merged and its wait of 0.96 µs and `wake` of 0.8 µs, read `vreg_error_mv` 543 with `vctrl_error_mv` 571 (commit 8ffe0ea, schematic, 208 s of CPU).

## Figures

| Figure (`reg`, schematic, commit 5837438) | tt | ss | ff |
|---|---|---|---|
| `step_tail_pct` (row `regulator_step_tail`, at most 0.3) | 0.0034 | 0.014 | 0.0040 |
| `gain` (slope from `vctrl` 0.84 to 1.08 V) | 1.204 | 1.186 | 1.209 |
| `vreg_err_mv` | 12.2 | 16.2 | 9.30 |
| `crossover_mhz` | 64.2 | 49.0 | 76.3 |
| `pm_deg` | 44.0 | 48.7 | 42.0 |
| `bw_mhz` | 113.7 | 86.6 | 134.8 |
| `peaking_db` | 2.99 | 2.38 | 3.34 |
| `noise_1mhz_nv` | 6.76 | 8.75 | 5.38 |
| `noise_max_above_1mhz_nv` | 9.33 | 11.38 | 7.73 |
| `load_step_error_mv` | 0.041 | 0.082 | 0.025 |
| `load_step_dip_mv` | 1.34 | 2.15 | 0.90 |
| CPU (s) | 38 | 44 | 45 |

With the cascode at 70 fingers, its 40 µm gate capacitor and its gate 0.30 V below the diode (commit e56edae, `signoff sim`, schematic) every figure above moves by no more than a few units of its last printed digit, except `step_tail_pct`, which reads 0.0035, 0.0067 and 0.0066 at tt, ss and ff. The row holds with a margin of more than 40 times. `signoff sim` prints no CPU time for this bench.

These are the legs resized for the widened line. The bench's loads are still those of the first line (2.9 kΩ in band 3), so with the larger source the shunt carries about 0.5 mA more here than in the design, its transconductance is higher, and the crossover is 35 to 42 % higher with 2.6 degrees less margin at ff. With the first sizes the same bench on the same tree read the figures of commit 83bf07d (the first column of each pair below), so only the loop's speed and the offset moved:

| Figure (`reg`), first sizes against resized legs | tt | ss | ff |
|---|---|---|---|
| `step_tail_pct` | 0.0093, 0.0034 | 0.068, 0.014 | 0.014, 0.0040 |
| `crossover_mhz` | 46.1, 64.2 | 36.2, 49.0 | 53.8, 76.3 |
| `pm_deg` | 46.3, 44.0 | 48.3, 48.7 | 44.6, 42.0 |
| `vreg_err_mv` | 8.50, 12.2 | 8.55, 16.2 | 6.91, 9.30 |
| `noise_1mhz_nv` | 6.78, 6.76 | 8.86, 8.75 | 5.39, 5.38 |

The larger source has 435 fingers against 255, so `pgate` carries about 1.7 times the source's gate capacitance, which the start-up path must slew. The `startup` bench still meets its rows (schematic, commit f752930 at tt and ss and c4b5cdf at ff, the same circuits):

| Figure (`startup`) | tt | ss | ff |
|---|---|---|---|
| `vreg_error_mv` (row `startup_vreg`, at most 2) | 0.58 | 0.28 | 0.79 |
| `band_rail_error_pct` (row `startup_band_rail`, at most 2) | 0.035 | 0.455 | 0.034 |
| `vreg_settle_us` | 0.246 | 0.323 | 0.197 |
| CPU (s) | 152 | 123 | 118 |

With the cascode of commit 27c4c7a the `startup` bench still meets both rows: `vreg_error_mv` 0.42, 0.24 and 0.77 and `band_rail_error_pct` 0.036, 0.46 and 0.034 at tt, ss and ff (schematic, `signoff sim`, 164, 152 and 165 s of CPU). `vreg_settle_us` reads 0.54, 0.69 and 0.41 µs, about twice the figures above, which leaves 0.27 µs of the wait at ss. The same bench on commit a673d31, before this change, read 0.69 µs and 0.26 mV at ss, so the growth came with the line's and the regulator's earlier revisions, not with the cascode.

The slope over the control range is 1.19 to 1.21 rather than 1.25 because the amplifier's systematic offset grows with the shunt's gate voltage and towards the low end, where the diode-side input device has the least drain voltage. `vreg_err_mv`, the largest difference from 1.25·`vctrl`, fell from 14.3 to 8.5 mV at tt with the wider mirror, and rose to 12.2 mV with the resized legs, whose larger standing current at this load lifts the shunt's gate.

The `model` bench runs the regulator deck at each lock point in that point's own band, with the line's average load and its slope from the line deck (model bench notes). Its rows over 125 to 200 MHz and the bands in use (model bench, schematic blocks, commit 8ffe0ea, with the start-up branch and its longer power-up wait merged):

| Figure (`model`) | tt | ss | ff |
|---|---|---|---|
| `loop_bandwidth_low` (at least 3 MHz) | 3.50 | 4.24 | 4.21 |
| `loop_bandwidth_high` (at most 8 MHz) | 4.91 | 5.96 | 6.12 |
| Bandwidth at 200 MHz (MHz), band | 4.38, band 3 | 5.13, band 0 | 4.21, band 6 |
| `regulator_vreg_offset_mv` | 0.49 | 0.86 | 0.37 |
| `regulator_fit_error_pct` | 0.063 | 0.99 | 0.084 |
| `rms_jitter` (ps) | 1.67 | 2.26 | 1.47 |
| `lock_time_us` | 3.54 | 3.50 | 4.43 |
| CPU (s) | 342 | 443 | 376 |

On the widened line with the resized legs the `model` bench at tt reads `loop_bandwidth_low` 3.36 MHz, `loop_bandwidth_high` 4.66 MHz, `rms_jitter` 1.22 ps and `lock_time` 3.55 µs, all met (commit c4b5cdf, schematic, 255 s of CPU). At ss it reads 4.01 and 5.48 MHz, 1.53 ps and 3.52 µs, all met except the stretch jitter row of 1.5 ps (commit 60e9083, 332 s). At ff it stops on the line's band 7, which no longer reaches 8 ns (delay line notes).

At ff band 7 at `vbot` now reaches 8.04 ns, so 125 MHz locks in band 7. The regulator's noise, which dominates the jitter estimate, took `rms_jitter` at ss from 2.57 ps with the previous amplifier (model bench, commit d436353) to 2.26 ps.

The `ripple` bench reads the rejection in place, with the receiver, bias, pump and filter, regulator, line, shifters and the phase-12 buffer on the rippled supply, one tone a run (ripple bench, schematic, commit 83bf07d, the receiver's gated path on `vreg` merged). The loop bench's preset levels, from which this bench holds `vctrl` 3 mV higher, were moved up by 3, 5.5 and 1 mV at tt, ss and ff, by what the regulator's `vreg` at the preset changed.

| Figure (`ripple`) | tt | ss | ff |
|---|---|---|---|
| `regulator_psrr_5mhz` (at least 44 dB) | 52.7 | 50.1 | 52.4 |
| `regulator_psrr_50mhz` (at least 44 dB) | 49.2 | 44.9 | 48.9 |
| `lock_error_ps` at 5 MHz | 21.3 | 14.0 | −1.5 |

Before this revision the same rows read 45.2, 42.6 and 47.2 dB at 5 MHz and 44.7, 41.3 and 46.2 dB at 50 MHz (commit 17ae744). With 150 pF of decoupling the 50 MHz figure at ss read 43.97 dB (commit c1772ed), and the last 10 pF brought it to 44.9 dB.

The `line` bench now runs the widened line on this regulator at each corner's own `vtop` and `vbot` in every band (delay line notes). Its `vreg` at `vtop` is 1.344, 1.280 and 1.394 to 1.405 V at tt, ss and ff against 1.346, 1.279 and 1.414 V, and at `vbot` 1.057 to 1.062, 1.014 to 1.044 and 1.106 to 1.108 V against 1.047, 0.995 and 1.100 V, rising from band 0 to band 7 (commit f752930, schematic). At ss at `vbot` the shunt carries the source's surplus over a line that draws half its `vtop` current, about 1.5 mA in band 7, and the offset that comes with that gate voltage puts `vreg` 49 mV high there. Band 7 then spans 0.238 V of `vreg` at ss instead of 0.284 V, and its delays still meet the line's rows.

## Noise: three recorded attempts

The `reg` bench's `.noise` of the previous design gave 11.1, 14.3 and 8.7 nV/√Hz at 1 MHz and 13.6, 17.5 and 11.0 nV/√Hz at their highest above 1 MHz at tt, ss and ff (`reg` at tt on commit 1529f14, and its deck at ss and ff). The noise contributions (ngspice's per-device output noise, tt, 1 MHz) were 6.5 nV/√Hz from each input device, 3.9 and 3.4 from the two mirror devices and 3.2 from the `nbias` diode's flicker through the tail. We first filtered the tail gate at 100 kHz, which took the `nbias` diode and the bias mirror out (0.4 and 0.2 nV/√Hz left), and then tried three forms of the pair. The first was run in a scratch deck of the regulator alone with the `reg` bench's 2.9 kΩ load (`.noise` and AC, tt, schematic, on the circuit of commit f13d99c without its later changes), the second and third in the `reg` bench's own deck as scratch variants of commit 609b027 at tt and, where they stood, at ss and ff (schematic).

| Attempt | 1 MHz, tt | Highest above 1 MHz, tt | Why not, or what it costs |
|---|---|---|---|
| 1. Input pair of nfet_01v8 (regular threshold), four times wider, on a 280 µA tail | 9.6 | 11.0 | The regular device's flicker is 4.7 nV/√Hz at 1 MHz for each input device, five times the lvt's. The crossover fell to 24 MHz and the bandwidth to 37 MHz. |
| 2. nfet_01v8_lvt pair four times wider on the 140 µA tail, lag resistor scaled | 8.5 | 12.6 | Phase margin 40 to 42 degrees with 3.6 dB of peaking, which raises the highest figure, and a step tail of 0.38 %. |
| 3. nfet_01v8_lvt pair four times wider on a 280 µA tail, mirror twice as wide again for its headroom, lag network retuned | 6.78 | 9.21 | Adopted (`reg`, commit 83bf07d). 8.86 and 11.76 at ss, 5.39 and 7.48 at ff. The tail costs 140 µA of source current in every band. |

The third attempt is the best and is in the design. It misses 6 nV/√Hz at tt and ss. What is left at 1 MHz is the pair's thermal noise, and the highest figure sits at the loop's crossover, where the closed loop peaks by about 3 dB. A further halving of the noise power needs about twice the tail current again, or a loop with more phase margin at the same bandwidth, and both stay open.

## Design failures met

**The widened line outgrew the band legs (line, ff).** The line at twice its first width draws about twice the current, and with the first sizes `vreg` dropped out in the `loop` bench at tt (delay line notes). A first resize, from the line's current at 166.7 MHz in the delay line notes scaled to `vtop` and 200 MHz (base of 234 fingers, legs of 26, 52 and 104, cascode of 90), still left the shunt starved at ff: `vreg` read 1.388 V in band 0 and 1.400 V in band 7 against 1.414 V, and kept sinking through the band-0 read (line bench, ff, scratch run on commit 1f9d495 with those sizes, schematic). The line with its shifters and the receiver's gated path drew 877 µA in band 0 there, not the 793 µA estimated. The base went to 253 fingers and the cascode to 94 on the bench's own currents, and the shunt now carries 146 to 212 µA at ff (Source set by the band).

**The widened line takes the 50 MHz rejection at ss further down (ripple, ss).** With the resized legs the `ripple` bench reads 49.9 dB at 5 MHz and 40.9 dB at 50 MHz at ss, and `dj_pp_ps` 8.2 and 12.5 ps against the 10 ps of row `ripple_jitter` (commit 37d2f0c, schematic). With the first sizes on the widened line the same deck read 35.7 and 33.4 dB and 57.5 and 52.7 ps, because the line drew more than the source and `vreg` left regulation. With the first line the 50 MHz figure was 43.8 dB (`signoff/pending`). Part of the loss is the cascode, which grew from 50 to 94 fingers with the current: its gate follows `vdda` through its MIM, and its gate-drain capacitance carries that into `vreg`. With 60 fingers the same deck read 42.0 dB and 11.0 ps at 50 MHz, but 48.6 dB at 5 MHz, and at 40 µA a finger the cascode needs more than the 0.13 V that it has at ss at `vtop` in band 0. The cascode's n-well on `vdda` is the largest path at 50 MHz, and the hold of its gate on `vdda` the largest at 5 MHz (scratch AC decks, ripple notes). The cascode is now 70 fingers, its gate capacitor 40 by 40 µm instead of 20 by 20, and its gate 0.30 V below the diode, so the source keeps the headroom that it had at ss at `vtop`. The bench reads 41.6 dB and 10.06 ps at 50 MHz at ss (circuits of commit 27c4c7a, schematic), against 40.9 dB and 10.45 ps before. The 50 MHz rejection row stays missed, and the path that holds the in-place figure below the regulator's own is not found.

**A false point in the control-range sweep with the smaller cascode (reg, tt).** With the cascode at 70 fingers and its gate still 0.26 V below the diode, the `reg` bench at tt printed `vreg_err_mv` 2554.8, while its AC and transient figures were those of the larger cascode (commit 683b34b, schematic, `signoff sim`). The DC sweep of `vctrl` had left the regulator on a false state at some point. With the gate 0.30 V below the diode it reads 12.2 mV (commit e56edae). The false state itself was not traced, and that sweep has no row.

**The ripple bench's held level is off lock at tt after the resize (ripple, tt).** The bench holds `vctrl` 3 mV above the loop bench's preset, and at tt it stopped with "held vctrl puts the line -154.0 ps from lock, beyond 60.0 ps" at both tones (commit 3209482, schematic). The presets were set at the lock levels of the first sizes, where the widened line pulled `vreg` down (delay line notes), and the resized legs hold `vreg` up, so the line at the preset is now fast by about 14 mV of `vreg` (2.6 % of 6 ns at 1.78 /V), about 11 mV of `vctrl`. At ff it read −342.8 ps (commit 9c22a39), and at ss −55 ps, which passed. The presets belong to the loop bench and have to follow the regulator.

**The offset at ss at `vbot` grows with the larger source (line, ss).** With the resized legs `vreg` sits 19 mV above 1.25·`vbot` in band 0 and 49 mV above it in band 7 at ss, against 13 and 21 mV with the first line and the first sizes (line bench, ss, commits f752930 and d3c6955, schematic). The source is sized for ff at `vtop`, so at ss at `vbot` the shunt carries about 1.5 mA in band 7, and its gate voltage sets the amplifier's systematic offset. The line's rows are met, and the model fits the regulator as it is, so this stays open. A source that follows the corner, or a second stage that holds the shunt's gate from the amplifier's output, would remove it.

**A fixed source could not carry the slow bands (model, ff).** At 200 MHz in band 6 the line drew 764 µA, `vreg` sat 27 mV below its level and the loop's bandwidth fell to 0.82 MHz (model bench at commit 1529f14, schematic). The source is now set by the band (above), and the same point reads 4.21 MHz (model, ff, commit 8ffe0ea).

**A start-up kick that never stopped (scratch start-up deck, tt).** The first path pulled `ibias` down with a 0.3 mA device until `nbias` rose. With its turn-off threshold set for an overshoot, `nbias` never reached it, `pgate` ended 150 mV low, `vreg` overshot to 1.33 V while `wake` was high and stood 3 mV high afterwards. With the threshold lower the kick stopped early and `pgate` was still 18 mV high when `wake` fell. The boost diode replaced it.

**The boost diode on `ibias` formed a loop (scratch start-up deck, tt).** With the extra diode on `ibias` itself and its sink on `nbias`, which mirrors `ibias`, the sink and the diode formed a loop with a gain of 10/11, which multiplied every mirror error by 11, and `ibias` sat 19 mV low while `wake` was high. The boost diode now has its own node.

**`nbias` kicked the amplifier (scratch start-up deck, tt).** The boost sinks switched in their drains pull `nbias` by a few millivolts when they turn off, and with the tail on `nbias` `vreg` moved by 1.4 mV. The tail now takes `nbias` through the 100 kHz filter, which also removed the diode's flicker from the output noise.

**Short xhigh_po resistors stopped the bench (reg, tt).** With a divider copy of 3.2 kΩ units of 1.6 µm the `reg` bench failed (commit f13d99c) with "out of range for ^" in the resistor model and singular matrices on the copy's nodes. The model's voltage coefficient grows as 1/L, so a short unit turns negative for a few tens of volts in a Newton step. The units are now 10 µm long (about 1/7 of the coefficient), and no copy has a floating end.

**A switched divider copy found a false operating point (scratch start-up deck, tt).** With the copy's bottom switched and a 200 kΩ keeper, the operating point at `en` low put the copy's nodes at 80 to 120 V and `vreg` at −2 V, and the transient started from there. The copy is now fixed across `vreg`.

**The extra decoupling put the crossover on the lag zero (reg, ss).** With 150 pF on `vreg` the crossover fell from 37 to 29 MHz at ss, next to the 22 MHz lag zero, and `step_tail_pct` read 1.62 % against 0.3 % (commit f13d99c, schematic). The lag resistor went up by 1.5 times with the capacitor cut to keep the zero, and later, for the wider pair, to 2 µm with a 0.87 pF capacitor.

**The slowest band no longer reached the longest period at ff (model, ff).** With the band-set source the shunt carried more current in band 7, the amplifier's systematic offset rose with it, and band 7 at `vbot` read 7.990 ns against the 8 ns that 125 MHz needs, so the bench stopped (model, ff, commit f13d99c). The diode-side input device was close to triode at the low end of the range. A wider mirror gave it about 60 mV more, `vreg_err_mv` fell from 14.3 to 8.5 at tt, and band 7 reads 8.04 ns there now (model, ff, commit 8ffe0ea).

**The source gate did not reach its level at ss cold (startup, ss_n40C_1v71).** The `startup` bench read `vreg_error_mv` 43.6 and `vreg_settle_us` 2.85 with `vctrl` within 0.93 mV (commit a24a8c9, schematic). We probed the regulator's nodes in a copy of the bench's own deck, run to 3 µs. `pgate` was still 33 mV above the bias diode's level when `wake` fell (0.986 V against 0.952 V at the operating point) and had crept down through the whole pulse, so the source gave 390 µA against 654 µA. With the shunt off, `vreg` rose at about 0.55 V/µs, reached its level only 1 µs after `en` and then followed `pgate` down its filter. The tail gate, the cascode gate, the lag network and the divider copy were on their levels. The cause was the switch from the boost diode to `pgate`, then one pfet_01v8 of 10 µm by 0.15 µm. With `pgate` near 0.95 V its gate drive at −40 °C in ss is close to its threshold, so it slowed down as `pgate` came down. Three switches were tried, and the figures below are from the same scratch deck unless a bench is named.

| Switch | ss cold, error at the end of the wait (mV) | Off at 125 °C | Result |
|---|---|---|---|
| 1. pfet_01v8_lvt, 40 µm by 0.35 µm (commit 684bf79) | 0.84 (bench 0.54) | leaks into `pgate`, which drifts 9 mV in 2 µs at ss | `reg` at ss: `step_tail_pct` 0.97 against 0.3, crossover 21.9 MHz, `vreg_err_mv` 20.7. Dropped |
| 2. pfet_01v8, 80 µm by 0.15 µm | 0.23 | `pgate` drifts 50 mV above `ibias` in 2.1 µs at ff_125C_1v71 and still moves | Dropped |
| 3. two pfet_01v8 halves of 160 µm in series, middle held on `ibias` while `wake` is low (commit 3676b81) | 0.19 (bench 0.09) | at ff_125C_1v71 `pgate` stays within 16 mV of `ibias` and returns, `ibias` itself moves 5.8 mV | Adopted, then taken out (below) |

The leakage of the third form goes into the bias diode, which lowers the regulator's bias current at ff and 125 °C by roughly a tenth once `wake` has fallen (estimate from the 5.8 mV). The original 10 µm switch leaked into the filter there as well. In the same deck at ff_125C_1v71 it let `pgate` climb from 6.2 to 12.6 mV above `ibias` in the 2.2 µs after `wake` fell, and it was still climbing at the end of the run. The bench figures of the third form are in the start-up notes.

With `wake` low the third form changes the `reg` bench by no more than its last printed digit (`signoff sim`, schematic, commit 3676b81, against commit 83bf07d in Figures). The exception is `step_tail_pct` at ff, 0.021 against 0.014, which is 2 µV of the 10 mV step.

| Figure (`reg`, commit 3676b81) | tt | ss | ff |
|---|---|---|---|
| `step_tail_pct` | 0.0080 | 0.068 | 0.021 |
| `crossover_mhz` | 46.1 | 36.3 | 53.8 |
| `pm_deg` | 46.3 | 48.3 | 44.6 |
| `noise_1mhz_nv` | 6.78 | 8.86 | 5.39 |
| `noise_max_above_1mhz_nv` | 9.21 | 11.77 | 7.48 |
| `load_step_error_mv` | 0.14 | 0.17 | 0.038 |
| `load_step_dip_mv` | 2.06 | 3.19 | 1.44 |

Two smaller lags remain at ss cold and stay inside the row. The tail filter's bypass (a 0.5 µm nfet_01v8) leaves `ntail` 4 mV below `nbias` when `wake` falls, and `ntail` closes the gap through the 1.6 µs filter afterwards. The `pcas` copy sits 50 mV below its level during the pulse, which only makes the cascode stronger, and it is back within 5 mV 0.15 µs after `wake` falls.

**The split source-gate switch put the ripple deck on a false operating point (ripple, tt_27C_1v80).** In the whole CI run of commit c12e81b, which holds the third switch, the `ripple` bench at tt started with `vreg` at 1.66 V against 1.16 V and was still 0.3 V high 109 ns later, so the line ran 2.4 ns fast and both tones failed their lock check. The same deck on the one 10 µm switch (commit ba4fce1) started at its level. With `wake` low the boost node and the switch's middle have no strong DC path, and gmin stepping found the wrong state. The switch went back to the one 10 µm device (commit 66cb996), so ss cold misses `startup_vreg` again (43.6 mV, `signoff/pending`), and the split switch waits for a DC path on those nodes that every deck's operating point respects.

## Earlier revisions

The sections below record how the shunt regulator was reached, with the figures of their own commits. The first one is the native follower.

The regulator is a five-transistor error amplifier driving a stacked pair of native followers (nfet_03v3_nvt, 200 µm, L = 0.5 µm each) from `vdda` to `vreg`. The lower follower takes the amplifier output on its gate, and the upper one is a cascode whose gate sits at about 0.88·`vdda` through an RC filter. The feedback divider is 1 MΩ over 4 MΩ of xhigh_po with 8 pF and 2 pF of MIM across it, so the gain is 1.25 at every frequency. `vreg` carries about 30 pF of nfet decoupling and the cascode node about 20 pF.

### Design failures met

**Single native follower rejected only about 20 dB.** The native device is binned only from L = 0.5 to 0.9 µm, and at L = 0.9 µm its gate needs about 0.48 V above `vreg`, which the amplifier cannot reach at the slow corner. At L = 0.5 µm gm/gds is 9 at tt and 6 at ss with 0.4 to 0.6 V across it (operating point at 0.6 mA, schematic). We stacked a second native as a cascode with its gate on a filtered fraction of `vdda`, which moved the pass path's own rejection from about 20 dB to 69 dB at 10 kHz (AC, tt, schematic).

**Error amplifier passed the supply to its input.** With a plain PMOS mirror the diode side follows `vdda`, so the drain of that input device moves with the supply and the amplifier refers about 1/A of the ripple to its input. Rejection was 29 dB at 5 MHz (AC, tt, schematic). The diode-side input device is now cascoded by an lvt device whose gate is on `vreg`, and the mirror is pfet_01v8_lvt at L = 2 µm to leave the cascode its headroom. The regular pfet_01v8 mirror needed 1.2 V of gate drive and left the cascode with 0.1 V.

**Decoupling was not connected.** The first netlist had the MOS capacitors' gates on `vssa`. Drain, gate, source and bulk order is now checked for every capacitor device.

**Levels from the bias current moved by 25 %.** With the string fed from the beta-multiplier current, `vtop` was 1.08 V at tt, 1.34 V at ss and 0.93 V at ff (operating point, schematic), because the mobility's temperature dependence sets the current times resistance. The string now hangs from `vdda` through an enable switch and follows the supply only: `vtop` is 1.077, 1.023 and 1.131 V at tt, ss and ff (`bias`, schematic).

**Supply rejection at 50 MHz is not met.** The `reg` bench gives 27.7 dB at tt, 20.8 dB at ss and 32.7 dB at ff at 50 MHz, against 44 dB. The 5 MHz figure is 42.6, 37.7 and 45.9 dB. At 50 MHz three paths are of similar size (AC, tt, schematic): the output PMOS drain junction and overlap couple `vdda` onto the follower gate, the cascode node still moves by about 0.15 of the ripple because the upper native has only 0.2 V across it, and the amplifier's tail and divider paths. More gate capacitance, a larger cascode-node capacitor and more decoupling each moved the 50 MHz figure by 1 to 5 dB at most. This is open.

**Noise is over the limit.** The `reg` bench's `.noise` gives 11.0 nV/√Hz at 1 MHz at tt (14.8 at ss, 8.5 at ff) and a peak of about 42 nV/√Hz near the loop's crossover, against 6 nV/√Hz. The feedback divider is already bypassed, so the input pair and its mirror dominate. This is open.

### Second attempt

The second attempt is a shunt regulator. A cascoded pfet_01v8_lvt current source of about 1 mA feeds `vreg` from `vdda`, and an nfet_01v8_lvt shunt device to `vssa` takes whatever the line and the amplifier do not. The error amplifier is a five-transistor stage supplied from `vreg` itself, with the feedback divider on the diode side and `vctrl` on the output side. Its output drives the shunt gate and carries a series R-C to `vssa` (about 10 kΩ and 4 pF), so the DC gain stays high while the mid-band gain is flat and the `vreg` pole with 100 pF of nfet decoupling is the dominant one. The gates of the source and its cascode are filtered towards `vdda` (MIM), so both follow the supply and the source current does not. The supply therefore reaches `vreg` only through the cascode's output conductance and its drain capacitance. The divider and its compensating capacitors are unchanged from the first attempt.

**The native follower cannot be both a good cascode and have headroom.** At ss, 1.71 V less the ripple leaves about 0.5 V above `vreg` at the lock voltage, which the stacked natives and the gate drive above `vreg` had to share. The shunt regulator needs no gate above `vreg`, and its source needs about 0.25 V for each of its two devices.

**Amplifier output referred to vdda.** A PMOS-loaded amplifier on `vdda` puts a few percent of the ripple onto the gate of the output device at 50 MHz through the load's drain capacitance and conductance, which alone came to about -39 dB (estimate). The amplifier now runs from `vreg`, so its loads see only the regulated ripple. Its tail current comes from `vdda` through a mirror, which is common mode and was -60 dB at 50 MHz (AC, tt, with the source made ideal).

**The regular pfet_01v8 diode needed 1.36 V.** A pfet_01v8 at W = 2 µm, L = 1 µm needs about 1.36 V of gate drive at 10 µA, so the first netlist drove the source into triode at 3.6 mA. Bias and source devices are now pfet_01v8_lvt.

**A native shunt device cannot turn off.** nfet_03v3_nvt still carried 0.8 mA with its gate at 40 mV and pulled `vreg` to 0.68 V. The shunt is nfet_01v8_lvt, sized so that its gate sits close to the mirror level, which keeps the amplifier's systematic offset small.

**Output impedance peaks near the crossover.** With a crossover of 40 MHz and 55° of margin, 1 + T falls below one near 50 MHz, and the rejection there was worse than the decoupling alone gives. The lag zero was moved to a few MHz, which keeps the margin near 60°.

**Source headroom at ss.** With the first sizes the source and its cascode had 0.30 and 0.22 V at ss with `vreg` at 1.18 V, both at the edge of saturation, and the rejection at ss was 40.6 dB at 5 MHz and 38.6 dB at 50 MHz (AC, resistive load, schematic). Doubling the source width and moving the cascode gate to 0.26 V below the diode gave 45.8 and 41.1 dB.

**Slow settling after the line starts, and the 5 MHz figure.** With the real line (band 3, `vctrl` 0.94 V, tt) `vreg` drops by 13 mV when the line starts and recovers without ringing over about 150 ns, because the lag network's low-frequency doublet (amplifier output resistance with the 4 pF lag capacitor) settles slowly. The `reg` bench reads 42.5 dB at 50 MHz but only 26.6 dB at 5 MHz at tt (transient, schematic). The remaining drift of a few mV inside the 200 ns window falls into the 5 MHz sum, so the 5 MHz figure is not yet a rejection figure. The AC rejection with a resistive load is 51.5 dB at 5 MHz and 46.4 dB at 50 MHz at tt, and 45.8 and 41.1 dB at ss. The fix still to be made is a lag zero at a higher frequency, or a smaller lag capacitor, so that the tail settles within the 60 ns before the window, and a wider window or a removed linear trend in the bench. This is open, as are the 50 MHz figure at ss and the noise (11.3 nV/√Hz at 1 MHz, tt).

**Gain error at the low end.** The control-range sweep (resistive load, tt) gives 1.062 V at `vctrl` 0.84 V and 1.348 V at 1.08 V, so the error is 12 mV at the low end against 10 mV. The shunt current is largest there, which raises its gate above the mirror level and with it the amplifier's systematic offset. This is open.

### Third attempt: the lag doublet

**The lag network left a doublet inside the loop band.** The lag zero (about 9.5 kOhm and a 4 pF MOS capacitor) sat near 4 MHz, and between the lag pole and that zero the regulator loop has two integrators, so its closed loop peaks by about 1/T there and settles with a slow tail. After a 10 mV step on `vctrl`, `vreg` was still 1.6 % off 50 ns later (`reg`, tt, `step_tail_pct`, schematic), and the closed-loop gain rose by 2 % from DC to 3 MHz (AC with a resistive load). Inside the DLL that tail is a pole-zero pair near the loop's own bandwidth, which the loop cannot follow: at reltol 1e-4 the tt loop error crept from 1.8 to 8.5 ps over its last 32 cycles while `vctrl` relaxed with an 84 ns time constant, so `locked` read 0.

We cut the lag capacitor to a 17 by 17 um MIM (about 0.6 pF), which puts the zero at 22 MHz at ss, 29 MHz at tt and 38 MHz at ff (AC of the resistor and capacitor alone at each corner, schematic). The doublet now settles within a reference cycle. With the zero that high the shunt device's gate capacitance, seen through the lag resistor, made a pole near the crossover and the margin fell to 38 to 45 degrees, so the shunt device is now 24 um by 0.15 um instead of 80 um by 0.5 um at the same W/L, which brought the margin back.

| Figure (`reg`, CI run of commit 212577a, schematic) | tt | ss | ff |
|---|---|---|---|
| `step_tail_pct`, before (4 pF lag, `signoff sim` at tt) | 1.59 | | |
| `step_tail_pct` | 0.04 | 0.08 | 0.007 |
| `pm_deg` | 52.7 | 55.1 | 49.8 |
| `crossover_mhz` | 48.0 | 37.3 | 58.3 |
| `peaking_db` | 2.4 | 2.2 | 2.7 |
| `psrr_5mhz_db` | 54.4 | 50.2 | 57.4 |
| `psrr_50mhz_db` | 44.7 | 41.0 | 45.7 |
| `noise_1mhz_nv` | 11.1 | 14.3 | 8.7 |

The 5 MHz rejection now reads as a rejection figure, because the bench's window no longer holds the slow recovery, and it meets 44 dB at every corner. The 50 MHz figure still misses at ss by 3 dB. That is the third recorded attempt on it: 20.8 dB with the native follower, 39.7 dB with the first shunt regulator, and 41.0 dB now, all at ss. At 50 MHz the regulator loop has little gain left, so the rejection there is the decoupling against the source's output impedance and drain capacitance. The noise at 1 MHz is unchanged at about 11 nV/sqrt(Hz) at tt, against 6, and the closed-loop peaking of about 2.4 dB near 50 MHz shows in the noise above 1 MHz (13.6 nV/sqrt(Hz) at its highest at tt). Both stay open.

**The rejection is now read in place.** The `reg` bench put the ripple on the regulator and the line alone, with the bias and the line's input on a clean supply. The `ripple` bench holds the receiver, bias, pump and filter, regulator, line, shifters and the phase-12 buffer on the rippled supply, as the design review asked (R3-7), and reads the rejection from the tone on `vreg` against the tone on `vdda`, sampled once a reference cycle. In place the rejection is lower: 45.2, 42.6 and 47.2 dB at 5 MHz and 44.7, 41.3 and 46.2 dB at 50 MHz at tt, ss and ff (ripple bench with the quiet band rail, commit 17ae744, schematic), against 54.4, 50.2, 57.4 and 44.7, 41.0, 45.7 dB on the `reg` bench in the table above. Before the band lines had their quiet rail the 50 MHz figure read about 40 dB at every corner, because the band switches moved the line's current with the supply. Both rejection rows are now judged on that reading, so both miss at ss and stand in `signoff/pending`. The `reg` bench no longer runs the line, which cut it from about 700 s to about 40 s a corner (tt, `signoff sim`, this change).

**The fixed source runs out at ff in the slowest bands.** Two runs outside CI found the same limit. A line bench that sweeps each corner's own `vbot` and `vtop` from the bias cell (a revision of the `line` bench, not yet in CI) could not read band 7 at `vtop` at ff, because there the line and its shifters draw about 0.75 mA and `vreg` did not settle within 8 mV in two runs. A DC load on `vreg` at that level pulls it from 1.412 V unloaded to 1.378 V at 0.70 mA and 1.294 V at 0.75 mA (scratch deck, ff, schematic), so the 1 mA source leaves the shunt too little current. The `model` bench sees the same at 200 MHz in band 6, where the line draws about 760 uA and `vreg` sits 22 mV below its regulated level. At tt band 7 at `vtop` draws 0.74 mA and 0.79 mA of DC load already pulls `vreg` to 1.12 V. The fix is the servoed shunt of the revised plan, or a larger source. A servoed source was tried next (fourth attempt, below) and not adopted, and the source set by the band (above) took its place.

### Load step

The `reg` deck holds two more copies of the regulator on a clean supply, each at `vctrl` = 0.94 V with 100 kOhm of load. One takes a 0.5 mA current step ramped over 24 ns from 100 ns, as the line draws when it starts from rest, and the other carries the 0.5 mA from the start. Their difference is the step's error with the load regulation taken out. `load_step_error_mv` is that difference 20 ns after the ramp ends, and `load_step_dip_mv` is its largest drop. `vctrl` comes from an ideal source, so both figures hold the regulator's own recovery.

| Figure (`reg`, schematic) | tt | ss | ff |
|---|---|---|---|
| `load_step_error_mv` | 0.27 | 0.17 | 0.09 |
| `load_step_dip_mv` | 3.3 | 5.2 | 2.2 |

The figures come from `signoff sim` runs of the `reg` bench in this clone, on the deck as committed with this check (schematic). They took 798 s (tt, a second run on commit e471d16 with the same figures), 684 s (ss) and 746 s (ff) of CPU, against 625 to 743 s for the bench without the check in the CI run of commit 6faf518 on a machine loaded differently. Every other figure of these runs equals that of the CI runs of commits 212577a and 6faf518 to the digits printed above.

The regulator alone recovers within a few reference periods. A scratch deck of the same step (tt, schematic) read 0.27 mV 20 ns after the ramp and -0.04 mV 40 ns after it. So the last millivolt that the loop bench's transistor run still sees after its preload is not the regulator's recovery alone. One share is the filter node: in the loop `vctrl` sits on the 5 pF filter with no source behind it, and the swing of the shunt gate and of the amplifier's tail during the step reaches it through the input device's capacitances. With `vctrl` on a floating 5 pF node the same step left `vctrl` 0.24 mV low, so `vreg` stayed 0.31 mV low from 40 to 100 ns after the ramp (scratch deck, tt). In the loop only the pump removes that charge, at the loop's own bandwidth. The rest of the millivolt is not found.

### Fourth attempt: servoed shunt source, not adopted

The revised plan asks for a source servoed so that the shunt carries about 50 uA at any line load, which would remove most of the fixed source's waste and the limit at ff. Two forms were tried on the regulator alone in scratch decks (AC and transient, loads of 100 kOhm, 2.9 kOhm and 1.57 kOhm at `vctrl` = 0.94 V, schematic, not committed), with the fixed source in the same decks for reference. Neither held the rows that the fixed source meets, so `circuits/regulator.sp` is unchanged.

| Figure (scratch decks, tt) | Fixed source | Integrating servo | Proportional source |
|---|---|---|---|
| Shunt current at about 0, 0.4 and 0.75 mA of load (uA) | 769, 373, 31 | 93, 92, 91 | 450, 257, 99 |
| Supply current at 0.4 mA of load (uA) | 956 | 678 | 1035 |
| Crossover (MHz), phase margin (degrees) | 49.8, 52.9 | 26.6, 40.4 | 61.0, 43.4 |
| Rejection at 5 and 50 MHz, AC, 2.9 kOhm (dB) | 54.7, 46.6 | 58.0, 47.1 | 56.4, 50.0 |
| Step tail 50 ns after 10 mV on `vctrl` (%) | 0.04 | 7.3 | 0.01 |
| Error 20 ns after the 0.5 mA load step (mV) | 0.27 | 2.0 | 0.02 |

**An integrating servo cannot follow the line's start.** The first form compares a replica of the shunt at 1/57 of its width with a 1 uA reference and integrates the difference on the source's gate, with a boost device that pulls that gate down whenever the shunt is cut off. It held the shunt at 91 to 93 uA at every load and cut the supply current by 278 uA at tt. Any rise of the load beyond the standing current cuts the shunt off until the integrator or the boost catches up, so the 0.5 mA step dipped `vreg` by 10 mV, and the boost's overshoot left 2.0 mV 20 ns later and 0.9 mV at 40 ns. The 10 mV step on `vctrl` also needs more than the standing current to charge the decoupling, and its tail read 7.3 % against the 0.3 % of the step-tail row. An integrator fast enough for a 0.5 mA rise in 24 ns would sit at the regulator's own crossover. The first netlist of this form, with the replica's current mirrored 20 times onto the source, oscillated with a swing of tens of millivolts.

**At 90 uA the shunt halves the crossover.** The shunt's gm falls from 5.3 mS at 373 uA to 1.8 mS at 92 uA, so the crossover fell from 50 MHz to 23 to 30 MHz, close to the lag zero, and the margin to 36 to 42 degrees. A lag resistor 1.5 to 2 times longer, with the capacitor cut to keep the zero, only brought the crossover to 27 to 30 MHz. Twice the amplifier tail current raised `vreg` by 18 mV of systematic offset and cut the 5 MHz rejection to 44.5 dB.

**A proportional source keeps the waste.** The second form drives the source from a diode of 1/12 of its size, fed by a fixed sink less a mirrored copy of the shunt current, so the source takes over about half of any change of the load within a few nanoseconds. It met the step tail and recovered from the load step at once, but the shunt current falls with the load instead of holding 50 uA, and the diode's sink and the standing shunt at mid load keep the supply current at or above the fixed source's. The mirror's poles lie at 100 to 250 MHz and took 15 to 35 degrees at the 50 to 70 MHz crossover, so the 50 MHz rejection fell to 42.7 dB at ff against 48.6 dB for the fixed source (AC, ss 41.4 against 41.2 dB). A faster mirror needs a larger diode current, which is the waste the servo is meant to remove.

A servo that holds about 50 uA therefore needs either a fast path for load rises that does not stand on the shunt's current, or an error amplifier that keeps the loop's gain with a quarter of today's shunt gm. Neither fits this revision.

The headroom case at `vtop` at ss was run on the fixed source in the same decks (`vctrl` = 1.023 V, 2.9 kOhm, ss): the source and its cascode have 0.25 and 0.18 V, and the AC rejection is 46.6 dB at 5 MHz and 35.7 dB at 50 MHz, against 52.0 and 41.2 dB at 0.94 V. The cascode is at the edge of saturation there, which the 50 MHz figure of the `reg` bench at the lock voltage does not show.
