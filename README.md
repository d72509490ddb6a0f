# RETSA

RETSA is a twelve-phase delay-locked clock generator for the sampling clocks of a twelve-finger time-interleaved ADC (twelve fingers at 166.7 MS/s, 2 GS/s in aggregate). It is designed on SKY130 for 1.8 V ±5 % and -40 to 125 °C, and takes a 125 to 200 MHz reference. A supply-regulated inverter line of twelve stages is locked to one reference period, so adjacent phases are T/12 apart (500 ps at 166.7 MHz). Each phase leaves through an output buffer with a 6-bit switched MOS-capacitor trim, and an XOR-type interval detector with a StrongARM comparator lets the logic set the trims until the twelve intervals are equal.

```
 ref_in ─► refrx ─┬─ ck ───► tspcdiv2 ─► clk_logic ─► logic (rtl/)
                  ├─ refok ─► chargepump preset
                  └─ ckg ──► delayline (vreg) ─ tap0..tap12 ─► tapshifters (x13) ┬─► pfd (t0, t12)
                                 ▲ band[2:0]                                     └─► outbuf x12 (trim[5:0]) ─► ph1..ph12 ─► fingers
        pfd ─ up/dn ─► chargepump ─► vctrl ─ loopfilter (MIM 10 pF)
                                       └─► regulator (gain 1.25) ─► vreg ─► delayline
        bias (beta multiplier) ─► chargepump, regulator, skewdet, outbuf trim stage; vtop, vbot
        skewdet (pair select, falling-edge pulse, interleaved integrator) ◄── ph1..ph12
             └─► strongarm (offset trim) ─► logic
```

## Results

The table gives measured figures of the schematic (hand-written SPICE with junction areas and estimated wire loads; nothing is extracted yet), of the loop model and of the logic in Icarus, all from the whole CI run of commit c9ef07c on a clean clone (the CI run of commit 5f67be2 gave the same figures), whose verdict was SIGNOFF OPEN: every failure stands in the open list, and the four planted faults were caught. The loop bench takes the specification's two-run form: a settling run with the line behavioural, fitted to the transistor line at each corner, locks from about 40 ps over 56 cycles, and ten cycles of the whole IP on transistors, started at its settled point, show twelve phases a period and the correction of a 50 ps reference phase step, which the model's response to the same step is held against. The `startup` bench runs the logic's own power-up in Icarus and drives the regulator, pump, filter and band rail on transistors from `en` low with its edges. The datasheet in `doc/datasheet.md` has the rest, and `signoff/pending` lists every row not yet met or not built.

| Row | Limit | tt | ss | ff | From | Status |
|---|---|---|---|---|---|---|
| Lock (settling run held, transistor run right) | 1 | 1 | 1 | 1 | schematic, line behavioural in the settling run | met |
| Static phase error (ps) | ≤ 25 (8 by design) | 1.9 | 3.4 | 1.7 | schematic, settling run | met |
| Worst interval error at the fingers, midcode, no mismatch (ps) | ≤ 10 | 1.8 | 2.1 | 2.5 | schematic, transistor run | met |
| Model against transistors, 50 ps phase step (%) | ≤ 20 | 6.5 | 8.7 | 8.7 | schematic and model | met |
| vreg off its `.op` value when the power-up wait ends (mV) | ≤ 2 | 0.42 | 0.24 | 0.77 | schematic, logic in Icarus | met; ss cold misses (41.6 mV), pending |
| Band rail off its `.op` value when the wait ends (%) | ≤ 2 | 0.036 | 0.456 | 0.034 | schematic, logic in Icarus | met |
| Shortest total delay at the corner's own `vtop` (ns) | ≤ 5.0 | 2.77 | 3.92 | 2.00 | schematic | met |
| Longest total delay at the corner's own `vbot` (ns) | ≥ 8.0 | 11.30 | 14.61 | 8.13 | schematic | met |
| Band overlap (%) | ≥ 10 | 32.5 | 29.2 | 28.4 | schematic | met |
| Band ratio | ≤ 1.99 | 1.688 | 1.592 | 1.648 | schematic | met |
| Trim step (ps) | 1.5 to 2.5 at tt | 2.03 | 2.46 | 1.71 | schematic | met |
| Trim range, smaller side (ps) | ≥ 45 | 63.5 | 77.5 | 52.9 | schematic | met |
| Detector null residual, two mismatch samples (ps) | ≤ 0.25 | 0.39, 0.41 | 1.21, 12.1 | 1.23, 0.59 | schematic; ss and ff outside CI, commit 93f586e | missed, pending |
| Detector pair offsets, two mismatch samples (ps) | ≤ 0.4 | 5.10, 5.01 | 6.52, 6.42 | 3.12, 3.19 | schematic; ss and ff outside CI, commit 93f586e | missed, pending |
| Detector first proof, two mismatch samples (trim steps) | ≤ 1 | 3.31, 1.38 | 3.55, 5.17 | 2.57, 1.22 | schematic; ss and ff outside CI, commit 93f586e | missed, pending |
| PFD reset time (ps) | ≤ 300 | 166 | 215 | 127 | schematic | met |
| PFD and pump offset (ps) | ≤ 10 | 3.0 | 3.4 | 1.8 | schematic | met |
| Pump matching (%) | ≤ 1 | 0.10 | 0.06 | 0.16 | schematic | met |
| Pump preset from `vbot` to within 1 mV of `vtop` (ns) | ≤ 20 | 11.8 | 11.4 | 12.2 | schematic | met |
| Pump clamp, `vctrl` off `vbot` (mV) | ≤ 20 | 17.2 | 18.9 | 16.0 | schematic | met |
| Regulator step tail after 50 ns (%) | ≤ 0.3 | 0.004 | 0.007 | 0.007 | schematic | met |
| refok drop after a stopped reference (ns) | 12 to 40 | 23.2 | 31.8 | 16.8 | schematic | met |
| Bias start-up (ns) | ≤ 200 | 13.4 | 20.8 | 7.7 | schematic | met |
| Least loop bandwidth (MHz) | ≥ 3 | 3.36 | 3.80 | 3.64 | model | met |
| Greatest loop bandwidth (MHz) | ≤ 8 | 4.67 | 5.16 | 5.36 | model | met |
| Lock time from reset, wait included (µs) | ≤ 5 | 3.55 | 3.52 | 4.45 | model, logic in Icarus | met |
| Added rms jitter at phase 12 (ps) | ≤ 2.5 | 1.35 | 1.75 | 1.37 | model, estimate | met (stretch 1.5 met at tt and ff) |
| Ripple jitter at tap 12, 5 and 50 MHz (ps pp) | ≤ 10 | 6.5, 4.7 | 8.2, 10.4 | 5.0, 3.9 | schematic | 50 MHz at ss missed, pending |
| Ripple jitter at the phase-12 finger, 5 and 50 MHz (ps pp) | ≤ 10, stretch | 21.2, 18.3 | 27.5, 27.9 | 15.6, 13.5 | schematic | missed at every corner |
| Ripple bench's figures with its step halved, ff, 5 MHz (ps) | ≤ 1 | | | 0.34 | schematic | met |
| Regulator rejection in place, 5 and 50 MHz (dB) | ≥ 44 | 48.3, 46.1 | 47.2, 41.5 | 47.7, 44.8 | schematic | met at 5 MHz; 50 MHz at ss pending |
| Logic bench, failed cases of those run | 0 | 0 of 22 | | | Icarus and model | met |
| Unknown logic outputs after reset, of 102 checked | 0 | 0 | | | Icarus | met |

The skew and power benches, the logic's flow and the drawn line are not built yet, so their rows stand in `signoff/pending`; the power row is already missed by the analog blocks alone. CI runs the detector's sampled rows at the typical corner, whose figures come from that CI run; their ss and ff figures come from `signoff sim` of the detector bench at those corners on commit 93f586e, whose circuits and bench differ from those of c9ef07c only in a comment (`make detector-seeds CORNER=ss_125C_1v71 SAMPLES=2`).

## Use

The project needs `signoff`, the sign-off tool installed on the design machines, and the kit's tools (ngspice, with SKY130 under `$PDK_ROOT`). `signoff run` judges every row of `signoff/retsa.toml` at every corner; its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the open list in `signoff/pending`, which CI prints.

On a fresh machine, from the project's root, install the Python packages first with `python3 -m pip install -r requirements.txt` (numpy, pytest and cocotb; `make plots` also needs matplotlib, and the logic's checks need Icarus, Verilator and Yosys on the PATH). Then:

| Command | What it does | Time on eight cores |
|---|---|---|
| `make lock` | the main job: the loop bench at the typical corner (`signoff sim signoff/retsa.toml loop --corner tt_27C_1v80`), that is the line fit, the settling run, the model decks and the ten transistor cycles; its last row lines give the verdict of `lock_typical`, `lock_corners`, `static_phase_error`, `static_error_budget`, `loop_interval_error` and `model_agreement` at tt | about 10 to 14 minutes (593 and 743 s of ngspice time in the CI runs of commits 5f67be2 and c9ef07c, the same bench on the same machine at different loads, plus netlist expansion) |
| `make test` | the tests: pytest on the measurement code and the model, the logic's lint (Verilator and Yosys), then `signoff run signoff/retsa.toml` whole | 27 and 37 minutes (the CI runs of commits 5f67be2 and c9ef07c, which differ only in the ripple script's argument handling and docs; 23 minutes for the CI run of commit 204eb42, before the ripple bench took its 10 ps step) |

`.ci/run` installs what these use and runs `make test`. `make bench BENCH=line CORNER=ss_125C_1v71` runs one bench at one corner while designing, and `make crossings` runs each block's short bench at the crossing corners outside CI (`doc/crossings.md`).

## Layout of the project

| Folder | Contents |
|---|---|
| `circuits/` | one block a file, hand-written SPICE; `retsa.sp` is the top-level assembly that the decks include |
| `benches/` | ngspice decks, the finger load, the loop bench's decks and behavioural line, the model bench's decks (`benches/model/`), and the crossing corners' configuration (`crossings.toml`) |
| `rtl/` | the logic in SystemVerilog (register block, sequencer, skew calibration), one module a file |
| `retsa/` | the measurement code (edge times, intervals, phase error, lock judgement), the loop, model and ripple benches' scripts, the loop model, the skew detector model, the lock-time and jitter estimates |
| `tests/` | pytest cases (`tests/cases/` holds their inputs), the logic's reset test (`tests/reset/`), the cocotb logic bench (`tests/logic/`) and the planted faults (`tests/faults/`) |
| `signoff/` | the configuration, the copy of the locked limits, and the open list |
| `doc/` | datasheet, plan, design review and design notes |
