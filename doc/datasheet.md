# RETSA datasheet

RETSA makes twelve sampling clocks, T/12 apart, from one 125 to 200 MHz reference. A twelve-stage inverter line on a regulated supply is locked so that tap0 to tap12 equals one reference period, each tap reaches its finger through a level shifter and an output buffer with a 6-bit trim, and a skew detector compares every adjacent falling-edge interval with the mean interval. The figures below are first measurements of the schematic (hand-written SPICE with junction areas and estimated wire loads), each naming the bench and corner that made it. Nothing here is from an extracted layout yet, and nothing is from the model, which is not built yet.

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

LOOP_RESULTS

| Figure | Limit | tt | ss | ff | Bench |
|---|---|---|---|---|---|
| Shortest total delay (ns) | ≤ 5.0 | 2.96 | 4.12 | 2.15 | `line` |
| Longest total delay (ns) | ≥ 8.0 | 12.01 | 15.24 | 9.38 | `line` |
| Least band overlap (%) | ≥ 10 | 48.0 | 43.2 | 43.4 | `line` |
| Greatest band ratio | ≤ 1.99 | 1.798 | 1.717 | 1.805 | `line` |
| Mean trim step (ps) | 1.5 to 2.5 at tt | 2.03 | 2.46 | 1.71 | `trim` |
| Trim range, smaller side (ps) | ≥ 45 | 63.5 | 77.5 | 52.9 | `trim` |
| PFD reset time (ps) | ≤ 300 | 166 | 215 | 127 | `pfd` |
| Start-up decision at 0.8T, 0.95T / 1.05T, 1.2T, 1.6T | early / late | right | right | right | `pfd` |
| Pump up/down mismatch over 0.84 to 1.08 V (%) | 1 | 0.11 | 0.07 | 0.16 | `cp` |
| Regulator supply rejection at 50 MHz (dB) | ≥ 44 | 42.5 | | | `reg` |
| Detector first proof (trim steps) | ≤ 1 | 4.0 | | | `detector` |

The line figures were taken with the first regulator, whose output rang at 55 MHz when the line started, so the rise and fall difference that the `line` bench prints (37 to 47 ps a stage) measures the regulator rather than the line. With an ideal 1.25·vctrl supply in a scratch deck the line alone gives 1.4 ps a stage at tt. The line gain s = |d ln(delay)/d vreg| at the lock window is 1.7 to 2.3 /V per band (`line`, tt), above the plan's 1 to 1.5 /V, so the loop bandwidth at code 4 is about Icp·1.25·s/(2π·5 pF) = 6.8 to 9 MHz. The pump code per band brings it back inside 3 to 8 MHz, which the model will check.

## Tuning curves and lock

![Delay-line tuning curves](plots/tuning_curves.png)

![Lock transient](plots/lock_transient.png)

## CPU time of the benches

CPU_TABLE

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

## Known limits of the first cut

- The PFD's `early` reads "below T" only for line delays under about 0.96T at tt and 0.95T at ss, because the down flip-flop's set delay and the decision flip-flop's setup add up. The band search will pick one band faster when a band's shortest delay lies in that margin (`pfd` bench cases pass with about 40 ps to spare at ss).
- The output buffers draw about 155 uW each at tt (1.86 mW for twelve), the 32 level shifters about 0.84 mW, and the shunt regulator about 1.8 mW, against the plan's 1.2, 0.4 and 1.5 mW. The power row is not measured yet.
- The pump's clamp holds `vctrl` near `vbot` with a 37 mV ripple rather than a steady level (`cp`, every corner).
- `refok` falls 17 to 32 ns after the last edge (`refrx`, ff to ss), set by a kit resistor and MIM capacitor that follow the passive corners.
