# Supply ripple

The `ripple` bench (`retsa/ripple_bench.py` with `benches/ripple.sp`) puts one tone of 50 mV pp on `vdda` a run, at 5 MHz or 50 MHz, and reads how far the phase-12 edges move. The supply is a sine source behind 1 Ω. The reference is a clean pulse source of 200 ps edges behind 50 Ω, so only the IP sees the ripple.

## Testbench

Every block that carries the ripple to phase 12 is on transistors and on the rippled `vdda`:

- the receiver and the divider;
- the bias cell, with its `vtop` and `vbot` string;
- the charge pump and the loop filter, with `refok` high, `preset` low and both pump currents in the dump path;
- the regulator;
- the whole delay line in the preset band, the thirteen tap level shifters, and the phase-12 output buffer at midcode driving its finger.

Enable, gate, the band bits and the pump code are tied to `vdda` or ground through 1 Ω, as the logic holds them, and `wake` is low. The receiver's gated path and its `ckg` driver run from `vreg`, and its `ck` path from `vdda`. The filter holds `vctrl` by an initial condition, with no source on it. The PFD is left out, so the pump stays idle and the loop is open at its lock voltage. The loop would take out part of the 5 MHz error, so this is the harder case. Also left out are the skew detector and its comparator (idle after calibration, its bias input replaced by a diode as in the detector), the dummy buffer and buffers 1 to 11 (10 fF on their shifters, and twelve bias diodes on `ib_trim`), and the detector's inputs on the phases.

The held `vctrl` is the loop bench's preset plus 3 mV, where the loop settles at every corner. Each run checks this by itself: the mean of tap12 against the next tap0 edge over the read window (`lock_error_ps`) must lie within 60 ps, which is about 4 mV of `vctrl`, or the bench fails. A line fit before each run, as the loop bench makes, would add about 250 s.

## Figures

The edges are read from 35 ns on, after `vreg` has recovered from the line's start, over 35 reference cycles at 5 MHz (one ripple period) and 12 cycles at 50 MHz (3.6 periods). Each figure is the peak-to-peak of an edge's delay, less a least-squares fit of offset and slope made together with the tone's sine and cosine. Edges on `vdda` are read at half the supply, and `ckg` and `tap12`, which swing to `vreg`, at half of `vreg`, where the next stage switches.

| Figure | Edge read | Against |
|---|---|---|
| `dj_pp_ps` | `t12` falling, after the tap-12 shifter | the `ckg` edge that launched it, one period earlier, so the receiver's share is left out |
| `dj_full_pp_ps` | `ph12` falling, at the finger | the reference source |
| `dj_tone_pp_ps`, `dj_full_tone_pp_ps` | as above | the fitted tone alone, with little of the numerical floor |
| `receiver_`, `line_`, `shifter_`, `buffer_tone_pp_ps` | `ckg`, `tap12`, `t12`, `ph12` | the edge of the stage before that launched it |
| `receiver_`, `line_`, `shifter_`, `buffer_phase_deg` | as above | phase of that tone against the supply's sine |
| `psrr_db` | `vreg` and `vdda`, sampled at each reference edge | tone amplitude on `vdda` over that on `vreg` |

The four stage tones are fitted against the same reference edge times, so as phasors they add up to the tone of the whole path from the reference to `ph12`. Sampling `vreg` once a cycle at a fixed phase removes the line's own switching ripple, which repeats every cycle. A missing, extra or swapped edge, a reference edge out of step, a window shorter than one ripple period, or a lock error over 60 ps fails the bench with no figure.

## Time step

The deck runs at the default reltol of 1e-3 with trtol 7 and a 10 ps step cap. The cap sets the figures, most at ff, where the tap-12 shifter's and the phase-12 buffer's edges are fastest (`signoff sim` of the `ripple` bench at ff_n40C_1v89 and 5 MHz, copies of commit 1f54541 with only the step changed, seven runs at once, schematic):

| Step cap, trtol | `dj_pp_ps` | `dj_full_pp_ps` | `buffer_tone_pp_ps` | CPU (s) |
|---|---|---|---|---|
| 50 ps, 40 | 2.52 | 7.17 | 3.06 | 214 |
| 25 ps, 40 | 5.56 | 16.67 | 9.79 | 348 |
| 25 ps, 7 | 6.22 | 14.51 | 6.63 | 363 |
| 20 ps, 7 | 7.70 | 18.45 | 10.01 | 433 |
| 10 ps, 40 | 5.03 | 15.65 | 10.55 | 728 |
| 10 ps, 7 (the bench) | 5.02 | 15.65 | 10.55 | 748 |
| 5 ps, 7 | 5.37 | 15.97 | 10.52 | 1289 |

Above 10 ps the three figures move by up to 9 ps, and not in one direction. From 10 to 5 ps they move by 0.34, 0.32 and 0.03 ps, and trtol no longer matters. The row `ripple_step_agreement` makes that check again in every whole signoff run (`ripple_step` bench, 10 and 5 ps at ff and 5 MHz, at most 1 ps). At ss and 50 MHz, where `ripple_jitter` is missed, a 5 ps cap reads 10.357 ps against 10.362 ps at 10 ps (scratch copy of commit e690816, schematic, 439 s of CPU).

With no ripple (`RETSA_RIPPLE_PP_MV=0`) the bench reads 0.04 ps of `dj_pp_ps` and 0.03 ps of `dj_full_pp_ps` at ff and 5 MHz (`signoff sim` of the tree of commit e690816, schematic, 689 s of CPU), so at this step the numerical floor is far below the limit, and `dj_pp_ps` differs from its tone alone by what is not sinusoidal in the edges' movement.

The figures in the sections after the next one, from Results of attempt 7 on, were read at the earlier 50 ps cap with trtol 40 and stand as the record of the attempts. On the same circuits (the CI run of commit 204eb42 against the runs below) that setting read `dj_pp_ps` up to 1.5 ps high at tt and ss and about half at ff, and `dj_full_pp_ps` 6.4 to 7.0 ps high at tt and ss and about half at ff.

## Results at the bench's step

One `signoff sim` of the `ripple` bench at each corner and tone on the tree of commit e690816 (10 ps cap, trtol 7), schematic, nine runs at once:

| Corner, tone | `dj_pp_ps` | tone alone | `dj_full_pp_ps` | tone alone | `psrr_db` | `vreg` tone (mV pp) | `lock_error_ps` | CPU (s) |
|---|---|---|---|---|---|---|---|---|
| tt_27C_1v80, 5 MHz | 6.52 | 6.29 | 21.2 | 21.1 | 48.3 | 0.19 | -9.5 | 680 |
| tt_27C_1v80, 50 MHz | 4.73 | 4.87 | 18.3 | 18.7 | 46.1 | 0.25 | -9.5 | 331 |
| ss_125C_1v71, 5 MHz | 8.20 | 7.41 | 27.5 | 26.5 | 47.2 | 0.22 | -20.3 | 636 |
| ss_125C_1v71, 50 MHz | 10.36 | 8.49 | 27.9 | 26.5 | 41.5 | 0.42 | -19.8 | 311 |
| ff_n40C_1v89, 5 MHz | 5.02 | 5.02 | 15.6 | 15.6 | 47.7 | 0.21 | -13.6 | 711 |
| ff_n40C_1v89, 50 MHz | 3.90 | 3.93 | 13.5 | 13.5 | 44.8 | 0.29 | -13.7 | 353 |

`ripple_jitter` is met at every corner and tone but ss at 50 MHz, where it reads 10.36 ps against 10 (`signoff/pending`). The regulator's rejection read in place is met except at ss at 50 MHz (41.5 dB against 44). The full-path stretch row is missed at every corner and tone, by 3.5 to 17.9 ps. Each stage's share, peak to peak, with its phase against the supply's sine:

| Corner, tone | receiver | line, fourteen stages | tap-12 shifter | phase-12 buffer |
|---|---|---|---|---|
| tt, 5 MHz | 0.11 at -171° | 2.56 at -162° | 3.74 at -167° | 14.7 at -166° |
| tt, 50 MHz | 0.13 at 165° | 2.54 at -122° | 3.70 at -43° | 14.7 at -37° |
| ss, 5 MHz | 0.28 at 144° | 2.78 at -179° | 4.68 at -166° | 18.9 at -166° |
| ss, 50 MHz | 0.36 at -132° | 4.78 at -92° | 4.82 at -36° | 18.9 at -32° |
| ff, 5 MHz | 0.06 at -179° | 2.59 at -164° | 2.44 at -167° | 10.6 at -166° |
| ff, 50 MHz | 0.09 at 161° | 2.86 at -130° | 2.78 at -39° | 10.4 at -41° |

The phase-12 buffer carries 10.4 to 18.9 ps, more than the whole 10 ps stretch row at every corner, through its trim stage, whose trip point follows the supply; it is taken with the buffers. At ss and 50 MHz the line's and the shifter's shares lie 56° apart and mostly add.

## Results of attempt 7

The receiver's gated path and its `ckg` driver run from `vreg` (receiver notes), the regulator has its band-set source with about 160 pF on `vreg` (regulator notes), and the wells of the line's band PMOS switches sit on the quiet band rail instead of `vdda` (attempt 7 below). The figures are from one `signoff sim` of the `ripple` bench at the three corners on the merged tree of commit ba4fce1, schematic.

| Corner, tone | `dj_pp_ps` | tone alone | `dj_full_pp_ps` | tone alone | `psrr_db` | `vreg` tone (mV pp) | `lock_error_ps` | CPU (s) |
|---|---|---|---|---|---|---|---|---|
| tt_27C_1v80, 5 MHz | 2.61 | 2.4 | 14.2 | 13.6 | 51.7 | 0.13 | 19.3 | 231 |
| tt_27C_1v80, 50 MHz | 1.86 | 1.9 | 11.9 | 12.3 | 49.1 | 0.17 | 19.3 | 103 |
| ss_125C_1v71, 5 MHz | 4.44 | 3.0 | 25.9 | 24.0 | 48.9 | 0.18 | 11.6 | 204 |
| ss_125C_1v71, 50 MHz | 5.28 | 3.8 | 24.0 | 24.1 | 43.8 | 0.32 | 11.9 | 82 |
| ff_n40C_1v89, 5 MHz | 1.87 | 0.5 | 24.2 | 24.2 | 50.9 | 0.14 | -2.8 | 326 |
| ff_n40C_1v89, 50 MHz | 0.99 | 0.5 | 22.2 | 23.5 | 47.8 | 0.20 | -2.8 | 117 |

`ripple_jitter` is met at every corner and tone, with 4.7 ps of room at the worst point (ss, 50 MHz), where the tone alone is 3.8 ps against a numerical floor of about 2.4 ps pp. The regulator's rejection read in place is met except at ss at 50 MHz (43.8 dB against 44, `signoff/pending`). A scratch run at ss at 50 MHz with about 190 pF on `vreg` (wells on `vreg`, attempt 6) read 43.2 dB against 43.3 dB with 160 pF, so the rest of the 50 MHz tone on `vreg` does not come through the source against the decoupling, and its path is not found. The full-path figure misses at every corner and tone, through the phase-12 buffer (next section).

## Stage budget to phase 12

Each stage's share is the tone of its delay, peak to peak, with its phase against the supply's sine (the runs above). The shares add up as phasors, so two stages at opposite phases partly cancel. The design aims at 10 ps for the whole path, with the line through `vreg` at 4.5 ps and the shifter at 2.5 ps (RETSA architecture, Budgets), the receiver at nothing now that its gated path is on `vreg`, and the buffer's share taken later, with the buffers (its trim stage's trip point still follows `vdda`).

| Corner, tone | receiver | line, fourteen stages | tap-12 shifter | phase-12 buffer | whole path |
|---|---|---|---|---|---|
| tt, 5 MHz | 0.08 at -169° | 1.8 at -160° | 0.6 at -168° | 11 at -168° | 13.6 |
| tt, 50 MHz | 0.09 at 159° | 1.9 at -124° | 0.6 at -21° | 12 at -31° | 12.3 |
| ss, 5 MHz | 0.15 at 152° | 1.9 at -155° | 1.1 at -162° | 21 at -167° | 24.0 |
| ss, 50 MHz | 0.22 at -129° | 3.4 at -94° | 1.5 at -7° | 21 at -32° | 24.1 |
| ff, 5 MHz | 0.45 at 173° | 1.4 at -149° | 1.8 at 15° | 24 at -168° | 24.2 |
| ff, 50 MHz | 0.50 at 180° | 1.7 at -106° | 1.9 at 62° | 24 at -42° | 23.5 |

The receiver's share fell from about 10 ps to under 0.5 ps, and the line's from 6 to 9 ps to 1.4 to 3.4 ps once its band wells left `vdda`. Line and shifter now sit inside their 4.5 and 2.5 ps at every corner and tone. The buffer's 11 to 24 ps alone is past the 10 ps aim, and is taken with the buffers. With the wells still on `vdda` (attempt 5, commit 33bf33c) the line carried 5.9 to 8.9 ps.

## Where the rest enters

Each diagnostic run moves one part of the deck to a clean source at the corner's supply (scratch copies of the runs named, schematic, development runs). The first seven use the deck of commit d88f7e2, with the receiver on `vreg` and the regulator before its band-set source, and the last four that of commit 6ad20c4, with it.

| Corner, tone, clean supply on | `dj_pp_ps` | tone alone | line's share | `vreg` tone (mV pp) |
|---|---|---|---|---|
| tt, 5 MHz, none | 12.2 | 10.4 | 8.8 | 0.27 |
| tt, 5 MHz, the regulator | 9.3 | 9.1 | 7.8 | 0.16 |
| tt, 5 MHz, the whole line (`vreg` still rippled) | 7.2 | 5.1 | 3.6 | 0.27 |
| tt, 5 MHz, the level shifter inside each stage | 12.3 | 10.5 | 8.8 | 0.27 |
| tt, 5 MHz, the bodies of the band PMOS switches | 7.4 | 5.3 | 3.1 | 0.27 |
| tt, 50 MHz, none | 8.5 | 7.9 | 7.1 | 0.32 |
| tt, 50 MHz, the bodies of the band PMOS switches | 4.3 | 3.8 | 2.4 | 0.31 |
| tt, 5 MHz, none (commit 6ad20c4) | 10.2 | 8.4 | 7.3 | 0.11 |
| tt, 5 MHz, the bodies of the band PMOS switches (commit 6ad20c4) | 4.8 | 3.1 | 1.6 | 0.10 |
| ss, 50 MHz, none (commit 6ad20c4) | 10.5 | 8.3 | 8.6 | 0.34 |
| ss, 50 MHz, the bodies of the band PMOS switches (commit 6ad20c4) | 6.9 | 4.2 | 3.9 | 0.33 |

The line's own path from `vdda` is the n-well of its band PMOS switches. Each switch sits on `mid` or `out` of its stage with its body on `vdda`, so the supply moves the junction capacitance of every stage's load. With those bodies on a clean supply the line keeps only the share that `vreg` brings (3.1 ps at tt at 5 MHz, close to what 0.27 mV gives at the line's 11.4 ps/mV), and the row reads 7.4 and 4.3 ps at tt at the two tones with the old regulator, and 4.8 ps at tt at 5 MHz and 6.9 ps at ss at 50 MHz with the new one. The same move was tried before at tt and 50 MHz and read no gain (second attempt below), but the bench then read the line against the wrong `ckg` edge and at half the supply, which carried the old receiver's share into the figure (Earlier circuits).

## Widened line and resized regulator

With the line at twice its first width, its shifters' input stage a copy of the line inverter, and the regulator's source and cascode grown for the line's current (base 253 fingers, legs 26, 52 and 104, cascode 94), the bench read at ss at 50 MHz 10.45 ps for `dj_pp_ps` (tone alone 8.49 ps) and 40.9 dB of rejection (`ripple`, ss_125C_1v71, commit a673d31, schematic, 99 s of CPU). The stage budget at that commit:

| Stage | receiver | line | tap-12 shifter | phase-12 buffer |
|---|---|---|---|---|
| Share at ss, 50 MHz (ps pp) | 0.37 at -131° | 5.66 at -91° | 4.26 at -28° | 14.6 at -29° |

Against the figures of commit ba4fce1 (Stage budget to phase 12) the line grew from 3.4 to 5.7 ps and the shifter from 1.5 to 4.3 ps. The line's share follows the tone on `vreg` (0.45 mV pp against 0.32), and the shifter's is new. The two shares lie 63° apart, so they mostly add.

### Regulator

The regulator alone shows where its 50 MHz tone enters. A scratch AC deck holds it at ss at the ripple bench's held `vctrl` (0.882 V, band 1) with a 1.57 kΩ and 5 pF load and an ideal 10 µA bias, and reads `vreg` against `vdda` (schematic):

| Regulator (scratch AC, ss) | 5 MHz (dB) | 50 MHz (dB) |
|---|---|---|
| as at commit a673d31 | -59.9 | -42.0 |
| cascode gate held on `vdda` by an ideal source (diagnostic) | -64.4 | -43.7 |
| cascode's n-well on a clean supply (diagnostic) | -56.7 | -47.1 |
| cascode gate capacitor 40 by 40 µm instead of 20 by 20 | -62.4 | -43.0 |
| cascode of 60 fingers | -57.4 | -43.7 |
| decoupling of 280 fingers instead of 210 | -59.8 | -44.5 |
| cascode of 70 fingers and the 40 µm gate capacitor | -61.0 | -44.6 |
| as above, with 38 pF of MIM over the decoupling | -60.9 | -46.6 |
| cascode of 70, 40 µm gate capacitor, cascode gate 0.30 V below the diode | -61.1 | -43.5 |

At 50 MHz the cascode's drain junction, whose n-well sits on `vdda`, is the largest single path into `vreg`. At 5 MHz the cascode gate's imperfect hold on `vdda` dominates (the gate followed `vdda` at -0.8 dB with its 20 µm capacitor). A smaller cascode cuts the junction but needs more gate drive, which raises `cas` and takes headroom from the source. At ss at `vtop` (`vctrl` 1.023 V) with the ff loads of bands 0 and 7 (884 and 1866 µA), the same scratch deck reads:

| Regulator (scratch, ss, `vtop`) | source and cascode `Vds` in band 7 (V) | band 0, 5 / 50 MHz (dB) | band 7, 5 / 50 MHz (dB) |
|---|---|---|---|
| as at commit a673d31 | 0.238, 0.196 | -44.3 / -34.7 | -34.9 / -30.6 |
| cascode of 70, 40 µm gate capacitor | 0.209, 0.226 | -44.2 / -36.8 | -30.6 / -32.4 |
| as above, cascode gate 0.30 V below the diode | 0.233, 0.201 | -44.8 / -35.3 | -34.7 / -31.2 |

So the cascode went to 70 fingers, its gate capacitor to 40 by 40 µm, and its gate 0.30 V below the diode instead of 0.26 V (its start-up copy with it). The source keeps its headroom at ss at `vtop`, and no point above loses more than 0.2 dB of rejection.

In place the rejection gains less than the regulator alone, and 38 pF more decoupling moved it by only 0.1 dB (attempts 1 and 2 below) against 2 dB on the regulator alone. The held `vctrl` carries 0.14 to 0.15 mV pp of the 50 MHz tone in every run below (sampled once a cycle, as `vreg`), which the pump brings from `vdda`. With the pump on a clean supply that fell to 0.02 mV pp, but `vreg` still carried 0.43 mV pp (41.4 dB), against 0.41 mV pp with the pump on `vdda` (scratch copy of the deck of attempt 3, ss, 50 MHz, schematic). So the pump's share on `vctrl` is not what holds the in-place figure down, and the remaining path is not found.

### Tap shifter

The shifter's latch and output inverter run from `vdda`. A scratch deck drives one shifter from a 400 ps edge at `vreg` (1.11 V at ss), loaded by its PFD input copy and the phase-12 buffer with its finger, and reads the falling delay from the tap at half `vreg` to `t12` at half `vdda`, with `vdda` 25 mV either side of the corner's level (schematic):

| Latch pull-ups (µm) | ss, fall (ps) | change over 50 mV (ps) | tt, change (ps) | ff, change (ps) | ss, rise (ps) |
|---|---|---|---|---|---|
| 1 (commit a673d31) | 394.8 | -5.5 | -4.3 | -3.5 | 414 |
| 1.5 | 385.0 | -2.2 | -2.2 | -2.1 | 441 |
| 1.75 | 389.2 | -0.7 | -1.3 | -1.6 | 457 |
| 2 | 397.7 | +1.1 | -0.3 | -1.2 | 474 |

A higher `vdda` speeds the latch's pull-up and the output inverter, and slows the pull-down's fight against the other pull-up. Wider pull-ups give the fight more weight, so the two cancel near 1.75 to 2 µm. At ss at -40 °C with `vreg` at 0.98 V the fight dominates: the change over 50 mV is -4.6, +8.7 and +23 ps at 1, 1.5 and 1.75 µm, and the rising delay grows from 618 to 721 and 828 ps.

In place the 1.5 µm pull-ups halved the shifter's share, but the phase-12 buffer's share grew from about 15 ps to about 25 ps at both tones, so `dj_full_pp_ps` rose from 23.8 to 29.7 ps at 50 MHz and from 23.9 to 30.2 ps at 5 MHz (attempts 2 and 3 below). A scratch copy of the deck of attempt 3 with the 1 µm pull-ups in the tap-12 shifter alone read 4.25 ps for the shifter and 13.3 ps for the buffer, so it is the tap-12 shifter's own output that moves the buffer. Fitted against `vdda` at each `t12` edge, the buffer's delay moves by -0.29 ps/mV at commit a673d31 and by -0.51 ps/mV with the wider pull-ups, with no lag. The `t12` fall is unchanged (100 to 105 ps from 80 % to 20 %), and its high time is 40 ps shorter. The scratch deck above, with the same buffer on an ideal bias, reads -16.2 and -16.1 ps over 50 mV at 1 and 1.5 µm, so it does not show the change, and its cause is not found. The buffer's switch turns on near the top of the `t12` fall, well before the half-supply point that `dj_pp_ps` reads. The wider pull-ups therefore make the phase-12 edge at the finger follow the supply more, and were taken back to 1 µm.

### Attempts at ss

| Attempt | Commit | `dj_pp_ps`, 50 MHz (tone alone) | rejection at 50 MHz (dB) | line, shifter, buffer (ps pp) | `dj_full_pp_ps`, 50 MHz | `dj_pp_ps` and rejection at 5 MHz |
|---|---|---|---|---|---|---|
| none | a673d31 | 10.45 (8.49) | 40.88 | 5.66, 4.26, 14.6 | 23.76 | 7.93 ps, 46.93 dB |
| 1. cascode of 70, 40 µm gate capacitor, 38 pF of MIM over the decoupling | scratch | 12.94 (7.79) | 42.97 | 4.94, 4.22, 13.2 | 22.56 | not run |
| 2. as 1 without the MIM, latch pull-ups of 1.5 µm | 683b34b | 6.10 (4.67) | 42.86 | 4.49, 2.34, 25.1 | 28.80 | 4.85 ps, 47.27 dB |
| 3. as 2, cascode gate 0.30 V below the diode | e56edae | 6.69 (5.21) | 41.63 | 5.22, 2.17, 25.4 | 29.65 | 4.83 ps, 47.24 dB |
| 4. as 3, latch pull-ups back to 1 µm | 27c4c7a | 10.06 (8.08) | 41.63 | 5.23, 4.26, 14.9 | 23.65 | 7.83 ps, 47.25 dB |
| 5. as 4, cascode gate 0.28 V below the diode | scratch | 9.63 (7.67) | 42.31 | 4.83, 4.30, 14.1 | 22.24 | not run |

All are `ripple` runs at ss_125C_1v71, schematic. Attempt 4 ran on a copy of the tree whose circuits equal those of commit 27c4c7a. The first attempt lowered the tone, but `vreg` then recovered from the line's start more slowly: the first edge read lay 4.3 ps off the fit (2.1 ps without the MIM), and `dj_pp_ps` rose. The MIM was dropped. The third attempt gives back 1.2 dB of the second's rejection to keep the source's headroom at ss at `vtop` (Regulator above). The fifth meets the row by 0.37 ps, within the bench's numerical floor, and at ss at `vtop` in band 7 its source has 0.221 V instead of 0.238 V and its rejection at 5 MHz falls from 34.9 to 33.1 dB (scratch AC deck as above), so it was not kept.

The circuits of attempt 4 are committed. `ripple_jitter` misses at ss at 50 MHz by 0.06 ps (10.06 ps), within the numerical floor of about 2.4 ps pp, and the tone alone is 8.08 ps. `regulator_psrr_50mhz` stays missed at 41.6 dB against 44, 0.75 dB better than at commit a673d31, and the best in-place figure in these runs is 42.97 dB (attempt 1). The runs took 99, 107, 115, 109, 99 and 111 s of CPU at 50 MHz and 248, 264, 216 and 250 s at 5 MHz, in the order of the table.

The stage budget of attempt 4 at ss:

| Tone | receiver | line | tap-12 shifter | phase-12 buffer | whole path |
|---|---|---|---|---|---|
| 5 MHz | 0.27 at 142° | 3.08 at 179° | 4.05 at -164° | 15.7 at -163° | 22.8 |
| 50 MHz | 0.34 at -131° | 5.23 at -92° | 4.26 at -29° | 14.9 at -29° | 22.0 |

The line's and the shifter's shares still lie 63° apart. What is left in the line follows the tone on `vreg` (0.41 mV pp), and the shifter's is its latch and output inverter on `vdda`. Bringing the row back with margin needs either about 2 dB more rejection in place, whose path is not found, or a tap shifter whose output edge into the buffer does not follow `vdda`.

## Attempts on ripple_jitter

| Attempt | Commit | tt, 5 / 50 MHz | ss, 5 / 50 MHz | ff, 5 / 50 MHz |
|---|---|---|---|---|
| 1. Band lines regenerated on the quiet rail | 17ae744 | 7.6 / 12.4 | 9.9 / 21.5 | 3.4 / 3.5 |
| 2. As 1, with the band switch bodies on the quiet rail | scratch | 13.1 at 50 MHz | not run | not run |
| 3. As 1, with the receiver's gated path on `vreg` | d88f7e2 | 12.2 / 8.5 | 11.6 / 11.2 | 9.6 / 3.8 |
| 4. As 3, with the regulator's band-set source | 6ad20c4 | 10.2 / 7.0 | 10.0 / 10.5 | 2.5 / 2.0 |
| 4, again, after receiver and bench changes off the ripple path | 3de131e | 9.98 / 6.85 | 10.07 / 10.66 | 2.82 / 2.07 |
| 5. As 4, with about 160 pF on `vreg` and the divider copy tied to ground | 33bf33c | 10.57 / 8.15 | 9.53 / 9.20 | 1.96 / 1.67 |
| 6. As 5, with the wells of the line's band PMOS switches on `vreg` | 1d7a538 | 4.94 / 2.66 | 4.71 / 6.21 | 1.67 / 0.99 |
| 7. As 5, with those wells on the quiet band rail | ba4fce1 | 2.61 / 1.86 | 4.44 / 5.28 | 1.87 / 0.99 |

All figures are `dj_pp_ps` in ps from the `ripple` bench, schematic. Attempts 1 and 2 were read the old way (Earlier circuits), which read the same circuit about 3 ps low at tt at 5 MHz, so they compare with the later ones only roughly. Attempt 5 moved the figures by up to 1.5 ps either way, while the tones alone at tt and ss stayed between 6.5 and 9.0 ps in both, so the added decoupling did not reach the line's share, which is mostly that of the switch bodies. Before attempt 6 the best figures were 9.98 ps at tt at 5 MHz (attempt 4), 9.53 and 9.20 ps at ss and 1.96 and 1.67 ps at ff (attempt 5), with no margin at tt and ss. Attempt 6 moved the wells of the band PMOS switches from `vdda` to `vreg`, which the runs above pointed to, and met the row at every corner and tone, but the line became about 1.5 % slower and the `line` bench's operating point then failed at ss and ff (line notes). Attempt 7 puts the wells on the quiet band rail, which sits at `vdda`'s DC level, so the line's delay and the operating points are those of the wells on `vdda`, and the row is met at every corner and tone with more room than attempt 6.

## Design failures met

**The widened line missed `ripple_jitter` at ss at 50 MHz (ripple, ss_125C_1v71).** The bench read 10.45 ps against 10 ps (commit a673d31, schematic). The line's share grew with the tone on `vreg`, which the larger cascode's drain junction carries from `vdda`, and the tap-12 shifter added 4.3 ps through its latch on `vdda`. The cascode went back to 70 fingers with a larger gate capacitor and its gate 0.30 V below the diode, and the bench reads 10.06 ps (commit 27c4c7a), still a miss. Wider latch pull-ups in the shifter met the row at 6.69 ps but moved the phase-12 edge at the finger more, and were taken back. See Widened line and resized regulator.

**More decoupling lifted the first edge read (ripple, ss_125C_1v71).** With 38 pF of MIM added on `vreg` the tone fell, but `dj_pp_ps` rose from 10.45 to 12.94 ps, because `vreg` recovered from the line's start more slowly and the first edge read lay 4.3 ps off the fit (scratch run, schematic). The MIM was not kept.

## Bench failures met

### False operating point at ss after the regulator's revision

With the band-set regulator source merged, the ss deck at 50 MHz read only 4 `t12` edges after 36 ns and failed (`ripple`, ss_125C_1v71, schematic, development run). The operating point had landed on the false solution of the bias string (`vtop` -1.0 V, `vbot` 354 V) that the deck's nodeset used to hold off, so the preset switch pulled `vctrl` to ground within 100 ns. The same happened with one added source in a diagnostic copy. Both taps are now set by an initial condition at their string levels (18/30 and 14/30 of the supply), which gives the right operating point, and every corner and tone passes.

### Resistor model out of range at ff

After the receiver's flop moved to lvt devices, both ff runs printed `Error: 3.18812e+176, 2 out of range for ^` in the regulator's divider copy (`xreg.xrw5`) before gmin stepping, and the bench failed on it (`ripple`, ff_n40C_1v89, 5 and 50 MHz, schematic, commit 533e72b). With `wake` low that copy hangs from `vreg` through resistors alone, and the first Newton step had sent one of its nodes far out of range. A nodeset started the copy's nodes near their level, and the ff runs passed, with the tt and ss figures unchanged (commit 3de131e). The regulator's later revision ties the copy to ground, and the nodeset went with the floating nodes.

### Held vctrl off lock with the new regulator

With the band-set source, the held `vctrl` (preset plus 3 mV) put the line 56 ps slow at tt and 90 ps slow at ss, and the ss run failed its lock check (`ripple`, 50 MHz, schematic, development runs). `vreg` sits about 4 mV lower at a given `vctrl` (1.1607 V against 1.1647 V at tt). The offset above the preset was set by corner (7, 9 and 3 mV at tt, ss and ff, commit 3de131e) until the loop bench's preset followed the new regulator, and it is 3 mV at every corner again.

## Earlier circuits

The runs in this section read `ckg` at half the supply and each `t12` edge against the latest `ckg` edge before it, which is the edge one period after the one that launched it. With the receiver on `vdda` that folded the receiver's change from one cycle to the next into `dj_pp_ps` (about 1.6 times its tone at 50 MHz and 0.2 times at 5 MHz), and the reading at half the supply added the part of the `ckg` fall that moved with the supply. Both readings are corrected in the bench (Figures above). The old receiver in today's deck (tt, 5 MHz, scratch copy of the run of commit d88f7e2 with the receiver of commit 1529f14, schematic) reads 7.6 ps (tone alone 5.8 ps) the old way, as in the table of the quiet band rail below, and 10.5 ps (tone alone 8.3 ps) the new way.

### Results with the band lines on vdda

These figures are from the schematic, `signoff sim` of the `ripple` bench, one run per corner and tone, made just before commit 63fdd1c, while the line still drove its band switches from the band bits and from complements on `vdda`. The committed deck differs from the one run only in comments, and the script only by its check on `vctrl` drift, which every run passes (0.09 to 0.13 mV).

| Corner, tone | `dj_pp_ps` | tone alone | `dj_full_pp_ps` | tone alone | `psrr_db` | `vreg` tone (mV pp) | `lock_error_ps` | CPU (s) |
|---|---|---|---|---|---|---|---|---|
| tt_27C_1v80, 5 MHz | 75.1 | 72.5 | 49.3 | 45.0 | 44.5 | 0.30 | 5.9 | 360 |
| tt_27C_1v80, 50 MHz | 63.3 | 61.8 | 45.6 | 44.1 | 40.3 | 0.48 | 5.6 | 168 |
| ss_125C_1v71, 5 MHz | 28.2 | 28.2 | 4.7 | 4.4 | 41.7 | 0.41 | 12.6 | 323 |
| ss_125C_1v71, 50 MHz | 34.1 | 34.8 | 8.2 | 8.4 | 39.6 | 0.52 | 13.5 | 137 |
| ff_n40C_1v89, 5 MHz | 86.4 | 76.5 | 65.3 | 59.1 | 47.8 | 0.20 | -16.6 | 414 |
| ff_n40C_1v89, 50 MHz | 59.7 | 63.5 | 61.3 | 57.2 | 39.9 | 0.50 | -20.1 | 194 |

The CPU column is ngspice's own analysis time, which moves with the machine's load: an earlier tt run of the same deck gave the same figures in 308 and 150 s. Reading the netlist and the kit adds about 10 s of wall time a run. The six runs take about 1,600 s together, against the 3 minutes a tone of the RETSA architecture (Benches and their cost), and the 5 MHz runs exceed 300 s at every corner (up to 414 s at ff). They cannot be made shorter without a coarser step, which changes the answer (see above): the window must hold 200 ns, and the deck costs 1.4 to 1.5 s of CPU per simulated ns at tt.

The rejection read in place is 39.6 to 40.3 dB at 50 MHz at every corner, which is below the 44 dB of the regulator's own rows and below what the `reg` bench reads at tt and ff (44.7 and 45.7 dB). In this bench the bias cell, the pump and the tap shifters share the rippled supply with the regulator.

### Band bits as the main path

The figure misses the specification's 10 ps at every corner and both tones, by a factor of 2.8 (ss, 5 MHz) to 8.6 (ff, 5 MHz). The full-path figure meets 10 ps only at ss, where the receiver's opposite share cancels most of the line's. The regulator is not the main cause. We ran the tt deck at 50 MHz again with part of the IP on a clean `vdda` (development runs, schematic):

| Clean `vdda` on | held `vctrl` (V) | `dj_pp_ps` | `dj_full_pp_ps` | `vreg` tone (mV pp) |
|---|---|---|---|---|
| none | 0.9253 | 62.7 | 48.0 | 0.48 |
| the regulator | 0.9253 | 66.5 | 49.6 | 0.20 |
| the thirteen tap shifters | 0.9253 | 63.1 | 47.7 | 0.49 |
| the delay line and the band bits | 0.9253 | 14.2 | 9.1 | 0.34 |
| the band bits alone | 0.925 | 12.8 | 10.0 | 0.34 |

So about four fifths of the deviation enters through the band bits, which the logic holds at its supply level (tied to `vdda` here). In every stage they drive the gates of the NMOS halves of the band transmission gates, whose on-resistance to the band capacitors therefore follows the supply, and so does the load of every inverter. The 0.48 mV on `vreg` (40 dB of rejection at 50 MHz) accounts for about 6.5 ps at the line's gain of 1.9 /V, and the tap-12 shifter for almost nothing. What remains with clean band bits (12.8 ps) is the regulator's share and the line's other `vdda` paths together. The receiver moves the other way and takes part of the line's deviation out of the full-path figure. The line now regenerates its band lines on a quiet rail, described below.

### Quiet band rail

The line makes a rail of its own for the band lines, `vband`, from `vdda` through 1 MΩ of xhigh_po and about 8 pF of nfet_01v8 gate capacitance, a pole near 20 kHz. Each band bit drives an inverter on `vband`, which gives the complement, and a second inverter on `vband` gives the true line, so neither gate of a band switch follows the logic's supply. The lines hold only gates, so the rail carries leakage alone (delay line notes).

The attempts were run at tt and 50 MHz (`ripple`, tt_27C_1v80, schematic):

**Band lines regenerated on the quiet rail.** With the rail and both inverters per bit, and the switch bodies still on `vdda`, `dj_pp_ps` fell from 62.7 to 12.4 ps (tone alone 12.1 ps), `dj_full_pp_ps` to 9.4 ps, and the rejection read at `vreg` rose from 40.3 to 44.7 dB (run in this clone ahead of commit 17ae744, which differs from it only in comments, 149 s of CPU). The band bits probably moved the line's current as well as its delay, and the regulator saw that current, but this was not checked. At 5 MHz the same circuit reads 7.6 ps (tone alone 5.8 ps, 341 s). Commit 17ae744 holds this circuit.

**Switch bodies on the quiet rail too.** The n-well of every band PMOS switch sits under `mid` or `out`, so its junction couples the supply into those nodes. Moving the bodies of every band PMOS switch from `vdda` to `vband` (a new port of `delaystage`) read 13.1 ps (tone alone 12.6 ps, 148 s, scratch copy of the clone), no better than the first attempt within the floor. The change was not kept, because it adds a port for no gain.

We made no third attempt inside the line, because the runs below put what is left outside it.

The committed circuit at every corner and tone (`signoff sim` of the `ripple` bench, schematic). The tt runs were made in this clone ahead of commit 17ae744, and the ss and ff runs on a copy of that commit:

| Corner, tone | `dj_pp_ps` | tone alone | `dj_full_pp_ps` | tone alone | `psrr_db` | `vreg` tone (mV pp) | `lock_error_ps` | CPU (s) |
|---|---|---|---|---|---|---|---|---|
| tt_27C_1v80, 5 MHz | 7.6 | 5.8 | 21.7 | 19.5 | 45.2 | 0.28 | 13.1 | 341 |
| tt_27C_1v80, 50 MHz | 12.4 | 12.1 | 9.4 | 9.7 | 44.7 | 0.29 | 13.8 | 149 |
| ss_125C_1v71, 5 MHz | 9.9 | 9.6 | 37.5 | 35.0 | 42.6 | 0.37 | 14.3 | 305 |
| ss_125C_1v71, 50 MHz | 21.5 | 21.5 | 14.5 | 14.1 | 41.3 | 0.43 | 15.6 | 140 |
| ff_n40C_1v89, 5 MHz | 3.4 | 2.3 | 42.4 | 42.2 | 47.2 | 0.22 | -4.1 | 431 |
| ff_n40C_1v89, 50 MHz | 3.5 | 3.1 | 27.2 | 29.3 | 46.2 | 0.24 | -4.2 | 195 |

The row is now met at 5 MHz at every corner (ss with 0.1 ps to spare) and at 50 MHz at ff, and missed at 50 MHz at tt (12.4 ps) and ss (21.5 ps). The full-path figure fell at tt and ff and grew at ss at both tones (from 4.7 to 37.5 ps at 5 MHz), where the receiver's share used to cancel most of the band bits' share and now stands alone.

### What is left at 50 MHz

Each diagnostic run moves one part of the first attempt's deck to a clean 1.8 V source (tt, 50 MHz, scratch copies of the clone's deck, schematic, 143 to 149 s of CPU each):

| Clean supply on | `dj_pp_ps` | tone alone | `vreg` tone (mV pp) |
|---|---|---|---|
| none (first attempt) | 12.4 | 12.1 | 0.29 |
| the regulator | 13.2 | 13.0 | 0.05 |
| the thirteen tap shifters | 13.9 | 14.1 | 0.29 |
| the whole delay line, with its band rail | 13.9 | 13.4 | 0.29 |
| the receiver | 8.4 | 7.7 | 0.32 |

Moving the regulator, the shifters or the whole line to a clean supply leaves the figure within the floor of the first attempt, so none of them carries the bulk of what is left. It enters with the line's input edge, although `dj_pp_ps` reads `t12` against that same edge (`ckg` at half the supply). Over the read window the low time of `ckg` moves by 10.1 ps pp with the tone, and its fall from 0.9 V to 0.58 V (about half of `vreg`, where the first stage switches) by 2.4 ps pp. With the receiver on a clean supply both fall to 0.04 ps and less. The fall time reaches phase 12 directly. How the low time reaches the falling edge's delay was not isolated; the rising edge is in the line at the same time and shares `vreg` with it. The 8.4 ps left with a clean receiver lies within 8° of the phase that `vreg` and the line's transit give. The 0.32 mV on `vreg` accounts for about 3.6 ps of it at the line's 11.4 ps/mV, and the rest was not isolated.

At ss the receiver's share is larger. Its low time moves by about 12 ps pp with the tone, and with the receiver on a clean supply the figure falls from 21.5 to 10.1 ps (tone alone 10.1 ps, `vreg` tone 0.46 mV pp, 161 s, scratch copy of the first attempt's deck). About 5 ps of that is the regulator's share at the line's 10.8 ps/mV there.

So at 50 MHz the figure misses by 2.4 ps at tt and 11.5 ps at ss, and most of the miss lies in the receiver's output stage (a filtered or regulated rail for the stage that drives `ckg` would remove it), not in the line. Even with that, ss would sit at the limit until the regulator rejects more at 50 MHz. At 5 MHz and tt the delay tone lies 163° from the supply's, as the regulator's share would, and the figure meets the limit.
