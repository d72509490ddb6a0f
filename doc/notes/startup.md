# Start-up from reset

After reset the sequencer raises `en` and waits a counted number of logic cycles before the band search, and every node that the search reads must have settled by then. Those nodes are `vreg`, which follows `vctrl` through the regulator, and the quiet band rail inside the line, which powers the band lines. Without help both are slow. The regulator's source gate charges through 0.29 MΩ into about 18 pF and its divider settles over about 6 µs, and the band rail is 1 MΩ into 8 pF.

## Design

- The sequencer raises `wake` with `en` and drops it after `WAKE_CYCLES` (32) logic cycles. The wait itself is `POWERUP_CYCLES` (48), counted from the same edge, so the blocks have 16 cycles without their start-up paths before the first trial (logic notes, Power-up and wake).
- The band bits carry band 4, the first trial's band, from the rise of `en`. The line's band loads and the regulator's band-set source are then already in the band that the search tries first.
- In the line, `wake` drives a 2 µm PMOS switch (about 2 kΩ) across the band rail's 1 MΩ resistor, so the rail is at `vdda` within 0.1 µs. Once `wake` falls the filter is as before, and the rail holds its level because it carries leakage alone. The off switch leaks towards `vdda` only.
- The regulator's own start-up path (source-gate filter and divider bypassed while `wake` is high) belongs to the regulator and is not merged yet.

## Bench

The `startup` bench (`retsa/startup_bench.py`, `benches/startup.sp`) runs in two steps at each corner.

1. The RTL is run in Icarus from the release of reset with a 200 MHz reference (`benches/startup_tb.sv`), where the counted wait is shortest. The testbench prints every change of `en`, `wake`, `preset`, `gate`, the band bits and the pump code, and the moment that the sequencer leaves POWERUP.
2. Those changes become 1.8 V PWL sources with 100 ps edges behind 1 kΩ, shifted so that `en` rises 0.1 µs into the deck, and held after the end of the wait. The deck holds the bias, the charge pump with `up` and `dn` idle, the loop filter, the regulator with the transistor line and its thirteen level shifters as load (line idle, `ckg` low), and the band rail inside the line. `vdda` is steady behind 1 Ω and `refok` is high. The band rail and `vctrl` start at 0 V, as when reset is released just after the supply comes up. With `en` low the bias is off, so `vtop` is 0 V and the pump's preset holds `vctrl` there in any case.

A second deck with the same netlist takes the `.op` of the final state (`en` and `preset` high, `wake` low, the same band and pump code) as the reference levels. Both decks run at reltol 1e-4, because `vreg` is judged to 2 mV. The transient runs 10 µs after `en` rises, so that the settling times of the slow nodes can be read, and costs 100 to 160 s of CPU a corner.

| Figure | Meaning |
|---|---|
| `vreg_error_mv` | \|`vreg` − its `.op` value\| when the wait ends (row `startup_vreg`, at most 2 mV) |
| `band_rail_error_pct` | \|band rail − its `.op` value\| when the wait ends, in % of that value (row `startup_band_rail`, at most 2 %) |
| `vctrl_error_mv` | the same for `vctrl` |
| `vreg_settle_us`, `band_rail_settle_us` | time from `en` after which the node stays within its tolerance to the end of the run, printed only when it does |
| `wait_us`, `wake_us` | the logic's wait and `wake` pulse from `en`, at 200 MHz |

The bench fails with an error, and prints no figure, when the testbench does not finish, when a control is unknown, when `en` does not rise exactly once, when `wake` does not rise with `en` and fall once before the wait ends, when an edge in the deck lies more than 2 ns from where the logic put it, or when a log or data file cannot be read. A node that is still outside its tolerance at the end of the run prints no settling time and says so on stderr, and its error at the end of the wait still fails the row. `tests/test_startup_bench.py` checks the measurement code against exponentials with known answers, both directions of approach, ringing, and broken logs in `tests/cases/startup_*`.

## Figures

Runs of `signoff sim signoff/retsa.toml startup`, schematic, before the regulator's start-up path. The circuits are the same at all four commits named, and the tt run at commit bec4f60, before the regulator's branch was merged, gave the same figures.

| Corner | Commit | `vreg_error_mv` | `band_rail_error_pct` | `vctrl_error_mv` | `vreg_settle_us` | `band_rail_settle_us` | CPU (s) |
|---|---|---|---|---|---|---|---|
| tt_27C_1v80 | eb2cc93 | 1327 | 0.064 | 777 | not within 10 µs | 0.066 | 105 |
| ss_125C_1v71 | 8b59f66 | 1256 | 0.166 | 794 | 9.79 | 0.075 | 118 |
| ff_n40C_1v89 | 68c68df | 1393 | 0.061 | 733 | not within 10 µs | 0.058 | 99 |
| ss_n40C_1v71 (crossing, `benches/crossings.toml`) | 68c68df | 1278 | 0.043 | 794 | not within 10 µs | 0.047 | 159 |

The band rail row is met at every corner and at ss cold. The `vreg` row is missed everywhere by more than a volt. At the end of the wait `vreg` is 12 to 29 mV above ground, close to the 22 mV that the design review's deck read at tt.

## Sizing the wait

The wait cannot be sized from these runs, because `vreg` settles only after about 10 µs at every corner, twice the specification's lock time of 5 µs on its own. The counts stay at 32 and 48 until the two causes below are mended. The band rail needs 0.05 to 0.08 µs of the 0.32 µs of `wake`.

A wait longer than 48 cycles costs lock time at 125 MHz, where a logic cycle is 16 ns. The `model` bench's worst lock time at tt is 2.768 µs with 48 cycles (commit 5b1a7d3), so a wait of up to about 180 cycles at tt would still fit 5 µs, and that is 1.8 µs at 200 MHz. Whatever the regulator and the pump need at 200 MHz, with margin, must fit inside it at the slowest corner.

## Failures met

**`vreg` is not up when the search begins (startup, every corner).** `vreg_error_mv` is 1256 to 1393 mV. Two causes were found, and neither lies in the logic or the line.

- The regulator's source passes no current until its gate has come down through its 0.29 MΩ filter, so `vreg` stays near ground for about 2 µs and reaches its level after about 5 µs. With `vctrl` held at its final level by an ideal source (scratch deck at tt, not committed) `vreg` followed the same curve to within a millivolt, for instance 20.6 mV at 0.5 µs and 0.125 V at 2 µs. The regulator's start-up path must cover this. Its divider holds `vreg` a few millivolts high for several microseconds, so at 10 µs at tt `vreg` was 4 mV above its operating point while `vctrl` was still 1.8 mV below its own.
- `vctrl` starts at 0 V and the pump's preset pulls it to `vtop` through the bias string, whose Thévenin resistance at `vtop` is about 110 kΩ, into the 10 pF filter. `vctrl` rises with a time constant of about 1.5 µs and is still 1.8 mV short at 10 µs at tt (0.78 V short when the wait ends). No path driven by `wake` reaches it, because neither the pump nor the bias has a `wake` input. A buffered `vtop` for the preset would fix it, and would also give the 20 ns preset from `vbot` that the architecture asks of the pump. With an ideal unity-gain buffer between the bias's `vtop` and the pump (scratch deck at ff, not committed) `vctrl` was within 1 mV of `vtop` 0.1 µs after `en` rose, and `vreg` still stayed near ground (17.8 mV at the end of the wait), as the regulator's source allows.

Only the wait could be changed here, and no wait that fits the lock time covers 10 µs, so the row stays missed until both paths exist.

**Band rail above `vdda`.** After `wake` falls the rail rises a few millivolts above its `.op` value (1.8035 V against 1.7986 V at tt, 5 µs after `en`), while `vreg` comes up. The band switches couple charge from the line into the band lines, and the rail's 1 MΩ drains it slowly. That is 0.2 % at most and does not reach the band rail row's 2 %.
