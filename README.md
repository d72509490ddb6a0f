# RETSA

RETSA is a twelve-phase delay-locked clock generator for the sampling clocks of a twelve-finger time-interleaved ADC (twelve fingers at 166.7 MS/s, 2 GS/s in aggregate). It is designed on SKY130 for 1.8 V ±5 % and -40 to 125 °C, and takes a 125 to 200 MHz reference. A supply-regulated inverter line of twelve stages is locked to one reference period, so adjacent phases are T/12 apart (500 ps at 166.7 MHz). Each phase leaves through an output buffer with a 6-bit switched MOS-capacitor trim, and an XOR-type interval detector with a StrongARM comparator lets the logic set the trims until the twelve intervals are equal.

```
 ref_in ─► refrx ─┬─ ck ───► tspcdiv2 ─► clk_logic ─► logic (rtl/)
                  ├─ refok ─► chargepump preset
                  └─ ckg ──► delayline (vreg) ─ tap0..tap12 ─► levelshift x13 ─┬─► pfd (t0, t12)
                                 ▲ band[2:0]                                   └─► outbuf x12 (trim[5:0]) ─► ph1..ph12 ─► fingers
        pfd ─ up/dn ─► chargepump ─► vctrl ─ loopfilter (MIM 5 pF)
                                       └─► regulator (gain 1.25) ─► vreg ─► delayline
        bias (beta multiplier) ─► chargepump, regulator, skewdet, outbuf trim stage; vtop, vbot
        skewdet (pair select, falling-edge pulse, interleaved integrator) ◄── ph1..ph12
             └─► strongarm (offset trim) ─► logic
```

## Results

The table gives measured figures of the schematic (hand-written SPICE with junction areas and estimated wire loads; nothing is extracted yet) and of the loop model, all from the whole CI run of commit 6faf518 on a clean clone. The loop bench takes the specification's two-run form: a settling run with the line behavioural, fitted to the transistor line at each corner, locks from about 100 ps over 46 cycles, and ten cycles of the whole IP on transistors, started at its settled point, show twelve phases a period and a correction of the right sign after a 15 ps longer reference period. The datasheet in `doc/datasheet.md` has the rest, and `signoff/pending` lists every row not yet met or not built.

| Row | Limit | tt | ss | ff | From | Status |
|---|---|---|---|---|---|---|
| Lock (settling run held, transistor run right) | 1 | 1 | 1 | 1 | schematic, line behavioural in the settling run | met |
| Static phase error (ps) | ≤ 25 | 8.9 | 23.0 | 0.6 | schematic, settling run | met |
| Shortest total delay (ns) | ≤ 5.0 | 2.88 | 3.86 | 2.18 | schematic | met |
| Longest total delay (ns) | ≥ 8.0 | 11.37 | 14.20 | 9.02 | schematic | met |
| Band overlap (%) | ≥ 10 | 36.0 | 31.7 | 36.6 | schematic | met |
| Band ratio | ≤ 1.99 | 1.686 | 1.607 | 1.715 | schematic | met |
| Trim step (ps) | 1.5 to 2.5 at tt | 2.03 | 2.46 | 1.71 | schematic | met |
| Trim range, smaller side (ps) | ≥ 45 | 63.5 | 77.5 | 52.9 | schematic | met |
| Detector first proof (trim steps) | ≤ 1 at tt | 0.24 | | | schematic | met |
| PFD start-up decision, both sides of T | right | right | right | right | schematic | met |
| PFD reset time (ps) | ≤ 300 | 166 | 215 | 127 | schematic | met |
| PFD and pump offset (ps) | ≤ 10 | 3.3 | 6.6 | 8.7 | schematic | met |
| Regulator supply rejection at 5 MHz (dB) | ≥ 44 | 54.4 | 50.2 | 57.4 | schematic | met |
| Regulator supply rejection at 50 MHz (dB) | ≥ 44 | 44.7 | 41.0 | 45.7 | schematic | pending at ss, three attempts recorded |
| Regulator step tail after 50 ns (%) | ≤ 0.3 | 0.04 | 0.08 | 0.007 | schematic | met |
| Least loop bandwidth (MHz) | ≥ 3 | 6.32 | 5.93 | 1.33 | model | pending at ff |
| Greatest loop bandwidth (MHz) | ≤ 8 | 8.27 | 7.45 | 13.41 | model | pending at tt and ff |
| Unknown logic outputs after reset, of 100 checked | 0 | 0 | | | Icarus | met |

The line bench still sweeps a fixed control range of 0.84 to 1.08 V, because at ff the regulator cannot carry the slowest band at the corner's own `vtop` of 1.131 V (`signoff/pending`). The skew, ripple, power and logic benches, the model's lock time, jitter and step comparison, the logic's flow and the drawn line are not built yet, so their rows stand in `signoff/pending`.

## Use

The project needs `signoff`, the sign-off tool installed on the design machines, and the kit's tools (ngspice, with SKY130 under `$PDK_ROOT`). `signoff run` judges every row of `signoff/retsa.toml` at every corner; its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the open list in `signoff/pending`, which CI prints.

On a fresh machine, from the project's root, install the Python packages first with `python3 -m pip install -r requirements.txt` (numpy and pytest; `make plots` also needs matplotlib, and the logic's checks need Icarus, Verilator and Yosys on the PATH). Then:

| Command | What it does | Time on eight cores |
|---|---|---|
| `make lock` | the main job: the loop bench at the typical corner (`signoff sim signoff/retsa.toml loop --corner tt_27C_1v80`), that is the line fit, the settling run and the ten transistor cycles; its last row lines give the verdict of `lock_typical`, `lock_corners` and `static_phase_error` at tt | about 34 minutes (2019 s in the CI run, eight runs sharing the machine) |
| `make test` | the tests: pytest on the measurement code and the model, the logic's lint (Verilator and Yosys), then `signoff run signoff/retsa.toml` whole | about 40 minutes (2376 s for the CI run of commit 6faf518) |

`.ci/run` installs what these use and runs `make test`. `make bench BENCH=line CORNER=ss_125C_1v71` runs one bench at one corner while designing.

## Layout of the project

| Folder | Contents |
|---|---|
| `circuits/` | one block a file, hand-written SPICE; `retsa.sp` is the top-level assembly that the decks include |
| `benches/` | ngspice decks, the finger load, the loop bench's decks and behavioural line, and the model bench's decks (`benches/model/`) |
| `rtl/` | the logic in SystemVerilog (register block, sequencer, skew calibration), one module a file |
| `retsa/` | the measurement code (edge times, intervals, phase error, lock judgement), the loop bench's script and the loop model |
| `tests/` | pytest cases (`tests/cases/` holds their inputs), the logic's reset test (`tests/reset/`) and the planted faults (`tests/faults/`) |
| `signoff/` | the configuration, the copy of the locked limits, and the open list |
| `doc/` | datasheet, plan, design review and design notes |
