# RETSA

RETSA is a twelve-phase delay-locked clock generator for the sampling clocks of a twelve-finger time-interleaved ADC (twelve fingers at 166.7 MS/s, 2 GS/s in aggregate). It is designed on SKY130 for 1.8 V ±5 % and -40 to 125 °C, and takes a 125 to 200 MHz reference. A supply-regulated inverter line of twelve stages is locked to one reference period, so adjacent phases are T/12 apart (500 ps at 166.7 MHz). Each phase leaves through an output buffer with a 6-bit switched MOS-capacitor trim, and an XOR-type interval detector with a StrongARM comparator lets the logic set the trims until the twelve intervals are equal.

```
 ref_in ─► refrx ─┬─ ck ───► tspcdiv2 ─► clk_logic ─► logic (rtl/)
                  ├─ refok ─► chargepump preset
                  └─ ckg ──► delayline (vreg) ─ tap0..tap12 ─► levelshift x13 ─┬─► pfd (t0, t12)
                                 ▲ band[2:0]                                   └─► outbuf x12 (trim[5:0]) ─► ph1..ph12 ─► fingers
        pfd ─ up/dn ─► chargepump ─► vctrl ─ loopfilter (MIM 10 pF)
                                       └─► regulator (gain 1.25) ─► vreg ─► delayline
        bias (beta multiplier) ─► chargepump, regulator, skewdet, outbuf trim stage; vtop, vbot
        skewdet (pair select, falling-edge pulse, interleaved integrator) ◄── ph1..ph12
             └─► strongarm (offset trim) ─► logic
```

## Results

The table gives measured figures of the schematic (hand-written SPICE with junction areas and estimated wire loads; nothing is extracted yet), of the loop model and of the logic in Icarus, all from the whole CI run of commit 196b4ab on a clean clone. Its verdict was SIGNOFF FAIL, because the loop bench stopped at ff on the check of its behavioural line, which commit 23cc1e5 mends (datasheet, Closed loop): a development run at ff on it locked in its settling run with 0.8 ps of static error, and no whole CI run of it has finished yet. The loop bench takes the specification's two-run form: a settling run with the line behavioural, fitted to the transistor line at each corner, locks from about 100 ps over 64 cycles, and ten cycles of the whole IP on transistors, started at its settled point, show twelve phases a period and the correction of a 50 ps reference phase step, which the model's response to the same step is held against. The datasheet in `doc/datasheet.md` has the rest, and `signoff/pending` lists every row not yet met or not built.

| Row | Limit | tt | ss | ff | From | Status |
|---|---|---|---|---|---|---|
| Lock (settling run held, transistor run right) | 1 | 1 | 1 | not finished | schematic, line behavioural in the settling run | met at tt and ss, ff not finished in CI |
| Static phase error (ps) | ≤ 25 | 7.6 | 19.8 | not finished | schematic, settling run | met at tt and ss, ff not finished in CI |
| Model against transistors, 50 ps phase step (%) | ≤ 20 | 6.1 | 3.9 | not finished | schematic and model | met at tt and ss, ff not finished in CI |
| Shortest total delay (ns) | ≤ 5.0 | 2.88 | 3.86 | 2.18 | schematic | met |
| Longest total delay (ns) | ≥ 8.0 | 11.38 | 14.19 | 9.02 | schematic | met |
| Band overlap (%) | ≥ 10 | 36.0 | 31.7 | 36.5 | schematic | met |
| Band ratio | ≤ 1.99 | 1.685 | 1.608 | 1.717 | schematic | met |
| Trim step (ps) | 1.5 to 2.5 at tt | 2.03 | 2.46 | 1.71 | schematic | met |
| Trim range, smaller side (ps) | ≥ 45 | 63.5 | 77.5 | 52.9 | schematic | met |
| Detector first proof (trim steps) | ≤ 1 at tt | 0.24 |  |  | schematic | met |
| PFD reset time (ps) | ≤ 300 | 166 | 215 | 127 | schematic | met |
| PFD and pump offset (ps) | ≤ 10 | 1.7 | 0.9 | 2.8 | schematic | met |
| Regulator step tail after 50 ns (%) | ≤ 0.3 | 0.038 | 0.082 | 0.007 | schematic | met |
| refok drop after a stopped reference (ns) | 12 to 40 | 23.1 | 31.8 | 16.8 | schematic | met |
| Bias start-up (ns) | ≤ 200 | 13.4 | 20.8 | 7.7 | schematic | met |
| Least loop bandwidth (MHz) | ≥ 3 | 3.56 | 4.18 | 0.82 | model | pending at ff (regulator) |
| Greatest loop bandwidth (MHz) | ≤ 8 | 4.94 | 5.68 | 6.26 | model | met |
| Lock time from reset (µs) | ≤ 5 | 2.77 | 2.74 | 3.65 | model, logic in Icarus | met |
| Added rms jitter at phase 12 (ps) | ≤ 2.5 | 1.87 | 2.46 | 1.63 | model, estimate | met |
| Ripple jitter at tap 12, 5 and 50 MHz (ps pp) | ≤ 10 | 7.6, 12.4 | 9.9, 21.5 | 3.4, 3.5 | schematic | pending at 50 MHz at tt and ss |
| Regulator rejection in place, 5 and 50 MHz (dB) | ≥ 44 | 45.2, 44.7 | 42.6, 41.3 | 47.2, 46.2 | schematic | pending at ss |
| Logic bench, failed cases of those run | 0 | 0 of 21 | | | Icarus and model | met |
| Unknown logic outputs after reset, of 100 checked | 0 | 0 | | | Icarus | met |

The skew and power benches, the detector of the revised plan, the logic's flow and the drawn line are not built yet, so their rows stand in `signoff/pending`.

## Use

The project needs `signoff`, the sign-off tool installed on the design machines, and the kit's tools (ngspice, with SKY130 under `$PDK_ROOT`). `signoff run` judges every row of `signoff/retsa.toml` at every corner; its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the open list in `signoff/pending`, which CI prints.

On a fresh machine, from the project's root, install the Python packages first with `python3 -m pip install -r requirements.txt` (numpy, pytest and cocotb; `make plots` also needs matplotlib, and the logic's checks need Icarus, Verilator and Yosys on the PATH). Then:

| Command | What it does | Time on eight cores |
|---|---|---|
| `make lock` | the main job: the loop bench at the typical corner (`signoff sim signoff/retsa.toml loop --corner tt_27C_1v80`), that is the line fit, the settling run, the model decks and the ten transistor cycles; its last row lines give the verdict of `lock_typical`, `lock_corners`, `static_phase_error` and `model_agreement` at tt | about 32 minutes (1892 s in the CI run of commit 196b4ab, eight runs sharing the machine) |
| `make test` | the tests: pytest on the measurement code and the model, the logic's lint (Verilator and Yosys), then `signoff run signoff/retsa.toml` whole | about 50 minutes (about 48 minutes for the CI runs of commits 8d0a3be and 196b4ab, whose loop at ff stopped early; a whole loop at ff adds a few minutes) |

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
