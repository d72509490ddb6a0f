# Start-up from reset

After reset the sequencer raises `en` and waits a counted number of logic cycles before the band search, and every node that the search reads must have settled by then. Those nodes are `vreg`, which follows `vctrl` through the regulator, and the quiet band rail inside the line, which powers the band lines. Without help both are slow. The regulator's source gate charges through 0.29 MΩ into about 18 pF and its divider settles over about 6 µs, and the band rail is 1 MΩ into 8 pF.

## Design

- The sequencer raises `wake` with `en` and drops it after `WAKE_CYCLES` (80) logic cycles. The wait itself is `POWERUP_CYCLES` (96), counted from the same edge, so the blocks have 16 cycles without their start-up paths before the first trial (logic notes, Power-up and wake). At 200 MHz that is 0.80 and 0.96 µs.
- The band bits carry band 4, the first trial's band, from the rise of `en`. The line's band loads and the regulator's band-set source are then already in the band that the search tries first.
- In the line, `wake` drives a 2 µm PMOS switch (about 2 kΩ) across the band rail's 1 MΩ resistor, so the rail is at `vdda` within 0.1 µs. Once `wake` falls the filter is as before, and the rail holds its level because it carries leakage alone. The off switch leaks towards `vdda` only.
- While `wake` is high the regulator drives its source gate from a diode twenty times stronger and holds `fb` on a fast copy of the divider (regulator notes). That path is merged from the regulator's branch.

## Bench

The `startup` bench (`retsa/startup_bench.py`, `benches/startup.sp`) runs in two steps at each corner.

1. The RTL is run in Icarus from the release of reset with a 200 MHz reference (`benches/startup_tb.sv`), where the counted wait is shortest. The testbench prints every change of `en`, `wake`, `preset`, `gate`, the band bits and the pump code, and the moment that the sequencer leaves POWERUP.
2. Those changes become 1.8 V PWL sources with 100 ps edges behind 1 kΩ, shifted so that `en` rises 0.1 µs into the deck, and held after the end of the wait. The deck holds the bias, the charge pump with `up` and `dn` idle, the loop filter, the regulator with the transistor line and its thirteen level shifters as load (line idle, `ckg` low), and the band rail inside the line. `vdda` is steady behind 1 Ω and `refok` is high. The band rail and `vctrl` start at 0 V, as when reset is released just after the supply comes up. With `en` low the bias is off, so `vtop` is 0 V and the pump's preset holds `vctrl` there in any case.

A second deck with the same netlist takes the `.op` of the final state (`en` and `preset` high, `wake` low, the same band and pump code) as the reference levels. Both decks run at reltol 1e-4, because `vreg` is judged to 2 mV. The transient runs 10 µs after `en` rises, so that the settling times of the slow nodes can be read, and costs 146 to 273 s of CPU a corner.

| Figure | Meaning |
|---|---|
| `vreg_error_mv` | \|`vreg` − its `.op` value\| when the wait ends (row `startup_vreg`, at most 2 mV) |
| `band_rail_error_pct` | \|band rail − its `.op` value\| when the wait ends, in % of that value (row `startup_band_rail`, at most 2 %) |
| `vctrl_error_mv` | the same for `vctrl` |
| `vreg_settle_us`, `band_rail_settle_us` | time from `en` after which the node stays within its tolerance to the end of the run, printed only when it does |
| `wait_us`, `wake_us` | the logic's wait and `wake` pulse from `en`, at 200 MHz |

The bench fails with an error, and prints no figure, when the testbench does not finish, when a control is unknown, when `en` does not rise exactly once, when `wake` does not rise with `en` and fall once before the wait ends, when an edge in the deck lies more than 2 ns from where the logic put it, or when a log or data file cannot be read. A node that is still outside its tolerance at the end of the run prints no settling time and says so on stderr, and its error at the end of the wait still fails the row. `tests/test_startup_bench.py` checks the measurement code against exponentials with known answers, both directions of approach, ringing, and broken logs in `tests/cases/startup_*`.

## Figures

Runs of the `startup` bench in the whole CI run of commit 66cb996 (tt, ss, ff) and of `signoff sim benches/crossings.toml startup` at ss cold on the same circuits (commit a24a8c9), schematic, with `wake` of 80 cycles and the wait of 96 (0.96 µs at 200 MHz).

| Corner | `vreg_error_mv` | `band_rail_error_pct` | `vctrl_error_mv` | `vreg_settle_us` | `band_rail_settle_us` | CPU (s) |
|---|---|---|---|---|---|---|
| tt_27C_1v80 | 0.57 | 0.036 | 0.018 | 0.25 | 0.067 | 174 |
| ss_125C_1v71 | 0.31 | 0.353 | 0.007 | 0.29 | 0.074 | 163 |
| ff_n40C_1v89 | 0.83 | 0.029 | 0.034 | 0.24 | 0.059 | 175 |
| ss_n40C_1v71 | 43.6 | | 0.93 | 2.85 | | 166 |

Both rows are met at tt, ss and ff, and `vreg` settles for good within about 0.3 µs of `en` there. At ss cold `vreg` misses by 41.6 mV, because the regulator's source-gate switch has too little gate drive there (Failures met, `signoff/pending`). A split switch fixed ss cold (0.09 mV, commit 3676b81, with 0.28, 0.09 and 0.39 mV at tt, ss and ff) but put the ripple deck's operating point at tt on a false state, so it was taken out (regulator notes).

Earlier runs, each with the circuits of its commit:

| Circuits | Commit | Wait (µs) | `vreg_error_mv` at tt, ss, ff, ss cold |
|---|---|---|---|
| no start-up path, preset through the bias string | eb2cc93, 8b59f66, 68c68df | 0.48 | 1327, 1256, 1393, 1278 |
| regulator start-up path, preset through the bias string | a4f6ee7 | 0.48 | 562, 450, 670, 637 |
| the same, later regulator revisions | 6286690 | 0.96 | 546, 435, 579, 508 |
| preset buffer of `vtop` in the pump | merge of pump and regulator, 1b25a40 and d4bc3ad | 0.96 | 0.57, 0.31, 0.83, 43.6 (a24a8c9) |

Without a start-up path `vreg` was 12 to 29 mV above ground at the end of the wait, close to the 22 mV that the design review's deck read at tt. With the regulator's path but the preset through the bias string, `vctrl` was still 0.5 to 0.6 V short of `vtop` (Failures met). The band rail row was met in every run.

## Sizing the wait

The counts were first sized on copies of the bench's own decks (commit a4f6ee7) with an ideal unity-gain buffer between the bias's `vtop` and the pump's preset, because the real preset was then slow. These scratch decks are not committed.

| Corner | `wake` 0.32 µs, error at 0.48 µs (mV) | `wake` 0.80 µs, error at 0.96 µs (mV) |
|---|---|---|
| tt_27C_1v80 | +4.3 | +1.5 |
| ss_125C_1v71 | +4.8 | +1.5 |
| ff_n40C_1v89 | not run | +0.3 |
| ss_n40C_1v71 | not run | +3.7 |

With 32 cycles of `wake` the regulator was still settling from its start-up overshoot when `wake` fell. With 80 cycles it settles while `wake` is high, and the 16 cycles after `wake` cover the release. The bench with the pump's buffer now confirms the counts at tt, ss and ff (Figures). At ss cold the regulator, not the wait, is short.

At 125 MHz the wait is 1.54 µs. The lock time at tt went from 2.768 to 3.536 µs (`python3 -m retsa.lock_time tests/cases/logic_model_tt.toml`, commit fadba53), which is the same 48 cycles of 16 ns. The `model` bench gives 3.488, about 3.5 and 4.416 µs at tt, ss and ff on the merged tree (model, schematic block parameters, datasheet), which leaves 0.58 µs of the 5 µs at ff, at 125 MHz in band 7. A longer wait would cost lock time there, so the wait stays at 96 cycles.

## Failures met

**`vreg` is not up when the search begins (startup, every corner).** `vreg_error_mv` was 1256 to 1393 mV before the regulator's start-up path, and is 435 to 579 mV with it and the wait of 96 cycles (508 mV at ss cold, commit 6286690). Two causes were found, and neither lies in the logic or the line.

- Before its start-up path the regulator's source passed no current until its gate had come down through its 0.29 MΩ filter, so `vreg` stayed near ground for about 2 µs and reached its level after about 5 µs. With `vctrl` held at its final level by an ideal source (scratch deck at tt, not committed) `vreg` followed the same curve to within a millivolt, for instance 20.6 mV at 0.5 µs and 0.125 V at 2 µs. Its divider held `vreg` a few millivolts high for several microseconds, so at 10 µs at tt `vreg` was 4 mV above its operating point while `vctrl` was still 1.8 mV below its own. The regulator's start-up path, merged at commit a4f6ee7, removed this cause at tt, ss and ff (Sizing the wait).
- `vctrl` starts at 0 V and the pump's preset pulls it to `vtop` through the bias string, whose Thévenin resistance at `vtop` is about 110 kΩ, into the 10 pF filter. `vctrl` rises with a time constant of about 1.5 µs and is still 1.8 mV short at 10 µs at tt (0.78 V short at the end of the old 0.48 µs wait and 0.56 V at the end of the 0.96 µs one). No path driven by `wake` reaches it, because neither the pump nor the bias has a `wake` input. A buffered `vtop` for the preset would fix it, and would also give the 20 ns preset from `vbot` that the architecture asks of the pump. With an ideal unity-gain buffer between the bias's `vtop` and the pump (scratch deck at ff, not committed) `vctrl` was within 1 mV of `vtop` 0.1 µs after `en` rose, and `vreg` still stayed near ground (17.8 mV at the end of the wait), as the regulator's source then allowed.

**The preset switch at ss cold.** Before the pump's preset buffer, even with the buffered `vtop` (scratch deck at ss_n40C_1v71, commit a4f6ee7), `vctrl` reached 0.83 V 0.1 µs after `en` and then crept up, still 61 mV short at 0.9 µs while `vtop` had been at 1.023 V since 0.05 µs. Near `vtop` both devices of the pump's preset transmission gate have little gate drive at ss and -40 °C (the NMOS has 0.7 V and the PMOS about 1.0 V with its body at `vdda`), so the gate is nearly off. The pump's preset buffer replaced that transmission gate.

The fix is the pump's preset buffer of `vtop` (pump notes), which brings `vctrl` within 0.1 mV of `vtop` before the wait ends. Before it, three waits were tried: 48 cycles with 32 of `wake` (1327, 1256, 1393 mV at tt, ss, ff before the regulator's path; 562, 450, 670 mV with it), and 96 cycles with 80 of `wake` (550, 448, 559 mV, then 546, 435, 579 mV with the regulator's later revisions).

**Band rail above `vdda`.** After `wake` falls the rail rises a few millivolts above its `.op` value (1.8035 V against 1.7986 V at tt, 5 µs after `en`), while `vreg` comes up. The band switches couple charge from the line into the band lines, and the rail's 1 MΩ drains it slowly. That is 0.2 % at most and does not reach the band rail row's 2 %.

**`vreg` late at ss cold (startup, ss_n40C_1v71).** With `vctrl` fast, `vreg_error_mv` read 43.6 and `vreg_settle_us` 2.85 (commit a24a8c9, schematic), while tt, ss and ff met the row. The regulator's source gate was still 33 mV high when `wake` fell, because the switch from its boost diode had almost no gate drive near 0.95 V at −40 °C, so the source gave 60 % of its current and `vreg` slewed for about 1 µs. The switch is now two wide halves in series, with the middle held on the bias diode while `wake` is low so that it does not leak into the filter when hot. The row read 0.09 mV at ss cold (commit 3676b81). An lvt switch fixed ss cold as well but leaked at 125 °C and failed the `reg` bench's step tail at ss. The split switch then put the `ripple` deck's operating point at tt on a false state, so the one 10 µm switch is back and ss cold stays open (regulator notes, `signoff/pending`).
