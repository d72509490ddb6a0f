# Reference receiver and logic clock divider

The receiver squares the reference in a self-biased inverter (a 370 kohm xhigh_po feedback resistor), buffers it once and splits into two matched two-stage branches. The `ck` branch is a plain inverter pair and runs from power-up without bias or enable. The `ckg` branch is a NAND with the retimed gate followed by an inverter, so `ckg` follows `ck` within about 13 ps. The gate is retimed by a master-slave flop on the falling edge of the reference, so `ckg` can only start or stop while the clock is low. The missing-edge timer is a 0.15 pF MIM capacitor that a 230 kohm xhigh_po resistor charges from `vdda`. A short pulse on each rising and each falling edge empties it, and `refok` falls when it crosses the trip point of a long-channel inverter. The divider is a nine-transistor TSPC flop with its output fed back to its input, followed by a two-stage buffer for the logic clock tree.

## Results

Schematic, testbench `refrx`, with the receiver loaded by a copy of the first inverter of the line (about 20 fF) plus 10 fF of wire, `ck` by the divider and 15 fF, and the divider output by 60 fF.

| Figure | tt_27C_1v80 | ss_125C_1v71 | ff_n40C_1v89 | ss, -40 C, 1.71 V | ff, 125 C, 1.71 V |
|---|---|---|---|---|---|
| `ck_delay_ps` (falling edges) | 214.6 | 258.3 | 180.6 | 267.6 | 203.0 |
| `ckg_delay_ps` | 222.8 | 269.1 | 187.4 | 280.5 | 211.5 |
| `duty_pct` of `ckg` | 50.38 | 50.29 | 50.48 | 50.58 | 50.23 |
| `ckg_shortest_ps` (limit 2900) | 3022 | 3017 | 3028 | 3034 | 3023 |
| `gate_runt` | 0 | 0 | 0 | 0 | 0 |
| `refok_high` | 1 | 1 | 1 | 1 | 1 |
| `refok_drop_ns` | 23.1 | 31.8 | 16.8 | 32.1 | 18.3 |
| `div_ok` (200 and 125 MHz) | 1 | 1 | 1 | 1 | 1 |
| `power_uw` of the receiver | 95.4 | 86.5 | 106.8 | 81.5 | 95.7 |
| `divider_power_uw` | 25.9 | 23.7 | 28.2 | 23.0 | 24.2 |

The last two columns are crossings of the specification's ranges, run once outside CI from the testbench with the temperature and supply changed. Crossings of the passive corners against the transistor corners have not been run. The 20 to 80 % edges at tt are 34 to 62 ps inside the receiver and 38 ps (fall) and 52 ps (rise) at `ckg`. No noise analysis has been run, so the jitter of the receiver against its 0.5 ps budget is not yet measured. One corner of the testbench takes about 60 to 70 s of CPU time.

## Failures met

### Gate change raced the falling edge

In the first cut the slave latch of the gate flop drove the NAND through a small inverter, and its keeper (1 um long) fought the transmission gate. At tt the retimed gate fell over about 0.8 ns (schematic, testbench `refrx`). With 2 um keepers and a wider output inverter it switched in about 0.1 ns, but then began to rise only 90 ps after the buffered reference at the NAND had fallen. A gate that changes before that edge has passed leaves a short pulse on `ckg`, and one gate delay is too little margin for that. We added two inverters after the slave latch. The retimed gate now rises 255 ps after that falling edge at tt, and `ckg_shortest_ps` stays above 3000 ps at every corner and crossing run.

### Timer spread with the passive corners

The timeout is set by RC and by the trip point of the detecting inverter. The resistor measures 263 kohm at ss and 125 C and 194 kohm at ff and -40 C, and the MIM capacitor moves by about 11 % the same way, so the drop time runs from 16.8 ns at ff to 31.8 ns at ss (schematic, testbench `refrx`), about 2 to 4 periods at 125 MHz. We kept it, because the shortest is still twice the longest reference period and the edges that reset the timer come every half period. A tighter timeout would need a reference current from the bias block, which `refok` must not depend on.
