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

The table gives measured figures of the schematic (hand-written SPICE with junction areas and estimated wire loads; nothing is extracted yet), of the loop model and of the logic in Icarus, all from the whole CI run of commit 66cb996 on a clean clone, whose verdict was SIGNOFF FAIL, because the model bench stopped at ss on a false operating point of its line deck (vreg at -3.2 V, band 3 at vbot); commit 49e1ae6 mends that deck with a nodeset, and the model bench run again on it at the three corners (`signoff sim`, schematic block parameters) gave the model figures of the ss column, with tt and ff as in CI. The loop bench takes the specification's two-run form: a settling run with the line behavioural, fitted to the transistor line at each corner, locks from about 100 ps over 64 cycles, and ten cycles of the whole IP on transistors, started at its settled point, show twelve phases a period and the correction of a 50 ps reference phase step, which the model's response to the same step is held against. The `startup` bench runs the logic's own power-up in Icarus and drives the regulator, pump, filter and band rail on transistors from `en` low with its edges. The datasheet in `doc/datasheet.md` has the rest, and `signoff/pending` lists every row not yet met or not built.

| Row | Limit | tt | ss | ff | From | Status |
|---|---|---|---|---|---|---|
| Lock (settling run held, transistor run right) | 1 | 1 | 1 | 1 | schematic, line behavioural in the settling run | met |
| Static phase error (ps) | ≤ 25 | 7.1 | 18.6 | 0.9 | schematic, settling run | met |
| Model against transistors, 50 ps phase step (%) | ≤ 20 | 7.4 | 10.5 | 5.5 | schematic and model | met |
| vreg off its `.op` value when the power-up wait ends (mV) | ≤ 2 | 0.57 | 0.31 | 0.83 | schematic, logic in Icarus | met; ss cold misses (41.6 mV), pending |
| Band rail off its `.op` value when the wait ends (%) | ≤ 2 | 0.036 | 0.353 | 0.029 | schematic, logic in Icarus | met |
| Shortest total delay (ns) | ≤ 5.0 | 2.90 | 3.88 | 2.19 | schematic | met |
| Longest total delay (ns) | ≥ 8.0 | 11.41 | 14.15 | 9.04 | schematic | met |
| Band overlap (%) | ≥ 10 | 37.3 | 33.1 | 37.4 | schematic | met |
| Band ratio | ≤ 1.99 | 1.704 | 1.625 | 1.726 | schematic | met |
| Trim step (ps) | 1.5 to 2.5 at tt | 2.03 | 2.46 | 1.71 | schematic | met |
| Trim range, smaller side (ps) | ≥ 45 | 63.5 | 77.5 | 52.9 | schematic | met |
| Detector first proof (trim steps) | ≤ 1 at tt | 0.24 |  |  | schematic | met |
| PFD reset time (ps) | ≤ 300 | 166 | 215 | 127 | schematic | met |
| PFD and pump offset (ps) | ≤ 10 | 1.7 | 0.9 | 2.8 | schematic | met |
| Regulator step tail after 50 ns (%) | ≤ 0.3 | 0.009 | 0.068 | 0.014 | schematic | met |
| refok drop after a stopped reference (ns) | 12 to 40 | 23.2 | 31.8 | 16.8 | schematic | met |
| Bias start-up (ns) | ≤ 200 | 13.4 | 20.8 | 7.7 | schematic | met |
| Least loop bandwidth (MHz) | ≥ 3 | 3.50 | 4.23 | 4.21 | model | met |
| Greatest loop bandwidth (MHz) | ≤ 8 | 4.91 | 5.96 | 6.12 | model | met |
| Lock time from reset, wait included (µs) | ≤ 5 | 3.54 | 3.50 | 4.43 | model, logic in Icarus | met |
| Added rms jitter at phase 12 (ps) | ≤ 2.5 | 1.67 | 2.26 | 1.48 | model, estimate | met (stretch 1.5 met at ff only) |
| Ripple jitter at tap 12, 5 and 50 MHz (ps pp) | ≤ 10 | 2.6, 1.9 | 4.4, 5.3 | 1.9, 1.0 | schematic | met |
| Regulator rejection in place, 5 and 50 MHz (dB) | ≥ 44 | 51.7, 49.1 | 48.9, 43.8 | 50.9, 47.8 | schematic | met at 5 MHz; 50 MHz at ss pending |
| Logic bench, failed cases of those run | 0 | 0 of 21 | | | Icarus and model | met |
| Unknown logic outputs after reset, of 101 checked | 0 | 0 | | | Icarus | met |

The skew and power benches, the detector of the revised plan, the logic's flow and the drawn line are not built yet, so their rows stand in `signoff/pending`.

## Use

The project needs `signoff`, the sign-off tool installed on the design machines, and the kit's tools (ngspice, with SKY130 under `$PDK_ROOT`). `signoff run` judges every row of `signoff/retsa.toml` at every corner; its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the open list in `signoff/pending`, which CI prints.

On a fresh machine, from the project's root, install the Python packages first with `python3 -m pip install -r requirements.txt` (numpy, pytest and cocotb; `make plots` also needs matplotlib, and the logic's checks need Icarus, Verilator and Yosys on the PATH). Then:

| Command | What it does | Time on eight cores |
|---|---|---|
| `make lock` | the main job: the loop bench at the typical corner (`signoff sim signoff/retsa.toml loop --corner tt_27C_1v80`), that is the line fit, the settling run, the model decks and the ten transistor cycles; its last row lines give the verdict of `lock_typical`, `lock_corners`, `static_phase_error` and `model_agreement` at tt | about 27 minutes (1447 s of ngspice time in the CI run of commit 66cb996, plus netlist expansion) |
| `make test` | the tests: pytest on the measurement code and the model, the logic's lint (Verilator and Yosys), then `signoff run signoff/retsa.toml` whole | about 40 minutes (the CI run of commit 66cb996, with the loop at ff setting the wall time) |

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
