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

The table gives measured figures of the schematic (hand-written SPICE with junction areas and estimated wire loads; nothing is extracted yet), all from the whole CI run of commit 212577a on a clean clone. The loop locks from about 100 ps at every corner and holds the last 32 of its 46 cycles with a drift well under 1 ps per 10 cycles. The datasheet in `doc/datasheet.md` has the rest, and `signoff/pending` lists every row not yet met or not built.

| Row | Limit | tt | ss | ff | Status |
|---|---|---|---|---|---|
| Lock held over the last 32 cycles (1 = locked) | 1 | 1 | 1 | 1 | met |
| Static phase error (ps) | ≤ 25 | 8.8 | 22.4 | 0.3 | met |
| Shortest total delay (ns) | ≤ 5.0 | 2.88 | 3.86 | 2.18 | met |
| Longest total delay (ns) | ≥ 8.0 | 11.37 | 14.20 | 9.02 | met |
| Band overlap (%) | ≥ 10 | 36.0 | 31.7 | 36.6 | met |
| Band ratio | ≤ 1.99 | 1.686 | 1.607 | 1.715 | met |
| Trim step (ps) | 1.5 to 2.5 at tt | 2.03 | 2.46 | 1.71 | met |
| Trim range, smaller side (ps) | ≥ 45 | 63.5 | 77.5 | 52.9 | met |
| Detector first proof (trim steps) | ≤ 1 at tt | 0.24 | | | met |
| PFD start-up decision, both sides of T | right | right | right | right | met |
| PFD reset time (ps) | ≤ 300 | 166 | 215 | 127 | met |
| PFD and pump offset (ps) | ≤ 10 | 3.3 | 6.6 | 8.7 | met |
| Regulator supply rejection at 5 MHz (dB) | ≥ 44 | 54.4 | 50.2 | 57.4 | met |
| Regulator supply rejection at 50 MHz (dB) | ≥ 44 | 44.7 | 41.0 | 45.7 | pending at ss, three attempts recorded |
| Regulator step tail after 50 ns (%) | ≤ 0.3 | 0.04 | 0.08 | 0.007 | met |

The model, the logic, the skew, ripple and power benches and the drawn line are not built yet, so their rows stand in `signoff/pending`. The loop bench takes about 50 to 65 minutes of CPU a corner at reltol 1e-4, past the 30 minutes after which the specification's two-run form serves; that form comes with the model.

## Use

The project needs `signoff`, the sign-off tool installed on the design machines, and the kit's tools (ngspice, with SKY130 under `$PDK_ROOT`). `signoff run` judges every row of `signoff/retsa.toml` at every corner; its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the open list in `signoff/pending`, which CI prints.

On a fresh machine, from the project's root, install the Python packages first with `python3 -m pip install -r requirements.txt` (numpy and pytest; `make plots` also needs matplotlib). Then:

| Command | What it does | Time on eight cores |
|---|---|---|
| `make lock` | the main job: the whole transistor loop locking at the typical corner (`signoff sim signoff/retsa.toml loop --corner tt_27C_1v80`); its last row lines give the verdict of `lock_typical`, `lock_corners` and `static_phase_error` at tt | about 56 minutes (3340 s in the CI run, eight runs sharing the machine) |
| `make test` | the tests: pytest on the measurement code, then `signoff run signoff/retsa.toml` whole | about 69 minutes (4131 s for the CI run of commit 212577a) |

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
