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

The figures are from the whole CI run of commit 8ac85e2 (`signoff run signoff/retsa.toml`, schematic), except the closed loop, whose figures come from the final loop deck run through `signoff sim` at each corner (schematic), as named in the loop table.

### Closed loop

The loop bench runs the whole transistor loop for 50 reference cycles at 166.7 MHz, from preset band and pump codes and a preset vctrl about 100 ps from lock (`benches/loop.sp`, schematic). The tt and ss figures come from that deck through `signoff sim`; at ff the deck equals the one of the CI run of commit 8ac85e2, whose figures are given.

| Figure | Limit | tt | ss | ff |
|---|---|---|---|---|
| First phase error compared (ps) | about 100 | 112 | 107 | -1626 |
| Static phase error, mean of the last 32 cycles (ps) | ≤ 25 | 5.2 | 18.8 | 3.9 |
| Drift over the last 32 cycles (ps per 10 cycles) | < 1 | 1.35 | 0.85 | 4.58 |
| `lockok` over the last 32 cycles | high | high | high | high |
| `locked` | 1 | 0 | 1 | 0 |
| CPU of the transient (s) | | 1236 | 1044 | 1838 |

At ff the receiver's `refok` is low at the operating point, because no reference edge has come yet, so the pump presets vctrl to `vtop` and the loop starts 1.6 ns from lock. It is inside 25 ps after 13 cycles but still drifting at the end. At tt every one of the last 32 cycles is inside 14.5 ps of zero with `lockok` high, but the error wanders by about 7 ps from cycle to cycle and the least-squares drift over 32 cycles reads 1.35 ps per 10 cycles. The same deck with the first skew detector read 0.45 ps per 10 cycles at tt and `locked` = 1 (a direct ngspice run of the bench's netlist, 50 cycles, before the detector's second attempt).

### Blocks

| Figure | Limit | tt | ss | ff | Bench |
|---|---|---|---|---|---|
| Shortest total delay (ns) | ≤ 5.0 | 2.90 | 3.91 | 2.18 | `line` |
| Longest total delay (ns) | ≥ 8.0 | 11.62 | 14.54 | 9.18 | `line` |
| Least band overlap (%) | ≥ 10 | 36.3 | 32.1 | 37.2 | `line` |
| Greatest band ratio | ≤ 1.99 | 1.694 | 1.614 | 1.725 | `line` |
| Rise and fall delay difference per stage (ps) | | 3.9 | 15.7 | 4.3 | `line` |
| Mean trim step (ps) | 1.5 to 2.5 at tt | 2.03 | 2.46 | 1.71 | `trim` |
| Trim range, smaller side (ps) | ≥ 45 | 63.5 | 77.5 | 52.9 | `trim` |
| PFD reset time (ps) | ≤ 300 | 166 | 215 | 127 | `pfd` |
| Start-up decision at 0.8T, 0.95T / 1.05T, 1.2T, 1.6T | early / late | right | right | right | `pfd` |
| PFD and pump offset (ps) | ≤ 10 | 3.3 | 6.6 | 8.7 | `pfdcp` |
| Regulator supply rejection at 5 MHz (dB) | ≥ 44 | 26.6 | 22.8 | 29.9 | `reg` |
| Regulator supply rejection at 50 MHz (dB) | ≥ 44 | 42.5 | 39.7 | 43.7 | `reg` |
| Regulator gain, vreg at vctrl 0.94 V (V) | 1.25 | 1.190, 1.180 | 1.163, 1.176 | 1.203, 1.179 | `reg` |
| Regulator phase margin (degrees), bandwidth (MHz) | | 57, 67 | 61, 54 | 56, 79 | `reg` |
| Detector first proof (trim steps) | ≤ 1 | 0.24 | | | `detector` |
| Detector gain (mV/ps), comparator offset null residual (ps) | | 14.8, -7.3 | | | `detector` |

The pump bench (`cp`, run by the pump's design outside CI with its first switch drivers) gives up/down matching within 0.16 % over 0.84 to 1.08 V at every corner, and 0.11 % at tt with the final drivers. The receiver bench (`refrx`) and the bias bench (`bias`) were run at every corner outside CI, because no row uses them yet: the divider runs from power-up at 125 and 200 MHz, `refok` falls 17 to 32 ns after the last edge, and the bias starts within 21 ns.

The rise and fall difference of the worst band reaches 15.7 ps a stage at ss. With an ideal supply (a scratch deck of the line alone) only bands 6 and 7 at the bottom of the range went past 3.4 ps at ss, where three edges are in the line at once, and the cause is not found yet. The line gain s = |d ln(delay)/d vreg| at the lock window is 1.6 to 2.1 /V per band at tt, 1.5 to 1.8 /V at ss and 1.7 to 2.2 /V at ff (`line`), above the plan's 1 to 1.5 /V, so the loop bandwidth at code 4 is about Icp·k·s/(2π·C) = 5.5 to 8.1 MHz with the measured regulator gain k = 1.19 and C = 5.06 pF. The pump code per band brings it back inside 3 to 8 MHz, which the model will check.

## Tuning curves and lock

![Delay-line tuning curves](plots/tuning_curves.png)

![Lock transient](plots/lock_transient.png)

## CPU time of the benches

Each figure is the wall time of one single-threaded ngspice run during the CI run of commit 8ac85e2, with eight runs at once on eight cores, so it is close to the CPU time; it includes about 3 minutes of netlist expansion for the loop. The `cp`, `bias` and `refrx` benches are not run by CI yet, and their times come from the block designs' own runs.

| Bench | tt (s) | ss (s) | ff (s) |
|---|---|---|---|
| `loop` (50 cycles) | 1311 | 1114 | about 2020 |
| `line` | 847 | 813 | 957 |
| `detector` | 1082 | | |
| `reg` | 614 | 532 | 587 |
| `pfd` | 105 | 107 | 143 |
| `pfdcp` | 76 | 64 | 66 |
| `trim` | 56 | 57 | 61 |
| `cp` | about 480 | about 560 | about 510 |
| `refrx` | 57 to 70 | | |
| `bias` | 3.2 | 3.0 | 4.1 |

A ten-cycle timing of the first loop deck, at a 5 ps step cap, had not finished after 20 minutes, which is what moved the deck to a 50 ps cap (see the loop notes). At 50 ps the transistor loop costs about 22 s a reference cycle at tt.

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
