# Reference receiver and logic clock divider

The receiver has two front ends on the same `ref_in` pin. The first is a self-biased inverter on `vdda` (a 370 kohm xhigh_po feedback resistor) with one buffer, and it serves the free-running clock `ck` and the missing-edge timer. It needs neither the bias nor the logic, so `ck` and the divider run from power-up. The second front end is an lvt inverter pair on `vreg` (`quiet_refb`, `quiet_reft`), which times the gated clock `ckg`. Its retiming flop, NAND and `ckg` driver are on `vreg` as well, so the edge that enters the line is set by no `vdda` device and swings as far as the line's first stage.

`ref_in` is a 1.8 V CMOS level from a 50 ohm source, so its DC level is the source's and the feedback resistor only biases it when the pin is left open. The `vreg` pair sees the full 0 to 1.8 V swing on its gates alone and trips near `vreg`/2, about 30 ps away from the `vdda` pair on each 200 ps edge, so `ckg` is about 2 % wider than half a period (`duty_pct` below).

With the pin open the feedback holds it at 0.86 V at tt (0.86 V at ss, 0.87 V at ff), the `vdda` pair's own trip point, where that pair draws 130 to 270 uA as it always did. The `vreg` pair then sits well past its own trip point, with `quiet_refb` within 21 mV of ground, and draws 2.4 to 6.8 uA from `vreg` (operating point with `ref_in` open, `vreg` at 1.2 V, tt, ss and ff, schematic, scratch deck), so `ckg` stays still.

The gate from the logic is a 1.8 V level. It drives only the gates of two inverters on `vreg` (`gateb`, `gate_vreg`), because on a pass device it would forward-bias the drain junction into the `vreg` well. The retiming flop is clocked on the falling edge of the reference, so `gate_sync` changes only while the clock is low, and two inverters after the slave latch put that change well after the falling edge has reached the NAND. The latch clocks come from a NAND and a NOR of `ref_in` and `quiet_reft`: the master is open only while both are high and the slave only while both are low, so the two latches are never open together and a gate change at either clock edge is taken whole in one cycle or the next. Each latch holds its state through a clocked inverter.

The missing-edge timer is a 0.15 pF MIM capacitor that a 230 kohm xhigh_po resistor charges from `vdda`. A short pulse on each rising and each falling edge of the `vdda` front end empties it, and `refok` falls when it crosses the trip point of a long-channel inverter. The divider is a nine-transistor TSPC flop with its output fed back to its input, followed by a two-stage buffer for the logic clock tree.

## Testbench

Testbench `refrx` runs three copies of the receiver on one reference at 166.7 MHz and one gate waveform, with `vreg` at 1.2 V, 1.05 V and 1.35 V. The gate rises in the middle of a high phase and toggles again near a falling and a rising edge of `ck`, and the three `vreg` levels move the flop's sampling edges against those changes by 100 to 200 ps. Each `ckg` is loaded by a copy of the line's first inverter on its own `vreg` plus 10 fF of wire, and is read at half of its own `vreg`. The 1.2 V copy also drives the divider, and its `vdda` and `vreg` currents give the power. Two more copies run at 200 MHz and at 125 MHz from a supply ramp, for the divider's start and `refok` at 125 MHz.

| Figure | Meaning |
|---|---|
| `ckg_shortest_ps`, `_low`, `_high` | Bound on the shortest `ckg` pulse of each copy, from the area all pulses lack against a full one |
| `gate_runt` | Number of copies whose shortest pulse is under 2.9 ns |
| `ckg_pulses`, `_low`, `_high` | `ckg` pulses of each copy; a gate change that meets a sampling edge may pass one cycle apart in two copies |
| `power_uw` | Receiver at 1.2 V of `vreg`, `vdda` and `vreg` together, including the charge into the line's input |

## Results

Schematic, testbench `refrx`, commit 49ae24e, with the same figures in later runs up to commit 33bf33c (the crossings at commit 533e72b, whose bench differs only in two net names). The last two columns are crossings of the specification's ranges, run once outside CI at the crossing corners that `make crossings` uses.

| Figure | tt_27C_1v80 | ss_125C_1v71 | ff_n40C_1v89 | ss_n40C_1v71 | ff_125C_1v71 |
|---|---|---|---|---|---|
| `ck_delay_ps` (falling edges) | 198.8 | 237.9 | 167.6 | 249.9 | 186.5 |
| `ckg_delay_ps`, `vreg` 1.2 V | 401.8 | 501.5 | 324.6 | 446.5 | 375.1 |
| `ckg_delay_low_ps`, `vreg` 1.05 V | 513.2 | 641.3 | 409.8 | 619.3 | 459.6 |
| `ckg_delay_high_ps`, `vreg` 1.35 V | 333.4 | 415.4 | 271.4 | 357.0 | 318.0 |
| `duty_pct` of `ckg` | 52.1 | 52.2 | 52.0 | 52.1 | 51.9 |
| `ckg_shortest_ps` (limit 2900), 1.2 V | 3125 | 3140 | 3119 | 3126 | 3232 |
| same at 1.05 V | 3163 | 3189 | 3149 | 3180 | 3303 |
| same at 1.35 V | 3098 | 3105 | 3097 | 3095 | 3184 |
| `gate_runt` | 0 | 0 | 0 | 0 | 0 |
| `refok_high`, `refok_high_125` | 1, 1 | 1, 1 | 1, 1 | 1, 1 | 1, 1 |
| `refok_drop_ns` | 23.2 | 31.8 | 16.8 | 32.1 | 18.3 |
| `div_ok` (200 and 125 MHz) | 1 | 1 | 1 | 1 | 1 |
| `vdda_power_uw` | 70.0 | 62.9 | 79.3 | 59.4 | 70.6 |
| `vreg_power_uw` | 25.4 | 26.9 | 24.9 | 22.5 | 36.7 |
| `power_uw` of the receiver | 95.5 | 89.9 | 104.1 | 82.0 | 107.3 |
| `divider_power_uw` | 25.9 | 23.7 | 28.2 | 23.0 | 24.2 |

Every row of the bench is met at every corner and at both crossings. One corner of the testbench takes about 75 s of wall time at tt on a quiet machine, against about 42 s before the two `vreg` copies were added. The receiver stays under half of its 0.2 mW. The `ckg` fall is 76 ps from 80 to 20 % at tt in the `ripple` bench (commit d88f7e2), against 38 ps when the driver ran from `vdda`. The delay from `ref_in` to `ckg` moves by about 0.6 ps per mV of `vreg` at tt, so the 0.1 to 0.34 mV of ripple that reaches `vreg` moves `ckg` by 0.2 ps at most (the `ripple` bench reads 0.03 to 0.45 ps at every corner and tone, ripple notes). The jitter estimate of the model bench follows the gated path through `quiet_refb` and `quiet_reft` (model notes); no noise run of it was made for these notes.

## Failures met

### Gate change raced the falling edge

In the first cut the slave latch of the gate flop drove the NAND through a small inverter, and its keeper (1 um long) fought the transmission gate. At tt the retimed gate fell over about 0.8 ns (schematic, testbench `refrx`). With 2 um keepers and a wider output inverter it switched in about 0.1 ns, but then began to rise only 90 ps after the buffered reference at the NAND had fallen. A gate that changes before that edge has passed leaves a short pulse on `ckg`, and one gate delay is too little margin for that. We added two inverters after the slave latch, and they stay in the `vreg` flop.

### Timer spread with the passive corners

The timeout is set by RC and by the trip point of the detecting inverter. The resistor measures 263 kohm at ss and 125 C and 194 kohm at ff and -40 C, and the MIM capacitor moves by about 11 % the same way, so the drop time runs from 16.8 ns at ff to 31.8 ns at ss (schematic, testbench `refrx`), about 2 to 4 periods at 125 MHz. We kept it, because the shortest is still twice the longest reference period and the edges that reset the timer come every half period. A tighter timeout would need a reference current from the bias block, which `refok` must not depend on.

### Keepers won at the low end of vreg

With the flop simply moved to `vreg` (minimum transmission gates, 2 um keepers), the 1.05 V copy passed no pulse at all at tt (`ckg_pulses_low` 0, testbench `refrx`, schematic, development run). A minimum-width pfet_01v8 with 1.05 V of gate drive carries only about 8.5 uA, against about 4.9 uA in the 2 um keeper, so the master node stopped at 0.44 V. The latches now hold through clocked inverters that are off while the latch is open, and the pass PMOS is 0.84 um wide.

### Slow regular devices on vreg

With pfet_01v8 and nfet_01v8 in the quiet pair, the NAND and the driver, `ckg` followed the reference by 444 ps at 1.2 V and 709 ps at 1.05 V at tt (testbench `refrx`, schematic, development run), because the regular PMOS has little gate drive left at `vreg`. These stages were made lvt (the line's own devices), which gave 399 and 510 ps. The flop and the gate inverters kept regular devices at first, since their timing has half a period of room, but at the slow and cold crossing (ss, -40 C, 1.71 V) the 1.05 V copy passed no pulse (`ckg_pulses_low` 0, testbench `refrx`, schematic, commit 24af9e9). There the latch clocks took 1 to 2.5 ns to rise and the master needed about 6 ns to follow the gate. Every device on `vreg` is now lvt, and that copy passes every pulse with the shortest at 3180 ps.

### Slave clock inverted

The latch clocks come from a NAND and a NOR of `ref_in` and `quiet_reft` rather than from `quiet_refb` and `quiet_reft`, which are one inverter apart and would leave both latches open for about one gate delay at each edge, long enough for a gate change at the rising edge to race through and cut a pulse short. The first netlist had the NOR's output and its inverse swapped, so the slave opened together with the master, and `ckg` carried 11 pulses where 8 were due (`ckg_shortest_ps` -5239, tt, testbench `refrx`, schematic, development run). With the two nets named the right way round the count is 8 and the shortest pulse 3129 ps.

### Copies one pulse apart

At ss the 1.2 V and 1.35 V copies passed 9 pulses and the 1.05 V copy 8 (testbench `refrx`, ss_125C_1v71, schematic, development run), and a first version of `gate_runt` that also required equal counts read 1. The last gate pulse lasts 1.5 reference periods, so whether it passes one or two clock pulses depends on where the sampling edge falls, and the 1.05 V copy runs about 140 ps behind the 1.2 V one. Every pulse was whole (shortest 3109 to 3195 ps), so the bench now counts short pulses only.
